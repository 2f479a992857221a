import bisect
import math
import zlib

import numpy as np

from . import grids, table
from .grids import midpoint, within
from .points import RunLimit


def _insert(axis, value):
    if value not in axis:
        bisect.insort(axis, value)


TIMING_TABLES = ("delay", "transition")


def timing(points, transitions=grids.TRANSITIONS, loads=grids.LOADS, rounds=grids.TIMING_ROUNDS,
           cap=grids.TIMING_CAP, names=TIMING_TABLES):
    """Midpoint refinement of the tables named, each a figure of the clean run,
    over input transition and load."""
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
                    for name in names:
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
    unresolved = [miss for miss in misses] if (split_x or split_y) else []
    tables = {name: [[points.clean(x, y)[name] for y in ys] for x in xs] for name in names}
    return {"status": "ok", "index_1": xs, "index_2": ys, **tables, "unresolved": unresolved}


def charge_error(curve, soft_delay, charge):
    """The charge that curve (a table.Curve over charge) gives for soft_delay,
    or None and the reason."""
    charges, values = curve.axis, curve.data
    try:
        found = curve.inverse(soft_delay)
    except table.OutOfRange as error:
        if charge != charges[-1] or soft_delay < values[-1]:
            return None, str(error)
        # A run above the table's top at the last charge has no inverse on the
        # table, so its charge error is taken along the last interval's secant;
        # the cubic's own end slope is often zero there.
        slope = (values[-1] - values[-2]) / (charges[-1] - charges[-2])
        if slope <= 0:
            return None, str(error)
        return float(charges[-1] + (soft_delay - values[-1]) / slope), None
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


def verdict(value, guess, curve, charge, share=1.0):
    """The midpoint rules on a run or an estimate of it, with curve the
    table's curve over charge there; share tightens both bounds, for an
    estimate that is to stand in for a run."""
    miss = {"run": value, "interpolated": guess}
    good = within(guess, value, grids.MIDPOINT_PCT / share, grids.MIDPOINT_PS / share)
    found, why = charge_error(curve, value, charge)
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


def log_midpoint(a, b):
    return round(math.sqrt(a * b), 9)


def _union(*axes):
    return sorted(set().union(*[set(axis) for axis in axes]))


class Grid:
    """Soft-delay slices at loads, each a charge line at every charge with its
    own input transitions, and the runs behind them in a Points cache."""

    def __init__(self, points, loads, charges, transitions):
        self.points = points
        self.span = (transitions[0], transitions[-1])
        # the zero-charge line is the reference run, zero by definition
        self.lines = {load: {q: list(transitions) if q else [transitions[0]] for q in charges} for load in loads}

    @property
    def loads(self):
        return sorted(self.lines)

    def charges(self, load):
        return sorted(self.lines[load])

    def nodes(self, load, charge):
        """Transitions of a charge line, or for a charge between lines the
        union of the two lines around it."""
        lines = self.lines[load]
        if charge in lines:
            return lines[charge]
        below, above = _bracket(self.charges(load), charge)
        return _union(lines[below], lines[above])

    def cells(self, load):
        """Pairs of neighbouring charges, each with the union of their
        transitions and the transitions that bound its cells: those of the
        line with fewer nodes, or of the other where that line has one."""
        out = []
        charges = self.charges(load)
        for q0, q1 in zip(charges, charges[1:]):
            low, high = self.lines[load][q0], self.lines[load][q1]
            coarse = min((low, high), key=len)
            if len(coarse) < 2:
                coarse = max((low, high), key=len)
            out.append((q0, q1, _union(low, high), coarse))
        return out

    def run(self, t, q, load):
        return self.points.strike(t, load, q)

    def ran(self, t, q, load):
        return (t, load, q) in self.points.strike_runs and (t, load, 0.0) in self.points.strike_runs

    def size(self):
        return sum(len(nodes) for lines in self.lines.values() for nodes in lines.values())

    def shape(self):
        return f"{len(self.lines)} slices, {self.size()} points"

    def line_values(self, load, q):
        return [self.run(t, q, load).get("soft_delay") for t in self.lines[load][q]]

    def slice(self, load):
        return table.Slice(load, [table.Line(q, nodes, self.line_values(load, q))
                                  for q, nodes in sorted(self.lines[load].items())], self.span)

    def model(self, slices=None):
        """The table of the grid, taking any slice already built from slices."""
        slices = slices or {}
        return table.SlicedTable([slices[load] if load in slices else self.slice(load) for load in self.loads])


