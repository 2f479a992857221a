import bisect
import json
import os
import time
from pathlib import Path

from . import cells, corners, grids, table
from .bench import Bench
from .grids import FC, NS, PF, midpoint, within
from .measure import MeasureError
from .ngspice import NgspiceError, RunFailed

FAILURES = (RunFailed, MeasureError)


class RunLimit(RuntimeError):
    pass


def _insert(axis, value):
    if value not in axis:
        bisect.insort(axis, value)


class Points:
    """Cached runs of one bench, in ns, pF and fC."""

    def __init__(self, bench, limit=None):
        self.bench = bench
        self.limit = limit
        self.clean_runs = {}
        self.strike_runs = {}

    def _count(self):
        if self.limit is not None and self.bench.runs >= self.limit:
            raise RunLimit(f"the bench reached its limit of {self.limit} runs")

    def clean(self, slew, load):
        key = (slew, load)
        if key not in self.clean_runs:
            self._count()
            try:
                result = self.bench.clean(slew * NS, load * PF)
                self.clean_runs[key] = {name: value / NS for name, value in result.items()}
            except FAILURES as error:
                self.clean_runs[key] = {"failed": str(error)}
        return self.clean_runs[key]

    def strike(self, slew, load, charge):
        key = (slew, load, charge)
        if key in self.strike_runs:
            return self.strike_runs[key]
        clean = self.clean(slew, load)
        if "failed" in clean:
            self.strike_runs[key] = {"failed": "clean run failed: " + clean["failed"]}
            return self.strike_runs[key]
        self._count()
        try:
            result = self.bench.arrival(slew * NS, load * PF, charge * FC, clean["td"] * NS)
            self.strike_runs[key] = {"arrival": result["arrival"] / NS}
        except FAILURES as error:
            self.strike_runs[key] = {"failed": str(error)}
            return self.strike_runs[key]
        reference = self.strike(slew, load, 0.0) if charge else self.strike_runs[key]
        if "failed" in reference:
            self.strike_runs[key] = {"failed": "run without charge failed: " + reference["failed"]}
        else:
            self.strike_runs[key]["soft_delay"] = self.strike_runs[key]["arrival"] - reference["arrival"]
        return self.strike_runs[key]


def timing(points, transitions=grids.TRANSITIONS, loads=grids.LOADS, rounds=grids.TIMING_ROUNDS,
           cap=grids.TIMING_CAP):
    xs, ys = list(transitions), list(loads)
    checked = {}
    for round_ in range(rounds + 1):
        failed = [(x, y, points.clean(x, y)["failed"]) for x in xs for y in ys
                  if "failed" in points.clean(x, y)]
        if failed:
            return {"status": "failed", "reason": f"{len(failed)} grid runs failed",
                    "failed": failed, "index_1": xs, "index_2": ys}
        split_x, split_y, misses = set(), set(), []
        for axis, others, split in ((xs, ys, split_x), (ys, xs, split_y)):
            for a, b in zip(axis, axis[1:]):
                middle = midpoint(a, b)
                for other in others:
                    key = (axis is xs, a, b, other)
                    if key in checked:
                        continue
                    at = (middle, other) if axis is xs else (other, middle)
                    low = (a, other) if axis is xs else (other, a)
                    high = (b, other) if axis is xs else (other, b)
                    run = points.clean(*at)
                    if "failed" in run:
                        misses.append({"at": at, "failed": run["failed"]})
                        split.add(middle)
                        continue
                    good = True
                    for name in ("delay", "transition"):
                        guess = 0.5 * (points.clean(*low)[name] + points.clean(*high)[name])
                        if not within(guess, run[name]):
                            good = False
                            misses.append({"at": at, "table": name, "run": run[name], "interpolated": guess})
                    checked[key] = good
                    if not good:
                        split.add(middle)
        if not split_x and not split_y:
            break
        if round_ == rounds:
            break
        for value in split_x:
            _insert(xs, value)
        for value in split_y:
            _insert(ys, value)
        over = grids.over_cap((xs, ys), cap)
        if over:
            return {"status": "failed", "reason": f"round {round_ + 1}: {over}", "misses": misses,
                    "index_1": xs, "index_2": ys}
    delay = [[points.clean(x, y)["delay"] for y in ys] for x in xs]
    transition = [[points.clean(x, y)["transition"] for y in ys] for x in xs]
    unresolved = [miss for miss in misses] if (split_x or split_y) else []
    return {"status": "ok", "index_1": xs, "index_2": ys, "delay": delay, "transition": transition,
            "unresolved": unresolved}


