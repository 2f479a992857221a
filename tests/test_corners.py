import pytest

from jeqcrit import corners
from jeqcrit.corners import CornerError


def corner_file(tmp_path, name="tt_025C_1v80", process="tt", vdd=1.8, temp=25, kit="sky130hd"):
    path = tmp_path / "corners.toml"
    path.write_text(f'kit = "{kit}"\n\n[[corner]]\nname = "{name}"\nprocess = "{process}"\n'
                    f"vdd = {vdd}\ntemp = {temp}\n")
    return path


def test_locked_file_loads():
    loaded = corners.load()

    assert sorted(loaded) == ["ff_n40C_1v95", "ss_100C_1v60", "tt_025C_1v80"]
    assert loaded["ff_n40C_1v95"].temp == -40
    assert loaded["ss_100C_1v60"].vdd == 1.6
    assert all(corner.kit == "sky130hd" for corner in loaded.values())


def test_good_file_loads(tmp_path):
    corner = corners.get("tt_025C_1v80", corner_file(tmp_path))
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.8, 25)


@pytest.mark.parametrize("field", [{"process": "ss"}, {"temp": 100}, {"vdd": 1.6}])
def test_name_disagrees(tmp_path, field):
    with pytest.raises(CornerError, match="tt_025C_1v80 says"):
        corners.load(corner_file(tmp_path, **field))


def test_unknown_kit(tmp_path):
    with pytest.raises(CornerError, match="kit 'nokit' is not one that jeqcrit characterises"):
        corners.load(corner_file(tmp_path, kit="nokit"))


def test_missing_corner(tmp_path):
    with pytest.raises(CornerError, match="no corner 'ss_025C_1v80'"):
        corners.get("ss_025C_1v80", corner_file(tmp_path))
    with pytest.raises(CornerError, match="no corner 'tt_100C_1v80'"):
        corners.get("tt_100C_1v80")


def test_garbled_toml(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('kit = "sky130hd"\n[[corner]\nname = tt_025C_1v80\n')

    with pytest.raises(CornerError, match="can't be read"):
        corners.load(path)


def test_incomplete_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "sky130hd"\n[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n')
    with pytest.raises(CornerError):
        corners.load(path)


def test_models_need_pdk_root(monkeypatch):
    corner = corners.get("tt_025C_1v80")
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(CornerError):
        corner.models
