import json
from pathlib import Path

import pytest

from jeqcrit import cells, reference

DECKS = Path(__file__).resolve().parent / "cases" / "reference"


def test_every_arc_edge_of_every_cell_has_one_deck_naming_its_point():
    decks = sorted(DECKS.glob("*.sp"))
    points = [reference.point(deck.read_text()) for deck in decks]
    wanted = {(cell, arc.name, edge) for cell in cells.CELLS for arc in cells.cell(cell).arcs
              for edge in arc.edges}

    assert sorted((p["cell"], p["arc"], p["edge"]) for p in points) == sorted(wanted)
    assert all(p["charge"] == 8 and p["corner"] == "tt_025C_1v80" for p in points)


def test_pulse_amplitude_in_the_decks_is_the_stated_charge():
    for deck in DECKS.glob("*.sp"):
        text = deck.read_text()
        amplitude = float(text.split("@istrike[exp] = [ 0 ")[1].split()[0])
        assert amplitude * 45e-12 == pytest.approx(8e-15, rel=1e-5)


def test_garbled_point_line_fails():
    with pytest.raises(reference.ReferenceError):
        reference.point("* jeqcrit: cell=x arc=A_Y edge=rise transition=fast\n")
    with pytest.raises(reference.ReferenceError):
        reference.point("* no point here\n")


def test_missing_or_garbled_figure_fails():
    assert reference.figures("window_ps = 72.4\nsoft_delay_ps = 45.1\n") == {
        "window_ps": 72.4, "soft_delay_ps": 45.1}
    with pytest.raises(reference.ReferenceError):
        reference.figures("window_ps = 72.4\n")
    with pytest.raises(reference.ReferenceError):
        reference.figures("window_ps = 72.4\nsoft_delay_ps = nan-ish\n")


def test_compare_just_inside_and_past_the_bound():
    inside = reference.compare({"soft_delay_ps": 100.0}, {"soft_delay_ps": 104.9})
    past = reference.compare({"soft_delay_ps": 100.0}, {"soft_delay_ps": 105.1})
    small = reference.compare({"soft_delay_ps": 10.0}, {"soft_delay_ps": 11.9})

    assert inside[0]["status"] == "pass"
    assert past[0]["status"] == "miss"
    assert small[0]["status"] == "pass"


def test_swapped_sign_misses():
    rows = reference.compare({"soft_delay_ps": 45.0}, {"soft_delay_ps": -12.0})

    assert rows[0]["status"] == "miss"


def write_cell(tmp_path, strike, clean, timing=()):
    # the window is read from the soft-delay bench's clean runs, never from the timing bench's
    path = tmp_path / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"arcs": [{"name": "CLK_Q", "rise": {"raw": {
        "strike": strike, "filter_clean": clean, "clean": list(timing)}}}]}))


WHERE = {"cell": "sky130_fd_sc_hd__dfxtp_1", "arc": "CLK_Q", "edge": "rise", "transition": 0.1224745,
         "load": 0.00343455, "charge": 8.0, "corner": "tt_025C_1v80"}


def test_raw_point_is_found(tmp_path):
    write_cell(tmp_path, [{"transition": 0.1224745, "load": 0.00343455, "charge": 8.0, "soft_delay": 0.045}],
               [{"transition": 0.1224745, "load": 0.00343455, "window": 0.072}])

    assert reference.characterised(tmp_path, WHERE) == pytest.approx(
        {"soft_delay_ps": 45.0, "window_ps": 72.0})


def test_the_window_of_the_timing_bench_is_not_taken(tmp_path):
    write_cell(tmp_path, [{"transition": 0.1224745, "load": 0.00343455, "charge": 8.0, "soft_delay": 0.045}],
               [], timing=[{"transition": 0.1224745, "load": 0.00343455, "window": 0.068}])

    with pytest.raises(reference.ReferenceError, match="no raw point"):
        reference.characterised(tmp_path, WHERE)


def test_missing_or_failed_raw_point_fails(tmp_path):
    write_cell(tmp_path, [{"transition": 0.1224745, "load": 0.00343455, "charge": 8.0, "failed": "no crossing"}],
               [{"transition": 0.1224745, "load": 0.00343455, "window": 0.072}])

    with pytest.raises(reference.ReferenceError):
        reference.characterised(tmp_path, WHERE)
    with pytest.raises(reference.ReferenceError):
        reference.characterised(tmp_path, {**WHERE, "charge": 16.0})
    with pytest.raises(reference.ReferenceError):
        reference.characterised(tmp_path / "nowhere", WHERE)


def test_decks_are_taken_for_their_own_corner_only(tmp_path):
    for name, corner in (("tt.sp", "tt_025C_1v80"), ("ss.sp", "ss_100C_1v60")):
        (tmp_path / name).write_text(f"* jeqcrit: cell=c arc=A_Y edge=rise transition=0.1 load=0.001 "
                                     f"charge=8 corner={corner}\n")

    assert [deck.name for deck in reference.decks_of("ss_100C_1v60", tmp_path)] == ["ss.sp"]
    with pytest.raises(reference.ReferenceError):
        reference.decks_of("ff_n40C_1v95", tmp_path)
