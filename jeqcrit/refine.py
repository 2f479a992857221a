import bisect
import zlib

from . import grids, table
from .grids import midpoint, within
from .points import RunLimit


def _insert(axis, value):
    if value not in axis:
        bisect.insort(axis, value)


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
                    for name in ("delay", "transition", "window"):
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
    window = [[points.clean(x, y)["window"] for y in ys] for x in xs]
    unresolved = [miss for miss in misses] if (split_x or split_y) else []
    return {"status": "ok", "index_1": xs, "index_2": ys, "delay": delay, "transition": transition,
            "window": window, "unresolved": unresolved}


def charge_error(charges, curve, soft_delay, charge):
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


def threshold(points, slew, load, low, high):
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


def lagrange(nodes, values, interval, at):
    """A second estimate at a point of an interval: the cubic through the two
    nodes on each side (the quadratic through three at an end), or None on an
    axis of two nodes."""
    count = len(nodes)
    if count < 3:
        return None
    first = min(max(interval - 1, 0), count - min(4, count))
    chosen = range(first, first + min(4, count))
    total = 0.0
    for i in chosen:
        weight = 1.0
        for j in chosen:
            if j != i:
                weight *= (at - nodes[j]) / (nodes[i] - nodes[j])
        total += weight * values[i]
    return total


def confirmed(at):
    """Whether an estimated check at this point is run all the same: about one
    in CONFIRM_EVERY, chosen by the point alone, so that a check keeps its
    choice from round to round."""
    return zlib.crc32(repr(tuple(round(v, 12) for v in at)).encode()) % grids.CONFIRM_EVERY == 0


def verdict(value, guess, charges, curve, charge, share=1.0):
    """The midpoint rules on a run or an estimate of it; share tightens both
    bounds, for an estimate that is to stand in for a run."""
    miss = {"run": value, "interpolated": guess}
    good = within(guess, value, grids.MIDPOINT_PCT / share, grids.MIDPOINT_PS / share)
    found, why = charge_error(charges, curve, value, charge)
    if found is None:
        miss["charge_lookup"] = why
        return False, miss
    miss["charge_found"] = found
    if abs(found - charge) > grids.CHARGE_PCT / share / 100 * charge:
        good = False
    return good, miss


def worst_misses(misses, count=3):
    """The misses with the largest charge error, for the round's record."""
    def error(miss):
        if "charge_found" not in miss:
            return float("inf")
        return abs(miss["charge_found"] - miss["charge"]) / miss["charge"]
    return sorted(misses, key=error, reverse=True)[:count]


class Slices:
    """Soft-delay slices at loads, each over its own ramp ratios and charges,
    with the runs taken from a Points cache."""

    def __init__(self, points, loads, ratios, charges):
        self.points = points
        self.grid = {load: (list(ratios), list(charges)) for load in loads}

    @property
    def loads(self):
        return sorted(self.grid)

    def hint(self, ratio, load):
        """A first transition for a new pair: the mean of the solved pairs on
        each side of it along ratio or load."""
        ratios = self.grid.get(load, ([], []))[0]
        for axis, make in ((ratios, lambda v: (v, load)), (self.loads, lambda v: (ratio, v))):
            k = bisect.bisect_left(axis, ratio if axis is ratios else load)
            if 0 < k < len(axis):
                low = self.points.solved.get(make(axis[k - 1]))
                high = self.points.solved.get(make(axis[k]))
                if isinstance(low, float) and isinstance(high, float):
                    return 0.5 * (low + high)
        return None

    def run(self, ratio, charge, load):
        slew = self.points.transition(ratio, load, self.hint(ratio, load))
        if isinstance(slew, dict):
            return {"failed": slew["failed"]}
        return self.points.strike(slew, load, charge)

    def ran(self, ratio, charge, load):
        slew = self.points.solved.get((ratio, load))
        if slew is None or isinstance(slew, dict):
            return False
        return (slew, load, charge) in self.points.strike_runs and (slew, load, 0.0) in self.points.strike_runs

    def size(self):
        return sum(len(ratios) * len(charges) for ratios, charges in self.grid.values())

    def shape(self):
        return f"{len(self.grid)} loads, {self.size()} points"

    def values(self, load):
        ratios, charges = self.grid[load]
        return [[self.run(w, q, load).get("soft_delay") for q in charges] for w in ratios]

    def model(self):
        return table.SlicedTable([table.Slice(load, *self.grid[load], self.values(load)) for load in self.loads])


