#-------------------------------------------------------------------------------
# test_first_cell_review.py  and2 split and tail drive against hand sums
#-------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REVIEW = Path(__file__).resolve().parents[1] / "benches" / "review"
LOAD_OHM = 3000.0


def run(folder=REVIEW, env=None):
    return subprocess.run(["sh", str(folder / "run_first_cell.sh")], capture_output=True,
                          text=True, env=env or dict(os.environ), timeout=300)


@pytest.fixture(scope="module")
def result():
    return run()


@pytest.fixture(scope="module")
def output(result):
    assert result.returncode == 0, result.stderr
    return result.stdout


def rows(text, corner, cell):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [corner, cell]:
            found.append([float(word) for word in words[2:]])
    assert found, f"no rows {corner} {cell}"
    return found


def test_script_passes(result):
    assert result.returncode == 0, result.stderr
    assert len(rows(result.stdout, "tt", "and2")) == 3
    assert len(rows(result.stdout, "ss", "and2")) == 3
    assert len(rows(result.stdout, "tt", "buf")) == 2
    assert len(rows(result.stdout, "ss", "buf")) == 2


#=== Hand calculations =========================================================
# Both loads together carry the whole tail current in every case.

def test_buffer_loads_carry_the_tail(output):
    for tail_um, vbn, headroom, tail, voh, vol, high, low, drop in rows(output, "tt", "buf"):
        assert (voh + vol) == pytest.approx(tail * LOAD_OHM / 1000, rel=0.05)


def test_and2_loads_carry_the_tail(output):
    for upper, lower, tail, voh, vol, swing in rows(output, "tt", "and2"):
        assert (voh + vol) == pytest.approx(tail * LOAD_OHM / 1000, rel=0.05)


def test_and2_swing_is_high_minus_low(output):
    for corner in ("tt", "ss"):
        for upper, lower, tail, voh, vol, swing in rows(output, corner, "and2"):
            assert vol > voh
            assert swing == pytest.approx(vol - voh, abs=0.11)


def test_buffer_drop_and_headroom(output):
    for corner, vdd in (("tt", 1200.0), ("ss", 1080.0)):
        for tail_um, vbn, headroom, tail, voh, vol, high, low, drop in rows(output, corner, "buf"):
            assert vbn + headroom == pytest.approx(vdd, abs=0.11)
            assert drop == pytest.approx((high - low) / high * 100, abs=0.2)


#=== Failures ==================================================================

@pytest.mark.parametrize("deck, name", [("and2_split.sp", "a32_b16_swing_mv"),
                                        ("tail_drive.sp", "tail42_drop_pct")])
def test_missing_figure_fails(tmp_path, deck, name):
    copy = tmp_path / "review"
    shutil.copytree(REVIEW, copy)
    path = copy / deck
    text = path.read_text()
    assert f'echo "{name} = ' in text
    path.write_text("\n".join(l for l in text.splitlines()
                              if not l.startswith(f'echo "{name} = ')) + "\n")
    result = run(copy)
    assert result.returncode != 0
    assert name in result.stderr


def test_missing_kit_fails():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    result = run(env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
