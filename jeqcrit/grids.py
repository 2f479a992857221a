import json
import math
from pathlib import Path

from . import cells

TRANSITIONS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
LOADS = (0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.1812843)
CHARGES = (0.0, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0)
# soft delay and the window are indexed by the capacitor added beside the
# filter's input, from none at all
SOFT_LOADS = (0.0,) + LOADS

NS = 1e-9
PF = 1e-12
FC = 1e-15

MIDPOINT_PCT = 2.0
MIDPOINT_PS = 1.0
CHARGE_PCT = 2.0
TIMING_ROUNDS = 3
# a check estimated within a third of its bound is not run, but every
# CONFIRM_EVERY-th such check is run to confirm the estimate
ESTIMATE_SHARE = 3.0
CONFIRM_EVERY = 8
JUMP_PS = 20.0
THRESHOLD_SHARE = 1e-3
THRESHOLD_STEPS = 20

# caps on the size of a committed grid, in points; a gate's soft-delay grid
# needs about twice a flop's, because its soft delay follows the input ramp
SOFT_CAPS = {"sequential": 2000, "gate": 4000}
TIMING_CAP = 400
# runs of the soft-delay bench of one arc edge before its refinement fails;
# inv_1 rise took 52,133 to reach six rounds
RUN_LIMITS = {"sequential": 60000, "gate": 60000}

ROOT = Path("grids")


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
    span = (timing[0][0], timing[0][-1])
    window = _axes(entry.get("window"), ("index_1", "index_2"), TIMING_CAP, f"{what}, window")
    if window[1][0] != 0.0:
        raise GridError(f"{what}, window: the added load must start at 0, not {window[1][0]:g}")
    return {"timing": timing, "soft_delay": _slices(soft, span, soft_cap(cell), f"{what}, soft delay"),
            "window": window, "left_out": None, "seconds_per_run": entry.get("seconds_per_run")}


def _kind(cell):
    return "sequential" if cells.cell(cell).stored else "gate"


def soft_cap(cell):
    """The cap on the soft-delay grid of one arc edge of a cell."""
    return SOFT_CAPS[_kind(cell)]


def run_limit(cell):
    """The limit of runs of the refinement of one arc edge of a cell."""
    return RUN_LIMITS[_kind(cell)]


def _number(value, positive=False):
    return (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            and (value > 0 or not positive))


def _slices(soft, span, cap, what):
    """The slices of a soft-delay grid: at each load its charge lines, from 0,
    each with its own input transitions. A line of several nodes runs over the
    whole transition range of the timing grid, and a line of one node holds
    there across it."""
    slices = soft.get("slices") if isinstance(soft, dict) else None
    if not isinstance(slices, list) or not slices:
        raise GridError(f"{what} has no slices")
    out = []
    for number, entry in enumerate(slices):
        if not isinstance(entry, dict) or not _number(entry.get("load")) or entry["load"] < 0:
            raise GridError(f"{what}: slice {number} has no added load")
        lines = entry.get("lines")
        if not isinstance(lines, list) or not lines:
            raise GridError(f"{what}: slice {number} has no charge lines")
        charges, kept = [], []
        for line in lines:
            if not isinstance(line, dict) or not _number(line.get("charge")):
                raise GridError(f"{what}: slice {number} has a charge line without a charge")
            transitions = line.get("transitions")
            name = f"{what}, slice {number}, charge {line['charge']:g}"
            if not isinstance(transitions, list) or not transitions:
                raise GridError(f"{name} has no transitions")
            if not all(_number(t, positive=True) for t in transitions):
                raise GridError(f"{name}: a transition is not a positive number")
            if any(b <= a for a, b in zip(transitions, transitions[1:])):
                raise GridError(f"{name}: transitions are not strictly increasing")
            if len(transitions) == 1 and not span[0] <= transitions[0] <= span[1]:
                raise GridError(f"{name}: its one node {transitions[0]:g} ns is outside {span[0]:g} to "
                                f"{span[1]:g} ns")
            if len(transitions) > 1 and (transitions[0] != span[0] or transitions[-1] != span[1]):
                raise GridError(f"{name}: transitions run from {transitions[0]:g} to {transitions[-1]:g} ns, "
                                f"not over {span[0]:g} to {span[1]:g} ns")
            charges.append(float(line["charge"]))
            kept.append({"charge": float(line["charge"]), "transitions": [float(t) for t in transitions]})
        if charges[0] != 0.0:
            raise GridError(f"{what}: slice {number}: the charge axis must start at 0, the reference run")
        if any(b <= a for a, b in zip(charges, charges[1:])):
            raise GridError(f"{what}: slice {number}: charges are not strictly increasing")
        out.append({"load": float(entry["load"]), "lines": kept})
    loads = [entry["load"] for entry in out]
    if loads[0] != 0.0:
        raise GridError(f"{what}: the first slice must be at an added load of exactly 0, not {loads[0]:g}")
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise GridError(f"{what}: slice loads are not strictly increasing")
    points = slices_size(out)
    if points > cap:
        raise GridError(f"{what}: grid of {len(out)} slices, {points} points is over the cap of {cap}")
    return out


