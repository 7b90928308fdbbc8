import json
import math

import pytest

from epb import effort, parallel, rxbench
from epb.effort import Candidate, EffortError


# fits

def test_a_perfect_line_is_recovered_exactly():
    line = effort.fit_line([(h, 12.5 * h + 12.0) for h in effort.FANOUTS])
    assert line.slope == pytest.approx(12.5, abs=1e-12)
    assert line.intercept == pytest.approx(12.0, abs=1e-12)
    assert max(abs(r) for r in line.residuals) < 1e-12


def test_residuals_of_a_noisy_line():
    line = effort.fit_line([(1, 2.0), (2, 3.0), (3, 5.0)])
    assert (line.slope, line.intercept) == (pytest.approx(1.5), pytest.approx(1 / 3))
    assert sum(line.residuals) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("points", [[], [(1, 20.0)]])
def test_fewer_than_two_points_fail(points):
    with pytest.raises(EffortError, match="at least two"):
        effort.fit_line(points)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_a_point_with_a_non_finite_delay_fails(bad):
    with pytest.raises(EffortError, match="not finite"):
        effort.fit_line([(1, 20.0), (2, bad), (3, 40.0)])


def test_a_negative_slope_fails():
    with pytest.raises(EffortError, match="negative"):
        effort.fit_line([(1, 30.0), (2, 29.9)])


def test_a_flat_line_is_a_slope_of_zero():
    assert effort.fit_line([(1, 30.0), (2, 30.0)]).slope == 0


def test_equal_fanouts_fail():
    with pytest.raises(EffortError, match="same fanout"):
        effort.fit_line([(2, 30.0), (2, 31.0)])


def test_rise_and_fall_are_fitted_apart_and_averaged():
    item = effort.fit("epb_inv_1", "typ", [(1, 24.0), (2, 36.0)], [(1, 26.0), (2, 40.0)], 3.0)
    assert (item.rise.slope, item.fall.slope) == (12.0, 14.0)
    assert item.slope == 13.0 and item.intercept == pytest.approx(12.0)
    assert item.g(13.0) == 1.0 and item.p(13.0) == pytest.approx(12 / 13)


# best stage effort

@pytest.mark.parametrize("p_inv", [0.0, 0.5, 1.0, 2.0])
def test_best_stage_effort_solves_its_equation(p_inv):
    rho = effort.best_stage_effort(p_inv)
    assert p_inv + rho * (1 - math.log(rho)) == pytest.approx(0, abs=1e-9)


def test_best_stage_effort_is_about_3_6_for_a_parasitic_of_one():
    assert effort.best_stage_effort(1.0) == pytest.approx(3.59, abs=0.01)


@pytest.mark.parametrize("p_inv", [-0.1, math.nan])
def test_best_stage_effort_refuses_a_bad_parasitic(p_inv):
    with pytest.raises(EffortError, match="parasitic"):
        effort.best_stage_effort(p_inv)


# chains

@pytest.mark.parametrize("units,leaves", [(1, [1]), (3, [2, 1]), (11, [8, 2, 1]), (45, [16, 16, 8, 4, 1]),
                                          (20, [16, 4])])
def test_stage_sizes_are_built_from_leaves(units, leaves):
    assert effort.leaves_for(units) == leaves


@pytest.mark.parametrize("units", [0, -2, 2.5, True, "4"])
def test_a_stage_that_is_no_whole_number_of_leaves_is_refused(units):
    with pytest.raises(EffortError, match="cannot be built"):
        effort.leaves_for(units)


def test_ladder_sweep_is_every_monotone_chain_of_0_2_or_4_leaves():
    chains = effort.ladder_chains()
    assert len(chains) == 1 + 66 + 1001
    assert all(list(chain) == sorted(chain) for chain in chains)
    assert {len(chain) for chain in chains} == {0, 2, 4}


@pytest.mark.parametrize("chain", [(16,), (4, 8, 16)])
def test_a_chain_of_the_wrong_polarity_is_refused(chain):
    with pytest.raises(EffortError, match="would not follow RX_P"):
        effort.check_polarity(chain)


@pytest.mark.parametrize("chain", [(16,), (2, 6, 16)])
def test_a_chain_of_the_wrong_polarity_never_enters_the_sweep(chain):
    with pytest.raises(EffortError, match="would not follow RX_P"):
        effort.sweep_deck(chain)


def test_the_ladder_refuses_an_odd_leaf_count():
    with pytest.raises(EffortError, match="would not follow RX_P"):
        effort.ladder_chains(counts=(0, 3))


