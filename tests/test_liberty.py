import json
import re

import numpy as np
import pytest

from jeqcrit import corners, liberty, lookup, sta, table

FILTER = 0.002
# capacitors added beside the filter's input; with it the totals are 2, 5 and 50 fF
ADDED = [0.0, 0.003, 0.048]


def edge_data(offset):
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.0005, 0.005, 0.05]
    delay = [[0.02 + offset + 0.1 * i + 2.0 * j for j in index_2] for i in index_1]
    transition = [[0.01 + offset + 0.2 * i + 3.0 * j for j in index_2] for i in index_1]
    window = [[0.03 + offset + 0.3 * t + 4 * (a + FILTER) for a in ADDED] for t in index_1]
    # slices of their own charge lines: the lightest load has a charge more, and
    # each line its own transitions, one node where it ignores the transition
    slices = []
    for a in ADDED:
        c = a + FILTER
        charges = [0.0, 1.0, 4.0, 8.0, 64.0] if a == ADDED[0] else [0.0, 1.0, 8.0, 64.0]
        lines = []
        for q in charges:
            transitions = [0.01] if q in (0.0, 1.0) else ([0.01, 0.1, 1.0] if q < 64 else [0.01, 0.03, 0.3, 1.0])
            lines.append({"charge": q, "transitions": transitions,
                          "values": [soft_value(t, q, c, offset) for t in transitions]})
        slices.append({"load": a, "lines": lines})
    return {"timing": {"status": "ok", "index_1": index_1, "index_2": index_2, "delay": delay,
                       "transition": transition},
            "window": {"status": "ok", "index_1": index_1, "index_2": ADDED, "window": window},
            "soft_delay": {"status": "ok", "slices": slices}}


def soft_value(t, q, c, offset=0.0):
    return 0.001 * q * (1 + (t if q > 1 else 0.0)) * (1 + 100 * c) + offset * q / 64


def cell_file(tmp_path, name="sky130_fd_sc_hd__inv_1"):
    data = {"cell": name, "corner": "tt_025C_1v80", "filter_capacitance": FILTER,
            "capacitance": {"A": {"rise": 0.0024, "fall": 0.0022}},
            "arcs": [{"name": "A_Y", "related": "A", "pin": "Y", "timing_type": "combinational",
                      "timing_sense": "negative_unate", "rise": edge_data(0.0), "fall": edge_data(0.001)}]}
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    return path, data


def write(tmp_path, **options):
    corner = corners.get("tt_025C_1v80")
    path, data = cell_file(tmp_path)
    lib = tmp_path / "out.lib"
    liberty.write(corner, [path], lib, **options)
    return lib, data


def test_soft_delay_round_trip(tmp_path):
    lib, data = write(tmp_path)
    tables = lookup.soft_delay_tables(lib)

    for edge in ("rise", "fall"):
        soft = data["arcs"][0][edge]["soft_delay"]
        model = tables["sky130_fd_sc_hd__inv_1", "A", "Y", edge]["soft_delay"]
        for written, read in zip(soft["slices"], model.slices):
            assert read.load == pytest.approx(written["load"] + FILTER, rel=1e-6)
            assert np.allclose(read.charges, [line["charge"] for line in written["lines"]])
            for line, found in zip(written["lines"], read.lines):
                assert np.allclose(found.transitions, line["transitions"])
                assert np.allclose(found.values, line["values"], rtol=1e-6)
        assert model.value(0.1, 8.0, 0.005) == pytest.approx(soft["slices"][1]["lines"][2]["values"][1], rel=1e-6)
        window = tables["sky130_fd_sc_hd__inv_1", "A", "Y", edge]["window"]
        assert window.value(1.0, 0.05) == pytest.approx(data["arcs"][0][edge]["window"]["window"][2][2], rel=1e-6)


def test_each_charge_line_is_a_group_of_its_own_transitions(tmp_path):
    lib, _ = write(tmp_path)
    text = lib.read_text()

    assert "variable_1 : input_net_transition;" in text
    # five lines at the lightest load and four at each of the others, on both edges
    assert len(re.findall(r"soft_delay_rise \(soft_delay_template_\dx1x1\)", text)) == 13
    assert 'index_1 ("0.01, 0.03, 0.3, 1");' in text and 'index_2 ("64");' in text