def _line_checks(grid, model, load):
    """Midpoints along each charge line in the log of transition, along charge
    at every transition of the two lines around the midpoint, and at the
    centre of each cell of a slice, off the grid in transition and charge."""
    checks = []
    slice_ = model.slices[list(model.loads).index(load)]
    for q, nodes in sorted(grid.lines[load].items()):
        values = grid.line_values(load, q)
        logs = [math.log(t) for t in nodes]
        for i in range(len(nodes) - 1):
            t = log_midpoint(nodes[i], nodes[i + 1])
            checks.append({"axis": "transition", "at": (t, q, load), "split": [("t", load, q, t)],
                           "estimate": lagrange(logs, values, i, math.log(t))})
    charges = list(slice_.charges)
    for k, (q0, q1, nodes, bounds) in enumerate(grid.cells(load)):
        q = midpoint(q0, q1)
        for t in nodes:
            checks.append({"axis": "charge", "at": (t, q, load), "split": [("q", load, q)],
                           "estimate": lagrange(charges, list(slice_.curve(t).data), k, q)})
        for t0, t1 in zip(bounds, bounds[1:]):
            checks.append({"axis": "centre", "at": (log_midpoint(t0, t1), q, load), "estimate": None})
    return checks


def _load_checks(grid, model, low, high):
    """Checks between two neighbouring slices, halfway between their loads: at
    every node of the finer of the two, and at the centre of each of its
    cells, which lies off the grid in all three axes."""
    middle = midpoint(low, high)
    loads = grid.loads
    j = loads.index(low)
    around = loads[max(0, j - 1):j + 3]
    finer = max((low, high), key=lambda load: (sum(len(n) for n in grid.lines[load].values()), -load))
    checks = []
    for q, nodes in sorted(grid.lines[finer].items()):
        if not q:
            continue
        for t in nodes:
            estimate = None
            if len(around) >= 3:
                estimate = lagrange(around, [float(model.value(t, q, c)) for c in around], around.index(low),
                                    middle)
            checks.append({"axis": "load", "at": (t, q, middle), "estimate": estimate, "between": (low, high)})
    for q0, q1, _, bounds in grid.cells(finer):
        pairs = list(zip(bounds, bounds[1:])) or [(bounds[0], bounds[0])]
        for t0, t1 in pairs:
            checks.append({"axis": "centre", "at": (log_midpoint(t0, t1), midpoint(q0, q1), middle),
                           "estimate": None, "between": (low, high), "owner": finer})
    return checks


def _share(grid, model, check):
    """How much of its bounds a check uses, from its run or its estimate: the
    larger share of the delay rule and the charge rule. At small charges the
    delay rule's 1 ps floor says nothing, and only the charge rule tells
    along which axis a cell misses."""
    t, q, c = check["at"]
    value = grid.run(t, q, c).get("soft_delay") if grid.ran(t, q, c) else check["estimate"]
    if value is None:
        return None
    guess = float(model.value(t, q, c))
    share = abs(value - guess) / max(grids.MIDPOINT_PCT / 100 * abs(value), grids.MIDPOINT_PS * 1e-3)
    found, _ = charge_error(check["curve"], value, q)
    if found is None:
        return max(share, UNREAD_SHARE)
    return max(share, abs(found - q) / (grids.CHARGE_PCT / 100 * q))


def _nodes_missing(grid, loads, corners):
    """Splits that give the charge lines of every slice of loads each corner
    (transition, charge) as a node."""
    splits = []
    for load in loads:
        for t, q in corners:
            if q not in grid.lines[load]:
                splits.append(("q", load, q))
            elif q and t not in grid.lines[load][q]:
                splits.append(("t", load, q, t))
    return splits


def _cell_corners(grid, load, t, q):
    q0, q1 = _bracket(grid.charges(load), q)
    t0, t1 = _bracket(_union(grid.nodes(load, q0), grid.nodes(load, q1)), t)
    return (t0, t1), (q0, q1), [(x, y) for x in (t0, t1) for y in (q0, q1)]