def test_sweep_deck_holds_every_ladder_chain_and_the_chosen_one():
    deck = effort.sweep_deck((8, 20))
    assert "xc1068_1 n1068_1 n1068_0 vdd epb_effort_stage_8" in deck
    assert "xc1068_2 e1068 n1068_1 vdd epb_effort_stage_20" in deck
    stage = deck[deck.index(".subckt epb_effort_stage_20 "):]
    assert stage.splitlines()[1:4] == ["x0 out in vdd 0 epb_inv_16", "x1 out in vdd 0 epb_inv_4", ".ends"]
    assert "while k < 1069" in deck and 'echo "epb_sweep 1069"' in deck
    assert "vc0 e0 n0_0 0" in deck
    assert " m=" not in deck
    assert deck.splitlines()[0].startswith("* ") and "{vdd}" in deck


def test_every_stage_size_has_its_subcircuit_once():
    deck = effort.sweep_deck((8, 20))
    for units in sorted(set(effort.LADDER) | {20}):
        assert deck.count(f".subckt epb_effort_stage_{units} ") == 1


# the sweep's post step

def sweep_log(entries, vdd=1.2, settled=True, count=None):
    lines = ["Circuit: * effort bench", f"vdd_v               =  {vdd:e}"]
    for index, (kind, chain, rise, fall) in enumerate(entries):
        high, low = (vdd, 0.0) if settled is True or index not in settled else (0.8 * vdd, 0.0)
        lines += [f"rise_{index}              =  {rise * 1e-12:e} targ=  1e-10 trig=  1e-11",
                  f"fall_{index}              =  {fall * 1e-12:e} targ=  1e-9 trig=  1e-9",
                  f"high_{index}              =  {high:e}", f"low_{index}               =  {low:e}"]
    lines.append(f"epb_sweep {len(entries) if count is None else count}")
    return "\n".join(lines) + "\n"


def read(entries, **options):
    return effort.read_sweep(sweep_log(entries, **options), [(kind, chain) for kind, chain, _, _ in entries])


def test_sweep_log_is_read_with_the_mean_of_both_edges():
    candidates = read([("ladder", (), 300, 320), ("chosen", (8, 20), 120, 130)])
    assert [(c.kind, c.chain) for c in candidates] == [("ladder", ()), ("chosen", (8, 20))]
    assert candidates[1].delay_ps == pytest.approx(125)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_of_unequal_delays_in_both_orders(order):
    entries = [("ladder", (6, 16), 126, 126), ("ladder", (4, 11), 128, 128)]
    entries = [entries[k] for k in order] + [("chosen", (8, 20), 129, 130)]
    pct, chosen, fastest = effort.gap(read(entries))
    assert fastest.chain == (6, 16)
    assert pct == pytest.approx(100 * (129.5 - 126) / 126)


def test_a_tie_goes_to_the_chain_of_fewer_unit_leaves():
    entries = [("ladder", (8, 16), 126, 126), ("ladder", (6, 16), 126, 126), ("chosen", (6, 16), 126, 126)]
    pct, _, fastest = effort.gap(read(entries))
    assert fastest.chain == (6, 16) and fastest.kind == "ladder" and pct == 0


def test_the_chosen_chain_as_best_gives_no_gap():
    entries = [("ladder", (6, 16), 130, 130), ("chosen", (7, 17), 125, 125)]
    pct, chosen, fastest = effort.gap(read(entries))
    assert pct == 0 and fastest is chosen


def test_gap_lines_name_the_best_chain():
    lines = effort.gap_lines(read([("ladder", (6, 16), 126, 126), ("chosen", (8, 20), 129, 129)]))
    assert lines[:6] == ["gap_pct = 2.38095", "chosen_ps = 129", "best_ps = 126", "best_leaves = 2",
                         "best_leaf_1 = 6", "best_leaf_2 = 16"]
    assert all("=" not in line for line in lines[6:])


def test_an_unsettled_chain_slower_than_the_best_is_left_out():
    entries = [("ladder", (1, 1), 700, 600), ("ladder", (6, 16), 126, 126), ("chosen", (8, 20), 129, 129)]
    candidates = read(entries, settled={0})
    assert not candidates[0].settled
    assert effort.best(candidates).chain == (6, 16)


def test_an_unsettled_chain_that_reads_fast_fails():
    entries = [("ladder", (1, 1), 120, 100), ("ladder", (6, 16), 126, 126), ("chosen", (8, 20), 129, 129)]
    with pytest.raises(EffortError, match="did not settle"):
        effort.gap(read(entries, settled={0}))


def test_an_unsettled_chosen_chain_fails():
    entries = [("ladder", (6, 16), 126, 126), ("chosen", (8, 20), 129, 129)]
    with pytest.raises(EffortError, match="chosen chain 8 20 did not settle"):
        effort.gap(read(entries, settled={1}))


