import os
import shutil
import subprocess

import pytest

from epb import cache, ngspice

INIT = "osdi '$PDK_ROOT/$PDK/model.osdi'\nset num_threads=1\n"


@pytest.fixture
def project(tmp_path):
    """A deck folder, a netlist it includes, a model library with a nested file and a kit."""
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "model.osdi").write_bytes(b"\x7fELF psp")
    tmp_path = tmp_path / "project"
    models = tmp_path / "models"
    models.mkdir(parents=True)
    (models / "corner.lib").write_text(".LIB mos_tt\n.include mod.lib\n.ENDL mos_tt\n")
    (models / "mod.lib").write_text(".model nch nmos level=1 vto=0.4\n")
    (tmp_path / "cell.spice").write_text(".subckt cell a y\nr1 a y 1k\n.ends\n")
    (tmp_path / "program").write_bytes(b"ngspice 45")
    run = tmp_path / "run"
    run.mkdir()
    return tmp_path


def deck(root, extra=""):
    return (f"* tran_cell\n.lib {root / 'models' / 'corner.lib'} mos_tt\n"
            f".include {root / 'cell.spice'}\nx0 a y cell\n{extra}.end\n")


def key(root, text=None, spiceinit=INIT):
    environment = {"PDK": "kit", "PDK_ROOT": str(root.parent)}
    return cache.deck_key(deck(root) if text is None else text, root / "run", spiceinit,
                          environment, root / "program")


# keys

def test_same_files_give_the_same_key(project):
    assert key(project) == key(project)


def test_a_copy_of_the_project_gives_the_same_key(project):
    copy = project.parent / "copy" / "project"
    shutil.copytree(project, copy)
    (copy.parent / "kit").symlink_to(project.parent / "kit")
    assert key(copy) == key(project)


def test_changed_deck_misses(project):
    assert key(project, deck(project, "cl y 0 1f\n")) != key(project)


def test_changed_netlist_misses(project):
    before = key(project)
    (project / "cell.spice").write_text(".subckt cell a y\nr1 a y 2k\n.ends\n")
    assert key(project) != before


def test_changed_nested_model_file_misses(project):
    before = key(project)
    (project / "models" / "mod.lib").write_text(".model nch nmos level=1 vto=0.5\n")
    assert key(project) != before


def test_changed_osdi_model_misses(project):
    before = key(project)
    (project.parent / "kit" / "model.osdi").write_bytes(b"\x7fELF psp103")
    assert key(project) != before


def test_changed_spiceinit_misses(project):
    assert key(project, spiceinit=INIT + "set numdgt=10\n") != key(project)


def test_changed_program_misses(project):
    # a new size too, because installed files are known by their stamp
    before = key(project)
    (project / "program").write_bytes(b"ngspice 45.1")
    assert key(project) != before


def test_section_line_is_not_a_file(project):
    text = deck(project).replace(".end\n", ".lib mos_tt\n.end\n")
    assert key(project, text)


def test_commented_include_is_not_read(project):
    assert key(project, deck(project, "* .include nowhere.spice\n"))


def test_quoted_include_is_read(project):
    text = deck(project).replace(f".include {project / 'cell.spice'}", f'.INCLUDE "{project / "cell.spice"}"')
    before = key(project, text)
    (project / "cell.spice").write_text(".subckt cell a y\nr1 a y 3k\n.ends\n")
    assert key(project, text) != before


def test_missing_include_fails(project):
    (project / "models" / "mod.lib").unlink()
    with pytest.raises(cache.CacheError, match="mod.lib"):
        key(project)


def test_missing_osdi_model_fails(project):
    (project.parent / "kit" / "model.osdi").unlink()
    with pytest.raises(cache.CacheError, match="model.osdi"):
        key(project)


def test_file_that_includes_itself_fails(project):
    (project / "models" / "mod.lib").write_text(".include mod.lib\n")
    with pytest.raises(cache.CacheError, match="includes itself"):
        key(project)


# entries

def test_entry_round_trip(tmp_path):
    log = "Circuit: x\r\nepb_result half 0.9\n"
    cache.store(tmp_path, "ab" * 32, log)
    assert cache.load(tmp_path, "ab" * 32) == log
    assert cache.load(tmp_path, "cd" * 32) is None


