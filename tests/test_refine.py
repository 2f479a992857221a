import math

import numpy as np
import pytest

from jeqcrit import characterise, grids, lookup, refine, table
from jeqcrit.points import Points

from synthetic import Synthetic, ramp_left

LOADS = (0.0005, 0.005, 0.05)
CHARGES = (0.0, 1.0, 4.0, 16.0, 64.0)


def smooth(t, q, c):
    return 0.002 * q * (1 + 10 * c)


def knee(t, q, c):
    # flat while the input ramp has ended before the strike, rising after;
    # the knee moves from 0.066 ns at 0.5 fF to 0.66 ns at 50 fF
    return 0.002 * q * (1 + 10 * c) * (1 + 30 * ramp_left(t, c)) + 0.25 * (1 - math.exp(-q / 6.0))


def refined(soft, **options):
    points = Points(Synthetic(soft))
    return refine.soft_delay(points, LOADS, CHARGES, **options), points


def delay_table():
    ts = np.exp(np.linspace(np.log(0.01), np.log(1.5), 41))
    cs = np.linspace(LOADS[0], LOADS[-1], 41)
    return table.Table2(ts, cs, [[0.02 + 0.5 * t + 4.0 * c for c in cs] for t in ts])


def sliced(result):
    return table.SlicedTable([table.Slice(entry["load"], entry["index_1"], entry["index_2"], entry["values"])
                              for entry in result["slices"]])


def model(result):
    return lookup.SoftDelay(sliced(result), delay_table(), 0.6, 0.5)


def size(result):
    return sum(len(entry["index_1"]) * len(entry["index_2"]) for entry in result["slices"])


def test_smooth_table_passes_on_the_first_grid():
    result, points = refined(smooth)

    assert result["status"] == "ok"
    assert [entry["load"] for entry in result["slices"]] == list(LOADS)
    assert all(entry["index_2"] == list(CHARGES) for entry in result["slices"])
    middle = result["slices"][1]
    assert middle["values"][0][2] == pytest.approx(smooth(middle["transitions"][0], 4.0, 0.005))


def test_ratio_rows_are_solved_to_their_ramp_left():
    result, points = refined(knee)

    for entry in result["slices"]:
        top = ramp_left(1.5, entry["load"])
        for ratio, slew in zip(entry["index_1"], entry["transitions"]):
            assert ramp_left(slew, entry["load"]) == pytest.approx(ratio * top, abs=grids.RAMP_TOLERANCE)


def test_knee_that_moves_with_load_is_met_off_the_grid_in_transition():
    result, _ = refined(knee)
    looked_up = model(result)

    assert result["status"] == "ok"
    assert max(len(entry["index_1"]) for entry in result["slices"]) <= 6
    misses = []
    for t in np.exp(np.linspace(np.log(0.01), np.log(1.5), 37)):
        for c in (0.0005, 0.0021, 0.013, 0.031, 0.05):
            for q in (0.7, 3.0, 11.0, 40.0):
                run, found = knee(t, q, c), looked_up.value(t, q, c)
                if abs(found - run) > max(0.02 * run, 1e-3):
                    misses.append((t, q, c, run, found))
    assert misses == []


def test_transition_axis_would_need_more_rows_than_the_ratio_axis():
    # the same surface on a plain transition axis: the knee moves with load,
    # so linear interpolation between two transitions misses at some load
    ts = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
    worst = 0.0
    for a, b in zip(ts, ts[1:]):
        for c in LOADS:
            middle = 0.5 * (a + b)
            guess = 0.5 * (knee(a, 64.0, c) + knee(b, 64.0, c))
            worst = max(worst, abs(guess - knee(middle, 64.0, c)) / max(0.02 * knee(middle, 64.0, c), 1e-3))
    assert worst > 1.0


def diagonal(t, q, c):
    # a smooth knee along a line across ramp ratio and load
    top = ramp_left(1.5, c)
    ratio = ramp_left(t, c) / top
    u = 12 * (ratio - c / 0.05)
    return 0.002 * q + 0.0001 * q * math.log1p(math.exp(u))


def test_knee_across_cells_converges_and_every_centre_meets_the_rule():
    result, points = refined(diagonal, rounds=6)
    soft = sliced(result)

    assert result["status"] == "ok"
    probe = Points(Synthetic(diagonal))
    slices = result["slices"]
    for low, high in zip(slices, slices[1:]):
        c = 0.5 * (low["load"] + high["load"])
        for entry in (low, high):
            xs, qs = entry["index_1"], entry["index_2"]
            for i in range(len(xs) - 1):
                x = 0.5 * (xs[i] + xs[i + 1])
                slew = probe.transition(x, c)
                charges, curve = soft.curve(x, c)
                for k in range(len(qs) - 1):
                    q = 0.5 * (qs[k] + qs[k + 1])
                    good, miss = refine.verdict(diagonal(slew, q, c), float(soft.value(x, q, c)),
                                                list(charges), list(curve), q)
                    assert good, (x, q, c, miss)