TWO = [("ladder", (6, 16), 126, 126), ("chosen", (8, 20), 129, 129)]
CANDIDATES = [(kind, chain) for kind, chain, _, _ in TWO]


def test_a_chain_without_a_delay_fails():
    log = "\n".join(line for line in sweep_log(TWO).splitlines() if not line.startswith("fall_1"))
    with pytest.raises(EffortError, match="chain 1 .* has no fall"):
        effort.read_sweep(log, CANDIDATES)


@pytest.mark.parametrize("line,message", [("rise_0              =  garbled", "garbled value"),
                                          ("rise_0              =  -1e-10 targ=  0", "not a positive delay"),
                                          ("low_7               =  0.0", "no candidates")])
def test_a_garbled_sweep_log_fails(line, message):
    log = sweep_log(TWO).replace("epb_sweep", f"{line}\nepb_sweep")
    with pytest.raises(EffortError, match=message):
        effort.read_sweep(log, CANDIDATES)


def test_a_measure_printed_twice_fails():
    log = sweep_log(TWO).replace("epb_sweep", "rise_1              =  1e-10\nepb_sweep")
    with pytest.raises(EffortError, match="rise_1 is printed twice"):
        effort.read_sweep(log, CANDIDATES)


@pytest.mark.parametrize("count,message", [(3, "swept 3 chains, not the 2"), ("two", "garbled sweep line")])
def test_a_sweep_of_another_length_fails(count, message):
    with pytest.raises(EffortError, match=message):
        effort.read_sweep(sweep_log(TWO, count=count), CANDIDATES)


def test_a_log_without_its_sweep_line_or_supply_fails():
    with pytest.raises(EffortError, match="no sweep line"):
        effort.read_sweep("vdd_v = 1.2\n", CANDIDATES)
    with pytest.raises(EffortError, match="no supply"):
        effort.read_sweep(sweep_log(TWO).replace("vdd_v", "vdd_x"), CANDIDATES)


def test_a_sweep_without_the_chosen_chain_fails():
    with pytest.raises(EffortError, match="0 chosen chains"):
        effort.gap(read([("ladder", (6, 16), 126, 126)]))


def test_post_step_reads_the_log_against_the_committed_chain(tmp_path, capsys):
    candidates = effort.sweep_chains(effort.read_chain())
    entries = [(kind, chain, 300, 300) for kind, chain in candidates]
    entries[5] = (*entries[5][:2], 200, 200)
    entries[-1] = (*entries[-1][:2], 210, 210)
    log = tmp_path / "run.log"
    log.write_text(sweep_log(entries))
    assert effort.main(["gap", "--log", str(log)]) == 0
    assert "gap_pct = 5" in capsys.readouterr().out
    log.write_text(sweep_log(entries[:-1]))
    assert effort.main(["gap", "--log", str(log)]) == 2
    assert "not the 1069 candidates" in capsys.readouterr().err
    assert effort.main(["gap", "--log", str(tmp_path / "none.log")]) == 2
    assert "no log" in capsys.readouterr().err


# choice

def fits_at(corner="typ", tau=12.5, p_inv=1.0, g_rx=0.62, p_rx=20.0, unit_ff=3.1):
    found = {}
    for leaf in effort.LEAVES:
        name = effort.LEAF.format(leaf)
        points = [(h, tau * (h + p_inv)) for h in effort.FANOUTS]
        found[(name, corner)] = effort.fit(name, corner, points, points, unit_ff * leaf)
    points = [(h, tau * (g_rx * h + p_rx)) for h in effort.FANOUTS]
    found[(effort.RECEIVER, corner)] = effort.fit(effort.RECEIVER, corner, points, points)
    return found


def test_choice_follows_the_equal_stage_effort():
    choice = effort.choose(fits_at(), "typ", stage1=2.0)
    assert choice.electrical == pytest.approx(150 / 6.2)
    assert choice.rho == pytest.approx(3.59, abs=0.01)
    assert choice.stages == 3
    f = (0.62 * 150 / 6.2) ** (1 / 3)
    assert choice.stage_effort == pytest.approx(f)
    assert choice.chain == (round(150 / 3.1 / f ** 2), round(150 / 3.1 / f))


def test_a_heavy_load_takes_four_leaves():
    choice = effort.choose(fits_at(g_rx=1.0), "typ", load_ff=3000, stage1=2.0)
    assert choice.stages == 5 and len(choice.chain) == 4
    assert list(choice.chain) == sorted(choice.chain)