def _curve(points, slew, load, charges):
    runs = [points.strike(slew, load, q) for q in charges]
    bad = [(q, run["failed"]) for q, run in zip(charges, runs) if "failed" in run]
    return [run.get("soft_delay") for run in runs], bad


def _charge_error(charges, curve, soft_delay, charge):
    try:
        found = table.pchip_inverse(charges, curve, soft_delay)
    except table.OutOfRange as error:
        if charge != charges[-1] or soft_delay < curve[-1]:
            return None, str(error)
        # A run above the table's top at the last charge has no inverse on the
        # table, so its charge error is taken along the last interval's secant;
        # the cubic's own end slope is often zero there.
        slope = (curve[-1] - curve[-2]) / (charges[-1] - charges[-2])
        if slope <= 0:
            return None, str(error)
        return charges[-1] + (soft_delay - curve[-1]) / slope, None
    except ValueError as error:
        return None, str(error)
    return found, None


def _threshold(points, slew, load, low, high):
    """Follows the larger half of a step between two charges.

    A step that shrinks below the jump size is a steep part of a continuous
    curve. One that stays larger down to 0.1% in charge is a threshold."""
    below = points.strike(slew, load, low)["soft_delay"]
    above = points.strike(slew, load, high)["soft_delay"]
    for _ in range(grids.THRESHOLD_STEPS):
        if above - below <= grids.JUMP_PS * 1e-3:
            return {"continuous": True}
        if high - low <= grids.THRESHOLD_SHARE * high:
            return {"charge": high, "below": below, "above": above, "low": low, "resolved": True}
        middle = round(0.5 * (low + high), 9)
        run = points.strike(slew, load, middle)
        if "failed" in run:
            return {"failed": run["failed"], "low": low, "high": high}
        if run["soft_delay"] - below >= above - run["soft_delay"]:
            high, above = middle, run["soft_delay"]
        else:
            low, below = middle, run["soft_delay"]
    return {"low": low, "high": high, "below": below, "above": above, "resolved": False}


def soft_delay(points, transitions=grids.SOFT_TRANSITIONS, loads=grids.SOFT_LOADS,
               charges=grids.CHARGES, rounds=grids.SOFT_ROUNDS, progress=None, cap=grids.SOFT_CAP):
    state = {}
    try:
        return _soft_delay(points, transitions, loads, charges, rounds, progress, state, cap)
    except RunLimit as error:
        return {"status": "failed", "reason": f"{error} in round {len(state.get('history', []))}",
                "rounds": state.get("history", []), "misses": state.get("misses", [])}


