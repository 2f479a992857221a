import math
from functools import lru_cache

import numpy as np
import pytest

from jeqcrit import grids, refine, table
from jeqcrit.points import Points

from synthetic import Synthetic

LOADS = (0.0005, 0.005, 0.05)
CHARGES = (0.0, 1.0, 4.0, 16.0, 64.0)
TRANSITIONS = grids.TRANSITIONS


def smooth(t, q, c):
    return 0.002 * q * (1 + 10 * c)


def knee_at(q):
    # near 0.07 ns at small charges and near 0.5 ns at large ones
    return 0.07 + 0.43 * q / (q + 30.0)


def moving(t, q, c):
    # flat below a knee in transition that moves with charge, rising past it
    return 0.002 * q * (1 + 10 * c) * (1 + 0.8 * max(0.0, math.log(t / knee_at(q))) ** 1.5)


def refined(soft, loads=LOADS, charges=CHARGES, limit=None, **options):
    points = Points(Synthetic(soft), limit)
    return refine.soft_delay(points, loads, TRANSITIONS, charges, **options), points


@lru_cache(maxsize=None)
def refined_once(name):
    return refined(SURFACES[name])


def model(result):
    return table.SlicedTable([table.Slice(entry["load"], [table.Line(line["charge"], line["transitions"], line["values"])
                                                          for line in entry["lines"]], (TRANSITIONS[0], TRANSITIONS[-1]))
                              for entry in result["slices"]])


def size(result):
    return sum(len(line["transitions"]) for entry in result["slices"] for line in entry["lines"])


def line(result, load, charge):
    entry = next(e for e in result["slices"] if e["load"] == load)
    return next(found for found in entry["lines"] if found["charge"] == charge)


def below_knee(t, q, c):
    # like a clock gate two stages from its input: 6 % of change between
    # 0.01 ns and the knee, then a steep rise
    base = 0.002 * q * (1 + 10 * c)
    if t < 0.2:
        return base * (1 + 0.06 * math.log(t / 0.01) / math.log(20.0))
    return base * (1.06 + 2.0 * math.log(t / 0.2))


def flat_then_fast(t, q, c):
    # changes only between the fastest transition and 0.05 ns
    return 0.002 * q * (1 + 10 * c) * (1 + 0.3 * max(0.0, math.log(0.05 / t)))


SURFACES = {"smooth": smooth, "moving": moving, "below_knee": below_knee, "flat_then_fast": flat_then_fast}


def worst_share(result, soft):
    """The largest share of the playback bound (5 % or 2 ps) used over a scan off the grid."""
    looked_up = model(result)
    worst = 0.0
    for t in np.exp(np.linspace(np.log(0.01), np.log(1.5), 29)):
        for c in (0.0005, 0.0021, 0.013, 0.031, 0.05):
            for q in (0.7, 3.0, 11.0, 40.0):
                run, found = soft(t, q, c), looked_up.value(t, q, c)
                worst = max(worst, abs(found - run) / max(0.05 * run, 2e-3))
    return worst


def test_smooth_table_passes_on_the_first_grid_and_thins_to_one_node_at_each_corner():
    # linear in charge and load and flat in transition
    result, _ = refined_once("smooth")

    assert result["status"] == "ok" and len(result["rounds"]) == 1
    assert [entry["load"] for entry in result["slices"]] == [LOADS[0], LOADS[-1]]
    for entry in result["slices"]:
        assert [found["charge"] for found in entry["lines"]] == [CHARGES[0], CHARGES[-1]]
        assert all(found["transitions"] == [TRANSITIONS[0]] for found in entry["lines"])
    assert line(result, 0.05, 64.0)["values"][0] == pytest.approx(smooth(0.01, 64.0, 0.05))
    assert model(result).value(0.3, 4.0, 0.005) == pytest.approx(smooth(0.3, 4.0, 0.005))


def test_knee_that_moves_with_charge_converges_off_the_grid():
    result, _ = refined_once("moving")

    assert result["status"] == "ok"
    assert worst_share(result, moving) < 1.0


def test_own_transitions_on_each_line_need_fewer_nodes_than_one_shared_axis():
    result, _ = refined_once("moving")

    shared = sum(len(set().union(*[found["transitions"] for found in entry["lines"] if found["charge"]]))
                 * (len(entry["lines"]) - 1) + 1 for entry in result["slices"])
    assert size(result) < 0.7 * shared


