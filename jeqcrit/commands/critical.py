import csv
import json
import shutil
import time
from pathlib import Path

from .. import critical, lookup, sdf, sta
from .common import UsageError, run_name


def add_parser(subparsers):
    step = subparsers.add_parser("critical", help="critical soft delay and charge of every node of a design, "
                                                  "with the stretched SDF")
    step.add_argument("--lib", required=True, help="a Liberty file written by jeqcrit, with soft-delay tables")
    step.add_argument("--verilog", required=True, help="the design, a netlist of the library's cells")
    step.add_argument("--sdc", required=True, help="the design's constraints")
    step.add_argument("--top", help="its top module; by default the Verilog file's name without .v")
    step.add_argument("--out", required=True, help="folder of the report and the SDF files")
    step.add_argument("--run")
    step.set_defaults(handler=handle)


def handle(args):
    lib, verilog, constraints = Path(args.lib), Path(args.verilog), Path(args.sdc)
    for what, path in (("Liberty", lib), ("Verilog", verilog), ("SDC", constraints)):
        if not path.is_file():
            raise UsageError(f"the {what} file {path} does not exist")
    run = run_name(args.run)
    top = args.top or verilog.stem
    out = Path(args.out)
    design = f"{verilog.stem}" + ("" if constraints.stem == verilog.stem else f" ({constraints.name})")
    found = analyse(lib, verilog, constraints, top, out.with_name(out.name + ".part"), run, design)

    # a failed run leaves the report that was there
    if out.exists():
        shutil.rmtree(out)
    found["part"].rename(out)
    print(f"critical charge of {design} on {lib}, run {run}")
    print(found["text"])
    print(f"{found['nodes']} nodes in {found['seconds']:.2f} s ({found['seconds'] / found['nodes']:.3f} s a node); "
          f"report in {out}")
    return 0


def analyse(lib, verilog, constraints, top, part, run, design):
    began = time.perf_counter()
    if part.exists():
        shutil.rmtree(part)
    (part / "sdf").mkdir(parents=True)
    tables = lookup.soft_delay_tables(lib)
    libs = [lib]
    # slacks are read with the clean SDF, on the timing that bisection and the stretched files start from
    clean = part / f"{top}.sdf"
    sta.write_sdf(libs, verilog, constraints, top, clean)
    nodes = sta.design_nodes(libs, verilog, constraints, top, sdf=clean)
    if not nodes["nodes"]:
        raise UsageError(f"{verilog} has no cell output that drives a net")

    def bisect(node, edge, upper):
        return sta.bisect_delay(libs, verilog, constraints, top, clean, critical.node_arcs(node, edge), upper)
    rows = critical.analyse(nodes["nodes"], tables, bisect)

    # stretched SDF of each edge with a positive critical soft delay
    text = clean.read_text()
    for node, row in zip(nodes["nodes"], rows):
        for edge in critical.EDGES:
            found = row["edges"][edge]
            if (found["soft_delay"] or 0.0) <= 0:
                continue
            additions = {}
            for arc in critical.node_arcs(node, edge):
                additions.setdefault((arc["instance"], arc["from"], arc["to"]), {})[arc["edge"]] = found["soft_delay"]
            path = part / "sdf" / f"{node['instance']}_{node['pin']}_{edge}.sdf"
            path.write_text(sdf.stretch(text, additions))
            found["sdf"] = str(Path("sdf") / path.name)
            found["stretched_slack"] = sta.worst_slack(libs, verilog, constraints, top, path)
    seconds = time.perf_counter() - began

    table = critical.text_table(rows)
    head = f"# critical charge of {design} on {lib}, run {run}, written by jeqcrit critical\n"
    (part / "critical.txt").write_text(head + table + "\n")
    with open(part / "critical.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=critical.COLUMNS)
        writer.writeheader()
        writer.writerows(critical.csv_rows(run, design, rows))
    (part / "critical.json").write_text(json.dumps(
        {"run": run, "design": design, "lib": str(lib), "verilog": str(verilog), "sdc": str(constraints),
         "top": top, "worst_slack": nodes["worst_slack"], "nodes": len(rows), "seconds": seconds, "rows": rows},
        indent=1))
    return {"part": part, "text": table, "nodes": len(rows), "seconds": seconds}
