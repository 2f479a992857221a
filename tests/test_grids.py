import json

import numpy as np
import pytest

from jeqcrit import characterise, grids, refine
from jeqcrit.points import Points

from synthetic import Synthetic


def smooth(t, q, c):
    return 0.002 * q * (1 + t) * (1 + 10 * c)

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_1"
TIMING = {"index_1": [0.01, 0.1, 1.5], "index_2": [0.0005, 0.005, 0.05]}
SLICES = [{"load": 0.0005, "index_1": [0.0, 0.5, 1.0], "index_2": [0.0, 1.0, 4.0, 16.0]},
          {"load": 0.005, "index_1": [0.0, 1.0], "index_2": [0.0, 1.0, 2.0, 4.0, 16.0]},
          {"load": 0.05, "index_1": [0.0, 0.25, 1.0], "index_2": [0.0, 4.0, 16.0]}]
SOFT = {"slices": SLICES}


def commit(tmp_path, soft=SOFT, cell=CELL, corner=CORNER):
    arcs = {"A_Y": {edge: {"timing": TIMING, "soft_delay": soft, "seconds_per_run": 0.1}
                    for edge in ("rise", "fall")}}
    return grids.write(corner, cell, arcs, "make grids RUN=test", "test", root=tmp_path)


def test_good_grid_is_read(tmp_path):
    commit(tmp_path)
    grid = grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)

    assert grid["timing"] == [TIMING["index_1"], TIMING["index_2"]]
    assert [entry["index_2"] for entry in grid["soft_delay"]] == [entry["index_2"] for entry in SLICES]
    assert grid["left_out"] is None


