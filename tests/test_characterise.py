import math

import pytest

from jeqcrit import characterise, grids, refine
from jeqcrit.points import Points

from synthetic import Synthetic


def smooth(t, q, c):
    return 0.002 * q * (1 + t) * (1 + 10 * c)


def test_zero_charge_is_the_reference_run():
    synthetic = Synthetic(smooth)
    points = Points(synthetic)

    assert points.strike(0.1, 0.005, 0.0)["soft_delay"] == 0.0
    assert points.strike(0.1, 0.005, 4.0)["soft_delay"] == pytest.approx(smooth(0.1, 4.0, 0.005))
    assert synthetic.runs == 3


def test_timing_refines_a_curved_delay_and_tabulates_the_window():
    def curved(t, c):
        return 0.02 + 0.3 * math.sqrt(t) + 4.0 * c

    result = refine.timing(Points(Synthetic(smooth, delay=curved)),
                           transitions=(0.01, 0.1, 1.5), loads=(0.0005, 0.005, 0.05))

    assert result["status"] == "ok"
    assert len(result["index_1"]) > 3
    assert result["index_2"] == [0.0005, 0.005, 0.05]
    assert set(result) == {"status", "index_1", "index_2", "delay", "transition", "unresolved"}


def test_window_refinement_splits_only_where_the_window_misses():
    def curved(t, c):
        return 0.02 + 0.3 * math.sqrt(t) + 4.0 * c

    result = refine.timing(Points(Synthetic(smooth, delay=curved, real_filter=True)), transitions=(0.01, 0.1, 1.5),
                           loads=(0.0, 0.005, 0.05), names=("window",))

    # the synthetic window is linear in transition and load, so no interval is split
    assert result["index_1"] == [0.01, 0.1, 1.5] and result["index_2"] == [0.0, 0.005, 0.05]
    assert result["window"][0][2] == pytest.approx(0.02 + 0.4 * 0.01 + 7 * 0.05)
    assert "delay" not in result


def test_timing_grid_past_its_cap_fails():
    def curved(t, c):
        return 0.02 + 0.3 * math.sqrt(t) + 4.0 * c

    result = refine.timing(Points(Synthetic(smooth, delay=curved)), transitions=(0.01, 0.1, 1.5),
                           loads=(0.0005, 0.005, 0.05), cap=9)

    assert result["status"] == "failed" and "over the cap of 9" in result["reason"]


def test_midpoint_rule_just_inside_and_past():
    assert grids.within(1.0199, 1.0)
    assert not grids.within(1.0201, 1.0)
    assert grids.within(0.0109, 0.010)
    assert not grids.within(0.0111, 0.010)


def test_raw_points_keep_the_input_transition_apart_from_the_output_one():
    points = Points(Synthetic(smooth))
    points.strike(0.1, 0.005, 4.0)
    entries = characterise.raw(points)

    assert entries["clean"][0] == {"transition": 0.1, "load": 0.005, "delay": pytest.approx(0.09),
                                   "output_transition": pytest.approx(0.07),
                                   "td": pytest.approx(0.02 + 0.1 / 1.2 + 0.09), "window": pytest.approx(0.095)}
    assert entries["strike"][1]["transition"] == 0.1 and entries["strike"][1]["charge"] == 4.0
    assert set(entries) == {"clean", "strike"}


def test_raw_runs_of_the_soft_delay_bench_are_kept_apart_from_the_timing_bench():
    points = Points(Synthetic(smooth, real_filter=True))
    points.strike(0.1, 0.0, 4.0)

    assert set(characterise.raw(points)) == {"filter_clean", "strike"}
    assert characterise.raw(points)["filter_clean"][0]["load"] == 0.0


def test_the_plan_has_one_constraint_job_for_each_check_of_a_cell(tmp_path):
    from jeqcrit import cells, corners
    from jeqcrit.commands import characterise as command
    corner = corners.get("tt_025C_1v80")
    jobs = [job for _, job in command.plan(corner, ["sky130_fd_sc_hd__dfxtp_1"], tmp_path, tmp_path)
            if job.get("part") == "constraint"]
    wanted = [(c.pin, c.timing_type) for c in cells.cell("sky130_fd_sc_hd__dfxtp_1").constraints]

    assert sorted((job["pin"], job["timing_type"]) for job in jobs) == sorted(wanted)
    assert not [job for _, job in command.plan(corner, ["sky130_fd_sc_hd__dfxtp_1"], tmp_path, tmp_path,
                                               constraints=False) if job.get("part") == "constraint"]
