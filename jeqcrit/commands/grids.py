import json
import sys
from pathlib import Path

from .. import cells, corners, grids
from .common import DEFAULT_CORNER, SAMPLE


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


def add_parser(subparsers):
    step = subparsers.add_parser("grids", help="commit the grids of a refinement run whose playback passed")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cells", nargs="+", default=list(SAMPLE))
    step.add_argument("--run", required=True)
    step.set_defaults(handler=handle)


def handle(args):
    corner = corners.get(args.corner)
    try:
        files = commit_grids(corner, [cells.cell(c).name for c in args.cells], args.run)
    except (grids.GridError, OSError, KeyError) as error:
        print(f"grids: {error}", file=sys.stderr)
        return 1
    for file in files:
        print(file)
    return 0