def test_missing_grid_fails(tmp_path):
    with pytest.raises(grids.GridError, match="no committed grid"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_garbled_grid_fails(tmp_path):
    file = commit(tmp_path)
    file.write_text(file.read_text()[:-40])
    with pytest.raises(grids.GridError, match="garbled"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def with_slice(number, **change):
    return {"slices": [dict(entry, **change) if k == number else entry for k, entry in enumerate(SLICES)]}


def test_unsorted_axis_fails(tmp_path):
    commit(tmp_path, soft=with_slice(1, index_2=[0.0, 2.0, 1.0, 4.0]))
    with pytest.raises(grids.GridError, match="not strictly increasing"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_unsorted_loads_fail(tmp_path):
    commit(tmp_path, soft=with_slice(2, load=0.004))
    with pytest.raises(grids.GridError, match="loads are not strictly increasing"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_text_in_an_axis_fails(tmp_path):
    commit(tmp_path, soft=with_slice(0, index_2=[0.0, "1.0", 4.0]))
    with pytest.raises(grids.GridError, match="not a finite number"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_grid_of_another_cell_fails(tmp_path):
    file = commit(tmp_path, cell="sky130_fd_sc_hd__dfxtp_1")
    file.rename(grids.path(CORNER, CELL, tmp_path))
    with pytest.raises(grids.GridError, match="not sky130_fd_sc_hd__inv_1"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_grid_of_another_corner_fails(tmp_path):
    file = commit(tmp_path, corner="ss_100C_1v60")
    target = grids.path(CORNER, CELL, tmp_path)
    target.parent.mkdir(parents=True)
    file.rename(target)
    with pytest.raises(grids.GridError, match="at ss_100C_1v60"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_missing_arc_edge_fails(tmp_path):
    commit(tmp_path)
    with pytest.raises(grids.GridError, match="is missing"):
        grids.committed(CORNER, CELL, "B_Y", "rise", tmp_path)


def test_left_out_grid_keeps_its_reason(tmp_path):
    commit(tmp_path, soft={"left_out": "refinement failed: 302 midpoints missing"})
    grid = grids.committed(CORNER, CELL, "A_Y", "fall", tmp_path)

    assert grid["soft_delay"] is None and "302" in grid["left_out"]


def test_charge_axis_must_start_at_zero(tmp_path):
    commit(tmp_path, soft=with_slice(2, index_2=[0.25, 1.0, 4.0]))
    with pytest.raises(grids.GridError, match="start at 0"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_grid_at_the_cap_passes_and_one_over_fails(tmp_path, monkeypatch):
    # 12 + 10 + 9 points
    commit(tmp_path)
    monkeypatch.setattr(grids, "SOFT_CAP", 31)
    assert grids.slices_size(grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)["soft_delay"]) == 31

    monkeypatch.setattr(grids, "SOFT_CAP", 30)
    with pytest.raises(grids.GridError, match="over the cap of 30"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_ramp_ratio_axis_must_run_from_0_to_1(tmp_path):
    commit(tmp_path, soft=with_slice(1, index_1=[0.0, 0.5, 0.9]))
    with pytest.raises(grids.GridError, match="from 0 to 1"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_transitions_of_the_wrong_length_fail(tmp_path):
    commit(tmp_path, soft=with_slice(0, transitions=[0.1, 0.2]))
    with pytest.raises(grids.GridError, match="one for each ramp ratio"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def grid_of(slices):
    return {"timing": [TIMING["index_1"], TIMING["index_2"]], "soft_delay": slices, "left_out": None}


def test_jobs_hold_every_slice_exactly_once():
    slices = [dict(entry, load=load) for entry, load in zip(SLICES * 3, [0.0005 * 2 ** k for k in range(9)])]
    for jobs in (1, 2, 3, 5, 12):
        found = [entry["load"] for part in characterise.parts(grid_of(slices), jobs) if part["part"] == "soft_delay"
                 for entry in part["slices"]]
        assert sorted(found) == [entry["load"] for entry in slices]


def test_jobs_are_dealt_to_about_equal_size():
    slices = [dict(entry, load=load) for entry, load in zip(SLICES * 3, [0.0005 * 2 ** k for k in range(9)])]
    sizes = [grids.slices_size(part["slices"]) for part in characterise.parts(grid_of(slices), 3)[1:]]

    assert sum(sizes) == 3 * 31 and max(sizes) - min(sizes) <= 3


def run_jobs(bench_factory, grid, jobs):
    results = []
    for part in characterise.parts(grid, jobs):
        points = Points(bench_factory())
        characterise.run_part(points, part)
        results.append({**part, "raw": characterise.raw(points), "runs": {"count": points.bench.runs}})
    return characterise.edge_entry(grid, results)


def test_sliced_edge_equals_the_whole_edge():
    whole = run_jobs(lambda: Synthetic(smooth), grid_of(SLICES), 1)
    sliced = run_jobs(lambda: Synthetic(smooth), grid_of(SLICES), 3)

    assert whole["soft_delay"]["status"] == "ok"
    assert sliced["soft_delay"] == whole["soft_delay"]
    assert sliced["timing"] == whole["timing"]
    last = whole["soft_delay"]["slices"][2]
    assert last["transitions"][-1] == 1.5
    assert last["values"][-1][2] == pytest.approx(smooth(1.5, 16.0, 0.05))


def knee(t, q, c):
    left = max(0.0, t / 1.2 - (0.02 + 0.5 * t + 4.0 * c))
    return 0.002 * q * (1 + 10 * c) * (1 + 30 * left)


def test_sliced_edge_equals_the_refinement_tables():
    refined = refine.soft_delay(Points(Synthetic(knee)), (0.0005, 0.005, 0.05), (0.0, 1.0, 4.0, 16.0, 64.0))
    grid = grid_of([{key: entry[key] for key in ("load", "index_1", "index_2", "transitions")}
                    for entry in refined["slices"]])
    sliced = run_jobs(lambda: Synthetic(knee), grid, 2)["soft_delay"]

    assert refined["status"] == "ok" and sliced["status"] == "ok"
    for mine, theirs in zip(sliced["slices"], refined["slices"]):
        assert np.allclose(mine["values"], theirs["values"], rtol=1e-12, atol=0)
        assert mine["transitions"] == theirs["transitions"]


def test_committed_transitions_are_taken_without_a_solve():
    solved = run_jobs(lambda: Synthetic(smooth), grid_of(SLICES), 1)["soft_delay"]["slices"]
    hinted = [dict(entry, transitions=mine["transitions"]) for entry, mine in zip(SLICES, solved)]
    counted = []

    def bench():
        synthetic = Synthetic(smooth)
        counted.append(synthetic)
        return synthetic

    again = run_jobs(bench, grid_of(hinted), 1)["soft_delay"]["slices"]

    assert [entry["transitions"] for entry in again] == [entry["transitions"] for entry in solved]
    # a clean run at the slowest transition of each load, one at each committed
    # transition below it, and the struck runs
    assert counted[1].runs == 3 + (2 + 1 + 2) + (12 + 10 + 9)


def test_failed_run_on_a_committed_grid_fails_the_table():
    entry = run_jobs(lambda: Synthetic(smooth, fail_at=4.0), grid_of(SLICES), 2)

    assert entry["soft_delay"]["status"] == "failed"
    assert {f["charge"] for f in entry["soft_delay"]["failed"]} == {4.0}


def test_falling_curve_on_a_committed_grid_fails_the_table():
    entry = run_jobs(lambda: Synthetic(lambda t, q, c: 0.01 * q if q < 10 else 0.001), grid_of(SLICES), 1)

    assert entry["soft_delay"]["status"] == "failed" and entry["soft_delay"]["falls"]


def test_crashed_slice_fails_the_table():
    grid = grid_of(SLICES)
    timing_part = characterise.parts(grid, 1)[0]
    points = Points(Synthetic(smooth))
    characterise.run_part(points, timing_part)
    results = [{**timing_part, "raw": characterise.raw(points), "runs": {"count": 9}},
               {"error": "BrokenProcessPool: worker died", "job": {"part": "soft_delay"}}]
    entry = characterise.edge_entry(grid, results)

    assert entry["timing"]["status"] == "ok"
    assert entry["soft_delay"]["status"] == "failed" and "crashed" in entry["soft_delay"]["reason"]


def refined_cell(status="ok"):
    slices = [dict(entry, transitions=[0.05 * (k + 1) for k in range(len(entry["index_1"]))], values=[])
              for entry in SLICES]
    soft = {"status": status, "slices": slices, "rounds": [{"round": 0, "worst": []}],
            "reason": "refinement does not converge"}
    edge = {"timing": {"status": "ok", **TIMING}, "soft_delay": soft, "runs": [{"count": 720, "seconds": 72.0}]}
    return {"cell": CELL, "refined": True,
            "arcs": [{"name": "A_Y", "related": "A", "pin": "Y", "rise": edge, "fall": edge}]}


def verdicts(status="pass"):
    return {("A", "Y", edge, table): {"table": table, "status": status, "worst": None}
            for edge in ("rise", "fall") for table in ("soft_delay", "window", "injected_charge")}


def test_grid_is_committed_only_after_playback_passes():
    passed = grids.from_refinement(refined_cell(), verdicts())
    missed = grids.from_refinement(refined_cell(), verdicts("miss"))

    assert passed["A_Y"]["rise"]["soft_delay"]["slices"][1]["index_2"] == SLICES[1]["index_2"]
    assert "values" not in passed["A_Y"]["rise"]["soft_delay"]["slices"][1]
    assert passed["A_Y"]["rise"]["refinement"]["runs_per_point"] == round(720 / 31, 2)
    assert "soft_delay playback miss" in missed["A_Y"]["rise"]["soft_delay"]["left_out"]


def test_failed_refinement_is_committed_as_left_out_with_its_reason():
    arcs = grids.from_refinement(refined_cell("failed"), verdicts())

    assert arcs["A_Y"]["fall"]["soft_delay"] == {"left_out": "refinement failed: refinement does not converge"}


def test_results_of_a_run_on_committed_grids_are_refused():
    with pytest.raises(grids.GridError, match="not from a refinement run"):
        grids.from_refinement({**refined_cell(), "refined": False}, verdicts())


def test_written_grid_names_its_generator(tmp_path):
    data = json.loads(commit(tmp_path).read_text())

    assert data["generated_by"].startswith("make grids") and data["run"] == "test"


def test_timing_part_runs_the_reference_points():
    part = {**characterise.parts(grid_of(SLICES), 1)[0], "reference_points": [(0.1224745, 0.00356533, 8.0)]}
    points = Points(Synthetic(smooth))
    characterise.run_part(points, part)
    strike = characterise.raw(points)["strike"]

    assert [(e["transition"], e["load"], e["charge"]) for e in strike if e["charge"]] == [(0.1224745, 0.00356533, 8.0)]
    assert strike[-1]["soft_delay"] == pytest.approx(smooth(0.1224745, 8.0, 0.00356533))


def test_reference_points_are_those_of_the_decks_of_the_arc_edge():
    from jeqcrit import cli

    assert cli.reference_points(CORNER, CELL, "A_Y", "rise") == [(0.1224745, 0.00356533, 8.0)]
    assert cli.reference_points(CORNER, CELL, "B_Y", "rise") == []


def test_reference_only_run_keeps_the_raw_points_and_writes_no_table():
    part = {"part": "reference", "reference_points": [(0.1224745, 0.00343455, 8.0)], "top_transition": 1.5}
    points = Points(Synthetic(smooth))
    characterise.run_part(points, part)
    entry = characterise.reference_entry([{**part, "raw": characterise.raw(points), "runs": {"count": points.bench.runs}}])

    assert [(e["transition"], e["load"], e["charge"]) for e in entry["raw"]["strike"]] == [
        (0.1224745, 0.00343455, 0.0), (0.1224745, 0.00343455, 8.0)]
    assert entry["timing"]["status"] == "failed" and entry["soft_delay"]["status"] == "failed"
    assert points.bench.runs == 3


def test_reference_plan_has_a_job_for_each_edge_with_a_deck():
    from pathlib import Path
    from jeqcrit import cli, corners

    tasks = cli.reference_plan(corners.get(CORNER), ["sky130_fd_sc_hd__dfxtp_1"], Path("nets"), Path("runs"))

    assert sorted(task[1]["edge"] for task in tasks) == ["fall", "rise"]
    assert all(task[1]["part"] == "reference" and len(task[1]["reference_points"]) == 1 for task in tasks)
