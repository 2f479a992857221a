import os
import re
import shutil
import subprocess
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent / "sta"
SCRIPT = SCRIPTS / "read_liberty.tcl"


class StaError(RuntimeError):
    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


def _run(script, paths, **env):
    """Runs a Tcl script of sta/ in OpenSTA on Liberty files; any warning or error fails."""
    binary = shutil.which("sta")
    if binary is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    env = dict(os.environ, JEQCRIT_LIBS=" ".join(str(Path(p).resolve()) for p in paths),
               **{f"JEQCRIT_{name.upper()}": str(value) for name, value in env.items()})
    done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(script)], env=env,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    problems = [line for line in text.splitlines()
                if line.startswith(("Warning", "Error", "JEQCRIT ERROR")) or " warning " in line.lower()]
    if done.returncode != 0 or problems or "JEQCRIT DONE" not in text:
        lines = problems or text.splitlines()[-20:] or [f"sta ended with exit {done.returncode} and printed nothing"]
        first = (lines[0] if problems else lines[-1]).removeprefix("JEQCRIT ERROR ")
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise StaError(f"OpenSTA {script.stem}: {first}{more}", lines)
    return text


def read_liberty(paths):
    """Reads Liberty files in OpenSTA and names each library with its count of cells."""
    text = _run(SCRIPT, paths)
    return [line.split()[2:] for line in text.splitlines() if line.startswith("JEQCRIT LIBRARY")]


def net_capacitance(paths, verilog, top, net):
    """OpenSTA's total capacitance of a net (pF): the least and the greatest
    over the two edges, or the one value where they agree."""
    text = _run(SCRIPTS / "net_load.tcl", paths, verilog=Path(verilog).resolve(), top=top, net=net)
    match = re.search(r"^\s*Total capacitance:\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise StaError(f"sta printed no total capacitance for net {net}")
    try:
        return [float(value) for value in match.group(1).split("-")]
    except ValueError:
        raise StaError(f"sta's total capacitance of net {net} is not a number: {match.group(1)}") from None


def link_problems(paths, verilog, top):
    """Each warning or error line of OpenSTA as it reads Liberty files and links
    a netlist against them, or the one line that says why it could not."""
    try:
        _run(SCRIPTS / "link_design.tcl", paths, verilog=Path(verilog).resolve(), top=top)
    except StaError as error:
        return error.lines or [str(error)]
    return []
