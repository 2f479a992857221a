import json
from pathlib import Path

from .. import cells, corners, fanout, lookup, pending, playback, provenance, reference
from .common import DEFAULT_CORNER, SAMPLE, lib_path


def add_parser(subparsers):
    step = subparsers.add_parser("gate", help="fail unless every written soft-delay table passed playback and "
                                              "bisection")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cells", nargs="+", default=list(SAMPLE))
    step.add_argument("--pending", default="signoff/pending")
    step.add_argument("--config", default="ci")
    step.add_argument("--run", help="the run whose results are judged; by default the run of the cell results")
    step.set_defaults(handler=handle)


def handle(args):
    corner = corners.get(args.corner)
    problems = gate(corner, [cells.cell(c).name for c in args.cells], args.pending, args.config, run=args.run)
    for problem in problems:
        print(f"GATE FAIL {problem}")
    print("GATE PASS" if not problems else f"GATE FAIL ({len(problems)})")
    return 1 if problems else 0


def gate(corner, cell_names, pending_path, config, cases=None, real_load=None, run=None, critical=None):
    """Problems that fail CI: a written table that missed playback or bisection, a miss not
    on the list, a missing report, a report of another run or of results that changed since,
    or a pending row that names an accuracy check."""
    problems = []
    try:
        rows = pending.read(pending_path)
    except pending.PendingError as error:
        return [str(error)]
    for key, reason in pending.accuracy_rows(rows):
        problems.append(f"pending row names an accuracy check: {key}")
    judged = [name for name in cell_names if name not in pending.left_out_cells(rows, config, corner.name)]
    files = provenance.cell_files(corner.name, judged)
    run, stale = results_run(files, run)
    problems += stale
    report_path = Path("build/checks") / corner.name / "playback.json"
    report = _report(report_path, problems)
    if report is None:
        return problems
    problems += provenance.problems(report_path, report, run, files + [lib_path(corner)])
    for crash in report["crashed"]:
        problems.append(f"playback job crashed: {crash['error']}")
    hand_path = Path("build/checks") / corner.name / "reference.json"
    hand = _report(hand_path, problems)
    if hand is not None:
        decked = {reference.point(deck.read_text())["cell"] for deck in sorted(reference.DECKS.glob("*.sp"))
                  if reference.point(deck.read_text())["corner"] == corner.name}
        problems += provenance.problems(hand_path, hand, run,
                                        [path for name, path in zip(judged, files) if name in decked])
        for entry in hand["decks"]:
            if entry["status"] != "pass":
                problems.append(f"reference deck {entry['deck']} {entry['status']}: "
                                f"{entry.get('reason') or entry.get('rows')}")
    listed = pending.left_out_soft_delay(rows, corner.name)
    cells_out = pending.left_out_cells(rows, config, corner.name)
    problems += case_problems(corner, rows, cases)
    problems += real_load_problems(corner, rows, real_load)
    problems += constraint_problems(files, pending.left_out_constraints(rows, corner.name))
    problems += bisection_problems(corner, judged, run, files, listed, critical)
    seen = set()
    for verdict in report["verdicts"]:
        if verdict["table"] == "window" and verdict["status"] == "absent":
            continue
        arc = f"{verdict['related']}_{verdict['pin']}"
        key = (verdict["cell"], arc, verdict["edge"])
        seen.add(key)
        name = f"{verdict['cell']} {arc} {verdict['table']}_{verdict['edge']}"
        if verdict["status"] == "absent":
            if key not in listed and verdict["cell"] not in cells_out:
                problems.append(f"{name} is not in the library and not on the pending list")
        elif verdict["status"] != "pass":
            problems.append(f"{name} is in the library but {verdict['status']} playback")
    for name in cell_names:
        if name in cells_out:
            continue
        for arc in cells.cell(name).arcs:
            for edge in arc.edges:
                if (name, arc.name, edge) not in seen:
                    problems.append(f"{name} {arc.name} {edge} has no playback points")
    return problems


