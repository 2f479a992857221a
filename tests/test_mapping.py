import json
from pathlib import Path

import pytest

from jeqcrit import cells, cli, corners, liberty, mapping, provenance, sta

import project
from test_liberty import FILTER, edge_data

CHECKOUT = Path(__file__).resolve().parent.parent
DESIGNS = CHECKOUT / "tests" / "cases" / "mapping"
JOHNSON = DESIGNS / "johnson.v"
LIB = Path("build/lib/tt_025C_1v80/jeqcrit_sky130_fd_sc_hd__tt_025C_1v80.lib")


def library(path, *names):
    """A Liberty of synthetic results of the cells named, as jeqcrit writes it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    files = []
    for name in names:
        cell = cells.cell(name)
        data = {"cell": cell.name, "corner": "tt_025C_1v80", "filter_capacitance": FILTER,
                "capacitance": {pin: {"rise": 0.0024, "fall": 0.0022} for pin in cell.inputs},
                "arcs": [{"name": arc.name, "related": arc.related, "pin": arc.pin, "timing_type": arc.timing_type,
                          "timing_sense": arc.timing_sense, **{edge: edge_data(0.0) for edge in arc.edges}}
                         for arc in cell.arcs]}
        files.append(path.parent / f"{cell.name}.json")
        files[-1].write_text(json.dumps(data))
    liberty.write(corners.get("tt_025C_1v80", CHECKOUT / "signoff" / "jeqcrit.limits.toml"), files, path)
    return path


def with_gates(path):
    """The Liberty with a buffer and a two-input nand built from inv_1's group, so that ABC can read it."""
    text = path.read_text()
    start = text.index("  cell (sky130_fd_sc_hd__inv_1)")
    group = text[start:text.index("\n  }\n", start) + 5]
    buffer = group.replace("inv_1", "buf_1").replace('"(!A)"', '"A"').replace("negative_unate", "positive_unate")
    pin_a = group[group.index("    pin (A) {"):group.index("    }\n", group.index("    pin (A) {")) + 6]
    nand = group.replace(pin_a, pin_a + pin_a.replace("pin (A)", "pin (B)")).replace("inv_1", "nand2_1")
    path.write_text(text[:text.rindex("}")] + buffer + nand.replace('"(!A)"', '"(!(A&B))"') + "}\n")
    return path


def test_johnson_maps_onto_dfxtp_1_and_inv_1(tmp_path):
    lib = library(tmp_path / "sample.lib", "dfxtp_1", "dlxtp_1", "dlclkp_2", "inv_1")
    found = mapping.check(lib, JOHNSON, "johnson", tmp_path / "run")

    assert found["mode"] == "techmap" and found["problems"] == []
    assert found["counts"] == {"sky130_fd_sc_hd__dfxtp_1": 4, "sky130_fd_sc_hd__inv_1": 1}


def test_reset_and_enable_map_onto_dfrtp_4_and_edfxtp_1(tmp_path):
    lib = library(tmp_path / "library.lib", "dfxtp_1", "inv_1", "dfrtp_4", "edfxtp_1")
    found = mapping.check(lib, DESIGNS / "johnson_reset_enable.v", "johnson_reset_enable", tmp_path / "run")

    assert found["problems"] == []
    assert found["counts"] == {"sky130_fd_sc_hd__dfrtp_4": 4, "sky130_fd_sc_hd__edfxtp_1": 4,
                               "sky130_fd_sc_hd__inv_1": 1}


def test_abc_maps_once_the_liberty_holds_three_cell_classes(tmp_path):
    lib = with_gates(library(tmp_path / "gates.lib", "dfxtp_1", "inv_1"))
    found = mapping.check(lib, JOHNSON, "johnson", tmp_path / "run")

    assert found["mode"] == "abc" and found["problems"] == []
    assert found["counts"] == {"sky130_fd_sc_hd__dfxtp_1": 4, "sky130_fd_sc_hd__inv_1": 1}


def test_abc_maps_with_term_unset_in_a_deep_run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("TERM", raising=False)
    lib = with_gates(library(tmp_path / "gates.lib", "dfxtp_1", "inv_1"))
    found = mapping.check(lib, JOHNSON, "johnson", tmp_path / ("deep" * 20) / "run")

    assert found["mode"] == "abc" and found["problems"] == []


def test_yosys_gets_its_temp_folder_relative_to_the_run_folder(tmp_path, monkeypatch):
    calls = []

    def run(argv, **options):
        calls.append(options)
        return mapping.subprocess.CompletedProcess(argv, 1, "", "")

    monkeypatch.setattr(mapping.subprocess, "run", run)
    mapping.check(library(tmp_path / "sample.lib", "dfxtp_1", "inv_1"), JOHNSON, "johnson",
                  tmp_path / ("deep" * 20) / "run")

    folder = calls[0]["env"]["TMPDIR"]
    assert not Path(folder).is_absolute() and (calls[0]["cwd"] / folder).is_dir()


def test_a_liberty_without_the_inverter_fails_naming_it(tmp_path):
    lib = library(tmp_path / "flop.lib", "dfxtp_1")
    problems = mapping.check(lib, JOHNSON, "johnson", tmp_path / "run")["problems"]

    assert problems[0] == "sky130_fd_sc_hd__inv_1 (1 instance) is not a cell of the Liberty"
    assert "module sky130_fd_sc_hd__inv_1 not found" in problems[1]


def test_a_flop_the_liberty_lacks_fails_in_yosys(tmp_path):
    lib = library(tmp_path / "sample.lib", "dfxtp_1", "inv_1")
    problems = mapping.check(lib, DESIGNS / "johnson_reset_enable.v", "johnson_reset_enable", tmp_path / "run")[
        "problems"]

    assert len(problems) == 1 and problems[0].startswith("yosys: ERROR: ") and "$_DFF_PN0_" in problems[0]


