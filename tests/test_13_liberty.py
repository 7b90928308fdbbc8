import pytest
from liberty.parser import parse_liberty

from epb import catalogue, characterise, liberty, library
from epb.corners import Corner

TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLEWS = (0.01, 0.04)
LOADS = (0.001, 0.004, 0.01)


def fake_arcs(name="epb_inv_1"):
    grid = lambda base: [[base + 0.01 * i + 0.001 * j for j in range(3)] for i in range(2)]  # noqa: E731
    return characterise.Arcs(name, TYP.name, SLEWS, LOADS,
                             cell_rise=grid(0.03), cell_fall=grid(0.02),
                             rise_transition=grid(0.025), fall_transition=grid(0.015),
                             rise_power=grid(0.004), fall_power=grid(-0.0005),
                             rise_capacitance=0.0031, fall_capacitance=0.0029,
                             leakage={"!A": 37.5, "A": 78.5})


def written():
    cells = [catalogue.describe("epb_inv_1"), catalogue.describe("epb_tap_1")]
    return liberty.write("epb_cells_typ_1p20V_25C", TYP, cells, {"epb_inv_1": fake_arcs()}, 0.64)


def test_reads_back():
    lib = parse_liberty(written())
    assert lib.args == ["epb_cells_typ_1p20V_25C"]
    assert lib["time_unit"] == "1ns"
    assert lib["nom_voltage"] == 1.2
    inverter = lib.get_group("cell", "epb_inv_1")
    assert inverter["area"] == pytest.approx(5.4432)
    pin_a = inverter.get_group("pin", "A")
    assert pin_a["capacitance"] == pytest.approx(0.003)
    assert pin_a["rise_capacitance"] == pytest.approx(0.0031)
    pin_y = inverter.get_group("pin", "Y")
    assert pin_y["function"] == "!A"
    timing = pin_y.get_group("timing")
    assert timing["timing_sense"] == "negative_unate"
    rise = timing.get_group("cell_rise").get_array("values")
    fall = timing.get_group("cell_fall").get_array("values")
    assert rise[1][2] == pytest.approx(0.042)
    assert fall[0][0] == pytest.approx(0.02)
    tap = lib.get_group("cell", "epb_tap_1")
    assert tap["area"] == pytest.approx(3.6288)


def test_leakage_states():
    inverter = parse_liberty(written()).get_group("cell", "epb_inv_1")
    states = {group["when"]: group["value"] for group in inverter.get_groups("leakage_power")}
    assert states == {"!A": 37.5, "A": 78.5}
    assert inverter["cell_leakage_power"] == pytest.approx(58.0)


def test_truncated_table_fails():
    arcs = fake_arcs()
    arcs.cell_rise[1] = arcs.cell_rise[1][:2]
    with pytest.raises(ValueError, match="row 1 has 2 values for 3 loads"):
        liberty.write("x", TYP, [catalogue.describe("epb_inv_1")], {"epb_inv_1": arcs}, 0.64)


def test_missing_row_fails():
    arcs = fake_arcs()
    arcs.rise_power = arcs.rise_power[:1]
    with pytest.raises(ValueError, match="1 rows for 2 slews"):
        liberty.write("x", TYP, [catalogue.describe("epb_inv_1")], {"epb_inv_1": arcs}, 0.64)


def test_logic_cell_without_arcs_fails():
    cells = [catalogue.describe("epb_inv_1"), catalogue.describe("epb_inv_2")]
    with pytest.raises(ValueError, match="epb_inv_2 has the function .* but no arcs"):
        liberty.write("x", TYP, cells, {"epb_inv_1": fake_arcs()}, 0.64)


def test_specify_takes_rise_and_fall_at_the_stated_point(monkeypatch):
    monkeypatch.setattr(library, "SPECIFY_POINT", (1, 2))
    rise, fall, slew, load = library.specify_delays(fake_arcs())
    assert (rise, fall) == (pytest.approx(0.042), pytest.approx(0.032))
    assert (slew, load) == (0.04, 0.01)


def test_workers_are_counted():
    assert library.workers(3) == 3
    assert library.workers(1) == 1
    assert library.workers() >= 1


def test_workers_follow_the_cores_allowed(monkeypatch):
    monkeypatch.setattr(library.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(library.os, "cpu_count", lambda: 8)
    assert library.workers() == 2


@pytest.mark.parametrize("count", [0, -1])
def test_no_workers_is_refused(count):
    with pytest.raises(ValueError, match=f"--jobs {count}: .* must be 1 or more"):
        library.workers(count)


def test_cml_decks_run_first(tmp_path, monkeypatch):
    cells = [catalogue.describe(name) for name in ("epb_inv_1", "epb_cmos2cml_1", "epb_bias_1")]
    for cell in cells:
        (tmp_path / f"{cell.name}.spice").write_text(f".subckt {cell.name}\n.ends\n")
    submitted = []

    def record(runs, count, kit, cache):
        submitted.extend(folder for _, folder, _ in runs)
        raise RuntimeError("recorded")

    monkeypatch.setattr(library, "run_all", record)
    with pytest.raises(RuntimeError, match="recorded"):
        library.characterise_all(cells, [Corner("typ", "tt", 1.2, 25), Corner("slow", "ss", 1.08, 125)],
                                 tmp_path, tmp_path / "char", 2)
    cml = [index for index, folder in enumerate(submitted) if folder.parent.name == "epb_cmos2cml_1"]
    assert cml == list(range(2 * 8))
    assert len(submitted) == 2 * (8 + 7 + 1)