@pytest.mark.parametrize("damage", ["truncate", "edit", "header"])
def test_damaged_entry_fails(tmp_path, damage):
    cache.store(tmp_path, "ab" * 32, "epb_result half 0.9\nepb_result full 1.2\n")
    path = cache.entry_path(tmp_path, "ab" * 32)
    text = path.read_text()
    text = {"truncate": text[:-12], "edit": text.replace("0.9", "0.8"),
            "header": text.replace("cache 1", "cache 0", 1)}[damage]
    path.write_text(text)
    with pytest.raises(cache.CacheError, match="damaged"):
        cache.load(tmp_path, "ab" * 32)


# runs through the cache

DIVIDER = """* op_divider
.include {netlist}
v1 top 0 1.2
x1 top mid divider
.control
op
let half = v(mid)
echo "epb_result half $&half"
.endc
.end
"""


@pytest.fixture
def divider(tmp_path):
    netlist = tmp_path / "divider.spice"
    netlist.write_text(".subckt divider top mid\nr1 top mid 1k\nr2 mid 0 3k\n.ends\n")
    return netlist


def no_ngspice(*args, **kwargs):
    raise AssertionError("ngspice ran although the cache held the deck")


def test_second_run_takes_the_log(tmp_path, divider, monkeypatch):
    store = tmp_path / "cache"
    first = ngspice.run(DIVIDER.format(netlist=divider), tmp_path / "a", ["half"], cache=store)
    monkeypatch.setattr(subprocess, "run", no_ngspice)
    second = ngspice.run(DIVIDER.format(netlist=divider), tmp_path / "b", ["half"], cache=store)
    assert second == first == {"half": pytest.approx(0.9)}
    assert (tmp_path / "b" / "run.log").read_text() == (tmp_path / "a" / "run.log").read_text()
    assert (tmp_path / "b" / "cached").is_file() and not (tmp_path / "a" / "cached").exists()


def test_changed_netlist_runs_again(tmp_path, divider):
    store = tmp_path / "cache"
    ngspice.run(DIVIDER.format(netlist=divider), tmp_path / "a", ["half"], cache=store)
    divider.write_text(".subckt divider top mid\nr1 top mid 3k\nr2 mid 0 1k\n.ends\n")
    values = ngspice.run(DIVIDER.format(netlist=divider), tmp_path / "b", ["half"], cache=store)
    assert values["half"] == pytest.approx(0.3)
    assert not (tmp_path / "b" / "cached").exists()


def test_failed_run_is_not_stored(tmp_path, divider):
    store = tmp_path / "cache"
    deck = DIVIDER.format(netlist=divider).replace("op\n", "op\nmeas op never find v(nowhere) at=1\n")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path / "a", ["half"], cache=store)
    assert not list(store.glob("*/*.log"))


def test_run_with_missing_results_is_not_stored(tmp_path, divider):
    store = tmp_path / "cache"
    with pytest.raises(ngspice.SimulationError, match="1 results missing"):
        ngspice.run(DIVIDER.format(netlist=divider), tmp_path / "a", ["full"], cache=store)
    assert not list(store.glob("*/*.log"))


def test_damaged_entry_fails_the_run(tmp_path, divider):
    store = tmp_path / "cache"
    ngspice.run(DIVIDER.format(netlist=divider), tmp_path / "a", ["half"], cache=store)
    [entry] = store.glob("*/*.log")
    entry.write_text(entry.read_text().replace("epb_result half", "epb_result halt"))
    with pytest.raises(ngspice.SimulationError, match="damaged"):
        ngspice.run(DIVIDER.format(netlist=divider), tmp_path / "b", ["half"], cache=store)


def test_missing_netlist_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", no_ngspice)
    deck = DIVIDER.format(netlist=tmp_path / "absent.spice")
    with pytest.raises(ngspice.SimulationError, match="absent.spice"):
        ngspice.run(deck, tmp_path / "a", ["half"], cache=tmp_path / "cache")


def test_without_a_cache_nothing_is_kept(tmp_path, divider):
    ngspice.run(DIVIDER.format(netlist=divider), tmp_path / "a", ["half"])
    assert sorted(os.listdir(tmp_path)) == ["a", "divider.spice"]
