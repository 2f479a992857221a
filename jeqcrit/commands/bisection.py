from pathlib import Path

from .. import bisection, corners, pool
from .common import DEFAULT_CORNER, jobs_count, lib_path, preflight, run_name


def add_parser(subparsers):
    step = subparsers.add_parser("bisection", help="critical charge from the Liberty against ngspice bisection")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cases")
    step.add_argument("--lib", help="the Liberty judged; by default the one the liberty step wrote")
    step.add_argument("--cells", nargs="+", help="only the points of these cells")
    step.add_argument("--jobs", type=jobs_count, default=pool.cores())
    step.add_argument("--run")
    step.set_defaults(handler=handle)


def handle(args):
    corner = corners.get(args.corner)
    cases = args.cases or f"tests/cases/critical_charge_{corner.name}.json"
    bisection.read_points(cases, corner.name)
    corner, names = preflight(args.corner, args.cells or [], "build/extracted")
    lib = Path(args.lib) if args.lib else lib_path(corner)
    report = bisection.run(corner.name, lib, cases, args.jobs, run_name(args.run), cell_names=names or None)
    print_report(report)
    return 0


def _at(point):
    return f"at {point['transition']:g} ns, {point['load'] * 1e3:.3g} fF, {point['soft_delay'] * 1e3:.4g} ps"


def _error(point):
    return (f"{point['error_pct']:+.2f}% ({point['table']:.4g} fC for {point['bisected']:.4g} fC) {_at(point)} "
            f"({point.get('name') or point['where']})")


def print_report(report):
    print(f"critical charge {report['corner']} run {report['run']}: lookup against bisection, bound "
          f"{report['bound_pct']:g}% of the bisected charge")
    points, runs, seconds = 0, 0, 0.0
    for verdict in report["verdicts"]:
        worst = verdict.get("worst")
        figure = f"worst {_error(worst)}" if worst else "no point compared"
        print(f"  {verdict['status']:6} {verdict['cell']} {verdict['related']} to {verdict['pin']} "
              f"{verdict['edge']}: {figure}; {len(verdict['points'])} points, {verdict['runs']} runs")
        for point in verdict["points"]:
            if "failed" in point:
                print(f"    failed {_at(point)}: {point['failed']}")
            elif "error_pct" in point and abs(point["error_pct"]) > report["bound_pct"]:
                print(f"    miss {_error(point)}")
        points += len(verdict["points"])
        runs += verdict["runs"]
        seconds += sum(p["seconds"] for p in verdict["points"])
    for crash in report["crashed"]:
        print(f"  crashed {crash['error']}")
    if points:
        print(f"  {runs} bench runs, {runs / points:.1f} runs and {seconds / points:.2f} s a bisection; "
              f"{report['wall_seconds']:.0f} s on {report['jobs']} jobs")