def _line_checks(slices, model, load):
    """Midpoints along charge and ratio inside one slice."""
    ratios, charges = slices.grid[load]
    values = {w: row for w, row in zip(ratios, slices.values(load))}
    checks = []
    for w in ratios:
        for k in range(len(charges) - 1):
            q = midpoint(charges[k], charges[k + 1])
            checks.append({"axis": "charge", "at": (w, q, load), "split": ("q", load, q),
                           "estimate": lagrange(charges, values[w], k, q)})
    for k, q in enumerate(charges[1:], start=1):
        for i in range(len(ratios) - 1):
            w = midpoint(ratios[i], ratios[i + 1])
            checks.append({"axis": "ramp", "at": (w, q, load), "split": ("w", load, w),
                           "estimate": lagrange(ratios, [values[x][k] for x in ratios], i, w)})
    return checks


def _load_checks(slices, model, low, high):
    """Checks between two neighbouring slices, halfway between their loads: at
    every node of the finer of the two, and at the centre of each of its
    cells, which lies off the grid in all three axes."""
    middle = midpoint(low, high)
    loads = slices.loads
    j = loads.index(low)
    around = loads[max(0, j - 1):j + 3]
    finer = max((low, high), key=lambda load: (len(slices.grid[load][0]) * len(slices.grid[load][1]), -load))
    ratios, charges = slices.grid[finer]
    checks = []
    for w in ratios:
        for q in charges[1:]:
            estimate = None
            if len(around) >= 3:
                estimate = lagrange(around, [float(model.value(w, q, c)) for c in around], around.index(low),
                                    middle)
            checks.append({"axis": "load", "at": (w, q, middle), "estimate": estimate, "between": (low, high)})
    pairs = list(zip(ratios, ratios[1:])) or [(ratios[0], ratios[0])]
    for w0, w1 in pairs:
        for q0, q1 in zip(charges, charges[1:]):
            checks.append({"axis": "centre", "at": (midpoint(w0, w1), midpoint(q0, q1), middle), "estimate": None,
                           "between": (low, high), "owner": finer})
    return checks


def _share(slices, model, check):
    """How much of its bound a check uses, from its run or its estimate."""
    w, q, c = check["at"]
    value = slices.run(w, q, c).get("soft_delay") if slices.ran(w, q, c) else check["estimate"]
    if value is None:
        return None
    guess = float(model.value(w, q, c))
    return abs(value - guess) / max(grids.MIDPOINT_PCT / 100 * abs(value), grids.MIDPOINT_PS * 1e-3)


def _nodes_missing(slices, low, high, points):
    """Splits that give both slices every one of points as a node."""
    splits = []
    for load in (low, high):
        ratios, charges = slices.grid[load]
        for w, q in points:
            if w not in ratios:
                splits.append(("w", load, w))
            if q not in charges:
                splits.append(("q", load, q))
    return splits


