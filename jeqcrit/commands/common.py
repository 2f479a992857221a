import argparse
import signal
import sys
import time
from pathlib import Path

from .. import (bisection, cells, corners, critical, grids, liberty, lookup, mapping, pending, pool, reference, sdf,
               sta)

SAMPLE = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2",
          "sky130_fd_sc_hd__inv_1")
DEFAULT_CORNER = "tt_025C_1v80"


class UsageError(ValueError):
    pass


# a user's mistake is one line naming it, never a traceback
USER_ERRORS = (UsageError, cells.CellError, corners.CornerError, grids.GridError, pending.PendingError,
               lookup.LibertyError, liberty.LibertyWriteError, mapping.MappingError, reference.ReferenceError,
               bisection.PointsError, critical.CriticalError, sdf.SdfError, sta.StaError)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def run_name(given):
    return given or time.strftime("run-%Y%m%d-%H%M%S")


def jobs_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--jobs {text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"--jobs {count} is less than 1")
    return count


def preflight(corner_name, cell_names, netlists):
    """The corner, the cells and the kit's models and netlists they need,
    checked before anything is simulated or written."""
    corner = corners.get(corner_name)
    names = [cells.cell(name).name for name in cell_names]
    if not corner.models.is_file():
        raise UsageError(f"the kit's models {corner.models} are missing; check PDK_ROOT")
    missing = [name for name in sorted(set(names) | {cells.FILTER})
               if not (Path(netlists) / f"{name}.spice").is_file()]
    if missing:
        raise UsageError(f"no netlist of {', '.join(missing)} in {netlists}; make netlists extracts them")
    return corner, names


def guarded(command):
    """Runs a command; an interrupt or a user's mistake ends it with one line."""
    # a shell that starts a job in the background may leave SIGINT ignored
    signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        return command()
    except pool.Interrupted as error:
        print(f"jeqcrit: {error}", file=sys.stderr)
        return 128 + error.signal
    except KeyboardInterrupt:
        print("jeqcrit: interrupted", file=sys.stderr)
        return 128 + signal.SIGINT
    except USER_ERRORS as error:
        print(f"jeqcrit: {error}", file=sys.stderr)
        return 2


def lib_path(corner):
    return Path("build/lib") / corner.name / f"jeqcrit_sky130_fd_sc_hd__{corner.name}.lib"
