import json
import re
import sys
from pathlib import Path

from .. import bisection, cells, corners, fanout, playback, pool
from .common import DEFAULT_CORNER, SAMPLE, UsageError, jobs_count, preflight, run_name


def add_parser(subparsers):
    step = subparsers.add_parser("cases", help="draw the fixed playback points once")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cells", nargs="+", default=list(SAMPLE))
    step.add_argument("--seed", type=int)
    step.add_argument("--out")
    step.add_argument("--measure", help="run the bench at the points of this charge-lookup cases file")
    step.add_argument("--real-load", help="run the bench with the filter on the struck node at this file's cases")
    step.add_argument("--draw-critical", action="store_true",
                      help="draw the critical-charge points on the soft-delay tables of --lib")
    step.add_argument("--lib", help="the Liberty the critical-charge points are drawn on; by default the committed one")
    step.add_argument("--append", action="store_true",
                      help="keep the points of other cells in --out and draw only those of --cells")
    step.add_argument("--jobs", type=jobs_count, default=pool.cores())
    step.add_argument("--run")
    step.set_defaults(handler=handle)


def handle(args):
    if args.real_load or args.measure:
        preflight(args.corner, [], "build/extracted")
    if args.real_load:
        return real_load(args)
    if args.measure:
        return measure(args)
    if args.draw_critical:
        return draw_critical(args)
    return draw(args)


def real_load(args):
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


def measure(args):
    data = playback.measure_cases(args.corner, args.measure, args.jobs, run_name(args.run))
    for point in data["points"]:
        print(f"{point['name']}: {point['soft_delay_run'] * 1e3:.2f} ps")
    return 0


def draw(args):
    if args.seed is None or args.out is None:
        raise UsageError("cases needs --seed and --out, or --measure")
    corner = corners.get(args.corner)
    names = [cells.cell(c).name for c in args.cells]
    points = playback.draw(corner, names, args.seed)
    command = f"python3 -m jeqcrit cases --seed {args.seed} --corner {corner.name} --cells {' '.join(names)}"
    data = {"generated_by": [command], "seeds": [args.seed], "corner": corner.name, "points": points}
    if args.append:
        kept = json.loads(Path(args.out).read_text())
        if kept.get("corner") != corner.name:
            raise UsageError(f"{args.out} holds points for {kept.get('corner')}, not {corner.name}")
        before = kept["generated_by"] if isinstance(kept["generated_by"], list) else [kept["generated_by"]]
        seeds = kept.get("seeds") or [kept["seed"]]
        data = {"generated_by": before + [command + " --append"], "seeds": seeds + [args.seed],
                "corner": corner.name,
                "points": [p for p in kept["points"] if p["cell"] not in names] + points}
    Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"{args.out}: {len(data['points'])} points")
    return 0


def draw_critical(args):
    if args.seed is None or args.out is None:
        raise UsageError("cases --draw-critical needs --seed and --out")
    corner = corners.get(args.corner)
    names = [cells.cell(c).name for c in args.cells]
    lib = args.lib or f"lib/jeqcrit_sky130_fd_sc_hd__{corner.name}.lib"
    charge_cases = f"tests/cases/charge_lookup_{corner.name}.json"
    points = [p for p in bisection.draw(lib, names, args.seed, charge_cases) if p["cell"] in names]
    command = (f"python3 -m jeqcrit cases --draw-critical --seed {args.seed} --corner {corner.name} "
               f"--cells {' '.join(names)} --lib {lib} --out {args.out}")
    data = {"generated_by": [command], "seeds": [args.seed], "corner": corner.name, "libs": [made_by(lib)],
            "notes": CRITICAL_NOTES.format(cases=charge_cases), "points": points}
    if args.append:
        kept = bisection.read_points(args.out, corner.name)
        data = {**data, "generated_by": kept["generated_by"] + [command + " --append"],
                "seeds": kept["seeds"] + [args.seed], "libs": kept["libs"] + [made_by(lib)],
                "points": [p for p in kept["points"] if p["cell"] not in names] + points}
    Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"{args.out}: {len(data['points'])} points")
    return 0


def made_by(lib):
    """A Liberty's path with the run its header names."""
    try:
        head = Path(lib).read_text()[:2000]
    except OSError as error:
        raise UsageError(f"the Liberty {lib} can't be read: {error}") from None
    match = re.search(r"/\* generated by (.*?)(; do not edit)? \*/", head)
    return f"{lib}: {match.group(1)}" if match else str(lib)


CRITICAL_NOTES = (
    "Each point is a transition (ns), a load (pF, the capacitor added beside the filter's input) and a target "
    "soft delay (ns), drawn on the soft-delay tables of the Liberty in lib; charge is the charge (fC) the target "
    "was drawn from, between two charge lines of the table, and part says whether the target lies on the steep "
    "part of the curve or on the flat part past the clamp. The points named by a case are the cases of {cases}, "
    "with their run value as target and their own charge. No threshold_charge table is written yet, so the "
    "points on each side of a threshold charge come with those tables.")
