import numpy as np
import pytest

from jeqcrit import cells, constraint, corners, kit
from jeqcrit.bench import START, ramp
from jeqcrit.cells import Condition
from jeqcrit.measure import MeasureError
from jeqcrit.ngspice import RunFailed

VDD = 1.8
DELAY = 200e-12
REFERENCE = 100e-12
TIME = np.arange(0.0, 3e-9, 1e-12)
FLOP = cells.cell("sky130_fd_sc_hd__dfxtp_1")
RESET = cells.cell("sky130_fd_sc_hd__dfrtp_4")
ENABLE = cells.cell("sky130_fd_sc_hd__edfxtp_1")
LATCH = cells.cell("sky130_fd_sc_hd__dlxtp_1")
GATE = cells.cell("sky130_fd_sc_hd__dlclkp_2")


def step(at, rising):
    """An output edge of 40 ps through Vdd/2 at at."""
    share = np.clip((TIME - at) / 40e-12 + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def pulse(start, width):
    return step(start, True) - step(start + width, True)


def bump(level, height):
    """A level disturbed once by height (a share of Vdd) toward the other rail."""
    shape = np.exp(-((TIME - 1e-9) / 50e-12) ** 2)
    return level * VDD + (1 - 2 * level) * height * VDD * shape


# push-out
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_push_out_passes_below_ten_percent(rising, share, passes):
    out = step(REFERENCE + DELAY * (1 + share), rising)
    assert constraint.pushed_out(TIME, out, VDD, rising, REFERENCE, DELAY)["pass"] is passes


def test_a_missing_output_edge_fails():
    assert constraint.pushed_out(TIME, np.zeros_like(TIME), VDD, True, REFERENCE, DELAY)["pass"] is False


def test_an_output_that_falls_back_fails():
    out = pulse(REFERENCE + DELAY, 300e-12)
    assert constraint.pushed_out(TIME, out, VDD, True, REFERENCE, DELAY)["pass"] is False


def test_a_relaxed_delay_that_is_not_positive_is_refused():
    with pytest.raises(MeasureError, match="not a positive time"):
        constraint.pushed_out(TIME, step(3e-10, True), VDD, True, REFERENCE, 0.0)


# min_pulse_width
@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_capture_passes_below_ten_percent(share, passes):
    out = step(REFERENCE + DELAY * (1 + share), False)
    assert constraint.captured(TIME, out, VDD, False, REFERENCE, DELAY)["pass"] is passes


def test_capture_with_a_glitch_fails():
    out = pulse(150e-12, 60e-12) + step(REFERENCE + DELAY, True)
    result = constraint.captured(TIME, np.minimum(out, VDD), VDD, True, REFERENCE, DELAY)
    assert result["pass"] is False and result["crossings"] == 3


def test_capture_without_an_edge_fails():
    assert constraint.captured(TIME, np.full_like(TIME, VDD), VDD, False, REFERENCE, DELAY)["pass"] is False


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("height, passes", [(0.099, True), (0.101, False)])
def test_a_captured_output_must_stay_within_ten_percent_of_vdd_once_there(rising, height, passes):
    level = 1 if rising else 0
    out = step(REFERENCE + DELAY, rising) + bump(level, height) - level * VDD
    result = constraint.captured(TIME, out, VDD, rising, REFERENCE, DELAY)
    assert result["pass"] is passes and result["settled"] is passes and result["crossings"] == 1


def test_the_slope_before_a_captured_output_gets_there_is_no_glitch():
    out = step(REFERENCE + DELAY, False) + 0.3 * VDD * np.exp(-((TIME - REFERENCE - DELAY) / 50e-12) ** 2)
    result = constraint.captured(TIME, np.minimum(out, VDD), VDD, False, REFERENCE, DELAY)
    assert result["pass"] is True and result["settled"] is True


# held level
@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("height, passes", [(0.099, True), (0.101, False)])
def test_a_held_level_passes_below_ten_percent_of_vdd(level, height, passes):
    assert constraint.held(TIME, bump(level, height), VDD, level, 2e-9)["pass"] is passes


def test_a_held_level_must_reach_past_the_last_event():
    with pytest.raises(MeasureError, match="before the last event"):
        constraint.held(TIME, bump(0, 0.05), VDD, 0, 5e-9)


def test_an_output_that_leaves_its_level_for_good_fails():
    assert constraint.held(TIME, step(1e-9, True), VDD, 0, 2e-9)["pass"] is False


# clock gate pulse
@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_a_pulse_passes_within_ten_percent_of_its_width(share, passes):
    out = pulse(300e-12, 1e-9 * (1 + share))
    assert constraint.pulse_kept(TIME, out, VDD, True, 1e-9)["pass"] is passes


def test_two_pulses_fail():
    out = pulse(300e-12, 400e-12) + pulse(1.2e-9, 400e-12)
    assert constraint.pulse_kept(TIME, out, VDD, True, 1e-9)["pass"] is False


def test_no_pulse_fails():
    assert constraint.pulse_kept(TIME, np.zeros_like(TIME), VDD, True, 1e-9)["pass"] is False


CRITERIA = [
    lambda t, v: constraint.pushed_out(t, v, VDD, True, REFERENCE, DELAY),
    lambda t, v: constraint.captured(t, v, VDD, True, REFERENCE, DELAY),
    lambda t, v: constraint.held(t, v, VDD, 0, 0.0),
    lambda t, v: constraint.pulse_kept(t, v, VDD, True, 1e-9),
]
GARBLED = [
    (None, None),
    (TIME, None),
    (TIME, step(3e-10, True)[:-1]),
    (np.array([]), np.array([])),
    (TIME, np.where(TIME > 1e-9, np.nan, 0.0)),
    (TIME[::-1], step(3e-10, True)),
]


@pytest.mark.parametrize("criterion", CRITERIA)
@pytest.mark.parametrize("time, wave", GARBLED)
def test_a_garbled_or_missing_waveform_fails(criterion, time, wave):
    with pytest.raises(MeasureError):
        criterion(time, wave)


# worst of the conditions
@pytest.mark.parametrize("values", [[0.12, 0.31], [0.31, 0.12], [-0.2, -0.05], [-0.05, -0.2]])
def test_the_worst_value_is_the_greatest_in_either_order(values):
    assert constraint.worst(values) == max(values)


def test_no_value_has_no_worst():
    with pytest.raises(constraint.ConstraintError):
        constraint.worst([])


# bisection
def boundary(at, calls=None):
    def passes(offset):
        if calls is not None:
            calls.append(offset)
        return offset >= at
    return passes


@pytest.mark.parametrize("at", [0.1234e-9, -0.8e-9, 1.0235e-9])
def test_twelve_steps_reach_half_a_picosecond(at):
    calls = []
    found = constraint.bisect(boundary(at, calls), 1.024e-9, -1.024e-9)

    assert found["status"] == "ok" and found["steps"] == 12
    assert at <= found["value"] <= at + 0.5e-12 * (1 + 1e-9)
    assert abs(found["bracket"][0] - found["bracket"][1]) <= 0.5e-12 * (1 + 1e-9)
    assert len(calls) == 14


def test_a_bracket_just_too_wide_for_twelve_steps_fails_without_a_run():
    calls = []
    found = constraint.bisect(boundary(0.0, calls), 1.0245e-9, -1.0245e-9)

    assert found["status"] == "failed" and "13 halvings" in found["reason"]
    assert calls == [] and "value" not in found


def test_the_bracket_may_be_given_either_way_round():
    found = constraint.bisect(lambda offset: offset <= 0.3e-9, -1.024e-9, 1.024e-9)
    assert found["status"] == "ok" and 0.2995e-9 <= found["value"] <= 0.3e-9


@pytest.mark.parametrize("at, end", [(-2e-9, "failing end"), (2e-9, "passing end")])
def test_a_boundary_outside_the_bracket_fails(at, end):
    found = constraint.bisect(boundary(at), 1.024e-9, -1.024e-9)
    assert found["status"] == "failed" and "not bracketed" in found["reason"] and end in found["reason"]
    assert "value" not in found


@pytest.mark.parametrize("error", [RunFailed("step limit"), MeasureError("no crossing")])
def test_a_failed_run_inside_the_bisection_fails_the_entry(error):
    def passes(offset):
        if 0 < offset < 0.6e-9:
            raise error
        return offset >= 0.1e-9

    found = constraint.bisect(passes, 1.024e-9, -1.024e-9)
    assert found["status"] == "failed" and str(error) in found["reason"] and "value" not in found


# a table point on a synthetic flop
RELAXED = 2e-9
SLOPE = 0.02e-9


def synthetic(boundary_at, fail_at=None):
    """A flop whose delay grows as the offset nears boundary_at and which
    misses its edge below it."""
    def simulate(offset):
        if fail_at is not None and abs(offset - fail_at) < 1e-15:
            raise RunFailed("no convergence")
        times = {("CLK", 1): REFERENCE}
        if offset <= boundary_at:
            return TIME, np.zeros_like(TIME), times, 1e-9
        return TIME, step(REFERENCE + DELAY * (1 + SLOPE / (offset - boundary_at)), True), times, 1e-9
    return simulate


PLAN = cells.Plan("edge", "Q", 0, 0, ("CLK", 1), {}, (), (), "synthetic")


def test_a_point_stops_where_the_delay_is_ten_percent_late():
    found = constraint.point(synthetic(0.1e-9), PLAN, VDD, RELAXED, 1.024e-9, -1.024e-9)
    relaxed = 1 + SLOPE / (RELAXED - 0.1e-9)
    expected = 0.1e-9 + SLOPE / (1.1 * relaxed - 1)

    assert found["status"] == "ok"
    assert expected <= found["value"] <= expected + 0.5e-12
    assert found["runs"] == 15


def test_a_failed_relaxed_run_fails_the_point():
    found = constraint.point(synthetic(0.1e-9, fail_at=2e-9), PLAN, VDD, 2e-9, 1.024e-9, -1.024e-9)
    assert found["status"] == "failed" and "relaxed" in found["reason"] and "value" not in found


def test_a_pulse_that_passes_at_its_own_ramp_takes_the_ramp():
    found = constraint.point(synthetic(-1e-9), PLAN, VDD, 2e-9, 2e-9, 0.3e-9, floor=True)
    assert found["status"] == "ok" and found["value"] == 0.3e-9 and found["bound"] == "ramp"


# the check's window of a run
WINDOW = cells.Plan("capture", "GCLK", 1, 0, ("CLK", 0), {}, (), (), "synthetic")


def test_the_window_starts_at_the_check_after_a_prelude_that_moved_the_output():
    time, out = constraint.window(WINDOW, VDD, TIME, step(0.5e-9, True), 1e-9)
    assert time[0] == pytest.approx(1e-9) and time[-1] == TIME[-1] and out[0] == pytest.approx(VDD)


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_the_output_must_start_within_ten_percent_of_vdd_of_its_dc_level(share, passes):
    out = step(0.5e-9, True) + share * VDD * (TIME < 0.3e-9)
    if passes:
        constraint.window(WINDOW, VDD, TIME, out, 1e-9)
    else:
        with pytest.raises(RunFailed, match="starts at"):
            constraint.window(WINDOW, VDD, TIME, out, 1e-9)


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_the_output_must_be_within_ten_percent_of_vdd_of_its_starting_level_when_the_check_begins(share, passes):
    out = step(0.5e-9, True) - share * VDD * (TIME >= 1e-9)
    if passes:
        constraint.window(WINDOW, VDD, TIME, out, 1e-9)
    else:
        with pytest.raises(RunFailed, match="when the check begins"):
            constraint.window(WINDOW, VDD, TIME, out, 1e-9)


def test_a_run_that_ends_before_the_check_begins_fails():
    with pytest.raises(RunFailed, match="no time after"):
        constraint.window(WINDOW, VDD, TIME, step(0.5e-9, True), TIME[-1])


@pytest.mark.parametrize("time, wave", GARBLED)
def test_a_garbled_or_missing_run_has_no_window(time, wave):
    with pytest.raises(MeasureError):
        constraint.window(WINDOW, VDD, time, wave, 1e-9)


@pytest.mark.parametrize("height, passes", [(0.099, True), (0.101, False)])
def test_a_relaxed_pulse_whose_output_returns_ten_percent_of_vdd_fails(height, passes):
    out = step(REFERENCE + DELAY, False) + bump(0, height)
    args = (WINDOW, VDD, TIME, out, {("CLK", 0): REFERENCE}, 1e-9)
    if passes:
        assert constraint.reference_figure(*args) == pytest.approx(DELAY, abs=1e-12)
    else:
        with pytest.raises(MeasureError, match="glitches even with the relaxed pulse"):
            constraint.reference_figure(*args)


# a whole table on a synthetic bench
class Synthetic:
    """A bench whose flop captures, on time, above a boundary that depends on
    the stored level and the transitions, or fails every run where the
    boundary is None."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.vdd = VDD
        self.runs = 0
        self.seconds = 0.0

    def run(self, plan, edge, related_slew, constrained_slew, offset):
        self.runs += 1
        at = self.boundaries(plan.start, related_slew, constrained_slew)
        if at is None:
            raise RunFailed("no convergence")
        times = {plan.launch: REFERENCE}
        rising = plan.start == 0
        if offset <= at:
            return TIME, np.full_like(TIME, plan.start * VDD), times, 1e-9
        return TIME, step(REFERENCE + DELAY, rising), times, 1e-9


def pulse_plans(order, cell=FLOP, edge="rise"):
    check = constraint.find_check(cell, "CLK", "min_pulse_width")
    plans = [cells.check_constraint(cell, check, edge, condition) for condition in check.conditions(edge)]
    return check, plans[::order]


@pytest.mark.parametrize("cell, edge", [(FLOP, "rise"), (GATE, "fall")])
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("boundaries", [{0: 0.2e-9, 1: 0.3e-9}, {0: 0.3e-9, 1: 0.2e-9}])
def test_a_table_takes_the_worse_condition_in_either_order(cell, edge, order, boundaries):
    check, plans = pulse_plans(order, cell, edge)
    found = constraint.table(Synthetic(lambda start, *_: boundaries[start]), check, edge, plans, (0.01,), None)
    values = [c["value"] for c in found["points"][0]["conditions"]]

    assert found["status"] == "ok" and found["values"] == [max(values)]
    assert 0.3 < found["values"][0] <= 0.3005 and 0.2 < min(values) <= 0.2005


def test_a_condition_that_fails_fails_the_table():
    check, plans = pulse_plans(1)
    found = constraint.table(Synthetic(lambda start, *_: 0.2e-9 if start == 0 else None), check, "rise",
                             plans, (0.01,), None)

    assert found["status"] == "failed" and "no convergence" in found["reason"]
    assert "values" not in found and "value" not in found["points"][0]


def test_a_table_of_two_axes_keeps_its_rows_and_columns():
    check = flop_check("setup_rising")
    plans = [cells.check_constraint(FLOP, check, "rise", check.rise[0])]
    found = constraint.table(Synthetic(lambda start, related, constrained: related + 2 * constrained), check,
                             "rise", plans, (0.01, 0.3), (0.02, 0.1, 0.2))

    assert found["index_1"] == [0.01, 0.3] and found["index_2"] == [0.02, 0.1, 0.2]
    for i, related in enumerate(found["index_1"]):
        for j, constrained in enumerate(found["index_2"]):
            assert 0 < found["values"][i][j] - (related + 2 * constrained) <= 0.0005 + 1e-12
    assert found["runs"] == 6 * 15


# stimulus layout
def flop_check(name):
    return constraint.find_check(FLOP, "D" if name != "min_pulse_width" else "CLK", name)


def starts(edges):
    return [start for found in edges.values() for start, _, _ in found]


@pytest.mark.parametrize("name, sign", [("setup_rising", 1), ("hold_rising", -1)])
@pytest.mark.parametrize("offset", [0.3e-9, -0.3e-9])
def test_the_offset_is_signed_as_liberty_defines_the_check(name, sign, offset):
    edges, times, begin, end = constraint.layout(flop_check(name), "rise", 0.5e-9, 0.01e-9, offset)

    assert times[("CLK", 1)] - times[("D", 1)] == pytest.approx(sign * offset)
    assert min(starts(edges)) == pytest.approx(START) == pytest.approx(begin)
    assert end == pytest.approx(max(start + width for found in edges.values() for start, width, _ in found))


def test_a_pulse_width_is_its_width_at_half_vdd():
    edges, times, _, end = constraint.layout(flop_check("min_pulse_width"), "fall", 0.5e-9, None, 1.2e-9)

    assert [level for _, _, level in edges["CLK"]] == [0, 1]
    assert times[("CLK", 1)] - times[("CLK", 0)] == pytest.approx(1.2e-9)


def test_a_pulse_narrower_than_its_ramp_is_refused():
    with pytest.raises(constraint.ConstraintError, match="narrower than its own ramp"):
        constraint.layout(flop_check("min_pulse_width"), "rise", 0.5e-9, None, 0.99 * ramp(0.5e-9))


def test_the_narrowest_pulse_keeps_a_flat_top_that_ngspice_does_not_read_as_its_default():
    edges, _, _, end = constraint.layout(flop_check("min_pulse_width"), "rise", 0.5e-9, None, ramp(0.5e-9))
    low, high, start, rise, fall, flat, period = constraint.pulse(0, edges["CLK"], VDD, end)

    assert (low, high) == (0.0, VDD) and start == pytest.approx(START)
    assert rise == fall == ramp(0.5e-9)
    assert 0 < flat <= 1e-15 and period > end


def test_the_prelude_and_the_low_pulse_make_one_source():
    check = flop_check("min_pulse_width")
    plan = cells.check_constraint(FLOP, check, "fall", check.fall[0])
    edges, times, _, end = constraint.layout(check, "fall", 0.5e-9, None, 1e-9, plan.prelude)
    low, high, start, rise, fall, flat, period = constraint.pulse(0, edges["CLK"], VDD, end + 1e-9)

    assert rise == fall == ramp(0.5e-9)
    assert start + period + 0.5 * rise == pytest.approx(times[("CLK", 1)])
    assert start + rise + flat + 0.5 * fall == pytest.approx(times[("CLK", 0)])


@pytest.mark.parametrize("edges, until, reason", [
    ([(0.0, 1e-10, 1), (1e-9, 1e-10, 0), (2e-9, 1e-10, 1), (3e-9, 1e-10, 0)], 4e-9, "at most three"),
    ([(0.0, 1e-10, 1), (1e-9, 1e-10, 0), (2e-9, 2e-10, 1)], 4e-9, "third as long"),
    ([(0.0, 1e-10, 1), (1e-9, 1e-10, 0), (2e-9, 1e-10, 1)], 3.1e-9, "within the run"),
])
def test_a_source_that_a_pulse_cannot_make_is_refused(edges, until, reason):
    with pytest.raises(constraint.ConstraintError, match=reason):
        constraint.pulse(0, edges, VDD, until)


def test_the_prelude_comes_first_and_the_check_after_it():
    check = flop_check("min_pulse_width")
    plan = cells.check_constraint(FLOP, check, "fall", check.fall[0])
    edges, times, begin, _ = constraint.layout(check, "fall", 0.5e-9, None, 1e-9, plan.prelude)
    prelude_end = max(start + width for start, width, _ in edges["D"])

    assert [level for _, _, level in edges["CLK"]] == [1, 0, 1]
    assert edges["D"][0][0] > edges["CLK"][0][0]
    assert min(times.values()) - 0.5 * ramp(0.5e-9) == pytest.approx(prelude_end + constraint.SETTLE)
    assert begin == pytest.approx(prelude_end + constraint.SETTLE) == pytest.approx(edges["CLK"][1][0])


def test_the_clock_gate_clock_returns_after_its_pulse():
    check = constraint.find_check(GATE, "GATE", "hold_rising")
    edges, times, _, end = constraint.layout(check, "rise", 0.1e-9, 0.1e-9, 0.2e-9)

    assert times[("CLK", 0)] - times[("CLK", 1)] == pytest.approx(ramp(0.1e-9) + constraint.CLOCK_FLAT)
    assert [level for _, _, level in edges["CLK"]] == [1, 0]


def test_the_relaxed_hold_of_the_clock_gate_comes_after_its_clock_pulse():
    check = constraint.find_check(GATE, "GATE", "hold_rising")
    offset = constraint.relaxed_offset(check, 0.1e-9, 0.1e-9)
    _, times, _, _ = constraint.layout(check, "rise", 0.1e-9, 0.1e-9, offset)
    assert times[("GATE", 1)] - 0.5 * ramp(0.1e-9) > times[("CLK", 0)] + 0.5 * ramp(0.1e-9)


def test_every_bracket_reaches_the_resolution_in_twelve_steps():
    for cell in (FLOP, RESET, ENABLE, LATCH, GATE):
        for check in cell.constraints:
            passing, failing = constraint.bracket(check, 0.5e-9)
            assert abs(passing - failing) == pytest.approx(constraint.RESOLUTION * 2 ** constraint.STEPS)


# stimulus against the cell's own logic
KINDS = {
    ("dfxtp_1", "D_setup_rising"): ("edge", "edge"),
    ("dfxtp_1", "D_hold_rising"): ("edge", "edge"),
    ("dfxtp_1", "CLK_min_pulse_width"): ("capture", "capture"),
    ("dfrtp_4", "RESET_B_recovery_rising"): ("edge", None),
    ("dfrtp_4", "RESET_B_removal_rising"): ("level", None),
    ("dfrtp_4", "RESET_B_min_pulse_width"): (None, "capture"),
    ("edfxtp_1", "DE_setup_rising"): ("edge", "level"),
    ("edfxtp_1", "DE_hold_rising"): ("level", "edge"),
    ("dlxtp_1", "D_setup_falling"): ("edge", "edge"),
    ("dlxtp_1", "D_hold_falling"): ("level", "level"),
    ("dlxtp_1", "GATE_min_pulse_width"): ("capture", None),
    ("dlclkp_2", "GATE_setup_rising"): ("pulse", "level"),
    ("dlclkp_2", "GATE_hold_rising"): ("level", "pulse"),
    ("dlclkp_2", "CLK_min_pulse_width"): (None, "capture"),
}


@pytest.mark.parametrize("cell, name", sorted(KINDS))
def test_each_check_is_judged_by_the_criterion_its_logic_gives(cell, name):
    found = cells.cell(cell)
    check = next(c for c in found.constraints if c.name == name)
    kinds = tuple({cells.check_constraint(found, check, edge, condition).kind
                   for condition in check.conditions(edge)}.pop() if (check.rise if edge == "rise" else check.fall)
                  else None for edge in ("rise", "fall"))
    assert kinds == KINDS[(cell, name)]


def test_every_check_of_the_five_cells_has_a_stimulus_the_logic_accepts():
    for cell in (FLOP, RESET, ENABLE, LATCH, GATE):
        for check in cell.constraints:
            for edge in check.edges:
                for condition in check.conditions(edge):
                    cells.check_constraint(cell, check, edge, condition)


def test_the_latch_setup_is_launched_by_its_data_edge():
    check = constraint.find_check(LATCH, "D", "setup_falling")
    assert cells.check_constraint(LATCH, check, "fall", check.fall[0]).launch == ("D", 0)


def test_the_clock_gate_stores_a_high_m0_by_a_prelude_that_moves_gclk():
    check = constraint.find_check(GATE, "CLK", "min_pulse_width")
    plan = cells.check_constraint(GATE, check, "fall", Condition({"GATE": 0}, 1, (("CLK", 1), ("GATE", 0))))

    assert (plan.kind, plan.start, plan.dc, plan.launch) == ("capture", 1, 0, ("CLK", 0))
    assert plan.levels == {"CLK": 0, "GATE": 1}
    assert plan.text.endswith("GCLK starts high, after CLK rises and GATE falls")


@pytest.mark.parametrize("condition, level", [(Condition({"D": 1}, 0, (("CLK", 1), ("D", 1))), 0),
                                              (Condition({"D": 0}, 1, (("CLK", 1), ("D", 0))), 1)])
def test_a_prelude_starts_from_a_dc_state_that_it_does_not_move(condition, level):
    check = flop_check("min_pulse_width")
    plan = cells.check_constraint(FLOP, check, "fall", condition)
    assert plan.dc == plan.start == level


def test_the_low_clock_pulse_is_launched_by_its_rising_end():
    check = constraint.find_check(FLOP, "CLK", "min_pulse_width")
    assert cells.check_constraint(FLOP, check, "fall", check.fall[0]).launch == ("CLK", 1)


@pytest.mark.parametrize("cell, pin, name, edge, condition, reason", [
    (ENABLE, "DE", "setup_rising", "rise", Condition({"D": 0}, 0), "blocks the check"),
    (RESET, "RESET_B", "removal_rising", "rise", Condition({"D": 0}, 0), "blocks the check"),
    (FLOP, "CLK", "min_pulse_width", "rise", Condition({"D": 0}, 0), "does not move Q"),
    (RESET, "RESET_B", "recovery_rising", "rise", Condition({"D": 1}, 1), "cannot start high"),
    (RESET, "D", "setup_rising", "rise", Condition({}, 0), "hold the other inputs"),
    (FLOP, "D", "setup_rising", "rise", Condition({"CLK": 0}, 0), "hold the other inputs"),
    (FLOP, "CLK", "min_pulse_width", "fall", Condition({"D": 1}, 0, (("D", 1), ("CLK", 1))),
     "cannot start low after its prelude"),
    (GATE, "CLK", "min_pulse_width", "fall", Condition({"GATE": 0}, 1, (("GATE", 0), ("CLK", 1))),
     "cannot start high after its prelude"),
    (FLOP, "CLK", "min_pulse_width", "fall", Condition({"D": 1}, 0, (("CLK", 1), ("CLK", 1))),
     "does not change CLK"),
])
def test_a_stimulus_the_logic_does_not_accept_is_refused(cell, pin, name, edge, condition, reason):
    check = constraint.find_check(cell, pin, name)
    with pytest.raises(cells.StimulusError, match=reason):
        cells.check_constraint(cell, check, edge, condition)


def test_a_check_without_a_table_has_no_conditions():
    check = constraint.find_check(RESET, "RESET_B", "min_pulse_width")
    assert check.edges == ("fall",)
    with pytest.raises(cells.StimulusError, match="no rise_constraint"):
        check.conditions("rise")


@pytest.mark.parametrize("pin, related, name", [("D", "CLK", "setup_hold"), ("D", "CLK", "min_pulse_width"),
                                                ("CLK", "CLK", "setup_rising")])
def test_a_check_that_liberty_does_not_have_is_refused(pin, related, name):
    with pytest.raises(cells.CellError):
        cells.Check(pin, related, name)


def test_an_unknown_check_is_refused():
    with pytest.raises(constraint.ConstraintError, match="no recovery_rising of D"):
        constraint.find_check(FLOP, "D", "recovery_rising")


# kit index points
KIT = """library (test) {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("1, 2, 3");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.02, 0.6, 1.4");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.02, 0.6, x");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                timing_type : "setup_rising";
            }
        }
    }
}
"""


def kit_file(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT)
    kit._text.cache_clear()
    return str(path)


def test_the_index_points_of_a_check_come_from_the_kit(tmp_path):
    found = kit.constraint_index(kit_file(tmp_path), FLOP.name, "CLK", "CLK", "min_pulse_width")
    assert found == {"rise": ((0.01, 0.5, 1.5), None)}


def test_a_garbled_index_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="garbled"):
        kit.constraint_index(kit_file(tmp_path), FLOP.name, "D", "CLK", "setup_rising")


def test_a_check_the_kit_does_not_have_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="no hold_rising of D"):
        kit.constraint_index(kit_file(tmp_path), FLOP.name, "D", "CLK", "hold_rising")


# deck
def test_the_deck_loads_the_output_and_sets_the_stored_level_by_a_parameter(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / f"{FLOP.name}.spice").write_text(
        f".subckt {FLOP.name} CLK D VGND VNB VPB VPWR Q\n"
        "X0 Q n1 VGND VNB nfet w=1\nX1 Q n1 VPWR VPB pfet w=1\n.ends\n")
    path = constraint.deck(FLOP, flop_check("setup_rising"), corners.get("tt_025C_1v80"), folder,
                           tmp_path / "constraint.sp", 0.0005)
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("*")]

    assert ["cload", "q", "vgnd", "5e-16"] in lines
    assert [".param", "stored=0"] in lines
    assert [".nodeset", "v(xdut.n1)={1.8*(1-stored)}"] in lines
    assert sorted(line[0] for line in lines if line[0].startswith("vin_")) == ["vin_clk", "vin_d"]
    assert not any(line[0].startswith(("istrike", "xfilter", "ecopy")) for line in lines)