def declared_and_used(text):
    """The index sizes of each declared template, and those of each table that names it."""
    declared = {}
    for name, body in re.findall(r"^  (?:lu_table_template|soft_delay_template) \((\w+)\) \{(.*?)^  \}", text,
                                 re.MULTILINE | re.DOTALL):
        assert name not in declared, f"{name} is declared twice"
        declared[name] = tuple(len(index.split(",")) for index in re.findall(r'index_\d \("([^"]*)"\)', body))
    used = []
    for name, body in re.findall(r"^ {8}\w+ \((\w+)\) \{(.*?)^ {8}\}", text, re.MULTILINE | re.DOTALL):
        used.append((name, tuple(len(index.split(",")) for index in re.findall(r'index_\d \("([^"]*)"\)', body))))
    return declared, used


def test_every_table_names_a_template_of_its_own_shape(tmp_path):
    lib, _ = write(tmp_path)
    declared, used = declared_and_used(lib.read_text())

    # delay, transition and window tables are 3 x 3; charge lines hold 1, 3 or 4 transitions
    assert declared == {"delay_template_3x3": (3, 3), "soft_delay_template_1x1x1": (1, 1, 1),
                        "soft_delay_template_3x1x1": (3, 1, 1), "soft_delay_template_4x1x1": (4, 1, 1)}
    assert used and all(declared[name] == sizes for name, sizes in used)
    assert {name for name, _ in used} == set(declared)


def test_tables_of_three_shapes_declare_three_templates():
    templates, out = {}, []
    for indexes in (([0.1, 0.2], [1.0, 2.0, 3.0]), ([0.1, 0.2, 0.3], [1.0, 2.0]), ([0.5, 0.6], [4.0, 5.0, 6.0])):
        liberty._table(out, 8, "cell_rise", liberty.TEMPLATE_2D, indexes, [[0.0] * len(indexes[1])] * len(indexes[0]),
                       templates)
    liberty._table(out, 8, "soft_delay_rise", liberty.SOFT_TEMPLATE, ([0.1, 0.2, 0.3, 0.4], [8.0], ["0.002"]),
                   [[1.0]] * 4, templates)
    text = "\n".join(liberty.template_groups(templates) + out)
    declared, used = declared_and_used(text)

    assert declared == {"delay_template_2x3": (2, 3), "delay_template_3x2": (3, 2),
                        "soft_delay_template_4x1x1": (4, 1, 1)}
    assert [name for name, _ in used] == ["delay_template_2x3", "delay_template_3x2", "delay_template_2x3",
                                          "soft_delay_template_4x1x1"]
    assert all(declared[name] == sizes for name, sizes in used)


def test_one_node_line_holds_over_the_delay_table_range(tmp_path):
    lib, _ = write(tmp_path)
    model = lookup.soft_delay_tables(lib)["sky130_fd_sc_hd__inv_1", "A", "Y", "rise"]["soft_delay"]

    # the 1 fC lines hold one node at 0.01 ns, and the delay table runs from 0.01 to 1 ns
    assert model.value(1.0, 1.0, 0.005) == model.value(0.01, 1.0, 0.005) == pytest.approx(soft_value(0.01, 1.0, 0.005))


def test_transition_beyond_the_delay_table_is_out_of_range(tmp_path):
    lib, _ = write(tmp_path)
    model = lookup.soft_delay_tables(lib)["sky130_fd_sc_hd__inv_1", "A", "Y", "rise"]["soft_delay"]

    with pytest.raises(table.OutOfRange):
        model.value(1.2, 8.0, 0.005)
    with pytest.raises(table.OutOfRange):
        model.value(0.005, 8.0, 0.005)
    with pytest.raises(table.OutOfRange):
        model.value(1.2, 1.0, 0.005)


def test_line_that_stops_short_of_the_delay_table_range_fails(tmp_path):
    lib, _ = write(tmp_path)
    lib.write_text(lib.read_text().replace('index_1 ("0.01, 0.03, 0.3, 1");', 'index_1 ("0.01, 0.03, 0.3, 0.9");', 1))

    with pytest.raises(lookup.LibertyError, match="not over the transition range"):
        lookup.soft_delay_tables(lib)


def test_line_with_two_charges_fails(tmp_path):
    lib, _ = write(tmp_path)
    lib.write_text(lib.read_text().replace('index_2 ("64");', 'index_2 ("64, 128");', 1))

    with pytest.raises(lookup.LibertyError, match="charge line"):
        lookup.soft_delay_tables(lib)


