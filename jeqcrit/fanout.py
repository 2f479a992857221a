import json
import math
from pathlib import Path

from . import cells, corners, playback, pool, table
from .bench import Bench
from .capacitance import capacitance_job
from .grids import FC, NS, PF
from .points import FAILURES

FILTER_PIN = "A"
CASE_FIELDS = ("cell", "related", "pin", "edge", "transition", "charge", "added_load")
NUMBERS = ("transition", "charge", "added_load")
RUN_FIELDS = ("soft_delay_run", "window_run")


class CasesError(ValueError):
    pass


def command(cases_path, corner_name, run_name):
    return f"python3 -m jeqcrit cases --real-load {cases_path} --corner {corner_name} --run {run_name}"


def filter_capacitance(result):
    """Input capacitance of the filter's first inverter (pF), the mean of its
    rise and fall from a capacitance_job result."""
    pin = result["capacitance"][FILTER_PIN]
    return (pin["rise"] + pin["fall"]) / 2


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _case_problem(case, fields):
    if not isinstance(case, dict):
        return "the case is not a record"
    missing = [name for name in fields if name not in case]
    if missing:
        return f"the case has no {', '.join(missing)}"
    wrong = [name for name in fields if name in NUMBERS + RUN_FIELDS and not _number(case[name])]
    if wrong:
        return f"the case's {', '.join(wrong)} is not a number"
    if case["charge"] <= 0 or case["transition"] <= 0 or case["added_load"] < 0:
        return "the case's transition and charge must be above zero and its added load not below"
    inputs = case.get("inputs", 1)
    if not isinstance(inputs, int) or isinstance(inputs, bool) or inputs < 1:
        return f"the case's inputs {inputs!r} is not a count of inv_1 inputs"
    return None


