import json

import pytest

from jeqcrit import bisection, cells, corners, pending, provenance
from jeqcrit.commands.common import lib_path
from jeqcrit.commands.gate import case_problems, gate, real_load_problems

import project

CELL = "sky130_fd_sc_hd__inv_1"


def verdict(edge, table, status):
    return {"cell": CELL, "related": "A", "pin": "Y", "edge": edge, "table": table, "status": status,
            "points": []}


RUN = "ci"


def results(tmp_path, corner, run=RUN):
    """A cell result and a Liberty file of run, as the gate finds them."""
    cell_path = tmp_path / "build" / "cells" / corner.name / f"{CELL}.json"
    cell_path.parent.mkdir(parents=True, exist_ok=True)
    cell_path.write_text(json.dumps({"cell": CELL, "corner": corner.name, "run": run, "arcs": []}))
    lib = tmp_path / lib_path(corner)
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(f"library (made_by_{run}) {{ }}\n")
    deck = tmp_path / "tests" / "cases" / "reference" / "inv_1_rise.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"* jeqcrit: cell={CELL} arc=A_Y edge=rise transition=0.1 load=0.001 charge=1 "
                    f"corner={corner.name}\n")
    return provenance.cell_files(corner.name, [CELL])[0], lib_path(corner)


POINTS = "tests/cases/critical_charge_tt_025C_1v80.json"


def critical_verdict(edge, status, points=()):
    worst = max(points, key=lambda p: abs(p.get("error_pct", 0)), default=None)
    return {"cell": CELL, "related": "A", "pin": "Y", "edge": edge, "status": status, "points": list(points),
            "worst": worst, "runs": 16 * len(points)}


def critical_report(tmp_path, run, read, verdicts):
    points = tmp_path / POINTS
    points.parent.mkdir(parents=True, exist_ok=True)
    if not points.exists():
        points.write_text('{"corner": "tt_025C_1v80", "points": []}')
    report = tmp_path / "build" / "checks" / "tt_025C_1v80" / "critical_charge.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({**provenance.record(run, [*read, POINTS]), "crashed": [], "verdicts": verdicts}))


def setup(tmp_path, monkeypatch, statuses, rows="", hand_status="pass", report_run=RUN, run=None, after=None,
          critical=None):
    project.enter(tmp_path, monkeypatch)
    corner = corners.get("tt_025C_1v80")
    cell_path, lib = results(tmp_path, corner)
    report = tmp_path / "build" / "checks" / corner.name / "playback.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    verdicts = [verdict(edge, table, statuses.get((edge, table), "pass"))
                for edge in ("rise", "fall") for table in ("soft_delay", "window", "injected_charge")]
    report.write_text(json.dumps({**provenance.record(report_run, [cell_path, lib]), "crashed": [],
                                  "verdicts": verdicts}))
    critical_report(tmp_path, report_run, [cell_path, lib],
                    critical if critical is not None else [critical_verdict(edge, "pass") for edge in ("rise", "fall")])
    hand = report.parent / "reference.json"
    hand.write_text(json.dumps({**provenance.record(report_run, [cell_path]),
                                "decks": [{"deck": "deck.sp", "status": hand_status}]}))
    (tmp_path / "pending").write_text(rows)
    cases = tmp_path / "cases.json"
    cases.write_text('{"points": []}')
    if after:
        after(cell_path, lib)
    return gate(corner, [CELL], tmp_path / "pending", "ci", cases, cases, run=run)


def test_all_passing_is_no_problem(tmp_path, monkeypatch):
    assert setup(tmp_path, monkeypatch, {}) == []


def test_a_written_table_that_missed_fails(tmp_path, monkeypatch):
    problems = setup(tmp_path, monkeypatch, {("fall", "soft_delay"): "miss"})

    assert len(problems) == 1 and "soft_delay_fall" in problems[0]