def _centre_split(grid, model, check, shares):
    """Where a centre that missed is split. A corner of its cell that one of
    the slices involved lacks as a node is added first, because the miss may
    be that slice's own interpolation. Then the split goes along the axis
    whose edge checks in the cell miss most: load (a new slice), charge (a new
    line) or transition (a node on both lines of the cell). Where every edge
    is exact the miss lies across the cell, and every axis along which the
    cell changes by more than the midpoint bound is split."""
    t, q, c = check["at"]
    owner = check.get("owner", c)
    involved = list(check["between"]) if "between" in check else [owner]
    (t0, t1), (q0, q1), corners = _cell_corners(grid, owner, t, q)
    missing = _nodes_missing(grid, involved, corners)
    if missing:
        return missing
    along_t = [("t", load, y, t) for load in involved for y in (q0, q1)]
    edges = {("q",): ([("q", load, q) for load in involved], [shares.get((x, q, owner)) for x in (t0, t1)]),
             ("t",): (along_t, [shares.get((t, y, owner)) for y in (q0, q1)] if t0 != t1 else [])}
    if "between" in check:
        edges[("c",)] = ([("c", c)], [shares.get((x, y, c)) for x, y in corners])
    found = {kind: max([v for v in values if v is not None], default=0.0) for kind, (_, values) in edges.items()}
    largest = max(found.values())
    if largest >= EDGE_SIGNAL:
        return [split for kind, share in found.items() if share == largest for split in edges[kind][0]]
    splits = []
    if "between" in check:
        low, high = check["between"]
        if any(not within(float(model.value(x, y, high)), float(model.value(x, y, low))) for x, y in corners):
            splits.append(("c", c))
    if t0 != t1 and any(not within(float(model.value(t1, y, owner)), float(model.value(t0, y, owner)))
                        for y in (q0, q1)):
        splits += along_t
    return splits or edges[("q",)][0]


def _load_split(grid, check):
    """A load check that missed at a node that one slice lacks adds it there;
    at a node of both it puts a new slice halfway."""
    t, q, c = check["at"]
    return _nodes_missing(grid, check["between"], [(t, q)]) or [("c", c)]


# an edge check that uses less than this share of its bound says nothing of
# where a centre's miss comes from
EDGE_SIGNAL = 0.01
# the share of a check whose charge can't be looked up at all
UNREAD_SHARE = 10.0


def _bracket(axis, value):
    axis = sorted(set(axis))
    k = bisect.bisect_left(axis, value)
    return [axis[max(k - 1, 0)], axis[min(k, len(axis) - 1)]]


def soft_delay(points, loads, transitions, charges=grids.CHARGES, progress=None, cap=grids.SOFT_CAPS["gate"]):
    """Refines the soft-delay slices of one arc edge, starting from a line of
    the given transitions at every load and charge, round by round until no
    check misses or the bench reaches its limit of runs, then thins the grid."""
    state = {}
    try:
        return _soft_delay(points, loads, transitions, charges, progress, state, cap)
    except RunLimit as error:
        history = state.get("history", [])
        return {"status": "failed", "reason": f"{error} in round {len(history)}", "rounds": history,
                "misses": state.get("misses", [])}


def _grid_failures(grid):
    failed = []
    for load in grid.loads:
        for q, nodes in sorted(grid.lines[load].items()):
            for t in nodes:
                run = grid.run(t, q, load)
                if "failed" in run:
                    failed.append({"transition": t, "load": load, "charge": q, "failed": run["failed"]})
    return failed


def _jumps_and_falls(grid):
    """Steps of more than the jump size between neighbouring charge lines, each
    bisected into a threshold or found continuous, and falls of soft delay with
    charge, both at every transition where the two lines have a run."""
    jumps, falls = [], []
    for load in grid.loads:
        for q0, q1, nodes, _ in grid.cells(load):
            for t in nodes:
                if not (grid.ran(t, q0, load) and grid.ran(t, q1, load)):
                    continue
                d0, d1 = grid.run(t, q0, load)["soft_delay"], grid.run(t, q1, load)["soft_delay"]
                if d1 - d0 > grids.JUMP_PS * 1e-3:
                    found = threshold(grid.points, t, load, q0, q1)
                    if not found.get("continuous"):
                        jumps.append({"transition": t, "load": load, **found})
                if d1 < d0:
                    falls.append({"transition": t, "load": load, "charges": [q0, q1], "soft_delay": [d0, d1]})
    return jumps, falls


