import argparse
import json
import os
import signal
import sys
import time
from pathlib import Path

from . import cells, clockfault, corners, fanout, grids, kit, liberty, lookup, pending, playback, pool, provenance, reference
from . import characterise as characterise_module
from .capacitance import capacitance_job
from .characterise import part_job, refine_job

SAMPLE = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2",
          "sky130_fd_sc_hd__inv_1")
DEFAULT_CORNER = "tt_025C_1v80"


def run_name(given):
    return given or time.strftime("run-%Y%m%d-%H%M%S")


SLICE_SECONDS = 150.0
DEFAULT_SECONDS_PER_RUN = 0.3
LOAD_SECONDS = 8.0


def _cost(job):
    """Estimated seconds of a job, from the committed grid's measured run time."""
    per_run = job.get("seconds_per_run") or DEFAULT_SECONDS_PER_RUN
    if job.get("part") == "timing":
        return LOAD_SECONDS + per_run * len(job["axes"][0]) * len(job["axes"][1])
    if job.get("part") == "soft_delay":
        return LOAD_SECONDS + per_run * grids.slices_size(job["slices"])
    return LOAD_SECONDS


def _capacitance_task(corner, cell, netlists, run_dir):
    return (capacitance_job, {"corner": corner.name, "cell": cell.name, "netlists": str(netlists),
                              "label": f"{cell.short} capacitance",
                              "run_dir": str(run_dir / f"{cell.short}_capacitance")})


def _filter_task(corner, cell_names, netlists, run_dir):
    """The filter's own capacitance runs, which give the soft-delay tables their
    first load, unless the filter cell is characterised anyway."""
    if cells.FILTER in cell_names:
        return []
    return [_capacitance_task(corner, cells.cell(cells.FILTER), netlists, run_dir)]


def plan(corner, cell_names, netlists, run_dir, soft_delay=True, grid_root=grids.ROOT):
    """Jobs of a characterisation on the committed grids, longest first.

    Each arc edge is cut into its timing job and soft-delay jobs of whole
    slices, about SLICE_SECONDS each, so that no single job holds the
    critical path of the pool. The first soft-delay job of an edge runs its
    window grid and the points of its reference decks too."""
    tasks = _filter_task(corner, cell_names, netlists, run_dir)
    for name in cell_names:
        cell = cells.cell(name)
        tasks.append(_capacitance_task(corner, cell, netlists, run_dir))
        for arc in cell.arcs:
            for edge in ("rise", "fall"):
                grid = grids.committed(corner.name, cell.name, arc.name, edge, grid_root)
                if not soft_delay:
                    grid = {**grid, "soft_delay": None, "left_out": "--no-soft-delay"}
                per_run = grid.get("seconds_per_run") or DEFAULT_SECONDS_PER_RUN
                count = 1
                if grid["soft_delay"] is not None:
                    points = grids.slices_size(grid["soft_delay"])
                    count = max(1, round(points * per_run / SLICE_SECONDS))
                found = reference_points(corner.name, cell.name, arc.name, edge)
                edge_parts = characterise_module.parts(grid, count)
                if grid["soft_delay"] is None and found and soft_delay:
                    edge_parts.append({"part": "reference"})
                for number, part in enumerate(edge_parts):
                    label = f"{cell.short} {arc.name} {edge} {part['part']}"
                    if part["part"] == "soft_delay":
                        label += f" {len(part['slices'])} slices"
                    first = part["part"] == "reference" or part.get("window") is not None
                    tasks.append((part_job, {
                        "corner": corner.name, "cell": cell.name, "arc": arc.name, "edge": edge,
                        "netlists": str(netlists), "seconds_per_run": per_run, "label": label,
                        "reference_points": found if first else [],
                        "run_dir": str(run_dir / f"{cell.short}_{arc.name}_{edge}_{number}"), **part}))
    tasks.sort(key=lambda task: -_cost(task[1]))
    return tasks


