import re
import subprocess
import sys

import pytest

from epb import catalogue
from epb.kit import ROW_HEIGHT, SITE_WIDTH


def lef_size(text, name):
    macro = re.search(rf"MACRO {name}\n(.*?)END {name}\n", text, re.S)
    assert macro, f"no MACRO {name}"
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", macro.group(1))
    assert size, f"{name}: no SIZE"
    return float(size.group(1)), float(size.group(2))


@pytest.mark.parametrize("name", catalogue.names())
def test_lef_size_is_the_abutment_box(fresh_build, root, name):
    cell = catalogue.describe(name)
    for folder in (fresh_build / "lef", root / "lef"):
        width, height = lef_size((folder / f"{name}.lef").read_text(), name)
        assert height == ROW_HEIGHT
        assert width == pytest.approx(cell.width)
        assert width / SITE_WIDTH == pytest.approx(round(width / SITE_WIDTH))


@pytest.mark.parametrize("name", catalogue.names())
def test_lef_row_cell_header(fresh_build, name):
    text = (fresh_build / "lef" / f"{name}.lef").read_text()
    assert "CLASS CORE ;" in text
    assert "SITE CoreSite ;" in text
    assert "SYMMETRY X Y ;" in text
    assert "GatPoly" not in text


def test_every_view_written(fresh_build):
    for name in catalogue.names():
        for folder, suffix in (("magic", ".tcl"), ("mag", ".mag"), ("gds", ".gds"),
                               ("lef", ".lef"), ("spice", ".spice")):
            assert (fresh_build / folder / f"{name}{suffix}").stat().st_size > 0
    assert not list(fresh_build.glob(".staging-*"))


def run_epb(*args, cwd):
    return subprocess.run([sys.executable, "-m", "epb", *args], cwd=cwd,
                          capture_output=True, text=True,
                          env={"PDK_ROOT": "/opt/pdk", "PATH": "/usr/local/bin:/usr/bin:/bin",
                               "PYTHONPATH": str(cwd)})


def test_cli_unknown_cell(root, tmp_path):
    result = run_epb("build", "epb_inv_3", "--out", str(tmp_path / "out"), cwd=root)
    assert result.returncode == 2
    assert "unknown cell 'epb_inv_3'" in result.stderr
    assert not (tmp_path / "out").exists()


def test_cli_unknown_kit(root, tmp_path):
    result = run_epb("build", "--kit", "nokit", "--out", str(tmp_path / "out"), cwd=root)
    assert result.returncode == 2
    assert "kit 'nokit' is not supported" in result.stderr
    assert not (tmp_path / "out").exists()


def test_failed_build_leaves_build_as_it_was(root, tmp_path, monkeypatch):
    from epb import build as build_module
    from epb import magic
    from epb.geometry import CellError

    out = tmp_path / "out"
    build_module.build(["epb_tap_1"], out=out)
    before = {p: p.read_bytes() for p in out.rglob("*") if p.is_file()}

    real_run = magic.run

    def fail_second(cell, folder, kit):
        if cell.name == "epb_inv_2":
            raise CellError("epb_inv_2: Magic failed (planted)")
        return real_run(cell, folder, kit)

    monkeypatch.setattr(magic, "run", fail_second)
    with pytest.raises(CellError, match="planted"):
        build_module.build(["epb_inv_1", "epb_inv_2"], out=out)
    after = {p: p.read_bytes() for p in out.rglob("*") if p.is_file()}
    assert after == before
    assert not list(out.glob(".staging-*"))


def test_committed_views_equal_the_build(fresh_build, root):
    for folder in ("lef", "spice"):
        built = sorted(p.name for p in (fresh_build / folder).iterdir())
        committed = sorted(p.name for p in (root / folder).iterdir())
        assert built == committed
        for name in built:
            assert (fresh_build / folder / name).read_text() == (root / folder / name).read_text(), name