def _between_split(slices, model, check, shares):
    """Where a check between two slices that missed is split. A node that one
    of the two slices lacks is added to it first, because the miss may be that
    slice's own interpolation. A load check at a node of both puts a new slice
    halfway. A centre is split along the axis whose edge checks in its cell
    miss most: load (a new slice), or ratio or charge inside the slice that
    owns the cell; where every edge is exact the miss lies across the cell,
    and every axis along which the cell changes by more than the midpoint
    bound is split."""
    w, q, c = check["at"]
    low, high = check["between"]
    if check["axis"] == "load":
        return _nodes_missing(slices, low, high, [(w, q)]) or [("c", c, None)]
    owner = check["owner"]
    w0, w1 = _bracket(slices.grid[owner][0], w)
    q0, q1 = _bracket(slices.grid[owner][1], q)
    corners = [(x, y) for x in (w0, w1) for y in (q0, q1)]
    missing = _nodes_missing(slices, low, high, corners)
    if missing:
        return missing
    edges = {("c", c, None): [shares.get((x, y, c)) for x, y in corners],
             ("q", owner, q): [shares.get((x, q, owner)) for x in (w0, w1)],
             ("w", owner, w): [shares.get((w, y, owner)) for y in (q0, q1)] if w0 != w1 else []}
    found = {split: max([v for v in values if v is not None], default=0.0) for split, values in edges.items()}
    largest = max(found.values())
    if largest >= EDGE_SIGNAL:
        return [split for split, share in found.items() if share == largest]
    splits = []
    if any(not within(float(model.value(x, y, high)), float(model.value(x, y, low))) for x, y in corners):
        splits.append(("c", c, None))
    if w0 != w1 and any(not within(float(model.value(w1, y, owner)), float(model.value(w0, y, owner)))
                        for y in (q0, q1)):
        splits.append(("w", owner, w))
    return splits or [("q", owner, q)]


# an edge check that uses less than this share of its bound says nothing of
# where a centre's miss comes from
EDGE_SIGNAL = 0.01


def _bracket(axis, value):
    axis = sorted(set(axis))
    k = bisect.bisect_left(axis, value)
    return [axis[max(k - 1, 0)], axis[min(k, len(axis) - 1)]]


def _inside_split(slices, model, load, w, q, shares):
    """Where a failing centre inside a slice is split: along the axis whose
    edge checks in its cell miss most, or where the edges are exact and the
    miss lies across the cell, along charge and, where the rows differ, ratio."""
    ratios, charges = slices.grid[load]
    w0, w1 = _bracket(ratios, w)
    q0, q1 = _bracket(charges, q)
    edges = {("w", load, w): [shares.get((w, y, load)) for y in (q0, q1)],
             ("q", load, q): [shares.get((x, q, load)) for x in (w0, w1)]}
    found = {split: max([v for v in values if v is not None], default=0.0) for split, values in edges.items()}
    largest = max(found.values())
    if largest >= EDGE_SIGNAL:
        return [split for split, share in found.items() if share == largest]
    splits = [("q", load, q)]
    if any(not within(float(model.value(w1, y, load)), float(model.value(w0, y, load))) for y in (q0, q1)):
        splits.append(("w", load, w))
    return splits


def soft_delay(points, loads, charges=grids.CHARGES, ratios=None, rounds=grids.SOFT_ROUNDS,
               progress=None, cap=grids.SOFT_CAP):
    """Refines the soft-delay slices of one arc edge."""
    state = {}
    try:
        return _soft_delay(points, loads, charges, ratios, rounds, progress, state, cap)
    except RunLimit as error:
        return {"status": "failed", "reason": f"{error} in round {len(state.get('history', []))}",
                "rounds": state.get("history", []), "misses": state.get("misses", [])}