def test_an_absent_table_must_be_listed(tmp_path, monkeypatch):
    statuses = {("fall", "soft_delay"): "absent", ("fall", "window"): "absent"}
    unlisted = setup(tmp_path, monkeypatch, statuses)
    listed = setup(tmp_path, monkeypatch, statuses,
                   f"project:soft_delay:{CELL}/A_Y/fall/tt_025C_1v80 left out: worst error 7.1%\n")

    assert len(unlisted) == 1 and "not on the pending list" in unlisted[0]
    assert listed == []


def test_matching_reports_pass_for_the_run_named(tmp_path, monkeypatch):
    assert setup(tmp_path, monkeypatch, {}, run=RUN) == []


def test_a_report_of_another_run_fails_with_both_names(tmp_path, monkeypatch):
    problems = setup(tmp_path, monkeypatch, {}, report_run="sample")

    assert len(problems) == 3
    assert all("from run sample, not from run ci" in problem for problem in problems)


def test_results_of_another_run_fail(tmp_path, monkeypatch):
    problems = setup(tmp_path, monkeypatch, {}, run="grids")

    assert any(f"{CELL}.json are from run ci, not from run grids" in problem for problem in problems)
    assert any("playback.json is from run ci, not from run grids" in problem for problem in problems)


def test_a_cell_file_changed_after_playback_fails(tmp_path, monkeypatch):
    def rewrite(cell_path, lib):
        data = json.loads(cell_path.read_text())
        cell_path.write_text(json.dumps({**data, "arcs": [{"name": "A_Y"}]}))

    problems = setup(tmp_path, monkeypatch, {}, after=rewrite)

    assert len(problems) == 3
    assert all(f"{CELL}.json changed after build/checks/tt_025C_1v80/" in problem for problem in problems)


def test_a_liberty_rewritten_after_playback_fails(tmp_path, monkeypatch):
    def rewrite(cell_path, lib):
        lib.write_text("library (other) { }\n")

    problems = setup(tmp_path, monkeypatch, {}, after=rewrite)

    assert problems == [f"{lib_path(corners.get('tt_025C_1v80'))} changed after build/checks/tt_025C_1v80/{name} "
                        "read it" for name in ("playback.json", "critical_charge.json")]


def test_a_report_that_did_not_read_a_cell_fails(tmp_path, monkeypatch):
    def drop(cell_path, lib):
        path = cell_path.parents[2] / "checks" / "tt_025C_1v80" / "reference.json"
        data = json.loads(path.read_text())
        path.write_text(json.dumps({**data, "read": {}}))

    problems = setup(tmp_path, monkeypatch, {}, after=drop)

    assert problems == [f"build/checks/tt_025C_1v80/reference.json did not read "
                        f"build/cells/tt_025C_1v80/{CELL}.json"]


def test_a_report_without_what_it_read_fails(tmp_path, monkeypatch):
    def old_form(cell_path, lib):
        path = cell_path.parents[2] / "checks" / "tt_025C_1v80" / "playback.json"
        data = json.loads(path.read_text())
        del data["read"]
        path.write_text(json.dumps(data))

    problems = setup(tmp_path, monkeypatch, {}, after=old_form)

    assert problems == ["build/checks/tt_025C_1v80/playback.json names no files that it read"]


def test_a_garbled_report_fails(tmp_path, monkeypatch):
    def garble(cell_path, lib):
        (cell_path.parents[2] / "checks" / "tt_025C_1v80" / "reference.json").write_text("[{")

    problems = setup(tmp_path, monkeypatch, {}, after=garble)

    assert len(problems) == 1 and "reference.json can't be read" in problems[0]


def test_missing_report_fails(tmp_path, monkeypatch):
    project.enter(tmp_path, monkeypatch)
    results(tmp_path, corners.get("tt_025C_1v80"))
    (tmp_path / "pending").write_text("")
    problems = gate(corners.get("tt_025C_1v80"), [CELL], tmp_path / "pending", "ci")

    assert problems and "missing" in problems[0]


