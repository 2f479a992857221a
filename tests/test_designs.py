import functools
from pathlib import Path

import pytest

from jeqcrit import critical as critical_module
from jeqcrit import lookup, sdf, sta

ROOT = Path(__file__).resolve().parent.parent
LIBS = [ROOT / "lib" / "jeqcrit_sky130_fd_sc_hd__tt_025C_1v80.lib"]
DESIGNS = Path(__file__).resolve().parent / "cases" / "designs"
EDGES = ("rise", "fall")
UPPER = 1.0


@functools.cache
def soft_delay_tables():
    return lookup.soft_delay_tables(LIBS[0])


def design(name, sdc=None):
    return LIBS, DESIGNS / f"{name}.v", DESIGNS / f"{sdc or name}.sdc", name


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """OpenSTA's SDF of each design, by the name of its SDC."""
    folder = tmp_path_factory.mktemp("sdf")
    written = {}
    for name, sdc in [("flop_inv3_flop", None), ("flop_latch_flop", None), ("gated_launch", None),
                      ("flop_inv3_flop", "flop_inv3_flop_slow")]:
        path = folder / f"{sdc or name}.sdf"
        sta.write_sdf(*design(name, sdc), path)
        written[sdc or name] = path
    return written


def by_pin(nodes):
    return {(node["instance"], node["pin"]): node for node in nodes["nodes"]}


def critical_delay(name, sdf_path, node, edge):
    if node["kind"] == "data":
        return node["slack"][edge]
    found = sta.bisect_delay(*design(name), sdf_path, critical_module.node_arcs(node, edge), UPPER)
    assert found["status"] == "found"
    return found["delay"]


def largest_soft_delays(node, edge):
    """The table's soft delay at its top charge for each arc into the edge, at
    the arc's input transition and the net's load."""
    tables = soft_delay_tables()
    found = []
    for arc in node["arcs"][edge]:
        table = tables[node["cell"], arc["from"], node["pin"], edge]["soft_delay"]
        top = min(max(piece.charges) for piece in table.slices)
        found.append(float(table.value(arc["transition"], top, node["capacitance"][edge])))
    return found


def test_bisection_equals_the_pin_slack_of_every_data_node_between_flops(clean):
    # the slacks are read with the clean SDF too, whose delays are rounded to 0.1 ps
    nodes = sta.design_nodes(*design("flop_inv3_flop"), sdf=clean["flop_inv3_flop"])
    data = [node for node in nodes["nodes"] if node["kind"] == "data"]

    assert {(node["instance"], node["pin"]) for node in data} == \
        {("launch", "Q"), ("inv1", "Y"), ("inv2", "Y"), ("inv3", "Y"), ("capture", "Q")}
    for node in data:
        for edge in EDGES:
            found = sta.bisect_delay(*design("flop_inv3_flop"), clean["flop_inv3_flop"],
                                     critical_module.node_arcs(node, edge), UPPER)
            assert found["status"] == "found" and found["steps"] <= sta.STEPS
            assert found["delay"] == pytest.approx(node["slack"][edge], abs=sta.RESOLUTION)


def test_the_stretched_sdf_takes_the_worst_slack_to_zero(clean, tmp_path):
    nodes = sta.design_nodes(*design("flop_inv3_flop"), sdf=clean["flop_inv3_flop"])
    text = clean["flop_inv3_flop"].read_text()
    for node in nodes["nodes"]:
        for edge in EDGES:
            additions = {(arc["instance"], arc["from"], arc["to"]): {edge: node["slack"][edge]}
                         for arc in critical_module.node_arcs(node, edge)}
            stretched = tmp_path / f"{node['instance']}_{edge}.sdf"
            stretched.write_text(sdf.stretch(text, additions))

            assert sta.worst_slack(*design("flop_inv3_flop"), sdf=stretched) == pytest.approx(0, abs=sta.RESOLUTION)


def test_the_clean_sdf_reads_without_warning_and_keeps_the_slack(clean):
    # four arcs and a setup time on the worst path, each rounded to 0.1 ps
    for name in ("flop_inv3_flop", "flop_latch_flop", "gated_launch"):
        assert sta.worst_slack(*design(name), sdf=clean[name]) == \
            pytest.approx(sta.worst_slack(*design(name)), abs=3e-4)