def _soft_delay(points, loads, charges, ratios, rounds, progress, state, cap):
    slices = Slices(points, loads, grids.FIRST_RAMP_RATIOS if ratios is None else ratios, charges)
    history = state["history"] = []
    misses = []
    for round_ in range(rounds + 1):
        # grid
        failed = []
        for load in slices.loads:
            ratios_, charges_ = slices.grid[load]
            for w in ratios_:
                for q in charges_:
                    run = slices.run(w, q, load)
                    if "failed" in run:
                        failed.append({"ramp_ratio": w, "load": load, "charge": q, "failed": run["failed"]})
        if failed:
            return {"status": "failed", "reason": f"{len(failed)} grid runs failed", "failed": failed,
                    "slices": _layout(slices)}

        # jumps and monotony
        jumps, falls = [], []
        for load in slices.loads:
            ratios_, charges_ = slices.grid[load]
            for w, curve in zip(ratios_, slices.values(load)):
                for q0, q1, d0, d1 in zip(charges_, charges_[1:], curve, curve[1:]):
                    if d1 - d0 > grids.JUMP_PS * 1e-3:
                        found = threshold(points, points.transition(w, load), load, q0, q1)
                        if not found.get("continuous"):
                            jumps.append({"ramp_ratio": w, "load": load, **found})
                    if d1 < d0:
                        falls.append({"ramp_ratio": w, "load": load, "charges": [q0, q1], "soft_delay": [d0, d1]})
        if jumps:
            return {"status": "failed", "reason": "soft delay jumps with charge; threshold tables "
                    "are not written yet", "jumps": jumps, "slices": _layout(slices)}
        if falls:
            return {"status": "failed", "reason": "soft delay falls with rising charge", "falls": falls,
                    "slices": _layout(slices)}

        # checks: run where no run exists and no estimate stands in
        model = slices.model()
        checks = []
        for load in slices.loads:
            checks += _line_checks(slices, model, load)
        for low, high in zip(slices.loads, slices.loads[1:]):
            checks += _load_checks(slices, model, low, high)
        for check in checks:
            w, q, c = check["at"]
            check["guess"] = float(model.value(w, q, c))
            check["curve"] = model.curve(w, c)
        to_run, skipped = [], []
        for check in checks:
            w, q, c = check["at"]
            if slices.ran(w, q, c) or check["estimate"] is None:
                to_run.append(check)
                continue
            good, _ = verdict(check["estimate"], check["guess"], *check["curve"], q, grids.ESTIMATE_SHARE)
            (skipped if good else to_run).append(check)
        confirm, rest = {}, {}
        for axis in ("charge", "ramp", "load"):
            mine = [check for check in skipped if check["axis"] == axis]
            confirm[axis] = [check for check in mine if confirmed(check["at"])]
            rest[axis] = [check for check in mine if not confirmed(check["at"])]

        misses = state["misses"] = []
        splits = set()
        shares = {}

        def judge(batch):
            missed = 0
            for check in batch:
                w, q, c = check["at"]
                run = slices.run(w, q, c)
                if "failed" in run:
                    good, miss = False, {"failed": run["failed"]}
                else:
                    good, miss = verdict(run["soft_delay"], check["guess"], *check["curve"], q)
                if good:
                    continue
                missed += 1
                misses.append({"axis": check["axis"], "ramp_ratio": w, "charge": q, "load": c, **miss})
                if "between" in check:
                    splits.update(_between_split(slices, model, check, shares))
                elif check["axis"] == "centre":
                    w, q, c = check["at"]
                    splits.update(_inside_split(slices, model, c, w, q, shares))
                else:
                    splits.add(check["split"])
            return missed

        lines = [check for check in to_run if check["axis"] != "centre"]
        centres = [check for check in to_run if check["axis"] == "centre"]
        judge(lines)
        # a confirmation that misses sends every estimate along its axis to a run
        distrusted = [axis for axis in confirm if judge(confirm[axis]) > 0]
        for axis in distrusted:
            judge(rest[axis])
        for check in checks:
            if check["axis"] != "centre":
                shares[check["at"]] = _share(slices, model, check)
        judge(centres)
        history.append({"round": round_, "loads": len(slices.grid), "points": slices.size(),
                        "checks": len(checks),
                        "estimated": sum(len(rest[axis]) for axis in rest if axis not in distrusted),
                        "confirmed": sum(len(found) for found in confirm.values()), "distrusted": distrusted,
                        "misses": {axis: sum(1 for m in misses if m["axis"] == axis)
                                   for axis in ("charge", "ramp", "load", "centre")},
                        "missed": len(misses), "worst": worst_misses(misses), "runs": points.bench.runs})
        if progress:
            progress(history[-1])
        if not splits or round_ == rounds:
            break
        _apply(slices, splits)
        if slices.size() > cap:
            return {"status": "failed", "slices": _layout(slices), "misses": misses, "rounds": history,
                    "reason": f"round {round_ + 1}: grid of {slices.shape()} is over the cap of {cap}"}

    result = {"misses": misses, "rounds": history}
    if misses:
        result.update(status="failed", reason=f"{len(misses)} checks still miss after {rounds} rounds")
    else:
        result["status"] = "ok"
        pruned = _prune_flat_ratios(slices)
        if pruned:
            result["pruned"] = pruned
    result["slices"] = _layout(slices)
    return result