def test_an_edge_without_points_fails(tmp_path, monkeypatch):
    project.enter(tmp_path, monkeypatch)
    read = results(tmp_path, corners.get("tt_025C_1v80"))
    report = tmp_path / "build" / "checks" / "tt_025C_1v80" / "playback.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({**provenance.record(RUN, read), "crashed": [],
                                  "verdicts": [verdict("rise", "soft_delay", "pass")]}))
    (report.parent / "reference.json").write_text(json.dumps({**provenance.record(RUN, read[:1]), "decks": []}))
    (tmp_path / "pending").write_text("")
    problems = gate(corners.get("tt_025C_1v80"), [CELL], tmp_path / "pending", "ci")

    assert any("A_Y fall has no playback points" in p for p in problems)


def bisected(error_pct):
    return {"where": "first all", "transition": 0.015, "load": 0.0003, "soft_delay": 0.0012, "bisected": 0.5,
            "table": 0.5 * (1 + error_pct / 100), "error_pct": error_pct, "runs": 16, "seconds": 4.0}


def test_a_missing_bisection_report_fails(tmp_path, monkeypatch):
    def remove(cell_path, lib):
        (cell_path.parents[2] / "checks" / "tt_025C_1v80" / "critical_charge.json").unlink()

    problems = setup(tmp_path, monkeypatch, {}, after=remove)

    assert problems == ["build/checks/tt_025C_1v80/critical_charge.json is missing"]


def test_a_points_file_changed_after_bisection_fails(tmp_path, monkeypatch):
    def redraw(cell_path, lib):
        (cell_path.parents[2].parent / POINTS).write_text('{"corner": "tt_025C_1v80", "points": [{}]}')

    problems = setup(tmp_path, monkeypatch, {}, after=redraw)

    assert problems == [f"{POINTS} changed after build/checks/tt_025C_1v80/critical_charge.json read it"]


def test_a_bisection_miss_fails_with_its_figure(tmp_path, monkeypatch):
    critical = [critical_verdict("rise", "pass", [bisected(4.9)]),
                critical_verdict("fall", "miss", [bisected(2.0), bisected(-5.1)])]
    problems = setup(tmp_path, monkeypatch, {}, critical=critical)

    assert len(problems) == 1
    assert f"{CELL} A_Y fall is in the library but miss bisection: worst -5.10%" in problems[0]


def test_a_failed_bisection_point_fails(tmp_path, monkeypatch):
    failed = {**bisected(0.0), "failed": "bisection failed: soft delay stays below 1.2 ps up to 128 fC"}
    critical = [critical_verdict("rise", "pass", [bisected(1.0)]), critical_verdict("fall", "failed", [failed])]
    problems = setup(tmp_path, monkeypatch, {}, critical=critical)

    assert len(problems) == 1 and "fall failed bisection at 1 of 1 points: bisection failed" in problems[0]


def test_an_edge_without_critical_charge_points_fails(tmp_path, monkeypatch):
    problems = setup(tmp_path, monkeypatch, {}, critical=[critical_verdict("rise", "pass", [bisected(1.0)])])

    assert problems == [f"{CELL} A_Y fall has no critical-charge points"]


def test_an_absent_table_with_points_fails_bisection_listed_or_not(tmp_path, monkeypatch):
    critical = [critical_verdict("rise", "pass", [bisected(1.0)]), critical_verdict("fall", "absent")]
    statuses = {("fall", "soft_delay"): "absent", ("fall", "window"): "absent"}
    row = f"project:soft_delay:{CELL}/A_Y/fall/tt_025C_1v80 left out: worst error 7.1%\n"
    unlisted = setup(tmp_path, monkeypatch, statuses, critical=critical)
    listed = setup(tmp_path, monkeypatch, statuses, row, critical=critical)

    assert any("fall has critical-charge points but no soft-delay table, and is not on" in p for p in unlisted)
    assert listed == [f"{CELL} A_Y fall has critical-charge points but no soft-delay table, and a pending row "
                      f"never stands for an accuracy gate"]


