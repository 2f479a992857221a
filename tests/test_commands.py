import re

import pytest

import jeqcrit
from jeqcrit import cli
from jeqcrit.commands import (benchmark, bisection, budget, cases, characterise, clockfault, critical, gate, grids,
                              liberty, mapping, playback, reference)

NAMES = ["characterise", "grids", "liberty", "mapping", "cases", "playback", "bisection", "reference", "critical",
         "benchmark", "clockfault", "budget", "gate"]
CORNER = ["--corner", "tt_025C_1v80"]
CELLS = ["--cells", "dfxtp_1", "inv_1"]

# every documented option of each command, and what the parser makes of it
OPTIONS = {
    characterise: ([*CORNER, *CELLS, "--jobs", "3", "--run", "r1", "--no-soft-delay", "--reference-only",
                    "--refine", "--soft-edges", "dfxtp_1/CLK_Q/rise"],
                   {"corner": "tt_025C_1v80", "cells": ["dfxtp_1", "inv_1"], "jobs": 3, "run": "r1",
                    "no_soft_delay": True, "reference_only": True, "refine": True,
                    "soft_edges": ["dfxtp_1/CLK_Q/rise"]}),
    grids: ([*CORNER, *CELLS, "--run", "grids"],
            {"corner": "tt_025C_1v80", "cells": ["dfxtp_1", "inv_1"], "run": "grids"}),
    liberty: ([*CORNER, *CELLS, "--pending", "rows", "--config", "ci"],
              {"corner": "tt_025C_1v80", "cells": ["dfxtp_1", "inv_1"], "pending": "rows", "config": "ci"}),
    mapping: ([*CORNER, "--design", "tests/cases/mapping/johnson.v", "--top", "johnson", "--run", "m1"],
              {"corner": "tt_025C_1v80", "design": "tests/cases/mapping/johnson.v", "top": "johnson", "run": "m1"}),
    cases: ([*CORNER, *CELLS, "--seed", "7", "--out", "out.json", "--measure", "charge.json", "--real-load",
             "load.json", "--draw-critical", "--lib", "sample.lib", "--append", "--jobs", "2", "--run", "c1"],
            {"corner": "tt_025C_1v80", "cells": ["dfxtp_1", "inv_1"], "seed": 7, "out": "out.json",
             "measure": "charge.json", "real_load": "load.json", "draw_critical": True, "lib": "sample.lib",
             "append": True, "jobs": 2, "run": "c1"}),
    playback: ([*CORNER, "--cases", "points.json", *CELLS, "--jobs", "2", "--run", "p1"],
               {"corner": "tt_025C_1v80", "cases": "points.json", "cells": ["dfxtp_1", "inv_1"], "jobs": 2,
                "run": "p1"}),
    bisection: ([*CORNER, "--cases", "points.json", "--lib", "sample.lib", *CELLS, "--jobs", "2", "--run", "b1"],
                {"corner": "tt_025C_1v80", "cases": "points.json", "lib": "sample.lib", "cells": ["dfxtp_1", "inv_1"],
                 "jobs": 2, "run": "b1"}),
    reference: ([*CORNER, *CELLS, "--run", "h1", "--strict", "--injected", "--jobs", "2"],
                {"corner": "tt_025C_1v80", "cells": ["dfxtp_1", "inv_1"], "run": "h1", "strict": True,
                 "injected": True, "jobs": 2}),
    critical: (["--lib", "a.lib", "--verilog", "d.v", "--sdc", "d.sdc", "--top", "d", "--out", "out", "--run", "x1"],
               {"lib": "a.lib", "verilog": "d.v", "sdc": "d.sdc", "top": "d", "out": "out", "run": "x1"}),
    benchmark: ([*CORNER, "--lib", "a.lib", "--bisection", "r.json", "--count", "5", "--out", "speed.rst"],
                {"corner": "tt_025C_1v80", "lib": "a.lib", "bisection": "r.json", "count": 5, "out": "speed.rst"}),
    clockfault: (["double", *CORNER, "--cell", "dfxtp_1", "--device", "X19", "--report", "report.json",
                  "--netlists", "nets", "--jobs", "2", "--run", "f1"],
                 {"action": "double", "corner": "tt_025C_1v80", "cell": "dfxtp_1", "device": "X19",
                  "report": "report.json", "netlists": "nets", "jobs": 2, "run": "f1"}),
    budget: (["--run", "ci"], {"run": "ci"}),
    gate: ([*CORNER, *CELLS, "--pending", "rows", "--config", "ci", "--run", "ci"],
           {"corner": "tt_025C_1v80", "cells": ["dfxtp_1", "inv_1"], "pending": "rows", "config": "ci",
            "run": "ci"}),
}
# the least each command needs before an unknown option is the only mistake
REQUIRED = {grids: ["--run", "r1"], budget: ["--run", "r1"], clockfault: ["measure"], mapping: ["--design", "d.v"],
            critical: ["--lib", "a.lib", "--verilog", "d.v", "--sdc", "d.sdc", "--out", "out"]}


