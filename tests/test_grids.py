import json
import re

import numpy as np
import pytest

from jeqcrit import characterise, grids, refine
from jeqcrit.points import Points

from synthetic import Synthetic
from test_refine import moving, refined_once


def smooth(t, q, c):
    return 0.002 * q * (1 + t) * (1 + 10 * c)

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_1"
TIMING = {"index_1": [0.01, 0.1, 1.5], "index_2": [0.0005, 0.005, 0.05]}
WINDOW = {"index_1": [0.01, 0.1, 1.5], "index_2": [0.0, 0.005, 0.05]}



def lines(*pairs):
    return [{"charge": q, "transitions": list(transitions)} for q, transitions in pairs]


# 9 + 9 + 8 points, on 4, 3 and 4 distinct transitions
SLICES = [{"load": 0.0, "lines": lines((0.0, [0.01]), (1.0, [0.01, 0.1, 1.5]), (4.0, [0.01, 0.03, 0.1, 1.5]),
                                          (16.0, [0.01]))},
          {"load": 0.005, "lines": lines((0.0, [0.01]), (1.0, [0.01]), (2.0, [0.01, 1.5]), (4.0, [0.01, 0.1, 1.5]),
                                         (16.0, [0.01, 1.5]))},
          {"load": 0.05, "lines": lines((0.0, [0.01]), (4.0, [0.01, 0.3, 1.5]), (16.0, [0.01, 0.1, 0.3, 1.5]))}]
SOFT = {"slices": SLICES}


def commit(tmp_path, soft=SOFT, cell=CELL, corner=CORNER):
    arcs = {"A_Y": {edge: {"timing": TIMING, "window": WINDOW, "soft_delay": soft, "seconds_per_run": 0.1}
                    for edge in ("rise", "fall")}}
    return grids.write(corner, cell, arcs, "make grids RUN=test", "test", root=tmp_path)


def test_good_grid_is_read(tmp_path):
    commit(tmp_path)
    grid = grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)

    assert grid["timing"] == [TIMING["index_1"], TIMING["index_2"]]
    assert grid["window"] == [WINDOW["index_1"], WINDOW["index_2"]]
    assert grid["soft_delay"] == SLICES
    assert grid["left_out"] is None