def test_a_listed_edge_without_points_or_table_passes_bisection(tmp_path, monkeypatch):
    critical = [critical_verdict("rise", "pass", [bisected(1.0)])]
    statuses = {("fall", "soft_delay"): "absent", ("fall", "window"): "absent"}
    row = f"project:soft_delay:{CELL}/A_Y/fall/tt_025C_1v80 refinement not converged\n"

    assert setup(tmp_path, monkeypatch, statuses, row, critical=critical) == []


@pytest.mark.parametrize("key", ["ci:reference", "ci:reference:tt_025C_1v80/extracted",
                                 "project:check:playback", "project:check:timed_paths",
                                 "project:check:bisection/inv_1"])
def test_accuracy_rows_fail(tmp_path, monkeypatch, key):
    problems = setup(tmp_path, monkeypatch, {}, f"{key} missed by 3%\n")

    assert problems and "accuracy check" in problems[0]


def test_rows_that_are_not_accuracy_checks_pass(tmp_path, monkeypatch):
    rows = ("project:feature:critical_charge not built yet\n"
            "ci:liberty:ss_100C_1v60/present not characterised yet\n"
            "project:check:reference_decks not written yet\n")

    assert setup(tmp_path, monkeypatch, {}, rows) == []


def test_garbled_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("this row has no key\n")

    with pytest.raises(pending.PendingError):
        pending.read(path)


def test_left_out_cells_and_edges_are_read():
    rows = [("ci:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present", "kit median 31%"),
            ("ci:liberty:sky130_fd_sc_hd__inv_1/ss_100C_1v60/present", "other corner"),
            (f"project:soft_delay:{CELL}/A_Y/rise/tt_025C_1v80", "worst 7%")]

    assert pending.left_out_cells(rows, "ci", "tt_025C_1v80") == {"sky130_fd_sc_hd__inv_1"}
    assert pending.left_out_soft_delay(rows, "tt_025C_1v80") == {(CELL, "A_Y", "rise")}


def test_a_reference_deck_that_missed_fails(tmp_path, monkeypatch):
    problems = setup(tmp_path, monkeypatch, {}, hand_status="miss")

    assert len(problems) == 1 and "reference deck" in problems[0]


def written_case(tmp_path, monkeypatch, cases, rows):
    """A small Liberty, a cases file and a pending list in tmp_path."""
    from test_liberty import cell_file
    from jeqcrit import liberty
    project.enter(tmp_path, monkeypatch)
    corner = corners.get("tt_025C_1v80")
    path, _ = cell_file(tmp_path)
    liberty.write(corner, [path], lib_path(corner))
    found = tmp_path / "cases.json"
    found.write_text(json.dumps(cases))
    (tmp_path / "pending").write_text(rows)
    return corner, pending.read(tmp_path / "pending"), found


def case_setup(tmp_path, monkeypatch, run_value, rows=""):
    # 3 fF added beside the filter's 2 fF
    point = {"name": "one", "cell": CELL, "related": "A", "pin": "Y", "edge": "rise",
             "transition": 0.01, "charge": 8.0, "load": 0.003}
    if run_value is not None:
        point["soft_delay_run"] = run_value
    return case_problems(*written_case(tmp_path, monkeypatch, {"points": [point]}, rows))


KEY = f"project:case:{CELL}/A_Y/rise/tt_025C_1v80/one"
# at 0.01 ns and 5 fF the lines hold 1.5, 12.12 and 96.96 ps at 1, 8 and 64 fC, nearly
# 1.517 ps for each fC past 1 fC: 12.5 ps is 8.25 fC (+3.1 %) and 12.8 ps is 8.45 fC (+5.6 %)


def test_case_within_five_percent_passes(tmp_path, monkeypatch):
    assert case_setup(tmp_path, monkeypatch, 0.0125) == []


def test_case_past_five_percent_fails_unless_listed(tmp_path, monkeypatch):
    unlisted = case_setup(tmp_path, monkeypatch, 0.0128)
    listed = case_setup(tmp_path, monkeypatch, 0.0128, f"{KEY} misses by 5.6%\n")

    assert len(unlisted) == 1 and "+5.6%" in unlisted[0]
    assert listed == []


