import json
import time
from pathlib import Path

import numpy as np

from . import cells, corners, grids, kit, lookup, pool, provenance, table
from .bench import Bench
from .points import FAILURES
from .grids import FC, NS, PF

PCT = 5.0
PS = 2.0
CHARGE_PCT = 1.0


def allowed(run):
    """Playback bound in ns: 5% of the run or 2 ps, whichever is larger."""
    return max(PCT / 100 * abs(run), PS * 1e-3)


def worst(points):
    """The point whose error uses most of its bound, or None for no point."""
    best = None
    for point in points:
        if "error" not in point:
            continue
        share = abs(point["error"]) / point["allowed"]
        if best is None or share > best["share"]:
            best = {**point, "share": share}
    return best


WHERES = ("first transition", "last transition", "first charge", "last charge", "first load", "last load",
          "first all", "last all", "at first load", "at first load")
# the fastest transitions, from the first index point to three times it
FASTEST = 3.0


def draw(corner, cell_names, seed, per_edge=6, fastest=2):
    """Fixed playback points of each arc edge: interior ones, ones in the
    first and the last interval of each axis and of all three at once, and
    ones at the fastest transitions.

    Transitions span the kit's index (0.01 to 1.5 ns), charges the first
    charge axis and loads, the capacitor added beside the filter's input,
    run from none to the last of the kit's load index of the arc. Transitions,
    charges and loads are drawn uniformly on a logarithmic scale, except in
    the first load interval, from no added load to the kit's first, where the
    load is drawn uniformly; points at the first load have no added load."""
    rng = np.random.default_rng(seed)
    points = []
    charges = grids.CHARGES[1:]
    for name in cell_names:
        cell = cells.cell(name)
        for arc in cell.arcs:
            transitions, loads = kit.index_points(corner.kit_liberty, cell.name, arc.related, arc.pin)
            for edge in arc.edges:
                def pick(axis, where, name):
                    if name == "load" and where == "at first load":
                        return 0.0
                    if name == "load" and where in ("first load", "first all"):
                        return float(rng.uniform(0.0, axis[0]))
                    if where == "fastest transition" and name == "transition":
                        low, high = axis[0], FASTEST * axis[0]
                    elif where in (f"first {name}", "first all"):
                        low, high = (axis[0] / 5, axis[0]) if name == "charge" else (axis[0], axis[1])
                    elif where in (f"last {name}", "last all"):
                        low, high = axis[-2], axis[-1]
                    else:
                        low, high = axis[1], axis[-2]
                    return float(np.exp(rng.uniform(np.log(low), np.log(high))))
                for where in ["interior"] * per_edge + list(WHERES) + ["fastest transition"] * fastest:
                    points.append({
                        "cell": cell.name, "related": arc.related, "pin": arc.pin, "edge": edge,
                        "where": where,
                        "transition": round(pick(transitions, where, "transition"), 6),
                        "charge": round(pick(charges, where, "charge"), 4),
                        "load": round(pick(loads, where, "load"), 7)})
    return points


def job(work):
    corner = corners.get(work["corner"])
    cell = cells.cell(work["cell"])
    arc = next(a for a in cell.arcs if a.related == work["related"] and a.pin == work["pin"])
    bench = Bench(cell, arc, work["edge"], corner, work["netlists"], work["run_dir"], real_filter=True)
    results = []
    for point in work["points"]:
        t, q, c = point["transition"], point["charge"], point["load"]
        entry = dict(point)
        try:
            clean = bench.clean(t * NS, c * PF)
            entry["window_run"] = clean["window"] / NS
            reference = bench.arrival(t * NS, c * PF, 0.0, clean["td"])
            struck = bench.arrival(t * NS, c * PF, q * FC, clean["td"], with_charge=True)
            entry["soft_delay_run"] = (struck["arrival"] - reference["arrival"]) / NS
            entry["charge_run"] = struck["charge"] / FC
        except FAILURES as error:
            entry["failed"] = str(error)
        results.append(entry)
    bench.close()
    return {"edge": work["edge"], "cell": cell.name, "related": arc.related, "pin": arc.pin,
            "points": results, "runs": bench.runs}