def test_centre_checks_split_a_knee_that_leaves_every_edge_midpoint_exact():
    # along every grid line of the first grid this surface is linear, so only
    # the cell centres see the knee
    def hidden(t, q, c):
        ratio = ramp_left(t, c) / ramp_left(1.5, c)
        return 0.001 * q + 0.004 * q * max(0.0, ratio * 8 - 1 - (c - 0.0005) / 0.0045)

    result, _ = refined(hidden, ratios=[0.0, 0.125, 1.0], rounds=0)

    assert result["status"] == "failed"
    assert {miss["axis"] for miss in result["misses"]} >= {"centre"}


def test_confirmation_that_misses_runs_every_estimated_check():
    # a ripple in load that vanishes on the grid's loads, so every estimate
    # along load is exact on the grid and wrong between its points
    loads = (0.0005, 0.0055, 0.0105, 0.0155)

    def rippled(t, q, c):
        return 0.002 * q * (1 + 10 * c) + 0.0004 * q * math.sin(math.pi * (c - 0.0005) / 0.005) ** 2

    result = refine.soft_delay(Points(Synthetic(rippled)), loads, CHARGES, rounds=0)
    first = result["rounds"][0]

    assert first["distrusted"] == ["load"]
    assert first["misses"]["load"] > 0


def test_estimates_stand_in_for_runs_on_a_smooth_surface():
    result, _ = refined(knee)

    assert sum(entry["estimated"] for entry in result["rounds"]) > 0
    assert not any(entry["distrusted"] for entry in result["rounds"])


def test_flat_ramp_axis_keeps_its_two_rows():
    result, _ = refined(smooth)

    assert all(entry["index_1"] == [0.0, 1.0] for entry in result["slices"])


def test_flat_ramp_axis_given_more_rows_is_cut_to_its_ends():
    result, _ = refined(smooth, ratios=[0.0, 0.125, 1.0])

    assert all(entry["index_1"] == [0.0, 1.0] for entry in result["slices"])
    assert [cut["ratios"] for cut in result["pruned"]] == [[0.125]] * 3


def test_ramp_axis_that_rises_is_kept():
    def convex(t, q, c):
        return 0.002 * q * (1 + 10 * c) * (1 + 100 * ramp_left(t, c) ** 2)

    result, _ = refined(convex)

    assert any(len(entry["index_1"]) > 2 for entry in result["slices"])


def test_step_is_bisected_into_a_threshold():
    def stepped(t, q, c):
        return smooth(t, q, c) + (0.15 if q >= 37.0 else 0.0)

    found = refine.threshold(Points(Synthetic(stepped)), 0.1, 0.005, 16.0, 64.0)

    assert found["resolved"]
    assert found["charge"] == pytest.approx(37.0, rel=grids.THRESHOLD_SHARE)
    assert found["above"] - found["below"] > 0.1


def test_steep_but_continuous_step_is_no_threshold():
    def steep(t, q, c):
        return 0.3 * math.tanh((q - 30.0) / 8.0) + 0.3

    assert refine.threshold(Points(Synthetic(steep)), 0.1, 0.005, 16.0, 64.0) == {"continuous": True}


def test_jump_fails_the_arc_with_the_jump_recorded():
    def stepped(t, q, c):
        return smooth(t, q, c) + (0.15 if q >= 37.0 and c > 0.01 else 0.0)

    result, _ = refined(stepped)

    assert result["status"] == "failed"
    assert {jump["load"] for jump in result["jumps"]} == {0.05}
    assert all(jump["charge"] == pytest.approx(37.0, rel=1e-3) for jump in result["jumps"])


def test_falling_soft_delay_fails_the_arc():
    def falling(t, q, c):
        return smooth(t, q, c) - (0.004 * q if q > 10 else 0.0)

    result, _ = refined(falling)

    assert result["status"] == "failed" and "falls" in result


