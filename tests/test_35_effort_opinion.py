"""Second opinions on the effort study's tau, p and predicted delay, from the fits that make
wrote under build/effort."""

import json
import re

import pytest

from epb import benches, corners, effort, fo4
from epb.kit import kit_root

TYPICAL = "typ_1p20V_25C"
EPSILON_0 = 8.854e-12


@pytest.fixture(scope="module")
def fits(root):
    path = root / "build" / "effort" / "fits.json"
    assert path.is_file(), f"{path} is missing: run make first"
    return effort.fits_from_record(json.loads(path.read_text()))


def merged(root, cell):
    path = root / "build" / "merged" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make first"
    return path


def test_fo4_of_the_unit_leaf_is_about_five_tau(fits, root, tmp_path):
    # with g = 1 and p near 1, a stage at fanout 4 takes 4 + p tau
    corner = corners.by_name(TYPICAL)
    [result] = fo4.run([fo4.Chain(effort.UNIT, effort.UNIT, merged(root, effort.UNIT))], corner,
                       corner.model_lines(kit_root()), tmp_path / "fo4", "ihp-sg13g2")
    unit = fits[(effort.UNIT, TYPICAL)]
    tau = unit.slope
    assert result.mean_ps / tau == pytest.approx(4 + unit.p(tau), rel=0.1)
    assert 4.5 < result.mean_ps / tau < 5.5


def model_value(text, model, name):
    """A parameter of a model card of the kit's parameter file, with its corner factor at 1."""
    card = text[text.index(f".model {model} "):]
    card = card[:card.index("\n.model", 1)] if "\n.model" in card[1:] else card
    match = re.search(rf"\b{name}\s*=\s*'?([-0-9.e+]+)", card)
    assert match, f"{model} has no {name}"
    return float(match.group(1))


def layout_shortening(text, model):
    """The part of lov that the card takes off for a drawn device (pre_layout = 0)."""
    card = text[text.index(f".model {model} "):]
    match = re.search(r"lov\s*=\s*'[-0-9.e+]+\s*-\(\(1-pre_layout\)\*([-0-9.e+]+)", card)
    assert match, f"{model}: lov has no layout term"
    return float(match.group(1))


def test_parasitic_delay_of_the_unit_leaf_against_its_capacitances(fits, root):
    """p is the output's own capacitance over the input's: the drain junctions as the
    extracted netlist draws them (zero bias), the gate-drain overlaps twice for the Miller
    effect, and the wiring on Y, over the input capacitance that the fit deck measured."""
    text = (kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    netlist = merged(root, effort.UNIT).read_text()
    own = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if line.startswith("X"):
            drain, source, model = fields[1], fields[3], fields[5]
            params = dict(field.split("=") for field in fields[6:])
            number = lambda key: float(params[key].rstrip("u").rstrip("p")) * (1e-12 if params[key].endswith("p") else 1e-6)   # noqa: E731
            card = "sg13g2_lv_nmos_psp" if model.endswith("nmos") else "sg13g2_lv_pmos_psp"
            side = "d" if drain == "Y" else "s"
            area, perimeter, width = number(f"a{side}"), number(f"p{side}"), number("w")
            own += area * model_value(text, card, "cjorbot")
            own += (perimeter - width) * model_value(text, card, "cjorsti") + width * model_value(text, card, "cjorgat")
            oxide = model_value(text, card, "toxovo")
            overlap = model_value(text, card, "lov") - layout_shortening(text, card)
            own += 2 * 3.9 * EPSILON_0 / oxide * overlap * width
            assert "Y" in (drain, source)
        elif line.startswith("C") and "Y" in fields[1:3]:
            value = float(fields[3])
            own += 2 * value if "A" in fields[1:3] else value
    unit = fits[(effort.UNIT, TYPICAL)]
    hand = own * 1e15 / unit.input_ff
    assert unit.p(unit.slope) / hand == pytest.approx(1.0, abs=0.4)


def test_chosen_chain_alone_against_the_fits(fits, root, tmp_path):
    corner = corners.by_name(TYPICAL)
    chain = effort.read_chain(root / "epb" / "rx_chain.json")
    netlists = [merged(root, effort.LEAF.format(leaf)) for leaf in effort.LEAVES]
    [candidate] = effort.run_sweep([("chosen", chain)], benches.Point(corner), tmp_path / "one", netlists)
    stage1 = fits[(effort.SWEEP_STAGE1, TYPICAL)]
    predicted = effort.predicted_ps(chain, fits, TYPICAL, stage1, 2.0)
    assert candidate.settled
    assert candidate.delay_ps == pytest.approx(predicted, rel=0.1)
