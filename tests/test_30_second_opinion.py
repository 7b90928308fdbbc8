"""Figures that signoff does not simulate again, against the Liberty that it does check."""

import os
from concurrent.futures import ThreadPoolExecutor

import pytest
from liberty.parser import parse_liberty

from epb import characterise, corners, fo4, gatecap, inverter, ngspice, study, tables
from epb.kit import KIT, kit_root

CELLS = ("epb_inv_1", "epb_inv_16")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
CHAIN_BAND = 0.03


def netlist(root, cell):
    # the extracted netlist with equal parallel fingers merged, which reads the same delays
    # in a quarter of the time (doc/design.md, Receiver chain)
    path = root / "build" / "merged" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make first"
    return path


def liberty_cell(root, corner, cell):
    path = root / "lib" / f"epb_cells_{corner.name}.lib"
    assert path.is_file(), f"{path} is missing"
    return parse_liberty(path.read_text()).get_group("cell", cell)


def look_up(table, slew_ps, load_pf):
    index_1 = [float(v) for v in table.get_array("index_1")[0]]
    index_2 = [float(v) for v in table.get_array("index_2")[0]]
    return tables.lookup(index_1, index_2, table.get_array("values"), slew_ps / 1000, load_pf)


def table_ps(cell_group, kind, slew_ps, load_pf):
    timing = cell_group.get_group("pin", "Y").get_group("timing")
    return look_up(timing.get_group(kind), slew_ps, load_pf) * 1000


def energy_fj(cell_group, slew_ps, load_pf):
    power = cell_group.get_group("pin", "Y").get_group("internal_power")
    return sum(look_up(power.get_group(kind), slew_ps, load_pf)
               for kind in ("rise_power", "fall_power")) * 1000


@pytest.fixture(scope="module", params=CORNERS)
def runs(request, root, tmp_path_factory):
    """Four benches per cell at one corner, run side by side: the FO4 bench with real loads
    ("real"), the same into 4 C_in ("ideal"), the bench with one shaping copy at fanout 1
    ("fanout_one") and the chain of identical stages ("chain")."""
    corner = corners.by_name(request.param)
    models = corner.model_lines(kit_root())
    groups = {cell: liberty_cell(root, corner, cell) for cell in CELLS}
    folder = tmp_path_factory.mktemp(f"fo4_{corner.name}")
    futures = {}
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0)) or 1) as pool:
        for cell in CELLS:
            chain = fo4.Chain(cell, cell, netlist(root, cell))
            load = 4 * groups[cell].get_group("pin", "A")["capacitance"] * 1000
            futures[cell, "real"] = pool.submit(fo4.run, [chain], corner, models,
                                                folder / cell / "real", KIT)
            futures[cell, "ideal"] = pool.submit(fo4.run, [chain], corner, models,
                                                 folder / cell / "ideal", KIT, load_ff=load)
            futures[cell, "fanout_one"] = pool.submit(fo4.run, [chain], corner, models,
                                                      folder / cell / "fanout_one", KIT, shaping=(1,))
            futures[cell, "chain"] = pool.submit(fo4.run_chain, chain, corner, models,
                                                 folder / cell / "chain", KIT)
        results = {key: future.result() for key, future in futures.items()}
    for key, value in results.items():
        if key[1] != "chain":
            (results[key],) = value
    return corner, groups, results


def test_fo4_bench_into_four_input_capacitances_matches_the_table(runs):
    # Same bench with the load cells replaced by 4 C_in, the table's own load. The shaped
    # input edge has an inverter's slow tail where the table's ramp is straight, which
    # costs 10 % to 20 % at equal 20-80 slew, the falling output the more.
    corner, groups, results = runs
    for cell in CELLS:
        result, group = results[cell, "ideal"], groups[cell]
        load = 4 * group.get_group("pin", "A")["capacitance"]
        rise = table_ps(group, "cell_rise", result.slew_in_fall_ps, load)
        fall = table_ps(group, "cell_fall", result.slew_in_rise_ps, load)
        assert 1.0 <= result.rise_ps / rise < 1.22, cell
        assert 1.0 <= result.fall_ps / fall < 1.22, cell


