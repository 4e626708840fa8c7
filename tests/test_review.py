#-------------------------------------------------------------------------------
# test_review.py      review decks against hand calculations
#-------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import bench
from bench import CORNERS, rppd_ohm
import test_first_cell_review as first_cell
from test_first_cell_review import judge_levels, judge_swing, load_area, number

REVIEW = Path(__file__).resolve().parents[1] / "benches" / "review"
STACK_LEVELS = REVIEW / "stack_levels.sp"


def run(folder=REVIEW, env=None, script="run_review.sh"):
    return subprocess.run(["sh", str(folder / script)], capture_output=True,
                          text=True, env=env or dict(os.environ))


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


@pytest.fixture(scope="module")
def load_ohm(tmp_path_factory):
    return {corner: rppd_ohm(tmp_path_factory.mktemp(corner), corner, *load_area(STACK_LEVELS))
            for corner in CORNERS}


#=== Levels against tail times load ============================================

def cells(script=REVIEW / "run_review.sh"):
    found = re.search(r'^widths="([\d ]+)"$', Path(script).read_text(), re.M)
    assert found, f"no and2 widths in {script}"
    return ["buf"] + [f"and2_w{width}" for width in found[1].split()]


def level_failures(text, corner, ohm):
    """Failures of every row of the levels table at a corner."""
    failures = []
    for cell in cells():
        found = [line.split() for line in text.splitlines() if line.split()[:2] == [corner, cell]]
        if len(found) != 1:
            failures.append(f"{len(found)} rows {corner} {cell}")
            continue
        try:
            tail, voh, vol, swing = (number(word) for word in found[0][2:6])
        except ValueError as error:
            failures.append(f"row {corner} {cell}: {error}")
            continue
        judged = judge_levels(tail, voh, vol, ohm) + judge_swing(swing, tail, ohm)
        failures += [f"{corner} {cell}: {failure}" for failure in judged]
    return failures


@pytest.mark.parametrize("corner", CORNERS)
def test_levels_against_tail_times_load(output, load_ohm, corner):
    assert level_failures(output, corner, load_ohm[corner]) == []


#=== Planted faults ============================================================
# Each fault is applied to a copy of the decks, and the load to judge by stays
# the product deck's.

def planted(tmp_path, old, new, count, block):
    return first_cell.planted(tmp_path, STACK_LEVELS.name, old, new, count, block, script=run)


def test_buffer_pair_on_vdd_fails(tmp_path, load_ohm):
    text = planted(tmp_path, "xa     zn     a      tail   0", "xa     vdd    a      tail   0",
                   1, ".subckt buf")
    for corner in CORNERS:
        failures = level_failures(text, corner, load_ohm[corner])
        assert any(failure.startswith(f"{corner} buf: V_OL of")
                   for failure in failures), failures
        assert not any(" and2_w" in failure for failure in failures), failures


def test_and2_short_loads_fail(tmp_path, load_ohm):
    text = planted(tmp_path, "l={rl}", "l=1.2u", 2, ".subckt and2")
    for corner in CORNERS:
        failures = level_failures(text, corner, load_ohm[corner])
        for cell in cells()[1:]:
            assert any(failure.startswith(f"{corner} {cell}: swing of")
                       for failure in failures), failures
        assert not any(" buf:" in failure for failure in failures), failures


#=== Levels table on made-up rows ==============================================

ROW = "ss     buf              88.5    18.9   276.6     257.7     276.6    pass\n"


def test_level_rows_pass():
    text = "".join(ROW.replace("buf   ", cell.ljust(6)) for cell in cells())
    assert level_failures(text, "ss", 3336.0) == []


@pytest.mark.parametrize("text, message", [
    ("", "0 rows ss buf"),
    (ROW + ROW, "2 rows ss buf"),
    (ROW.replace("18.9", "nan"), "row ss buf"),
    (ROW.replace("276.6  ", "27.6.6 "), "row ss buf"),
])
def test_level_rows_missing_or_garbled_fail(text, message):
    failures = level_failures(text, "ss", 3336.0)
    assert any(failure.startswith(message) for failure in failures), failures


