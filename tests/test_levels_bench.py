#-------------------------------------------------------------------------------
# test_levels_bench.py  worst output levels of the levels bench
#-------------------------------------------------------------------------------

import pytest

from bench import ROOT, BenchError, deck_body, run

DECK = ROOT / "benches" / "levels.sp"
CASES = ROOT / "tests" / "cases" / "bias"
VIEWS = ROOT / "views" / "spice"

# The better net follows its input with gain 1.2 and sits 10 mV down, the
# worse with gain 1.1 and 20 mV down. Inputs are 40 mV and 250 mV below VDD:
#   better: high 58 mV, low 310 mV, swing 252 mV
#   worse:  high 64 mV, low 295 mV, swing 231 mV
WORST = {"cml_buf_x1_voh_drop_mv": 64.0,
         "cml_buf_x1_vol_drop_mv": 295.0,
         "cml_buf_x1_swing_mv": 231.0}


@pytest.mark.parametrize("case", ["levels_z_first", "levels_zn_first"])
def test_worst_net_in_either_order(tmp_path, case):
    found = run(deck_body(DECK), [CASES / f"{case}.spice"], "tt", tmp_path)
    for name, value in WORST.items():
        assert found[name] == pytest.approx(value, abs=0.01), name
    assert found["tail_ua"] == pytest.approx(1.2 / 10e3 * 1e6, rel=1e-6)
    assert found["replica_swing_mv"] == pytest.approx(0.28 * 1.2 * 1000, rel=1e-6)


def test_missing_buffer_fails(tmp_path):
    text = (CASES / "levels_z_first.spice").read_text()
    bias_only = text[:text.index(".subckt cml_buf_x1")]
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck_body(DECK), [bias_only], "tt", tmp_path)


def test_missing_replica_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck_body(DECK), [CASES / "no_replica.spice"], "tt", tmp_path)


# Both loads carry the whole tail, so V_OH + V_OL (below VDD) is about 0.28
# VDD plus twice the off side's leakage drop, and the swing V_OH - V_OL.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_schematic_levels_agree(tmp_path, corner):
    found = run(deck_body(DECK), [VIEWS / "cml_bias_x1.spice", VIEWS / "cml_buf_x1.spice"],
                corner, tmp_path)
    swing = found["cml_buf_x1_vol_drop_mv"] - found["cml_buf_x1_voh_drop_mv"]
    assert found["cml_buf_x1_swing_mv"] == pytest.approx(swing, abs=2.0)
    assert 0 < found["cml_buf_x1_voh_drop_mv"] < found["cml_buf_x1_vol_drop_mv"]
