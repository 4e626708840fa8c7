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


# The and2 stand-ins lean on the lower input, so the three low states of Z
# and the three high states of Z_N differ, and the worst one is vector 1 in
# one case and vector 2 in the other. Below VDD, in mV:
#   levels_z_first:  Z lows 310, 301.6, 318.4, high 58; Z_N highs 64, 70.3,
#                    57.7, low 295; the worst net is Z_N
#   levels_zn_first: Z lows 295, 301.3, 288.7, high 64; Z_N highs 58, 53.8,
#                    62.2, low 310; the worst net is Z
# The greatest swing is 318.4 - 58 mV on Z in the first case and 310 - 53.8 mV
# on Z_N in the second.
AND2_WORST = {
    "levels_z_first":  {"cml_and2_x1_voh_drop_mv": 70.3, "cml_and2_x1_vol_drop_mv": 295.0,
                        "cml_and2_x1_swing_mv": 224.7, "cml_and2_x1_swing_greatest_mv": 260.4},
    "levels_zn_first": {"cml_and2_x1_voh_drop_mv": 64.0, "cml_and2_x1_vol_drop_mv": 288.7,
                        "cml_and2_x1_swing_mv": 224.7, "cml_and2_x1_swing_greatest_mv": 256.2},
}


@pytest.mark.parametrize("case", ["levels_z_first", "levels_zn_first"])
def test_worst_net_in_either_order(tmp_path, case):
    found = run(deck_body(DECK), [CASES / f"{case}.spice"], "tt", tmp_path)
    for name, value in WORST.items():
        assert found[name] == pytest.approx(value, abs=0.01), name
    for name, value in AND2_WORST[case].items():
        assert found[name] == pytest.approx(value, abs=0.01), name
    assert found["tail_ua"] == pytest.approx(1.2 / 10e3 * 1e6, rel=1e-6)
    assert found["replica_swing_mv"] == pytest.approx(0.28 * 1.2 * 1000, rel=1e-6)


def test_missing_buffer_fails(tmp_path):
    text = (CASES / "levels_z_first.spice").read_text()
    bias_only = text[:text.index(".subckt cml_buf_x1")]
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck_body(DECK), [bias_only], "tt", tmp_path)


def test_missing_and2_fails(tmp_path):
    text = (CASES / "levels_z_first.spice").read_text()
    without = text[:text.index("* Z follows A & B")]
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck_body(DECK), [without], "tt", tmp_path)


def test_missing_replica_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck_body(DECK), [CASES / "no_replica.spice"], "tt", tmp_path)


# Both loads carry the whole tail, so V_OH + V_OL (below VDD) is about 0.28
# VDD plus twice the off side's leakage drop, and the swing V_OH - V_OL.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_schematic_levels_agree(tmp_path, corner):
    found = run(deck_body(DECK), [VIEWS / "cml_bias_x1.spice", VIEWS / "cml_buf_x1.spice",
                                  VIEWS / "cml_and2_x1.spice"], corner, tmp_path)
    swing = found["cml_buf_x1_vol_drop_mv"] - found["cml_buf_x1_voh_drop_mv"]
    assert found["cml_buf_x1_swing_mv"] == pytest.approx(swing, abs=2.0)
    assert 0 < found["cml_buf_x1_voh_drop_mv"] < found["cml_buf_x1_vol_drop_mv"]
    # the and2's worst swing is taken net by net, so it is at least the
    # difference of the worst levels over both nets
    swing = found["cml_and2_x1_vol_drop_mv"] - found["cml_and2_x1_voh_drop_mv"]
    assert found["cml_and2_x1_swing_mv"] >= swing - 0.01 > 0
    assert 0 < found["cml_and2_x1_voh_drop_mv"] < found["cml_and2_x1_vol_drop_mv"]
