import pytest

from jeqcrit import bench, cells, corners

CELL = "sky130_fd_sc_hd__inv_1"


def netlists(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text(f".subckt {CELL} A VGND VNB VPB VPWR Y\n.ends\n")
    return folder


def deck(tmp_path, real_filter, inputs=1):
    cell = cells.cell(CELL)
    path = bench.deck(cell, cell.arcs[0], "rise", corners.get("tt_025C_1v80"), netlists(tmp_path),
                      tmp_path / "bench.sp", real_filter, inputs)
    return [line.split() for line in path.read_text().splitlines() if not line.startswith("*")]


def test_the_soft_delay_deck_has_the_filter_on_the_struck_node(tmp_path):
    lines = deck(tmp_path, real_filter=True)
    first = next(line for line in lines if line and line[0] == "xfilter1")

    assert ["vfilter", "fin", "y", "0"] in lines
    assert not any(line and line[0] == "ecopy" for line in lines)
    assert first[1] == "fin" and first[-1] == CELL
    assert ["cload", "y", "vgnd", "1f"] in lines


def test_the_timing_deck_drives_the_filter_from_a_copy_of_the_node(tmp_path):
    lines = deck(tmp_path, real_filter=False)

    assert ["ecopy", "fin", "vgnd", "y", "vgnd", "1"] in lines
    assert not any(line and line[0] == "vfilter" for line in lines)


def test_further_real_inputs_sit_on_the_struck_node(tmp_path):
    lines = deck(tmp_path, real_filter=True, inputs=4)
    inputs = [line for line in lines if line and line[0].startswith("xinput") and "load" not in line[0]]
    loads = [line for line in lines if line and line[0].startswith("xinputload")]

    assert [line[0] for line in inputs] == ["xinput2", "xinput3", "xinput4"]
    assert all(line[1] == "y" and line[-1] == CELL for line in inputs)
    assert [line[1] for line in loads] == ["input2", "input3", "input4"]


def test_further_real_inputs_need_the_filter_on_the_node(tmp_path):
    with pytest.raises(ValueError, match="needs the filter on the node"):
        deck(tmp_path, real_filter=False, inputs=2)