def slices_size(slices):
    return sum(len(line["transitions"]) for entry in slices for line in entry["lines"])


def write(corner, cell, arcs, generated_by, run, root=ROOT):
    file = path(corner, cell, root)
    file.parent.mkdir(parents=True, exist_ok=True)
    data = {"generated_by": generated_by, "run": run, "cell": cell, "corner": corner,
            "caps": {"soft_delay": soft_cap(cell), "timing": TIMING_CAP}, "arcs": arcs}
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
    return (text + f", the worst a charge {error:+.1f}% off at {worst['transition']:g} ns, "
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
        for edge in [edge for edge in ("rise", "fall") if edge in arc]:
            what = f"{cell_data['cell']} {arc['name']} {edge}"
            found = arc.get(edge)
            if not found or found.get("timing", {}).get("status") != "ok":
                reason = (found or {}).get("timing", {}).get("reason", "no result")
                raise GridError(f"{what}: timing refinement failed ({reason}), so no grid is written")
            count = sum(runs["count"] for runs in found["runs"])
            seconds = sum(runs["seconds"] for runs in found["runs"])
            timing = found["timing"]
            entry = {"timing": {"index_1": timing["index_1"], "index_2": timing["index_2"]},
                     "seconds_per_run": round(seconds / count, 4) if count else None,
                     "refinement": {"runs": count}}
            soft = found.get("soft_delay") or {"status": "failed", "reason": "not characterised"}
            window = found.get("window") or {"status": "failed", "reason": "not characterised"}
            if soft.get("status") == "ok" and window.get("status") != "ok":
                soft = {"status": "failed", "reason": f"window refinement failed: {window.get('reason')}"}
            if soft.get("rounds"):
                entry["refinement"]["rounds"] = len(soft["rounds"])
            if soft.get("thinning"):
                entry["refinement"]["thinning"] = soft["thinning"]
            if soft.get("status") != "ok":
                entry["soft_delay"] = {"left_out": f"refinement failed: {soft.get('reason')}{_worst_text(soft)}"}
            else:
                slices = [{"load": item["load"],
                           "lines": [{"charge": line["charge"], "transitions": line["transitions"]}
                                     for line in item["lines"]]} for item in soft["slices"]]
                points = slices_size(slices)
                judged = {table: verdicts.get((arc["related"], arc["pin"], edge, table))
                          for table in ("soft_delay", "window", "injected_charge")}
                bad = [f"{table} playback {v['status'] if v else 'missing'}{_verdict_text(v)}"
                       for table, v in judged.items() if not v or v["status"] != "pass"]
                cap = soft_cap(cell_data["cell"])
                if points > cap:
                    bad.append(f"grid of {points} points is over the cap of {cap}")
                if bad:
                    entry["soft_delay"] = {"left_out": "; ".join(bad)}
                else:
                    entry["soft_delay"] = {"slices": slices}
                    entry["window"] = {"index_1": window["index_1"], "index_2": window["index_2"]}
                    entry["refinement"]["points"] = points
                    entry["refinement"]["runs_per_point"] = round(count / points, 2)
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