def _soft_delay(points, transitions, loads, charges, rounds, progress, state, cap):
    ts, cs, qs = list(transitions), list(loads), list(charges)
    checked = {}
    history = state["history"] = []
    misses = []
    for round_ in range(rounds + 1):
        # grid
        curves, failed = {}, []
        for t in ts:
            for c in cs:
                curve, bad = _curve(points, t, c, qs)
                curves[t, c] = curve
                failed += [{"transition": t, "load": c, "charge": q, "failed": why} for q, why in bad]
        if failed:
            return {"status": "failed", "reason": f"{len(failed)} grid runs failed", "failed": failed,
                    "index_1": ts, "index_2": qs, "index_3": cs}

        # jumps and monotony
        jumps, falls = [], []
        for (t, c), curve in curves.items():
            for q0, q1, d0, d1 in zip(qs, qs[1:], curve, curve[1:]):
                if d1 - d0 > grids.JUMP_PS * 1e-3:
                    found = _threshold(points, t, c, q0, q1)
                    if not found.get("continuous"):
                        jumps.append({"transition": t, "load": c, **found})
                if d1 < d0:
                    falls.append({"transition": t, "load": c, "charges": [q0, q1], "soft_delay": [d0, d1]})
        if jumps:
            return {"status": "failed", "reason": "soft delay jumps with charge; threshold tables "
                    "are not written yet", "jumps": jumps, "index_1": ts, "index_2": qs, "index_3": cs}
        if falls:
            return {"status": "failed", "reason": "soft delay falls with rising charge",
                    "falls": falls, "index_1": ts, "index_2": qs, "index_3": cs}

        # midpoints along charge
        split = {"t": set(), "c": set(), "q": set()}
        misses = state["misses"] = []
        for t in ts:
            for c in cs:
                curve = curves[t, c]
                for q0, q1 in zip(qs, qs[1:]):
                    key = ("q", t, c, q0, q1)
                    if key in checked:
                        continue
                    middle = midpoint(q0, q1)
                    run = points.strike(t, c, middle)
                    ok, miss = _judge(run, table.pchip(qs, curve)(middle), qs, curve, middle)
                    checked[key] = ok
                    if not ok:
                        split["q"].add(middle)
                        misses.append({"axis": "charge", "transition": t, "load": c, "charge": middle, **miss})

        # midpoints along load and transition
        for axis_name, axis, other_axis in (("c", cs, ts), ("t", ts, cs)):
            for a, b in zip(axis, axis[1:]):
                middle = midpoint(a, b)
                for other in other_axis:
                    key = (axis_name, a, b, other)
                    if key in checked:
                        continue
                    t_mid, c_mid = (other, middle) if axis_name == "c" else (middle, other)
                    low = curves[(other, a) if axis_name == "c" else (a, other)]
                    high = curves[(other, b) if axis_name == "c" else (b, other)]
                    guess_curve = [0.5 * (x + y) for x, y in zip(low, high)]
                    ok = True
                    for q, guess in zip(qs[1:], guess_curve[1:]):
                        run = points.strike(t_mid, c_mid, q)
                        good, miss = _judge(run, guess, qs, guess_curve, q)
                        if not good:
                            ok = False
                            misses.append({"axis": "load" if axis_name == "c" else "transition",
                                           "transition": t_mid, "load": c_mid, "charge": q, **miss})
                    checked[key] = ok
                    if not ok:
                        split[axis_name].add(middle)
        history.append({"round": round_, "transitions": len(ts), "charges": len(qs), "loads": len(cs),
                        "misses": {axis: sum(1 for m in misses if m["axis"] == axis)
                                   for axis in ("charge", "load", "transition")},
                        "missed": len(misses), "worst": _worst_misses(misses), "runs": points.bench.runs})
        if progress:
            progress(history[-1])
        if not any(split.values()) or round_ == rounds:
            break
        # a round that leaves more misses than the one before is not converging,
        # and further rounds would only spend the bench's runs
        if round_ > 0 and len(misses) > history[-2]["missed"]:
            return {"status": "failed", "index_1": ts, "index_2": qs, "index_3": cs, "misses": misses,
                    "rounds": history,
                    "reason": f"refinement does not converge: round {round_} left {len(misses)} midpoints "
                              f"missing against {history[-2]['missed']} in round {round_ - 1}"}
        for name, axis in (("t", ts), ("c", cs), ("q", qs)):
            for value in split[name]:
                _insert(axis, value)
        over = grids.over_cap((ts, qs, cs), cap)
        if over:
            return {"status": "failed", "index_1": ts, "index_2": qs, "index_3": cs, "misses": misses,
                    "rounds": history, "reason": f"round {round_ + 1}: {over}"}

    values = [[[points.strike(t, c, q)["soft_delay"] for c in cs] for q in qs] for t in ts]
    window = [[points.clean(t, c)["window"] for c in cs] for t in ts]
    result = {"index_1": ts, "index_2": qs, "index_3": cs, "values": values,
              "window": {"index_1": ts, "index_2": cs, "values": window}, "misses": misses,
              "rounds": history}
    if any(split.values()):
        result.update(status="failed", reason=f"{len(misses)} midpoints still miss after {rounds} rounds")
    else:
        result["status"] = "ok"
    return result


def _worst_misses(misses, count=3):
    """The misses with the largest charge error, for the round's record."""
    def error(miss):
        if "charge_found" not in miss:
            return float("inf")
        return abs(miss["charge_found"] - miss["charge"]) / miss["charge"]
    return sorted(misses, key=error, reverse=True)[:count]


