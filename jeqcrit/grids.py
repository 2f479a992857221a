import json
import math
from pathlib import Path

TRANSITIONS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
LOADS = (0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.1812843)
CHARGES = (0.0, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0)
SOFT_LOADS = LOADS

NS = 1e-9
PF = 1e-12
FC = 1e-15

# the first soft-delay axis: the input ramp left at the strike over that left
# at the slowest transition of the same load
FIRST_RAMP_RATIOS = (0.0, 1.0)
RAMP_TOLERANCE = 0.2e-3
RAMP_STEPS = 12
SHORTEST_RAMP = 1e-3
LONGEST_RAMP = 20.0

MIDPOINT_PCT = 2.0
MIDPOINT_PS = 1.0
CHARGE_PCT = 2.0
TIMING_ROUNDS = 3
SOFT_ROUNDS = 6
RUN_LIMIT = 8000
# a check estimated within a third of its bound is not run, but every
# CONFIRM_EVERY-th such check is run to confirm the estimate
ESTIMATE_SHARE = 3.0
CONFIRM_EVERY = 8
JUMP_PS = 20.0
THRESHOLD_SHARE = 1e-3
THRESHOLD_STEPS = 20

# caps on the size of a committed grid, in points
SOFT_CAP = 2000
TIMING_CAP = 400

ROOT = Path(__file__).resolve().parent.parent / "grids"


class GridError(ValueError):
    pass


def within(interpolated, run, pct=MIDPOINT_PCT, ps=MIDPOINT_PS):
    """Midpoint rule: within pct of the run or ps, whichever is larger (values in ns)."""
    return abs(interpolated - run) <= max(pct / 100 * abs(run), ps * 1e-3)


def midpoint(a, b):
    return round(0.5 * (a + b), 9)


def size(axes):
    return math.prod(len(axis) for axis in axes)


def over_cap(axes, cap):
    """The reason a grid is over its cap, or None."""
    points = size(axes)
    if points > cap:
        shape = " x ".join(str(len(axis)) for axis in axes)
        return f"grid of {shape} = {points} points is over the cap of {cap}"
    return None


def path(corner, cell, root=ROOT):
    return Path(root) / corner / f"{cell}.json"


def _axes(entry, names, cap, what):
    if not isinstance(entry, dict):
        raise GridError(f"{what} is not a table of axes")
    axes = []
    for name in names:
        axis = entry.get(name)
        if not isinstance(axis, list) or not axis:
            raise GridError(f"{what} has no {name}")
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in axis):
            raise GridError(f"{what} {name} holds a value that is not a finite number")
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise GridError(f"{what} {name} is not strictly increasing")
        axes.append([float(v) for v in axis])
    reason = over_cap(axes, cap)
    if reason:
        raise GridError(f"{what}: {reason}")
    return axes


