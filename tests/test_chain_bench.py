#-------------------------------------------------------------------------------
# test_chain_bench.py  chain post script and a first-stage RC sum
#-------------------------------------------------------------------------------

import math
import re

import pytest

from bench import ROOT, CORNERS, deck_body, rppd_ohm, run
from ignis_cml.characterise import chain

CASES = ROOT / "tests" / "cases" / "chain"
DECK  = ROOT / "benches" / "chain.sp"


def wave(rate, high=1.18, low=0.88, short=None, tau=20e-12, step=1e-12):
    """Stage 5 as first-order edges at the rate; short = (bit index, level it reaches)."""
    bit = 0.5 / rate
    rows = ["time v(a1) v(an1) v(a5) v(an5)"]
    level, time = low, 0.0
    while time <= chain.PERIODS / rate:
        index = int(time / bit)
        target = high if index % 2 else low
        if short and index == short[0]:
            target = short[1]
        level = target + (level - target) * math.exp(-step / tau)
        pair = f"{level:.6g} {high + low - level:.6g}"
        rows.append(f"{time:.6g} {pair} {pair}")
        time += step
    return "\n".join(rows) + "\n"


def write(folder, words, passing, short=None):
    for word in words:
        rate = float(word)
        if rate <= passing:
            text = wave(rate, short=short if rate == 1.28e9 else None)
        else:
            text = wave(rate, high=1.09, low=0.97)
        (folder / f"chain_{word}").write_text(text)


def figures(output):
    return dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))


#=== Post script ===============================================================


@pytest.mark.parametrize("deck", ["rates_up.sp", "rates_down.sp"])
def test_highest_passing_rate_in_either_order(tmp_path, capsys, deck):
    words, _ = chain.rates(CASES / deck)
    write(tmp_path, words, passing=2.0e9)
    assert chain.main(["--deck", str(CASES / deck), "--folder", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["max_ghz"] == "2.00"
    assert float(found["open_1g28_mv"]) > 250
    assert float(found["open1_1g28_mv"]) > 250
    assert float(found["open_2g56_mv"]) < 250


def test_one_short_bit_fails_the_rate(tmp_path, capsys):
    words, _ = chain.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9, short=(9, 1.10))
    text = (tmp_path / "chain_1.28e9").read_text()
    levels = [float(line.split()[1]) for line in text.splitlines()[1:]]
    assert max(levels) - min(levels) > 0.29
    assert chain.main(["--deck", str(CASES / "rates_up.sp"), "--folder", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["open_1g28_mv"]) < 250


def test_missing_waveform_fails(tmp_path, capsys):
    words, _ = chain.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9)
    (tmp_path / "chain_2.0e9").unlink()
    assert chain.main(["--deck", str(CASES / "rates_up.sp"), "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no waveform" in captured.err
    assert "max_ghz" not in captured.out


def test_garbled_waveform_fails(tmp_path, capsys):
    words, _ = chain.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9)
    (tmp_path / "chain_1.0e9").write_text("time v(a1) v(an1) v(a5) v(an5)\n0 1.1 0.9 1.1 0.9\n"
                                          "1e-12 x 0.9 1 1\n2e-12 1 1 1 1\n")
    assert chain.main(["--deck", str(CASES / "rates_up.sp"), "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("deck, message", [("rates_no_floor.sp", "lacks 1.28e\\+09"),
                                           ("rates_garbled.sp", "no number")])
def test_bad_rate_list_fails(tmp_path, capsys, deck, message):
    assert chain.main(["--deck", str(CASES / deck), "--folder", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_output_that_does_not_toggle_opens_nothing(tmp_path):
    text = wave(1.28e9)
    flat = "time v(a1) v(an1) v(a5) v(an5)\n" + "".join(f"{t * 1e-12:.6g} 1.18 0.88 1.18 0.88\n"
                                                          for t in range(0, 8000, 5))
    assert chain.judge(flat, 1.28e9) == (0.0, 0)
    assert chain.judge(text, 1.28e9)[0] > 0.25


def test_output_at_half_the_rate_fails():
    # A divider-like output toggles once a period: half the crossings.
    assert chain.judge(wave(0.64e9), 1.28e9)[0] == 0.0


def test_the_bench_lists_its_floor_and_stretch_rates():
    _, values = chain.rates(DECK)
    assert 1.28e9 in values and 2.56e9 in values
    steps = sorted(values)
    gaps = [b - a for a, b in zip(steps, steps[1:])]
    assert max(gaps) <= 0.25e9 + 1


#=== First stage against tail times load =======================================


# The tail splits between the two loads, so the two level drops of stage 1 add
# up to its tail current times one load.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_first_stage_against_tail_times_load(tmp_path, corner):
    cells = [ROOT / "build" / "extracted" / f"{name}.spice" for name in ("cml_buf_x1", "cml_bias_x1")]
    for path in cells:
        assert path.is_file(), f"{path} is missing: run make extract"
    body = re.sub(r"^foreach rate.*?^end$", "", deck_body(DECK), flags=re.M | re.S)
    assert "foreach" not in body
    found = run(body, cells, corner, tmp_path / "chain")
    ohm = rppd_ohm(tmp_path / "load", corner, 0.5, 8.04)
    drops = (found["stage1_voh_drop_mv"] + found["stage1_vol_drop_mv"]) * 1e-3
    assert drops == pytest.approx(found["stage1_tail_ua"] * 1e-6 * ohm, rel=0.03)
    assert found["stage1_swing_mv"] * 1e-3 < found["stage1_tail_ua"] * 1e-6 * ohm


def test_stage_one_is_read_from_its_own_nets(tmp_path, capsys):
    words, _ = chain.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9)
    path = tmp_path / "chain_1.28e9"
    rows = path.read_text().splitlines()
    flat = [rows[0]] + [" ".join(line.split()[:1] + ["1.18", "0.88"] + line.split()[3:])
                        for line in rows[1:]]
    path.write_text("\n".join(flat) + "\n")
    assert chain.main(["--deck", str(CASES / "rates_up.sp"), "--folder", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["open1_1g28_mv"]) == 0.0
    assert float(found["open_1g28_mv"]) > 250


def test_cut_waveform_fails(tmp_path, capsys):
    words, _ = chain.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9)
    path = tmp_path / "chain_1.28e9"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    assert chain.main(["--deck", str(CASES / "rates_up.sp"), "--folder", str(tmp_path)]) == 1
    assert "waveform spans" in capsys.readouterr().err