def _soft_delay(points, loads, transitions, charges, progress, state, cap):
    grid = Grid(points, loads, charges, transitions)
    history = state["history"] = []
    round_ = 0
    while True:
        failed = _grid_failures(grid)
        if failed:
            return {"status": "failed", "reason": f"{len(failed)} grid runs failed", "failed": failed,
                    "slices": _layout(grid), "rounds": history}
        jumps, falls = _jumps_and_falls(grid)
        if jumps:
            return {"status": "failed", "reason": "soft delay jumps with charge; threshold tables "
                    "are not written yet", "jumps": jumps, "slices": _layout(grid), "rounds": history}
        if falls:
            return {"status": "failed", "reason": "soft delay falls with rising charge", "falls": falls,
                    "slices": _layout(grid), "rounds": history}

        # checks: run where no run exists and no estimate stands in
        model = grid.model()
        checks = []
        for load in grid.loads:
            checks += _line_checks(grid, model, load)
        for low, high in zip(grid.loads, grid.loads[1:]):
            checks += _load_checks(grid, model, low, high)
        for check in checks:
            t, q, c = check["at"]
            check["guess"] = float(model.value(t, q, c))
            check["curve"] = model.curve(t, c)
        to_run, skipped = [], []
        for check in checks:
            t, q, c = check["at"]
            if grid.ran(t, q, c) or check["estimate"] is None:
                to_run.append(check)
                continue
            good, _ = verdict(check["estimate"], check["guess"], check["curve"], q, grids.ESTIMATE_SHARE)
            (skipped if good else to_run).append(check)
        # estimates are confirmed in groups: each axis in each slice, and
        # along load between each pair of slices
        confirm, rest = {}, {}
        for check in skipped:
            group = (check["axis"], *(check.get("between") or (check["at"][2],)))
            (confirm if confirmed(check["at"]) else rest).setdefault(group, []).append(check)

        misses = []
        splits = set()
        shares = {}

        def judge(batch):
            missed = 0
            for check in batch:
                t, q, c = check["at"]
                run = grid.run(t, q, c)
                if "failed" in run:
                    good, miss = False, {"failed": run["failed"]}
                else:
                    good, miss = verdict(run["soft_delay"], check["guess"], check["curve"], q)
                if good:
                    continue
                missed += 1
                misses.append({"axis": check["axis"], "transition": t, "charge": q, "load": c, **miss})
                if check["axis"] == "centre":
                    splits.update(_centre_split(grid, model, check, shares))
                elif check["axis"] == "load":
                    splits.update(_load_split(grid, check))
                else:
                    splits.update(check["split"])
            return missed

        lines = [check for check in to_run if check["axis"] != "centre"]
        centres = [check for check in to_run if check["axis"] == "centre"]
        judge(lines)
        # a confirmation that misses sends every estimate of its group to a run
        distrusted = [group for group in confirm if judge(confirm[group]) > 0]
        for group in distrusted:
            judge(rest.get(group, []))
        for check in checks:
            if check["axis"] != "centre":
                shares[check["at"]] = _share(grid, model, check)
        judge(centres)
        history.append({"round": round_, "loads": len(grid.lines), "points": grid.size(),
                        "checks": len(checks),
                        "estimated": sum(len(rest[group]) for group in rest if group not in distrusted),
                        "confirmed": sum(len(found) for found in confirm.values()),
                        "distrusted": sorted({group[0] for group in distrusted}),
                        "distrusted_groups": len(distrusted),
                        "misses": {axis: sum(1 for m in misses if m["axis"] == axis)
                                   for axis in ("charge", "transition", "load", "centre")},
                        "missed": len(misses), "worst": worst_misses(misses), "runs": points.bench.runs})
        state["misses"] = misses
        if progress:
            progress(history[-1])
        if not misses:
            break

        points_before = grid.size()
        _apply(grid, splits)
        if grid.size() == points_before:
            return {"status": "failed", "slices": _layout(grid), "misses": misses, "rounds": history,
                    "reason": f"round {round_}: its splits add no point to the grid of {grid.shape()}"}
        round_ += 1

    # runs kept from earlier rounds off the current checks may miss the
    # midpoint rules already; thinning must not add to them
    result = {"status": "ok", "misses": [], "rounds": history}
    before = {_key(miss) for miss in judge_runs(grid, grid.model())}
    result["thinning"] = thin(grid, before)
    added = [miss for miss in judge_runs(grid, grid.model()) if _key(miss) not in before]
    if added:
        result.update(status="failed", reason=f"{len(added)} runs miss the thinned grid", misses=added)
    elif grid.size() > cap:
        result.update(status="failed", reason=f"the thinned grid of {grid.shape()} is over the cap of {cap}")
    result["slices"] = _layout(grid)
    return result


