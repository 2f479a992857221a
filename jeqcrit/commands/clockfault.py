import json
from pathlib import Path

from .. import cells, clockfault, pool
from .common import DEFAULT_CORNER, UsageError, jobs_count, preflight, run_name


def add_parser(subparsers):
    step = subparsers.add_parser("clockfault", help="the doubled clock device: measure, choose or plant it")
    step.add_argument("action", choices=("measure", "double"))
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    step.add_argument("--device", help="the device to double, for double")
    step.add_argument("--report", default="build/signoff/ci/report.json",
                      help="signoff's report, which names the points its arcs check ran")
    step.add_argument("--netlists", default="build/extracted")
    step.add_argument("--jobs", type=jobs_count, default=pool.cores())
    step.add_argument("--run")
    step.set_defaults(handler=handle)


def handle(args):
    cell = cells.cell(args.cell)
    if args.action == "double":
        if not args.device:
            raise UsageError("double needs --device")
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