def test_a_light_load_takes_no_leaf():
    choice = effort.choose(fits_at(g_rx=1.0), "typ", load_ff=12, stage1=2.0)
    assert choice.stages == 1 and choice.chain == ()


def test_choice_needs_the_fits_of_its_corner():
    with pytest.raises(EffortError, match="needs the fits"):
        effort.choose(fits_at("typ"), "ss", stage1=2.0)


def test_prediction_of_a_chain_from_the_fits():
    fits = fits_at(tau=10.0, p_inv=1.0, g_rx=0.5, p_rx=20.0, unit_ff=3.0)
    # stage 1 of 2 units drives 8; leaves of 8 and 16 each drive twice their size and 50 / 16
    predicted = effort.predicted_ps((8, 16), fits, "typ", fits[(effort.RECEIVER, "typ")], 2.0)
    assert predicted == pytest.approx(10 * ((0.5 * 4 + 20) + (2 + 1) + (50 / 16 + 1)))


def test_stage1_is_the_receivers_output_leaf_in_unit_leaves():
    assert effort.stage1_units() == pytest.approx(2 * (0.74 + 1.185) / (0.74 + 1.035))
    assert effort.rx_fanout(4) == pytest.approx(4 * 2 * (0.74 + 1.035) / (2 * (0.74 + 1.185)))


# the chain file and its readers

def test_chain_file_names_its_command_and_is_read_back(tmp_path):
    choice = effort.choose(fits_at(), "typ", stage1=2.0)
    path = tmp_path / "rx_chain.json"
    path.write_text(json.dumps(effort.chain_record(choice, {"ss": (7, 19)})))
    record = json.loads(path.read_text())
    assert record["written_by"] == "python3 -m epb.effort build"
    assert effort.read_chain(path) == choice.chain


@pytest.mark.parametrize("text,message", [("{", "garbled"), ('{"stages": [4, 16]}', "garbled"),
                                          ('{"chain": [4, 8, 16]}', "would not follow"),
                                          ('{"chain": [4, 0]}', "cannot be built")])
def test_a_bad_chain_file_is_refused(tmp_path, text, message):
    path = tmp_path / "rx_chain.json"
    path.write_text(text)
    with pytest.raises(EffortError, match=message):
        effort.read_chain(path)


def test_a_missing_chain_file_is_refused(tmp_path):
    with pytest.raises(EffortError, match="no chain file"):
        effort.read_chain(tmp_path / "none.json")


def test_committed_chain_is_even_and_drives_the_rx_bench(root):
    chain = effort.read_chain(root / "epb" / "rx_chain.json")
    deck = rxbench.rx_deck()
    for stage, leaves in enumerate(effort.chain_cells(chain)):
        for part, leaf in enumerate(leaves):
            assert f"Xc{stage}_{part} " in deck and leaf in deck
    assert "cload rx_y 0 150f" in deck


def test_rx_deck_with_no_leaf_joins_y_to_the_load():
    deck = rxbench.rx_deck(())
    assert "vchain_short rx_y y 0" in deck


# merged netlists

NETLIST = """* epb_inv_2, extracted by Magic
.subckt epb_inv_2 Y A VDD VSS
Cw0 A VDD 2e-16
X0 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.35p ps=2.75u w=1.035u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos ad=0.35p pd=2.75u as=0.2p ps=1.4u w=1.035u l=0.13u
X2 Y A VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.74u l=0.13u
X3 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.14p ps=1.12u w=0.74u l=0.13u
.ends epb_inv_2
"""


def test_parallel_fingers_are_merged_with_their_diffusions_turned():
    merged = parallel.merge(NETLIST)
    devices = [line for line in merged.splitlines() if line.startswith("X")]
    assert len(devices) == 3
    assert "VDD A Y VDD sg13_lv_pmos ad=0.35p pd=2.75u as=0.2p ps=1.4u w=1.035u l=0.13u m=2" in merged
    assert "Cw0 A VDD 2e-16" in merged and merged.splitlines()[0].startswith("* parallel fingers merged")


@pytest.mark.parametrize("text,message", [
    (NETLIST.replace(".ends epb_inv_2\n", ""), "without .ends"),
    (NETLIST.replace("w=0.74u l=0.13u\nX3", "w=0.74u l=0.13u m=2\nX3"), "already carries m"),
    (NETLIST.replace("X3 Y A VSS VSS", "X3 Y A VSS"), "not a device line"),
    (NETLIST.replace("l=0.13u\n.ends", "l=\n.ends"), "garbled parameter")])
def test_a_netlist_that_cannot_be_merged_is_refused(text, message):
    with pytest.raises(parallel.NetlistError, match=message):
        parallel.merge(text)
