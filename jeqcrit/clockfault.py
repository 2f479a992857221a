import json
import re
import shutil
from pathlib import Path

from . import cells, corners, grids, pool
from .bench import Bench
from .grids import NS, PF
from .points import FAILURES

RAILS = ("VPWR", "VGND")
LENGTH = re.compile(r"\bl=([0-9.eE+-]+)")
ARC_POINT = re.compile(r"at slew ([0-9.eE+-]+) ps \(a straight ramp\), load ([0-9.eE+-]+) fF")


class FaultError(ValueError):
    pass


def devices(text, cell):
    """(name, drain, gate, source, line) of every device of one subcircuit."""
    body = text.split(f".subckt {cell}", 1)
    if len(body) != 2:
        raise FaultError(f"netlist has no .subckt {cell}")
    found = []
    for line in body[1].splitlines():
        if line.lower().startswith(".ends"):
            break
        fields = line.split()
        if fields and fields[0].upper().startswith(("X", "M")) and len(fields) >= 6:
            found.append((fields[0], fields[1], fields[2], fields[3], line))
    return found


def clock_buffer(text, cell, clock="CLK"):
    """The devices of the clock buffer: the inverter on the clock pin and the
    inverter that its output drives, each device with a source or drain on a
    rail. Pass devices gated by the buffer's nodes are not part of it."""
    every = devices(text, cell)

    def stage(gates):
        return [d for d in every if d[2] in gates and (d[1] in RAILS or d[3] in RAILS)]

    first = stage({clock})
    outputs = {node for d in first for node in (d[1], d[3]) if node not in RAILS}
    second = stage(outputs)
    if len(first) != 2 or len(outputs) != 1 or len(second) != 2:
        raise FaultError(f"{cell}: no two-inverter clock buffer on {clock} "
                         f"({len(first)} devices on {clock}, {len(second)} on {sorted(outputs)})")
    return [d[0] for d in first + second]


def double_length(text, cell, device):
    """The netlist with the channel length of one device doubled."""
    lines = text.splitlines(keepends=True)
    names = [d[0] for d in devices(text, cell)]
    if device not in names:
        raise FaultError(f"{cell} has no device {device}")
    changed = 0
    inside = False
    for number, line in enumerate(lines):
        if line.startswith(f".subckt {cell}"):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            inside = False
        elif inside and line.split() and line.split()[0] == device:
            match = LENGTH.search(line)
            if not match:
                raise FaultError(f"{device} has no l= parameter")
            length = float(match.group(1))
            lines[number] = line[:match.start(1)] + f"{2 * length:g}" + line[match.end(1):]
            changed += 1
    if changed != 1:
        raise FaultError(f"{device} appears {changed} times in {cell}")
    return "".join(lines)


