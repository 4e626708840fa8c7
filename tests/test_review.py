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


def run(folder=REVIEW, env=None, script="run_review.sh"):
    return subprocess.run(["sh", str(folder / script)], capture_output=True,
                          text=True, env=env or dict(os.environ), timeout=600)


def fake_ngspice(folder, figures, extra=""):
    """Environment whose ngspice prints the given figures for every deck."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    (folder / "figures.txt").write_text(
        "".join(f"{name} = {value}\n" for name, value in figures.items()) + extra)
    fake = bin_folder / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{folder / 'figures.txt'}'\n")
    fake.chmod(0o755)
    return dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}")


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


#=== Least passing and2 width ==================================================

def stack_figures(passing):
    figures = {"vbn_mv": 914.0}
    for cell in ("buf", "and2_w16", "and2_w24", "and2_w32", "and2_w48"):
        good = cell == "buf" or int(cell[6:]) in passing
        figures[f"{cell}_tail_ua"] = 90.0
        figures[f"{cell}_voh_mv"] = 20.0
        figures[f"{cell}_vol_mv"] = 280.0 if good else 260.0
    for rise in (0, 5, 10, 20, 38):
        figures[f"tail_ua_dv{rise}"] = 90.0 - rise / 10
        figures[f"voh_mv_dv{rise}"] = 20.0
        figures[f"vol_mv_dv{rise}"] = 280.0 - rise
    return figures


def least_width(output):
    line = next(l for l in output.splitlines() if l.startswith("least and2 width"))
    return line.split(": ")[1]


@pytest.mark.parametrize("passing, expected", [({32, 48}, "32 um"), ({24, 48}, "24 um"),
                                               (set(), "none")])
@pytest.mark.parametrize("order", ["16 24 32 48", "48 32 24 16"])
def test_least_width_in_either_order(tmp_path, passing, expected, order):
    copy = tmp_path / "review"
    shutil.copytree(REVIEW, copy)
    script = copy / "run_review.sh"
    text = script.read_text()
    assert 'widths="16 24 32 48"' in text
    script.write_text(text.replace('widths="16 24 32 48"', f'widths="{order}"'))
    result = run(copy, fake_ngspice(tmp_path, stack_figures(passing)))
    assert result.returncode == 0, result.stderr
    assert least_width(result.stdout) == expected


#=== Chain script ==============================================================

CHAIN = {"vbn_mv": 914.0, "tail_vds_mv": 384.6, "stage1_voh_mv": 18.9,
         "stage1_vol_mv": 276.6, "stage1_swing_mv": 250.0, "stage5_swing_mv": 293.8,
         "toggle_stage1_mv": 250.0, "toggle_stage5_mv": 247.2}


def run_chain(tmp_path, figures, extra=""):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* stand-in netlist\n")
    env = fake_ngspice(tmp_path, figures, extra)
    env["EXTRACTED"] = str(extracted)
    return run(env=env, script="run_chain.sh")


def test_chain_prints_its_figures(tmp_path):
    result = run_chain(tmp_path, CHAIN)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^stage5_swing_mv\s+293\.8$", result.stdout, re.M), result.stdout


@pytest.mark.parametrize("missing", ["stage5_swing_mv", "toggle_stage5_mv", "vbn_mv"])
def test_chain_missing_figure_fails(tmp_path, missing):
    figures = {name: value for name, value in CHAIN.items() if name != missing}
    result = run_chain(tmp_path, figures)
    assert result.returncode != 0
    assert f"figure {missing} missing" in result.stderr


def test_chain_garbled_figure_fails(tmp_path):
    result = run_chain(tmp_path, dict(CHAIN, stage5_swing_mv="nan"))
    assert result.returncode != 0
    assert "figure stage5_swing_mv is no number" in result.stderr


def test_chain_repeated_figure_fails(tmp_path):
    result = run_chain(tmp_path, CHAIN, extra="stage5_swing_mv = 250.0\n")
    assert result.returncode != 0
    assert "figure stage5_swing_mv printed 2 times" in result.stderr


# The stage 1 toggle swing must lie within 10 % of its DC swing of 250 mV.
@pytest.mark.parametrize("toggle, passes", [(225.0, True), (224.9, False), (275.0, True),
                                            (275.1, False), (125.0, False)])
def test_chain_toggle_against_dc(tmp_path, toggle, passes):
    result = run_chain(tmp_path, dict(CHAIN, toggle_stage1_mv=toggle))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "stage 1 toggles" in result.stderr


#=== Bias cell review script ===================================================

def fake_by_deck(folder, swings, figures):
    """An ngspice that prints figures, with a replica swing chosen by deck name."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    common = "".join(f"echo '{name} = {value}'\n" for name, value in figures.items())
    cases = "".join(f"  {variant}_*) echo 'replica_swing_mv = {swing}' ;;\n"
                    for variant, swing in swings.items())
    fake = bin_folder / "ngspice"
    fake.write_text(f"#!/bin/sh\n{common}case \"$2\" in\n{cases}esac\n")
    fake.chmod(0o755)
    return dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}")


BIAS = {"tail_ua": 100.0, "cml_buf_x1_swing_mv": 280.0}


def bias_row(output, corner):
    line = next(l for l in output.splitlines() if l.split()[:1] == [corner])
    return [float(word) for word in line.split()[1:]]


# A set point that moves 0.9 mV for 1 mV at the input has a loop gain of 9.
def test_bias_review_loop_gain(tmp_path):
    env = fake_by_deck(tmp_path, {"nominal": 300.0, "offset": 300.9, "mirror": 330.0}, BIAS)
    result = run(env=env, script="run_bias_review.sh")
    assert result.returncode == 0, result.stderr
    vdd, swing, miss, tail, buffer, gain, mirror = bias_row(result.stdout, "tt")
    assert (vdd, swing, tail, buffer) == (1.2, 300.0, 100.0, 280.0)
    assert miss == pytest.approx(300.0 - 336.0)
    assert gain == pytest.approx(9.0)
    assert mirror == pytest.approx(330.0 - 336.0)
    assert bias_row(result.stdout, "ff")[2] == pytest.approx(300.0 - 369.6)


@pytest.mark.parametrize("moved", [300.0, 299.5, 301.0])
def test_bias_review_offset_without_effect_fails(tmp_path, moved):
    env = fake_by_deck(tmp_path, {"nominal": 300.0, "offset": moved, "mirror": 330.0}, BIAS)
    result = run(env=env, script="run_bias_review.sh")
    assert result.returncode != 0
    assert "the offset moved the set point" in result.stderr


def test_bias_review_missing_figure_fails(tmp_path):
    env = fake_by_deck(tmp_path, {"nominal": 300.0, "offset": 300.9, "mirror": 330.0},
                       {"tail_ua": 100.0})
    result = run(env=env, script="run_bias_review.sh")
    assert result.returncode != 0
    assert "figure cml_buf_x1_swing_mv missing" in result.stderr
