import numpy as np
import pytest

from jeqcrit import corners, playback, table


def test_bound_is_the_larger_of_five_percent_and_two_ps():
    assert playback.allowed(0.1) == pytest.approx(0.005)
    assert playback.allowed(0.01) == pytest.approx(0.002)


def point(error, run, where="interior"):
    return {"where": where, "transition": 0.1, "charge": 4.0, "load": 0.005, "run": run,
            "table": run + error, "error": error, "allowed": playback.allowed(run)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_share_of_its_bound_in_either_order(order):
    small = point(0.001, 0.1)
    large = point(-0.0019, 0.01)
    picked = playback.worst([small, large][::order])

    assert picked["error"] == -0.0019


def test_worst_of_nothing_is_none():
    assert playback.worst([]) is None
    assert playback.worst([{"failed": "no convergence"}]) is None


FILTER = 0.002


def tables():
    # total loads of 2, 5 and 50 fF: the filter's 2 fF and 0, 3 and 48 fF added
    index_1, index_2, index_3 = [0.02, 0.1, 0.6], [0.0, 1.0, 8.0, 64.0], [0.002, 0.005, 0.05]
    slices = [table.Slice(c, [table.Line(q, index_1, [0.002 * q * (1 + t) * (1 + 10 * c) for t in index_1])
                              for q in index_2], (index_1[0], index_1[-1])) for c in index_3]
    window = np.array([[0.02 + 0.4 * t + 7 * c for c in index_3] for t in index_1])
    return {("cell", "A", "Y", "rise"): {"soft_delay": table.SlicedTable(slices),
                                        "window": table.Table2(index_1, index_3, window)}}


def result(soft_delay_run, charge_run=4.0, transition=0.3, charge=4.0, load=0.018):
    # load is the capacitor added beside the filter
    return {"cell": "cell", "related": "A", "pin": "Y", "edge": "rise",
            "points": [{"where": "interior", "transition": transition, "charge": charge, "load": load,
                        "soft_delay_run": soft_delay_run, "window_run": 0.02 + 0.4 * transition + 7 * (load + FILTER),
                        "charge_run": charge_run}]}


def verdicts(run, capacitance=FILTER):
    return {v["table"]: v for v in playback.judge([run], tables(), capacitance)}


def test_judge_passes_a_run_that_agrees():
    model = tables()["cell", "A", "Y", "rise"]["soft_delay"]
    exact = model.value(0.3, 4.0, 0.02)
    found = verdicts(result(exact))

    assert found["soft_delay"]["status"] == "pass"
    assert found["window"]["status"] == "pass"
    assert found["injected_charge"]["status"] == "pass"


def test_judge_reads_the_tables_at_the_added_load_plus_the_filter():
    # 18 fF added and 2 fF of filter input: the table at 20 fF; counted twice or not at all, the window misses
    window = tables()["cell", "A", "Y", "rise"]["window"]
    run = result(0.0)
    run["points"][0]["window_run"] = window.value(0.3, 0.018 + 0.002)

    assert verdicts(run)["window"]["status"] == "pass"
    assert verdicts(run, capacitance=2 * FILTER)["window"]["status"] == "miss"
    assert verdicts(run, capacitance=0.0)["window"]["status"] == "miss"


def test_a_point_at_no_added_load_reads_the_first_load():
    model = tables()["cell", "A", "Y", "rise"]["soft_delay"]
    found = verdicts(result(model.value(0.3, 4.0, 0.002), load=0.0))

    assert found["soft_delay"]["status"] == "pass" and found["window"]["status"] == "pass"


def test_judge_just_past_the_bound_misses():
    model = tables()["cell", "A", "Y", "rise"]["soft_delay"]
    exact = model.value(0.3, 4.0, 0.02)
    inside = verdicts(result(exact - 0.0019))
    past = verdicts(result(exact - 0.0021))

    assert exact < 0.04
    assert inside["soft_delay"]["status"] == "pass"
    assert past["soft_delay"]["status"] == "miss"


def test_injected_charge_just_past_one_percent_misses():
    assert verdicts(result(0.0, charge_run=4.039))["injected_charge"]["status"] == "pass"
    assert verdicts(result(0.0, charge_run=4.041))["injected_charge"]["status"] == "miss"


def test_out_of_range_point_fails():
    found = verdicts(result(0.01, load=0.049))

    assert found["soft_delay"]["status"] == "failed"
    assert "out of range" in found["soft_delay"]["points"][0]["failed"]


def test_failed_run_fails_the_verdict():
    run = result(0.0)
    run["points"][0] = {key: run["points"][0][key] for key in ("where", "transition", "charge", "load")}
    run["points"][0]["failed"] = "no convergence"
    found = verdicts(run)

    assert found["soft_delay"]["status"] == "failed"
    assert found["injected_charge"]["status"] == "failed"


def test_absent_table_is_reported_absent():
    run = result(0.0)
    run["edge"] = "fall"

    assert verdicts(run)["soft_delay"]["status"] == "absent"


def test_drawn_points_cover_the_first_and_last_intervals_and_stay_off_the_grid():
    corner = corners.get("tt_025C_1v80")
    points = playback.draw(corner, ["sky130_fd_sc_hd__inv_1"], seed=1)
    wheres = {p["where"] for p in points}

    assert {"interior", *playback.WHERES} <= wheres
    last = [p for p in points if p["where"] == "last all"]
    first = [p for p in points if p["where"] == "first all"]
    assert last and all(0.650743 < p["transition"] < 1.5 and 64 < p["charge"] < 128 and
                        0.0678883 < p["load"] < 0.181284 for p in last)
    # the first load interval runs from no added load to the kit's first load
    assert first and all(0.01 < p["transition"] < 0.0230506 and 0.05 < p["charge"] < 0.25 and
                         0.0 < p["load"] < 0.0005 for p in first)
    assert all(p["charge"] not in (0.25, 0.5, 1, 2, 4, 8, 16, 32, 64, 128) for p in points)
    fastest = [p for p in points if p["where"] == "fastest transition"]
    assert len(fastest) == 4 and all(0.01 < p["transition"] < 0.03 for p in fastest)
    at_first = [p for p in points if p["where"] == "at first load"]
    assert len(at_first) == 4 and all(p["load"] == 0.0 for p in at_first)