def reference_points(corner, cell, arc, edge):
    """(transition, load, charge) of the reference decks of one arc edge."""
    found = []
    for deck in sorted(reference.DECKS.glob("*.sp")):
        where = reference.point(deck.read_text())
        if (where["corner"], where["cell"], where["arc"], where["edge"]) == (corner, cell, arc, edge):
            found.append((where["transition"], where["load"], where["charge"]))
    return found


def reference_plan(corner, cell_names, netlists, run_dir):
    """One job for each arc edge that has reference decks, running their points only."""
    tasks = []
    for name in cell_names:
        cell = cells.cell(name)
        for arc in cell.arcs:
            for edge in ("rise", "fall"):
                found = reference_points(corner.name, cell.name, arc.name, edge)
                if found:
                    tasks.append((part_job, {
                        "corner": corner.name, "cell": cell.name, "arc": arc.name, "edge": edge, "part": "reference",
                        "netlists": str(netlists), "reference_points": found,
                        "label": f"{cell.short} {arc.name} {edge} reference",
                        "run_dir": str(run_dir / f"{cell.short}_{arc.name}_{edge}_reference")}))
    if not tasks:
        raise grids.GridError(f"no reference deck for {', '.join(cell_names)} at {corner.name}")
    return tasks


def refine_plan(corner, cell_names, netlists, run_dir, soft_delay=True):
    """A timing refinement and a soft-delay refinement for each arc edge, each
    in a session of its own bench."""
    tasks = _filter_task(corner, cell_names, netlists, run_dir)
    for name in cell_names:
        cell = cells.cell(name)
        tasks.append(_capacitance_task(corner, cell, netlists, run_dir))
        for arc in cell.arcs:
            transitions, loads = kit.index_points(corner.kit_liberty, cell.name, arc.related, arc.pin)
            for edge in ("rise", "fall"):
                common = {"corner": corner.name, "cell": cell.name, "arc": arc.name, "edge": edge,
                          "netlists": str(netlists), "transitions": transitions, "loads": loads}
                tasks.append((refine_job, {**common, "part": "refine_timing",
                                           "label": f"{cell.short} {arc.name} {edge} timing refinement",
                                           "run_dir": str(run_dir / f"{cell.short}_{arc.name}_{edge}_timing")}))
                if soft_delay:
                    tasks.append((refine_job, {
                        **common, "part": "refine_soft_delay", "soft_loads": [0.0] + list(loads),
                        "reference_points": reference_points(corner.name, cell.name, arc.name, edge),
                        "label": f"{cell.short} {arc.name} {edge} soft-delay refinement",
                        "run_dir": str(run_dir / f"{cell.short}_{arc.name}_{edge}")}))
    # the soft-delay refinements of the largest grids first, they take longest
    tasks.sort(key=lambda task: (task[0] is capacitance_job, task[1].get("part") != "refine_soft_delay",
                                 -grids.soft_cap(task[1]["cell"])))
    return tasks


