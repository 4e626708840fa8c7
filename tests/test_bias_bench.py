#-------------------------------------------------------------------------------
# test_bias_bench.py  bias bench figures against stand-ins and hand sums
#-------------------------------------------------------------------------------

import math

import pytest

from bench import ROOT, BenchError, CORNERS, deck_body, run

DECK = ROOT / "benches" / "bias.sp"
CASES = ROOT / "tests" / "cases" / "bias"
VIEWS = ROOT / "views" / "spice"

TAU = 1e3 * 10e-12
LOAD_AREA = (0.5, 8.04)


def figures(tmp_path, *cells, corner="tt"):
    return run(deck_body(DECK), list(cells), corner, tmp_path)


#=== Stand-ins with known answers ==============================================


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    return figures(tmp_path_factory.mktemp("rc"), CASES / "rc.spice")


def test_operating_point(rc):
    vdd = CORNERS["tt"][3]
    assert rc["swing_mv"] == pytest.approx(0.40 * vdd * 1000, rel=1e-6)
    assert rc["offset_mv"] == pytest.approx(0.01 * vdd * 1000, rel=1e-6)
    assert rc["tail_ua"] == pytest.approx(vdd / 10e3 * 1e6, rel=1e-6)
    assert rc["vbn_mv"] == pytest.approx(0.8 * vdd * 1000, rel=1e-6)
    assert rc["swing_from_target_mv"] == pytest.approx(0.0, abs=1e-6)


def test_setpoint_error_sense(tmp_path):
    found = figures(tmp_path, CASES / "high_swing.spice")
    assert found["swing_from_target_mv"] == pytest.approx(0.02 * CORNERS["tt"][3] * 1000, rel=1e-6)


# From 0 the error falls from VBN to 1 % of it, ln 100 time constants. From
# VDD it starts at VDD - VBN, so ln 25.
def test_settling_from_either_rail(rc):
    assert rc["settle_up_ns"] == pytest.approx(TAU * math.log(100) * 1e9, rel=0.01)
    assert rc["settle_down_ns"] == pytest.approx(TAU * math.log(25) * 1e9, rel=0.01)


def test_first_order_has_no_overshoot(rc):
    step = 0.8 * 0.05 * CORNERS["tt"][3] * 1000
    assert rc["step_1_mv"] == pytest.approx(step, rel=0.01)
    assert rc["step_40_mv"] == pytest.approx(step, rel=0.01)
    assert abs(rc["overshoot_1_pct"]) < 0.1
    assert abs(rc["overshoot_40_pct"]) < 0.1


@pytest.fixture(scope="module")
def rlc(tmp_path_factory):
    return figures(tmp_path_factory.mktemp("rlc"), CASES / "rlc.spice")


def test_second_order_overshoot(rlc):
    zeta = 0.5
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert rlc["overshoot_1_pct"] == pytest.approx(expected, abs=0.5)
    assert rlc["overshoot_40_pct"] == pytest.approx(expected, abs=0.5)


# The ringing enters the 1 % band after about 2 ns and leaves it again; the
# envelope is inside for good after ln(100 / 0.866) / (zeta w0) = 9.5 ns.
def test_settling_takes_the_last_excursion(rlc):
    assert 6.0 < rlc["settle_up_ns"] < 9.6


#=== Missing or garbled input ==================================================


def test_missing_replica_node_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        figures(tmp_path, CASES / "no_replica.spice")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        figures(tmp_path, "* no cells\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        figures(tmp_path, CASES / "rc.spice")


#=== Hand calculation on the schematic =========================================


def load_resistance(tmp_path, corner):
    body = "\n".join([
        "vr top 0 {vdd}",
        f"xr top 0 0 rppd w={LOAD_AREA[0]}u l={LOAD_AREA[1]}u",
        ".control",
        "op",
        "let ohm = v(top)/(-i(vr))",
        'echo "ohm = $&ohm"',
        ".endc"])
    return run(body, [], corner, tmp_path)["ohm"]


# The tail of an x1 buffer carries 0.40 VDD over its load at the corner's
# rppd. 8 % holds the replica's offset and the tail's drain difference and
# still tells tt from ss (113 uA against 88 uA).
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tail_current_by_hand(tmp_path, corner):
    vdd = CORNERS[corner][3]
    ohm = load_resistance(tmp_path / "load", corner)
    expected = 0.40 * vdd / ohm * 1e6
    found = figures(tmp_path / "bench", VIEWS / "cml_bias_x1.spice",
                    VIEWS / "cml_buf_x1.spice", corner=corner)
    assert found["tail_ua"] == pytest.approx(expected, rel=0.08)
    assert found["swing_mv"] == pytest.approx(0.40 * vdd * 1000, rel=0.05)
