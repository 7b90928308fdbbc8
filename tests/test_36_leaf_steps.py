"""The leaf decks' time steps: a table point as the characteriser reads it, against the same
deck at a step of 0.5 ps, within the specification's 5 % or 2 ps."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from epb import characterise, corners, ngspice

REFERENCE_STEP_PS = 0.5
BAND, FLOOR_PS = 0.05, 2.0

# (cell, corner, input slew in ns, load in pF, table): the points that read furthest from a
# short step on the leaf decks that capped the step at a share of the input ramp
POINTS = (
    ("epb_inv_16", "fast_1p32V_m40C", 0.16, 0.008, "fall_transition"),
    ("epb_inv_16", "fast_1p32V_m40C", 0.32, 0.008, "rise_transition"),
    ("epb_inv_1", "typ_1p20V_25C", 0.16, 0.0005, "rise_transition"),
)


def with_step(deck, step_ps):
    """The deck with the step cap of its one transient run set to step_ps."""
    pattern = re.compile(r"^(tran \S+ \S+ \S+ )\S+$", re.M)
    if len(pattern.findall(deck)) != 1:
        raise ValueError("the deck does not hold exactly one transient run with a step cap")
    return pattern.sub(rf"\g<1>{step_ps:g}p", deck)


def test_step_is_set_on_the_one_transient_run():
    deck = "* t\n.control\ntran 1p 6.6n 0 20p\n.endc\n"
    assert "tran 1p 6.6n 0 0.5p" in with_step(deck, 0.5)


def test_deck_without_a_step_cap_is_refused():
    with pytest.raises(ValueError):
        with_step("* t\n.control\ntran 1p 6.6n\n.endc\n", 0.5)


def test_deck_with_two_transient_runs_is_refused():
    with pytest.raises(ValueError):
        with_step("* t\ntran 1p 1n 0 2p\ntran 1p 2n 0 2p\n", 0.5)


def within(value_ps, reference_ps):
    return abs(value_ps - reference_ps) <= max(BAND * reference_ps, FLOOR_PS)


@pytest.mark.parametrize("value, reference, inside", [
    (60.0 * 1.049, 60.0, True), (60.0 * 1.051, 60.0, False),   # 5 % of 60 ps is past 2 ps
    (12.0 + 1.99, 12.0, True), (12.0 + 2.01, 12.0, False),     # 2 ps is past 5 % of 12 ps
    (60.0 * 0.949, 60.0, False), (12.0 - 1.99, 12.0, True),    # short of the reference
])
def test_band_is_five_percent_or_two_picoseconds(value, reference, inside):
    assert within(value, reference) is inside


@pytest.mark.parametrize("cell, corner_name, slew, load, table", POINTS)
def test_leaf_table_point_matches_a_short_step(root, tmp_path, cell, corner_name, slew, load, table):
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    corner = corners.by_name(corner_name)
    with ThreadPoolExecutor(max_workers=2) as pool:
        read = pool.submit(run_point, netlist, cell, corner, slew, load, table, tmp_path / "deck")
        short = pool.submit(run_point, netlist, cell, corner, slew, load, table, tmp_path / "short",
                            REFERENCE_STEP_PS)
        read_ps, short_ps = read.result(), short.result()
    assert within(read_ps, short_ps), (
        f"{cell} {table} at {corner.name}, {slew * 1000:g} ps and {load * 1000:g} fF: "
        f"the characteriser reads {read_ps:.2f} ps, a {REFERENCE_STEP_PS} ps step {short_ps:.2f} ps")


def run_point(netlist, cell, corner, slew, load, table, folder, step_ps=None):
    """One point of a table as the characteriser's deck and reduction give it, in ps."""
    ((deck, _, names),) = characterise.jobs(cell, netlist, corner, folder, slews=(slew,), loads=(load,))
    if step_ps is not None:
        deck = with_step(deck, step_ps)
    values = ngspice.run(deck, folder, names)
    leak_low, leak_high, _ = characterise.leakage_watts(corner.vdd, values)
    row = characterise.reduce_row(corner.vdd, slew, (load,), values, leak_low, leak_high)
    return row[table][0] * 1000