def characterise(corner_name, cell_names, jobs, run, netlists="build/netlists", out="build/cells",
                 soft_delay=True, refine=False, grid_root=grids.ROOT, reference_only=False):
    corner = corners.get(corner_name)
    root = Path.cwd()
    run_dir = root / "build" / "runs" / run
    if refine:
        tasks = refine_plan(corner, cell_names, root / netlists, run_dir, soft_delay)
    elif reference_only:
        tasks = reference_plan(corner, cell_names, root / netlists, run_dir)
    else:
        tasks = plan(corner, cell_names, root / netlists, run_dir, soft_delay, grid_root)

    began = time.perf_counter()
    started = time.time()
    results = pool.run(tasks, jobs)
    wall = time.perf_counter() - began

    errors = [result for result in results if "error" in result]
    written, kept = [], []
    for name in cell_names:
        cell = cells.cell(name)
        path = Path(out) / corner.name / f"{cell.name}.json"
        # a cell whose jobs did not all finish keeps the results it had; the
        # filter's capacitance belongs to every cell's soft-delay tables
        crashed = [e for e in errors if e["job"].get("cell") in (cell.name, cells.FILTER)]
        if crashed:
            kept.append((path, crashed[0]))
            continue
        data = {"cell": cell.name, "corner": corner.name, "run": run, "netlists": netlists,
                "refined": refine, "arcs": []}
        for result in results:
            if result.get("cell") == cell.name and "capacitance" in result:
                data["capacitance"] = result["capacitance"]
            if result.get("cell") == cells.FILTER and "capacitance" in result:
                data["filter_capacitance"] = fanout.filter_capacitance(result)
        for arc in cell.arcs:
            entry = {"name": arc.name, "related": arc.related, "pin": arc.pin,
                     "timing_type": arc.timing_type, "timing_sense": arc.timing_sense}
            for edge in ("rise", "fall"):
                mine = [r for r in results if _owner(r) == (cell.name, arc.name, edge)]
                if refine:
                    entry[edge] = _refined_entry(mine)
                elif reference_only:
                    entry[edge] = characterise_module.reference_entry(mine)
                else:
                    grid = grids.committed(corner.name, cell.name, arc.name, edge, grid_root)
                    if not soft_delay:
                        grid = {**grid, "soft_delay": None, "left_out": "--no-soft-delay"}
                    entry[edge] = characterise_module.edge_entry(grid, mine)
            data["arcs"].append(entry)
        provenance.write_json(path, data)
        written.append(str(path))
    summary = {"run": run, "corner": corner.name, "jobs": jobs, "wall_seconds": wall, "started": started,
               "refined": refine,
               "tasks": [{"label": task[1].get("label"), "part": task[1].get("part", "refine"),
                          **(result.get("runs") if isinstance(result.get("runs"), dict) else
                             {"error": result.get("error")})}
                         for task, result in zip(tasks, results)]}
    provenance.write_json(run_dir / "summary.json", summary)
    for error in errors:
        print(f"job failed: {error['error']} ({error['job'].get('label')})", file=sys.stderr)
    for path, error in kept:
        before = f"the results of run {_run_of(path)}" if path.exists() else "no results"
        print(f"{path} not written, it keeps {before}, because a job of the cell failed: {error['error']}",
              file=sys.stderr)
    return written, errors


def _run_of(path):
    try:
        return json.loads(path.read_text()).get("run")
    except (OSError, ValueError, AttributeError):
        return "unknown"


def _owner(result):
    source = result.get("job", result)
    return source.get("cell"), source.get("arc"), source.get("edge")


def _refined_entry(results):
    """An arc edge of a refinement run, from its timing and its soft-delay refinement."""
    done = [r for r in results if "error" not in r]
    entry = {"raw": characterise_module.merge(done), "runs": [r["runs"] for r in done]}
    for part, names in (("refine_timing", ("timing",)), ("refine_soft_delay", ("window", "soft_delay"))):
        mine = [r for r in results if r.get("part", r.get("job", {}).get("part")) == part]
        for name in names:
            if not mine:
                entry[name] = {"status": "failed", "reason": "no job ran"}
            elif "error" in mine[0]:
                entry[name] = {"status": "failed", "reason": f"its job crashed: {mine[0]['error']}"}
            else:
                entry[name] = mine[0][name]
    return entry


class UsageError(ValueError):
    pass


# a user's mistake is one line naming it, never a traceback
USER_ERRORS = (UsageError, cells.CellError, corners.CornerError, grids.GridError, pending.PendingError,
               lookup.LibertyError, liberty.LibertyWriteError, reference.ReferenceError)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def jobs_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--jobs {text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"--jobs {count} is less than 1")
    return count


def preflight(corner_name, cell_names, netlists):
    """The corner, the cells and the kit's models and netlists they need,
    checked before anything is simulated or written."""
    corner = corners.get(corner_name)
    names = [cells.cell(name).name for name in cell_names]
    if not corner.models.is_file():
        raise UsageError(f"the kit's models {corner.models} are missing; check PDK_ROOT")
    missing = [name for name in sorted(set(names) | {cells.FILTER})
               if not (Path(netlists) / f"{name}.spice").is_file()]
    if missing:
        raise UsageError(f"no netlist of {', '.join(missing)} in {netlists}; make netlists extracts them")
    return corner, names