#=== Rail rise and failures ====================================================

# A second simulation: the rail as a ladder of 72 segments between two straps,
# each inner node sinking its share of the cells' current. The middle node's
# rise of a lumped ladder is exactly j r S^2 / 8.
RAIL_SEGMENTS = 72


def ladder_rise(sheet, current_ua, folder, corner="tt"):
    step = 75.6 / RAIL_SEGMENTS
    ohm = sheet / 0.44 * step
    amps = current_ua * 1e-6 / (22 * 0.48) * step
    lines = ["vleft n0 0 0", f"vright n{RAIL_SEGMENTS} 0 0"]
    lines += [f"r{k} n{k} n{k + 1} {ohm:.6g}" for k in range(RAIL_SEGMENTS)]
    lines += [f"i{k} 0 n{k} {amps:.6g}" for k in range(1, RAIL_SEGMENTS)]
    lines += [".control", "op", f"let rise = v(n{RAIL_SEGMENTS // 2})*1000",
              'echo "rise = $&rise"', ".endc"]
    return bench.run("\n".join(lines), [], corner, folder)["rise"]


@pytest.mark.parametrize("label", ["tt_one_row", "ss_one_row", "tt_two_rows", "ss_two_rows"])
def test_rail_rise_against_a_ladder(output, tmp_path, label):
    line = next(l for l in output.splitlines() if l.startswith(label))
    sheet, current, rise = (float(v) for v in re.findall(r"[\d.]+", line.split(None, 1)[1])[:3])
    assert rise == pytest.approx(ladder_rise(sheet, current, tmp_path), rel=0.01)


def test_ladder_is_not_a_single_segment(tmp_path):
    # a rail fed from one end only would rise four times as far
    rise = ladder_rise(0.1, 112.0, tmp_path)
    one_end = 112e-6 / (22 * 0.48) * (0.1 / 0.44) * 75.6 ** 2 / 2 * 1000
    assert rise == pytest.approx(one_end / 4, rel=1e-3)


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
                            text=True, env=env)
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


@pytest.mark.parametrize("garbled", ["nan", "-nan", "inf", "1.2.3", "-", "e5", "2.9e"])
def test_chain_garbled_figure_fails(tmp_path, garbled):
    result = run_chain(tmp_path, dict(CHAIN, stage5_swing_mv=garbled))
    assert result.returncode != 0
    assert "figure stage5_swing_mv is no number" in result.stderr


def test_chain_exponent_figure_passes(tmp_path):
    result = run_chain(tmp_path, dict(CHAIN, stage5_swing_mv="2.938e+02"))
    assert result.returncode == 0, result.stderr
    assert re.search(r"^stage5_swing_mv\s+293\.8$", result.stdout, re.M), result.stdout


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
    assert miss == pytest.approx(300.0 - 480.0)
    assert gain == pytest.approx(9.0)
    assert mirror == pytest.approx(330.0 - 480.0)
    assert bias_row(result.stdout, "ff")[2] == pytest.approx(300.0 - 528.0)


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


# The bias review runs the levels bench's body, so it must include a view of
# every cell that the body instantiates.
def test_bias_review_includes_every_cell_of_the_body():
    body = (bench.ROOT / "benches" / "levels.sp").read_text().splitlines()
    cells = {line.split()[-1] for line in body if line[:1].lower() == "x"}
    script = (bench.ROOT / "benches" / "review" / "run_bias_review.sh").read_text()
    included = next(line for line in script.splitlines() if line.strip().startswith('cat "$views'))
    assert cells == {"cml_bias_x1", "cml_buf_x1", "cml_and2_x1"}
    assert all(f"$views/{cell}.spice" in included or cell == "cml_bias_x1" for cell in cells)