def test_listed_case_that_passes_fails(tmp_path, monkeypatch):
    problems = case_setup(tmp_path, monkeypatch, 0.0120, f"{KEY} misses by 7.4%\n")

    assert len(problems) == 1 and "must be removed" in problems[0]


def test_case_without_a_run_value_fails(tmp_path, monkeypatch):
    problems = case_setup(tmp_path, monkeypatch, None)

    assert len(problems) == 1 and "no run value" in problems[0]


def real_load_setup(tmp_path, monkeypatch, window_run, rows=""):
    # at 0.01 ns, 8 fC and 3 + 2 fF the table reads 12.12 ps and a window of 53 ps
    point = {"name": "near", "cell": CELL, "related": "A", "pin": "Y", "edge": "rise", "transition": 0.01,
             "charge": 8.0, "added_load": 0.003, "soft_delay_run": 0.01212, "window_run": window_run}
    cases = {"corner": "tt_025C_1v80", "points": [point]}
    return real_load_problems(*written_case(tmp_path, monkeypatch, cases, rows))


REAL_KEY = f"project:real_load:{CELL}/A_Y/rise/tt_025C_1v80/near"


def test_real_load_case_that_agrees_passes(tmp_path, monkeypatch):
    assert real_load_setup(tmp_path, monkeypatch, 0.0530) == []


def test_real_load_miss_fails_unless_listed(tmp_path, monkeypatch):
    unlisted = real_load_setup(tmp_path, monkeypatch, 0.0560)
    listed = real_load_setup(tmp_path, monkeypatch, 0.0560, f"{REAL_KEY} window 5.4% off\n")

    assert len(unlisted) == 1 and "not on the pending list" in unlisted[0] and "window -5.36%" in unlisted[0]
    assert listed == []


def test_listed_real_load_case_that_passes_fails(tmp_path, monkeypatch):
    problems = real_load_setup(tmp_path, monkeypatch, 0.0530, f"{REAL_KEY} window 5.4% off\n")

    assert len(problems) == 1 and "must be removed" in problems[0]


def test_real_load_case_without_a_run_value_fails(tmp_path, monkeypatch):
    problems = real_load_setup(tmp_path, monkeypatch, None)

    assert len(problems) == 1 and "failed" in problems[0]


def absent_setup(tmp_path, monkeypatch, rows):
    # the rise edge's tables are left out of the small Liberty, as a row of the list would leave them out
    point = {"name": "near", "cell": CELL, "related": "A", "pin": "Y", "edge": "rise", "transition": 0.01,
             "charge": 8.0, "added_load": 0.003, "soft_delay_run": 0.01212, "window_run": 0.0530}
    project.enter(tmp_path, monkeypatch)
    from test_liberty import cell_file
    from jeqcrit import liberty
    corner = corners.get("tt_025C_1v80")
    path, _ = cell_file(tmp_path)
    liberty.write(corner, [path], lib_path(corner), leave_out_soft={("A_Y", "rise")})
    found = tmp_path / "cases.json"
    found.write_text(json.dumps({"corner": corner.name, "points": [point]}))
    (tmp_path / "pending").write_text(rows)
    return real_load_problems(corner, pending.read(tmp_path / "pending"), found)


EDGE_ROW = f"project:soft_delay:{CELL}/A_Y/rise/tt_025C_1v80 left out: 7 checks missing\n"


def test_a_listed_case_on_a_left_out_edge_passes_the_gate(tmp_path, monkeypatch):
    assert absent_setup(tmp_path, monkeypatch, EDGE_ROW + f"{REAL_KEY} window 5.4% off\n") == []


def test_an_unlisted_case_on_a_left_out_edge_fails(tmp_path, monkeypatch):
    problems = absent_setup(tmp_path, monkeypatch, EDGE_ROW)

    assert len(problems) == 1 and "is not on the pending list" in problems[0]


def test_a_case_whose_table_is_missing_without_a_row_fails(tmp_path, monkeypatch):
    problems = absent_setup(tmp_path, monkeypatch, f"{REAL_KEY} window 5.4% off\n")

    assert len(problems) == 1 and "its arc edge is not left out" in problems[0]