def main(argv=None):
    return guarded(lambda: dispatch(argv))


def guarded(command):
    """Runs a command; an interrupt or a user's mistake ends it with one line."""
    # a shell that starts a job in the background may leave SIGINT ignored
    signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        return command()
    except pool.Interrupted as error:
        print(f"jeqcrit: {error}", file=sys.stderr)
        return 128 + error.signal
    except KeyboardInterrupt:
        print("jeqcrit: interrupted", file=sys.stderr)
        return 128 + signal.SIGINT
    except USER_ERRORS as error:
        print(f"jeqcrit: {error}", file=sys.stderr)
        return 2


def dispatch(argv=None):
    parser = Parser(prog="jeqcrit")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    step = commands.add_parser("characterise", help="simulate cells into build/cells/CORNER")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cells", nargs="+", default=list(SAMPLE))
    step.add_argument("--jobs", type=jobs_count, default=pool.cores())
    step.add_argument("--run")
    step.add_argument("--no-soft-delay", action="store_true")
    step.add_argument("--reference-only", action="store_true",
                      help="run only the points of the reference decks, for a planted fault's rebuild")
    step.add_argument("--refine", action="store_true",
                      help="choose the grids by midpoint refinement instead of reading the committed ones")
    grid = commands.add_parser("grids", help="commit the grids of a refinement run whose playback passed")
    grid.add_argument("--corner", default=DEFAULT_CORNER)
    grid.add_argument("--cells", nargs="+", default=list(SAMPLE))
    grid.add_argument("--run", required=True)
    lib = commands.add_parser("liberty", help="write build/lib/CORNER from build/cells/CORNER")
    lib.add_argument("--corner", default=DEFAULT_CORNER)
    lib.add_argument("--cells", nargs="+", default=list(SAMPLE))
    lib.add_argument("--pending", default="signoff/pending")
    lib.add_argument("--config", default="ci")
    draw = commands.add_parser("cases", help="draw the fixed playback points once")
    draw.add_argument("--corner", default=DEFAULT_CORNER)
    draw.add_argument("--cells", nargs="+", default=list(SAMPLE))
    draw.add_argument("--seed", type=int)
    draw.add_argument("--out")
    draw.add_argument("--measure", help="run the bench at the points of this charge-lookup cases file")
    draw.add_argument("--real-load", help="run the bench with the filter on the struck node at this file's cases")
    draw.add_argument("--append", action="store_true",
                      help="keep the points of other cells in --out and draw only those of --cells")
    draw.add_argument("--jobs", type=jobs_count, default=pool.cores())
    draw.add_argument("--run")
    play = commands.add_parser("playback", help="fresh bench runs at the fixed points against the Liberty")
    play.add_argument("--corner", default=DEFAULT_CORNER)
    play.add_argument("--cases")
    play.add_argument("--cells", nargs="+", help="only the points of these cells")
    play.add_argument("--jobs", type=jobs_count, default=pool.cores())
    play.add_argument("--run")
    hand = commands.add_parser("reference", help="run the hand-written reference decks against the raw points")
    hand.add_argument("--corner", default=DEFAULT_CORNER)
    hand.add_argument("--cells", nargs="+", help="only the decks of these cells")
    hand.add_argument("--run")
    hand.add_argument("--strict", action="store_true",
                      help="exit with 1 on a miss, and end with one line naming every miss")
    hand.add_argument("--injected", action="store_true",
                      help="also run the injected-charge check at the playback points of the cells")
    hand.add_argument("--jobs", type=jobs_count, default=pool.cores())
    fault = commands.add_parser("clockfault", help="the doubled clock device: measure, choose or plant it")
    fault.add_argument("action", choices=("measure", "double"))
    fault.add_argument("--corner", default=DEFAULT_CORNER)
    fault.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    fault.add_argument("--device", help="the device to double, for double")
    fault.add_argument("--report", default="build/signoff/ci/report.json",
                       help="signoff's report, which names the points its arcs check ran")
    fault.add_argument("--netlists", default="build/extracted")
    fault.add_argument("--jobs", type=jobs_count, default=pool.cores())
    fault.add_argument("--run")
    report = commands.add_parser("budget", help="print the run counts and times of a run")
    report.add_argument("--run", required=True)
    judge = commands.add_parser("gate", help="fail unless every written soft-delay table passed playback")
    judge.add_argument("--corner", default=DEFAULT_CORNER)
    judge.add_argument("--cells", nargs="+", default=list(SAMPLE))
    judge.add_argument("--pending", default="signoff/pending")
    judge.add_argument("--config", default="ci")
    judge.add_argument("--run", help="the run whose results are judged; by default the run of the cell results")
    args = parser.parse_args(argv)

    if args.command == "characterise":
        run = run_name(args.run)
        corner, names = preflight(args.corner, args.cells, "build/netlists")
        written, errors = characterise(corner.name, names, args.jobs, run, soft_delay=not args.no_soft_delay,
                                       refine=args.refine, reference_only=args.reference_only)
        print(f"run {run}: " + (", ".join(written) or "no cell results written"))
        return 1 if errors else 0
    if args.command == "grids":
        corner = corners.get(args.corner)
        try:
            files = commit_grids(corner, [cells.cell(c).name for c in args.cells], args.run)
        except (grids.GridError, OSError, KeyError) as error:
            print(f"grids: {error}", file=sys.stderr)
            return 1
        for file in files:
            print(file)
        return 0
    if args.command == "liberty":
        corner = corners.get(args.corner)
        files = provenance.cell_files(corner.name, [cells.cell(c).name for c in args.cells])
        rows = pending.read(args.pending)
        written, unlisted = liberty.write(corner, files, lib_path(corner),
                                          leave_out=pending.left_out_cells(rows, args.config, corner.name),
                                          leave_out_soft=pending.left_out_soft_delay(rows, corner.name))
        for reason in unlisted:
            print(f"left out: {reason}", file=sys.stderr)
        print(f"{lib_path(corner)}: {', '.join(written)}")
        return 0
    if args.command == "cases" and (args.real_load or args.measure):
        preflight(args.corner, [], "build/extracted")
    if args.command == "cases" and args.real_load:
        try:
            data = fanout.measure(args.corner, args.real_load, args.jobs, run_name(args.run))
        except (ValueError, RuntimeError, OSError) as error:
            print(f"cases: {error}", file=sys.stderr)
            return 1
        print(f"filter capacitance {data['filter_capacitance'] * 1e3:.4f} fF")
        for point in data["points"]:
            print(f"{point['name']}: soft delay {point['soft_delay_run'] * 1e3:.3f} ps, "
                  f"window {point['window_run'] * 1e3:.3f} ps")
        return 0
    if args.command == "cases" and args.measure:
        data = playback.measure_cases(args.corner, args.measure, args.jobs, run_name(args.run))
        for point in data["points"]:
            print(f"{point['name']}: {point['soft_delay_run'] * 1e3:.2f} ps")
        return 0
    if args.command == "cases":
        if args.seed is None or args.out is None:
            parser.error("cases needs --seed and --out, or --measure")
        corner = corners.get(args.corner)
        names = [cells.cell(c).name for c in args.cells]
        points = playback.draw(corner, names, args.seed)
        command = f"python3 -m jeqcrit cases --seed {args.seed} --corner {corner.name} --cells {' '.join(names)}"
        data = {"generated_by": [command], "seeds": [args.seed], "corner": corner.name, "points": points}
        if args.append:
            kept = json.loads(Path(args.out).read_text())
            if kept.get("corner") != corner.name:
                parser.error(f"{args.out} holds points for {kept.get('corner')}, not {corner.name}")
            before = kept["generated_by"] if isinstance(kept["generated_by"], list) else [kept["generated_by"]]
            seeds = kept.get("seeds") or [kept["seed"]]
            data = {"generated_by": before + [command + " --append"], "seeds": seeds + [args.seed],
                    "corner": corner.name,
                    "points": [p for p in kept["points"] if p["cell"] not in names] + points}
        Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
        print(f"{args.out}: {len(data['points'])} points")
        return 0
    if args.command == "playback":
        corner, names = preflight(args.corner, args.cells or [], "build/extracted")
        cases = args.cases or f"tests/cases/playback_{corner.name}.json"
        report = playback.run(corner.name, lib_path(corner), cases, args.jobs, run_name(args.run),
                              cell_names=names or None)
        print_playback(report)
        return 0
    if args.command == "reference":
        corner, names = preflight(args.corner, args.cells or [], "build/extracted")
        run = run_name(args.run)
        results = reference.run(corner.name, run, cell_names=names or None)
        out = Path("build/checks") / corner.name / "reference.json"
        read = provenance.cell_files(corner.name, sorted({e["cell"] for e in results if "cell" in e}))
        provenance.write_json(out, {**provenance.record(run, [p for p in read if p.exists()]), "decks": results})
        misses = []
        for entry in results:
            if entry["status"] == "failed":
                print(f"  failed {entry['deck']}: {entry['reason']}")
                misses.append(f"reference {entry['deck']} failed")
                continue
            for row in entry["rows"]:
                print(f"  {row['status']:6} {entry['deck']} {row['figure']}: deck {row['deck']:.3f}, "
                      f"characterised {row['characterised']:.3f} ({row['error']:+.3f}, bound {row['allowed']:.3f})")
                if row["status"] != "pass":
                    misses.append(f"reference {entry['cell']} {entry['arc']} {entry['edge']} {row['figure']}")
        if args.injected:
            cases = f"tests/cases/playback_{corner.name}.json"
            report = playback.run(corner.name, None, cases, args.jobs, run, cell_names=names,
                                  out=Path("build/checks") / corner.name / "injected.json")
            injected = [v for v in report["verdicts"] if v["table"] == "injected_charge"]
            print_playback({**report, "verdicts": injected, "crashed": []})
            misses += [f"injected_charge {v['cell']} {v['related']}_{v['pin']} {v['edge']}"
                       for v in injected if v["status"] != "pass"]
            misses += [f"injected_charge job crashed: {crash['error']}" for crash in report["crashed"]]
        if args.strict:
            print("MISS " + "; ".join(sorted(misses)) if misses else "NO MISS")
            return 1 if misses else 0
        return 0
    if args.command == "clockfault":
        cell = cells.cell(args.cell)
        if args.action == "double":
            if not args.device:
                parser.error("double needs --device")
            path = Path("build/netlists") / f"{cell.name}.spice"
            path.write_text(clockfault.double_length(path.read_text(), cell.name, args.device))
            print(f"{path}: l of {args.device} doubled")
            return 0
        run = run_name(args.run)
        preflight(args.corner, [cell.name], args.netlists)
        judged, results = clockfault.measure(args.corner, cell.name, args.netlists, args.report,
                                             Path("build/runs") / run / "clockfault", args.jobs)
        table = clockfault.tabulate(judged, results)
        device, least = clockfault.choose(table, judged)
        print(clockfault_report(table, judged, least, device))
        out = Path("build/checks") / args.corner / "clock_fault.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"run": run, "judged": judged, "chosen": device,
                                   "least": [[*key, share] for key, share in least.items()],
                                   "shifts": {d: [[*k, *v] for k, v in points.items()] for d, points in table.items()}},
                                  indent=1))
        return 0 if device else 1
    if args.command == "budget":
        print(budget(args.run))
        return 0
    if args.command == "gate":
        corner = corners.get(args.corner)
        problems = gate(corner, [cells.cell(c).name for c in args.cells], args.pending, args.config, run=args.run)
        for problem in problems:
            print(f"GATE FAIL {problem}")
        print("GATE PASS" if not problems else f"GATE FAIL ({len(problems)})")
        return 1 if problems else 0
    return 2


