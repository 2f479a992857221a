import json
import math
import subprocess
import sys
import textwrap

import pytest

DECK = """\
* rc
v1 in 0 pulse(0 1 10p 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 1p
.end
"""
PRELUDE = """\
import json
import numpy as np
from jeqcrit.ngspice import NgspiceError, RunFailed, Session, Watch
"""


def run(tmp_path, body):
    """Runs body in a fresh process beside the rc deck and returns what it printed as json."""
    (tmp_path / "rc.cir").write_text(DECK)
    result = subprocess.run([sys.executable, "-c", PRELUDE + textwrap.dedent(body)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1])


def rc_rise(time, rc):
    # the input ramp runs from 10 ps to 20 ps, so the step is taken at its middle
    return 1 - math.exp(-(time - 15e-12) / rc)


def test_transient_rises(tmp_path):
    result = run(tmp_path, """
        session = Session()
        session.source("rc.cir")
        reason = session.tran(1e-12, 2e-9, max_step=1e-12)
        time, out = session.vector("time"), session.vector("out")
        print(json.dumps({"reason": reason, "at": float(np.interp(1e-9, time, out)),
                          "peak": float(out.max())}))
    """)

    assert result["reason"] == "complete"
    assert result["at"] == pytest.approx(rc_rise(1e-9, 1e-9), rel=0.01)
    assert 0.6 < result["peak"] < 1.0


def test_second_source_refused(tmp_path):
    result = run(tmp_path, """
        session = Session()
        session.source("rc.cir")
        try:
            session.source("rc.cir")
            text = None
        except NgspiceError as error:
            text = str(error)
        print(json.dumps({"text": text}))
    """)

    assert result["text"] is not None
    assert "a new circuit needs a new session" in result["text"]


def test_step_limit_then_recovery(tmp_path):
    result = run(tmp_path, """
        session = Session(step_limit=50)
        session.source("rc.cir")
        try:
            session.tran(1e-12, 2e-9, max_step=1e-12)
            reason = None
        except RunFailed as error:
            reason = error.reason

        session.step_limit = 100000
        again = session.tran(1e-12, 2e-9, max_step=1e-12)
        print(json.dumps({"reason": reason, "again": again,
                          "last": float(session.vector("time")[-1])}))
    """)

    assert result["reason"] is not None
    assert "step limit" in result["reason"]
    assert result["again"] == "complete"
    assert result["last"] == pytest.approx(2e-9)


def test_watch_stops_early(tmp_path):
    result = run(tmp_path, """
        session = Session()
        session.source("rc.cir")
        watch = Watch(["out"], lambda time, values: values[0] > 0.5)
        reason = session.tran(1e-12, 2e-9, max_step=1e-12, watch=watch)
        print(json.dumps({"reason": reason, "last": float(session.vector("time")[-1])}))
    """)

    # out passes 0.5 near 0.71 ns
    assert result["reason"] == "settled"
    assert result["last"] < 1e-9


def test_alter_resistor(tmp_path):
    result = run(tmp_path, """
        session = Session()
        session.source("rc.cir")
        rises = []
        for resistance in ("1k", "2k"):
            session.command(f"alter r1 {resistance}")
            session.tran(1e-12, 2e-9, max_step=1e-12)
            time, out = session.vector("time"), session.vector("out")
            rises.append(float(np.interp(0.5e-9, time, out)))
        print(json.dumps({"rises": rises}))
    """)

    fast, slow = result["rises"]
    assert slow < fast
    assert slow == pytest.approx(rc_rise(0.5e-9, 2e-9), rel=0.01)


def test_spiceinit_refused(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    result = run(tmp_path, """
        try:
            Session()
            text = None
        except NgspiceError as error:
            text = str(error)
        print(json.dumps({"text": text}))
    """)

    assert result["text"] is not None
    assert ".spiceinit" in result["text"]


def test_breakpoints_are_landed_on(tmp_path):
    result = run(tmp_path, """
        session = Session()
        session.source("rc.cir")
        marks = [0.5003e-9, 0.7771e-9]
        session.tran(1e-12, 1e-9, max_step=20e-12, breakpoints=marks)
        time = session.vector("time")
        print(json.dumps({"gaps": [float(np.min(np.abs(time - mark))) for mark in marks]}))
    """)

    assert max(result["gaps"]) < 1e-16


def test_a_session_keeps_only_the_plot_of_its_last_run(tmp_path):
    result = run(tmp_path, """
        import ctypes
        session = Session()
        session.source("rc.cir")
        for _ in range(5):
            session.tran(1e-12, 0.2e-9, max_step=1e-12)
        last = float(session.vector("out")[-1])
        session._lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        plots = session._lib.ngSpice_AllPlots()
        names = []
        while plots[len(names)]:
            names.append(plots[len(names)].decode())
        print(json.dumps({"plots": names, "last": last}))
    """)

    assert len([name for name in result["plots"] if name.startswith("tran")]) == 1
    assert result["last"] > 0.1
