from .. import playback, pool
from .common import DEFAULT_CORNER, jobs_count, lib_path, preflight, run_name


def add_parser(subparsers):
    step = subparsers.add_parser("playback", help="fresh bench runs at the fixed points against the Liberty")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cases")
    step.add_argument("--cells", nargs="+", help="only the points of these cells")
    step.add_argument("--jobs", type=jobs_count, default=pool.cores())
    step.add_argument("--run")
    step.set_defaults(handler=handle)


def handle(args):
    corner, names = preflight(args.corner, args.cells or [], "build/extracted")
    cases = args.cases or f"tests/cases/playback_{corner.name}.json"
    report = playback.run(corner.name, lib_path(corner), cases, args.jobs, run_name(args.run),
                          cell_names=names or None)
    print_playback(report)
    return 0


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
