import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jeqcrit import cli, corners, pool
from jeqcrit.commands import characterise, common

import jobs
import project

CELL = "sky130_fd_sc_hd__inv_1"
TESTS = Path(__file__).resolve().parent

INTERRUPTED = """
import sys
sys.path[:0] = [{tests!r}]
from jeqcrit import pool
from jeqcrit.commands.common import guarded
import jobs
tasks = [(jobs.sleeper, {{"marker": f"{{sys.argv[1]}}/started_{{n}}", "label": f"sleeper {{n}}"}}) for n in range(6)]
sys.exit(guarded(lambda: pool.run(tasks, 2) and 0))
"""


def wait_for(condition, polls=1200):
    # a bound by count of polls, not by seconds
    for _ in range(polls):
        if condition():
            return True
        time.sleep(0.05)
    return False


def test_an_interrupt_ends_the_run_and_starts_no_job(tmp_path):
    script = INTERRUPTED.format(tests=str(TESTS))
    process = subprocess.Popen([sys.executable, "-c", script, str(tmp_path)], cwd=tmp_path, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    assert wait_for(lambda: len(list(tmp_path.glob("started_*"))) == 2)

    # as the terminal does on Ctrl-C: the whole process group
    os.killpg(process.pid, signal.SIGINT)
    out, err = process.communicate(timeout=120)

    assert process.returncode == 130
    assert err.splitlines() == ["jeqcrit: SIGINT after 0 of 6 jobs; 2 running were ended and 4 not started"]
    assert sorted(path.name for path in tmp_path.glob("started_*")) == ["started_0", "started_1"]
    # multiprocessing's resource tracker leaves once the parent has gone
    assert wait_for(lambda: subprocess.run(["pgrep", "-g", str(process.pid)], capture_output=True).stdout == b"")


def test_a_killed_worker_fails_its_job_with_the_signal():
    results = pool.run([(jobs.killed, {"label": "killed"}), (jobs.quick, {"value": 3, "label": "quick"})], 2,
                       say=None)

    assert results[0]["error"] == "its worker was ended by SIGKILL"
    assert results[1]["value"] == 3


def test_a_failed_job_keeps_the_cell_file_of_the_run_before(tmp_path, monkeypatch):
    project.enter(tmp_path, monkeypatch)
    path = tmp_path / "build" / "cells" / "tt_025C_1v80" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": CELL, "run": "sample", "arcs": ["good"]}))
    before = path.read_text()
    killed = {"cell": CELL, "arc": "A_Y", "edge": "rise", "label": "inv_1 A_Y rise timing"}
    monkeypatch.setattr(characterise, "plan", lambda *args: [(jobs.killed, killed)])

    written, errors = characterise.characterise("tt_025C_1v80", [CELL], 1, "broken")

    assert written == [] and errors[0]["error"] == "its worker was ended by SIGKILL"
    assert path.read_text() == before


def main(capsys, *argv):
    try:
        code = cli.main(list(argv))
    except SystemExit as stop:
        code = stop.code
    err = capsys.readouterr().err
    return code, err.splitlines()


def netlists(tmp_path, where="build/netlists", names=(CELL,)):
    folder = tmp_path / where
    folder.mkdir(parents=True)
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name} A VGND VNB VPB VPWR Y\n.ends\n")


