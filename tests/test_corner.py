import pytest

from msc import corner


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def test_crossing_header():
    text = corner.header("ss_cold_passives_high")
    assert ".include /kit/asap7/models/ngspice/7nm_SS.pm" in text
    assert ".temp -40\n" in text
    assert ".param vdd=0.665\n" in text
    assert ".param res_scale=1.15\n" in text and ".param cap_scale=1.15\n" in text


def test_crossing_next_to_corners():
    known = corner.corners()
    assert known["ff_hot_passives_low"]["vdd"] == 0.665
    assert known["ff_hot_passives_low"]["params"]["cap_scale"] == 0.85
    assert known["ss_hot"]["temp"] == 125
    assert "7nm_FF.pm" in corner.header("ff_cold")


def test_missing_name():
    with pytest.raises(KeyError, match="nokit_cold"):
        corner.header("nokit_cold")


def test_crossing_repeats_a_corner(tmp_path, monkeypatch):
    garbled = tmp_path / "crossings.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "ff"\nvdd = 0.665\ntemp = 125\n')
    monkeypatch.setattr(corner, "CROSSINGS", garbled)
    with pytest.raises(ValueError, match="tt"):
        corner.corners()


def test_crossings_file_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(corner, "CROSSINGS", tmp_path / "crossings.toml")
    with pytest.raises(FileNotFoundError):
        corner.header("tt")