def test_a_constraint_row_leaves_out_its_table_only():
    rows = [("project:constraint:sky130_fd_sc_hd__dfxtp_1/D/setup_rising/fall/tt_025C_1v80", "misses 12%"),
            ("project:constraint:sky130_fd_sc_hd__dfxtp_1/D/hold_rising/rise/ss_100C_1v60", "other corner"),
            ("project:constraint:sky130_fd_sc_hd__dfxtp_1/D/setup_rising", "no edge")]

    assert pending.left_out_constraints(rows, "tt_025C_1v80") == {
        ("sky130_fd_sc_hd__dfxtp_1", "D", "setup_rising", "fall")}


def flop_results(tmp_path, fall):
    setup = {"pin": "D", "related": "CLK", "timing_type": "setup_rising",
             "rise": {"status": "ok", "values": [[0.1]]}, "fall": fall}
    rest = [{"pin": c.pin, "related": c.related, "timing_type": c.timing_type,
             **{edge: {"status": "ok"} for edge in c.edges}}
            for c in cells.cell("sky130_fd_sc_hd__dfxtp_1").constraints if c.timing_type != "setup_rising"]
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_1.json"
    path.write_text(json.dumps({"cell": "sky130_fd_sc_hd__dfxtp_1", "constraints": [setup] + rest}))
    return path


def test_a_failed_constraint_table_must_be_listed(tmp_path):
    from jeqcrit.commands.gate import constraint_problems
    path = flop_results(tmp_path, {"status": "failed", "reason": "1 of 9 points failed"})

    assert constraint_problems([path], set()) == [
        "sky130_fd_sc_hd__dfxtp_1 setup_rising of D fall_constraint is not in the library and not on the pending "
        "list: 1 of 9 points failed"]
    assert constraint_problems([path], {("sky130_fd_sc_hd__dfxtp_1", "D", "setup_rising", "fall")}) == []


def test_a_constraint_table_that_never_ran_must_be_listed(tmp_path):
    from jeqcrit.commands.gate import constraint_problems
    path = flop_results(tmp_path, {"status": "ok"})
    data = json.loads(path.read_text())
    data["constraints"] = [c for c in data["constraints"] if c["timing_type"] != "hold_rising"]
    path.write_text(json.dumps(data))

    assert [p.split(" is ")[0] for p in constraint_problems([path], set())] == [
        "sky130_fd_sc_hd__dfxtp_1 hold_rising of D rise_constraint",
        "sky130_fd_sc_hd__dfxtp_1 hold_rising of D fall_constraint"]


def test_garbled_results_fail_the_constraint_check(tmp_path):
    from jeqcrit.commands.gate import constraint_problems
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_1.json"
    path.write_text("{")
    assert "can't be read" in constraint_problems([path], set())[0]


@pytest.mark.parametrize("bisected_charge, fails", [(0.5 * 1.0099, False), (0.5 * 1.0101, True),
                                                    (0.5 * 0.9899, True)])
def test_a_case_bisected_away_from_its_own_charge_fails(tmp_path, monkeypatch, bisected_charge, fails):
    class Table:
        def charge(self, transition, load, soft_delay):
            return bisected_charge * 1.01

    point = {key: value for key, value in bisected(1.0).items() if key not in ("table", "error_pct")}
    case = {**point, "name": "fall_fast_clk", "charge": 0.5, "bisected": bisected_charge}
    judged = bisection.judge([{"cell": CELL, "related": "A", "pin": "Y", "edge": "fall", "points": [case]}],
                             {(CELL, "A", "Y", "fall"): {"soft_delay": Table()}}, 0.0)[0]
    critical = [critical_verdict("rise", "pass", [bisected(1.0)]), judged]
    problems = setup(tmp_path, monkeypatch, {}, critical=critical)

    assert bool(problems) == fails
    if fails:
        assert "bisection of case fall_fast_clk" in problems[0] and "measured at" in problems[0]
