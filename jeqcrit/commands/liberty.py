import sys

from .. import cells, corners, liberty, pending, provenance
from .common import DEFAULT_CORNER, SAMPLE, lib_path


def add_parser(subparsers):
    step = subparsers.add_parser("liberty", help="write build/lib/CORNER from build/cells/CORNER")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cells", nargs="+", default=list(SAMPLE))
    step.add_argument("--pending", default="signoff/pending")
    step.add_argument("--config", default="ci")
    step.set_defaults(handler=handle)


def handle(args):
    corner = corners.get(args.corner)
    files = provenance.cell_files(corner.name, [cells.cell(c).name for c in args.cells])
    rows = pending.read(args.pending)
    written, unlisted = liberty.write(corner, files, lib_path(corner),
                                      leave_out=pending.left_out_cells(rows, args.config, corner.name),
                                      leave_out_soft=pending.left_out_soft_delay(rows, corner.name),
                                      leave_out_constraints=pending.left_out_constraints(rows, corner.name))
    for reason in unlisted:
        print(f"left out: {reason}", file=sys.stderr)
    print(f"{lib_path(corner)}: {', '.join(written)}")
    return 0
