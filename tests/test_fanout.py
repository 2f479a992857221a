import json
from string import Template

import pytest

from jeqcrit import bench, cells, corners, fanout, table

import project

COPY = "* filter, driven by a copy of the struck node so that cload is the whole load\necopy fin vgnd ${pin} vgnd 1"
SUBCKT = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"


class Quiet:
    def __init__(self, **given):
        pass

    def source(self, deck):
        pass


def deck(tmp_path, monkeypatch, real_filter):
    fields = {}
    write = bench.write_deck

    def keep(template, path, **given):
        fields.update(given)
        return write(template, path, **given)

    project.enter(tmp_path, monkeypatch)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(bench, "Session", Quiet)
    monkeypatch.setattr(bench, "write_deck", keep)
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(SUBCKT)
    cell = cells.cell("sky130_fd_sc_hd__inv_1")
    made = bench.Bench(cell, cell.arcs[0], "rise", corners.get("tt_025C_1v80"), tmp_path,
                       tmp_path / f"run_{real_filter}", real_filter=real_filter)
    made.close()
    return made.deck.read_text(), fields


def test_deck_without_the_real_filter_is_the_template_before_the_keyword(tmp_path, monkeypatch):
    text, fields = deck(tmp_path, monkeypatch, False)
    before = (bench.DECKS / "bench.sp").read_text().replace("${filter_drive}", COPY)

    assert text == Template(before).substitute(fields)
    assert "ecopy fin vgnd y vgnd 1\nxfilter1 fin vgnd" in text


def test_real_filter_drives_the_first_inverter_from_the_struck_node(tmp_path, monkeypatch):
    copied, _ = deck(tmp_path, monkeypatch, False)
    real, _ = deck(tmp_path, monkeypatch, True)

    assert real == copied.replace(Template(COPY).substitute(pin="y"), bench.FILTER_DRIVES[True].format(pin="y"))
    assert "ecopy" not in real
    assert "\nvfilter fin y 0\nxfilter1 fin vgnd" in real


def test_filter_capacitance_is_the_mean_of_rise_and_fall():
    assert fanout.filter_capacitance({"capacitance": {"A": {"rise": 0.0023, "fall": 0.0025}}}) == \
        pytest.approx(0.0024)


class SoftDelay:
    def __init__(self, value, charge):
        self.soft_delay, self.found, self.loads = value, charge, []

    def value(self, transition, charge, load):
        self.loads.append(load)
        return self.soft_delay

    def charge(self, transition, load, target):
        self.loads.append(load)
        return self.found


class Window:
    def __init__(self, value, low=None):
        self.window, self.low, self.loads = value, low, []

    def value(self, transition, load):
        self.loads.append(load)
        if self.low is not None and load < self.low:
            raise table.OutOfRange(f"load {load:g} pF below {self.low:g} pF", "load")
        return self.window


KEY = ("sky130_fd_sc_hd__dlxtp_1", "GATE", "Q", "rise")


def case(**changed):
    return {"name": "gate_rise", "cell": KEY[0], "related": "GATE", "pin": "Q", "edge": "rise",
            "transition": 0.086434, "charge": 6.0, "added_load": 0.0005312,
            "soft_delay_run": 0.1, "window_run": 0.07, **changed}


def judged(tmp_path, soft_delay=0.1, window=0.07, charge=6.0, points=None, capacitance=0.002423, low=None):
    path = tmp_path / "cases.json"
    data = {"corner": "tt_025C_1v80", "points": [case()] if points is None else points}
    path.write_text(json.dumps(data))
    tables = {KEY: {"soft_delay": SoftDelay(soft_delay, charge), "window": Window(window, low)}}
    return fanout.judge(path, tables, capacitance), tables[KEY]


def test_judge_looks_up_at_the_added_load_plus_the_filter(tmp_path):
    (verdict,), models = judged(tmp_path)
    hand = 0.0005312 + 0.002423

    assert verdict["status"] == "pass"
    assert verdict["load"] == pytest.approx(hand)
    assert models["soft_delay"].loads == pytest.approx([hand, hand])
    assert models["window"].loads == pytest.approx([hand])


@pytest.mark.parametrize("figure, inside, outside", [
    ("soft_delay", {"soft_delay": 0.1049}, {"soft_delay": 0.1051}),
    ("soft_delay", {"soft_delay": 0.0951}, {"soft_delay": 0.0949}),
    ("window", {"window": 0.07349}, {"window": 0.07351}),
    ("window", {"window": 0.06651}, {"window": 0.06649}),
    ("charge", {"charge": 6.299}, {"charge": 6.301}),
    ("charge", {"charge": 5.701}, {"charge": 5.699}),
])
def test_each_five_percent_bound(tmp_path, figure, inside, outside):
    (passed,), _ = judged(tmp_path, **inside)
    (missed,), _ = judged(tmp_path, **outside)

    assert passed["status"] == "pass"
    assert missed["status"] == "miss"
    assert missed["worst"]["figure"] == figure
    assert [f["figure"] for f in missed["figures"]] == ["soft_delay", "window", "charge"]