def test_rise_and_fall_kept_apart(tmp_path):
    lib, _ = write(tmp_path)
    tables = lookup.soft_delay_tables(lib)
    rise = tables["sky130_fd_sc_hd__inv_1", "A", "Y", "rise"]["soft_delay"].value(1.0, 64.0, 0.05)
    fall = tables["sky130_fd_sc_hd__inv_1", "A", "Y", "fall"]["soft_delay"].value(1.0, 64.0, 0.05)


    assert fall - rise == pytest.approx(0.001, rel=1e-4)


def test_left_out_edge_is_not_written(tmp_path):
    lib, _ = write(tmp_path, leave_out_soft={("A_Y", "fall")})
    tables = lookup.soft_delay_tables(lib)

    assert "soft_delay" in tables["sky130_fd_sc_hd__inv_1", "A", "Y", "rise"]
    assert ("sky130_fd_sc_hd__inv_1", "A", "Y", "fall") not in tables


def test_left_out_cell_is_not_written(tmp_path):
    lib, _ = write(tmp_path, leave_out={"sky130_fd_sc_hd__inv_1"})

    assert "sky130_fd_sc_hd__inv_1" not in lib.read_text()


def test_garbled_soft_delay_fails(tmp_path):
    lib, _ = write(tmp_path)
    text = lib.read_text()
    start = text.index("soft_delay_rise")
    garbled = text[:start] + text[start:].replace("0.001", "0.00x1", 1)
    lib.write_text(garbled)

    with pytest.raises(lookup.LibertyError):
        lookup.soft_delay_tables(lib)


def test_opensta_reads_without_warning(tmp_path):
    lib, _ = write(tmp_path)
    libraries = sta.read_liberty([lib])

    assert libraries == [["jeqcrit_sky130_fd_sc_hd__tt_025C_1v80", "1"]]


def test_opensta_refuses_garbled_table(tmp_path):
    lib, _ = write(tmp_path)
    text = lib.read_text()
    start = text.index("cell_rise")
    lib.write_text(text[:start] + text[start:].replace('index_2 ("', 'index_2 ("0.1, ', 1))

    with pytest.raises(sta.StaError):
        sta.read_liberty([lib])


def stored_cell_file(tmp_path, name, pins, output, arcs):
    data = {"cell": name, "corner": "tt_025C_1v80", "run": "test", "filter_capacitance": FILTER,
            "capacitance": {pin: {"rise": 0.0018, "fall": 0.0017} for pin in pins},
            "arcs": [{"name": f"{related}_{output}", "related": related, "pin": output, "timing_type": kind,
                      "timing_sense": sense, "rise": edge_data(0.0), "fall": edge_data(0.001)}
                     for related, kind, sense in arcs]}
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


def test_latch_and_clock_gate_are_read_by_opensta_and_the_lookup(tmp_path):
    corner = corners.get("tt_025C_1v80")
    latch = stored_cell_file(tmp_path, "sky130_fd_sc_hd__dlxtp_1", ["D", "GATE"], "Q",
                             [("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")])
    gate = stored_cell_file(tmp_path, "sky130_fd_sc_hd__dlclkp_2", ["CLK", "GATE"], "GCLK",
                            [("CLK", "combinational", "positive_unate")])
    lib = tmp_path / "stored.lib"
    liberty.write(corner, [latch, gate], lib)
    text = lib.read_text()

    assert 'latch (IQ, IQ_N) {' in text and 'enable : "GATE";' in text and 'data_in : "D";' in text
    assert 'clock_gating_integrated_cell : "latch_posedge";' in text
    assert 'state_function : "(CLK*M0)";' in text and "clock_gate_out_pin : true;" in text
    assert 'table : "L L : - : L, L H : - : H, H - : - : N";' in text
    assert sta.read_liberty([lib]) == [["jeqcrit_sky130_fd_sc_hd__tt_025C_1v80", "2"]]
    tables = lookup.soft_delay_tables(lib)
    assert {key[:3] for key in tables} == {("sky130_fd_sc_hd__dlxtp_1", "D", "Q"), ("sky130_fd_sc_hd__dlxtp_1", "GATE", "Q"),
                                          ("sky130_fd_sc_hd__dlclkp_2", "CLK", "GCLK")}


