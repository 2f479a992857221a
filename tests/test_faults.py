import importlib.util
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jeqcrit import bench

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def patched_copy(tmp_path, patch):
    shutil.copytree(ROOT / "jeqcrit", tmp_path / "jeqcrit")
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (tmp_path / "jeqcrit" / "bench.py").read_text()


def load(path):
    spec = importlib.util.spec_from_file_location("patched_bench", path, submodule_search_locations=[])
    module = importlib.util.module_from_spec(spec)
    module.__package__ = "jeqcrit"
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_first_that_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_polarity_patch_gives_a_rising_edge_the_source_of_a_falling_one(tmp_path):
    text = patched_copy(tmp_path, ROOT / "tests" / "faults" / "swap_pulse_polarity.patch")

    assert 'on, off = ("vdd", "gnd") if self.rising else ("gnd", "vdd")' in text
    assert 'on, off = ("gnd", "vdd") if self.rising' in (ROOT / "jeqcrit" / "bench.py").read_text()


def test_charge_patch_makes_the_amplitude_1000_times_larger(tmp_path):
    patched_copy(tmp_path, ROOT / "tests" / "faults" / "charge_times_1000.patch")
    faulted = load(tmp_path / "jeqcrit" / "bench.py")

    # 8 fC over tf - tr = 45 ps is 177.8 uA; the fault makes it 177.8 mA
    assert bench.pulse_amplitude(8e-15) == pytest.approx(177.78e-6, rel=1e-4)
    assert faulted.pulse_amplitude(8e-15) == pytest.approx(1000 * 177.78e-6, rel=1e-4)


def test_every_fault_of_the_configuration_names_a_patch_or_a_build_that_exists():
    config = tomllib.loads((ROOT / "signoff" / "ci.toml").read_text())
    makefile = (ROOT / "Makefile").read_text()

    names = [fault["name"] for fault in config["fault"]]
    assert names == ["swap_pulse_polarity", "charge_times_1000", "clock_length_doubled"]
    for fault in config["fault"]:
        if "patch" in fault:
            assert (ROOT / fault["patch"]).exists()
        for command in (fault.get("build", ""), fault.get("command", "")):
            if command.startswith("make "):
                assert f"\n{command.split()[1]}:" in makefile
