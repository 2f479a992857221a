import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import jeqcrit

CHECKOUT = Path(__file__).resolve().parent.parent
NAMES = ["characterise", "grids", "liberty", "mapping", "cases", "playback", "reference", "clockfault", "budget",
         "gate"]
# nothing of the checkout may reach the installed command by path
ENVIRONMENT = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """A venv with the package installed by pip, and a working folder outside the checkout."""
    folder = tmp_path_factory.mktemp("install")
    # built from a copy, so that setuptools writes nothing into the checkout
    source = folder / "source"
    source.mkdir()
    for name in ("pyproject.toml", "setup.cfg"):
        shutil.copy(CHECKOUT / name, source)
    shutil.copytree(CHECKOUT / "jeqcrit", source / "jeqcrit", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run([sys.executable, "-m", "venv", str(folder / "venv")], check=True)
    done = subprocess.run([str(folder / "venv" / "bin" / "python"), "-m", "pip", "install", "-q", str(source)],
                          cwd=folder, env=ENVIRONMENT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / "work").mkdir()
    return folder


def run(installed, *argv):
    return subprocess.run([str(installed / "venv" / "bin" / argv[0]), *argv[1:]], cwd=installed / "work",
                          env=ENVIRONMENT, capture_output=True, text=True)


def test_help_lists_every_command_with_its_line(installed):
    done = run(installed, "jeqcrit", "--help")

    assert done.returncode == 0, done.stderr
    for name in NAMES:
        assert re.search(rf"^ {{4}}{name} +\S", done.stdout, re.MULTILINE), name


def test_an_unknown_command_is_one_line(installed):
    done = run(installed, "jeqcrit", "nokit")

    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert done.stderr.startswith("jeqcrit: argument command: invalid choice: 'nokit'")


def test_version_is_that_of_the_package(installed):
    done = run(installed, "jeqcrit", "--version")
    metadata = run(installed, "python", "-c", "import importlib.metadata as m; print(m.version('jeqcrit'))")

    assert done.returncode == 0 and done.stdout == f"jeqcrit {jeqcrit.__version__}\n"
    assert metadata.stdout == f"{jeqcrit.__version__}\n"


def test_the_decks_scripts_and_techmap_are_installed_with_the_package(installed):
    done = run(installed, "python", "-c", "from jeqcrit import bench, mapping, sta\n"
               "print(bench.DECKS.parent)\n"
               "print(' '.join(sorted(p.name for p in [*bench.DECKS.glob('*.sp'), *sta.SCRIPTS.glob('*.tcl'),\n"
               "                                       *mapping.INVERTER.parent.glob('*.v')])))")
    package, files = done.stdout.splitlines()

    assert done.returncode == 0, done.stderr
    assert "site-packages" in package and not package.startswith(str(CHECKOUT))
    wanted = sorted(p.name for p in [*(CHECKOUT / "jeqcrit" / "decks").glob("*.sp"),
                                     *(CHECKOUT / "jeqcrit" / "sta").glob("*.tcl"),
                                     *(CHECKOUT / "jeqcrit" / "yosys").glob("*.v")])
    assert files.split() == wanted


def test_the_project_files_are_read_from_the_working_directory(installed):
    done = run(installed, "jeqcrit", "gate")

    assert done.returncode == 2
    assert done.stderr.splitlines() == [
        "jeqcrit: corner file signoff/jeqcrit.limits.toml can't be read: "
        "[Errno 2] No such file or directory: 'signoff/jeqcrit.limits.toml'"]