def _apply(slices, splits):
    """Adds the split points; a new slice takes the union of its neighbours' axes."""
    for kind, load, value in sorted(splits, key=lambda s: (s[0] != "c", s[1], s[2] or 0.0)):
        if kind == "c":
            if load in slices.grid:
                continue
            loads = slices.loads
            k = bisect.bisect_left(loads, load)
            low, high = slices.grid[loads[k - 1]], slices.grid[loads[k]]
            slices.grid[load] = (sorted(set(low[0]) | set(high[0])), sorted(set(low[1]) | set(high[1])))
    for kind, load, value in splits:
        if kind in ("w", "q") and load in slices.grid:
            _insert(slices.grid[load][0 if kind == "w" else 1], value)


def _layout(slices):
    out = []
    for load in slices.loads:
        ratios, charges = slices.grid[load]
        entry = {"load": load, "index_1": list(ratios), "index_2": list(charges)}
        solved = [slices.points.solved.get((w, load)) for w in ratios]
        if all(isinstance(t, float) for t in solved):
            entry["transitions"] = solved
            values = slices.values(load)
            if all(v is not None for row in values for v in row):
                entry["values"] = values
        out.append(entry)
    return out


def judge_runs(slices, model, low=None, high=None):
    """Every struck run of the cache inside the slices' range, judged on model:
    its misses of the midpoint rules."""
    loads = slices.loads
    low = loads[0] if low is None else low
    high = loads[-1] if high is None else high
    pairs = {(slew, c): w for (w, c), slew in slices.points.solved.items() if isinstance(slew, float)}
    misses = []
    for (slew, c, q), run in slices.points.strike_runs.items():
        w = pairs.get((slew, c))
        if w is None or q <= 0 or "soft_delay" not in run or not (low <= c <= high):
            continue
        charges, curve = model.curve(w, c)
        if q > charges[-1]:
            continue
        good, miss = verdict(run["soft_delay"], float(model.value(w, q, c)), list(charges), list(curve), q)
        if not good:
            misses.append({"ramp_ratio": w, "charge": q, "load": c, **miss})
    return misses


def _prune_flat_ratios(slices):
    """Cuts each slice whose soft delay does not depend on the ramp to its
    first and last ratio, when every run between its neighbours, interior
    rows and checks included, still meets the rules. Returns what was cut."""
    cut = []
    loads = slices.loads
    for j, load in enumerate(loads):
        ratios, charges = slices.grid[load]
        if len(ratios) < 3:
            continue
        kept = (list(ratios), list(charges))
        slices.grid[load] = ([ratios[0], ratios[-1]], list(charges))
        low, high = loads[max(j - 1, 0)], loads[min(j + 1, len(loads) - 1)]
        if judge_runs(slices, slices.model(), low, high):
            slices.grid[load] = kept
        else:
            cut.append({"load": load, "ratios": [w for w in kept[0] if w not in (kept[0][0], kept[0][-1])]})
    return cut
