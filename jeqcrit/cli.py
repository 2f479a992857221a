from . import __version__
from .commands import (benchmark, bisection, budget, cases, characterise, clockfault, critical, gate, grids, liberty,
                       mapping, playback, reference)
from .commands.common import Parser, guarded

COMMANDS = (characterise, grids, liberty, mapping, cases, playback, bisection, reference, critical, benchmark,
            clockfault, budget, gate)


def main(argv=None):
    parser = Parser(prog="jeqcrit")
    parser.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    subparsers = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    for command in COMMANDS:
        command.add_parser(subparsers)
    args = parser.parse_args(argv)
    return guarded(lambda: args.handler(args))
