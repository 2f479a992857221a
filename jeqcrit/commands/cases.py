import json
import sys
from pathlib import Path

from .. import cells, corners, fanout, playback, pool
from .common import DEFAULT_CORNER, SAMPLE, UsageError, jobs_count, preflight, run_name


def add_parser(subparsers):
    step = subparsers.add_parser("cases", help="draw the fixed playback points once")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cells", nargs="+", default=list(SAMPLE))
    step.add_argument("--seed", type=int)
    step.add_argument("--out")
    step.add_argument("--measure", help="run the bench at the points of this charge-lookup cases file")
    step.add_argument("--real-load", help="run the bench with the filter on the struck node at this file's cases")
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