def _judge(run, guess, charges, curve, charge):
    if "failed" in run:
        return False, {"failed": run["failed"]}
    soft = run["soft_delay"]
    miss = {"run": soft, "interpolated": guess}
    good = within(guess, soft)
    found, why = _charge_error(charges, curve, soft, charge)
    if found is None:
        miss["charge_lookup"] = why
        return False, miss
    miss["charge_found"] = found
    if abs(found - charge) > grids.CHARGE_PCT / 100 * charge:
        good = False
    return good, miss


def raw(points):
    # a clean run's own "transition" is the output's, so it is renamed beside the input's
    clean = [{"transition": t, "load": c,
              **{("output_transition" if name == "transition" else name): value for name, value in run.items()}}
             for (t, c), run in sorted(points.clean_runs.items())]
    strike = [{"transition": t, "load": c, "charge": q, **run}
              for (t, c, q), run in sorted(points.strike_runs.items())]
    return {"clean": clean, "strike": strike}


def _label(job):
    return f"{cells.cell(job['cell']).short} {job['arc']} {job['edge']}"


def _stats(bench, began, loaded, job):
    return {"count": bench.runs, "seconds": bench.seconds, "load_seconds": loaded,
            "wall_seconds": time.perf_counter() - began, "worker": job["run_dir"],
            "started": job.get("started", 0.0)}


def _open(job):
    """The bench of a job's arc edge, with the time it took to load."""
    corner = corners.get(job["corner"])
    cell = cells.cell(job["cell"])
    arc = next(a for a in cell.arcs if a.name == job["arc"])
    began = time.perf_counter()
    job["started"] = time.time()
    bench = Bench(cell, arc, job["edge"], corner, job["netlists"], job["run_dir"])
    return corner, cell, arc, bench, began, time.perf_counter() - began


def refine_job(job):
    """The refinement of one arc edge of one cell at one corner, in one session."""
    corner, cell, arc, bench, began, loaded = _open(job)
    points = Points(bench, job.get("run_limit", grids.RUN_LIMIT))
    result = {"cell": cell.name, "arc": arc.name, "edge": job["edge"], "corner": corner.name, "part": "refine"}
    result["timing"] = timing(points, job["transitions"], job["loads"])
    if job.get("soft_delay", True):
        log = open(Path(job["run_dir"]) / "progress.txt", "a")

        def progress(entry):
            log.write(json.dumps(entry) + "\n")
            log.flush()
            print(f"{_label(job)} round {entry['round']}: {entry['transitions']} x {entry['charges']} x "
                  f"{entry['loads']}, {entry['missed']} midpoints missing, {entry['runs']} runs so far",
                  flush=True)

        result["soft_delay"] = soft_delay(points, grids.SOFT_TRANSITIONS, job["loads"], progress=progress)
        log.close()
    result["raw"] = raw(points)
    result["runs"] = _stats(bench, began, loaded, job)
    bench.close()
    (Path(job["run_dir"]) / "result.json").write_text(json.dumps(result))
    return result


def part_job(job):
    """One part of an arc edge on its committed grid, in its own session: the
    timing grid, or the soft-delay points of some transitions."""
    corner, cell, arc, bench, began, loaded = _open(job)
    points = Points(bench)
    run_part(points, job)
    result = {"cell": cell.name, "arc": arc.name, "edge": job["edge"], "corner": corner.name,
              "part": job["part"], "transitions": job.get("transitions"), "raw": raw(points),
              "runs": _stats(bench, began, loaded, job)}
    bench.close()
    (Path(job["run_dir"]) / "result.json").write_text(json.dumps(result))
    return result


def _reference_points(points, job):
    """The points of the hand-written reference decks, run on this bench so
    that the decks have a characterised run to compare with."""
    for slew, load, charge in job.get("reference_points", ()):
        points.strike(slew, load, charge)


def run_part(points, job):
    if job["part"] == "timing":
        xs, ys = job["axes"]
        for x in xs:
            for y in ys:
                points.clean(x, y)
        _reference_points(points, job)
        return
    _, qs, cs = job["axes"]
    for t in job["transitions"]:
        for c in cs:
            for q in qs:
                points.strike(t, c, q)


