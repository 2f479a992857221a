import json
import math
import time
from pathlib import Path

import numpy as np

from . import cells, corners, grids, lookup, playback, pool, provenance
from .bench import Bench
from .grids import FC, NS, PF
from .points import FAILURES

PCT = 5.0
# the bisection of a charge-lookup case must find the charge its run value was measured at
CASE_PCT = 1.0
STEPS = 30
TOLERANCE = 1e-3
# The bracket is the charge axis, widened below its first charge because a
# charge-lookup case lies at 0.125 fC. It never comes from the table under
# test, so a table's error can't move the reference it is judged by.
LOWEST = grids.CHARGES[1] / 8
HIGHEST = grids.CHARGES[-1]

# the fastest transitions, from the first index point to three times it
FASTEST = 3.0
# flat points sit at loads light enough for the last charge line to be past the clamp
FLAT_LOAD = 0.016
# a soft delay that grows more slowly than the square root of the charge is past the clamp
FLAT_SLOPE = 0.5
WHERES = (("first load", "steep"), ("last load", "last charge"), ("last transition", "flat"),
          ("fastest transition", "first charge"), ("fastest transition", "flat"), ("first all", "first charge"),
          ("last all", "last charge"))
DRAWS = 100
FIELDS = ("cell", "related", "pin", "edge", "transition", "load", "soft_delay")


class BisectionFailed(RuntimeError):
    pass


class PointsError(ValueError):
    pass


def bisect(soft_delay, target, low=LOWEST, high=HIGHEST, steps=STEPS, tolerance=TOLERANCE):
    """Charge (fC) at which soft_delay(charge), in ns, reaches target, by bisection
    in the log of charge.

    The ends of the bracket are never run. A charge is returned only once the
    bracket lies between a run below the target and a run at or above it,
    within tolerance of each other, so a bracket without a root, or a curve that
    stays below the target towards the bracket's end, uses up its steps and
    fails."""
    below = above = None
    for _ in range(steps):
        charge = math.sqrt(low * high)
        if soft_delay(charge) >= target:
            high = above = charge
        else:
            low = below = charge
        if below is not None and above is not None and above <= below * (1 + tolerance):
            return math.sqrt(below * above)
    if above is None:
        raise BisectionFailed(f"soft delay stays below {target * 1e3:.4g} ps up to {low:.6g} fC "
                              f"after {steps} steps")
    if below is None:
        raise BisectionFailed(f"soft delay reaches {target * 1e3:.4g} ps already at {high:.6g} fC "
                              f"after {steps} steps")
    raise BisectionFailed(f"bracket {below:.6g} to {above:.6g} fC still open after {steps} steps")


def measure(bench, point, steps=STEPS):
    """The bisected charge of one point on the bench: soft delay is the last
    arrival with the charge less the arrival without it, both struck at the
    clean run's Vdd/2 crossing."""
    entry = dict(point)
    runs, began = bench.runs, time.perf_counter()
    slew, load = point["transition"] * NS, point["load"] * PF
    trace = []
    try:
        clean = bench.clean(slew, load)
        reference = bench.arrival(slew, load, 0.0, clean["td"])["arrival"]

        def soft_delay(charge):
            value = (bench.arrival(slew, load, charge * FC, clean["td"])["arrival"] - reference) / NS
            trace.append([round(charge, 6), value])
            return value

        entry["bisected"] = bisect(soft_delay, point["soft_delay"], steps=steps)
    except FAILURES as error:
        entry["failed"] = f"run failed: {error}"
    except BisectionFailed as error:
        entry["failed"] = f"bisection failed: {error}"
    entry.update(runs=bench.runs - runs, seconds=time.perf_counter() - began, steps=trace)
    return entry


def job(work):
    corner = corners.get(work["corner"])
    cell = cells.cell(work["cell"])
    arc = next(a for a in cell.arcs if a.related == work["related"] and a.pin == work["pin"])
    began = time.perf_counter()
    bench = Bench(cell, arc, work["edge"], corner, work["netlists"], work["run_dir"], real_filter=True)
    loading = time.perf_counter() - began
    results = [measure(bench, point) for point in work["points"]]
    bench.close()
    return {"edge": work["edge"], "cell": cell.name, "related": arc.related, "pin": arc.pin,
            "points": results, "runs": bench.runs, "load_seconds": loading}


def worst(points):
    """The point with the largest error in either direction, or None for no point."""
    found = None
    for point in points:
        if "error_pct" in point and (found is None or abs(point["error_pct"]) > abs(found["error_pct"])):
            found = point
    return found


