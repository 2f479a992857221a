import csv
import math
import re
import shutil
from pathlib import Path

import pytest

from jeqcrit import cli, critical, lookup, sta

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "jeqcrit_sky130_fd_sc_hd__tt_025C_1v80.lib"
DESIGNS = Path(__file__).resolve().parent / "cases" / "designs"


def run(out, name="flop_inv3_flop", sdc=None, lib=LIB, verilog=None):
    return cli.main(["critical", "--lib", str(lib), "--verilog", str(verilog or DESIGNS / f"{name}.v"),
                     "--sdc", str(DESIGNS / f"{sdc or name}.sdc"), "--out", str(out), "--run", "test"])


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The report of each clean design, made once for the tests that only read it."""
    folder = tmp_path_factory.mktemp("critical")
    for name in ("flop_inv3_flop", "flop_latch_flop"):
        assert run(folder / name, name=name) == 0
    return folder


def rows(out):
    with open(Path(out) / "critical.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def printed_lines(cell, edge, transition):
    """(load, charge, soft delay) of every charge line of a cell's CLK to Q
    soft-delay table, read from the Liberty text as printed, each at the
    transition by a straight line in its log between the line's nodes."""
    text = LIB.read_text()
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("cell (", start + 1)]
    found = []
    for transitions, charge, load, values in re.findall(
            rf'soft_delay_{edge} \(\w+\) {{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*'
            r'index_3 \("([^"]*)"\);\s*values \(([^;]*)\);', body):
        nodes = [float(v) for v in transitions.split(",")]
        numbers = [float(v) for v in re.findall(r"[-\d.e]+", values.replace("\\", " "))]
        value = numbers[0]
        for (t0, v0), (t1, v1) in zip(zip(nodes, numbers), zip(nodes[1:], numbers[1:])):
            if t0 <= transition <= t1:
                value = v0 + (v1 - v0) * math.log(transition / t0) / math.log(t1 / t0)
        found.append((float(load), float(charge), value))
    return found


def by_hand(lines, load, soft_delay):
    """Linear in charge between the two printed lines around the soft delay on
    each of the two slices around the load, and linear in load between them."""
    loads = sorted({line[0] for line in lines})
    low = max(value for value in loads if value <= load)
    high = min(value for value in loads if value > load)

    def charge_at(slice_load):
        line = sorted((q, d) for l, q, d in lines if l == slice_load)
        for (q0, d0), (q1, d1) in zip(line, line[1:]):
            if d0 <= soft_delay <= d1:
                return q0 + (q1 - q0) * (soft_delay - d0) / (d1 - d0)
        raise AssertionError("soft delay outside the printed lines")
    fraction = (load - low) / (high - low)
    return (1 - fraction) * charge_at(low) + fraction * charge_at(high)


def test_one_node_against_a_hand_calculation_from_the_printed_tables(written):
    found = {(row["instance"], row["edge"]): row for row in rows(written / "flop_inv3_flop")}
    rise, fall = found["launch", "rise"], found["launch", "fall"]
    for row, edge in ((rise, "rise"), (fall, "fall")):
        load, soft_delay = float(row["load_pf"]), float(row["soft_delay_ns"])
        lines = printed_lines("sky130_fd_sc_hd__dfxtp_1", edge, float(row["transitions_ns"]))
        hand = by_hand(lines, load, soft_delay)
        # the product interpolates by cubics and blends soft delay, not charge
        assert float(row["charge_fc"]) == pytest.approx(hand, rel=0.1)
    # the other edge's table gives a charge far from this edge's
    lines = printed_lines("sky130_fd_sc_hd__dfxtp_1", "fall", float(rise["transitions_ns"]))
    other = by_hand(lines, float(rise["load_pf"]), float(rise["soft_delay_ns"]))
    assert abs(other - float(rise["charge_fc"])) > 0.5 * float(rise["charge_fc"])


def test_the_report_names_its_run_and_every_stretched_file_takes_the_slack_to_zero(written):
    out = written / "flop_inv3_flop"
    text = (out / "critical.txt").read_text()
    assert "run test" in text.splitlines()[0]
    found = rows(out)
    assert len(found) == 10 and {row["run"] for row in found} == {"test"}
    for row in found:
        assert row["status"] == "charge" and float(row["charge_fc"]) > 0
        assert (out / row["stretched_sdf"]).is_file()
        assert abs(float(row["stretched_worst_slack_ns"])) <= 1e-4
        assert float(row["node_charge_fc"]) <= float(row["charge_fc"])


