import json
from pathlib import Path

import pytest

from jeqcrit import benchmark, cli, provenance

LIB = Path(__file__).resolve().parent.parent / "lib" / "jeqcrit_sky130_fd_sc_hd__tt_025C_1v80.lib"


def report(path, lib=LIB, seconds=(4.0, 2.0), runs=(16, 16)):
    points = [{"seconds": s, "runs": r, "bisected": 1.0} for s, r in zip(seconds, runs)]
    points.append({"seconds": 99.0, "runs": 3, "failed": "run failed: no convergence"})
    data = {**provenance.record("b1", [lib]), "verdicts": [{"points": points}]}
    Path(path).write_text(json.dumps(data))
    return path


def test_every_soft_delay_edge_is_timed_on_its_own_nodes():
    found = benchmark.lookup_nodes(LIB, 2, 1)
    # ten soft-delay arc edges in the CI sample's Liberty
    assert found["edges"] == 20
    assert found["seconds_per_node"] == pytest.approx(2 * found["seconds_per_edge"])
    assert found["seconds_per_edge"] > 0


def test_the_ratio_is_bisection_seconds_a_charge_over_lookup_seconds_a_node(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(benchmark, "lookup_nodes",
                        lambda lib, count, seed: {"edges": 20, "seconds_per_edge": 0.0005, "seconds_per_node": 0.001,
                                                  "table_load_seconds": 1.0})
    out = tmp_path / "speed.rst"
    assert cli.main(["benchmark", "--lib", str(LIB), "--bisection", str(report(tmp_path / "r.json")),
                     "--count", "10", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    # the failed point is left out: (4 + 2) / 2 = 3 s a charge against 1 ms a node
    assert "ratio: 3,000" in printed and "16.0 runs and 3.00 s a charge" in printed
    text = out.read_text()
    assert "run ``b1``" in text and "3,000" in text


@pytest.mark.parametrize("case", ["missing", "garbled", "other lib", "no point", "count"])
def test_bad_input_fails_in_one_line(tmp_path, capsys, case):
    path = tmp_path / "r.json"
    argv = ["benchmark", "--lib", str(LIB), "--bisection", str(path)]
    if case == "garbled":
        path.write_text("{not json")
    elif case == "other lib":
        other = tmp_path / "other.lib"
        other.write_text("library (x) {}")
        report(path, lib=other)
    elif case == "no point":
        report(path, seconds=(), runs=())
    elif case == "count":
        report(path)
        argv += ["--count", "0"]
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and err.startswith("jeqcrit: ")
