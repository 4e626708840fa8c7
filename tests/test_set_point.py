#-------------------------------------------------------------------------------
# test_set_point.py   sizing and judging code of the set-point study
#-------------------------------------------------------------------------------

import math
import sys

import pytest

from bench import ROOT
from ignis_cml import check, compact, stick, template
from ignis_cml.characterise import CharacteriseError, chain
from ignis_cml.characterise.waveform import Waves

sys.path.insert(0, str(ROOT / "benches" / "study"))

import set_point  # noqa: E402
from set_point import Case, StudyError  # noqa: E402

BUFFER = (ROOT / "cells" / "cml_buf_x1" / "cml_buf_x1.stick").read_text()
BIAS   = (ROOT / "cells" / "cml_bias_x1" / "cml_bias_x1.stick").read_text()
DRAWN  = Case(0.40, 4, "2.8/0.5")

#=== Sizes =====================================================================


def test_load_keeps_the_tail_unit():
    assert set_point.load_length(0.40) == pytest.approx(8.04)
    for s in (0.37, 0.43):
        length = set_point.load_length(s)
        current = s / set_point.resistance(length)
        assert current == pytest.approx(0.40 / set_point.resistance(8.04), rel=2e-3)
    assert set_point.load_length(0.37) < 8.04 * 0.37 / 0.40 + 0.01


@pytest.mark.parametrize("s", [0.0, 1.0, -0.4])
def test_load_refuses_a_set_point_out_of_range(s):
    with pytest.raises(StudyError):
        set_point.load_length(s)


@pytest.mark.parametrize("s", set_point.SET_POINTS)
def test_divider_sets_the_ratio_with_heads(s):
    upper, far, piece = set_point.divider_lengths(s)
    assert set_point.divider_ratio(upper, upper, far) == pytest.approx(s, abs=3e-4)
    assert far + 2 * piece == pytest.approx(set_point.REFERENCE, abs=1e-9)
    assert round(far * 100) % 2 == 0


def test_divider_of_the_drawn_cell():
    assert set_point.divider_lengths(0.40) == (10.0, 4.86, 8.02)


@pytest.mark.parametrize("s", [0.5, 0.49, 0.0])
def test_divider_refuses_what_rtop_equal_to_rbot_a_cannot_set(s):
    with pytest.raises(StudyError):
        set_point.divider_lengths(s)


def test_low_level_scales_with_the_set_point():
    assert set_point.levels(0.40) == pytest.approx((0.350, 0.040))
    assert set_point.low_drop(0.43) == pytest.approx(0.37625)

#=== Stick sources =============================================================


def test_drawn_case_gives_the_committed_sources_back():
    assert set_point.buffer_stick(BUFFER, DRAWN) == BUFFER.replace(
        "cell cml_buf_x1", f"cell {DRAWN.buffer}")
    assert set_point.bias_stick(BIAS, DRAWN) == BIAS.replace(
        "cell cml_bias_x1", f"cell {DRAWN.bias}")