def test_knee_nodes_follow_the_charge():
    result, _ = refined_once("moving")
    lines = result["slices"][0]["lines"]
    small, large = lines[1], lines[-1]

    assert small["charge"] < 1.0 and large["charge"] == 64.0

    # each line has nodes around its own knee and none needed below it
    assert len(small["transitions"]) > 1 and len(large["transitions"]) > 1
    assert any(0.05 < t < 0.12 for t in small["transitions"])
    assert any(0.3 < t < 0.7 for t in large["transitions"])


def test_two_transitions_below_a_knee_give_different_table_points():
    result, _ = refined_once("below_knee")
    looked_up = model(result)

    assert result["status"] == "ok"
    fast, slower = looked_up.value(0.01, 8.0, 0.005), looked_up.value(0.03, 8.0, 0.005)
    assert slower > fast
    assert fast == pytest.approx(below_knee(0.01, 8.0, 0.005), rel=0.02)
    assert slower == pytest.approx(below_knee(0.03, 8.0, 0.005), rel=0.02)
    assert looked_up.charge(0.01, 0.005, below_knee(0.01, 8.0, 0.005)) == pytest.approx(8.0, rel=0.02)


def test_line_flat_except_near_the_fastest_transition_keeps_more_than_one_node():
    result, _ = refined_once("flat_then_fast")

    assert result["status"] == "ok"
    kept = line(result, LOADS[0], 64.0)["transitions"]
    assert len(kept) > 1 and kept[0] == TRANSITIONS[0] and kept[-1] == TRANSITIONS[-1]
    assert any(t < 0.06 for t in kept[1:])
    assert worst_share(result, flat_then_fast) < 1.0


def test_zero_charge_line_keeps_its_one_node():
    for name in ("moving", "below_knee"):
        result, _ = refined_once(name)
        assert all(entry["lines"][0] == {"charge": 0.0, "transitions": [0.01], "values": [0.0]}
                   for entry in result["slices"])


def test_thinned_grid_still_meets_the_rules_at_every_run():
    result, points = refined_once("moving")
    looked_up = model(result)

    assert result["thinning"]["after"]["points"] < result["thinning"]["before"]["points"]
    for (t, c, q), run in points.strike_runs.items():
        if q and "soft_delay" in run:
            curve = looked_up.curve(t, c)
            good, miss = refine.verdict(run["soft_delay"], looked_up.value(t, q, c), curve, q)
            assert good, (t, q, c, miss)


def test_centre_checks_split_a_knee_that_leaves_every_edge_midpoint_exact():
    # linear in the log of transition along every line and linear in charge,
    # so only the centres of the first grid's cells see the product term
    def hidden(t, q, c):
        return 0.001 * q + 0.004 * max(0.0, math.log(t / 0.1)) * max(0.0, q - 4.0) * (q < 16.0)

    result, _ = refined(hidden, charges=(0.0, 4.0, 16.0))
    first = result["rounds"][0]

    assert first["misses"]["centre"] > 0


def test_confirmation_that_misses_runs_every_estimated_check():
    # a ripple in load that vanishes on the grid's loads, so every estimate
    # along load is exact on the grid and wrong between its points
    loads = (0.0005, 0.0055, 0.0105, 0.0155)

    def rippled(t, q, c):
        return 0.002 * q * (1 + 10 * c) + 0.0004 * q * math.sin(math.pi * (c - 0.0005) / 0.005) ** 2

    result, _ = refined(rippled, loads=loads)
    first = result["rounds"][0]

    assert first["distrusted"] == ["load"]
    assert first["misses"]["load"] > 0


def test_estimates_stand_in_for_runs_on_a_smooth_surface():
    result, _ = refined_once("moving")

    assert sum(entry["estimated"] for entry in result["rounds"]) > 0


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