def edited_lib(tmp_path, edit):
    """A written Liberty with one soft-delay line of the rise edge changed by edit."""
    corner = corners.get("tt_025C_1v80")
    path, data = cell_file(tmp_path)
    edit(data["arcs"][0]["rise"]["soft_delay"]["slices"][1]["lines"])
    path.write_text(json.dumps(data))
    lib = tmp_path / "out.lib"
    liberty.write(corner, [path], lib)
    return lib


def test_negative_soft_delay_is_refused_by_the_reader(tmp_path):
    def negative(lines):
        lines[2]["values"][1] = -0.0005

    with pytest.raises(lookup.LibertyError, match=r"A to Y soft_delay_rise: soft delay -0.0005 ns is negative"):
        lookup.soft_delay_tables(edited_lib(tmp_path, negative))


def test_soft_delay_falling_with_charge_is_refused_by_the_reader(tmp_path):
    # at 0.1 ns the 64 fC line is lowered under the 8 fC line of the same slice
    def falling(lines):
        below = lines[2]["values"][1]
        lines[3]["transitions"] = [0.01, 0.1, 1.0]
        lines[3]["values"] = [0.07, below * 0.99, 0.2]

    with pytest.raises(lookup.LibertyError, match=r"soft_delay_rise: soft delay falls from .* at 8 fC to .* at 64 fC, "
                                                  r"at 0.1 ns"):
        lookup.soft_delay_tables(edited_lib(tmp_path, falling))


def test_equal_soft_delay_at_two_charges_is_read(tmp_path):
    def level(lines):
        lines[3]["transitions"] = [0.01, 0.1, 1.0]
        lines[3]["values"] = list(lines[2]["values"])

    assert lookup.soft_delay_tables(edited_lib(tmp_path, level))


def test_missing_cell_results_fail_with_their_name(tmp_path):
    with pytest.raises(liberty.LibertyWriteError, match="no cell results .*nokit_1.json"):
        liberty.write(corners.get("tt_025C_1v80"), [tmp_path / "sky130_fd_sc_hd__nokit_1.json"], tmp_path / "out.lib")


def test_cell_results_without_capacitance_fail_and_keep_the_liberty(tmp_path):
    lib, _ = write(tmp_path)
    before = lib.read_text()
    path, data = cell_file(tmp_path)
    del data["capacitance"]
    path.write_text(json.dumps(data))

    with pytest.raises(liberty.LibertyWriteError, match="hold no pin capacitance"):
        liberty.write(corners.get("tt_025C_1v80"), [path], lib)
    assert lib.read_text() == before