def test_refinement_stops_after_its_rounds_with_the_misses_listed():
    def kinked(t, q, c):
        # a kink at 3.3 fC that no split of this grid lands on
        return 0.001 * q + (0.2 * (q - 3.3) if q > 3.3 else 0.0)

    result, _ = refined(kinked, rounds=2)

    assert result["status"] == "failed"
    assert "after 2 rounds" in result["reason"]
    assert result["misses"] and all(2.0 < miss["charge"] < 5.0 for miss in result["misses"]
                                    if miss["axis"] == "charge")


def test_curved_charge_axis_is_split():
    def curved(t, q, c):
        return 0.3 * (1 - math.exp(-q / 6.0))

    result, _ = refined(curved)

    assert result["status"] == "ok"
    for entry in result["slices"]:
        assert len(entry["index_2"]) > len(CHARGES) and set(CHARGES) <= set(entry["index_2"])


def test_failed_grid_run_fails_the_table_with_its_reason():
    result = refine.soft_delay(Points(Synthetic(smooth, fail_at=16.0)), LOADS, CHARGES)

    assert result["status"] == "failed"
    assert result["failed"][0]["failed"] == "no convergence"


def test_run_limit_fails_the_table_with_its_reason():
    synthetic = Synthetic(knee)
    result = refine.soft_delay(Points(synthetic, limit=150), LOADS, CHARGES)

    assert result["status"] == "failed" and "limit of 150 runs" in result["reason"]
    assert synthetic.runs == 150


def test_refinement_that_does_not_converge_stops_at_its_cap():
    def rippled(t, q, c):
        # a ripple in load finer than any split, so every round misses more
        return 0.002 * q * (1 + 0.3 * math.sin(2 * math.pi * c / 0.0007) ** 2)

    result, _ = refined(rippled, cap=100)

    assert result["status"] == "failed" and "over the cap of 100" in result["reason"]


def test_cap_one_point_under_the_grid_fails_and_at_it_passes():
    def curved(t, q, c):
        return 0.3 * (1 - math.exp(-q / 6.0)) * (1 + 10 * c)

    free, _ = refined(curved)
    before_cut = size(free) + sum(len(cut["ratios"]) * len(entry["index_2"])
                                  for cut, entry in zip(free.get("pruned", []), free["slices"]))
    at_cap, _ = refined(curved, cap=before_cut)
    below, _ = refined(curved, cap=before_cut - 1)

    assert free["status"] == "ok" and at_cap["status"] == "ok"
    assert below["status"] == "failed" and f"over the cap of {before_cut - 1}" in below["reason"]


def test_lagrange_estimate_is_exact_on_a_cubic_and_absent_on_two_nodes():
    nodes = [0.0, 1.0, 3.0, 4.0, 7.0]
    values = [x ** 3 - 2 * x for x in nodes]

    assert refine.lagrange(nodes, values, 1, 2.0) == pytest.approx(8.0 - 4.0)
    assert refine.lagrange(nodes, values, 3, 5.5) == pytest.approx(5.5 ** 3 - 11.0)
    assert refine.lagrange([0.0, 1.0], [0.0, 1.0], 0, 0.5) is None


def test_verdict_just_inside_and_past_both_rules():
    steep = ([0.0, 1.0, 2.0], [0.0, 0.010, 0.100])
    line = ([0.0, 1.0, 2.0, 4.0], [0.0, 0.010, 0.020, 0.040])

    # delay rule at 2 % of the run: 2.0 ps on 102.0 ps passes, 2.1 ps on 102.1 ps misses,
    # while the charge looked up along the steep last interval stays within 1.2 %
    assert refine.verdict(0.1020, 0.100, *steep, 2.0)[0]
    good, miss = refine.verdict(0.1021, 0.100, *steep, 2.0)
    assert not good and abs(miss["charge_found"] - 2.0) / 2.0 < 0.02
    # charge rule at 2 %: 1.529 fC passes and 1.531 fC misses, inside 1 ps of delay
    assert refine.verdict(0.01529, 0.015, *line, 1.5)[0]
    assert not refine.verdict(0.01531, 0.015, *line, 1.5)[0]
    # an estimate stands in only within a third of both bounds
    assert refine.verdict(0.01509, 0.015, *line, 1.5, share=3.0)[0]
    assert not refine.verdict(0.01511, 0.015, *line, 1.5, share=3.0)[0]


def test_confirmed_checks_are_about_one_in_eight_and_fixed_by_their_point():
    points = [(w / 7, q * 0.37, 0.0005 + c * 0.001) for w in range(8) for q in range(40) for c in range(10)]
    chosen = [at for at in points if refine.confirmed(at)]

    assert 0.09 < len(chosen) / len(points) < 0.16
    assert chosen == [at for at in reversed(points) if refine.confirmed(at)][::-1]
