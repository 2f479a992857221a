import json

import numpy as np
import pytest

from jeqcrit import characterise, grids
from jeqcrit.characterise import Points

from test_characterise import Synthetic, smooth

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_1"
TIMING = {"index_1": [0.01, 0.1, 1.5], "index_2": [0.0005, 0.005, 0.05]}
SOFT = {"index_1": [0.02, 0.1, 0.6], "index_2": [0.0, 1.0, 4.0, 16.0], "index_3": [0.0005, 0.005, 0.05]}


def commit(tmp_path, soft=SOFT, cell=CELL, corner=CORNER):
    arcs = {"A_Y": {edge: {"timing": TIMING, "soft_delay": soft, "seconds_per_run": 0.1}
                    for edge in ("rise", "fall")}}
    return grids.write(corner, cell, arcs, "make grids RUN=test", "test", root=tmp_path)


def test_good_grid_is_read(tmp_path):
    commit(tmp_path)
    grid = grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)

    assert grid["timing"] == [TIMING["index_1"], TIMING["index_2"]]
    assert grid["soft_delay"][1] == SOFT["index_2"]
    assert grid["left_out"] is None


def test_missing_grid_fails(tmp_path):
    with pytest.raises(grids.GridError, match="no committed grid"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_garbled_grid_fails(tmp_path):
    file = commit(tmp_path)
    file.write_text(file.read_text()[:-40])
    with pytest.raises(grids.GridError, match="garbled"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_unsorted_axis_fails(tmp_path):
    commit(tmp_path, soft={**SOFT, "index_3": [0.005, 0.0005, 0.05]})
    with pytest.raises(grids.GridError, match="not strictly increasing"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_text_in_an_axis_fails(tmp_path):
    commit(tmp_path, soft={**SOFT, "index_2": [0.0, "1.0", 4.0]})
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
    commit(tmp_path, soft={**SOFT, "index_2": [0.25, 1.0, 4.0]})
    with pytest.raises(grids.GridError, match="start at 0"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def cap_axes(points):
    return {"index_1": [0.1], "index_2": [0.0] + [1.0 + k for k in range(points - 1)], "index_3": [0.005]}


def test_grid_at_the_cap_passes_and_one_over_fails(tmp_path):
    commit(tmp_path, soft=cap_axes(grids.SOFT_CAP))
    assert grids.size(grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)["soft_delay"]) == grids.SOFT_CAP

    commit(tmp_path, soft=cap_axes(grids.SOFT_CAP + 1))
    with pytest.raises(grids.GridError, match=f"over the cap of {grids.SOFT_CAP}"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_refinement_past_the_cap_fails_with_its_figures():
    def curved(t, q, c):
        return 0.3 * (1 - 2.718281828 ** (-q / 6.0))

    axes = dict(transitions=(0.02, 0.1, 0.6), loads=(0.0005, 0.005, 0.05), charges=(0.0, 1.0, 4.0, 16.0, 64.0))
    free = characterise.soft_delay(Points(Synthetic(curved)), **axes)
    size = len(free["index_1"]) * len(free["index_2"]) * len(free["index_3"])
    at_cap = characterise.soft_delay(Points(Synthetic(curved)), cap=size, **axes)
    below = characterise.soft_delay(Points(Synthetic(curved)), cap=size - 1, **axes)

    assert free["status"] == "ok" and at_cap["status"] == "ok"
    assert below["status"] == "failed" and f"over the cap of {size - 1}" in below["reason"]


def grid_of(axes):
    return {"timing": [TIMING["index_1"], TIMING["index_2"]], "soft_delay": axes, "left_out": None}


def test_slices_cover_the_transitions_exactly_once():
    axes = [[0.01, 0.02, 0.05, 0.1, 0.3], [0.0, 1.0, 4.0], [0.0005, 0.005]]
    for slices in (1, 2, 3, 5, 9):
        found = [t for part in characterise.parts(grid_of(axes), slices) if part["part"] == "soft_delay"
                 for t in part["transitions"]]
        assert sorted(found) == axes[0]
        assert len(found) == len(set(found))


def run_jobs(bench_factory, grid, slices):
    results = []
    for part in characterise.parts(grid, slices):
        points = Points(bench_factory())
        characterise.run_part(points, part)
        results.append({**part, "raw": characterise.raw(points), "runs": {"count": points.bench.runs}})
    return characterise.edge_entry(grid, results)


def test_sliced_edge_equals_the_whole_edge():
    axes = [[0.02, 0.1, 0.6], [0.0, 1.0, 4.0, 16.0], [0.0005, 0.005, 0.05]]
    whole = run_jobs(lambda: Synthetic(smooth), grid_of(axes), 1)
    sliced = run_jobs(lambda: Synthetic(smooth), grid_of(axes), 3)

    assert whole["soft_delay"]["status"] == "ok"
    assert sliced["soft_delay"] == whole["soft_delay"]
    assert sliced["timing"] == whole["timing"]
    assert whole["soft_delay"]["values"][2][3][1] == pytest.approx(smooth(0.6, 16.0, 0.005))


def test_sliced_edge_equals_the_refinement_tables():
    axes = dict(transitions=(0.02, 0.1, 0.6), loads=(0.0005, 0.005, 0.05), charges=(0.0, 1.0, 4.0, 16.0, 64.0))
    refined = characterise.soft_delay(Points(Synthetic(smooth)), **axes)
    grid = grid_of([refined["index_1"], refined["index_2"], refined["index_3"]])
    sliced = run_jobs(lambda: Synthetic(smooth), grid, 2)["soft_delay"]

    assert np.allclose(sliced["values"], refined["values"], rtol=1e-12, atol=0)
    assert np.allclose(sliced["window"]["values"], refined["window"]["values"], rtol=1e-12, atol=0)


def test_failed_run_on_a_committed_grid_fails_the_table():
    axes = [[0.02, 0.1], [0.0, 1.0, 4.0, 16.0], [0.0005, 0.005]]
    entry = run_jobs(lambda: Synthetic(smooth, fail_at=4.0), grid_of(axes), 2)

    assert entry["soft_delay"]["status"] == "failed"
    assert {f["charge"] for f in entry["soft_delay"]["failed"]} == {4.0}


def test_falling_curve_on_a_committed_grid_fails_the_table():
    axes = [[0.02, 0.1], [0.0, 1.0, 4.0, 16.0], [0.0005, 0.005]]
    entry = run_jobs(lambda: Synthetic(lambda t, q, c: 0.01 * q if q < 10 else 0.001), grid_of(axes), 1)

    assert entry["soft_delay"]["status"] == "failed" and entry["soft_delay"]["falls"]


def test_crashed_slice_fails_the_table():
    axes = [[0.02, 0.1], [0.0, 1.0], [0.0005, 0.005]]
    grid = grid_of(axes)
    timing_part = characterise.parts(grid, 1)[0]
    points = Points(Synthetic(smooth))
    characterise.run_part(points, timing_part)
    results = [{**timing_part, "raw": characterise.raw(points), "runs": {"count": 9}},
               {"error": "BrokenProcessPool: worker died", "job": {"part": "soft_delay"}}]
    entry = characterise.edge_entry(grid, results)

    assert entry["timing"]["status"] == "ok"
    assert entry["soft_delay"]["status"] == "failed" and "crashed" in entry["soft_delay"]["reason"]


def refined_cell(status="ok"):
    soft = {"status": status, "index_1": SOFT["index_1"], "index_2": SOFT["index_2"], "index_3": SOFT["index_3"],
            "rounds": [{"round": 0, "worst": []}], "reason": "refinement does not converge"}
    edge = {"timing": {"status": "ok", **TIMING}, "soft_delay": soft, "runs": [{"count": 720, "seconds": 72.0}]}
    return {"cell": CELL, "refined": True,
            "arcs": [{"name": "A_Y", "related": "A", "pin": "Y", "rise": edge, "fall": edge}]}


def verdicts(status="pass"):
    return {("A", "Y", edge, table): {"table": table, "status": status, "worst": None}
            for edge in ("rise", "fall") for table in ("soft_delay", "window", "injected_charge")}


def test_grid_is_committed_only_after_playback_passes():
    passed = grids.from_refinement(refined_cell(), verdicts())
    missed = grids.from_refinement(refined_cell(), verdicts("miss"))

    assert passed["A_Y"]["rise"]["soft_delay"]["index_2"] == SOFT["index_2"]
    assert passed["A_Y"]["rise"]["refinement"]["runs_per_point"] == pytest.approx(720 / 36)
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
    part = {**characterise.parts(grid_of([[0.02], [0.0, 1.0], [0.005]]), 1)[0],
            "reference_points": [(0.1224745, 0.00356533, 8.0)]}
    points = Points(Synthetic(smooth))
    characterise.run_part(points, part)
    strike = characterise.raw(points)["strike"]

    assert [(e["transition"], e["load"], e["charge"]) for e in strike if e["charge"]] == [(0.1224745, 0.00356533, 8.0)]
    assert strike[-1]["soft_delay"] == pytest.approx(smooth(0.1224745, 8.0, 0.00356533))


def test_reference_points_are_those_of_the_decks_of_the_arc_edge():
    from jeqcrit import cli

    assert cli.reference_points(CORNER, CELL, "A_Y", "rise") == [(0.1224745, 0.00356533, 8.0)]
    assert cli.reference_points(CORNER, CELL, "B_Y", "rise") == []
