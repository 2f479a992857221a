import json
import math
import os
import time as clock
from pathlib import Path

import numpy as np

from . import cells, corners, kit, measure
from .bench import OPTIONS, START, includes, node, port_list, ramp, write_deck
from .measure import MeasureError
from .ngspice import RunFailed, Session, Watch

RESOLUTION = 0.5e-12
STEPS = 12
BRACKET = RESOLUTION * 2 ** STEPS
PUSH_OUT = 0.10
DISTURBANCE = 0.10
WIDTH_SHARE = 0.10
SETTLE = 1e-9
CLOCK_FLAT = 0.5e-9
# a prelude edge of a held input is as fast as the kit's fastest transition
PRELUDE_SLEW = 0.01e-9
HELD = 1e-6
MAX_STEP = 10e-12
STEP_LIMIT = 40000


class ConstraintError(ValueError):
    pass


def waveform(time, wave):
    """Checked float copies of a run's time and node vectors."""
    if time is None or wave is None:
        raise MeasureError("waveform is missing")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("waveform is empty or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    return time, wave


def _ends_at(wave, vdd, level):
    return abs(wave[-1] - level * vdd) < DISTURBANCE * vdd


def _edge(time, out, vdd, rising):
    """Last Vdd/2 crossing toward the new level, or None when the output
    does not end at that level or never crosses."""
    if not _ends_at(out, vdd, 1 if rising else 0):
        return None
    _, sense = measure.crossings(time, out, 0.5 * vdd)
    if not np.any(sense == (1 if rising else -1)):
        return None
    return measure.cross_cubic(time, out, 0.5 * vdd, rising, "last")


def _relaxed(value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise MeasureError(f"relaxed figure {value!r} is not a positive time")
    return float(value)


def pushed_out(time, out, vdd, rising, reference, relaxed):
    """Setup, flop hold and recovery: passes when the output ends at its new
    level and its last Vdd/2 crossing lies no more than 10% later after
    reference (the launching edge at 50%) than the relaxed run's delay."""
    relaxed = _relaxed(relaxed)
    time, out = waveform(time, out)
    at = _edge(time, out, vdd, rising)
    if at is None:
        return {"pass": False, "delay": None}
    delay = at - reference
    return {"pass": delay <= (1 + PUSH_OUT) * relaxed, "delay": delay}


def _settled(out, vdd, level):
    """Whether the output, once less than 10% of Vdd away from level, stays
    there to the end."""
    near = np.abs(out - level * vdd) < DISTURBANCE * vdd
    return bool(near.any() and near[np.argmax(near):].all())


def captured(time, out, vdd, rising, reference, relaxed):
    """min_pulse_width: passes when the output crosses Vdd/2 exactly once,
    toward its new level, stays less than 10% of Vdd away from that level
    once it gets there, and is no more than 10% later than with the relaxed
    pulse. A second crossing or a later return of 10% of Vdd is a glitch."""
    relaxed = _relaxed(relaxed)
    time, out = waveform(time, out)
    at, _ = measure.crossings(time, out, 0.5 * vdd)
    found = _edge(time, out, vdd, rising)
    settled = _settled(out, vdd, 1 if rising else 0)
    if found is None or at.size != 1:
        return {"pass": False, "delay": None, "crossings": int(at.size), "settled": settled}
    delay = found - reference
    return {"pass": settled and delay <= (1 + PUSH_OUT) * relaxed, "delay": delay, "crossings": 1,
            "settled": settled}


def held(time, out, vdd, level, after):
    """Removal, latch hold and the clock gate's held output: passes when the
    output stays less than 10% of Vdd away from level over the whole run
    from the check's first change, which must reach past after (the end of
    the last input ramp)."""
    time, out = waveform(time, out)
    disturbance = float(np.max(np.abs(out - level * vdd)))
    if disturbance >= DISTURBANCE * vdd:
        return {"pass": False, "disturbance": disturbance}
    if time[-1] < after:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s, before the last event ends at {after:.4g} s")
    return {"pass": True, "disturbance": disturbance}


def _pulse(time, out, vdd, high):
    """Width at Vdd/2 of a single output pulse, or None."""
    at, sense = measure.crossings(time, out, 0.5 * vdd)
    first = 1 if high else -1
    if at.size != 2 or sense[0] != first or not _ends_at(out, vdd, 0 if high else 1):
        return None
    return measure.cross_cubic(time, out, 0.5 * vdd, not high, "last") - \
        measure.cross_cubic(time, out, 0.5 * vdd, high, "first")


def pulse_kept(time, out, vdd, high, relaxed):
    """The clock gate's output pulse: passes when the output makes one pulse
    whose width at Vdd/2 is within 10% of the relaxed run's width."""
    relaxed = _relaxed(relaxed)
    time, out = waveform(time, out)
    width = _pulse(time, out, vdd, high)
    if width is None:
        return {"pass": False, "width": None}
    return {"pass": abs(width - relaxed) <= WIDTH_SHARE * relaxed, "width": width}


def reference_figure(plan, vdd, time, out, times, end):
    """The relaxed run's delay (s) or pulse width (s), or None for a held
    level; a relaxed run without its edge, pulse or level raises."""
    time, out = waveform(time, out)
    rising = plan.start == 0
    if plan.kind == "level":
        if not held(time, out, vdd, plan.start, end)["pass"]:
            raise MeasureError(f"{plan.output} does not hold its level even when relaxed")
        return None
    if plan.kind == "pulse":
        width = _pulse(time, out, vdd, rising)
        if width is None:
            raise MeasureError(f"{plan.output} makes no single pulse even when relaxed")
        return width
    at = _edge(time, out, vdd, rising)
    if at is None:
        raise MeasureError(f"{plan.output} has no edge to its new level even when relaxed")
    if plan.kind == "capture" and (measure.crossings(time, out, 0.5 * vdd)[0].size != 1
                                   or not _settled(out, vdd, 1 - plan.start)):
        raise MeasureError(f"{plan.output} glitches even with the relaxed pulse")
    return at - times[plan.launch]


def judge(plan, vdd, reference, time, out, times, end):
    rising = plan.start == 0
    if plan.kind == "level":
        return held(time, out, vdd, plan.start, end)
    if plan.kind == "pulse":
        return pulse_kept(time, out, vdd, rising, reference)
    if plan.kind == "capture":
        return captured(time, out, vdd, rising, times[plan.launch], reference)
    return pushed_out(time, out, vdd, rising, times[plan.launch], reference)


def worst(values):
    """The most restrictive of several constraint values: the greatest."""
    values = list(values)
    if not values:
        raise ConstraintError("no value to choose from")
    return max(values)


def _failed(reason, **more):
    return {"status": "failed", "reason": reason, **more}


def bisect(passes, passing, failing, resolution=RESOLUTION, steps=STEPS):
    """Bracketed bisection of a pass and fail boundary: the passing end must
    pass and the failing end fail, then the bracket is halved until it is no
    wider than resolution. The value is the passing end. A bracket that
    needs more than steps halvings, an end that does not do as it should, or
    a run that fails gives no value."""
    width = abs(passing - failing)
    needed = 0 if width <= resolution * (1 + 1e-9) else math.ceil(math.log2(width / resolution) - 1e-9)
    if needed > steps:
        return _failed(f"a bracket of {width * 1e12:.6g} ps needs {needed} halvings to reach "
                       f"{resolution * 1e12:g} ps, more than {steps}")
    at = passing
    try:
        if not passes(passing):
            return _failed(f"not bracketed: the passing end {passing * 1e9:.6g} ns fails")
        at = failing
        if passes(failing):
            return _failed(f"not bracketed: the failing end {failing * 1e9:.6g} ns passes")
        for _ in range(needed):
            at = 0.5 * (passing + failing)
            if passes(at):
                passing = at
            else:
                failing = at
    except (RunFailed, MeasureError) as error:
        return _failed(f"the run at {at * 1e9:.6g} ns failed: {error}")
    return {"status": "ok", "value": passing, "bracket": [passing, failing], "steps": needed}


def relaxed_offset(check, related_slew, constrained_slew):
    """An offset far enough from the boundary that the cell behaves as with no
    constraint: every ramp ends SETTLE before the next begins, and for a
    pulse width the passing end of the bracket."""
    related = ramp(related_slew)
    if check.kind == "min_pulse_width":
        return related + BRACKET
    offset = 0.5 * (related + ramp(constrained_slew)) + SETTLE
    if check.related_pulse and not check.before:
        offset += related + CLOCK_FLAT
    return offset


def bracket(check, related_slew):
    """The passing and failing ends of the bisection, BRACKET apart. A pulse
    is never narrower than its own ramp, so that is the failing end of a
    pulse width."""
    if check.kind == "min_pulse_width":
        narrowest = ramp(related_slew)
        return narrowest + BRACKET, narrowest
    # removal of dfrtp_4 reaches 0.9 ns at slow transitions, so its bracket sits later
    if check.kind == "removal":
        return 0.75 * BRACKET, -0.25 * BRACKET
    return 0.5 * BRACKET, -0.5 * BRACKET


def layout(check, edge, related_slew, constrained_slew, offset, prelude=()):
    """Input edges and 50% times of one run. offset is the check's own
    figure: for setup and recovery the related edge's time less the
    constrained edge's, for hold and removal the constrained edge's less the
    related edge's, both at 50%, and for min_pulse_width the pulse's width at
    50%. The prelude's changes come first, SETTLE apart. Returns {pin:
    [(start, ramp, level), ...]}, {(pin, level): time} of the check's own
    changes, the time at which the first of them begins and the time at
    which the last ramp ends."""
    related = ramp(related_slew)
    if check.kind == "min_pulse_width":
        if offset < related * (1 - 1e-9):
            raise ConstraintError(f"a pulse of {offset * 1e9:.4g} ns is narrower than its own ramp")
        first = 0 if edge == "rise" else 1
        changes = {(check.pin, 1 - first): (0.0, related), (check.pin, first): (offset, related)}
    else:
        related_first = 0 if check.related_rises else 1
        changes = {(check.related, 1 - related_first): (0.0, related),
                   (check.pin, 1 - (0 if edge == "rise" else 1)): (-offset if check.before else offset,
                                                                   ramp(constrained_slew))}
        if check.related_pulse:
            changes[(check.related, related_first)] = (related + CLOCK_FLAT, related)
    # a prelude edge of a pin that the check drives too has the check's ramp,
    # because a PULSE source gives its first and third edges one ramp
    ramps = {pin: width for (pin, _), (_, width) in changes.items()}
    edges = {}
    at = START
    for pin, level in prelude:
        width = ramps.get(pin, ramp(PRELUDE_SLEW))
        edges.setdefault(pin, []).append((at, width, level))
        at += width + SETTLE
    shift = at - min(t - 0.5 * width for t, width in changes.values())
    times = {}
    for (pin, level), (t, width) in changes.items():
        edges.setdefault(pin, []).append((shift + t - 0.5 * width, width, level))
        times[(pin, level)] = shift + t
    for pin, found in edges.items():
        found.sort()
        for (start, width, _), (later, _, _) in zip(found, found[1:]):
            if later < start + width - 1e-15:
                raise ConstraintError(f"two edges of {pin} overlap at {later * 1e9:.4g} ns")
    end = max(start + width for found in edges.values() for start, width, _ in found)
    return edges, times, at, end


def pulse(level, edges, vdd, until):
    """PULSE values (v1 v2 td tr tf pw per) of a source that starts at level
    and ramps along edges: one, a pulse of two, or three, the third as long
    as the first, through the period. The source must not move again before
    until."""
    before, after = level * vdd, (1 - level) * vdd
    if not edges:
        return (before, before, 0.0, 1e-12, 1e-12, HELD, 2 * HELD)
    start, first, _ = edges[0]
    if len(edges) == 1:
        return (before, after, start, first, first, HELD, 2 * HELD)
    back, second, _ = edges[1]
    # ngspice reads a zero pulse width as its default, the stop time, so a
    # pulse as narrow as its own ramp keeps a flat top of 1 fs
    flat = max(back - start - first, 1e-15)
    if len(edges) == 2:
        return (before, after, start, first, second, flat, 2 * HELD)
    again, third, _ = edges[2]
    if len(edges) > 3 or abs(third - first) > 1e-18:
        raise ConstraintError("a PULSE source makes at most three edges, the third as long as the first")
    if again + third + flat < until:
        raise ConstraintError(f"the source would fall again at {(again + third + flat) * 1e9:.4g} ns, "
                              "within the run")
    return (before, after, start, first, second, flat, again - start)


def output_load(corner, cell):
    """The kit's first load point of the output's first delay arc (pF)."""
    output = next(iter(cell.outputs))
    arc = next(a for a in cell.arcs if a.pin == output)
    return kit.index_points(corner.kit_liberty, cell.name, arc.related, arc.pin)[1][0]


def deck(cell, check, corner, netlists, path, load):
    ports, text = port_list(cell, netlists)
    output = next(iter(cell.outputs))
    drivers = [f"vin_{node(pin)} {node(pin)} vgnd pulse(0 0 0 1p 1p 1u 2u)" for pin in cell.inputs]
    nodesets = ""
    if cell.stored:
        gate = cells.output_stage_gate(text, cell.name, output)
        nodesets = f".nodeset v(xdut.{gate})={{{corner.vdd:.6g}*(1-stored)}}"
    return write_deck(
        "constraint.sp", path, cell=cell.name, pin=check.pin, timing_type=check.timing_type,
        related=check.related, corner=corner.name, models=corner.models, process=corner.process,
        includes=includes(netlists, [cell.name]), temp=f"{corner.temp:g}", options=OPTIONS,
        vdd=f"{corner.vdd:g}", stored=0, drivers="\n".join(drivers), ports=ports, output=node(output),
        load=f"{load * 1e-12:.6g}", nodesets=nodesets, saves=f"v({node(output)})")


def window(plan, vdd, time, out, begin):
    """The run from begin, the check's first change, on. The output must
    start at its DC level and be at its starting level at begin, so that a
    prelude that did not lead where the logic says fails the run."""
    time, out = waveform(time, out)
    if abs(out[0] - plan.dc * vdd) > DISTURBANCE * vdd:
        raise RunFailed(f"{plan.output} starts at {out[0]:.3g} V, not at {plan.dc * vdd:.3g} V")
    keep = time >= begin
    if keep.sum() < 2:
        raise RunFailed(f"the run holds no time after {begin * 1e9:.4g} ns, where the check begins")
    time, out = time[keep], out[keep]
    if abs(out[0] - plan.start * vdd) > DISTURBANCE * vdd:
        raise RunFailed(f"{plan.output} is at {out[0]:.3g} V when the check begins, "
                        f"not at {plan.start * vdd:.3g} V")
    return time, out


class ConstraintBench:
    """One timing check of one cell in its own session. Its PULSE sources are
    altered between runs; the stored level is a parameter of the nodeset,
    changed by alterparam and reset, after which every source is set again."""

    def __init__(self, cell, check, corner, netlists, run_dir, load, step_limit=STEP_LIMIT):
        self.cell, self.check, self.corner = cell, check, corner
        self.vdd = corner.vdd
        self.output = node(next(iter(cell.outputs)))
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(self.run_dir)
        self.runs = 0
        self.resets = 0
        self.seconds = 0.0
        self.deck = deck(cell, check, corner, netlists, self.run_dir / "constraint.sp", load)
        self.log = open(self.run_dir / "ngspice.out", "a")
        self.session = Session(step_limit=step_limit, log=self.log)
        self.session.source(self.deck)
        self._stored = 0
        self._sources = {}

    def _pulse(self, pin, values):
        if self._sources.get(pin) != values:
            text = " ".join(f"{v:.12g}" for v in values)
            self.session.command(f"alter @vin_{node(pin)}[pulse] = [ {text} ]")
            self._sources[pin] = values

    def run(self, plan, edge, related_slew, constrained_slew, offset):
        """One transient; returns time and output from the check's first
        change on, the 50% times of the check's changes and the end of the
        last ramp."""
        if plan.dc != self._stored:
            self.session.command(f"alterparam stored={plan.dc}")
            self.session.command("reset")
            self._stored = plan.dc
            self._sources = {}
            self.resets += 1
        edges, times, begin, end = layout(self.check, edge, related_slew, constrained_slew, offset, plan.prelude)
        stop = end + SETTLE
        for pin, level in plan.levels.items():
            self._pulse(pin, pulse(level, edges.get(pin, ()), self.vdd, stop + SETTLE))
        # The run is ended by the watch, not at the analysis' stop time: ngspice
        # sometimes reaches its stop time through quiet steps whose rounding
        # leaves a last step of about 1e-23 s, and aborts with timestep too small.
        watch = Watch([self.output], lambda time, values: time >= stop)
        began = clock.perf_counter()
        try:
            self.session.tran(1e-12, stop + SETTLE, max_step=MAX_STEP, watch=watch)
        finally:
            self.seconds += clock.perf_counter() - began
            self.runs += 1
        return window(plan, self.vdd, self.session.vector("time"), self.session.vector(self.output), begin) + \
            (times, end)

    def close(self):
        self.log.close()


def point(simulate, plan, vdd, relaxed, passing, failing, floor=False):
    """One table point under one condition: the relaxed run gives the
    reference, then the bisection finds the boundary. simulate(offset)
    returns a run's time, output, 50% times and end. With floor the failing
    end is the narrowest full-swing pulse, and a pass there is the value."""
    cache = {}
    count = 0

    def run(offset):
        nonlocal count
        if offset not in cache:
            count += 1
            cache[offset] = simulate(offset)
        return cache[offset]

    try:
        reference = reference_figure(plan, vdd, *run(relaxed))
    except (RunFailed, MeasureError) as error:
        return _failed(f"the relaxed run at {relaxed * 1e9:.6g} ns: {error}", runs=count)

    def passes(offset):
        return judge(plan, vdd, reference, *run(offset))["pass"]

    if floor:
        try:
            narrowest = passes(failing)
        except (RunFailed, MeasureError) as error:
            return _failed(f"the run at {failing * 1e9:.6g} ns failed: {error}", runs=count)
        if narrowest:
            return {"status": "ok", "value": failing, "bound": "ramp", "steps": 0, "reference": reference,
                    "runs": count}
    found = bisect(passes, passing, failing)
    found.update(reference=reference, runs=count)
    return found


def _ns(value):
    return None if value is None else value * 1e9


def _condition(plan, result):
    entry = dict(result, stimulus=plan.text, criterion=plan.kind, value=_ns(result.get("value")),
                 reference=_ns(result.get("reference")))
    if "bracket" in result:
        entry["bracket"] = [_ns(end) for end in result["bracket"]]
    return entry


def table(bench, check, edge, plans, index_1, index_2):
    """All points of one constraint table, each the worst over its plans."""
    began, runs = bench.seconds, bench.runs
    points = [(i, j, x, y) for i, x in enumerate(index_1) for j, y in enumerate(index_2 or (None,))]
    found = {}
    for plan in plans:
        for i, j, x, y in points:
            slews = (x * 1e-9, (y if y is not None else x) * 1e-9)
            passing, failing = bracket(check, slews[0])
            found.setdefault((i, j), []).append(point(
                lambda offset: bench.run(plan, edge, *slews, offset), plan, bench.vdd,
                relaxed_offset(check, *slews), passing, failing, floor=check.kind == "min_pulse_width"))
    entries, failed = [], []
    for i, j, x, y in points:
        results = found[(i, j)]
        entry = {"index": [i, j] if index_2 else [i], "related_transition": x,
                 "conditions": [_condition(plan, result) for plan, result in zip(plans, results)]}
        if index_2:
            entry["constrained_transition"] = y
        bad = [r["reason"] for r in results if r["status"] != "ok"]
        if bad:
            entry["reason"] = bad[0]
            failed.append(entry)
        else:
            entry["value"] = worst(r["value"] for r in results) * 1e9
        entries.append(entry)
    out = {"index_1": list(index_1), "points": entries, "runs": bench.runs - runs, "seconds": bench.seconds - began}
    if index_2:
        out["index_2"] = list(index_2)
    if failed:
        return {"status": "failed", "reason": f"{len(failed)} of {len(entries)} points failed, "
                                              f"the first: {failed[0]['reason']}", **out}
    values = [e["value"] for e in entries]
    if index_2:
        values = [values[k * len(index_2):(k + 1) * len(index_2)] for k in range(len(index_1))]
    return {"status": "ok", "values": values, **out}


def find_check(cell, pin, timing_type, related=None):
    for check in cell.constraints:
        if check.pin == pin and check.timing_type == timing_type and related in (None, check.related):
            return check
    raise ConstraintError(f"{cell.name} has no {timing_type} of {pin}"
                          + (f" to {related}" if related else ""))


def constraint_job(job):
    """One timing check of one pin of one cell at one corner, every point of
    its rise and fall tables, in one session."""
    corner = corners.get(job["corner"])
    cell = cells.cell(job["cell"])
    check = find_check(cell, job["pin"], job["timing_type"], job.get("related"))
    indexes = kit.constraint_index(corner.kit_liberty, cell.name, check.pin, check.related, check.timing_type)
    if set(indexes) != set(check.edges):
        raise ConstraintError(f"{cell.name} {check.name} has tables {list(check.edges)}, "
                              f"the kit {sorted(indexes)}")
    plans = {edge: [cells.check_constraint(cell, check, edge, condition) for condition in check.conditions(edge)]
             for edge in check.edges}
    load = output_load(corner, cell)
    began = clock.perf_counter()
    started = clock.time()
    bench = ConstraintBench(cell, check, corner, job["netlists"], job["run_dir"], load,
                            job.get("step_limit", STEP_LIMIT))
    loaded = clock.perf_counter() - began
    result = {"cell": cell.name, "pin": check.pin, "related": check.related, "timing_type": check.timing_type,
              "corner": corner.name, "load": load}
    try:
        for edge in check.edges:
            result[edge] = table(bench, check, edge, plans[edge], *indexes[edge])
    finally:
        bench.close()
    result["runs"] = {"count": bench.runs, "seconds": bench.seconds, "resets": bench.resets,
                      "load_seconds": loaded, "wall_seconds": clock.perf_counter() - began,
                      "worker": str(job["run_dir"]), "started": started}
    (Path(job["run_dir"]) / "result.json").write_text(json.dumps(result))
    return result