def test_the_slow_clock_reads_out_of_range(tmp_path):
    assert run(tmp_path / "out", sdc="flop_inv3_flop_slow") == 0
    for row in rows(tmp_path / "out"):
        assert row["status"] == "out of range (soft delay)" and row["charge_fc"] == ""


def test_latch_and_clock_nodes_are_bisected(tmp_path, written):
    assert run(tmp_path / "gate", name="gated_launch") == 0
    latch = {(row["instance"], row["edge"]): row for row in rows(written / "flop_latch_flop")}
    gate = {(row["instance"], row["edge"]): row for row in rows(tmp_path / "gate")}
    assert latch["inv1", "rise"]["how"].startswith("bisection") and float(latch["inv1", "rise"]["soft_delay_ns"]) > 0
    assert gate["gate", "rise"]["how"].startswith("bisection") and gate["gate", "rise"]["status"] == "charge"
    assert gate["gate", "fall"]["status"] == "untimed"


@pytest.mark.parametrize("what, text", [("verilog", "module flop_inv3_flop (clk\n"),
                                        ("sdc", "create_clock -period [get_ports\n")])
def test_garbled_input_fails_in_one_line_and_keeps_the_report(tmp_path, capsys, written, what, text):
    shutil.copytree(written / "flop_inv3_flop", tmp_path / "out")
    before = (tmp_path / "out" / "critical.csv").read_text()
    garbled = tmp_path / ("bad.v" if what == "verilog" else "flop_inv3_flop_bad.sdc")
    garbled.write_text(text)
    capsys.readouterr()
    if what == "verilog":
        status = run(tmp_path / "out", verilog=garbled)
    else:
        status = cli.main(["critical", "--lib", str(LIB), "--verilog", str(DESIGNS / "flop_inv3_flop.v"),
                           "--sdc", str(garbled), "--out", str(tmp_path / "out"), "--run", "test"])
    err = capsys.readouterr().err
    assert status == 2 and len(err.strip().splitlines()) == 1 and garbled.name in err
    assert (tmp_path / "out" / "critical.csv").read_text() == before


def test_a_missing_file_fails_in_one_line(tmp_path, capsys):
    assert run(tmp_path / "out", verilog=tmp_path / "none.v") == 2
    err = capsys.readouterr().err
    assert err.strip().splitlines() == [f"jeqcrit: the Verilog file {tmp_path / 'none.v'} does not exist"]


def test_a_node_of_a_cell_without_tables_fails(tmp_path, capsys):
    text = LIB.read_text()
    start = text.index("cell (sky130_fd_sc_hd__inv_1)")
    end = text.index("cell (", start + 1) if "cell (" in text[start + 1:] else len(text)
    body = re.sub(r"\n\s*soft_delay_(rise|fall) \(\w+\) \{[^}]*\}", "", text[start:end])
    lib = tmp_path / "no_inv_tables.lib"
    lib.write_text(text[:start] + body + text[end:])
    assert lookup.soft_delay_tables(lib).get(("sky130_fd_sc_hd__inv_1", "A", "Y", "rise"), {}).get("soft_delay") is None
    capsys.readouterr()
    assert run(tmp_path / "out", lib=lib) == 2
    err = capsys.readouterr().err
    assert "inv_1" in err and "soft_delay" in err and len(err.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()


def test_sta_and_critical_errors_are_user_errors():
    from jeqcrit.commands.common import USER_ERRORS
    assert sta.StaError in USER_ERRORS and critical.CriticalError in USER_ERRORS


def test_a_failing_path_elsewhere_leaves_the_bisection_of_a_latch_node(tmp_path, written):
    assert run(tmp_path / "failing", name="flop_latch_flop", sdc="flop_latch_flop_failing") == 0
    clean = {(row["instance"], row["edge"]): row for row in rows(written / "flop_latch_flop")}
    failing = {(row["instance"], row["edge"]): row for row in rows(tmp_path / "failing")}
    assert failing["capture", "rise"]["status"] == "zero"
    for node in ("launch", "inv1"):
        for edge in ("rise", "fall"):
            assert float(failing[node, edge]["soft_delay_ns"]) == pytest.approx(
                float(clean[node, edge]["soft_delay_ns"]), abs=1e-4)
            assert float(failing[node, edge]["soft_delay_ns"]) > 0.04