def parts(grid, slices):
    """The jobs of one arc edge: its timing grid, and its soft-delay grid cut
    into at most slices groups of whole transitions."""
    out = [{"part": "timing", "axes": grid["timing"]}]
    if grid["soft_delay"] is None:
        return out
    ts = grid["soft_delay"][0]
    count = max(1, min(slices, len(ts)))
    for k in range(count):
        chosen = ts[k::count]
        out.append({"part": "soft_delay", "axes": grid["soft_delay"], "transitions": chosen})
    return out


def merge(results):
    """Raw runs of the parts of one arc edge, soft-delay parts first."""
    ordered = sorted(results, key=lambda r: (r["part"] == "timing", r.get("transitions") or []))
    return {"clean": [e for r in ordered for e in r["raw"]["clean"]],
            "strike": [e for r in ordered for e in r["raw"]["strike"]]}


def _first(entries, keys):
    found = {}
    for entry in entries:
        found.setdefault(tuple(entry[k] for k in keys), entry)
    return found


def timing_table(raw_runs, axes):
    xs, ys = axes
    clean = _first(raw_runs["clean"], ("transition", "load"))
    missing = [(x, y) for x in xs for y in ys if (x, y) not in clean]
    failed = [(x, y, clean[x, y]["failed"]) for x in xs for y in ys
              if (x, y) in clean and "failed" in clean[x, y]]
    if missing or failed:
        return {"status": "failed", "reason": f"{len(failed)} grid runs failed, {len(missing)} not run",
                "failed": failed, "missing": missing, "index_1": xs, "index_2": ys}
    return {"status": "ok", "index_1": xs, "index_2": ys,
            "delay": [[clean[x, y]["delay"] for y in ys] for x in xs],
            "transition": [[clean[x, y]["output_transition"] for y in ys] for x in xs], "unresolved": []}


def soft_table(raw_runs, axes):
    """Soft-delay and window tables of an arc edge from the runs on its committed grid."""
    ts, qs, cs = axes
    clean = _first(raw_runs["clean"], ("transition", "load"))
    strike = _first(raw_runs["strike"], ("transition", "load", "charge"))
    grid = {"index_1": ts, "index_2": qs, "index_3": cs}
    missing = [(t, c, q) for t in ts for c in cs for q in qs if (t, c, q) not in strike]
    failed = [{"transition": t, "load": c, "charge": q, "failed": strike[t, c, q]["failed"]}
              for t in ts for c in cs for q in qs
              if (t, c, q) in strike and "failed" in strike[t, c, q]]
    if missing or failed:
        return {"status": "failed", "reason": f"{len(failed)} grid runs failed, {len(missing)} not run",
                "failed": failed, "missing": missing, **grid}
    falls = []
    for t in ts:
        for c in cs:
            curve = [strike[t, c, q]["soft_delay"] for q in qs]
            for q0, q1, d0, d1 in zip(qs, qs[1:], curve, curve[1:]):
                if d1 < d0:
                    falls.append({"transition": t, "load": c, "charges": [q0, q1], "soft_delay": [d0, d1]})
    if falls:
        return {"status": "failed", "reason": "soft delay falls with rising charge", "falls": falls, **grid}
    values = [[[strike[t, c, q]["soft_delay"] for c in cs] for q in qs] for t in ts]
    window = [[clean[t, c]["window"] for c in cs] for t in ts]
    return {"status": "ok", **grid, "values": values,
            "window": {"index_1": ts, "index_2": cs, "values": window}}


def edge_entry(grid, results):
    """Tables of one arc edge from its parts; a part that crashed fails what it held."""
    crashed = {r["job"]["part"]: r["error"] for r in results if "error" in r}
    runs = merge([r for r in results if "error" not in r])
    entry = {"raw": runs, "runs": [r["runs"] for r in results if "error" not in r]}
    if "timing" in crashed:
        entry["timing"] = {"status": "failed", "reason": f"its job crashed: {crashed['timing']}"}
    else:
        entry["timing"] = timing_table(runs, grid["timing"])
    if grid["soft_delay"] is None:
        entry["soft_delay"] = {"status": "failed", "reason": f"no committed soft-delay grid: {grid['left_out']}"}
    elif "soft_delay" in crashed:
        entry["soft_delay"] = {"status": "failed", "reason": f"a job crashed: {crashed['soft_delay']}"}
    else:
        entry["soft_delay"] = soft_table(runs, grid["soft_delay"])
    return entry
