import os
import re
import shutil
import subprocess
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent / "sta"
SCRIPT = SCRIPTS / "read_liberty.tcl"
EDGES = ("rise", "fall")
# bisection ends when it brackets the delay this closely (ns)
RESOLUTION = 1e-4
STEPS = 20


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


def _design(verilog, sdc, top, sdf=None):
    return {"verilog": Path(verilog).resolve(), "top": top, "sdc": Path(sdc).resolve(),
            "sdf": Path(sdf).resolve() if sdf is not None else ""}


def _number(text, what):
    if text in ("NONE", "INF"):
        return None
    try:
        return float(text)
    except ValueError:
        raise StaError(f"sta printed {what} {text!r}, not a number") from None


def _fields(text, tag, count):
    """The words of every line of a tag that a script prints, each line with its count of words."""
    found = [line.split()[2:] for line in text.splitlines() if line.startswith(f"JEQCRIT {tag} ")]
    for words in found:
        if len(words) != count:
            raise StaError(f"sta printed a {tag} line of {len(words)} words, not {count}: {' '.join(words)}")
    return found


def _field(text, tag, count):
    """The one line of a tag that a script prints."""
    found = _fields(text, tag, count)
    if len(found) != 1:
        raise StaError(f"sta printed {len(found)} {tag} lines, not one")
    return found[0]


def design_nodes(libs, verilog, sdc, top, sdf=None):
    """Every output pin of a design that drives a net: its setup slack on each
    edge (None where untimed), its net's total load on each edge, the arcs into
    each edge with the slew at their input, and for a clock-network node the
    clock-to-output arcs that each edge launches. With an SDF the slacks are
    those of its delays."""
    text = _run(SCRIPTS / "design_nodes.tcl", libs, **_design(verilog, sdc, top, sdf))
    nodes = {}
    for instance, cell, pin, net, kind, *values in _fields(text, "NODE", 9):
        name = f"{instance}/{pin}"
        node = {"instance": instance, "cell": cell, "pin": pin, "net": net, "kind": kind,
                "slack": {edge: _number(value, f"the slack of {name}") for edge, value in zip(EDGES, values[:2])},
                "capacitance": {edge: _number(value, f"the load of {net}") for edge, value in zip(EDGES, values[2:])},
                "arcs": {edge: [] for edge in EDGES}}
        if kind == "clock":
            node["registers"] = {edge: [] for edge in EDGES}
        nodes[instance, pin] = node
    try:
        for instance, pin, edge, start, transition in _fields(text, "ARC", 5):
            nodes[instance, pin]["arcs"][edge].append(
                {"from": start, "transition": _number(transition, f"the slew at {instance}/{start}")})
        for instance, pin, edge, register, start, end in _fields(text, "REGISTER", 6):
            nodes[instance, pin]["registers"][edge].append({"instance": register, "from": start, "to": end})
    except KeyError as error:
        raise StaError(f"sta printed an arc of {error}, which is no node or edge it printed") from None
    worst = _field(text, "WORST", 1)[0]
    return {"worst_slack": _number(worst, "the worst slack"), "nodes": list(nodes.values())}


def write_sdf(libs, verilog, sdc, top, path):
    """Writes OpenSTA's SDF of a design, its delays to 0.1 ps."""
    _run(SCRIPTS / "write_sdf.tcl", libs, **_design(verilog, sdc, top), path=Path(path).resolve())


def worst_slack(libs, verilog, sdc, top, sdf=None):
    """The worst setup slack of a design (ns), with the delays of an SDF where
    one is given, or None where nothing is timed."""
    text = _run(SCRIPTS / "worst_slack.tcl", libs, **_design(verilog, sdc, top, sdf))
    return _number(_field(text, "WORST", 1)[0], "the worst slack")


def _tcl_word(value):
    value = str(value)
    if not value or any(c in value for c in '{}\\"') or value != value.strip():
        raise StaError(f"the name {value!r} can't be passed to sta")
    return "{" + value + "}"


def bisect_delay(libs, verilog, sdc, top, sdf, arcs, upper):
    """The largest delay d (ns) that can be added to every arc of arcs, each
    {"instance", "from", "to", "edge"} with the edge of its output, while the
    setup slack of the paths through the struck edges, and through the Q of
    every latch they reach, stays at or above zero, bisected to 0.1 ps in one OpenSTA
    run on the design annotated with its clean SDF. The status is "zero" where
    the slack is already below zero and "beyond" where it holds at upper."""
    if any(arc["edge"] not in EDGES for arc in arcs):
        raise StaError(f"an arc's edge must be rise or fall: {arcs}")
    if not upper > 0:
        raise StaError(f"the upper bound of a bisection must be above zero, not {upper}")
    words = " ".join("{" + " ".join(_tcl_word(arc[key]) for key in ("instance", "from", "to", "edge")) + "}"
                     for arc in arcs)
    text = _run(SCRIPTS / "bisect_delay.tcl", libs, **_design(verilog, sdc, top, sdf), arcs=words,
                upper=repr(float(upper)), resolution=repr(RESOLUTION), steps=STEPS)
    status, delay, steps, high = _field(text, "BISECTION", 4)
    delay, steps, high = float(delay), int(steps), float(high)
    if high - delay > RESOLUTION:
        raise StaError(f"bisection up to {upper:g} ns brackets the delay to {(high - delay) * 1e3:.3g} ps after "
                       f"{steps} steps, not {RESOLUTION * 1e3:g} ps")
    return {"delay": delay, "steps": steps, "status": status}