def commit_grids(corner, cell_names, run, cells_dir="build/cells", checks="build/checks", root=grids.ROOT):
    """Writes the committed grids of a refinement run, after its playback."""
    report_path = Path(checks) / corner.name / "playback.json"
    report = json.loads(report_path.read_text())
    if report.get("run") != run:
        raise grids.GridError(f"{report_path} is from run {report.get('run')}, not {run}")
    if report["crashed"]:
        raise grids.GridError(f"playback of run {run} crashed: {report['crashed'][0]['error']}")
    files = []
    for name in cell_names:
        data = json.loads((Path(cells_dir) / corner.name / f"{name}.json").read_text())
        if data.get("run") != run:
            raise grids.GridError(f"{name} results are from run {data.get('run')}, not {run}")
        verdicts = {(v["related"], v["pin"], v["edge"], v["table"]): v
                    for v in report["verdicts"] if v["cell"] == name}
        arcs = grids.from_refinement(data, verdicts)
        generated_by = (f"make grids RUN={run}, whose last step is python3 -m jeqcrit grids "
                        f"--corner {corner.name} --run {run}")
        files.append(grids.write(corner.name, name, arcs, generated_by, run, root))
    return files


def clockfault_report(table, judged, least, device):
    """Each device's shift over the whole grid and at the judged points, as shares of the arc bound."""
    lines = ["device  figure  edge  least share over grid  median  at judged points (least)"]
    for name, points in sorted(table.items()):
        for figure in ("delay", "slew"):
            for edge in ("rise", "fall"):
                shares = sorted(abs(faulted - clean) / clockfault.bound(clean)
                                for (f, e, _, _), (clean, faulted) in points.items() if f == figure and e == edge)
                lines.append(f"{name:6}  {figure:6}  {edge:4}  {shares[0]:.2f}  {shares[len(shares) // 2]:.2f}")
        for edge in ("rise", "fall"):
            if (name, edge) in least:
                lines.append(f"{name:6}  judged delay points, {edge}: least share {least[name, edge]:.2f}")
    lines.append(f"chosen: {device[0]} on the {device[1]} edge" if device else
                 "chosen: none clears the bound at every judged point of an edge")
    return "\n".join(lines)


