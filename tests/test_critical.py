import pytest

from jeqcrit import critical, table

CELL = "sky130_fd_sc_hd__nand2_1"
LOADS = (0.003, 0.012)
TRANSITIONS = (0.01, 0.1, 1.5)
CHARGES = (0.0, 2.0, 8.0, 32.0)


def soft(transition, charge, load, scale=1.0):
    """A soft delay (ns) that grows with charge and falls with load and transition."""
    return scale * 0.01 * charge / (1 + 40 * load) / (1 + 0.2 * transition)


def model(scale=1.0):
    slices = []
    for load in LOADS:
        lines = [table.Line(charge, TRANSITIONS, [soft(t, charge, load, scale) for t in TRANSITIONS])
                 for charge in CHARGES]
        slices.append(table.Slice(load, lines, (TRANSITIONS[0], TRANSITIONS[-1])))
    return table.SlicedTable(slices)


def tables(a=1.0, b=1.0, fall=1.0):
    found = {}
    for related, scale in (("A", a), ("B", b)):
        found[(CELL, related, "Y", "rise")] = {"soft_delay": model(scale)}
        found[(CELL, related, "Y", "fall")] = {"soft_delay": model(scale * fall)}
    return found


def arcs(a=0.1, b=0.1):
    return [{"from": "A", "transition": a}, {"from": "B", "transition": b}]


def charge(slack, found=None, pins=None, load=0.006):
    return critical.edge_charge(found or tables(), CELL, "Y", "rise", pins or arcs(), slack, load)


def test_charge_on_a_slice_and_a_line_is_the_inverse():
    # on a slice and a transition node the curve is the monotone cubic through
    # linear values, which is the line itself
    found = critical.edge_charge(tables(), CELL, "Y", "rise", [{"from": "A", "transition": 0.1}],
                                 soft(0.1, 5.0, 0.003), 0.003)
    assert found["status"] == "charge"
    assert found["charge"] == pytest.approx(5.0, rel=1e-9)


def test_a_slack_at_or_below_zero_gives_zero():
    for slack in (0.0, -0.02):
        found = charge(slack)
        assert found["status"] == "zero" and found["charge"] == 0.0


def test_a_slack_just_above_zero_gives_a_small_charge():
    found = charge(1e-6)
    assert found["status"] == "charge" and 0 < found["charge"] < 0.01


def test_an_untimed_edge():
    assert charge(None)["status"] == "untimed"


@pytest.mark.parametrize("pins, load, axis", [
    (arcs(a=0.005), 0.006, "transition"),
    (arcs(a=1.6), 0.006, "transition"),
    (arcs(), 0.0025, "load"),
    (arcs(), 0.0121, "load"),
])
def test_transition_and_load_beyond_the_table_are_out_of_range(pins, load, axis):
    found = charge(0.01, pins=pins, load=load)
    assert found["status"] == "out of range" and found["axis"] == axis
    assert "charge" not in found


def test_a_soft_delay_beyond_the_table_is_out_of_range():
    found = charge(1.5 * soft(0.1, 32.0, 0.003))
    assert found["status"] == "out of range" and found["axis"] == "soft delay"
    assert "charge" not in found


def test_the_last_interval_of_every_axis_is_in_range():
    # transition 1.2 ns, load in the last interval, soft delay near the top
    load = 0.011
    value = table.SlicedTable.value(model(), 1.2, 30.0, load)
    found = charge(value, pins=[{"from": "A", "transition": 1.2}], load=load)
    assert found["charge"] == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("a, b, least", [(1.0, 2.0, "B"), (2.0, 1.0, "A")])
def test_the_least_charge_of_two_arcs(a, b, least):
    # the arc with the larger soft delay needs less charge
    found = charge(0.03, found=tables(a=a, b=b))
    assert found["arc"] == least
    charges = {f["from"]: f["charge"] for f in found["arcs"]}
    assert found["charge"] == min(charges.values()) and charges["A"] != charges["B"]


@pytest.mark.parametrize("a, b", [(0.05, 1.0), (1.0, 0.05)])
def test_each_arc_is_looked_up_at_its_own_transition(a, b):
    found = charge(0.03, pins=arcs(a=a, b=b))
    charges = {f["from"]: f["charge"] for f in found["arcs"]}
    fast = "A" if a < b else "B"
    assert found["arc"] == fast and charges[fast] < charges["B" if fast == "A" else "A"]


def test_an_arc_above_its_table_yields_to_one_below_it():
    # arc A's table tops out below the soft delay, so A needs more than 32 fC;
    # B reaches it at a few fC
    found = charge(0.1, found=tables(a=0.2, b=10.0))
    assert found["status"] == "charge" and found["arc"] == "B"


def test_an_arc_out_of_range_in_transition_leaves_the_edge_out_of_range():
    found = charge(0.03, pins=arcs(a=0.005, b=0.1))
    assert found["status"] == "out of range" and found["axis"] == "transition"


@pytest.mark.parametrize("rise, fall, least", [(10.0, 4.0, "fall"), (4.0, 10.0, "rise")])
def test_the_node_takes_the_smaller_of_its_edges(rise, fall, least):
    edges = {"rise": {"status": "charge", "charge": rise}, "fall": {"status": "charge", "charge": fall}}
    found = critical.node_charge(edges)
    assert found["edge"] == least and found["charge"] == min(rise, fall)