def test_fo4_edges_on_a_skewed_inverter(tmp_path):
    # a weak PMOS skews rise against fall, so a swapped edge or sense cannot hide
    corner = corners.by_name("typ_1p20V_25C")
    models = corner.model_lines(kit_root())
    cell = inverter.inverter("epb_skew_1", 1, 3, nmos_width=0.74, pmos_width=0.4)
    study.draw([cell], tmp_path / "cells")
    config = tmp_path / "skew.toml"
    config.write_text(study.config_text([cell.name], f"{tmp_path}/cells/{{cell}}/{{cell}}.gds",
                                        f"{tmp_path}/cells/{{cell}}/{{cell}}.spice"))
    path = study.extract([cell.name], config, tmp_path)[cell.name]
    slews, loads = (0.01, 0.04, 0.08, 0.16), (0.004, 0.008, 0.016, 0.03)
    runs = characterise.jobs(cell.name, path, corner, tmp_path / "char", KIT, slews, loads)
    values = [ngspice.run(deck, folder, names) for deck, folder, names in runs]
    arcs = characterise.reduce(cell.name, corner, slews, loads, values)
    load = 4 * arcs.capacitance
    (result,) = fo4.run([fo4.Chain(cell.name, cell.name, path)], corner, models, tmp_path / "fo4",
                        KIT, load_ff=load * 1000)
    rise = tables.lookup(slews, loads, arcs.cell_rise, result.slew_in_fall_ps / 1000, load) * 1000
    fall = tables.lookup(slews, loads, arcs.cell_fall, result.slew_in_rise_ps / 1000, load) * 1000
    # In a fanout-4 setting the weak pull-up also slows the next fall, so the skew stays
    # near 1.4. That is still enough to push a swapped pairing out of the band.
    assert rise > 1.35 * fall
    assert result.rise_ps > 1.35 * result.fall_ps
    assert 1.0 <= result.rise_ps / rise < 1.25
    assert 1.0 <= result.fall_ps / fall < 1.25
    assert not 1.0 <= result.rise_ps / fall < 1.25
    assert not 1.0 <= result.fall_ps / rise < 1.25


def test_fo4_with_real_loads_near_the_table(runs):
    # the load cells' Miller charge comes late, so real FO4 delays lie below 4 C_in's
    corner, groups, results = runs
    for cell in CELLS:
        result, group = results[cell, "real"], groups[cell]
        load = 4 * group.get_group("pin", "A")["capacitance"]
        rise = table_ps(group, "cell_rise", result.slew_in_fall_ps, load)
        fall = table_ps(group, "cell_fall", result.slew_in_rise_ps, load)
        assert 0.85 * rise < result.rise_ps < 1.05 * rise, cell
        assert 0.85 * fall < result.fall_ps < 1.05 * fall, cell


def test_energy_per_transition(runs):
    corner, groups, results = runs
    for cell in CELLS:
        result, group = results[cell, "real"], groups[cell]
        load = 4 * group.get_group("pin", "A")["capacitance"]
        slew = (result.slew_in_rise_ps + result.slew_in_fall_ps) / 2
        expected = energy_fj(group, slew, load) / 2 + load * 1e3 * corner.vdd ** 2 / 2
        assert result.energy_fj == pytest.approx(expected, rel=0.10), cell


def test_leakage_equals_the_liberty(runs):
    corner, groups, results = runs
    for cell in CELLS:
        result = results[cell, "real"]
        states = {g["when"]: g["value"] for g in groups[cell].get_groups("leakage_power")}
        for when, value in states.items():
            assert result.leakage_pw[when] == pytest.approx(value, rel=0.01), (cell, when)


def test_fo4_input_charge_against_the_pin_capacitance(runs):
    corner, groups, results = runs
    for cell in CELLS:
        table = groups[cell].get_group("pin", "A")["capacitance"] * 1000
        assert results[cell, "real"].input_ff == pytest.approx(table, rel=0.02), cell


def test_fo4_agrees_with_the_middle_of_a_chain(runs):
    corner, _, results = runs
    for cell in CELLS:
        bench = results[cell, "real"]
        rise, fall = results[cell, "chain"]
        for name, ours, chain in (("rise", bench.rise_ps, rise), ("fall", bench.fall_ps, fall),
                                  ("mean", bench.mean_ps, (rise + fall) / 2)):
            assert abs(ours / chain - 1) < CHAIN_BAND, (cell, name, ours, chain)


def test_fanout_one_shaping_falls_outside_the_chain_band(runs):
    # the old bench drove the cell from a copy that drove nothing else, an edge faster than
    # the cell's own, and its FO4 must lie outside the band above
    corner, _, results = runs
    for cell in CELLS:
        old = results[cell, "fanout_one"]
        rise, fall = results[cell, "chain"]
        shortfall = 1 - old.mean_ps / ((rise + fall) / 2)
        assert shortfall > CHAIN_BAND, (
            f"{cell} at {corner.name}: the fanout-1 bench gives {old.mean_ps:.1f} ps, within "
            f"{CHAIN_BAND:.0%} of the chain's {(rise + fall) / 2:.1f} ps, so the chain cannot "
            f"tell the two benches apart")


@pytest.mark.parametrize("cell", CELLS)
def test_pin_capacitance_against_small_signal_sum(root, tmp_path, cell):
    corner = corners.by_name("typ_1p20V_25C")
    summed = gatecap.run(cell, netlist(root, cell), corner, corner.model_lines(kit_root()),
                         tmp_path / "ac", KIT) * 1e12
    table = liberty_cell(root, corner, cell).get_group("pin", "A")["capacitance"]
    assert table == pytest.approx(summed, rel=0.03)


def test_charge_over_swing_sum():
    assert gatecap.charge_over_swing([1.0, 1.0, 1.0], 1.2) == pytest.approx(1.0)
    assert gatecap.charge_over_swing([1.0, 3.0, 1.0], 1.0) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="two bias points"):
        gatecap.charge_over_swing([1.0], 1.2)
    with pytest.raises(ValueError, match="not positive"):
        gatecap.charge_over_swing([1.0, -0.1, 1.0], 1.2)