def judge(results, tables, filter_capacitance=None):
    """Compares fresh runs with the Liberty's tables, one verdict per arc edge
    and table. A point's load is the capacitor added beside the filter, and
    the tables are read at that load plus the filter's capacitance."""
    verdicts = []
    for result in results:
        key = (result["cell"], result["related"], result["pin"], result["edge"])
        for kind in ("soft_delay", "window"):
            verdict = {"cell": key[0], "related": key[1], "pin": key[2], "edge": key[3], "table": kind,
                       "points": []}
            model = tables.get(key, {}).get(kind)
            if model is None:
                verdict["status"] = "absent"
                verdicts.append(verdict)
                continue
            for point in result["points"]:
                entry = {name: point[name] for name in ("where", "transition", "charge", "load")}
                if "failed" in point:
                    entry["failed"] = point["failed"]
                    verdict["points"].append(entry)
                    continue
                run = point[f"{kind}_run"]
                load = point["load"] + filter_capacitance
                try:
                    if kind == "soft_delay":
                        value = model.value(point["transition"], point["charge"], load)
                    else:
                        value = model.value(point["transition"], load)
                except table.OutOfRange as error:
                    entry["failed"] = f"out of range: {error}"
                    verdict["points"].append(entry)
                    continue
                entry.update(run=run, table=value, error=value - run, allowed=allowed(run))
                verdict["points"].append(entry)
            failed = [p for p in verdict["points"] if "failed" in p]
            misses = [p for p in verdict["points"] if "error" in p and abs(p["error"]) > p["allowed"]]
            verdict["worst"] = worst(verdict["points"])
            verdict["status"] = "failed" if failed else ("miss" if misses else "pass")
            verdicts.append(verdict)
        verdicts.append(injected(result))
    return verdicts


def injected(result):
    """The source's integrated current against the stated charge, within 1%."""
    verdict = {"cell": result["cell"], "related": result["related"], "pin": result["pin"],
               "edge": result["edge"], "table": "injected_charge", "points": []}
    for point in result["points"]:
        entry = {name: point[name] for name in ("where", "transition", "charge", "load")}
        if "failed" in point or "charge_run" not in point:
            entry["failed"] = point.get("failed", "no charge integral")
        else:
            entry.update(run=point["charge_run"], table=point["charge"],
                         error=point["charge_run"] - point["charge"],
                         allowed=CHARGE_PCT / 100 * point["charge"])
        verdict["points"].append(entry)
    failed = [p for p in verdict["points"] if "failed" in p]
    misses = [p for p in verdict["points"] if "error" in p and abs(p["error"]) > p["allowed"]]
    verdict["worst"] = worst(verdict["points"])
    verdict["status"] = "failed" if failed else ("miss" if misses else "pass")
    return verdict


def edge_jobs(job, corner_name, groups, netlists, run_name, prefix):
    """One pool task of job for each arc edge of groups, keyed (cell, related,
    pin, edge), with its points and a run folder of its own."""
    root = Path.cwd()
    return [(job, {"corner": corner_name, "cell": cell, "related": related, "pin": pin, "edge": edge,
                   "netlists": str(root / netlists), "points": points,
                   "run_dir": str(root / "build" / "runs" / run_name /
                                  f"{prefix}_{cells.cell(cell).short}_{related}_{pin}_{edge}")})
            for (cell, related, pin, edge), points in groups.items()]


