import subprocess
import sys

import pytest

from epb import catalogue, kit


def test_every_view_written(fresh_build):
    for name in catalogue.names():
        for folder, suffix in (("magic", ".tcl"), ("mag", ".mag"), ("gds", ".gds"),
                               ("lef", ".lef"), ("spice", ".spice")):
            assert (fresh_build / folder / f"{name}{suffix}").stat().st_size > 0
    assert not list(fresh_build.glob(".staging-*"))


def test_every_lef_is_as_wide_as_its_sites(fresh_build):
    from epb import compare
    for name in catalogue.names():
        cell = catalogue.describe(name)
        lef = (fresh_build / "lef" / f"{name}.lef").read_text()
        width, height = compare.lef_size(lef, name)
        assert width == pytest.approx(cell.drawing.sites * kit.SITE_WIDTH), name
        assert height == pytest.approx(kit.ROW_HEIGHT), name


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


def test_cli_refuses_no_jobs(root):
    result = run_epb("char", "--jobs", "0", cwd=root)
    assert result.returncode == 2
    assert "--jobs 0: the number of ngspice runs at once must be 1 or more" in result.stderr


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