def lib_path(corner):
    return Path("build/lib") / corner.name / f"jeqcrit_sky130_fd_sc_hd__{corner.name}.lib"


def print_playback(report):
    print(f"playback {report['corner']} run {report['run']}: bound {report['bound']['pct']:g}% or "
          f"{report['bound']['ps']:g} ps")
    for verdict in report["verdicts"]:
        worst = verdict.get("worst")
        figure = "no point compared"
        if worst:
            figure = (f"worst {worst['error'] * 1e3:+.2f} ps on {worst['run'] * 1e3:.2f} ps "
                      f"({100 * worst['error'] / worst['run']:+.2f}%) at {worst['transition']:g} ns, "
                      f"{worst['charge']:g} fC, {worst['load'] * 1e3:.3g} fF ({worst['where']})")
            if verdict["table"] == "window":
                figure = figure.replace(f", {worst['charge']:g} fC", "")
            if verdict["table"] == "injected_charge":
                figure = (f"worst {worst['error']:+.4f} fC on {worst['table']:g} fC "
                          f"({100 * worst['error'] / worst['table']:+.3f}%)")
        print(f"  {verdict['status']:6} {verdict['cell']} {verdict['related']} to {verdict['pin']} "
              f"{verdict['table']}_{verdict['edge']}: {figure}")
    for crash in report["crashed"]:
        print(f"  crashed {crash['error']}")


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
    problems = []
    for verdict in verdicts:
        key = (f"jeqcrit:case:{verdict['cell']}/{verdict['related']}_{verdict['pin']}/{verdict['edge']}/"
               f"{corner.name}/{verdict['case']}")
        figure = (f"{verdict['found']:.3f} fC for {verdict['charge']:g} fC ({verdict['error_pct']:+.1f}%)"
                  if "found" in verdict else verdict.get("reason", ""))
        print(f"CASE {verdict['status']} {key}: {figure}")
        left_out = (verdict["cell"], f"{verdict['related']}_{verdict['pin']}", verdict["edge"]) in \
            pending.left_out_soft_delay(rows, corner.name)
        problems += _listed_case(key, verdict["status"], figure, listed, left_out)
    return problems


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
    problems = []
    for verdict in fanout.judge(cases, tables, capacitance):
        if "cell" not in verdict:
            problems.append(f"real-load case {verdict['case']} failed: {verdict['reason']}")
            continue
        key = (f"jeqcrit:real_load:{verdict['cell']}/{verdict['related']}_{verdict['pin']}/{verdict['edge']}/"
               f"{corner.name}/{verdict['case']}")
        figure = verdict.get("reason", "")
        if "figures" in verdict:
            figure = ", ".join(f"{f['figure']} {100 * f['error'] / f['run']:+.2f}%"
                               + (f" ({f['error'] * 1e3:+.2f} ps)" if f["figure"] != "charge" else "")
                               + (" over its bound" if abs(f["error"]) > f["allowed"] else "")
                               for f in verdict["figures"])
        print(f"REAL LOAD {verdict['status']} {key}: {figure}")
        left_out = (verdict["cell"], f"{verdict['related']}_{verdict['pin']}", verdict["edge"]) in \
            pending.left_out_soft_delay(rows, corner.name)
        problems += _listed_case(key, verdict["status"], figure, listed, left_out)
    return problems


