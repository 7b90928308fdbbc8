"""Figures that signoff does not simulate again, against the Liberty that it does check."""

import pytest
from liberty.parser import parse_liberty

from epb import characterise, corners, fo4, gatecap, inverter, ngspice, study, tables
from epb.kit import KIT, kit_root

CELLS = ("epb_inv_1", "epb_inv_16")


def netlist(root, cell):
    path = root / "build" / "extracted" / f"{cell}.spice"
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


@pytest.fixture(scope="module", params=["typ_1p20V_25C", "slow_1p08V_125C"])
def runs(request, root, tmp_path_factory):
    corner = corners.by_name(request.param)
    models = corner.model_lines(kit_root())
    chains = [fo4.Chain(cell, cell, netlist(root, cell)) for cell in CELLS]
    folder = tmp_path_factory.mktemp(f"fo4_{corner.name}")
    real = fo4.run(chains, corner, models, folder / "fo4", KIT)
    groups = {cell: liberty_cell(root, corner, cell) for cell in CELLS}
    ideal = []
    for chain in chains:
        load = 4 * groups[chain.cell].get_group("pin", "A")["capacitance"] * 1000
        ideal += fo4.run([chain], corner, models, folder / f"cap_{chain.cell}", KIT, load_ff=load)
    return corner, groups, real, ideal


def test_fo4_bench_into_four_input_capacitances_matches_the_table(runs):
    # same bench with the load cells replaced by 4 C_in, the table's own load; the shaped
    # input's tail is slower than the table's straight ramp, which costs up to about 10 %
    corner, groups, _, ideal = runs
    for result in ideal:
        group = groups[result.cell]
        load = 4 * group.get_group("pin", "A")["capacitance"]
        rise = table_ps(group, "cell_rise", result.slew_in_fall_ps, load)
        fall = table_ps(group, "cell_fall", result.slew_in_rise_ps, load)
        assert 1.0 <= result.rise_ps / rise < 1.12, result.cell
        assert 1.0 <= result.fall_ps / fall < 1.12, result.cell


def test_fo4_edges_on_a_skewed_inverter(tmp_path):
    # a weak PMOS puts rise near twice fall, so a swapped edge or sense cannot hide
    corner = corners.by_name("typ_1p20V_25C")
    models = corner.model_lines(kit_root())
    cell = inverter.inverter("epb_skew_1", 1, 3, nmos_width=0.74, pmos_width=0.5)
    study.draw([cell], tmp_path / "cells")
    config = tmp_path / "skew.toml"
    config.write_text(study.config_text([cell.name], f"{tmp_path}/cells/{{cell}}/{{cell}}.gds",
                                        f"{tmp_path}/cells/{{cell}}/{{cell}}.spice"))
    path = study.extract([cell.name], config, tmp_path)[cell.name]
    slews, loads = (0.005, 0.01, 0.02, 0.04), (0.004, 0.008, 0.016, 0.03)
    runs = characterise.jobs(cell.name, path, corner, tmp_path / "char", KIT, slews, loads)
    values = [ngspice.run(deck, folder, names) for deck, folder, names in runs]
    arcs = characterise.reduce(cell.name, corner, slews, loads, values)
    load = 4 * arcs.capacitance
    (result,) = fo4.run([fo4.Chain(cell.name, cell.name, path)], corner, models, tmp_path / "fo4",
                        KIT, load_ff=load * 1000)
    rise = tables.lookup(slews, loads, arcs.cell_rise, result.slew_in_fall_ps / 1000, load) * 1000
    fall = tables.lookup(slews, loads, arcs.cell_fall, result.slew_in_rise_ps / 1000, load) * 1000
    assert rise > 1.5 * fall
    assert result.rise_ps > 1.5 * result.fall_ps
    # the skewed shaping copy gives its input a long tail, so the band is wider here
    assert 1.0 <= result.rise_ps / rise < 1.25
    assert 1.0 <= result.fall_ps / fall < 1.25


def test_fo4_with_real_loads_near_the_table(runs):
    # the load cells' Miller charge comes late, so real FO4 delays lie below 4 C_in's
    corner, groups, real, _ = runs
    for result in real:
        group = groups[result.cell]
        load = 4 * group.get_group("pin", "A")["capacitance"]
        rise = table_ps(group, "cell_rise", result.slew_in_fall_ps, load)
        fall = table_ps(group, "cell_fall", result.slew_in_rise_ps, load)
        assert 0.75 * rise < result.rise_ps < 1.02 * rise, result.cell
        assert 0.75 * fall < result.fall_ps < 1.02 * fall, result.cell


def test_energy_per_transition(runs):
    corner, groups, real, _ = runs
    for result in real:
        group = groups[result.cell]
        load = 4 * group.get_group("pin", "A")["capacitance"]
        slew = (result.slew_in_rise_ps + result.slew_in_fall_ps) / 2
        expected = energy_fj(group, slew, load) / 2 + load * 1e3 * corner.vdd ** 2 / 2
        assert result.energy_fj == pytest.approx(expected, rel=0.10), result.cell


def test_leakage_equals_the_liberty(runs):
    corner, groups, real, _ = runs
    for result in real:
        states = {g["when"]: g["value"] for g in groups[result.cell].get_groups("leakage_power")}
        for when, value in states.items():
            assert result.leakage_pw[when] == pytest.approx(value, rel=0.01), (result.cell, when)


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