def bisection_problems(corner, cell_names, run, files, listed, points=None):
    """Critical charge from the Liberty against ngspice bisection: a missing or
    stale report, a crash, a failed point or a miss fails, and so does an arc edge
    with points and no table, listed or not, and a soft-delay arc edge with no
    points, unless a project:soft_delay row leaves its table out."""
    points = Path(points or f"tests/cases/critical_charge_{corner.name}.json")
    problems = []
    report_path = Path("build/checks") / corner.name / "critical_charge.json"
    report = _report(report_path, problems)
    if report is None:
        return problems
    problems += provenance.problems(report_path, report, run, files + [lib_path(corner), points])
    for crash in report.get("crashed", []):
        problems.append(f"bisection job crashed: {crash['error']}")
    seen = set()
    for verdict in report.get("verdicts", []):
        arc = f"{verdict['related']}_{verdict['pin']}"
        key = (verdict["cell"], arc, verdict["edge"])
        seen.add(key)
        name = f"{verdict['cell']} {arc} {verdict['edge']}"
        failed = [p for p in verdict["points"] if "failed" in p]
        worst = verdict.get("worst")
        if verdict["status"] == "absent":
            # an edge left out for a miss keeps its points, and they fail until a table passes them
            problems.append(f"{name} has critical-charge points but no soft-delay table"
                            + (", and a pending row never stands for an accuracy gate" if key in listed
                               else ", and is not on the pending list"))
        elif failed:
            problems.append(f"{name} failed bisection at {len(failed)} of {len(verdict['points'])} points: "
                            f"{failed[0]['failed']}")
        elif verdict["status"] != "pass":
            problems.append(f"{name} is in the library but {verdict['status']} bisection: worst "
                            + (f"{worst['error_pct']:+.2f}% at {worst['transition']:g} ns, "
                               f"{worst['load'] * 1e3:.4g} fF, {worst['soft_delay'] * 1e3:.4g} ps"
                               if worst else "none"))
    for name in cell_names:
        for arc in cells.cell(name).arcs:
            for edge in arc.edges:
                if (name, arc.name, edge) not in seen and (name, arc.name, edge) not in listed:
                    problems.append(f"{name} {arc.name} {edge} has no critical-charge points")
    return problems


def constraint_problems(files, listed):
    """Each constraint table of a judged cell that its results do not hold with
    every point found, unless a project:constraint row lists it."""
    problems = []
    for path in files:
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            problems.append(f"cell results {path} can't be read: {error}")
            continue
        cell = cells.cell(data["cell"])
        found = {(entry["pin"], entry["related"], entry["timing_type"]): entry
                 for entry in data.get("constraints", [])}
        for check in cell.constraints:
            entry = found.get((check.pin, check.related, check.timing_type), {})
            for edge in check.edges:
                if (cell.name, check.pin, check.timing_type, edge) in listed:
                    continue
                table = entry.get(edge)
                if table is None or table.get("status") != "ok":
                    reason = (table or {}).get("reason", "not characterised")
                    problems.append(f"{cell.name} {check.timing_type} of {check.pin} {edge}_constraint is not in "
                                    f"the library and not on the pending list: {reason}")
    return problems


