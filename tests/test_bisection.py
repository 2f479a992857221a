import json
import math

import pytest

from jeqcrit import bisection, cli, lookup, table
from jeqcrit.grids import TRANSITIONS

import project
from project import CHECKOUT
from synthetic import Synthetic

LIB = CHECKOUT / "lib" / "jeqcrit_sky130_fd_sc_hd__tt_025C_1v80.lib"
POINTS = CHECKOUT / "tests" / "cases" / "critical_charge_tt_025C_1v80.json"
EDGES = [("sky130_fd_sc_hd__dfxtp_1", "CLK", "Q"), ("sky130_fd_sc_hd__dlxtp_1", "D", "Q"),
         ("sky130_fd_sc_hd__dlxtp_1", "GATE", "Q"), ("sky130_fd_sc_hd__dlclkp_2", "CLK", "GCLK"),
         ("sky130_fd_sc_hd__inv_1", "A", "Y")]


class Counted:
    def __init__(self, curve):
        self.curve = curve
        self.charges = []

    def __call__(self, charge):
        self.charges.append(charge)
        return self.curve(charge)


def test_bisection_finds_the_root_of_a_monotone_curve():
    curve = Counted(lambda q: 1e-3 * q ** 1.5)
    found = bisection.bisect(curve, 1e-3 * 7.3 ** 1.5)

    assert found == pytest.approx(7.3, rel=1e-3)
    assert len(curve.charges) <= bisection.STEPS


@pytest.mark.parametrize("target", [1e-6, 1.0], ids=["below the bracket", "above the bracket"])
def test_a_bracket_without_a_root_uses_its_steps_and_fails(target):
    curve = Counted(lambda q: 1e-3 * q)

    with pytest.raises(bisection.BisectionFailed):
        bisection.bisect(curve, target)
    assert len(curve.charges) == bisection.STEPS


@pytest.mark.parametrize("target", [0.0205, 0.128], ids=["flat below the target", "root at the bracket's end"])
def test_a_curve_below_the_target_towards_the_bracket_end_stops_at_its_steps(target):
    curve = Counted(lambda q: 1e-3 * min(q, 20.0) if target < 0.1 else 1e-3 * q)

    with pytest.raises(bisection.BisectionFailed, match="stays below"):
        bisection.bisect(curve, target)
    assert len(curve.charges) == bisection.STEPS and max(curve.charges) < bisection.HIGHEST


FILTER = 0.002


def tables():
    # soft delay rises as 1.5 ps a fC at 0.01 ns on total loads of 2 and 50 fF
    index_1, index_2, index_3 = [0.01, 1.5], [0.0, 1.0, 8.0, 64.0], [0.002, 0.05]
    slices = [table.Slice(c, [table.Line(q, index_1, [1.5e-3 * q * (1 + t) for t in index_1]) for q in index_2],
                          (index_1[0], index_1[-1])) for c in index_3]
    return {("cell", "A", "Y", "rise"): {"soft_delay": table.SlicedTable(slices)}}


def result(*points):
    return {"cell": "cell", "related": "A", "pin": "Y", "edge": "rise", "points": list(points)}


def point(bisected, soft_delay=1.5e-3 * 8.0 * 1.01, **fields):
    # load is the capacitor added beside the filter, so the lookup reads the first slice
    return {"where": "first all", "transition": 0.01, "load": 0.0, "soft_delay": soft_delay, "bisected": bisected,
            "runs": 16, "seconds": 1.0, **fields}


def judged(*points):
    return bisection.judge([result(*points)], tables(), FILTER)[0]


def test_the_lookup_reads_the_table_at_the_added_load_plus_the_filter():
    verdict = judged(point(8.0))

    assert verdict["points"][0]["table"] == pytest.approx(8.0, rel=1e-9)
    assert verdict["status"] == "pass"


@pytest.mark.parametrize("share, status", [(1.0499, "pass"), (1.0501, "miss")])
def test_the_bound_is_five_percent_of_the_bisected_charge(share, status):
    # the table gives 8 fC, so a bisected charge of 8 / share is off by share - 1 of itself
    verdict = judged(point(8.0 / share))

    assert verdict["status"] == status
    assert verdict["worst"]["error_pct"] == pytest.approx(100 * (share - 1), rel=1e-6)


def errors(*values):
    return [{"error_pct": value} for value in values]


@pytest.mark.parametrize("values, worst", [((3.0, -4.0), -4.0), ((-3.0, 4.5), 4.5), ((4.9, -4.89), 4.9)])
@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_error_is_the_largest_in_either_direction_and_order(values, worst, order):
    assert bisection.worst(errors(*values)[::order])["error_pct"] == worst