def gate(corner, cell_names, pending_path, config, cases=None, real_load=None, run=None):
    """Problems that fail CI: a written table that missed playback, a miss not on the list,
    a missing report, a report of another run or of results that changed since, or a
    pending row that names an accuracy check."""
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
            for edge in ("rise", "fall"):
                if (name, arc.name, edge) not in seen:
                    problems.append(f"{name} {arc.name} {edge} has no playback points")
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


def budget(run):
    """Run counts and times of one run's jobs and arc edges, as reStructuredText tables."""
    root = Path("build/runs") / run
    summary = json.loads((root / "summary.json").read_text())
    tasks = summary["tasks"]
    crashed = [task for task in tasks if "error" in task]
    if crashed:
        raise ValueError(f"run {run} has {len(crashed)} crashed jobs, so its budget is incomplete")
    busy = sum(task["wall_seconds"] for task in tasks)
    wall = summary["wall_seconds"]
    idle = 1 - busy / (summary["jobs"] * wall) if wall else 0.0
    lines = [f"Characterisation of run ``{run}`` at {summary['corner']} with ``--jobs {summary['jobs']}``: "
             f"{wall:.0f} s wall, {busy:.0f} s of jobs, so the workers stood idle for "
             f"{100 * idle:.1f}% of the wall time.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - job", "     - runs", "     - mean s a run", "     - session load s", "     - job wall s"]
    total = 0
    for task in tasks:
        count = task["count"]
        total += count
        mean = task["seconds"] / count if count and "seconds" in task else None
        lines += [f"   * - {task.get('label') or Path(task['worker']).name}", f"     - {count}",
                  f"     - {mean:.3f}" if mean is not None else "     - ",
                  f"     - {task['load_seconds']:.1f}", f"     - {task['wall_seconds']:.0f}"]
    lines += ["", f"Runs in all: {total}, in {len(tasks)} sessions."]

    edges = {}
    for task in tasks:
        label = task.get("label") or ""
        if task.get("part") != "soft_delay":
            continue
        key = " ".join(label.split()[:3])
        entry = edges.setdefault(key, {"runs": 0, "seconds": 0.0, "jobs": 0})
        entry["runs"] += task["count"]
        entry["seconds"] += task["seconds"]
        entry["jobs"] += 1
    if edges:
        lines += ["", ".. list-table::", "   :header-rows: 1", "",
                  "   * - arc edge (soft delay)", "     - jobs", "     - runs", "     - mean s a run",
                  "     - core-seconds"]
        for key, entry in edges.items():
            lines += [f"   * - {key}", f"     - {entry['jobs']}", f"     - {entry['runs']}",
                      f"     - {entry['seconds'] / entry['runs']:.3f}", f"     - {entry['seconds']:.0f}"]
    return "\n".join(lines)
