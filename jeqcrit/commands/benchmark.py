import json
from pathlib import Path

from .. import benchmark, corners, lookup, provenance
from .common import DEFAULT_CORNER, UsageError, lib_path

SEED = 20261221


def add_parser(subparsers):
    step = subparsers.add_parser("benchmark", help="time the critical-charge lookup against bench bisection")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--lib", help="the Liberty timed; by default the one the liberty step wrote")
    step.add_argument("--bisection", help="the bisection report; by default build/checks/CORNER/critical_charge.json")
    step.add_argument("--count", type=int, default=200, help="nodes drawn on each soft-delay arc edge")
    step.add_argument("--out", help="write the report as reStructuredText here")
    step.set_defaults(handler=handle)


def handle(args):
    corner = corners.get(args.corner)
    lib = Path(args.lib) if args.lib else lib_path(corner)
    report_path = Path(args.bisection or Path("build/checks") / corner.name / "critical_charge.json")
    if not lib.is_file():
        raise UsageError(f"the Liberty {lib} does not exist")
    try:
        report = json.loads(report_path.read_text())
        points = [p for v in report["verdicts"] for p in v["points"] if "failed" not in p]
        run = report["run"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise UsageError(f"the bisection report {report_path} can't be read: {error}") from None
    if not points:
        raise UsageError(f"the bisection report {report_path} holds no bisected point")
    if str(lib) not in report.get("read", {}) or report["read"][str(lib)] != provenance.digest(lib):
        raise UsageError(f"the bisection report {report_path} did not judge {lib}")
    if args.count < 1:
        raise UsageError(f"--count {args.count} is less than 1")

    timed = benchmark.lookup_nodes(lib, args.count, SEED)
    bisected = sum(p["seconds"] for p in points) / len(points)
    runs = sum(p["runs"] for p in points) / len(points)
    ratio = bisected / timed["seconds_per_node"]
    lines = [f"lookup: {timed['edges']} edges of {timed['edges'] // 2} nodes, "
             f"{timed['seconds_per_node'] * 1e3:.3f} ms a node ({timed['seconds_per_edge'] * 1e3:.3f} ms an edge), "
             f"the Liberty read once in {timed['table_load_seconds']:.2f} s",
             f"bench bisection (run {run}): {len(points)} charges, {runs:.1f} runs and {bisected:.2f} s a charge",
             f"ratio: {ratio:,.0f}"]
    print("\n".join(lines))
    if args.out:
        Path(args.out).write_text(rst(corner.name, lib, run, args.count, timed, len(points), runs, bisected, ratio))
        print(f"report in {args.out}")
    return 0


def rst(corner, lib, run, count, timed, points, runs, bisected, ratio):
    title = "Speed of the critical-charge lookup"
    return f"""{'=' * len(title)}
{title}
{'=' * len(title)}

Written by ``jeqcrit benchmark --corner {corner} --out`` on the Liberty of
run ``{run}`` ({lib}) and the bisection report of the same run.

The lookup is timed from a node's critical soft delay to its critical
charge, both edges, with the Liberty read once beforehand. {count} nodes are
drawn on each soft-delay arc edge (seed {SEED}), each with its own
transition, load and soft delay inside the table, so no lookup reuses an
interpolated curve of another. A bench bisection finds one charge on the
soft-delay bench, from its clean and reference runs to the last step, with
the model loading of its session left out.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - lookup, seconds a node
     - {timed['seconds_per_node']:.3g} ({timed['edges'] // 2} nodes)
   * - lookup, seconds an edge
     - {timed['seconds_per_edge']:.3g}
   * - reading the Liberty once, seconds
     - {timed['table_load_seconds']:.3g}
   * - bench bisection, seconds a charge
     - {bisected:.3g} ({points} charges, {runs:.1f} runs each)
   * - ratio, bisection to lookup
     - {ratio:,.0f}

The paper reports its lookup 1.1 to 2.5 x 10^4 times faster than SPICE
(Soft Delay Error Analysis in Logic Circuits, Section V, Table II). The architecture's
goal is 10^5.
"""