def test_garbled_cell_results_fail(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__inv_1.json"
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_1", "arcs": [')

    with pytest.raises(liberty.LibertyWriteError, match="can't be read"):
        liberty.write(corners.get("tt_025C_1v80"), [path], tmp_path / "out.lib")


def test_soft_delay_and_window_are_indexed_by_the_total_load(tmp_path):
    lib, data = write(tmp_path)
    text = lib.read_text()
    window = lookup.soft_delay_tables(lib)["sky130_fd_sc_hd__inv_1", "A", "Y", "rise"]["window"]
    values = data["arcs"][0]["rise"]["window"]["window"]

    assert "  filter_capacitance : 0.002;" in text and 'index_3 ("0.002");' in text and 'index_3 ("0.005");' in text
    assert lookup.filter_capacitance(lib) == 0.002
    # off the grid in both axes, in the last interval of each: 0.55 ns and 35 fF in all, by hand
    u, v = (0.55 - 0.1) / 0.9, (0.035 - 0.005) / 0.045
    hand = ((1 - u) * ((1 - v) * values[1][1] + v * values[1][2]) + u * ((1 - v) * values[2][1] + v * values[2][2]))
    assert window.value(0.55, 0.035) == pytest.approx(hand, rel=1e-6)
    assert len({values[i][j] for i in (1, 2) for j in (1, 2)}) == 4


def first_loads(tmp_path, capacitance):
    path, data = cell_file(tmp_path)
    data["filter_capacitance"] = capacitance
    path.write_text(json.dumps(data))
    lib = tmp_path / f"{capacitance}.lib"
    liberty.write(corners.get("tt_025C_1v80"), [path], lib)
    model = lookup.soft_delay_tables(lib)["sky130_fd_sc_hd__inv_1", "A", "Y", "rise"]
    return model["soft_delay"].loads, model["window"].index_2


def test_two_filter_values_shift_every_load_by_exactly_their_difference(tmp_path):
    kit_like, kit_like_window = first_loads(tmp_path, 0.002302)
    own, own_window = first_loads(tmp_path, 0.002423)

    assert own[0] == 0.002423 and kit_like[0] == 0.002302
    assert own - kit_like == pytest.approx([0.000121] * 3, abs=1e-12)
    assert own_window - kit_like_window == pytest.approx([0.000121] * 3, abs=1e-12)


def test_results_without_a_filter_value_leave_out_soft_delay_and_window_and_say_so(tmp_path):
    path, data = cell_file(tmp_path)
    del data["filter_capacitance"]
    path.write_text(json.dumps(data))
    lib = tmp_path / "out.lib"
    written, unlisted = liberty.write(corners.get("tt_025C_1v80"), [path], lib)

    assert written == ["sky130_fd_sc_hd__inv_1"]
    assert unlisted == ["sky130_fd_sc_hd__inv_1 soft-delay and window tables: its results at tt_025C_1v80 hold no "
                        "filter capacitance"]
    assert "soft_delay_rise" not in lib.read_text().split("cell (")[1]
    assert "vulnerability_window" not in lib.read_text().split("cell (")[1]
    assert "cell_rise" in lib.read_text()


@pytest.mark.parametrize("value", ["2.4f", -0.002, 0.0, float("nan"), True])
def test_a_garbled_filter_value_fails_with_its_name(tmp_path, value):
    path, data = cell_file(tmp_path)
    data["filter_capacitance"] = value
    path.write_text(json.dumps(data))

    with pytest.raises(liberty.LibertyWriteError, match=r"sky130_fd_sc_hd__inv_1.json: filter_capacitance"):
        liberty.write(corners.get("tt_025C_1v80"), [path], tmp_path / "out.lib")


def test_results_that_disagree_on_the_filter_fail(tmp_path):
    path, data = cell_file(tmp_path)
    other = stored_cell_file(tmp_path, "sky130_fd_sc_hd__dfxtp_1", ["CLK", "D"], "Q",
                             [("CLK", "rising_edge", "non_unate")])
    changed = json.loads(other.read_text())
    changed["filter_capacitance"] = 0.0021
    other.write_text(json.dumps(changed))

    with pytest.raises(liberty.LibertyWriteError, match="disagree on the filter's capacitance"):
        liberty.write(corners.get("tt_025C_1v80"), [path, other], tmp_path / "out.lib")


def test_a_liberty_without_a_filter_value_has_no_soft_delay_to_read(tmp_path):
    lib, _ = write(tmp_path)
    lib.write_text(lib.read_text().replace("  filter_capacitance : 0.002;\n", ""))

    with pytest.raises(lookup.LibertyError, match="has no filter_capacitance"):
        lookup.filter_capacitance(lib)


NET = """module top (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
endmodule
"""


def test_a_net_of_exactly_one_inv_1_input_is_in_range_on_both_edges(tmp_path):
    # the pin's rise and fall capacitance differ, and the filter value is their mean, so
    # OpenSTA's total on one edge lies a hair below the first load
    path, data = cell_file(tmp_path)
    data["capacitance"]["A"] = {"rise": 0.00242319, "fall": 0.00242316}
    data["filter_capacitance"] = (0.00242319 + 0.00242316) / 2
    path.write_text(json.dumps(data))
    lib = tmp_path / "out.lib"
    liberty.write(corners.get("tt_025C_1v80"), [path], lib)
    (tmp_path / "net.v").write_text(NET)
    totals = sta.net_capacitance([lib], tmp_path / "net.v", "top", "n1")
    model = lookup.soft_delay_tables(lib)["sky130_fd_sc_hd__inv_1", "A", "Y", "rise"]["soft_delay"]

    assert len(totals) == 2 and min(totals) < model.loads[0] <= max(totals)
    assert model.value(0.1, 8.0, min(totals)) == model.value(0.1, 8.0, model.loads[0])
    assert model.value(0.1, 8.0, max(totals)) == pytest.approx(model.value(0.1, 8.0, model.loads[0]), rel=1e-4)


def test_a_bench_run_at_an_added_load_agrees_with_the_table_at_that_load_plus_the_filter():
    # the committed sample and one committed run of the soft-delay bench (case clk_rise_1fc of the
    # cases against a real gate load): 0.787 fF added beside the filter's 2.423176 fF is 3.210176 fF
    lib = "lib/jeqcrit_sky130_fd_sc_hd__tt_025C_1v80.lib"
    window = lookup.soft_delay_tables(lib)["sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", "rise"]["window"]
    run = 0.073362

    assert lookup.filter_capacitance(lib) == 0.002423176
    assert window.value(0.087, 0.003210176) == pytest.approx(run, rel=0.01)
    # the filter counted twice, or not at all
    assert abs(window.value(0.087, 0.005633352) / run - 1) > 0.05
    with pytest.raises(table.OutOfRange):
        window.value(0.087, 0.000787)


def constraint_entry(offset=0.0):
    # corners of each table differ, so a swapped index or edge shows
    setup = {"status": "ok", "index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5],
             "values": [[0.07 + offset, 0.18, 0.25], [0.0, 0.1, 0.15], [-0.01, 0.09, 0.14]]}
    fall = {**setup, "values": [[0.11, 0.33, 0.66], [0.002, 0.22, 0.54], [-0.07, 0.15, 0.47]]}
    return {"pin": "D", "related": "CLK", "timing_type": "setup_rising", "rise": setup, "fall": fall}


def flop_file(tmp_path, constraints):
    path, data = cell_file(tmp_path)
    flop = {**data, "cell": "sky130_fd_sc_hd__dfxtp_1",
            "capacitance": {"CLK": {"rise": 0.0018, "fall": 0.0017}, "D": {"rise": 0.0017, "fall": 0.0016}},
            "arcs": [{**data["arcs"][0], "name": "CLK_Q", "related": "CLK", "pin": "Q", "timing_type": "rising_edge",
                      "timing_sense": "non_unate"}], "constraints": constraints}
    out = tmp_path / "sky130_fd_sc_hd__dfxtp_1.json"
    out.write_text(json.dumps(flop))
    return out


def test_constraint_tables_are_written_on_the_constrained_pin_with_their_own_template(tmp_path):
    pulse = {"pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width",
             "rise": {"status": "ok", "index_1": [0.01, 0.5, 1.5], "values": [0.3, 0.83, 2.5]}}
    lib = tmp_path / "out.lib"
    liberty.write(corners.get("tt_025C_1v80"), [flop_file(tmp_path, [constraint_entry(), pulse])], lib)
    text = lib.read_text()
    declared, used = declared_and_used(text)

    assert declared["constraint_template_3x3"] == (3, 3) and declared["constraint_template_3"] == (3,)
    assert all(declared[name] == sizes for name, sizes in used)
    d_pin = text.split("pin (D) {")[1].split("\n    }")[0]
    assert "timing_type : setup_rising;" in d_pin and 'related_pin : "CLK";' in d_pin
    assert '"0.07, 0.18, 0.25",' in d_pin
    assert d_pin.index("rise_constraint") < d_pin.index("fall_constraint")
    clk_pin = text.split("pin (CLK) {")[1].split("\n    }")[0]
    assert "timing_type : min_pulse_width;" in clk_pin and "fall_constraint" not in clk_pin
    assert sta.read_liberty([lib])


def test_a_failed_or_listed_constraint_table_is_left_out_and_named(tmp_path):
    entry = constraint_entry()
    entry["fall"] = {"status": "failed", "reason": "1 of 9 points failed, the first: no bracket"}
    lib = tmp_path / "out.lib"
    _, left_out = liberty.write(corners.get("tt_025C_1v80"), [flop_file(tmp_path, [entry])], lib)
    text = lib.read_text()

    assert "rise_constraint" in text and "fall_constraint" not in text
    assert left_out == ["sky130_fd_sc_hd__dfxtp_1 setup_rising of D fall_constraint: 1 of 9 points failed, "
                        "the first: no bracket"]
    _, left_out = liberty.write(corners.get("tt_025C_1v80"), [flop_file(tmp_path, [constraint_entry()])], lib,
                                leave_out_constraints={("sky130_fd_sc_hd__dfxtp_1", "D", "setup_rising", "rise")})
    assert "rise_constraint" not in lib.read_text() and "fall_constraint" in lib.read_text()
    assert left_out == ["sky130_fd_sc_hd__dfxtp_1 setup_rising of D rise_constraint: left out by signoff/pending"]