def judge(results, tables, filter_capacitance):
    """The charge looked up from each point's target soft delay, at its added
    load plus the filter's capacitance, against the bisected charge, one
    verdict per arc edge. A point that failed its runs, its bisection or its
    lookup fails the verdict, and so does a charge-lookup case whose bisection
    lies more than CASE_PCT from the charge its run value was measured at."""
    verdicts = []
    for result in results:
        key = (result["cell"], result["related"], result["pin"], result["edge"])
        verdict = {"cell": key[0], "related": key[1], "pin": key[2], "edge": key[3], "points": []}
        model = tables.get(key, {}).get("soft_delay")
        for point in result["points"]:
            entry = {name: point[name] for name in ("name", "where", "part", "charge") if name in point}
            entry.update({name: point[name] for name in ("transition", "load", "soft_delay", "runs", "seconds")})
            if "failed" in point:
                entry["failed"] = point["failed"]
                verdict["points"].append(entry)
                continue
            entry["bisected"] = point["bisected"]
            if "name" in point:
                # a charge-lookup case's run value was measured at its own charge on this bench
                entry["case_error_pct"] = off = 100 * (point["bisected"] - point["charge"]) / point["charge"]
                if abs(off) > CASE_PCT:
                    entry["failed"] = (f"bisection of case {point['name']} found {point['bisected']:.4g} fC, "
                                       f"{off:+.2f}% from the {point['charge']:.4g} fC its run value was "
                                       f"measured at")
            if model is not None:
                try:
                    found = model.charge(point["transition"], point["load"] + filter_capacitance, point["soft_delay"])
                except ValueError as error:
                    entry["failed"] = f"lookup failed: {error}"
                else:
                    entry.update(table=found, error_pct=100 * (found - point["bisected"]) / point["bisected"])
            verdict["points"].append(entry)
        failed = [p for p in verdict["points"] if "failed" in p]
        misses = [p for p in verdict["points"] if "error_pct" in p and abs(p["error_pct"]) > PCT]
        verdict["worst"] = worst(verdict["points"])
        if model is None:
            verdict["status"] = "absent"
        else:
            verdict["status"] = "failed" if failed or not verdict["points"] else ("miss" if misses else "pass")
        verdict["runs"] = sum(p["runs"] for p in result["points"])
        verdicts.append(verdict)
    return verdicts


