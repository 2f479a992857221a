import json
import subprocess
from pathlib import Path

import pytest

from jeqcrit import constraint_reference
from jeqcrit.reference import ReferenceError

DECKS = Path(__file__).resolve().parent / "cases" / "reference_constraints"
ROOT = Path(__file__).resolve().parents[1]
LINE = ("* jeqcrit: cell=sky130_fd_sc_hd__dfxtp_1 pin=D related=CLK timing_type=setup_rising "
        "table=rise_constraint related_transition=0.5 constrained_transition=0.5 load=0.0005 "
        "corner=tt_025C_1v80\n")


def test_one_deck_for_each_kind_of_check():
    points = [constraint_reference.point(deck.read_text()) for deck in sorted(DECKS.glob("*.sp"))]

    assert sorted((p["cell"], p["pin"], p["timing_type"], p["table"]) for p in points) == [
        ("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "recovery_rising", "rise_constraint"),
        ("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "removal_rising", "rise_constraint"),
        ("sky130_fd_sc_hd__dfxtp_1", "CLK", "min_pulse_width", "rise_constraint"),
        ("sky130_fd_sc_hd__dfxtp_1", "D", "hold_rising", "rise_constraint"),
        ("sky130_fd_sc_hd__dfxtp_1", "D", "setup_rising", "rise_constraint"),
        ("sky130_fd_sc_hd__dlclkp_2", "GATE", "setup_rising", "rise_constraint")]
    # the pulse width at 0.01 ns, where the narrowest pulse is not the ramp itself
    assert all(p["corner"] == "tt_025C_1v80" and p["load"] == 0.0005 for p in points)
    assert all(p["related_transition"] == (0.01 if p["timing_type"] == "min_pulse_width" else 0.5) for p in points)
    assert all(p["constrained_transition"] == (None if p["timing_type"] == "min_pulse_width" else 0.5)
               for p in points)


def test_point_line_is_read():
    where = constraint_reference.point("* title\n" + LINE)

    assert where == {"cell": "sky130_fd_sc_hd__dfxtp_1", "pin": "D", "related": "CLK",
                     "timing_type": "setup_rising", "table": "rise_constraint", "related_transition": 0.5,
                     "constrained_transition": 0.5, "load": 0.0005, "corner": "tt_025C_1v80"}


@pytest.mark.parametrize("text", [
    "* no point here\n",
    LINE.replace("load=0.0005", "load=small"),
    LINE.replace(" constrained_transition=0.5", ""),
    LINE.replace("setup_rising", "setup"),
    LINE.replace("rise_constraint", "cell_rise"),
    LINE.replace("pin=D", "D"),
])
def test_garbled_or_missing_point_line_fails(text):
    with pytest.raises(ReferenceError):
        constraint_reference.point(text)


def test_constraint_line_is_read_and_its_absence_fails():
    assert constraint_reference.constraint("offset_ps = 500 pass = 1\nconstraint_ps = 98.6328\n") == 98.6328
    with pytest.raises(ReferenceError, match="Q is not low"):
        constraint_reference.constraint("error: Q is not low before the test edge\n")
    with pytest.raises(ReferenceError, match="not a number"):
        constraint_reference.constraint("constraint_ps = nan-ish\n")


def small_deck(tmp_path, control):
    deck = tmp_path / "small.sp"
    deck.write_text("* a deck of one resistor\n" + LINE + "v1 a 0 1.8\nr1 a 0 1k\n.control\nop\n"
                    + control + ".endc\n.end\n")
    return deck


def test_deck_printing_no_constraint_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = small_deck(tmp_path, 'echo "relaxed_delay_ps = 411.1"\n')

    with pytest.raises(ReferenceError, match="printed no constraint_ps"):
        constraint_reference.run_deck(deck, tmp_path / "run", tmp_path)


def test_deck_stopping_on_its_own_check_fails_with_its_reason(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = small_deck(tmp_path, 'echo "error: the relaxed setup fails"\nquit 1\n')

    with pytest.raises(ReferenceError, match="exited with 1 .*the relaxed setup fails"):
        constraint_reference.run_deck(deck, tmp_path / "run", tmp_path)


def test_compare_just_inside_and_past_the_bound():
    assert constraint_reference.compare(98.6, 108.5)["status"] == "pass"
    assert constraint_reference.compare(98.6, 88.7)["status"] == "pass"
    assert constraint_reference.compare(98.6, 108.7)["status"] == "miss"
    assert constraint_reference.compare(-64.1, -74.2)["status"] == "miss"


def test_swapped_edge_or_sense_misses():
    assert constraint_reference.compare(98.6, 224.6)["status"] == "miss"
    assert constraint_reference.compare(-64.1, 64.1)["status"] == "miss"
    assert constraint_reference.compare(98.6, 64.1)["status"] == "miss"


def test_clock_gate_deck_finds_its_setup(tmp_path):
    # the netlist is extracted here, because the tests run before make netlists
    extracted = tmp_path / "extracted"
    done = subprocess.run(["signoff", "extract", str(ROOT / "signoff" / "ci.toml"), "sky130_fd_sc_hd__dlclkp_2",
                           "--to", str(extracted)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    deck = DECKS / "sky130_fd_sc_hd__dlclkp_2_GATE_setup_rising_rise.sp"
    where, found = constraint_reference.run_deck(deck, tmp_path / "run", extracted)

    assert where["timing_type"] == "setup_rising"
    assert constraint_reference.compare(123.0, found)["status"] == "pass"


def constraint_results(tmp_path, values):
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    entry = {"pin": "D", "related": "CLK", "timing_type": "setup_rising",
             "rise": {"status": "ok", "index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5], "values": values},
             "fall": {"status": "failed", "reason": "no bracket"}}
    (folder / "sky130_fd_sc_hd__dfxtp_1.json").write_text(json.dumps({"constraints": [entry]}))
    return {"cell": "sky130_fd_sc_hd__dfxtp_1", "pin": "D", "related": "CLK", "timing_type": "setup_rising",
            "table": "rise_constraint", "related_transition": 0.5, "constrained_transition": 1.5,
            "corner": "tt_025C_1v80"}


def test_characterised_constraint_is_read_at_the_decks_row_and_column(tmp_path):
    where = constraint_results(tmp_path, [[1, 2, 3], [4, 5, 6], [7, 8, 9]])

    # related transition is the row, the constrained one the column
    assert constraint_reference.characterised(tmp_path, where) == pytest.approx(6000.0)


def test_characterised_constraint_off_the_index_or_failed_fails(tmp_path):
    where = constraint_results(tmp_path, [[1, 2, 3], [4, 5, 6], [7, 8, 9]])
    with pytest.raises(ReferenceError, match="no constrained transition 1.2"):
        constraint_reference.characterised(tmp_path, {**where, "constrained_transition": 1.2})
    with pytest.raises(ReferenceError, match="failed: no bracket"):
        constraint_reference.characterised(tmp_path, {**where, "table": "fall_constraint"})
    with pytest.raises(ReferenceError, match="has no sky130_fd_sc_hd__dfxtp_1 hold_rising"):
        constraint_reference.characterised(tmp_path, {**where, "timing_type": "hold_rising"})