def test_a_node_with_one_edge_untimed_takes_the_other():
    edges = {"rise": {"status": "untimed"}, "fall": {"status": "charge", "charge": 4.0}}
    assert critical.node_charge(edges)["charge"] == 4.0
    assert critical.node_charge({"rise": {"status": "untimed"}, "fall": {"status": "untimed"}})["status"] == "untimed"


def test_a_node_with_one_edge_out_of_range():
    above = {"status": "out of range", "axis": "soft delay", "above": 32.0}
    slow = {"status": "out of range", "axis": "transition"}
    known = {"status": "charge", "charge": 4.0}
    assert critical.node_charge({"rise": above, "fall": known})["charge"] == 4.0
    assert critical.node_charge({"rise": known, "fall": above})["charge"] == 4.0
    assert critical.node_charge({"rise": slow, "fall": known})["status"] == "out of range"
    assert critical.node_charge({"rise": known, "fall": slow})["status"] == "out of range"


@pytest.mark.parametrize("rise, fall", [("low top", "known"), ("known", "low top")])
def test_an_edge_above_a_table_whose_top_is_below_the_other_edge_leaves_the_node_out_of_range(rise, fall):
    # above a table that ends at 2 fC the edge needs more than 2 fC, which may be less than 4 fC
    cases = {"low top": {"status": "out of range", "axis": "soft delay", "above": 2.0},
             "known": {"status": "charge", "charge": 4.0}}
    found = critical.node_charge({"rise": cases[rise], "fall": cases[fall]})
    assert found["status"] == "out of range" and found["edge"] == ("rise" if rise == "low top" else "fall")


def test_an_edge_above_every_table_carries_the_least_top_charge():
    found = charge(10.0)
    assert found["status"] == "out of range" and found["axis"] == "soft delay" and found["above"] == 32.0


def test_a_zero_edge_is_the_node_charge():
    edges = {"rise": {"status": "zero", "charge": 0.0}, "fall": {"status": "charge", "charge": 4.0}}
    found = critical.node_charge(edges)
    assert found["status"] == "zero" and found["charge"] == 0.0


def test_a_cell_without_tables_fails():
    with pytest.raises(critical.CriticalError, match="no soft_delay_rise"):
        critical.edge_charge({}, CELL, "Y", "rise", arcs(), 0.01, 0.006)


def test_a_cell_with_one_arc_left_out_fails_even_untimed():
    found = tables()
    del found[(CELL, "B", "Y", "rise")]
    with pytest.raises(critical.CriticalError, match="B to Y has no soft_delay_rise"):
        critical.edge_charge(found, CELL, "Y", "rise", arcs(), None, 0.006)


def node(kind="data", slack=(0.02, 0.03)):
    return {"instance": "u1", "cell": CELL, "pin": "Y", "net": "n1", "kind": kind,
            "slack": {"rise": slack[0], "fall": slack[1]},
            "capacitance": {"rise": 0.006, "fall": 0.006},
            "arcs": {"rise": arcs(), "fall": arcs()},
            "registers": {"rise": [{"instance": "f1", "from": "CLK", "to": "Q"}], "fall": []}}


def test_a_data_node_is_not_bisected():
    def bisect(*_):
        raise AssertionError("bisected")
    rows = critical.analyse([node()], tables(fall=2.0), bisect)
    edges = rows[0]["edges"]
    assert edges["rise"]["soft_delay"] == 0.02 and edges["fall"]["soft_delay"] == 0.03
    assert rows[0]["node"]["edge"] == min(edges, key=lambda e: edges[e]["charge"])


def test_a_latch_node_takes_the_bisected_delay():
    asked = []

    def bisect(found, edge, upper):
        asked.append((edge, upper))
        return {"delay": 0.04, "steps": 12, "status": "found"}
    rows = critical.analyse([node(kind="latch", slack=(0.0, 0.0))], tables(), bisect)
    assert [edge for edge, _ in asked] == ["rise", "fall"]
    assert all(upper > 0.04 for _, upper in asked)
    assert rows[0]["edges"]["rise"]["soft_delay"] == 0.04 and rows[0]["edges"]["rise"]["charge"] > 0


def test_a_clock_node_stretches_its_registers_and_an_edge_without_one_is_untimed():
    found = node(kind="clock")
    assert critical.node_arcs(found, "rise") == [
        {"instance": "f1", "from": "CLK", "to": "Q", "edge": "rise"},
        {"instance": "f1", "from": "CLK", "to": "Q", "edge": "fall"}]
    rows = critical.analyse([found], tables(), lambda *_: {"delay": 0.05, "steps": 11, "status": "found"})
    assert rows[0]["edges"]["fall"]["status"] == "untimed"
    assert rows[0]["node"]["edge"] == "rise"


def test_a_bisection_beyond_the_table_is_out_of_range():
    rows = critical.analyse([node(kind="latch")], tables(),
                            lambda node, edge, upper: {"delay": upper, "steps": 1, "status": "beyond"})
    assert rows[0]["edges"]["rise"]["status"] == "out of range"
    assert rows[0]["node"]["status"] == "out of range"


def test_a_node_without_tables_fails_before_any_bisection():
    def bisect(*_):
        raise AssertionError("bisected")
    with pytest.raises(critical.CriticalError):
        critical.analyse([node(kind="latch")], {}, bisect)


def test_an_edge_without_a_load_fails():
    with pytest.raises(critical.CriticalError, match="no load"):
        critical.edge_charge(tables(), CELL, "Y", "rise", arcs(), 0.01, None)