def judged_points(report, cell, corner, arc="CLK-Q"):
    """The (figure, edge, slew ns, load pF) at which signoff's arcs check
    simulated an arc, read from its report.json."""
    try:
        data = json.loads(Path(report).read_text())
        items = data["checks"]["arcs"]["items"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise FaultError(f"signoff report {report} can't be read: {error}") from error
    points = []
    for item in items:
        parts = item.get("name", "").split("/")
        if len(parts) < 5 or parts[0] != cell or parts[1] != corner or parts[3] != arc:
            continue
        if parts[2] not in ("delay", "slew"):
            continue
        match = ARC_POINT.search(item.get("text", ""))
        if not match:
            raise FaultError(f"signoff item {item['name']} gives no slew and load: {item.get('text')!r}")
        points.append((parts[2], parts[4], float(match.group(1)) * 1e-3, float(match.group(2)) * 1e-3))
    if not points:
        raise FaultError(f"signoff report {report} names no {arc} point of {cell} at {corner}")
    return points


def bound(value):
    """Signoff's arc bound: 5 % or 2 ps, whichever is larger (ns)."""
    return max(0.05 * abs(value), 2e-3)


def least_shares(shifts, points):
    """For each device and output edge, the least share of the arc bound by
    which its delay shift clears the clean delay over the judged delay points
    of that edge. shifts maps a device to {(figure, edge, slew, load): (clean,
    faulted)}; a clock device moves the delay, not the output's slew."""
    least = {}
    for device, values in shifts.items():
        for figure, edge, slew, load in points:
            if figure != "delay":
                continue
            point = (figure, edge, slew, load)
            if point not in values:
                raise FaultError(f"{device} has no run at {point}")
            clean, faulted = values[point]
            share = abs(faulted - clean) / bound(clean)
            key = (device, edge)
            least[key] = min(least.get(key, share), share)
    if not least:
        raise FaultError("no judged delay point")
    return least


def choose(shifts, points):
    """The device and edge whose least delay shift over the edge's judged
    points clears the bound by the most, or None where none clears it at
    every judged point of an edge."""
    least = least_shares(shifts, points)
    clearing = {key: share for key, share in least.items() if share > 1.0}
    if not clearing:
        return None, least
    return max(sorted(clearing), key=lambda key: clearing[key]), least


def shift_job(job):
    """Clean runs of one arc edge on one netlist: the timing grid and the judged points."""
    corner = corners.get(job["corner"])
    cell = cells.cell(job["cell"])
    arc = next(a for a in cell.arcs if a.name == job["arc"])
    bench = Bench(cell, arc, job["edge"], corner, job["netlists"], job["run_dir"])
    values = {}
    for slew, load in job["points"]:
        try:
            values[f"{slew!r} {load!r}"] = {name: value / NS for name, value in
                                             bench.clean(slew * NS, load * PF).items()}
        except FAILURES as error:
            values[f"{slew!r} {load!r}"] = {"failed": str(error)}
    bench.close()
    return {"device": job["device"], "edge": job["edge"], "values": values, "runs": bench.runs}


def measure(corner_name, cell_name, netlists, report, run_dir, jobs, grid_root=grids.ROOT):
    """Shift of the clean delay and transition for each clock-buffer device
    doubled in length, over the committed timing grid and the judged points."""
    corner = corners.get(corner_name)
    cell = cells.cell(cell_name)
    arc = next(a for a in cell.arcs if "CLK" in a.related)
    text = (Path(netlists) / f"{cell.name}.spice").read_text()
    judged = judged_points(report, cell.name, corner.name)
    tasks = []
    for device in [None] + clock_buffer(text, cell.name):
        folder = Path(run_dir) / f"netlists_{device or 'clean'}"
        folder.mkdir(parents=True, exist_ok=True)
        for other in Path(netlists).glob("*.spice"):
            shutil.copy(other, folder / other.name)
        if device:
            (folder / f"{cell.name}.spice").write_text(double_length(text, cell.name, device))
        for edge in ("rise", "fall"):
            xs, ys = grids.committed(corner.name, cell.name, arc.name, edge, grid_root)["timing"]
            points = sorted({(x, y) for x in xs for y in ys} |
                            {(slew, load) for _, judged_edge, slew, load in judged if judged_edge == edge})
            tasks.append((shift_job, {"corner": corner.name, "cell": cell.name, "arc": arc.name, "edge": edge,
                                      "device": device, "netlists": str(folder.resolve()), "points": points,
                                      "label": f"{device or 'clean'} {edge}",
                                      "run_dir": str((Path(run_dir) / f"{device or 'clean'}_{edge}").resolve())}))
    results = pool.run(tasks, jobs)
    crashed = [r for r in results if "error" in r]
    if crashed:
        raise FaultError(f"shift runs crashed: {crashed[0]['error']}")
    return judged, results


def tabulate(judged, results):
    """Shifts by device: {device: {(figure, edge, slew, load): (clean, faulted)}}
    at every point run, with delay and transition as the figures."""
    clean = {r["edge"]: r["values"] for r in results if r["device"] is None}
    table = {}
    for result in results:
        if result["device"] is None:
            continue
        for key, faulted in result["values"].items():
            base = clean[result["edge"]][key]
            if "failed" in faulted or "failed" in base:
                raise FaultError(f"{result['device']} {result['edge']} at {key}: "
                                 f"{faulted.get('failed') or base.get('failed')}")
            slew, load = (float(v) for v in key.split())
            for figure, name in (("delay", "delay"), ("slew", "transition")):
                table.setdefault(result["device"], {})[(figure, result["edge"], slew, load)] = \
                    (base[name], faulted[name])
    return table