def test_refinement_stops_at_its_run_limit_with_the_misses_listed():
    def kinked(t, q, c):
        # a kink at 3.3 fC that no split of this grid lands on
        return 0.001 * q + (0.2 * (q - 3.3) if q > 3.3 else 0.0)

    result, points = refined(kinked, limit=1500)

    assert result["status"] == "failed" and points.bench.runs == 1500
    assert f"limit of 1500 runs in round {len(result['rounds'])}" in result["reason"]
    assert len(result["misses"]) == result["rounds"][-1]["missed"] > 0
    assert all(2.0 < miss["charge"] < 5.0 for miss in result["misses"] if miss["axis"] == "charge")


def test_curved_charge_axis_is_split():
    def curved(t, q, c):
        return 0.3 * (1 - math.exp(-q / 6.0))

    result, _ = refined(curved)

    assert result["status"] == "ok"
    for entry in result["slices"]:
        charges = [found["charge"] for found in entry["lines"]]
        assert len(charges) > len(CHARGES) and set(CHARGES) <= set(charges)


def test_failed_grid_run_fails_the_table_with_its_reason():
    result, _ = refined(lambda t, q, c: smooth(t, q, c) if q != 16.0 else smooth(t, q, c))
    failing = refine.soft_delay(Points(Synthetic(smooth, fail_at=16.0)), LOADS, TRANSITIONS, CHARGES)

    assert result["status"] == "ok"
    assert failing["status"] == "failed" and failing["failed"][0]["failed"] == "no convergence"


def test_run_limit_fails_the_table_with_its_reason():
    synthetic = Synthetic(moving)
    result = refine.soft_delay(Points(synthetic, limit=150), LOADS, TRANSITIONS, CHARGES)

    assert result["status"] == "failed" and "limit of 150 runs" in result["reason"]
    assert synthetic.runs == 150


def test_grid_past_its_cap_in_the_rounds_goes_on_and_thins_under_it():
    def rippled(t, q, c):
        # a ripple in load finer than the first slices, so the rounds grow
        # the grid past the cap before the slices resolve it
        return 0.002 * q * (1 + 0.3 * math.sin(2 * math.pi * c / 0.0007) ** 2)

    result, _ = refined(rippled, charges=(0.0, 16.0), cap=100)

    assert result["status"] == "ok"
    assert max(entry["points"] for entry in result["rounds"]) > 2 * 100
    assert size(result) <= 100


def test_thinned_grid_one_point_over_the_cap_fails_and_at_it_passes():
    free, _ = refined_once("flat_then_fast")
    at_cap, _ = refined(flat_then_fast, cap=size(free))
    below, _ = refined(flat_then_fast, cap=size(free) - 1)

    assert at_cap["status"] == "ok"
    assert below["status"] == "failed" and f"over the cap of {size(free) - 1}" in below["reason"]


def grid_of(soft, loads, charges):
    grid = refine.Grid(Points(Synthetic(soft)), list(loads), list(charges), list(TRANSITIONS))
    for load in grid.loads:
        for q in grid.charges(load):
            for t in grid.lines[load][q]:
                grid.run(t, q, load)
    return grid


def missed(grid):
    return {(miss["transition"], miss["charge"], miss["load"]) for miss in refine.judge_runs(grid, grid.model())}


def thinned(grid):
    before = missed(grid)
    return refine.thin(grid, before), before


def bent_in_charge(t, q, c):
    # straight up to 8 fC, curved past it
    return 0.01 * q + (0.0025 * (q - 8.0) ** 2 if q > 8.0 else 0.0)


def test_thinning_keeps_a_charge_line_a_kept_run_needs_and_drops_one_it_does_not():
    grid = grid_of(bent_in_charge, (0.001, 0.01), (0.0, 1.0, 2.0, 4.0, 8.0, 12.0, 16.0))
    for load in grid.loads:
        for q in (0.5, 1.5, 3.0, 6.0, 10.0, 14.0):
            grid.run(0.01, q, load)
    thinned(grid)

    for load in grid.loads:
        assert 12.0 in grid.charges(load) and 2.0 not in grid.charges(load)


def bent_in_load(t, q, c):
    # straight in load up to 4 fF, curved past it
    return 0.01 * q * (1 + 100 * c + (2e4 * (c - 0.004) ** 2 if c > 0.004 else 0.0))


