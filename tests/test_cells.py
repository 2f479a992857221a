import dataclasses

import pytest

from jeqcrit import cells

LATCH = cells.cell("sky130_fd_sc_hd__dlxtp_1")
GATE = cells.cell("sky130_fd_sc_hd__dlclkp_2")
RESET = cells.cell("sky130_fd_sc_hd__dfrtp_4")
ENABLE = cells.cell("sky130_fd_sc_hd__edfxtp_1")


def arc(cell, name):
    return next(a for a in cell.arcs if a.name == name)


@pytest.mark.parametrize("cell, name, edge, text", [
    (LATCH, "D_Q", "rise", "D rises, GATE high, Q starts low"),
    (LATCH, "D_Q", "fall", "D falls, GATE high, Q starts high"),
    (LATCH, "GATE_Q", "rise", "GATE rises, D high, Q starts low"),
    (LATCH, "GATE_Q", "fall", "GATE rises, D low, Q starts high"),
    (GATE, "CLK_GCLK", "rise", "CLK rises, GATE high, GCLK starts low"),
    (GATE, "CLK_GCLK", "fall", "CLK falls, GATE high, GCLK starts high"),
    (RESET, "CLK_Q", "rise", "CLK rises, D high, RESET_B high, Q starts low"),
    (RESET, "CLK_Q", "fall", "CLK rises, D low, RESET_B high, Q starts high"),
    (RESET, "RESET_B_Q", "fall", "RESET_B falls, CLK low, D low, Q starts high"),
    (ENABLE, "CLK_Q", "rise", "CLK rises, D high, DE high, Q starts low"),
    (ENABLE, "CLK_Q", "fall", "CLK rises, D low, DE high, Q starts high"),
])
def test_stimulus_of_each_new_arc_edge(cell, name, edge, text):
    assert cells.check_stimulus(cell, arc(cell, name), edge) == text


def test_clear_arc_has_only_its_falling_edge():
    clear = arc(RESET, "RESET_B_Q")
    assert clear.edges == ("fall",)
    with pytest.raises(cells.StimulusError, match="has no rise edge"):
        clear.stimulus("rise")


def with_stimulus(cell, name, edge, **change):
    old = arc(cell, name)
    stimulus = dataclasses.replace(old.stimulus(edge), **change)
    return dataclasses.replace(old, **{edge: stimulus})


def test_latch_that_is_not_transparent_is_refused_for_d_to_q():
    wrong = with_stimulus(LATCH, "D_Q", "rise", levels={"GATE": 0})
    with pytest.raises(cells.StimulusError, match="does not switch"):
        cells.check_stimulus(LATCH, wrong, "rise")


def test_clock_gate_with_gate_low_is_refused():
    wrong = with_stimulus(GATE, "CLK_GCLK", "rise", levels={"GATE": 0})
    with pytest.raises(cells.StimulusError, match="does not switch"):
        cells.check_stimulus(GATE, wrong, "rise")


def test_latch_that_cannot_start_at_the_stated_level_is_refused():
    # GATE high and D low before D rises: Q is low, whatever the latch held
    wrong = with_stimulus(LATCH, "D_Q", "rise", output_before=1)
    with pytest.raises(cells.StimulusError, match="cannot start high"):
        cells.check_stimulus(LATCH, wrong, "rise")


def test_falling_gate_on_the_latch_is_refused_for_gate_to_q():
    wrong = with_stimulus(LATCH, "GATE_Q", "rise", switch_rises=False)
    with pytest.raises(cells.StimulusError):
        cells.check_stimulus(LATCH, wrong, "rise")


@pytest.mark.parametrize("edge, d", [("rise", 1), ("fall", 0)])
def test_reset_low_is_refused_for_clk_to_q(edge, d):
    wrong = with_stimulus(RESET, "CLK_Q", edge, levels={"D": d, "RESET_B": 0})
    with pytest.raises(cells.StimulusError, match="cannot start high|does not switch"):
        cells.check_stimulus(RESET, wrong, edge)


def test_rising_reset_is_refused_for_the_clear_arc():
    wrong = with_stimulus(RESET, "RESET_B_Q", "fall", switch_rises=True)
    with pytest.raises(cells.StimulusError, match="cannot start high"):
        cells.check_stimulus(RESET, wrong, "fall")


def test_clear_that_starts_low_is_refused():
    wrong = with_stimulus(RESET, "RESET_B_Q", "fall", output_before=0)
    with pytest.raises(cells.StimulusError, match="does not switch"):
        cells.check_stimulus(RESET, wrong, "fall")


@pytest.mark.parametrize("edge, d", [("rise", 1), ("fall", 0)])
def test_enable_low_is_refused_for_clk_to_q(edge, d):
    wrong = with_stimulus(ENABLE, "CLK_Q", edge, levels={"D": d, "DE": 0})
    with pytest.raises(cells.StimulusError, match="does not switch"):
        cells.check_stimulus(ENABLE, wrong, edge)


def test_stimulus_that_leaves_an_input_undriven_is_refused():
    wrong = with_stimulus(LATCH, "D_Q", "rise", levels={})
    with pytest.raises(cells.StimulusError, match="must switch one input"):
        cells.check_stimulus(LATCH, wrong, "rise")


OUTPUT_STAGE = """\
.subckt latch D GATE VGND VNB VPB VPWR Q
X3 Q a_713_21 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X12 Q a_713_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 VGND a_560_47 a_713_21 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def test_stored_level_is_set_on_the_one_node_that_drives_the_output_stage():
    assert cells.output_stage_gate(OUTPUT_STAGE, "latch", "Q") == "a_713_21"


def test_output_stage_driven_from_two_nodes_fails_clearly():
    split = OUTPUT_STAGE.replace("X12 Q a_713_21", "X12 Q a_560_47")
    with pytest.raises(cells.CellError, match=r"driven from \['a_560_47', 'a_713_21'\], not from one node"):
        cells.output_stage_gate(split, "latch", "Q")


def test_stored_cells_are_the_flop_the_latch_and_the_clock_gate():
    assert [c.short for c in cells.CELLS.values() if c.stored] == ["dfxtp_1", "dlxtp_1", "dlclkp_2", "dfrtp_4",
                                                                   "edfxtp_1"]