@pytest.mark.parametrize("argv, says", [
    (["characterise", "--cells", "sky130_fd_sc_hd__nokit_1"], "jeqcrit: no cell 'sky130_fd_sc_hd__nokit_1'"),
    (["characterise", "--corner", "nokit_corner", "--cells", CELL], "jeqcrit: no corner 'nokit_corner'"),
    (["characterise", "--jobs", "0"], "jeqcrit characterise: argument --jobs: --jobs 0 is less than 1"),
    (["playback", "--jobs", "two"], "jeqcrit playback: argument --jobs: --jobs 'two' is not a whole number"),
    (["characterise", "--nokit"], "jeqcrit: unrecognized arguments: --nokit"),
    (["characterise", "--cells", CELL], "jeqcrit: no netlist of sky130_fd_sc_hd__inv_1 in build/netlists"),
    (["playback", "--cells", CELL], "jeqcrit: no netlist of sky130_fd_sc_hd__inv_1 in build/extracted"),
    (["reference", "--cells", CELL], "jeqcrit: no netlist of sky130_fd_sc_hd__inv_1 in build/extracted"),
    (["cases"], "jeqcrit: cases needs --seed and --out, or --measure"),
    (["clockfault", "double"], "jeqcrit: double needs --device"),
    (["nokit"], "jeqcrit: argument command: invalid choice: 'nokit'"),
])
def test_a_mistake_is_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys, argv, says):
    project.enter(tmp_path, monkeypatch)
    code, lines = main(capsys, *argv)

    assert code == 2 and len(lines) == 1 and lines[0].startswith(says)
    assert not (tmp_path / "build").exists()


def test_unset_pdk_root_is_one_line(tmp_path, monkeypatch, capsys):
    project.enter(tmp_path, monkeypatch)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    netlists(tmp_path)
    code, lines = main(capsys, "characterise", "--cells", CELL)

    assert code == 2 and lines == ["jeqcrit: PDK_ROOT is not set, so the kit's models can't be found"]
    assert sorted(p.name for p in (tmp_path / "build").rglob("*")) == ["netlists", f"{CELL}.spice"]


def test_models_missing_under_pdk_root_is_one_line(tmp_path, monkeypatch, capsys):
    project.enter(tmp_path, monkeypatch)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    netlists(tmp_path)
    code, lines = main(capsys, "characterise", "--cells", CELL)

    assert code == 2 and len(lines) == 1 and "sky130.lib.spice are missing; check PDK_ROOT" in lines[0]


def test_the_filter_netlist_is_checked_too(tmp_path, monkeypatch, capsys):
    project.enter(tmp_path, monkeypatch)
    netlists(tmp_path, names=("sky130_fd_sc_hd__dfxtp_1",))
    code, lines = main(capsys, "characterise", "--cells", "sky130_fd_sc_hd__dfxtp_1")

    assert code == 2 and lines == ["jeqcrit: no netlist of sky130_fd_sc_hd__inv_1 in build/netlists; "
                                   "make netlists extracts them"]


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_good_input_passes_the_checks(tmp_path, monkeypatch):
    project.enter(tmp_path, monkeypatch)
    netlists(tmp_path, names=(CELL, "sky130_fd_sc_hd__dfxtp_1"))
    corner, names = common.preflight("tt_025C_1v80", ["dfxtp_1"], "build/netlists")

    assert corner.name == "tt_025C_1v80" and names == ["sky130_fd_sc_hd__dfxtp_1"]


def test_a_bad_pending_row_is_one_line(tmp_path, monkeypatch, capsys):
    project.enter(tmp_path, monkeypatch)
    (tmp_path / "pending").write_text("this row has no key\n")
    code, lines = main(capsys, "liberty", "--cells", CELL, "--pending", "pending")

    assert code == 2 and len(lines) == 1 and lines[0].startswith("jeqcrit: pending:1: not a KEY and reason")


def test_missing_cell_results_are_one_line(tmp_path, monkeypatch, capsys):
    project.enter(tmp_path, monkeypatch)
    (tmp_path / "pending").write_text("")
    code, lines = main(capsys, "liberty", "--cells", CELL, "--pending", "pending")

    assert code == 2 and lines == [f"jeqcrit: no cell results build/cells/tt_025C_1v80/{CELL}.json; "
                                   "characterise writes them"]
    assert not (tmp_path / "build" / "lib").exists()


def test_jobs_default_to_the_cores_the_process_may_use(monkeypatch, capsys):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    seen = {}
    monkeypatch.setattr(characterise, "preflight", lambda corner, names, netlists: (corners.get(corner), names))
    monkeypatch.setattr(characterise, "characterise", lambda corner, names, jobs, run, **options: (
        seen.setdefault("jobs", jobs), ([], []))[1])

    assert cli.main(["characterise", "--corner", "tt_025C_1v80", "--cells", CELL]) == 0
    assert seen["jobs"] == 2