def test_worst_of_no_compared_point_is_none():
    assert bisection.worst([]) is None
    assert bisection.worst([{"failed": "run failed: no convergence"}]) is None


def test_a_lookup_out_of_range_fails_the_edge():
    verdict = judged(point(8.0), point(8.0, soft_delay=0.2))

    assert verdict["status"] == "failed" and "lookup failed" in verdict["points"][1]["failed"]


def test_a_failed_point_fails_the_edge_even_beside_passing_ones():
    failed = {key: value for key, value in point(8.0).items() if key != "bisected"}
    verdict = judged(point(8.0), {**failed, "failed": "run failed: no convergence"})

    assert verdict["status"] == "failed" and verdict["worst"]["error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_an_edge_without_a_table_is_absent():
    verdict = bisection.judge([{**result(point(8.0)), "edge": "fall"}], tables(), FILTER)[0]

    assert verdict["status"] == "absent"


def bench_point(target):
    return {"cell": "cell", "related": "A", "pin": "Y", "edge": "rise", "transition": 0.1, "load": 0.003,
            "soft_delay": target}


def test_a_point_on_the_bench_is_bisected_from_its_clean_and_reference_runs():
    bench = Synthetic(lambda t, q, c: 2e-3 * q / (1 + 100 * c))
    entry = bisection.measure(bench, bench_point(2e-3 * 5.5 / 1.3))

    assert entry["bisected"] == pytest.approx(5.5, rel=1e-3)
    assert entry["runs"] == 2 + len(entry["steps"]) and len(entry["steps"]) <= bisection.STEPS


def test_a_failed_run_fails_the_point_and_gives_no_charge():
    # the first step of the bracket from 1/32 to 128 fC is at 2 fC
    bench = Synthetic(lambda t, q, c: 2e-3 * q, fail_at=math.sqrt(bisection.LOWEST * bisection.HIGHEST))
    entry = bisection.measure(bench, bench_point(0.01))

    assert "bisected" not in entry and entry["failed"] == "run failed: no convergence"
    assert bisection.judge([result(entry)], tables(), FILTER)[0]["status"] == "failed"


def test_a_bench_curve_without_a_root_fails_the_point():
    entry = bisection.measure(Synthetic(lambda t, q, c: 1e-4 * min(q, 4.0)), bench_point(0.01))

    assert "bisected" not in entry and entry["failed"].startswith("bisection failed")
    assert entry["runs"] == 2 + bisection.STEPS


def test_a_missing_points_file_fails(tmp_path):
    with pytest.raises(bisection.PointsError, match="is missing"):
        bisection.read_points(tmp_path / "points.json", "tt_025C_1v80")


@pytest.mark.parametrize("text", ['{"corner": "tt_025C_1v80", "points": [', '[]',
                                  '{"corner": "tt_025C_1v80", "points": []}',
                                  '{"corner": "ss_100C_1v60", "points": [{}]}',
                                  '{"corner": "tt_025C_1v80", "points": [{"cell": "c", "edge": "rise"}]}'])
def test_a_garbled_points_file_fails(tmp_path, text):
    path = tmp_path / "points.json"
    path.write_text(text)

    with pytest.raises(bisection.PointsError):
        bisection.read_points(path, "tt_025C_1v80")


def test_a_point_with_a_bad_target_fails(tmp_path):
    path = tmp_path / "points.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "points": [{**bench_point(0.0)}]}))

    with pytest.raises(bisection.PointsError, match="soft_delay 0.0"):
        bisection.read_points(path, "tt_025C_1v80")


def committed():
    return bisection.read_points(POINTS, "tt_025C_1v80")["points"]


@pytest.fixture(scope="module")
def written():
    return lookup.soft_delay_tables(LIB)


def test_the_committed_points_cover_every_soft_delay_edge_of_the_sample(written):
    points = committed()
    sample = {(cell, related, pin, edge) for cell, related, pin in EDGES for edge in ("rise", "fall")}

    assert {key for key in written if key[0] in {cell for cell, *_ in EDGES}} == sample
    for key in sample:
        drawn = [p for p in points if (p["cell"], p["related"], p["pin"], p["edge"]) == key and "name" not in p]
        wheres = {p["where"] for p in drawn}
        assert {where for where, _ in bisection.WHERES} <= wheres, key
        assert {p["part"] for p in drawn} == {"steep", "flat"}, key
        assert any(p["transition"] < TRANSITIONS[1] for p in drawn), key
        assert any(p["transition"] > TRANSITIONS[-2] for p in drawn), key
        assert sum(TRANSITIONS[0] < p["transition"] < 3 * TRANSITIONS[0] for p in drawn) >= 2, key


def test_the_committed_points_lie_off_the_grid_in_every_axis(written):
    capacitance = lookup.filter_capacitance(LIB)
    # the points of the cells that only make library writes were drawn on its Liberty, which is not committed
    library = {p["cell"] for p in committed() if (p["cell"], p["related"], p["pin"], p["edge"]) not in written}
    assert library == {"sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__edfxtp_1"}
    for p in committed():
        if "name" in p or p["cell"] in library:
            continue
        model = written[p["cell"], p["related"], p["pin"], p["edge"]]["soft_delay"]
        total = p["load"] + capacitance
        assert not any(math.isclose(total, load, rel_tol=1e-6) for load in model.loads), p
        assert model.loads[0] <= total <= model.loads[-1], p
        curve = model.curve(p["transition"], total)
        assert p["charge"] not in curve.axis and 0 < p["charge"] < curve.axis[-1], p
        assert model.charge(p["transition"], total, p["soft_delay"]) == pytest.approx(p["charge"], rel=1e-5), p


def test_the_charge_lookup_cases_join_the_committed_points():
    cases = json.loads((CHECKOUT / "tests" / "cases" / "charge_lookup_tt_025C_1v80.json").read_text())["points"]
    joined = {p["name"]: p for p in committed() if "name" in p}

    assert set(joined) == {case["name"] for case in cases}
    for case in cases:
        assert joined[case["name"]]["soft_delay"] == case["soft_delay_run"]
        assert joined[case["name"]]["load"] == case["load"]


@pytest.mark.parametrize("text", [None, "{"], ids=["missing", "garbled"])
def test_the_command_names_a_bad_points_file_in_one_line(tmp_path, monkeypatch, capsys, text):
    project.enter(tmp_path, monkeypatch)
    if text is not None:
        (tmp_path / "points.json").write_text(text)

    assert cli.main(["bisection", "--cases", "points.json"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.splitlines()) == 1 and "points.json" in captured.err


def test_drawing_with_append_keeps_the_points_of_other_cells(tmp_path):
    out = tmp_path / "points.json"
    out.write_text(POINTS.read_text())
    before = json.loads(out.read_text())
    assert cli.main(["cases", "--draw-critical", "--seed", "5", "--cells", "dfxtp_1", "--lib", str(LIB),
                     "--out", str(out), "--append"]) == 0
    after = json.loads(out.read_text())
    others = [p for p in before["points"] if p["cell"] != "sky130_fd_sc_hd__dfxtp_1"]
    assert [p for p in after["points"] if p["cell"] != "sky130_fd_sc_hd__dfxtp_1"] == others
    drawn = [p for p in after["points"] if p["cell"] == "sky130_fd_sc_hd__dfxtp_1"]
    assert drawn and drawn != [p for p in before["points"] if p["cell"] == "sky130_fd_sc_hd__dfxtp_1"]
    assert after["seeds"] == before["seeds"] + [5] and len(after["generated_by"]) == len(before["generated_by"]) + 1
    assert after["generated_by"][-1].endswith("--append")


class Flat:
    """A table whose lookup gives one charge, so that only the case check can fail."""

    def __init__(self, charge):
        self.found = charge

    def charge(self, transition, load, soft_delay):
        return self.found


def case_verdict(bisected):
    key = ("sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", "fall")
    result = {"cell": key[0], "related": key[1], "pin": key[2], "edge": key[3],
              "points": [{"name": "fall_fast_clk", "where": "charge-lookup case", "charge": 45.0,
                          "transition": 0.02, "load": 0.005, "soft_delay": 0.15, "bisected": bisected,
                          "runs": 16, "seconds": 3.0}]}
    return bisection.judge([result], {key: {"soft_delay": Flat(bisected)}}, 0.0024)[0]


def test_a_case_is_judged_against_the_charge_its_run_value_was_measured_at():
    verdict = case_verdict(45.9)
    assert verdict["points"][0]["case_error_pct"] == pytest.approx(2.0)
    assert verdict["status"] == "failed"
    assert "bisection of case fall_fast_clk" in verdict["points"][0]["failed"]


@pytest.mark.parametrize("bisected, status", [(45.0 * 1.0099, "pass"), (45.0 * 1.0101, "failed"),
                                              (45.0 * 0.9901, "pass"), (45.0 * 0.9899, "failed")])
def test_a_case_bisected_just_inside_or_outside_one_percent(bisected, status):
    verdict = case_verdict(bisected)
    assert verdict["status"] == status
    assert verdict["points"][0]["error_pct"] == pytest.approx(0.0)