def test_thinning_keeps_a_slice_a_kept_run_needs_and_drops_one_it_does_not():
    grid = grid_of(bent_in_load, (0.001, 0.002, 0.004, 0.006, 0.008), (0.0, 4.0))
    for c in (0.0015, 0.003, 0.005, 0.007):
        grid.run(0.01, 4.0, c)
    thinned(grid)

    assert 0.006 in grid.loads and 0.002 not in grid.loads


def kinked_in_transition(t, q, c):
    # flat up to 0.1224745 ns, straight in the log of transition past it
    return 0.01 * q * (1 + 0.5 * max(0.0, math.log(t / 0.1224745)))


def test_thinning_keeps_a_transition_node_a_kept_run_needs_and_drops_one_it_does_not():
    grid = grid_of(kinked_in_transition, (0.001, 0.01), (0.0, 4.0, 16.0))
    for load in grid.loads:
        for a, b in zip(TRANSITIONS, TRANSITIONS[1:]):
            grid.run(refine.log_midpoint(a, b), 16.0, load)
    thinned(grid)

    for load in grid.loads:
        nodes = grid.lines[load][16.0]
        assert 0.1224745 in nodes and 0.0230506 not in nodes
        assert nodes[0] == TRANSITIONS[0] and nodes[-1] == TRANSITIONS[-1]


def peaked_in_load(t, q, c):
    # a tent in load, its top at 4 fF
    return 0.01 * q * (1.5 - 50.0 * abs(c - 0.004))


def test_slice_beside_a_maximum_in_load_stays():
    # the run at the top misses once a slice beside it goes, though the grid
    # points of that slice alone would let it go
    loads = (0.0025, 0.0035, 0.0045, 0.0055, 0.0065)
    kept, bare = grid_of(peaked_in_load, loads, (0.0, 4.0)), grid_of(peaked_in_load, loads, (0.0, 4.0))
    for c in (0.003, 0.004, 0.005, 0.006):
        kept.run(0.01, 4.0, c)
    _, before = thinned(kept)
    thinned(bare)

    assert not before
    assert kept.loads == [0.0025, 0.0035, 0.0045, 0.0065]
    assert 0.0035 not in bare.loads


def test_every_axis_end_stays_and_a_flat_line_keeps_its_fastest_node():
    grid = grid_of(smooth, (0.0005, 0.005, 0.05), (0.0, 1.0, 4.0, 16.0, 64.0))
    record, _ = thinned(grid)

    assert grid.loads == [0.0005, 0.05]
    assert all(grid.lines[load] == {0.0: [0.01], 64.0: [0.01]} for load in grid.loads)
    assert record == {"before": {"slices": 3, "lines": 15, "points": 87},
                      "after": {"slices": 2, "lines": 4, "points": 4}}


def test_kept_run_outside_the_thinned_table_is_a_miss():
    grid = grid_of(smooth, (0.0005, 0.005, 0.05), (0.0, 4.0, 64.0))
    thinned(grid)
    for t, q, c in ((0.01, 100.0, 0.005), (0.01, 4.0, 0.1), (2.0, 4.0, 0.005)):
        grid.run(t, q, c)

    assert missed(grid) == {(0.01, 4.0, 0.1), (0.01, 100.0, 0.005), (2.0, 4.0, 0.005)}
    assert all("outside" in miss for miss in refine.judge_runs(grid, grid.model()))


def test_thinning_never_adds_a_miss():
    # the first grid of a knee that moves with charge, unrefined, with runs
    # off the grid that miss it
    grid = grid_of(moving, (0.0005, 0.005, 0.05), (0.0, 1.0, 4.0, 16.0, 64.0))
    for t in (0.015, 0.09, 0.4, 1.1):
        for q in (0.6, 3.0, 11.0, 40.0):
            for c in (0.0005, 0.002, 0.005, 0.02, 0.05):
                grid.run(t, q, c)
    record, before = thinned(grid)

    assert before and missed(grid) <= before
    assert record["after"]["points"] < record["before"]["points"]


def rippled_in_load(t, q, c):
    # each split of the first rounds finds more of the ripple
    return 0.002 * q * (1 + 0.25 * math.sin(2 * math.pi * c / 0.006) ** 2)


@lru_cache(maxsize=None)
def rippled_once():
    return refined(rippled_in_load, charges=(0.0, 4.0, 16.0))


