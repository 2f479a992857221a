import json

import pytest

from jeqcrit import clockfault

NETLIST = """\
* extracted
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 Q a_1059_315 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_561_413 a_27_47 a_466_413 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 VPWR CLK a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X14 a_193_47 a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X19 a_193_47 a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X23 VGND CLK a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
.ends
"""
CELL = "sky130_fd_sc_hd__dfxtp_1"


def test_clock_buffer_is_the_two_inverters_without_pass_devices():
    assert clockfault.clock_buffer(NETLIST, CELL) == ["X3", "X23", "X14", "X19"]


def test_a_clock_pin_without_a_buffer_fails():
    with pytest.raises(clockfault.FaultError, match="no two-inverter clock buffer"):
        clockfault.clock_buffer(NETLIST.replace(" CLK a_27_47", " D a_27_47"), CELL)


def test_length_of_one_device_is_doubled_and_nothing_else():
    doubled = clockfault.double_length(NETLIST, CELL, "X19")
    changed = [(a, b) for a, b in zip(NETLIST.splitlines(), doubled.splitlines()) if a != b]

    assert len(changed) == 1 and changed[0][1].startswith("X19 ") and changed[0][1].endswith("l=0.3")
    assert "l=0.15" not in changed[0][1]


def test_doubling_a_device_that_is_not_there_fails():
    with pytest.raises(clockfault.FaultError, match="no device X99"):
        clockfault.double_length(NETLIST, CELL, "X99")


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


def item(figure, edge, slew_ps, load_ff, between=False):
    name = f"{CELL}/tt_025C_1v80/{figure}/CLK-Q/{edge}" + ("/between" if between else "")
    return {"name": name, "status": "pass",
            "text": f"the table gives 1 ps at slew {slew_ps} ps (a straight ramp), load {load_ff} fF; ngspice 1 ps"}


def test_judged_points_are_read_from_the_report(tmp_path):
    path = report(tmp_path, [item("delay", "fall", 122.5, 3.435), item("slew", "rise", 650.7, 23.59, True),
                             {"name": f"{CELL}/tt_025C_1v80/capacitance/CLK", "text": "2 fF"}])

    assert clockfault.judged_points(path, CELL, "tt_025C_1v80") == [
        ("delay", "fall", pytest.approx(0.1225), pytest.approx(0.003435)),
        ("slew", "rise", pytest.approx(0.6507), pytest.approx(0.02359))]


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(clockfault.FaultError, match="can't be read"):
        clockfault.judged_points(tmp_path / "nothing.json", CELL, "tt_025C_1v80")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": {"arcs": ')
    with pytest.raises(clockfault.FaultError, match="can't be read"):
        clockfault.judged_points(garbled, CELL, "tt_025C_1v80")
    bad = report(tmp_path, [{"name": f"{CELL}/tt_025C_1v80/delay/CLK-Q/fall", "text": "no figures"}])
    with pytest.raises(clockfault.FaultError, match="gives no slew and load"):
        clockfault.judged_points(bad, CELL, "tt_025C_1v80")
    empty = report(tmp_path, [])
    with pytest.raises(clockfault.FaultError, match="names no CLK-Q point"):
        clockfault.judged_points(empty, CELL, "tt_025C_1v80")


POINTS = [("delay", "fall", 0.12, 0.003), ("delay", "fall", 0.47, 0.0024), ("delay", "rise", 0.65, 0.024),
          ("slew", "rise", 0.04, 0.001)]


def shifted(*shifts_ps):
    # clean values of 0.3, 0.4 and 0.6 ns and a slew of 0.03 ns, whose bounds are 15, 20, 30 and 2 ps
    clean = [0.3, 0.4, 0.6, 0.03]
    return {point: (value, value + shift * 1e-3) for point, value, shift in zip(POINTS, clean, shifts_ps)}


def test_least_share_is_taken_for_each_edge_over_its_delay_points():
    least = clockfault.least_shares({"X3": shifted(30, 25, 60, 0.0)}, POINTS)

    assert least == {("X3", "fall"): pytest.approx(25 / 20), ("X3", "rise"): pytest.approx(60 / 30)}


def test_device_that_misses_the_bound_at_one_judged_point_of_each_edge_is_rejected():
    device, least = clockfault.choose({"X3": shifted(40, 19, 29, 5)}, POINTS)

    assert device is None
    assert least[("X3", "fall")] == pytest.approx(19 / 20) and least[("X3", "rise")] == pytest.approx(29 / 30)


def test_just_past_the_bound_clears_and_just_short_does_not():
    assert clockfault.choose({"X3": shifted(15.1, 20.1, 0, 0)}, POINTS)[0] == ("X3", "fall")
    assert clockfault.choose({"X3": shifted(14.9, 20.1, 0, 0)}, POINTS)[0] is None


@pytest.mark.parametrize("order", [("X14", "X19"), ("X19", "X14")])
def test_of_two_clearing_devices_the_larger_least_share_is_taken(order):
    shifts = {"X14": shifted(24, 36, 0, 0), "X19": shifted(40, 33, 0, 0)}
    device, least = clockfault.choose({name: shifts[name] for name in order}, POINTS)

    # X14: least of 24/15 and 36/20 is 1.6; X19: least of 40/15 and 33/20 is 1.65
    assert device == ("X19", "fall")
    assert least[("X14", "fall")] == pytest.approx(1.6) and least[("X19", "fall")] == pytest.approx(1.65)


def test_device_without_a_run_at_a_judged_point_fails():
    partial = shifted(40, 60, 5, 0)
    del partial[POINTS[1]]
    with pytest.raises(clockfault.FaultError, match="has no run"):
        clockfault.choose({"X3": partial}, POINTS)


def test_faster_delay_counts_as_much_as_a_slower_one():
    faster = {point: (clean, 2 * clean - faulted) for point, (clean, faulted) in shifted(40, 60, 5, 0).items()}

    assert clockfault.least_shares({"X3": faster}, POINTS) == clockfault.least_shares(
        {"X3": shifted(40, 60, 5, 0)}, POINTS)


def test_judged_points_without_a_delay_fail():
    with pytest.raises(clockfault.FaultError, match="no judged delay point"):
        clockfault.least_shares({"X3": shifted(40, 60, 5, 0)}, [POINTS[3]])
