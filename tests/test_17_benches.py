import json
import re

import pytest

from epb import benches, cml, rxbench
from epb.benches import BenchError, Point
from epb.corners import Corner, CornerError

TT = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SS = Corner("slow_1p08V_m40C", "ss", 1.08, -40.0)


def test_prbs7_is_one_maximal_pass():
    bits = benches.prbs7()
    assert len(bits) == 127
    assert sum(bits) == 64
    runs, run = [], 1
    for before, after in zip(bits, bits[1:]):
        if after == before:
            run += 1
        else:
            runs.append(run)
            run = 1
    assert max(runs + [run]) == 7


def test_pattern_marks():
    pattern = benches.tx_pattern()
    bits, starts = pattern["bits"], pattern["starts_ns"]
    assert len(starts) == len(bits) + 1
    first, runs_at = pattern["alternating"]
    assert bits[first:runs_at] == [1, 0] * (benches.ALTERNATING_BITS // 2)
    high = starts.index(pattern["high_at_ns"])
    low = starts.index(pattern["low_at_ns"])
    assert bits[high - benches.RUN_BITS:high] == [1] * benches.RUN_BITS
    assert bits[low - benches.RUN_BITS:low] == [0] * benches.RUN_BITS


def test_pattern_without_runs_goes_from_1010_into_prbs7():
    pattern = benches.tx_pattern(run_bits=0)
    bits, starts = pattern["bits"], pattern["starts_ns"]
    first, end = pattern["alternating"]
    assert bits[end:end + 127] == benches.prbs7()
    assert pattern["low_at_ns"] == starts[end] and bits[end - 1] == 0
    assert pattern["high_at_ns"] == starts[end - 1] and bits[end - 2] == 1
    assert pattern["stop_ns"] == benches.tx_pattern()["stop_ns"] - 2 * benches.RUN_BITS * benches.UNIT_NS


def test_source_crosses_half_at_each_boundary():
    text = benches.pwl([0, 1, 1, 0], [0, 0.5, 1.0, 1.5, 2.0], "1.2", edge_ps=30)
    numbers = text[len("pwl("):-1].split()
    points = [(float(t.rstrip("n")), v) for t, v in zip(numbers[::2], numbers[1::2])]
    assert points == [(0.0, "0"), (0.485, "0"), (0.515, "1.2"), (1.485, "1.2"), (1.515, "0")]


def test_inverted_source():
    text = benches.pwl([1, 0], [0, 0.5, 1.0], "{vdd}", invert=True)
    assert text.startswith("pwl(0 0 ") and text.endswith("{vdd})")


def test_model_lines_of_a_point():
    lines = benches.model_lines(Point(SS, "wcs"))
    assert lines[0].endswith("cornerMOSlv.lib mos_ss")
    assert lines[1].endswith("cornerRES.lib res_wcs")
    assert ".temp -40" in lines and ".param vdd=1.08" in lines


def test_model_lines_of_a_sample():
    lines = benches.model_lines(Point(TT, "bcs", seed=7))
    assert lines[0].endswith("mos_tt_mismatch")
    assert lines[1].endswith("res_bcs_mismatch")
    assert ".option seed=7" in lines


def test_assemble_puts_the_point_in_place_of_the_deck_models():
    deck = "* title\n.lib cornerMOSlv.lib mos_tt_mismatch\nXB vbn vdd 0 epb_bias_1\n.end\n"
    text = benches.assemble(deck, Point(SS, "wcs"), "/x/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert not any("mos_tt_mismatch" in line for line in lines)
    assert any(line.endswith("mos_ss") for line in lines)
    assert ".include /x/cells.spice" in lines


def test_assemble_needs_a_title():
    with pytest.raises(BenchError, match="title line"):
        benches.assemble("vdd vdd 0 1.2\n", Point(TT), "/x/cells.spice")


def test_figures_of_a_log():
    log = "Circuit: * tx\nvbn_v = 0.46\ntail_ua = 1.13e+02\nnote: text\n  swing_mv=340\n"
    assert benches.figures(log) == {"vbn_v": 0.46, "tail_ua": 113.0, "swing_mv": 340.0}


@pytest.mark.parametrize("log", ["vbn_v = 0.4\ntail_ua = 1.2.3\n",
                                 "tail_ua = 180\ntail_ua = garbled\n",
                                 "tail_ua = garbled\ntail_ua = 180\n"])
def test_garbled_figure_fails(log):
    with pytest.raises(BenchError, match="tail_ua is '.*', not a number"):
        benches.figures(log)


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="swing_mv is printed twice"):
        benches.figures("swing_mv = 300\nswing_mv = 310\n")


def test_per_state_figure_keeps_every_value_in_order():
    log = "tail_ua = 205\nvbn_v = 0.5\ntail_ua = 195\n"
    assert benches.figures(log, ("tail_ua",)) == {"tail_ua": (205.0, 195.0), "vbn_v": 0.5}


@pytest.mark.parametrize("currents", [(205e-6, 195e-6), (195e-6, 205e-6)])
def test_tail_of_each_state_is_printed(currents, tmp_path):
    # the supply carries one current before 10 ns and the other after it
    high, low = currents
    deck = "\n".join([
        "* two settled states of a supply current",
        "vtx vdd_tx 0 1.2",
        f"itx vdd_tx 0 pwl(0 {high} 10n {high} 10.1n {low})",
        ".control",
        "tran 0.1n 20n",
        *benches.tail_lines("vtx", 9.0, 19.0),
        ".endc", ".end", ""])
    values = benches.run_deck(deck, Point(TT), tmp_path / "run", "* no cells\n", ["tail_ua"],
                              per_state=("tail_ua",))
    assert values["tail_ua"] == pytest.approx((high * 1e6, low * 1e6), abs=0.01)
    assert max(values["tail_ua"]) == pytest.approx(205, abs=0.01)


def test_tx_decks_print_the_tail_of_both_states():
    for deck in (benches.tx_deck(), benches.mc_tx_deck()):
        assert deck.count('echo "tail_ua = ') == 2
        assert "max(" not in deck


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_figure(text):
    with pytest.raises(BenchError, match="tail_ua is not a finite number"):
        benches.figures(f"vbn_v = 0.4\ntail_ua = {text}\n")


def test_missing_figure_fails_the_run(tmp_path):
    deck = "* op of a divider\nv1 top 0 1.2\nr1 top mid 1k\nr2 mid 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="prints no vbn_v"):
        benches.run_deck(deck, Point(TT), tmp_path / "run", "* no cells\n", ["vbn_v"])


def test_decks_name_their_generator(tmp_path):
    written = benches.write_decks(tmp_path)
    names = {path.name for path in written}
    assert {"tx_epb_cmos2cml_1.sp", "mc_tx_epb_cmos2cml_1.sp", "dc_epb_bias_1.sp",
            "tx_epb_cmos2cml_1.marks.json"} <= names
    for path in written:
        if path.suffix == ".sp":
            lines = path.read_text().splitlines()
            assert lines[0].startswith("* ") and benches.GENERATOR in lines[1]


def test_committed_decks_are_current(root, tmp_path):
    for path in benches.write_decks(tmp_path):
        assert (root / "benches" / path.name).read_text() == path.read_text(), path.name


def test_mismatch_deck_asks_for_both_sections():
    deck = benches.mc_tx_deck()
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in deck
    assert ".lib cornerRES.lib res_typ_mismatch" in deck
    assert 'echo "sentinel_mv = ' in deck and 'echo "sentinel_res_mv = ' in deck


def test_resistor_sentinel_is_an_rppd_pair():
    cards = [line for line in benches.mc_tx_deck().splitlines() if line.startswith("Xsr")]
    assert cards == ["Xsr0 sr0 0 0 rppd w=0.5u l=10u", "Xsr1 sr1 0 0 rppd w=0.5u l=10u"]


def test_tx_deck_loads_the_wires_with_a_receiver():
    deck = benches.tx_deck()
    assert "XR ry yp yn vbn vdd_rx 0 0 epb_cml2cmos_1" in deck
    assert "cwp yp 0 30f" in deck and "cwn yn 0 30f" in deck
    assert "epb_cml2cmos_1" in benches.schematic_netlist()


def test_mismatch_deck_stands_in_for_the_receiver():
    deck = benches.mc_tx_deck()
    assert f"cwp yp 0 {benches.WIRE_FF + benches.MC_RECEIVER_FF:g}f" in deck
    assert "epb_cml2cmos_1" not in deck


def test_stand_in_covers_the_receivers_liberty_input(root):
    found = []
    for path in sorted((root / "lib").glob("epb_cells_*.lib")):
        text = path.read_text()
        cell = text[text.index("cell (epb_cml2cmos_1)"):]
        for pin in ("AP", "AN"):
            block = cell[cell.index(f"pin ({pin})"):]
            found.append(1e3 * float(re.search(r"capacitance : ([0-9.eE+-]+)", block).group(1)))
    assert len(found) == 6
    assert max(found) <= benches.MC_RECEIVER_FF


def test_tx_deck_with_a_stand_in_capacitor():
    deck = benches.tx_deck(receiver_ff=12)
    assert "cwp yp 0 42f" in deck and "epb_cml2cmos_1" not in deck


def test_replica_must_divide_the_tail():
    with pytest.raises(Exception, match="cannot copy a tail of 15"):
        cml.DEFAULT.changed(replica_fingers=4).replica_units


def test_mismatch_run_needs_a_seed(tmp_path):
    with pytest.raises(BenchError, match="needs a seed"):
        benches.run_mc_tx(Point(SS, "wcs"), tmp_path)


def test_bad_jobs_are_refused(capsys):
    assert benches.main(["study", "--jobs", "0", "--out", "/nonexistent"]) == 2
    assert "--jobs 0" in capsys.readouterr().err


# Monte Carlo summary

def sample(seed, swing, settled, sentinel=1.0, res=0.5, name="slow_1p08V_m40C", corner_res="wcs",
           delay=200.0, dcd=0.0):
    corner = TT if name == "typ_1p20V_25C" else Corner(name, "ss", 1.08, -40.0)
    return Point(corner, corner_res, seed), {"swing_mv": swing, "swing_settled_mv": settled,
                                             "sentinel_mv": sentinel, "sentinel_res_mv": res,
                                             "tx_delay_ps": delay, "tx_dcd_pct": dcd}


def summary(entries, monkeypatch):
    monkeypatch.setattr(benches, "MC_POINTS", (("slow_1p08V_m40C", "wcs"),))
    return benches.mc_table(dict(entries))


@pytest.mark.parametrize("swings", [(230, 300), (300, 230)])
def test_least_and_greatest_swing_in_both_orders(swings, monkeypatch):
    text, failed = summary([sample(1, swings[0], 320, 1.0), sample(2, swings[1], 330, 3.0)], monkeypatch)
    row = text.splitlines()[-1].split(" | ")
    assert row[2:6] == ["230", "300", "320", "330"]
    assert failed == []


@pytest.mark.parametrize("swing,settled", [(199.9, 300), (200.1, 300), (300, 500.1), (300, 499.9)])
def test_sample_near_the_limits_is_tabled_as_measured(swing, settled, monkeypatch):
    # signoff judges the rows; the table only carries the figures
    text, failed = summary([sample(1, swing, settled), sample(2, 300, 320)], monkeypatch)
    row = text.splitlines()[-1].split(" | ")
    assert (row[2], row[5]) == (f"{min(swing, 300):.0f}", f"{max(settled, 320):.0f}")
    assert failed == []


def test_failed_sample_is_listed(monkeypatch):
    point, _ = sample(3, 0, 0)
    text, failed = summary([sample(1, 300, 320), sample(2, 310, 330), (point, {"error": "no crossing"})],
                           monkeypatch)
    assert "2 of 3" in text
    assert failed == [f"{point.label}: no crossing"]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_edge_and_dcd_range_in_both_orders(order, monkeypatch):
    entries = [sample(1, 300, 320, delay=251.0, dcd=-1.2), sample(2, 300, 320, delay=249.0, dcd=1.1)]
    text, _ = summary(entries[::order], monkeypatch)
    row = text.splitlines()[-1].rstrip(" |").split(" | ")
    assert row[8:11] == ["251.0", "-1.20", "+1.10"]


def test_sentinel_sigma(monkeypatch):
    text, _ = summary([sample(1, 300, 320, 1.0, 2.0), sample(2, 300, 320, 3.0, 2.0)], monkeypatch)
    row = text.splitlines()[-1].split(" | ")
    assert float(row[6]) == pytest.approx(2 ** 0.5, abs=0.01)
    assert float(row[7]) == 0.0


def test_bridge_corners_read_from_the_limits(root, monkeypatch):
    monkeypatch.chdir(root)
    names = [corner.name for corner in benches.bridge_corners()]
    assert len(names) == 6 and "slow_1p08V_m40C" in names
    with pytest.raises(CornerError, match="unknown corner 'nokit_corner'"):
        benches.corner_named("nokit_corner", benches.bridge_corners())
    with pytest.raises(CornerError, match="no corner file"):
        benches.bridge_corners(root / "signoff" / "missing.toml")


def test_limits_without_a_corner_are_refused(tmp_path):
    limits = tmp_path / "nocorner.limits.toml"
    limits.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(CornerError, match="defines no"):
        benches.bridge_corners(limits)


@pytest.mark.parametrize("key", ["process", "vdd", "temp"])
def test_corner_without_a_field_is_refused(key, tmp_path):
    fields = {"name": '"typ_1p20V_25C"', "process": '"tt"', "vdd": "1.2", "temp": "25"}
    del fields[key]
    limits = tmp_path / "short.limits.toml"
    limits.write_text("[[corner]]\n" + "".join(f"{k} = {v}\n" for k, v in fields.items()))
    with pytest.raises(CornerError, match="lacks or garbles"):
        benches.bridge_corners(limits)


def test_marks_match_the_pattern(root):
    marks = json.loads((root / "benches" / "tx_epb_cmos2cml_1.marks.json").read_text())
    assert len(marks["starts"]) == len(marks["bits"]) + 1
    assert marks["period"] == pytest.approx(2 * benches.UNIT_NS * 1e-9)


def test_extracted_cells_must_all_be_there(tmp_path):
    (tmp_path / "epb_cmos2cml_1.spice").write_text(".subckt epb_cmos2cml_1 YP YN A VBN VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="no extracted epb_bias_1, epb_inv_2"):
        benches.extracted_cells(tmp_path)


# rx decks

def test_rx_decks_are_written_with_their_marks(tmp_path):
    names = {path.name for path in benches.write_decks(tmp_path)}
    assert {"rx_epb_cml2cmos_1.sp", "mc_rx_epb_cml2cmos_1.sp", "rx_epb_cml2cmos_1.marks.json",
            "mc_rx_epb_cml2cmos_1.marks.json"} <= names
    marks = json.loads((tmp_path / "rx_epb_cml2cmos_1.marks.json").read_text())
    assert marks == json.loads(json.dumps(rxbench.rx_marks()))
    marks = json.loads((tmp_path / "mc_rx_epb_cml2cmos_1.marks.json").read_text())
    assert marks == json.loads(json.dumps(rxbench.mc_rx_marks()))
    assert len(marks["bits"]) == benches.ALTERNATING_BITS + 127


def transient(deck):
    [line] = [line for line in deck.splitlines() if line.startswith("tran ")]
    return line.split()


@pytest.mark.parametrize("writer,cap,stop", [(rxbench.rx_deck, "15p", "98.000n"),
                                             (rxbench.mc_rx_deck, "20p", "78.000n"),
                                             (benches.tx_deck, "10p", "96.000n"),
                                             (benches.mc_tx_deck, "10p", "96.000n")])
def test_bench_decks_step_cap_and_length(writer, cap, stop):
    fields = transient(writer())
    assert fields[2] == stop and fields[4] == cap


def test_rx_mismatch_deck_has_no_runs_of_20():
    source = [line for line in rxbench.mc_rx_deck().splitlines() if line.startswith("vdiff ")][0]
    times = [float(time) for time in re.findall(r"([0-9.]+)n \{", source)]
    # 20 bits without an edge would leave a gap of 10 ns between two corners
    assert max(later - earlier for earlier, later in zip(times, times[1:])) < 4.0


def offset_sweeps(deck):
    return [line.split()[2:] for line in deck.splitlines() if line.startswith("dc vdiff")]


def test_offset_sweeps_coarse_then_fine_in_both_senses():
    sweeps = offset_sweeps(rxbench.offset_deck())
    assert sweeps == [["-0.1", "0.1", "0.004"], ["$vos_up_from", "$vos_up_to", "0.00025"],
                      ["0.1", "-0.1", "-0.004"], ["$vos_down_from", "$vos_down_to", "-0.00025"]]


def test_fine_offset_sweep_brackets_the_coarse_crossing_by_one_step():
    lines = rxbench.offset_deck().splitlines()
    assert "let vos_up_from = vos_up_coarse - 0.004" in lines
    assert "let vos_up_to = vos_up_coarse + 0.004" in lines
    assert "let vos_down_from = vos_down_coarse + 0.004" in lines
    assert "let vos_down_to = vos_down_coarse - 0.004" in lines


def test_rx_mismatch_deck_asks_for_both_sections_and_the_offset():
    deck = rxbench.mc_rx_deck()
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in deck
    assert ".lib cornerRES.lib res_typ_mismatch" in deck
    for name in ("sentinel_mv", "sentinel_res_mv", "input_offset_mv", "hysteresis_mv"):
        assert f'echo "{name} = ' in deck
    assert deck.count("show n : vds vdss ids") == 3


def test_rx_deck_states_and_supplies():
    deck = rxbench.rx_deck()
    assert [line.split()[2] for line in deck.splitlines() if line.startswith('echo "epb_state')] == \
        ['balanced"', 'high"', 'low"']
    assert "vsst vsst 0 0" in deck and "XR y ap an vbn vdd_rx 0 vsst epb_cml2cmos_1" in deck
    assert "wrdata rx_wave.txt v(ap) v(an) v(y) v(rx_y)" in deck


def test_swing_replaces_the_default_once():
    deck = rxbench.with_swing(rxbench.rx_deck(), 0.15)
    assert ".param swing=0.15" in deck and ".param swing=0.5" not in deck
    with pytest.raises(BenchError, match="0 times, not once"):
        rxbench.with_swing(deck, 0.5)


def test_rx_offset_run_needs_a_seed(tmp_path):
    with pytest.raises(BenchError, match="needs a seed"):
        rxbench.run_offset(Point(TT), tmp_path)


def test_rx_extracted_cells_must_all_be_there(tmp_path):
    (tmp_path / "epb_cml2cmos_1.spice").write_text(".subckt epb_cml2cmos_1 Y AP AN VBN VDD VSS VSST\n.ends\n")
    with pytest.raises(BenchError, match="no extracted epb_bias_1, epb_inv_16, epb_inv_4, epb_inv_8"):
        rxbench.extracted_cells(tmp_path)


def test_rx_bad_jobs_are_refused(capsys):
    assert rxbench.main(["study", "--jobs", "0", "--out", "/nonexistent"]) == 2
    assert "--jobs 0" in capsys.readouterr().err


# rx Monte Carlo summary

def rx_sample(seed, dcd, errors=0, offset=0.0, name="typ_1p20V_25C"):
    return Point(TT if name == "typ_1p20V_25C" else SS, "typ" if name == "typ_1p20V_25C" else "wcs", seed), {
        "dcd_pct": dcd, "errors": errors, "rx_delay_ps": 350.0, "input_offset_mv": offset,
        "hysteresis_mv": 0.0, "sentinel_mv": 1.0 * seed, "sentinel_res_mv": 0.5 * seed}


def rx_summary(entries):
    return rxbench.mc_table(dict(entries), points=(("typ_1p20V_25C", "typ"),))


@pytest.mark.parametrize("dcds", [(1.0, 2.0), (2.0, 1.0)])
def test_rx_spread_in_both_orders(dcds):
    text, failed = rx_summary([rx_sample(1, dcds[0], offset=-3.0), rx_sample(2, dcds[1], offset=5.0)])
    row = text.splitlines()[-1].split(" | ")
    assert float(row[3]) == pytest.approx(1.5)
    assert float(row[4]) == pytest.approx(0.5 ** 0.5, abs=0.01)
    assert float(row[8]) == pytest.approx(1.0) and float(row[9]) == pytest.approx(32 ** 0.5, abs=0.01)
    assert failed == []


@pytest.mark.parametrize("spread", [1.17, 1.19])
def test_rx_dcd_three_sigma_either_side_of_the_row(spread):
    # two samples at +-s have a sigma of s * sqrt(2), so 3 sigma reaches 5 % at s = 1.18
    text, failed = rx_summary([rx_sample(1, spread), rx_sample(2, -spread)])
    row = text.splitlines()[-1].split(" | ")
    assert float(row[5]) == pytest.approx(3 * spread * 2 ** 0.5, abs=0.01)
    assert failed == []


def test_rx_samples_with_errors_are_counted_and_failed_runs_listed():
    text, failed = rx_summary([rx_sample(1, 0.1), rx_sample(2, 0.2, errors=1),
                               (Point(TT, "typ", 3), {"error": "no crossing"})])
    assert "2 of 3" in text
    assert text.splitlines()[-1].split(" | ")[2] == "1"
    assert failed == ["typ_1p20V_25C_res_typ_s3: no crossing"]


def test_rx_spread_needs_two_samples():
    text, _ = rx_summary([rx_sample(1, 0.1)])
    assert "1 of 1 ran" in text
    with pytest.raises(BenchError, match="1 samples"):
        rxbench.spread([1.0])


def test_rx_monte_carlo_point_must_be_one_of_the_two(capsys):
    assert rxbench.main(["mc", "--point", "nokit_corner:typ", "--out", "/nonexistent"]) == 2
    assert "--point nokit_corner:typ is not one of" in capsys.readouterr().err
