import json
import sys
import time
from pathlib import Path

from .. import cells, corners, fanout, grids, kit, pool, provenance, reference
from .. import characterise as characterise_module
from ..capacitance import capacitance_job
from ..constraint import constraint_job
from ..characterise import part_job, refine_job
from .common import DEFAULT_CORNER, SAMPLE, UsageError, jobs_count, preflight, run_name

SLICE_SECONDS = 150.0
DEFAULT_SECONDS_PER_RUN = 0.3
LOAD_SECONDS = 8.0
# a 3 x 3 check took 28 to 105 s of simulation
CONSTRAINT_SECONDS = 60.0


def _cost(job):
    """Estimated seconds of a job, from the committed grid's measured run time."""
    per_run = job.get("seconds_per_run") or DEFAULT_SECONDS_PER_RUN
    if job.get("part") == "timing":
        return LOAD_SECONDS + per_run * len(job["axes"][0]) * len(job["axes"][1])
    if job.get("part") == "soft_delay":
        return LOAD_SECONDS + per_run * grids.slices_size(job["slices"])
    if job.get("part") == "constraint":
        return LOAD_SECONDS + CONSTRAINT_SECONDS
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


def _constraint_tasks(corner, cell, netlists, run_dir):
    """One job for each timing check of the cell, all its table points in one session."""
    return [(constraint_job, {"corner": corner.name, "cell": cell.name, "pin": check.pin, "related": check.related,
                              "timing_type": check.timing_type, "part": "constraint", "netlists": str(netlists),
                              "label": f"{cell.short} {check.timing_type} of {check.pin}",
                              "run_dir": str(run_dir / f"{cell.short}_{check.pin}_{check.timing_type}")})
            for check in cell.constraints]


def plan(corner, cell_names, netlists, run_dir, soft_delay=True, grid_root=grids.ROOT, constraints=True):
    """Jobs of a characterisation on the committed grids, longest first.

    Each arc edge is cut into its timing job and soft-delay jobs of whole
    slices, about SLICE_SECONDS each, so that no single job holds the
    critical path of the pool. The first soft-delay job of an edge runs its
    window grid and the points of its reference decks too."""
    tasks = _filter_task(corner, cell_names, netlists, run_dir)
    for name in cell_names:
        cell = cells.cell(name)
        tasks.append(_capacitance_task(corner, cell, netlists, run_dir))
        if constraints:
            tasks += _constraint_tasks(corner, cell, netlists, run_dir)
        for arc in cell.arcs:
            for edge in arc.edges:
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
            for edge in arc.edges:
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


def refine_plan(corner, cell_names, netlists, run_dir, soft_delay=True, soft_edges=None):
    """A timing refinement and a soft-delay refinement for each arc edge, each
    in a session of its own bench. soft_edges, where given, names the
    (cell, arc, edge) whose soft delay is refined; the others get their
    timing grid alone."""
    tasks = _filter_task(corner, cell_names, netlists, run_dir)
    for name in cell_names:
        cell = cells.cell(name)
        tasks.append(_capacitance_task(corner, cell, netlists, run_dir))
        for arc in cell.arcs:
            transitions, loads = kit.index_points(corner.kit_liberty, cell.name, arc.related, arc.pin)
            for edge in arc.edges:
                common = {"corner": corner.name, "cell": cell.name, "arc": arc.name, "edge": edge,
                          "netlists": str(netlists), "transitions": transitions, "loads": loads}
                tasks.append((refine_job, {**common, "part": "refine_timing",
                                           "label": f"{cell.short} {arc.name} {edge} timing refinement",
                                           "run_dir": str(run_dir / f"{cell.short}_{arc.name}_{edge}_timing")}))
                if soft_delay and (soft_edges is None or (cell.name, arc.name, edge) in soft_edges):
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
                 soft_delay=True, refine=False, grid_root=grids.ROOT, reference_only=False, soft_edges=None,
                 constraints=True):
    corner = corners.get(corner_name)
    root = Path.cwd()
    run_dir = root / "build" / "runs" / run
    if refine:
        tasks = refine_plan(corner, cell_names, root / netlists, run_dir, soft_delay, soft_edges)
    elif reference_only:
        tasks = reference_plan(corner, cell_names, root / netlists, run_dir)
    else:
        tasks = plan(corner, cell_names, root / netlists, run_dir, soft_delay, grid_root, constraints)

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
        checks = {(r["pin"], r["related"], r["timing_type"]): r for r in results
                  if r.get("cell") == cell.name and {"pin", "related", "timing_type"} <= set(r) and "error" not in r}
        found = [checks[key] for key in ((c.pin, c.related, c.timing_type) for c in cell.constraints) if key in checks]
        if found:
            data["constraints"] = [{k: v for k, v in entry.items() if k != "job"} for entry in found]
        for arc in cell.arcs:
            entry = {"name": arc.name, "related": arc.related, "pin": arc.pin,
                     "timing_type": arc.timing_type, "timing_sense": arc.timing_sense}
            for edge in arc.edges:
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
                entry[name] = {"status": "failed", "reason": "no job of this part ran, so it was not refined in this run"}
            elif "error" in mine[0]:
                entry[name] = {"status": "failed", "reason": f"its job crashed: {mine[0]['error']}"}
            else:
                entry[name] = mine[0][name]
    return entry


def add_parser(subparsers):
    step = subparsers.add_parser("characterise", help="simulate cells into build/cells/CORNER")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cells", nargs="+", default=list(SAMPLE))
    step.add_argument("--jobs", type=jobs_count, default=pool.cores())
    step.add_argument("--run")
    step.add_argument("--no-soft-delay", action="store_true")
    step.add_argument("--no-constraints", action="store_true",
                      help="leave out setup, hold, recovery, removal and pulse width")
    step.add_argument("--reference-only", action="store_true",
                      help="run only the points of the reference decks, for a planted fault's rebuild")
    step.add_argument("--refine", action="store_true",
                      help="choose the grids by midpoint refinement instead of reading the committed ones")
    step.add_argument("--soft-edges", nargs="+", metavar="CELL/ARC/EDGE",
                      help="with --refine, refine the soft delay of these arc edges only (dfxtp_1/CLK_Q/rise)")
    step.set_defaults(handler=handle)


def soft_edges(texts, names):
    """(cell, arc, edge) of each CELL/ARC/EDGE given, each an edge of a cell asked for."""
    found = set()
    for text in texts:
        parts = text.split("/")
        if len(parts) != 3:
            raise UsageError(f"--soft-edges {text!r} is not CELL/ARC/EDGE")
        cell = cells.cell(parts[0])
        if cell.name not in names:
            raise UsageError(f"--soft-edges {text!r} names {cell.name}, which --cells does not")
        arc = next((a for a in cell.arcs if a.name == parts[1]), None)
        if arc is None or parts[2] not in arc.edges:
            raise UsageError(f"--soft-edges {text!r}: {cell.name} has no arc edge {parts[1]} {parts[2]}")
        found.add((cell.name, arc.name, parts[2]))
    return found


def handle(args):
    run = run_name(args.run)
    corner, names = preflight(args.corner, args.cells, "build/netlists")
    if args.soft_edges and not args.refine:
        raise UsageError("--soft-edges needs --refine")
    chosen = soft_edges(args.soft_edges, names) if args.soft_edges else None
    written, errors = characterise(corner.name, names, args.jobs, run, soft_delay=not args.no_soft_delay,
                                   refine=args.refine, reference_only=args.reference_only, soft_edges=chosen,
                                   constraints=not args.no_constraints)
    print(f"run {run}: " + (", ".join(written) or "no cell results written"))
    return 1 if errors else 0
