import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from . import lookup, sta

INVERTER = Path(__file__).resolve().parent / "yosys" / "inverter.v"
STAND_IN = "sky130_fd_sc_hd__inv_1"
# ABC's read_lib refuses a library of fewer cell classes, a class being the cells of one function
ABC_CLASSES = 3
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "always", "initial", "parameter",
            "localparam", "function", "task"}
_NAME = r"(\\\S+|[A-Za-z_][\w$]*)"
_INSTANCE = re.compile(rf"^\s*{_NAME}\s+(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?{_NAME}\s*\(", re.MULTILINE)


class MappingError(ValueError):
    pass


def combinational_functions(groups):
    """The output function of each combinational cell (one with no ff, latch or
    statetable group), by cell name."""
    found = {}
    for name, body in groups.items():
        if re.search(r"\b(ff|latch|statetable)\s*\(", body):
            continue
        functions = re.findall(r'\bfunction\s*:\s*"([^"]*)"', body)
        if functions:
            found[name] = " ".join("".join(function.split()) for function in functions)
    return found


def mode(groups):
    """abc where ABC can read the Liberty's combinational cells, otherwise the
    techmap stand-in; with the reason in words."""
    functions = combinational_functions(groups)
    classes = len(set(functions.values()))
    named = ", ".join(sorted(functions)) or "none"
    if classes >= ABC_CLASSES:
        return "abc", f"abc -liberty maps the logic onto {classes} combinational cell classes ({named})"
    return "techmap", (f"techmap stand-in: $_NOT_ onto {STAND_IN}, because ABC needs {ABC_CLASSES} combinational "
                       f"cell classes and the Liberty holds {classes} ({named})")


def script(design, top, lib, chosen):
    lib = _quoted(lib)
    logic = f"abc -liberty {lib}" if chosen == "abc" else f"techmap -map {_quoted(INVERTER)}"
    # without -noexpr a cell left unmapped is written as an expression, which the netlist check would not see
    return "\n".join([f"read_verilog {_quoted(design)}", f"synth -top {top} -flatten", f"dfflibmap -liberty {lib}",
                      logic, "opt_clean", "write_verilog -noattr -noexpr mapped.v", "stat", ""])


def _quoted(path):
    return '"' + str(Path(path).resolve()) + '"'


def log_problems(text, returncode=0):
    """Yosys's warnings and errors in its log, and a run that did not end its script."""
    problems = [f"yosys: {line.strip()}" for line in text.splitlines() if line.startswith(("Warning", "ERROR"))]
    if returncode != 0 and not problems:
        problems.append(f"yosys exited with {returncode}")
    if "End of script." not in text and not problems:
        problems.append("the yosys log does not reach the end of its script")
    return problems


def netlist_cells(text):
    """The count of instances of each cell type in a structural Verilog netlist."""
    counts = Counter()
    for kind, _ in _INSTANCE.findall(_uncommented(text)):
        if kind not in KEYWORDS:
            counts[kind.lstrip("\\")] += 1
    return counts


def _uncommented(text):
    return re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.DOTALL)


def netlist_problems(text, library_cells):
    """Why a mapped netlist is not made of the Liberty's cells alone."""
    if not re.search(r"^\s*module\s", text, re.MULTILINE):
        return ["the mapped netlist holds no module"]
    counts = netlist_cells(text)
    if not counts:
        return ["the mapped netlist holds no cell"]
    problems = []
    for kind, count in sorted(counts.items()):
        instances = f"{count} instance{'s' if count > 1 else ''}"
        if kind.startswith("$"):
            problems.append(f"{kind} ({instances}) is a Yosys internal cell left unmapped")
        elif kind not in library_cells:
            problems.append(f"{kind} ({instances}) is not a cell of the Liberty")
    return problems


def check(lib, design, top, folder):
    """Maps a design onto one Liberty with Yosys and links the result in OpenSTA.
    Returns the mode, the mapped cell counts and the problems that fail the check."""
    lib, design, folder = Path(lib), Path(design), Path(folder)
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise MappingError(f"{tool} is not on PATH")
    if not design.is_file():
        raise MappingError(f"no design {design}")
    if not re.search(rf"^\s*module\s+{re.escape(top)}\b", design.read_text(errors="replace"), re.MULTILINE):
        raise MappingError(f"{design} holds no module {top}")
    if not lib.is_file():
        raise MappingError(f"no Liberty {lib}")
    groups = lookup.cell_groups(lib)
    chosen, reason = mode(groups)

    # yosys keeps its caches and ABC's files in the run folder
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "tmp").mkdir(parents=True)
    (folder / "mapping.ys").write_text(script(design, top, lib, chosen))
    # ABC reads each command through readline, which hangs on a line wider than a dumb terminal where TERM
    # is unset, and the command names ABC's folder under TMPDIR; relative to the run folder it stays short
    env = dict(os.environ, HOME=str(folder.resolve()), TMPDIR="tmp")
    done = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", "mapping.ys"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = folder / "yosys.log"
    problems = log_problems(log.read_text() if log.exists() else "", done.returncode)

    mapped = folder / "mapped.v"
    counts = {}
    if done.returncode == 0 and mapped.is_file():
        text = mapped.read_text()
        counts = dict(sorted(netlist_cells(text).items()))
        problems += netlist_problems(text, set(groups))
        problems += [f"OpenSTA: {line}" for line in sta.link_problems([lib], mapped, top)]
    elif not problems:
        problems.append("yosys wrote no mapped netlist")
    return {"mode": chosen, "reason": reason, "counts": counts, "problems": problems}
