import pytest

from epb import kit


def test_known_kit_has_magicrc():
    assert kit.magicrc().name == "ihp-sg13g2.magicrc"


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.kit_root("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_kit_not_installed(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="is not installed"):
        kit.kit_root()