def _apply(grid, splits):
    """Adds the split points. A new slice takes at each charge of either
    neighbour the union of their transitions there, and a new charge line the
    union of the two lines around it."""
    for split in sorted(s for s in splits if s[0] == "c"):
        load = split[1]
        if load in grid.lines:
            continue
        loads = grid.loads
        k = bisect.bisect_left(loads, load)
        low, high = loads[k - 1], loads[k]
        grid.lines[load] = {q: _union(grid.nodes(low, q), grid.nodes(high, q))
                            for q in _union(grid.charges(low), grid.charges(high))}
    for split in sorted(s for s in splits if s[0] == "q"):
        _, load, q = split
        if load in grid.lines and q not in grid.lines[load]:
            grid.lines[load][q] = list(grid.nodes(load, q))
    # the zero-charge line is zero at every transition and keeps its one node;
    # another line of one node opens over the whole range when split
    for split in splits:
        if split[0] != "t" or not split[2] or split[1] not in grid.lines or split[2] not in grid.lines[split[1]]:
            continue
        nodes = grid.lines[split[1]][split[2]]
        if len(nodes) == 1:
            nodes[:] = _union(nodes, grid.span)
        if split[3] not in nodes:
            bisect.insort(nodes, split[3])


def _layout(grid):
    out = []
    for load in grid.loads:
        lines = []
        for q, nodes in sorted(grid.lines[load].items()):
            line = {"charge": q, "transitions": list(nodes)}
            values = grid.line_values(load, q) if all(grid.ran(t, q, load) for t in nodes) else None
            if values and all(v is not None for v in values):
                line["values"] = values
            lines.append(line)
        out.append({"load": load, "lines": lines})
    return out


def kept_runs(points):
    """The struck runs of a Points cache with a charge and a soft delay, each
    as (transition, charge, load, soft delay)."""
    return [(t, q, c, run["soft_delay"]) for (t, c, q), run in points.strike_runs.items()
            if q > 0 and "soft_delay" in run]


def judge_run(model, t, q, c, value):
    """The miss of one run on model, or None. A run beyond the table's load,
    charge or transition range is a miss."""
    try:
        curve = model.curve(t, c)
        guess = float(curve.value(q, "charge"))
    except table.OutOfRange as error:
        return {"transition": t, "charge": q, "load": c, "run": value, "outside": str(error)}
    good, miss = verdict(value, guess, curve, q)
    if good:
        return None
    return {"transition": t, "charge": q, "load": c, **miss}


def judge_runs(grid, model):
    """Every kept run of the grid's cache judged on model: its misses of the
    midpoint rules."""
    return [miss for miss in (judge_run(model, *run) for run in kept_runs(grid.points)) if miss]


def _key(miss):
    return miss["transition"], miss["charge"], miss["load"]


def _counts(grid):
    return {"slices": len(grid.lines), "lines": sum(len(lines) for lines in grid.lines.values()),
            "points": grid.size()}


def thin(grid, before=frozenset()):
    """Drops the slices, then the charge lines, then the transition nodes that
    the grid can do without, each greedily. An element goes when every kept
    run that its interpolation reaches still meets both rules without it, or
    missed them already (keys of before: transition, charge, load). The first
    and last slice, the zero and top charge lines and the ends of the
    transition range stay, and a line that can do with one node keeps the
    fastest transition. Returns the grid's counts before and after.

    The runs judged for a slice are those between its two neighbours in load.
    For a charge line they are those between the neighbours of its slice and
    within three lines of it along charge, and 2 % beyond for the charge
    rule: the cubic's slopes carry a line two lines along, and between slices
    the blend puts the other slice's charges on the curve too. For a
    transition node they are the same runs within two nodes of it along
    transition."""
    record = {"before": _counts(grid)}
    thinning = _Thinning(grid, before)
    thinning.slices()
    thinning.lines()
    thinning.nodes()
    record["after"] = _counts(grid)
    return record


