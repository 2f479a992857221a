import math

import pytest

from jeqcrit import characterise, grids
from jeqcrit.characterise import Points
from jeqcrit.grids import FC, NS, PF
from jeqcrit.ngspice import RunFailed


class Synthetic:
    """Stands in for a bench with closed-form delay and soft delay (ns, fC, pF)."""

    def __init__(self, soft, delay=None, fail_at=None):
        self.soft = soft
        self.delay = delay or (lambda t, c: 0.02 + 0.5 * t + 4.0 * c)
        self.fail_at = fail_at
        self.runs = 0

    def clean(self, slew, load):
        self.runs += 1
        t, c = slew / NS, load / PF
        delay = self.delay(t, c)
        return {"delay": delay * NS, "transition": (0.01 + 0.3 * t + 6 * c) * NS, "td": (t + delay) * NS,
                "window": (0.02 + 0.4 * t + 7 * c) * NS}

    def arrival(self, slew, load, charge, td, with_charge=False):
        self.runs += 1
        t, c, q = slew / NS, load / PF, charge / FC
        if self.fail_at is not None and abs(q - self.fail_at) < 1e-9:
            raise RunFailed("no convergence")
        return {"arrival": td + 0.05 * NS + self.soft(t, q, c) * NS}


AXES = dict(transitions=(0.02, 0.1, 0.6), loads=(0.0005, 0.005, 0.05), charges=(0.0, 1.0, 4.0, 16.0, 64.0))


def smooth(t, q, c):
    return 0.002 * q * (1 + t) * (1 + 10 * c)


def test_smooth_table_passes():
    result = characterise.soft_delay(Points(Synthetic(smooth)), **AXES)

    assert result["status"] == "ok"
    assert result["values"][0][2][0] == pytest.approx(smooth(0.02, 4.0, 0.0005))
    assert result["window"]["values"][2][1] == pytest.approx(0.02 + 0.4 * 0.6 + 7 * 0.005)


def test_step_is_bisected_into_a_threshold():
    def stepped(t, q, c):
        return smooth(t, q, c) + (0.15 if q >= 37.0 else 0.0)

    points = Points(Synthetic(stepped))
    found = characterise._threshold(points, 0.1, 0.005, 16.0, 64.0)

    assert found["resolved"]
    assert found["charge"] == pytest.approx(37.0, rel=grids.THRESHOLD_SHARE)
    assert found["above"] - found["below"] > 0.1


def test_steep_but_continuous_step_is_no_threshold():
    def steep(t, q, c):
        return 0.3 * math.tanh((q - 30.0) / 8.0) + 0.3

    points = Points(Synthetic(steep))
    found = characterise._threshold(points, 0.1, 0.005, 16.0, 64.0)

    assert found == {"continuous": True}


def test_jump_fails_the_arc_with_the_jump_recorded():
    def stepped(t, q, c):
        return smooth(t, q, c) + (0.15 if q >= 37.0 and c > 0.01 else 0.0)

    result = characterise.soft_delay(Points(Synthetic(stepped)), **AXES)

    assert result["status"] == "failed"
    assert {jump["load"] for jump in result["jumps"]} == {0.05}
    assert all(jump["charge"] == pytest.approx(37.0, rel=1e-3) for jump in result["jumps"])


def test_falling_soft_delay_fails_the_arc():
    def falling(t, q, c):
        return smooth(t, q, c) - (0.004 * q if q > 10 else 0.0)

    result = characterise.soft_delay(Points(Synthetic(falling)), **AXES)

    assert result["status"] == "failed"
    assert "falls" in result


def test_refinement_stops_after_four_rounds_with_the_misses_listed():
    def kinked(t, q, c):
        # a kink at 3.3 fC that no split of this grid lands on
        return 0.001 * q + (0.2 * (q - 3.3) if q > 3.3 else 0.0)

    synthetic = Synthetic(kinked)
    result = characterise.soft_delay(Points(synthetic), rounds=4, **AXES)

    assert result["status"] == "failed"
    assert "4 rounds" in result["reason"]
    assert [entry["missed"] for entry in result["rounds"]] == [27, 27, 18, 9, 9]
    assert all(miss["axis"] == "charge" and 3.0 < miss["charge"] < 3.6 for miss in result["misses"])
    assert len(result["index_2"]) > len(AXES["charges"]) + 4


def test_refinement_splits_a_curved_charge_axis():
    def curved(t, q, c):
        return 0.3 * (1 - math.exp(-q / 6.0))

    result = characterise.soft_delay(Points(Synthetic(curved)), **AXES)

    assert result["status"] == "ok"
    assert len(result["index_2"]) > len(AXES["charges"])
    assert set(AXES["charges"]) <= set(result["index_2"])


def test_failed_grid_run_fails_the_table_with_its_reason():
    result = characterise.soft_delay(Points(Synthetic(smooth, fail_at=16.0)), **AXES)

    assert result["status"] == "failed"
    assert result["failed"][0]["failed"] == "no convergence"


def test_zero_charge_is_the_reference_run():
    synthetic = Synthetic(smooth)
    points = Points(synthetic)

    assert points.strike(0.1, 0.005, 0.0)["soft_delay"] == 0.0
    assert points.strike(0.1, 0.005, 4.0)["soft_delay"] == pytest.approx(smooth(0.1, 4.0, 0.005))
    assert synthetic.runs == 3


def test_timing_refines_a_curved_delay():
    def curved(t, c):
        return 0.02 + 0.3 * math.sqrt(t) + 4.0 * c

    result = characterise.timing(Points(Synthetic(smooth, delay=curved)),
                                 transitions=(0.01, 0.1, 1.5), loads=(0.0005, 0.005, 0.05))

    assert result["status"] == "ok"
    assert len(result["index_1"]) > 3
    assert result["index_2"] == [0.0005, 0.005, 0.05]


def test_midpoint_rule_just_inside_and_past():
    assert grids.within(1.0199, 1.0)
    assert not grids.within(1.0201, 1.0)
    assert grids.within(0.0109, 0.010)
    assert not grids.within(0.0111, 0.010)


def test_run_limit_fails_the_table_with_its_reason():
    def kinked(t, q, c):
        return 0.001 * q + (0.2 * (q - 3.3) if q > 3.3 else 0.0)

    synthetic = Synthetic(kinked)
    result = characterise.soft_delay(Points(synthetic, limit=400), **AXES)

    assert result["status"] == "failed"
    assert "limit of 400 runs" in result["reason"]
    assert synthetic.runs == 400


def test_raw_points_keep_the_input_transition_apart_from_the_output_one():
    points = Points(Synthetic(smooth))
    points.strike(0.1, 0.005, 4.0)
    entries = characterise.raw(points)

    assert entries["clean"] == [{"transition": 0.1, "load": 0.005, "delay": pytest.approx(0.09),
                                 "output_transition": pytest.approx(0.07), "td": pytest.approx(0.19),
                                 "window": pytest.approx(0.095)}]
    assert entries["strike"][1]["transition"] == 0.1 and entries["strike"][1]["charge"] == 4.0


def test_refinement_that_leaves_more_misses_stops():
    def rippled(t, q, c):
        # a ripple in load finer than any split, so each round misses more
        return 0.002 * q * (1 + 0.3 * math.sin(2 * math.pi * c / 0.0007) ** 2)

    result = characterise.soft_delay(Points(Synthetic(rippled)), **AXES)

    assert result["status"] == "failed"
    assert "does not converge" in result["reason"]
    assert len(result["rounds"]) == 2
    assert result["rounds"][1]["missed"] > result["rounds"][0]["missed"]
