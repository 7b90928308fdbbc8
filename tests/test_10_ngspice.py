import resource
import time

import pytest

from epb import corners, ngspice
from epb.kit import kit_root


def test_parse_reads_every_result():
    log = "noise\nepb_result delay 1.5e-11\nepb_result slew -2E-12\n"
    assert ngspice.parse(log, ["delay", "slew"]) == {"delay": 1.5e-11, "slew": -2e-12}


def test_log_with_no_measurement():
    with pytest.raises(ngspice.SimulationError, match="2 results missing"):
        ngspice.parse("Circuit: x\nDoing analysis at TEMP = 25\n", ["delay", "slew"])


def test_garbled_result():
    with pytest.raises(ngspice.SimulationError, match="unreadable result line"):
        ngspice.parse("epb_result delay 1.5e-1l\n", ["delay"])


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf"])
def test_non_finite_result_is_refused(text):
    with pytest.raises(ngspice.SimulationError, match=f"result delay is not a finite number: epb_result delay {text}$"):
        ngspice.parse(f"epb_result slew 2e-12\nepb_result delay {text}\n", ["slew", "delay"])


def test_errors_are_found():
    log = "ok line\nError: measure  cell_fall_0  failed\nTransient op started\n"
    assert ngspice.errors(log) == ["Error: measure  cell_fall_0  failed"]
    assert ngspice.errors("Note: No compatibility mode selected!\n") == []


def test_a_recovered_singular_matrix_is_no_error():
    recovered = "Warning: singular matrix:  check node xb.r3\nNote: Starting dynamic gmin stepping\n"
    assert ngspice.errors(recovered) == []
    failed = recovered + "doAnalyses: iteration limit reached\nrun simulation(s) aborted\n"
    assert ngspice.errors(failed) == ["doAnalyses: iteration limit reached", "run simulation(s) aborted"]


DIVIDER = """* op_divider
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 3k
.control
op
let half = v(mid)
{extra}
echo "epb_result half $&half"
.endc
.end
"""


def test_run_small_deck(tmp_path):
    values = ngspice.run(DIVIDER.format(extra=""), tmp_path / "run", ["half"])
    assert values["half"] == pytest.approx(0.9)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_run_with_a_failed_measure(tmp_path):
    deck = DIVIDER.format(extra="meas op never find v(nowhere) at=1")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path / "run", ["half"])


def test_one_thread_per_run(tmp_path):
    # a transistor deck long enough that a second OpenMP thread would show in user time
    corner = corners.by_name("typ_1p20V_25C")
    models = "\n".join(corner.model_lines(kit_root()))
    deck = f"""* tran_threads
{models}
vdd vdd 0 1.2
va a 0 pulse(0 1.2 0 20p 20p 480p 1n)
""" + "".join(f"xn{i} y{i} a 0 0 sg13_lv_nmos w=0.74u l=0.13u\nxp{i} y{i} a vdd vdd sg13_lv_pmos w=1.12u l=0.13u\nc{i} y{i} 0 5f\n" for i in range(40)) + """
.control
tran 1p 6n
let last = v(y0)[length(v(y0)) - 1]
echo "epb_result last $&last"
.endc
.end
"""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    ngspice.run(deck, tmp_path / "run", ["last"])
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    user = after.ru_utime - before.ru_utime
    assert user <= 1.2 * wall, f"user {user:.2f} s against wall {wall:.2f} s"
