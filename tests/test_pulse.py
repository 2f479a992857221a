import json
import subprocess
import sys

import pytest

from jeqcrit import bench


def run_pulse(tmp_path, charge, at):
    deck = tmp_path / "pulse.sp"
    deck.write_text("* pulse into a capacitor\n"
                    "c1 n 0 10p\n"
                    "r1 n 0 1meg\n"
                    f"istrike n 0 exp({bench.exp_parameters(charge, at)})\n"
                    ".save @istrike[current]\n"
                    ".end\n")
    code = ("import json\n"
            "from jeqcrit.ngspice import Session\n"
            "from jeqcrit import measure\n"
            "session = Session()\n"
            "session.source('pulse.sp')\n"
            f"session.tran(1e-12, {at + bench.CHARGE_TAILS * bench.TAU_FALL!r}, max_step={bench.MAX_STEP!r})\n"
            "time = session.vector('time')\n"
            "current = session.vector('@istrike[current]')\n"
            "print(json.dumps({'charge': measure.integral(time, current), 'peak': float(current.max()),\n"
            "                  'peak_at': float(time[current.argmax()])}))\n")
    done = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_source_charge_is_the_stated_charge(tmp_path):
    charge, at = 5e-15, 100e-12
    result = run_pulse(tmp_path, charge, at)

    # hand calculation: I0 = Q / (tf - tr) = 5 fC / 45 ps = 111.1 uA
    assert bench.pulse_amplitude(charge) == pytest.approx(111.111e-6, rel=1e-4)
    assert result["charge"] == pytest.approx(charge, rel=0.01)


def test_pulse_shape_peaks_where_the_double_exponential_does(tmp_path):
    charge, at = 5e-15, 100e-12
    result = run_pulse(tmp_path, charge, at)

    # peak of I0 (exp(-t/tf) - exp(-t/tr)) at t = tr tf / (tf - tr) ln(tf / tr) = 12.79 ps,
    # where it is I0 (0.7743 - 0.0774) = 0.6969 I0
    assert bench.pulse_peak() == pytest.approx(12.79e-12, rel=1e-3)
    assert result["peak_at"] - at == pytest.approx(12.79e-12, abs=1.5e-12)
    assert result["peak"] == pytest.approx(0.6969 * bench.pulse_amplitude(charge), rel=0.01)
