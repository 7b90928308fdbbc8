import pytest

from epb import corners


def test_kit_corners():
    names = [c.name for c in corners.load()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    slow = corners.by_name("slow_1p08V_125C")
    assert (slow.process, slow.vdd, slow.temp) == ("ss", 1.08, 125)
    assert "mos_ss" in slow.model_lines("/kit")[0]


def test_missing_file(tmp_path):
    with pytest.raises(corners.CornerError, match="no corner file"):
        corners.load(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = typ\n")
    with pytest.raises(corners.CornerError):
        corners.load(path)


def test_corner_without_supply(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="lacks or garbles"):
        corners.load(path)


def test_unknown_process(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="process 'xx'"):
        corners.load(path)


def test_no_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(corners.CornerError, match="defines no"):
        corners.load(path)


def test_unknown_corner():
    with pytest.raises(corners.CornerError, match="unknown corner 'nocorner'"):
        corners.by_name("nocorner")