def read(corner, cell, root=ROOT):
    """The committed grids of every arc edge of one cell at one corner."""
    file = path(corner, cell, root)
    if not file.exists():
        raise GridError(f"no committed grid {file}; make grids writes it")
    try:
        data = json.loads(file.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise GridError(f"committed grid {file} is garbled: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("arcs"), dict):
        raise GridError(f"committed grid {file} is garbled: no arcs")
    if data.get("cell") != cell or data.get("corner") != corner:
        raise GridError(f"committed grid {file} is for {data.get('cell')} at {data.get('corner')}, "
                        f"not {cell} at {corner}")
    return data


def committed(corner, cell, arc, edge, root=ROOT):
    """Timing and soft-delay axes of one arc edge, checked.

    The soft-delay entry is either its three axes or the reason that make
    grids gave for writing none."""
    data = read(corner, cell, root)
    what = f"committed grid of {cell} {arc} {edge} at {corner}"
    entry = data["arcs"].get(arc, {}).get(edge) if isinstance(data["arcs"].get(arc), dict) else None
    if not isinstance(entry, dict):
        raise GridError(f"{what} is missing from {path(corner, cell, root)}")
    timing = _axes(entry.get("timing"), ("index_1", "index_2"), TIMING_CAP, f"{what}, timing")
    soft = entry.get("soft_delay")
    if isinstance(soft, dict) and "left_out" in soft:
        if not isinstance(soft["left_out"], str) or not soft["left_out"]:
            raise GridError(f"{what}: soft_delay left_out gives no reason")
        return {"timing": timing, "soft_delay": None, "left_out": soft["left_out"],
                "seconds_per_run": entry.get("seconds_per_run")}
    return {"timing": timing, "soft_delay": _slices(soft, f"{what}, soft delay"), "left_out": None,
            "seconds_per_run": entry.get("seconds_per_run")}


def _slices(soft, what):
    """The slices of a soft-delay grid: at each load its ramp ratios, from 0 to
    1, its charges, from 0, and optionally the solved transition of each ratio."""
    slices = soft.get("slices") if isinstance(soft, dict) else None
    if not isinstance(slices, list) or not slices:
        raise GridError(f"{what} has no slices")
    out = []
    for number, entry in enumerate(slices):
        if not isinstance(entry, dict):
            raise GridError(f"{what}: slice {number} is not a table of axes")
        ratios, charges = _axes(entry, ("index_1", "index_2"), SOFT_CAP, f"{what}, slice {number}")
        load = entry.get("load")
        if not isinstance(load, (int, float)) or isinstance(load, bool) or not math.isfinite(load) or load <= 0:
            raise GridError(f"{what}: slice {number} has no positive load")
        if charges[0] != 0.0:
            raise GridError(f"{what}: slice {number}: the charge axis must start at 0, the reference run")
        if ratios[0] != 0.0 or ratios[-1] != 1.0:
            raise GridError(f"{what}: slice {number}: the ramp ratio axis must run from 0 to 1")
        transitions = entry.get("transitions")
        if transitions is not None and (
                not isinstance(transitions, list) or len(transitions) != len(ratios) or not all(
                    isinstance(t, (int, float)) and not isinstance(t, bool) and math.isfinite(t) and t > 0
                    for t in transitions)):
            raise GridError(f"{what}: slice {number}: transitions must be positive numbers, one for each "
                            f"ramp ratio")
        out.append({"load": float(load), "index_1": ratios, "index_2": charges, "transitions": transitions})
    loads = [entry["load"] for entry in out]
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise GridError(f"{what}: slice loads are not strictly increasing")
    points = slices_size(out)
    if points > SOFT_CAP:
        raise GridError(f"{what}: grid of {len(out)} slices, {points} points is over the cap of {SOFT_CAP}")
    return out


def slices_size(slices):
    return sum(len(entry["index_1"]) * len(entry["index_2"]) for entry in slices)


def write(corner, cell, arcs, generated_by, run, root=ROOT):
    file = path(corner, cell, root)
    file.parent.mkdir(parents=True, exist_ok=True)
    data = {"generated_by": generated_by, "run": run, "cell": cell, "corner": corner,
            "caps": {"soft_delay": SOFT_CAP, "timing": TIMING_CAP}, "arcs": arcs}
    file.write_text(json.dumps(data, indent=1) + "\n")
    return file


def _worst_text(soft):
    rounds = soft.get("rounds") or []
    if not rounds:
        return ""
    last = rounds[-1]
    text = ""
    if "checks" in last:
        text = f"; round {last['round']} left {last['missed']} of {last['checks']} checks missing"
    worst = (last.get("worst") or [None])[0]
    if not worst or "charge_found" not in worst:
        return text
    error = 100 * (worst["charge_found"] - worst["charge"]) / worst["charge"]
    return (text + f", the worst a charge {error:+.1f}% off at ramp ratio {worst['ramp_ratio']:g}, "
            f"{worst['charge']:g} fC, {worst['load'] * 1e3:.3g} fF")


def from_refinement(cell_data, verdicts):
    """Grid entries of every arc edge of one refined cell.

    A soft-delay grid is kept only when its refinement converged and the
    soft-delay, window and injected-charge playback of that arc edge passed;
    otherwise the entry gives the reason with its figures. verdicts maps
    (related, pin, edge, table) to a playback verdict."""
    if not cell_data.get("refined"):
        raise GridError(f"{cell_data.get('cell')}: the cell results are not from a refinement run")
    arcs = {}
    for arc in cell_data["arcs"]:
        for edge in ("rise", "fall"):
            what = f"{cell_data['cell']} {arc['name']} {edge}"
            found = arc.get(edge)
            if not found or found.get("timing", {}).get("status") != "ok":
                reason = (found or {}).get("timing", {}).get("reason", "no result")
                raise GridError(f"{what}: timing refinement failed ({reason}), so no grid is written")
            runs = found["runs"][0]
            timing = found["timing"]
            entry = {"timing": {"index_1": timing["index_1"], "index_2": timing["index_2"]},
                     "seconds_per_run": round(runs["seconds"] / runs["count"], 4) if runs["count"] else None,
                     "refinement": {"runs": runs["count"]}}
            soft = found.get("soft_delay") or {"status": "failed", "reason": "not characterised"}
            if soft.get("rounds"):
                entry["refinement"]["rounds"] = len(soft["rounds"])
            if soft.get("status") != "ok":
                entry["soft_delay"] = {"left_out": f"refinement failed: {soft.get('reason')}{_worst_text(soft)}"}
            else:
                slices = [{key: item[key] for key in ("load", "index_1", "index_2", "transitions")}
                          for item in soft["slices"]]
                points = slices_size(slices)
                judged = {table: verdicts.get((arc["related"], arc["pin"], edge, table))
                          for table in ("soft_delay", "window", "injected_charge")}
                bad = [f"{table} playback {v['status'] if v else 'missing'}{_verdict_text(v)}"
                       for table, v in judged.items() if not v or v["status"] != "pass"]
                if points > SOFT_CAP:
                    bad.append(f"grid of {points} points is over the cap of {SOFT_CAP}")
                if bad:
                    entry["soft_delay"] = {"left_out": "; ".join(bad)}
                else:
                    entry["soft_delay"] = {"slices": slices}
                    entry["refinement"]["points"] = points
                    entry["refinement"]["runs_per_point"] = round(runs["count"] / points, 2)
                    entry["playback"] = {table: _verdict_text(v).lstrip(", ") for table, v in judged.items()}
            arcs.setdefault(arc["name"], {})[edge] = entry
    return arcs


def _verdict_text(verdict):
    worst = (verdict or {}).get("worst")
    if not worst:
        return ""
    if verdict["table"] == "injected_charge":
        return f", worst {100 * worst['error'] / worst['table']:+.3f}%"
    return (f", worst {worst['error'] * 1e3:+.2f} ps on {worst['run'] * 1e3:.2f} ps "
            f"({100 * worst['error'] / worst['run']:+.2f}%)")