def test_a_node_before_a_borrowing_latch_has_slack_zero_but_tolerates_delay(clean):
    nodes = by_pin(sta.design_nodes(*design("flop_latch_flop"), sdf=clean["flop_latch_flop"]))

    assert nodes["launch", "Q"]["kind"] == nodes["inv1", "Y"]["kind"] == "latch"
    assert nodes["latch", "Q"]["kind"] == nodes["capture", "Q"]["kind"] == "data"
    for edge in EDGES:
        node = nodes["inv1", "Y"]
        found = sta.bisect_delay(*design("flop_latch_flop"), clean["flop_latch_flop"],
                                 critical_module.node_arcs(node, edge), UPPER)

        assert node["slack"][edge] == 0
        assert found["status"] == "found" and found["delay"] > 0.02
        # the check that fails is the one at the flop after the latch
        assert found["delay"] == pytest.approx(nodes["latch", "Q"]["slack"][edge], abs=sta.RESOLUTION)


def test_a_clock_gate_output_launches_its_flop_on_the_rising_edge(clean):
    nodes = by_pin(sta.design_nodes(*design("gated_launch"), sdf=clean["gated_launch"]))
    gate = nodes["gate", "GCLK"]
    found = sta.bisect_delay(*design("gated_launch"), clean["gated_launch"], critical_module.node_arcs(gate, "rise"),
                             UPPER)

    assert gate["kind"] == "clock" and gate["cell"] == "sky130_fd_sc_hd__dlclkp_2" and gate["net"] == "gated"
    assert gate["registers"] == {"rise": [{"instance": "launch", "from": "CLK", "to": "Q"}], "fall": []}
    assert [node["kind"] for key, node in nodes.items() if key != ("gate", "GCLK")] == ["data"] * 3
    assert found["delay"] == pytest.approx(min(nodes["launch", "Q"]["slack"].values()), abs=sta.RESOLUTION)


def test_every_node_has_its_arcs_transitions_and_load_on_both_edges():
    nodes = by_pin(sta.design_nodes(*design("flop_inv3_flop")))
    inverter = nodes["inv2", "Y"]
    launch = nodes["launch", "Q"]

    assert inverter["cell"] == "sky130_fd_sc_hd__inv_1" and inverter["net"] == "n2"
    # inv1 Y falls as inv2 A rises, and an inverter's fall is the faster
    assert inverter["arcs"]["fall"][0]["transition"] > inverter["arcs"]["rise"][0]["transition"] > 0.02
    assert [arc["from"] for arc in launch["arcs"]["rise"] + launch["arcs"]["fall"]] == ["CLK", "CLK"]
    assert launch["arcs"]["rise"][0]["transition"] == pytest.approx(0.05, abs=1e-6)
    # 2 fF of wire and one inv_1 input, whose pin capacitance differs a little between edges
    for edge in EDGES:
        assert inverter["capacitance"][edge] == pytest.approx(0.002 + 0.002423, abs=1e-6)
    assert inverter["capacitance"]["rise"] != inverter["capacitance"]["fall"]
    assert set(nodes) == {("launch", "Q"), ("inv1", "Y"), ("inv2", "Y"), ("inv3", "Y"), ("capture", "Q")}


@pytest.mark.parametrize("name", ["flop_inv3_flop", "flop_latch_flop", "gated_launch"])
def test_every_timed_node_lies_inside_its_soft_delay_tables(name, clean):
    nodes = sta.design_nodes(*design(name))
    for node in nodes["nodes"]:
        for edge in EDGES:
            if node["kind"] == "clock" and not node["registers"][edge]:
                continue
            delay = critical_delay(name, clean[name], node, edge)
            assert 0 < delay < min(largest_soft_delays(node, edge)), (node["instance"], node["pin"], edge)