def test_missing_grid_fails(tmp_path):
    with pytest.raises(grids.GridError, match="no committed grid"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_truncated_grid_fails_with_its_name(tmp_path):
    file = commit(tmp_path)
    file.write_text(file.read_text()[:-40])
    with pytest.raises(grids.GridError, match=f"{re.escape(str(file))} is garbled"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_garbled_grid_fails_with_its_name(tmp_path):
    file = commit(tmp_path)
    file.write_text(file.read_text().replace('"arcs":', '"arcs";', 1))
    with pytest.raises(grids.GridError, match=f"{re.escape(str(file))} is garbled"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def with_slice(number, **change):
    return {"slices": [dict(entry, **change) if k == number else entry for k, entry in enumerate(SLICES)]}


def with_line(number, charge, transitions):
    changed = [dict(line, transitions=transitions) if line["charge"] == charge else line
               for line in SLICES[number]["lines"]]
    return with_slice(number, lines=changed)


@pytest.mark.parametrize("soft, match", [
    (with_slice(1, lines=lines((0.0, [0.01]), (2.0, [0.01]), (1.0, [0.01]))), "charges are not strictly increasing"),
    (with_line(0, 4.0, [0.01, 0.1, 0.03, 1.5]), "transitions are not strictly increasing"),
    (with_line(0, 4.0, [0.01, 0.03, "0.1", 1.5]), "not a positive number"),
    (with_line(0, 4.0, [0.0, 0.03, 0.1, 1.5]), "not a positive number"),
    (with_line(2, 4.0, [0.01, 0.3, 1.2]), "not over 0.01 to 1.5 ns"),
    (with_line(2, 4.0, [0.02, 0.3, 1.5]), "not over 0.01 to 1.5 ns"),
    (with_line(1, 1.0, [1.6]), "outside 0.01 to 1.5 ns"),
    (with_line(1, 1.0, []), "has no transitions"),
    (with_slice(1, lines=[]), "has no charge lines"),
    (with_slice(2, load=0.004), "loads are not strictly increasing"),
    (with_slice(2, load="0.05"), "has no added load"),
    (with_slice(2, load=-0.05), "has no added load"),
    (with_slice(0, load=0.0001), "first slice must be at an added load of exactly 0"),
    (with_slice(2, lines=lines((0.25, [0.01]), (4.0, [0.01]))), "start at 0"),
])
def test_garbled_soft_delay_grid_fails(tmp_path, soft, match):
    commit(tmp_path, soft=soft)
    with pytest.raises(grids.GridError, match=match):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_a_window_grid_that_does_not_start_at_no_added_load_fails(tmp_path):
    file = commit(tmp_path)
    data = json.loads(file.read_text())
    data["arcs"]["A_Y"]["rise"]["window"]["index_2"] = [0.0005, 0.005, 0.05]
    file.write_text(json.dumps(data))

    with pytest.raises(grids.GridError, match="window: the added load must start at 0"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_a_soft_delay_grid_without_a_window_grid_fails(tmp_path):
    file = commit(tmp_path)
    data = json.loads(file.read_text())
    del data["arcs"]["A_Y"]["rise"]["window"]
    file.write_text(json.dumps(data))

    with pytest.raises(grids.GridError, match="window is not a table of axes"):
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


def test_grid_at_the_cap_passes_and_one_over_fails(tmp_path, monkeypatch):
    commit(tmp_path)
    monkeypatch.setattr(grids, "SOFT_CAPS", {"sequential": 2000, "gate": 26})
    assert grids.slices_size(grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)["soft_delay"]) == 26

    monkeypatch.setattr(grids, "SOFT_CAPS", {"sequential": 2000, "gate": 25})
    with pytest.raises(grids.GridError, match="over the cap of 25"):
        grids.committed(CORNER, CELL, "A_Y", "rise", tmp_path)


def test_a_gate_has_twice_the_cap_of_a_flop():
    assert grids.soft_cap("sky130_fd_sc_hd__inv_1") == 4000
    assert grids.soft_cap("sky130_fd_sc_hd__dfxtp_1") == grids.soft_cap("sky130_fd_sc_hd__dlclkp_2") == 2000


def test_each_kind_of_cell_has_its_run_limit():
    assert grids.run_limit("sky130_fd_sc_hd__inv_1") == grids.RUN_LIMITS["gate"]
    assert grids.run_limit("sky130_fd_sc_hd__dfxtp_1") == grids.RUN_LIMITS["sequential"]
    assert min(grids.RUN_LIMITS.values()) >= 52133


def grid_of(slices):
    return {"timing": [TIMING["index_1"], TIMING["index_2"]], "window": [WINDOW["index_1"], WINDOW["index_2"]],
            "soft_delay": slices, "left_out": None}


def test_jobs_hold_every_slice_exactly_once():
    slices = [dict(entry, load=load) for entry, load in zip(SLICES * 3, [0.0] + [0.0005 * 2 ** k for k in range(8)])]
    for jobs in (1, 2, 3, 5, 12):
        found = [entry["load"] for part in characterise.parts(grid_of(slices), jobs) if part["part"] == "soft_delay"
                 for entry in part["slices"]]
        assert sorted(found) == [entry["load"] for entry in slices]


def test_jobs_are_dealt_to_about_equal_size():
    slices = [dict(entry, load=load) for entry, load in zip(SLICES * 3, [0.0] + [0.0005 * 2 ** k for k in range(8)])]
    sizes = [grids.slices_size(part["slices"]) for part in characterise.parts(grid_of(slices), 3)[1:]]

    assert sum(sizes) == 3 * 26 and max(sizes) - min(sizes) <= 2


def run_jobs(bench_factory, grid, jobs):
    results = []
    for part in characterise.parts(grid, jobs):
        bench = bench_factory()
        bench.real_filter = part["part"] in characterise.FILTERED
        points = Points(bench)
        characterise.run_part(points, part)
        results.append({**part, "raw": characterise.raw(points), "runs": {"count": points.bench.runs}})
    return characterise.edge_entry(grid, results)


def test_sliced_edge_equals_the_whole_edge():
    whole = run_jobs(lambda: Synthetic(smooth), grid_of(SLICES), 1)
    sliced = run_jobs(lambda: Synthetic(smooth), grid_of(SLICES), 3)

    assert whole["soft_delay"]["status"] == "ok"
    assert sliced["soft_delay"] == whole["soft_delay"]
    assert sliced["timing"] == whole["timing"]
    last = whole["soft_delay"]["slices"][2]["lines"][2]
    assert last["transitions"] == [0.01, 0.1, 0.3, 1.5]
    assert last["values"][-1] == pytest.approx(smooth(1.5, 16.0, 0.05))


def test_sliced_edge_equals_the_refinement_tables():
    refined, _ = refined_once("moving")
    grid = grid_of([{"load": entry["load"], "lines": [{key: line[key] for key in ("charge", "transitions")}
                                                      for line in entry["lines"]]}
                    for entry in refined["slices"]])
    sliced = run_jobs(lambda: Synthetic(moving), grid, 2)["soft_delay"]

    assert refined["status"] == "ok" and sliced["status"] == "ok"
    for mine, theirs in zip(sliced["slices"], refined["slices"]):
        for line, other in zip(mine["lines"], theirs["lines"]):
            assert line["transitions"] == other["transitions"]
            assert np.allclose(line["values"], other["values"], rtol=1e-12, atol=0)


def test_a_part_runs_each_transition_of_a_slice_once_clean_and_once_without_charge():
    counted = []

    def bench():
        synthetic = Synthetic(smooth)
        counted.append(synthetic)
        return synthetic

    run_jobs(bench, grid_of(SLICES), 1)

    # 4 + 3 + 4 distinct transitions, each a clean and a reference run, and
    # 8 + 8 + 7 struck points
    assert counted[1].runs == 2 * 11 + 23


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


THINNING = {"before": {"slices": 5, "lines": 40, "points": 120}, "after": {"slices": 3, "lines": 12, "points": 26}}


def refined_cell(status="ok"):
    slices = [{"load": entry["load"], "lines": [dict(line, values=[0.001] * len(line["transitions"]))
                                                for line in entry["lines"]]} for entry in SLICES]
    soft = {"status": status, "slices": slices, "rounds": [{"round": 0, "worst": []}],
            "reason": "refinement does not converge"}
    if status == "ok":
        soft["thinning"] = THINNING
    edge = {"timing": {"status": "ok", **TIMING}, "window": {"status": "ok", **WINDOW}, "soft_delay": soft,
            "runs": [{"count": 20, "seconds": 2.0}, {"count": 700, "seconds": 70.0}]}
    return {"cell": CELL, "refined": True,
            "arcs": [{"name": "A_Y", "related": "A", "pin": "Y", "rise": edge, "fall": edge}]}


def verdicts(status="pass"):
    return {("A", "Y", edge, table): {"table": table, "status": status, "worst": None}
            for edge in ("rise", "fall") for table in ("soft_delay", "window", "injected_charge")}


def test_grid_is_committed_only_after_playback_passes():
    passed = grids.from_refinement(refined_cell(), verdicts())
    missed = grids.from_refinement(refined_cell(), verdicts("miss"))

    assert passed["A_Y"]["rise"]["soft_delay"]["slices"] == SLICES
    assert passed["A_Y"]["rise"]["window"] == WINDOW
    assert passed["A_Y"]["rise"]["refinement"]["runs_per_point"] == round(720 / 26, 2)
    assert passed["A_Y"]["rise"]["seconds_per_run"] == 0.1
    assert passed["A_Y"]["rise"]["refinement"]["thinning"] == THINNING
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


def test_the_first_soft_delay_part_runs_the_reference_points_and_the_window_grid():
    timing, first, second = characterise.parts(grid_of(SLICES), 2)
    ran = {}
    for part in (timing, first, second):
        points = Points(Synthetic(smooth, real_filter=part["part"] != "timing"))
        reference = [(0.1224745, 0.00356533, 8.0)] if part is first else []
        characterise.run_part(points, {**part, "reference_points": reference})
        ran[id(part)] = characterise.raw(points)
    strike = ran[id(first)]["strike"]
    window = {(e["transition"], e["load"]) for e in ran[id(first)]["filter_clean"]}

    assert first["window"] == [WINDOW["index_1"], WINDOW["index_2"]] and second["window"] is None
    assert [(e["transition"], e["load"], e["charge"]) for e in strike
            if e["charge"] == 8.0] == [(0.1224745, 0.00356533, 8.0)]
    assert {(t, c) for t in WINDOW["index_1"] for c in WINDOW["index_2"]} <= window
    assert set(ran[id(timing)]) == {"clean", "strike"} and not ran[id(timing)]["strike"]


def test_window_table_reads_the_soft_delay_bench_and_not_the_timing_bench():
    entry = run_jobs(lambda: Synthetic(smooth), grid_of(SLICES), 2)
    soft_bench = {"filter_clean": entry["raw"]["filter_clean"]}

    assert entry["window"]["status"] == "ok"
    assert entry["window"]["window"] == characterise.window_table(soft_bench, grid_of(SLICES)["window"])["window"]
    assert characterise.window_table({"clean": entry["raw"]["clean"]}, grid_of(SLICES)["window"])["status"] == "failed"
    assert entry["window"]["window"][1][2] == pytest.approx(0.02 + 0.4 * 0.1 + 7 * 0.05)


def test_reference_points_are_those_of_the_decks_of_the_arc_edge():
    from jeqcrit.commands.characterise import reference_points

    assert reference_points(CORNER, CELL, "A_Y", "rise") == [(0.1224745, 0.00356533, 8.0)]
    assert reference_points(CORNER, CELL, "B_Y", "rise") == []


def test_reference_only_run_keeps_the_raw_points_and_writes_no_table():
    part = {"part": "reference", "reference_points": [(0.1224745, 0.00343455, 8.0)]}
    points = Points(Synthetic(smooth))
    characterise.run_part(points, part)
    entry = characterise.reference_entry([{**part, "raw": characterise.raw(points), "runs": {"count": points.bench.runs}}])

    assert [(e["transition"], e["load"], e["charge"]) for e in entry["raw"]["strike"]] == [
        (0.1224745, 0.00343455, 0.0), (0.1224745, 0.00343455, 8.0)]
    assert entry["timing"]["status"] == "failed" and entry["soft_delay"]["status"] == "failed"
    assert points.bench.runs == 3


def test_reference_plan_has_a_job_for_each_edge_with_a_deck():
    from pathlib import Path
    from jeqcrit import corners
    from jeqcrit.commands.characterise import reference_plan

    tasks = reference_plan(corners.get(CORNER), ["sky130_fd_sc_hd__dfxtp_1"], Path("nets"), Path("runs"))

    assert sorted(task[1]["edge"] for task in tasks) == ["fall", "rise"]
    assert all(task[1]["part"] == "reference" and len(task[1]["reference_points"]) == 1 for task in tasks)