def read_points(path, corner_name):
    """The fixed points of a points file, each checked for the fields a bisection needs."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PointsError(f"the points file {path} is missing") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise PointsError(f"the points file {path} can't be read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("points"), list) or not data["points"]:
        raise PointsError(f"the points file {path} holds no list of points")
    if data.get("corner") != corner_name:
        raise PointsError(f"the points file {path} holds points for {data.get('corner')}, not {corner_name}")
    for number, point in enumerate(data["points"]):
        what = f"the points file {path}: point {number}"
        if not isinstance(point, dict) or any(name not in point for name in FIELDS):
            raise PointsError(f"{what} lacks one of {', '.join(FIELDS)}")
        if point["edge"] not in ("rise", "fall"):
            raise PointsError(f"{what} has edge {point['edge']!r}, not rise or fall")
        for name, least in (("transition", 0.0), ("load", None), ("soft_delay", 0.0)):
            value = point[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or \
                    (least is None and value < 0) or (least is not None and value <= least):
                raise PointsError(f"{what} has {name} {value!r}")
    return data


def run(corner_name, lib, cases, jobs, run_name, netlists="build/extracted", out=None, cell_names=None):
    corner = corners.get(corner_name)
    data = read_points(cases, corner.name)
    tables = lookup.soft_delay_tables(lib)
    capacitance = lookup.filter_capacitance(lib)
    groups = {}
    for point in data["points"]:
        if cell_names is None or point["cell"] in cell_names:
            groups.setdefault((point["cell"], point["related"], point["pin"], point["edge"]), []).append(point)
    if not groups:
        raise PointsError(f"the points file {cases} holds no point of {', '.join(cell_names)}")
    root = Path.cwd()
    work = playback.edge_jobs(job, corner.name, groups, netlists, run_name, "bisection")
    began = time.perf_counter()
    results = pool.run(work, jobs)
    crashed = [r for r in results if "error" in r]
    done = [r for r in results if "error" not in r]
    verdicts = judge(done, tables, capacitance)
    read = [path for path in provenance.cell_files(corner.name, sorted({cell for cell, *_ in groups}))
            if path.exists()] + [lib, cases]
    report = {**provenance.record(run_name, read), "corner": corner.name, "lib": str(lib), "cases": str(cases),
              "bound_pct": PCT, "steps": STEPS, "tolerance": TOLERANCE, "bracket": [LOWEST, HIGHEST],
              "jobs": jobs, "wall_seconds": time.perf_counter() - began,
              "load_seconds": [r["load_seconds"] for r in done], "crashed": crashed, "verdicts": verdicts}
    provenance.write_json(out or root / "build" / "checks" / corner.name / "critical_charge.json", report)
    return report


def _log_uniform(rng, low, high):
    return float(np.exp(rng.uniform(np.log(low), np.log(high))))


def _slope(curve, charge):
    """Slope of soft delay against charge on log scales, from the table."""
    low, high = charge / 1.01, min(charge * 1.01, float(curve.axis[-1]))
    return math.log(curve.value(high) / curve.value(low)) / math.log(high / low)


def draw(lib, cell_names, seed, cases=None):
    """Fixed points on every soft-delay arc edge of the cells in a Liberty, each
    a transition, an added load and a target soft delay that no grid holds.

    Transitions are drawn on a log scale in the first and last interval of
    the kit's index, inside it, and at the fastest transitions (0.01 to
    0.03 ns). Loads, the capacitor added beside the filter's input, are drawn
    in the table's first load interval (uniformly, from none), in its last, and
    between them. Each target is the table's soft delay at a charge drawn
    between two of its charge lines: in the first interval, from a quarter of
    the first line; on the steep part below the clamp; or in the last
    interval, which is the flat part past the clamp at loads below 16 fF. A
    point's part is flat where soft delay grows more slowly than the square
    root of the charge. The charge-lookup cases join the points with their
    run value as target."""
    rng = np.random.default_rng(seed)
    tables = lookup.soft_delay_tables(lib)
    capacitance = lookup.filter_capacitance(lib)
    transitions = grids.TRANSITIONS
    points = []
    for name in cell_names:
        cell = cells.cell(name)
        for arc in cell.arcs:
            for edge in arc.edges:
                model = tables.get((cell.name, arc.related, arc.pin, edge), {}).get("soft_delay")
                if model is None:
                    continue
                added = [0.0] + [float(load) - capacitance for load in model.loads[1:]]

                def transition(where):
                    if where == "fastest transition":
                        return _log_uniform(rng, transitions[0], FASTEST * transitions[0])
                    if where in ("last transition", "last all"):
                        return _log_uniform(rng, transitions[-2], transitions[-1])
                    if where == "first all":
                        return _log_uniform(rng, transitions[0], transitions[1])
                    return _log_uniform(rng, transitions[1], transitions[-2])

                def load(where, part):
                    if where in ("first load", "first all"):
                        return float(rng.uniform(0.0, added[1]))
                    if where in ("last load", "last all"):
                        return _log_uniform(rng, added[-2], added[-1])
                    if part == "flat":
                        return _log_uniform(rng, added[1], min(FLAT_LOAD, added[-2]))
                    return _log_uniform(rng, added[1], added[-2])

                def charge(curve, part):
                    lines = [float(q) for q in curve.axis]
                    if part == "first charge":
                        return _log_uniform(rng, lines[1] / 4, lines[1])
                    if part in ("last charge", "flat"):
                        return _log_uniform(rng, lines[-2], lines[-1])
                    return _log_uniform(rng, lines[1], lines[-2])

                for where, part in WHERES:
                    for _ in range(DRAWS):
                        t, c = round(transition(where), 6), round(load(where, part), 7)
                        curve = model.curve(t, c + capacitance)
                        q = float(f"{charge(curve, part):.5g}")
                        flat = _slope(curve, q) < FLAT_SLOPE
                        if q not in curve.axis and (part not in ("flat", "steep") or flat == (part == "flat")):
                            break
                    else:
                        raise PointsError(f"{cell.name} {arc.name} {edge}: no {part} point at {where} "
                                         f"in {DRAWS} draws")
                    points.append({"cell": cell.name, "related": arc.related, "pin": arc.pin, "edge": edge,
                                   "where": where, "part": "flat" if flat else "steep",
                                   "transition": t, "load": c, "charge": q,
                                   "soft_delay": float(f"{model.value(t, q, c + capacitance):.7g}")})
    try:
        found = json.loads(Path(cases).read_text())["points"] if cases else []
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PointsError(f"the charge-lookup cases {cases} can't be read: {error}") from None
    for case in found:
        points.append({**{name: case[name] for name in ("cell", "related", "pin", "edge", "transition", "load",
                                                          "charge")},
                       "name": case["name"], "where": "charge-lookup case", "soft_delay": case["soft_delay_run"]})
    return points