def test_the_slow_clock_puts_every_slack_beyond_the_tables():
    nodes = sta.design_nodes(*design("flop_inv3_flop", "flop_inv3_flop_slow"))
    for node in nodes["nodes"]:
        for edge in EDGES:
            assert node["slack"][edge] > max(largest_soft_delays(node, edge)), (node["instance"], node["pin"], edge)


def test_a_bisection_that_cannot_reach_its_resolution_fails(clean):
    arcs = [{"instance": "inv2", "from": "A", "to": "Y", "edge": "rise"}]
    with pytest.raises(sta.StaError, match="20 steps"):
        sta.bisect_delay(*design("flop_inv3_flop"), clean["flop_inv3_flop"], arcs, 200.0)


def test_a_bisection_reports_zero_and_beyond(clean, tmp_path):
    arcs = [{"instance": "inv2", "from": "A", "to": "Y", "edge": "rise"}]
    tight = tmp_path / "tight.sdc"
    tight.write_text((DESIGNS / "flop_inv3_flop.sdc").read_text().replace("-period 0.68", "-period 0.5"))
    libs, verilog, _, top = design("flop_inv3_flop")
    sta.write_sdf(libs, verilog, tight, top, tmp_path / "tight.sdf")

    assert sta.bisect_delay(*design("flop_inv3_flop"), clean["flop_inv3_flop"], arcs, 0.05) == \
        {"delay": 0.05, "steps": 0, "status": "beyond"}
    assert sta.bisect_delay(libs, verilog, tight, top, tmp_path / "tight.sdf", arcs, 1.0) == \
        {"delay": 0.0, "steps": 0, "status": "zero"}


def test_an_arc_the_design_lacks_fails(clean):
    arcs = [{"instance": "inv2", "from": "B", "to": "Y", "edge": "rise"}]
    with pytest.raises(sta.StaError, match="inv2/B"):
        sta.bisect_delay(*design("flop_inv3_flop"), clean["flop_inv3_flop"], arcs, 1.0)


def one_line_naming(error, path):
    message = str(error.value)
    assert "\n" not in message and path.name in message
    return message


def test_a_garbled_or_missing_netlist_fails_naming_it(tmp_path):
    libs, verilog, sdc, top = design("flop_inv3_flop")
    garbled = tmp_path / "garbled.v"
    garbled.write_text(verilog.read_text().replace(".A(n1),", ".A(n1)"))
    missing = tmp_path / "missing.v"

    for path in (garbled, missing):
        with pytest.raises(sta.StaError) as error:
            sta.design_nodes(libs, path, sdc, top)
        one_line_naming(error, path)


def test_a_garbled_or_missing_sdc_fails_naming_it(tmp_path):
    libs, verilog, sdc, top = design("flop_inv3_flop")
    unclosed = tmp_path / "unclosed.sdc"
    unclosed.write_text(sdc.read_text().replace("[all_clocks]", "[all_clocks", 1))
    unknown = tmp_path / "unknown.sdc"
    unknown.write_text(sdc.read_text() + "set_frobnication 3\n")
    unclocked = tmp_path / "unclocked.sdc"
    unclocked.write_text("".join(line for line in sdc.read_text().splitlines(True) if "clock" not in line))
    missing = tmp_path / "missing.sdc"

    for path in (unclosed, unknown, unclocked, missing):
        with pytest.raises(sta.StaError) as error:
            sta.worst_slack(libs, verilog, path, top)
        one_line_naming(error, path)


def test_a_garbled_or_missing_sdf_fails_naming_it(clean, tmp_path):
    text = clean["flop_inv3_flop"].read_text()
    cut = tmp_path / "cut.sdf"
    cut.write_text(text[:len(text) // 2])
    foreign = tmp_path / "foreign.sdf"
    foreign.write_text(text.replace("(INSTANCE inv2)", "(INSTANCE inv9)"))
    missing = tmp_path / "missing.sdf"

    for path in (cut, foreign, missing):
        with pytest.raises(sta.StaError) as error:
            sta.worst_slack(*design("flop_inv3_flop"), sdf=path)
        one_line_naming(error, path)
    with pytest.raises(ValueError, match="SDF line"):
        sdf.stretch(cut.read_text(), {})