def test_two_ps_floor_of_a_small_soft_delay(tmp_path):
    (passed,), _ = judged(tmp_path, points=[case(soft_delay_run=0.01)], soft_delay=0.0119)
    (missed,), _ = judged(tmp_path, points=[case(soft_delay_run=0.01)], soft_delay=0.0121)

    assert passed["figures"][0]["allowed"] == pytest.approx(0.002)
    assert missed["status"] == "miss"


@pytest.mark.parametrize("soft_delay, window, worst", [(0.108, 0.0749, "soft_delay"), (0.106, 0.0763, "window")])
def test_worst_is_the_figure_using_most_of_its_bound_in_either_order(tmp_path, soft_delay, window, worst):
    (verdict,), _ = judged(tmp_path, soft_delay=soft_delay, window=window)

    assert verdict["status"] == "miss"
    assert verdict["worst"]["figure"] == worst


@pytest.mark.parametrize("missing", ["soft_delay_run", "window_run"])
def test_missing_run_value_fails(tmp_path, missing):
    point = case()
    del point[missing]
    (verdict,), _ = judged(tmp_path, points=[point])

    assert verdict["status"] == "failed"
    assert missing in verdict["reason"]


def test_missing_filter_capacitance_fails(tmp_path):
    (verdict,), _ = judged(tmp_path, capacitance=None)

    assert verdict["status"] == "failed" and "no filter capacitance" in verdict["reason"]


@pytest.mark.parametrize("inputs, hand", [(2, 0.0005312 + 2 * 0.002423), (4, 0.0005312 + 4 * 0.002423)])
def test_each_real_input_adds_the_filter_capacitance(tmp_path, inputs, hand):
    (verdict,), models = judged(tmp_path, points=[case(inputs=inputs)])

    assert verdict["load"] == pytest.approx(hand)
    assert models["window"].loads == pytest.approx([hand])


@pytest.mark.parametrize("inputs", [0, 1.5, "two", True])
def test_a_garbled_count_of_inputs_fails(tmp_path, inputs):
    (verdict,), _ = judged(tmp_path, points=[case(inputs=inputs)])

    assert verdict["status"] == "failed" and "inputs" in verdict["reason"]


def test_out_of_range_and_absent_tables_fail(tmp_path):
    (low,), _ = judged(tmp_path, low=0.003)
    (absent,), _ = judged(tmp_path, points=[case(edge="fall")])

    assert low["status"] == "failed" and low["reason"].startswith("out of range")
    assert absent["status"] == "absent"


@pytest.mark.parametrize("text", ['{"points": [', '{"corner": "tt_025C_1v80"}', '{"points": []}', "[1, 2]"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "cases.json"
    path.write_text(text)

    (verdict,) = fanout.judge(path, {}, 0.002423)
    assert verdict["status"] == "failed"


def test_garbled_case_fails_alone(tmp_path):
    verdicts, _ = judged(tmp_path, points=[case(charge="six"), "gate_rise", case()])

    assert [v["status"] for v in verdicts] == ["failed", "failed", "pass"]


def test_measure_refuses_a_garbled_file_before_any_run(tmp_path):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "points": [case(added_load=None)]}))

    with pytest.raises(fanout.CasesError, match="added_load"):
        fanout.measure("tt_025C_1v80", path, 1, "never")
    assert "measured_by" not in path.read_text()


def measured(tmp_path, monkeypatch, entry):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "points": [case()]}))
    before = path.read_text()
    project.enter(tmp_path, monkeypatch)
    monkeypatch.setattr(fanout.pool, "run", lambda tasks, jobs: [
        {"capacitance": {"A": {"rise": 0.0023, "fall": 0.0025}}}, {"cases": [entry], "runs": 3}])
    return path, before


def test_measure_writes_runs_capacitance_and_command(tmp_path, monkeypatch):
    path, _ = measured(tmp_path, monkeypatch, {"soft_delay_run": 0.0308817, "window_run": 0.0696611})
    fanout.measure("tt_025C_1v80", path, 2, "r1")
    data = json.loads(path.read_text())

    assert data["points"][0]["soft_delay_run"] == 0.0308817
    assert data["points"][0]["window_run"] == 0.0696611
    assert data["filter_capacitance"] == pytest.approx(0.0024)
    assert "--run r1" in data["measured_by"]


def test_failed_run_raises_and_writes_nothing(tmp_path, monkeypatch):
    path, before = measured(tmp_path, monkeypatch, {"failed": "output or filter not settled within 40 ns"})

    with pytest.raises(RuntimeError, match="not settled"):
        fanout.measure("tt_025C_1v80", path, 2, "r1")
    assert path.read_text() == before