class _Line(table.Line):
    """A charge line that keeps its values, for the many trials that share it."""

    def __init__(self, charge, transitions, values):
        super().__init__(charge, transitions, values)
        self.known = {}

    def value(self, transition):
        found = self.known.get(transition)
        if found is None:
            found = self.known[transition] = super().value(transition)
        return found


class _Thinning:
    def __init__(self, grid, before):
        self.grid = grid
        self.before = before
        self.runs = sorted(kept_runs(grid.points), key=lambda run: (run[2], run[1], run[0]))
        self.transitions = np.array([run[0] for run in self.runs])
        self.charges = np.array([run[1] for run in self.runs])
        self.loads = np.array([run[2] for run in self.runs])
        self.built, self.models = {}, {}
        for load in grid.loads:
            self.keep(load, self.slice(load, grid.lines[load]))

    def line(self, load, q, nodes):
        found = self.built.get((load, q))
        if found and found[0] == tuple(nodes):
            return found[1]
        return _Line(q, nodes, [self.grid.run(t, q, load)["soft_delay"] for t in nodes])

    def slice(self, load, lines):
        return table.Slice(load, [self.line(load, q, nodes) for q, nodes in sorted(lines.items())], self.grid.span)

    def keep(self, load, model):
        self.models[load] = model
        for line in model.lines:
            self.built[load, line.charge] = (tuple(line.transitions), line)

    def reached(self, load, charges=(-math.inf, math.inf), transitions=(-math.inf, math.inf), charge=None):
        """Kept runs between the neighbours of the slice at load and within the
        closed ranges, those at the slice's load (and charge) first."""
        loads = self.grid.loads
        j = loads.index(load)
        low = loads[j - 1] if j else -math.inf
        high = loads[j + 1] if j + 1 < len(loads) else math.inf
        first, last = np.searchsorted(self.loads, low, "right"), np.searchsorted(self.loads, high, "left")
        index = np.arange(first, last)
        q, t = self.charges[first:last], self.transitions[first:last]
        index = index[(charges[0] <= q) & (q <= charges[1]) & (transitions[0] <= t) & (t <= transitions[1])]
        own = self.loads[index] == load
        if charge is not None:
            own &= self.charges[index] == charge
        return index[np.argsort(~own, kind="stable")]

    def holds(self, load, model, index):
        """Whether the runs of index meet the rules, or missed them before, with
        the slice at load replaced by model, or dropped where model is None."""
        trial = table.SlicedTable([found for found in {**self.models, load: model}.values() if found is not None])
        for i in index:
            miss = judge_run(trial, *self.runs[i])
            if miss and _key(miss) not in self.before:
                return False
        return True

    def charge_span(self, load, q):
        charges = self.grid.charges(load)
        k = charges.index(q)
        share = grids.CHARGE_PCT / 100
        return charges[max(k - 3, 0)] / (1 + share), charges[min(k + 3, len(charges) - 1)] / (1 - share)

    def slices(self):
        for load in self.grid.loads[1:-1]:
            if self.holds(load, None, self.reached(load)):
                del self.grid.lines[load]
                del self.models[load]

    def lines(self):
        for load in self.grid.loads:
            for q in self.grid.charges(load)[1:-1]:
                lines = {other: nodes for other, nodes in self.grid.lines[load].items() if other != q}
                model = self.slice(load, lines)
                if self.holds(load, model, self.reached(load, self.charge_span(load, q), charge=q)):
                    del self.grid.lines[load][q]
                    self.keep(load, model)

    def nodes(self):
        for load in self.grid.loads:
            for q in self.grid.charges(load):
                nodes = self.grid.lines[load][q]
                if len(nodes) < 2 or self.trial(load, q, nodes[:1]):
                    continue
                for t in nodes[1:-1]:
                    present = self.grid.lines[load][q]
                    i = present.index(t)
                    reach = (present[max(i - 2, 0)], present[min(i + 2, len(present) - 1)])
                    self.trial(load, q, present[:i] + present[i + 1:], reach)

    def trial(self, load, q, nodes, transitions=(-math.inf, math.inf)):
        model = self.slice(load, {**self.grid.lines[load], q: nodes})
        if not self.holds(load, model, self.reached(load, self.charge_span(load, q), transitions, q)):
            return False
        self.grid.lines[load][q] = nodes
        self.keep(load, model)
        return True