def run(corner_name, lib, cases, jobs, run_name, netlists="build/extracted", out=None, cell_names=None):
    corner = corners.get(corner_name)
    data = json.loads(Path(cases).read_text())
    if data.get("corner") != corner.name:
        raise ValueError(f"{cases} holds points for {data.get('corner')}, not {corner.name}")
    # the injected-charge check alone needs no Liberty, and is run with lib None
    tables = lookup.soft_delay_tables(lib) if lib is not None else {}
    capacitance = lookup.filter_capacitance(lib) if tables else None
    groups = {}
    for point in data["points"]:
        if cell_names is not None and point["cell"] not in cell_names:
            continue
        groups.setdefault((point["cell"], point["related"], point["pin"], point["edge"]), []).append(point)
    root = Path.cwd()
    work = edge_jobs(job, corner.name, groups, netlists, run_name, "playback")
    began = time.perf_counter()
    results = pool.run(work, jobs)
    crashed = [r for r in results if "error" in r]
    verdicts = judge([r for r in results if "error" not in r], tables, capacitance)
    read = [path for path in provenance.cell_files(corner.name, sorted({cell for cell, *_ in groups}))
            if path.exists()] + ([lib] if lib is not None else [])
    report = {**provenance.record(run_name, read), "corner": corner.name, "lib": str(lib), "cases": str(cases),
              "bound": {"pct": PCT, "ps": PS}, "wall_seconds": time.perf_counter() - began,
              "crashed": crashed, "verdicts": verdicts}
    provenance.write_json(out or root / "build" / "checks" / corner.name / "playback.json", report)
    return report


CASE_PCT = 5.0


def measure_cases(corner_name, cases, jobs, run_name, netlists="build/extracted"):
    """Fresh bench runs at the fixed charge-lookup cases, whose soft delay is
    written back into the cases file as each case's run value."""
    corner = corners.get(corner_name)
    data = json.loads(Path(cases).read_text())
    groups = {}
    for number, point in enumerate(data["points"]):
        groups.setdefault((point["cell"], point["related"], point["pin"], point["edge"]), []).append(number)
    work = edge_jobs(job, corner.name, {key: [data["points"][n] for n in numbers] for key, numbers in groups.items()},
                     netlists, run_name, "cases")
    results = pool.run(work, jobs)
    for (_, numbers), result in zip(groups.items(), results):
        if "error" in result:
            raise RuntimeError(f"case runs crashed: {result['error']}")
        for number, entry in zip(numbers, result["points"]):
            if "failed" in entry:
                raise RuntimeError(f"case {number} failed: {entry['failed']}")
            data["points"][number]["soft_delay_run"] = round(entry["soft_delay_run"], 7)
    data["measured_by"] = f"python3 -m jeqcrit cases --measure {cases} --run {run_name}"
    Path(cases).write_text(json.dumps(data, indent=1) + "\n")
    return data


def charge_cases(cases, tables, filter_capacitance):
    """The charge looked up from each case's committed run value on the written
    table at the case's added load plus the filter's capacitance, against the
    case's own charge, within 5 %."""
    verdicts = []
    for number, point in enumerate(json.loads(Path(cases).read_text())["points"]):
        key = (point["cell"], point["related"], point["pin"], point["edge"])
        entry = {"case": point.get("name", str(number)), **{k: point[k] for k in (
            "cell", "related", "pin", "edge", "transition", "charge", "load")}}
        model = tables.get(key, {}).get("soft_delay")
        if "soft_delay_run" not in point:
            entry.update(status="failed", reason="the case has no run value")
        elif model is None:
            entry.update(status="absent", reason="the Liberty holds no soft-delay table for it")
        else:
            try:
                found = model.charge(point["transition"], point["load"] + filter_capacitance,
                                     point["soft_delay_run"])
            except (table.OutOfRange, ValueError) as error:
                entry.update(status="failed", reason=f"lookup failed: {error}")
            else:
                error = 100 * (found - point["charge"]) / point["charge"]
                entry.update(found=found, error_pct=error,
                             status="pass" if abs(error) <= CASE_PCT else "miss")
        verdicts.append(entry)
    return verdicts