@pytest.mark.parametrize("fingers", [3, 4, 5, 6])
def test_pair_has_its_fingers_and_tail_in_the_middle(fingers):
    items = set_point.pair_items(fingers)
    gates = [line.split()[1] for line in items if line.split()[0] == "gate"]
    assert gates.count("A_N") == fingers and gates.count("A") == fingers
    assert items[len(items) // 2].split()[1] == "TAIL"
    assert len(items) == 4 * fingers + 1


@pytest.mark.parametrize("fingers", [3, 4, 6])
def test_replica_pair_has_its_fingers_and_one_pad_on_vdd(fingers):
    items = set_point.replica_items(fingers)
    assert sum(line.split()[0] == "gate" for line in items) == fingers
    assert sum("pad=VDD" in line for line in items) == 1


def test_odd_tail_is_refused():
    with pytest.raises(StudyError):
        set_point.tail_items(3, 0.5, "TAIL", 3)


@pytest.mark.parametrize("case", [Case(0.43, 3, "5.6/1.0"), Case(0.37, 6, "2.8/1.0")])
def test_variants_compact_and_pass_the_own_check(case):
    rows = template.default()
    for text, name in ((set_point.buffer_stick(BUFFER, case), case.buffer),
                       (set_point.bias_stick(BIAS, case), case.bias)):
        drawn = compact.compact(stick.parse(text, name), rows)
        assert check.check(drawn, rows.rules) == []


def test_missing_strip_or_resistor_fails():
    with pytest.raises(StudyError):
        set_point.replace_strip(BUFFER, 41, [])
    with pytest.raises(StudyError):
        set_point.set_resistor(BUFFER, "RREP", "8.04")
    with pytest.raises(StudyError):
        set_point.buffer_stick(BUFFER.replace("cell cml_buf_x1", "cell other"), DRAWN)


def test_columns_past_the_replica_move_together():
    text = "strip col=72 w=0.70\nstrip col=90 w=0.70\nresistor R cols=61:85 l=1\n"
    moved = set_point.shift_columns(text, 80, 4)
    assert "strip col=72 " in moved and "strip col=94 " in moved and "cols=61:89" in moved

#=== Extracted netlists ========================================================

NETLIST = """* test
.subckt cell_x A A_N Z Z_N VBN VDD VSS
X0 tail__a_1t0 A__label2xt0 Z_N VSS sg13_lv_nmos w=0.7u l=0.13u
X1 Z_N A tail VSS sg13_lv_nmos w=0.7u l=0.13u
X2 tail VBN__label6xt3 VSS VSS sg13_lv_nmos w=0.7u l=0.5u
X3 VSS VBN tail VSS sg13_lv_nmos w=0.7u l=0.5u
X4 Z A_N tail VSS sg13_lv_nmos w=0.7u l=0.13u
X5 Z VDD VSS rppd l=8.04u w=0.5u
.ends
"""


def test_fingers_found_by_gate_and_counted():
    found = set_point.devices(NETLIST, "cell_x")
    assert set_point.fingers_of(found, "a", None, 2) == ["x0", "x1"]
    assert set_point.fingers_of(found, "vbn", "tail", 2) == ["x2", "x3"]
    with pytest.raises(StudyError):
        set_point.fingers_of(found, "a", None, 3, "A")


def test_netlist_without_the_cell_fails():
    with pytest.raises(StudyError):
        set_point.devices(NETLIST, "cell_y")

#=== Judging ===================================================================


@pytest.mark.parametrize("openings, expected", [
    ({1.0: 0.250, 1.25: 0.2499}, 1.0),
    ({1.25: 0.2499, 1.0: 0.250}, 1.0),
    ({1.0: 0.30, 1.25: 0.26}, 1.25),
    ({1.25: 0.26, 1.0: 0.30}, 1.25),
    ({1.0: 0.2499, 1.25: 0.0}, None)])
def test_highest_rate_at_the_floor(openings, expected):
    assert set_point.highest_rate(openings) == expected


@pytest.mark.parametrize("shares, expected", [
    ({3: 0.8499, 4: 0.85}, 4),
    ({4: 0.85, 3: 0.8499}, 4),
    ({3: 0.86, 4: 0.93}, 3),
    ({4: 0.93, 3: 0.86}, 3),
    ({3: 0.80, 4: 0.8499}, None)])
def test_fewest_fingers_that_steer(shares, expected):
    assert set_point.fewest_fingers(shares) == expected


@pytest.mark.parametrize("pairs", [[(0.30, 0.20), (0.25, 0.30)], [(0.25, 0.30), (0.30, 0.20)]])
def test_headroom_is_the_least_finger(pairs):
    assert set_point.headroom(pairs) == pytest.approx(-0.05)


def test_headroom_of_no_finger_fails():
    with pytest.raises(StudyError):
        set_point.headroom([])


@pytest.mark.parametrize("values", [[1.0], [], [2.0, 2.0, 2.0], [1.0, math.nan, 2.0],
                                    [1.0, math.inf]])
def test_spread_refuses_too_few_equal_or_bad_samples(values):
    with pytest.raises(StudyError):
        set_point.spread(values)


@pytest.mark.parametrize("first, second", [("high_z", "high_zn"), ("high_zn", "high_z")])
def test_mismatch_takes_the_worse_net_of_each_sample(first, second):
    samples = [{first: 0.010, second: 0.030, "tail": 99e-6, "replica": 100e-6},
               {first: 0.020, second: 0.010, "tail": 101e-6, "replica": 100e-6}]
    found = set_point.mismatch_figures(samples)
    highs = [30.0, 20.0]
    sigma = math.sqrt(sum((value - 25.0) ** 2 for value in highs) / 1)
    assert found["voh_3s_mv"] == pytest.approx(25.0 + 3 * sigma)
    assert found["tail_offset_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["tail_3s_pct"] == pytest.approx(3 * math.sqrt(2), rel=1e-6)


def test_seeds_are_distinct_and_split_the_samples():
    listed = [seed for case in range(18) for corner in range(3)
              for seed in set_point.seeds(case, corner, 200, 20)]
    assert len(listed) == len(set(listed)) == 18 * 3 * 10
    with pytest.raises(StudyError):
        set_point.seeds(0, 0, 200, 30)

#=== Levels of a static run ====================================================


def figures(**changes):
    found = {"supply": 1.08, "supply_one": 88e-6, "supply_zero": 88e-6,
             "one_z": 1.07, "one_zn": 0.68, "zero_z": 0.67, "zero_zn": 1.065,
             "replica": 0.432, "tail0_vds": 0.20, "tail0_vdss": 0.25,
             "pair0_vds": 0.30, "pair0_vdss": 0.15}
    found.update(changes)
    return found


def test_static_levels_take_the_worse_net():
    found = set_point.static_figures(DRAWN, set_point.CORNERS["ss"], figures(), 1, 1)
    assert found["voh_drop_mv"] == pytest.approx(15.0)
    assert found["vol_drop_mv"] == pytest.approx(400.0)
    assert found["swing_mv"] == pytest.approx(385.0)
    assert found["steer"] == pytest.approx(0.385 / 0.432)
    assert found["tail_headroom_mv"] == pytest.approx(-50.0)
    assert found["pair_headroom_mv"] == pytest.approx(150.0)


@pytest.mark.parametrize("changes", [{"supply": 1.2}, {"supply_zero": 0.0}])
def test_static_run_at_the_wrong_supply_or_without_current_fails(changes):
    with pytest.raises(StudyError):
        set_point.static_figures(DRAWN, set_point.CORNERS["ss"], figures(**changes), 1, 1)


def test_static_run_missing_a_finger_fails():
    with pytest.raises(KeyError):
        set_point.static_figures(DRAWN, set_point.CORNERS["ss"], figures(), 2, 1)

#=== Chain waveforms ===========================================================


def chain_wave(rate, swing, charge=2e-15, step=2e-12, tau=15e-12):
    """Stages 1 and 5 as first-order edges, the source taking charge at each input edge."""
    high, period = 1.16, 1 / rate
    rows = ["time v(a0) i(va) v(a1) v(an1) v(a5) v(an5)"]
    level, time = high - swing, 0.0
    while time <= chain.PERIODS * period + step / 2:
        phase = time % period
        target = high - swing if phase < period / 2 else high
        level = target + (level - target) * math.exp(-step / tau)
        edge = phase if phase < period / 2 else phase - period / 2
        current = charge / 20e-12 if edge < 20e-12 else 0.0
        pair = f"{level:.6g} {2 * high - swing - level:.6g}"
        rows.append(f"{time:.6g} {high:.6g} {current:.6g} {pair} {pair}")
        time += step
    return "\n".join(rows) + "\n"


def test_chain_figures_from_the_waves(monkeypatch):
    monkeypatch.setattr(set_point, "RATES", [0.75, 1.28, 2.56])
    outputs = {"chain_0.75e9": chain_wave(0.75e9, 0.45), "chain_1.28e9": chain_wave(1.28e9, 0.40),
               "chain_2.56e9": chain_wave(2.56e9, 0.20)}
    found = set_point.chain_figures(DRAWN, outputs)
    assert found["rate5_ghz"] == 1.28 and found["rate1_ghz"] == 1.28
    assert found["open5_2g56_mv"] < 250 < found["open5_1g28_mv"]
    assert found["cap_ff"] == pytest.approx(2.0 / 0.31, rel=0.05)


def test_garbled_chain_wave_fails(monkeypatch):
    monkeypatch.setattr(set_point, "RATES", [0.75, 1.28, 2.56])
    outputs = {"chain_0.75e9": "time v(a0)\n0 1\n1e-12 x\n2e-12 1\n",
               "chain_1.28e9": chain_wave(1.28e9, 0.40), "chain_2.56e9": chain_wave(2.56e9, 0.40)}
    with pytest.raises(CharacteriseError):
        set_point.chain_figures(DRAWN, outputs)


def test_input_charge_needs_its_column_and_a_swing():
    waves = Waves(chain_wave(1e9, 0.40))
    with pytest.raises(CharacteriseError):
        set_point.input_capacitance(waves, 1e9, 0.31, source="i(vb)")
    with pytest.raises(StudyError):
        set_point.input_capacitance(waves, 1e9, 0.0)