def results_run(files, run=None):
    """The run of the cell results, which must all come from one run (the one given, if any)."""
    problems, runs = [], {}
    for path in files:
        try:
            runs[path] = json.loads(path.read_text())["run"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            problems.append(f"cell results {path} can't be read: {error}")
    if run is None and len(set(runs.values())) == 1:
        run = next(iter(runs.values()))
    elif run is None and runs:
        problems.append("the cell results come from runs " + ", ".join(sorted(set(runs.values()))))
    for path, found in runs.items():
        if run is not None and found != run:
            problems.append(f"cell results {path} are from run {found}, not from run {run}")
    return run, problems


def _report(path, problems):
    """A check's report, or None with a problem added when it is missing or garbled."""
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        problems.append(f"{path} is missing")
        return None
    except (OSError, ValueError) as error:
        problems.append(f"{path} can't be read: {error}")
        return None
    if not isinstance(report, dict):
        problems.append(f"{path} is not a report of this version")
        return None
    return report


def case_problems(corner, rows, cases=None):
    """Charge-lookup cases: a miss fails unless its row lists it, and a listed
    case that passes fails too, because its row must then go."""
    cases = Path(cases or f"tests/cases/charge_lookup_{corner.name}.json")
    if not cases.exists():
        return [f"{cases} is missing"]
    try:
        if not json.loads(cases.read_text())["points"]:
            return []
        verdicts = playback.charge_cases(cases, lookup.soft_delay_tables(lib_path(corner)),
                                         lookup.filter_capacitance(lib_path(corner)))
    except (lookup.LibertyError, OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        return [f"charge-lookup cases can't be judged: {error}"]
    listed = {key for key, _ in rows}
    edges_out = pending.left_out_soft_delay(rows, corner.name)
    problems = []
    for verdict in verdicts:
        key = (f"project:case:{verdict['cell']}/{verdict['related']}_{verdict['pin']}/{verdict['edge']}/"
               f"{corner.name}/{verdict['case']}")
        figure = (f"{verdict['found']:.3f} fC for {verdict['charge']:g} fC ({verdict['error_pct']:+.1f}%)"
                  if "found" in verdict else verdict.get("reason", ""))
        print(f"CASE {verdict['status']} {key}: {figure}")
        problems += _listed_case(key, verdict["status"], figure, listed, _edge(verdict) in edges_out)
    return problems


def _edge(verdict):
    return verdict["cell"], f"{verdict['related']}_{verdict['pin']}", verdict["edge"]


def _listed_case(key, status, figure, listed, left_out=False):
    """A case fails unless it passes unlisted, or misses listed, or is listed
    while the table it needs is left out by a row of its own."""
    if status == "failed":
        return [f"{key} failed: {figure}"]
    if status == "absent" and not left_out:
        return [f"{key} can't be judged and its arc edge is not left out: {figure}"]
    if status == "absent" and key not in listed:
        return [f"{key} can't be judged, its table being left out, and is not on the pending list: {figure}"]
    if status == "miss" and key not in listed:
        return [f"{key} misses and is not on the pending list: {figure}"]
    if status == "pass" and key in listed:
        return [f"{key} passes, so its pending row must be removed: {figure}"]
    return []


def real_load_problems(corner, rows, cases=None):
    """Cases run with a real inverter on the node: a miss fails unless its row
    lists it, and a listed case that passes fails too."""
    cases = Path(cases or f"tests/cases/real_load_{corner.name}.json")
    if not cases.exists():
        return [f"{cases} is missing"]
    try:
        if json.loads(cases.read_text()).get("points") == []:
            return []
        tables = lookup.soft_delay_tables(lib_path(corner))
        capacitance = lookup.filter_capacitance(lib_path(corner))
    except (lookup.LibertyError, OSError, AttributeError, json.JSONDecodeError) as error:
        return [f"real-load cases can't be judged: {error}"]
    listed = {key for key, _ in rows}
    edges_out = pending.left_out_soft_delay(rows, corner.name)
    problems = []
    for verdict in fanout.judge(cases, tables, capacitance):
        if "cell" not in verdict:
            problems.append(f"real-load case {verdict['case']} failed: {verdict['reason']}")
            continue
        key = (f"project:real_load:{verdict['cell']}/{verdict['related']}_{verdict['pin']}/{verdict['edge']}/"
               f"{corner.name}/{verdict['case']}")
        figure = verdict.get("reason", "")
        if "figures" in verdict:
            figure = ", ".join(f"{f['figure']} {100 * f['error'] / f['run']:+.2f}%"
                               + (f" ({f['error'] * 1e3:+.2f} ps)" if f["figure"] != "charge" else "")
                               + (" over its bound" if abs(f["error"]) > f["allowed"] else "")
                               for f in verdict["figures"])
        print(f"REAL LOAD {verdict['status']} {key}: {figure}")
        problems += _listed_case(key, verdict["status"], figure, listed, _edge(verdict) in edges_out)
    return problems
