#-------------------------------------------------------------------------------
# test_review.py      review decks against hand calculations
#-------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REVIEW = Path(__file__).resolve().parents[1] / "benches" / "review"
LOAD_OHM = 3000.0


def run(folder=REVIEW, env=None):
    return subprocess.run(["sh", str(folder / "run_review.sh")], capture_output=True,
                          text=True, env=env or dict(os.environ), timeout=600)


@pytest.fixture(scope="module")
def output():
    result = run()
    assert result.returncode == 0, result.stderr
    return result.stdout


def row(text, corner, cell):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [corner, cell]:
            return [float(word) for word in words[2:7]]
    raise AssertionError(f"no row {corner} {cell}")


def test_both_loads_carry_the_tail(output):
    tail, voh, vol, swing, drop = row(output, "tt", "buf")
    assert (voh + vol) == pytest.approx(tail * LOAD_OHM / 1000, rel=0.05)


def test_swing_is_high_minus_low(output):
    for corner in ("tt", "ss"):
        tail, voh, vol, swing, drop = row(output, corner, "buf")
        assert vol > voh
        assert swing == pytest.approx(vol - voh, abs=0.11)
        assert drop == pytest.approx(vol, abs=0.11)


def test_rail_rise_by_hand(output):
    line = next(l for l in output.splitlines() if l.startswith("tt_one_row"))
    sheet, current, rise = (float(v) for v in re.findall(r"[\d.]+", line.split(None, 1)[1])[:3])
    per_um = current * 1e-6 / (22 * 0.48)
    expected = per_um * (sheet / 0.44) * 75.6 ** 2 / 8 * 1000
    assert rise == pytest.approx(expected, rel=0.01)


def test_missing_kit_fails():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    assert run(env=env).returncode != 0


def test_missing_figure_fails(tmp_path):
    copy = tmp_path / "review"
    shutil.copytree(REVIEW, copy)
    deck = copy / "stack_levels.sp"
    deck.write_text("\n".join(l for l in deck.read_text().splitlines()
                              if not l.startswith('echo "buf_vol_mv')) + "\n")
    result = run(copy)
    assert result.returncode != 0
    assert "buf_vol_mv" in result.stderr


def test_chain_needs_extraction(tmp_path):
    env = dict(os.environ, EXTRACTED=str(tmp_path / "absent.spice"))
    result = subprocess.run(["sh", str(REVIEW / "run_chain.sh")], capture_output=True,
                            text=True, env=env, timeout=60)
    assert result.returncode != 0
    assert "signoff extract" in result.stderr