NETLIST = """module johnson(clk, q);
  input clk;
  output q;
  wire a;
  sky130_fd_sc_hd__dfxtp_1 _1_ (.CLK(clk), .D(a), .Q(q));
  sky130_fd_sc_hd__nand2_1 _2_ (.A(q), .B(q), .Y(a));
  \\$_NOT_  _3_ (.A(q), .Y(a));
  \\$lut #(
    .LUT(2'h1),
    .WIDTH(32'd1)
  ) _4_ (.A(q), .Y(a));
endmodule
"""


def test_a_cell_from_elsewhere_fails():
    problems = mapping.netlist_problems(NETLIST, {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"})

    assert problems == ["$_NOT_ (1 instance) is a Yosys internal cell left unmapped",
                        "$lut (1 instance) is a Yosys internal cell left unmapped",
                        "sky130_fd_sc_hd__nand2_1 (1 instance) is not a cell of the Liberty"]


@pytest.mark.parametrize("text, says", [("", "holds no module"),
                                        ("module johnson(clk);\nendmodule\n", "holds no cell")])
def test_an_empty_netlist_fails(text, says):
    assert says in mapping.netlist_problems(text, {"sky130_fd_sc_hd__inv_1"})[0]


def test_a_yosys_warning_fails():
    text = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\n'
            "Warning: ABC: Merged scl conversion failed, using liberty format\nEnd of script.\n")

    assert mapping.log_problems(text) == ["yosys: Warning: ABC: Merged scl conversion failed, using liberty format"]
    assert mapping.log_problems("End of script.\n") == []


def test_a_yosys_run_that_stopped_fails():
    assert mapping.log_problems("1. Executing Verilog-2005 frontend\n") == [
        "the yosys log does not reach the end of its script"]
    assert mapping.log_problems("", returncode=-11) == ["yosys exited with -11"]


def test_opensta_fails_on_a_pin_the_cell_lacks(tmp_path):
    lib = library(tmp_path / "sample.lib", "dfxtp_1", "inv_1")
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module johnson(a, y);\n  input a;\n  output y;\n"
                       "  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Z(y));\nendmodule\n")
    problems = sta.link_problems([lib], netlist, "johnson")

    assert len(problems) == 1 and "instance _1_ port Z not found" in problems[0]


def main(capsys, *argv):
    try:
        code = cli.main(list(argv))
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def test_the_command_writes_its_report(tmp_path, monkeypatch, capsys):
    project.enter(tmp_path, monkeypatch)
    library(tmp_path / LIB, "dfxtp_1", "inv_1")
    code, out, err = main(capsys, "mapping", "--design", str(JOHNSON), "--run", "r1")
    report = json.loads((tmp_path / "build/checks/tt_025C_1v80/mapping_johnson.json").read_text())

    assert code == 0 and err == [] and out[-1] == "MAPPING PASS"
    assert out[0].startswith("mode techmap stand-in: $_NOT_ onto sky130_fd_sc_hd__inv_1")
    assert report["run"] == "r1" and report["mode"] == "techmap" and report["problems"] == []
    assert report["liberty_sha256"] == provenance.digest(LIB)
    assert report["counts"] == {"sky130_fd_sc_hd__dfxtp_1": 4, "sky130_fd_sc_hd__inv_1": 1}


def test_the_command_fails_naming_each_problem(tmp_path, monkeypatch, capsys):
    project.enter(tmp_path, monkeypatch)
    library(tmp_path / LIB, "dfxtp_1")
    code, out, _ = main(capsys, "mapping", "--design", str(JOHNSON), "--run", "r1")

    assert code == 1 and out[-1] == "MAPPING FAIL (2)"
    assert out[-3] == "MAPPING FAIL sky130_fd_sc_hd__inv_1 (1 instance) is not a cell of the Liberty"


@pytest.mark.parametrize("lib_text, argv, says", [
    (None, ["--design", str(JOHNSON)], f"jeqcrit: no Liberty {LIB}"),
    ("", ["--design", "nokit.v"], "jeqcrit: no design nokit.v"),
    ("", ["--design", str(JOHNSON), "--top", "nokit"], f"jeqcrit: {JOHNSON} holds no module nokit"),
    ("library (x) {\n  cell (y) {\n", ["--design", str(JOHNSON)], f"jeqcrit: {LIB} is not a Liberty library: "
                                                                   "unbalanced braces"),
    ("cell (y) {}\n", ["--design", str(JOHNSON)], f"jeqcrit: {LIB} is not a Liberty library: it holds 0 library "
                                                  "groups, not one"),
    ("library (x) {\n}\n", ["--design", str(JOHNSON)], f"jeqcrit: {LIB} holds no cell"),
    ("", [], "jeqcrit mapping: the following arguments are required: --design"),
])
def test_a_mistake_is_one_line(tmp_path, monkeypatch, capsys, lib_text, argv, says):
    project.enter(tmp_path, monkeypatch)
    if lib_text is not None:
        (tmp_path / LIB).parent.mkdir(parents=True)
        (tmp_path / LIB).write_text(lib_text)
    code, out, err = main(capsys, "mapping", *argv)

    assert code == 2 and out == [] and err == [says]
    assert not (tmp_path / "build" / "checks").exists()


def test_a_missing_tool_is_one_line(tmp_path, monkeypatch, capsys):
    project.enter(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    code, _, err = main(capsys, "mapping", "--design", str(JOHNSON))

    assert code == 2 and err == ["jeqcrit: yosys is not on PATH"]