def name(command):
    return command.__name__.rsplit(".", 1)[1]


def test_the_commands_are_those_of_main():
    assert [name(command) for command in cli.COMMANDS] == NAMES
    assert set(OPTIONS) == set(cli.COMMANDS)


@pytest.mark.parametrize("command", cli.COMMANDS, ids=name)
def test_a_command_accepts_its_documented_options(monkeypatch, command):
    argv, wanted = OPTIONS[command]
    seen = {}
    monkeypatch.setattr(command, "handle", lambda args: seen.update(vars(args)) or 0)

    assert cli.main([name(command), *argv]) == 0
    assert seen["command"] == name(command)
    assert {key: seen[key] for key in wanted} == wanted


@pytest.mark.parametrize("command", cli.COMMANDS, ids=name)
def test_a_command_refuses_an_unknown_option_with_one_line(monkeypatch, capsys, command):
    monkeypatch.setattr(command, "handle", lambda args: pytest.fail("the command ran"))

    with pytest.raises(SystemExit) as stop:
        cli.main([name(command), *REQUIRED.get(command, []), "--nokit"])
    captured = capsys.readouterr()

    assert stop.value.code == 2 and captured.out == ""
    assert captured.err.splitlines() == ["jeqcrit: unrecognized arguments: --nokit"]


def test_help_lists_every_command_with_its_line(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--help"])
    text = capsys.readouterr().out

    assert stop.value.code == 0
    for command in NAMES:
        assert re.search(rf"^ {{4}}{command} +\S", text, re.MULTILINE), command


def test_version_is_the_package_version(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--version"])

    assert stop.value.code == 0 and capsys.readouterr().out == f"jeqcrit {jeqcrit.__version__}\n"


NAMES_ASKED = ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__inv_1"]


def test_soft_edges_are_read_as_cell_arc_and_edge():
    found = characterise.soft_edges(["dfrtp_4/RESET_B_Q/fall", "sky130_fd_sc_hd__dfrtp_4/CLK_Q/rise"], NAMES_ASKED)

    assert found == {("sky130_fd_sc_hd__dfrtp_4", "RESET_B_Q", "fall"), ("sky130_fd_sc_hd__dfrtp_4", "CLK_Q", "rise")}


@pytest.mark.parametrize("text, says", [
    ("dfrtp_4/RESET_B_Q/rise", "has no arc edge RESET_B_Q rise"),
    ("dfrtp_4/D_Q/fall", "has no arc edge D_Q fall"),
    ("dfxtp_1/CLK_Q/rise", "which --cells does not"),
    ("dfrtp_4/CLK_Q", "is not CELL/ARC/EDGE"),
    ("nokit_1/A_Y/rise", "no cell"),
])
def test_a_wrong_soft_edge_is_one_error_naming_it(text, says):
    with pytest.raises(ValueError, match=says):
        characterise.soft_edges([text], NAMES_ASKED)


def test_refine_plan_runs_the_soft_delay_of_the_chosen_edges_only(tmp_path):
    from jeqcrit import corners
    corner = corners.get("tt_025C_1v80")
    tasks = characterise.refine_plan(corner, ["sky130_fd_sc_hd__dfrtp_4"], tmp_path, tmp_path,
                                     soft_edges={("sky130_fd_sc_hd__dfrtp_4", "CLK_Q", "rise")})
    parts = sorted((job.get("arc"), job.get("edge"), job.get("part")) for _, job in tasks if job.get("arc"))

    assert parts == [("CLK_Q", "fall", "refine_timing"), ("CLK_Q", "rise", "refine_soft_delay"),
                     ("CLK_Q", "rise", "refine_timing"), ("RESET_B_Q", "fall", "refine_timing")]