def test_misses_that_rise_for_two_rounds_and_then_fall_converge():
    result, _ = rippled_once()
    counts = [entry["missed"] for entry in result["rounds"]]

    assert result["status"] == "ok"
    assert counts[0] < counts[1] < counts[2]
    assert all(later < earlier for earlier, later in zip(counts[2:], counts[3:])) and counts[-1] == 0


def test_refinement_one_run_short_fails_with_its_misses_and_at_its_runs_converges():
    _, first = rippled_once()
    count = first.bench.runs
    short, _ = refined(rippled_in_load, charges=(0.0, 4.0, 16.0), limit=count - 1)
    enough, points = refined(rippled_in_load, charges=(0.0, 4.0, 16.0), limit=count)

    assert short["status"] == "failed" and f"limit of {count - 1} runs" in short["reason"]
    assert len(short["misses"]) == short["rounds"][-1]["missed"] > 0 and short["rounds"][-1]["worst"]
    assert enough["status"] == "ok" and points.bench.runs == count


def test_lagrange_estimate_is_exact_on_a_cubic_and_absent_on_two_nodes():
    nodes = [0.0, 1.0, 3.0, 4.0, 7.0]
    values = [x ** 3 - 2 * x for x in nodes]

    assert refine.lagrange(nodes, values, 1, 2.0) == pytest.approx(8.0 - 4.0)
    assert refine.lagrange(nodes, values, 3, 5.5) == pytest.approx(5.5 ** 3 - 11.0)
    assert refine.lagrange([0.0, 1.0], [0.0, 1.0], 0, 0.5) is None


def test_log_midpoint_is_the_geometric_mean():
    assert refine.log_midpoint(0.01, 1.0) == pytest.approx(0.1)
    assert refine.log_midpoint(0.0531329, 0.1224745) == pytest.approx(math.sqrt(0.0531329 * 0.1224745), abs=1e-9)


def test_verdict_just_inside_and_past_both_rules():
    steep = table.Curve([0.0, 1.0, 2.0], [0.0, 0.010, 0.100])
    straight = table.Curve([0.0, 1.0, 2.0, 4.0], [0.0, 0.010, 0.020, 0.040])

    # delay rule at 2 % of the run: 2.0 ps on 102.0 ps passes, 2.1 ps on 102.1 ps misses,
    # while the charge looked up along the steep last interval stays within 1.2 %
    assert refine.verdict(0.1020, 0.100, steep, 2.0)[0]
    good, miss = refine.verdict(0.1021, 0.100, steep, 2.0)
    assert not good and abs(miss["charge_found"] - 2.0) / 2.0 < 0.02
    # charge rule at 2 %: 1.529 fC passes and 1.531 fC misses, inside 1 ps of delay
    assert refine.verdict(0.01529, 0.015, straight, 1.5)[0]
    assert not refine.verdict(0.01531, 0.015, straight, 1.5)[0]
    # an estimate stands in only within a third of both bounds
    assert refine.verdict(0.01509, 0.015, straight, 1.5, share=3.0)[0]
    assert not refine.verdict(0.01511, 0.015, straight, 1.5, share=3.0)[0]


def test_confirmed_checks_are_about_one_in_eight_and_fixed_by_their_point():
    points = [(0.01 * 1.2 ** w, q * 0.37, 0.0005 + c * 0.001) for w in range(8) for q in range(40) for c in range(10)]
    chosen = [at for at in points if refine.confirmed(at)]

    assert 0.09 < len(chosen) / len(points) < 0.16
    assert chosen == [at for at in reversed(points) if refine.confirmed(at)][::-1]


def test_miss_along_transition_at_small_charges_splits_transition_not_charge():
    # linear in charge, so the cubic in charge is exact, with a wave along
    # transition worth a few percent of a value far below the 1 ps floor
    def small(t, q, c):
        return 0.0004 * q * (1 + 10 * c) * (1 + 0.3 * math.sin(2.5 * math.log(t / 0.01)))

    result, _ = refined(small, loads=(0.0005, 0.005), charges=(0.0, 0.25, 1.0))

    assert result["status"] == "ok"
    assert all({line["charge"] for line in entry["lines"]} <= {0.0, 0.25, 1.0} for entry in result["slices"])
    assert max(len(line["transitions"]) for entry in result["slices"] for line in entry["lines"]) > 7