def read(cases_path):
    """The cases file's contents, or CasesError naming what is wrong with it."""
    try:
        data = json.loads(Path(cases_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CasesError(f"cases file {cases_path} can't be read: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("points"), list):
        raise CasesError(f"cases file {cases_path} holds no list of points")
    if not data["points"]:
        raise CasesError(f"cases file {cases_path} holds no case")
    return data


def _name(case, number):
    return case.get("name", str(number)) if isinstance(case, dict) else str(number)


def job(work):
    corner = corners.get(work["corner"])
    cell = cells.cell(work["cell"])
    arc = next(a for a in cell.arcs if a.related == work["related"] and a.pin == work["pin"])
    bench = Bench(cell, arc, work["edge"], corner, work["netlists"], work["run_dir"], real_filter=True,
                  inputs=work.get("inputs", 1))
    results = []
    for case in work["cases"]:
        t, q, c = case["transition"] * NS, case["charge"] * FC, case["added_load"] * PF
        try:
            clean = bench.clean(t, c)
            reference = bench.arrival(t, c, 0.0, clean["td"])
            struck = bench.arrival(t, c, q, clean["td"])
        except FAILURES as error:
            results.append({"failed": str(error)})
            continue
        results.append({"soft_delay_run": (struck["arrival"] - reference["arrival"]) / NS,
                        "window_run": clean["window"] / NS})
    bench.close()
    return {"cell": cell.name, "related": arc.related, "pin": arc.pin, "edge": work["edge"],
            "cases": results, "runs": bench.runs}


def measure(corner_name, cases_path, jobs, run_name, netlists="build/extracted"):
    """Runs the bench with the filter on the struck node at every case, and
    writes each case's run values, the filter's capacitance and the command
    into the cases file. A failed run raises and nothing is written."""
    corner = corners.get(corner_name)
    data = read(cases_path)
    if data.get("corner") != corner.name:
        raise CasesError(f"{cases_path} holds cases for {data.get('corner')}, not {corner.name}")
    groups = {}
    for number, case in enumerate(data["points"]):
        problem = _case_problem(case, CASE_FIELDS)
        if problem:
            raise CasesError(f"case {_name(case, number)}: {problem}")
        cell = cells.cell(case["cell"])
        if not any(a.related == case["related"] and a.pin == case["pin"] for a in cell.arcs):
            raise CasesError(f"case {_name(case, number)}: {cell.name} has no arc "
                             f"{case['related']} to {case['pin']}")
        if case["edge"] not in ("rise", "fall"):
            raise CasesError(f"case {_name(case, number)}: edge {case['edge']!r} is neither rise nor fall")
        groups.setdefault((cell.name, case["related"], case["pin"], case["edge"], case.get("inputs", 1)),
                          []).append(number)

    # filter capacitance and benches
    root = Path.cwd()
    run_dir = root / "build" / "runs" / run_name
    inverter = cells.cell(cells.FILTER)
    tasks = [(capacitance_job, {"corner": corner.name, "cell": inverter.name, "netlists": str(root / netlists),
                                "label": f"{inverter.short} capacitance",
                                "run_dir": str(run_dir / f"fanout_{inverter.short}_capacitance")})]
    for (cell, related, pin, edge, inputs), numbers in groups.items():
        name = f"fanout_{cells.cell(cell).short}_{related}_{pin}_{edge}_{inputs}"
        tasks.append((job, {"corner": corner.name, "cell": cell, "related": related, "pin": pin, "edge": edge,
                            "inputs": inputs, "netlists": str(root / netlists),
                            "cases": [data["points"][n] for n in numbers],
                            "label": f"{cells.cell(cell).short} {related}_{pin} {edge} {inputs} real inputs",
                            "run_dir": str(run_dir / name)}))
    results = pool.run(tasks, jobs)

    # check everything before writing
    for result in results:
        if "error" in result:
            raise RuntimeError(f"{result['job'].get('label')} crashed: {result['error']}")
    found = {}
    for numbers, result in zip(groups.values(), results[1:]):
        for number, entry in zip(numbers, result["cases"]):
            if "failed" in entry:
                raise RuntimeError(f"case {_name(data['points'][number], number)} failed: {entry['failed']}")
            found[number] = entry

    for number, entry in found.items():
        data["points"][number]["soft_delay_run"] = round(entry["soft_delay_run"], 7)
        data["points"][number]["window_run"] = round(entry["window_run"], 7)
    data["filter_capacitance"] = round(filter_capacitance(results[0]), 8)
    data["measured_by"] = command(cases_path, corner.name, run_name)
    Path(cases_path).write_text(json.dumps(data, indent=1) + "\n")
    return data


def _lookup(case, capacitance, model, window):
    t, q = case["transition"], case["charge"]
    load = case["added_load"] + case.get("inputs", 1) * capacitance
    looked_up = {"soft_delay": model.value(t, q, load), "window": window.value(t, load),
                 "charge": model.charge(t, load, case["soft_delay_run"])}
    runs = {"soft_delay": case["soft_delay_run"], "window": case["window_run"], "charge": q}
    figures = []
    for figure, run in runs.items():
        allowed = playback.CASE_PCT / 100 * q if figure == "charge" else playback.allowed(run)
        figures.append({"figure": figure, "run": run, "table": looked_up[figure],
                        "error": looked_up[figure] - run, "allowed": allowed})
    return load, figures


def judge(cases_path, tables, capacitance):
    """One verdict per case: the tables looked up at the added load plus the
    input capacitance of the case's inv_1 inputs, each the filter's
    capacitance that the Liberty was written with, against the case's run
    with those inputs on the node."""
    try:
        data = read(cases_path)
    except CasesError as error:
        return [{"case": str(cases_path), "status": "failed", "reason": str(error)}]
    verdicts = []
    for number, case in enumerate(data["points"]):
        verdict = {"case": _name(case, number)}
        verdicts.append(verdict)
        problem = _case_problem(case, CASE_FIELDS + RUN_FIELDS)
        if problem:
            verdict.update(status="failed", reason=problem)
            continue
        verdict.update({name: case[name] for name in CASE_FIELDS})
        if not _number(capacitance) or capacitance <= 0:
            verdict.update(status="failed", reason="the Liberty has no filter capacitance")
            continue
        models = tables.get((case["cell"], case["related"], case["pin"], case["edge"]), {})
        if models.get("soft_delay") is None or models.get("window") is None:
            verdict.update(status="absent", reason="the Liberty holds no soft-delay or window table for it")
            continue
        try:
            load, figures = _lookup(case, capacitance, models["soft_delay"], models["window"])
        except table.OutOfRange as error:
            verdict.update(status="failed", reason=f"out of range: {error}")
            continue
        except ValueError as error:
            verdict.update(status="failed", reason=f"lookup failed: {error}")
            continue
        missed = any(abs(figure["error"]) > figure["allowed"] for figure in figures)
        verdict.update(load=load, figures=figures, worst=playback.worst(figures),
                       status="miss" if missed else "pass")
    return verdicts
