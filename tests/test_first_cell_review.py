#-------------------------------------------------------------------------------
# test_first_cell_review.py  and2 split and tail drive against hand sums
#-------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bench import CORNERS, rppd_ohm

REVIEW = Path(__file__).resolve().parents[1] / "benches" / "review"
AND2_SPLIT = REVIEW / "and2_split.sp"
TAIL_DRIVE = REVIEW / "tail_drive.sp"

DROPS_TOLERANCE  = 0.03
ON_SHARE         = 0.8
TARGET_TOLERANCE = 0.05


def run(folder=REVIEW, env=None):
    return subprocess.run(["sh", str(folder / "run_first_cell.sh")], capture_output=True,
                          text=True, env=env or dict(os.environ))


@pytest.fixture(scope="module")
def result():
    return run()


@pytest.fixture(scope="module")
def output(result):
    assert result.returncode == 0, result.stderr
    return result.stdout


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(f"{word} is not finite")
    return value


def rows(text, corner, cell):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [corner, cell]:
            try:
                found.append([number(word) for word in words[2:]])
            except ValueError as error:
                raise AssertionError(f"row {corner} {cell}: {error}") from None
    assert found, f"no rows {corner} {cell}"
    return found


#=== Deck geometry =============================================================

def load_area(deck):
    """Width and length in um of the rppd load of a review deck."""
    text = Path(deck).read_text()
    length = re.search(r"^\.param .*\brl=([\d.]+)u\b", text, re.M)
    widths = set(re.findall(r"\brppd\s+w=([\d.]+)u\s+l=\{rl\}", text))
    assert length and len(widths) == 1, f"no single rppd load in {deck}"
    return float(widths.pop()), float(length[1])


def loop_ratio(deck):
    """The share of VDD that the deck's replica loop drops across one load."""
    found = re.search(r"^\.param k=([\d.]+)\s", Path(deck).read_text(), re.M)
    assert found, f"no loop ratio k in {deck}"
    return float(found[1])


@pytest.fixture(scope="module")
def load_ohm(tmp_path_factory):
    """One load's resistance at a corner, for the geometry of a product deck."""
    known = {}

    def ohm(deck, corner):
        key = (load_area(deck), corner)
        if key not in known:
            known[key] = rppd_ohm(tmp_path_factory.mktemp(corner), corner, *key[0])
        return known[key]
    return ohm


#=== Judges ====================================================================
# The tail flows through the two loads only, so the drops of V_OH and V_OL
# add up to the tail current times one load. The on side must carry at least
# ON_SHARE of it, which leaves the swing at least (2 ON_SHARE - 1) of it.

def judge_levels(tail_ua, voh_mv, vol_mv, load_ohm):
    """Failures of a gate's levels against its tail current times one load."""
    full = tail_ua * load_ohm / 1000
    failures = []
    if not abs(voh_mv + vol_mv - full) <= DROPS_TOLERANCE * full:
        failures.append(f"V_OH + V_OL of {voh_mv + vol_mv:.1f} mV against "
                        f"tail x load of {full:.1f} mV")
    if not vol_mv >= ON_SHARE * full:
        failures.append(f"V_OL of {vol_mv:.1f} mV below {ON_SHARE:.0%} of {full:.1f} mV")
    if not voh_mv >= 0:
        failures.append(f"V_OH of {voh_mv:.1f} mV above VDD")
    return failures


def judge_swing(swing_mv, tail_ua, load_ohm):
    """Failures of a printed swing against its least share of tail times load."""
    least = (2 * ON_SHARE - 1) * tail_ua * load_ohm / 1000
    if swing_mv >= least:
        return []
    return [f"swing of {swing_mv:.1f} mV below {least:.1f} mV"]


def judge_tail(name, tail_ua, target_ua):
    if abs(tail_ua - target_ua) <= TARGET_TOLERANCE * target_ua:
        return []
    return [f"{name} of {tail_ua:.1f} uA against the loop's {target_ua:.1f} uA"]


# A wider tail needs less gate drive for the same current and keeps more
# drain voltage, so it loses less current when the common level falls.
def judge_drive(drive_rows, target_ua):
    """Failures of the tail drive rows of one corner, one row per tail width."""
    widths = [row[0] for row in drive_rows]
    if len(drive_rows) != 2 or widths[0] == widths[1]:
        return [f"tail widths {widths}, not two unequal ones"]
    narrow, wide = sorted(drive_rows, key=lambda row: row[0])
    failures = []
    for tail_um, vbn, headroom, tail, voh, vol, high, low, drop in (narrow, wide):
        failures += judge_tail(f"{tail_um} um tail at A = 1", tail, target_ua)
        failures += judge_tail(f"{tail_um} um tail at VDD - 40 mV", high, target_ua)
        if not 0 < low < high:
            failures.append(f"{tail_um} um tail: {low:.1f} uA at VDD - 250 mV "
                            f"against {high:.1f} uA at VDD - 40 mV")
        if not drop > 0:
            failures.append(f"{tail_um} um tail: drop of {drop:.1f} %")
    if not wide[1] < narrow[1]:
        failures.append(f"VBN of {wide[1]:.1f} mV for {wide[0]} um, "
                        f"{narrow[1]:.1f} mV for {narrow[0]} um")
    if not wide[8] < narrow[8]:
        failures.append(f"drop of {wide[8]:.1f} % for {wide[0]} um, "
                        f"{narrow[8]:.1f} % for {narrow[0]} um")
    return failures


def target_ua(deck, corner, ohm):
    return loop_ratio(deck) * CORNERS[corner][3] / ohm * 1e6


def buffer_failures(text, corner, ohm):
    failures = []
    for tail_um, vbn, headroom, tail, voh, vol, high, low, drop in rows(text, corner, "buf"):
        failures += judge_levels(tail, voh, vol, ohm)
    return failures


def and2_failures(text, corner, ohm):
    failures = []
    for upper, lower, tail, voh, vol, swing in rows(text, corner, "and2"):
        failures += judge_levels(tail, voh, vol, ohm)
        failures += judge_swing(swing, tail, ohm)
    return failures


#=== Real circuit ==============================================================

def test_script_passes(result):
    assert result.returncode == 0, result.stderr
    assert len(rows(result.stdout, "tt", "and2")) == 3
    assert len(rows(result.stdout, "ss", "and2")) == 3
    assert len(rows(result.stdout, "tt", "buf")) == 2
    assert len(rows(result.stdout, "ss", "buf")) == 2


@pytest.mark.parametrize("corner", CORNERS)
def test_buffer_loads_carry_the_tail(output, load_ohm, corner):
    assert buffer_failures(output, corner, load_ohm(TAIL_DRIVE, corner)) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_and2_loads_carry_the_tail(output, load_ohm, corner):
    assert and2_failures(output, corner, load_ohm(AND2_SPLIT, corner)) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_buffer_tail_drive(output, load_ohm, corner):
    target = target_ua(TAIL_DRIVE, corner, load_ohm(TAIL_DRIVE, corner))
    assert judge_drive(rows(output, corner, "buf"), target) == []


#=== Planted faults ============================================================
# Each fault is applied to a copy of the decks, and the loads and the loop
# target to judge by stay those of the product decks.

def planted(tmp_path, deck, old, new, count, block=None, script=run):
    """Output of a review script run on a copy whose deck has old replaced by new."""
    copy = tmp_path / "review"
    shutil.copytree(REVIEW, copy)
    path = copy / deck
    text = path.read_text()
    start, end = 0, len(text)
    if block:
        start = text.index(block)
        end = text.index(".ends", start)
    part = text[start:end]
    assert part.count(old) == count, f"{old!r} in {deck}"
    path.write_text(text[:start] + part.replace(old, new) + text[end:])
    result = script(copy)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_buffer_pair_on_vdd_fails(tmp_path, load_ohm):
    text = planted(tmp_path, "tail_drive.sp", "xa     zn     a      tail   0",
                   "xa     vdd    a      tail   0", 1)
    for corner in CORNERS:
        failures = buffer_failures(text, corner, load_ohm(TAIL_DRIVE, corner))
        assert any("V_OL of" in failure for failure in failures), (corner, failures)
        assert any("V_OH + V_OL" in failure for failure in failures), (corner, failures)


def test_and2_short_loads_fail(tmp_path, load_ohm):
    text = planted(tmp_path, "and2_split.sp", "l={rl}", "l=1.2u", 2, block=".subckt and2")
    for corner in CORNERS:
        failures = and2_failures(text, corner, load_ohm(AND2_SPLIT, corner))
        assert any("swing of" in failure for failure in failures), (corner, failures)
        assert any("V_OH + V_OL" in failure for failure in failures), (corner, failures)


def test_replica_off_target_fails(tmp_path, load_ohm):
    replica = "xrr14  vdd    rep14  0      rppd         w=0.5u  l="
    text = planted(tmp_path, "tail_drive.sp", replica + "{rl}", replica + "4.5u", 1)
    for corner in CORNERS:
        target = target_ua(TAIL_DRIVE, corner, load_ohm(TAIL_DRIVE, corner))
        failures = judge_drive(rows(text, corner, "buf"), target)
        assert any("1.4 um tail at A = 1" in failure for failure in failures), (corner, failures)


#=== Judges on made-up figures =================================================
# One load of 3000 ohm and a tail of 100 uA give 300 mV.

@pytest.mark.parametrize("voh, vol, passes", [
    (20.0, 280.0, True),
    (20.0, 288.9, True), (20.0, 289.1, False),
    (11.1, 280.0, True), (10.9, 280.0, False),
    (59.9, 240.1, True), (60.1, 239.9, False),
    (0.0, 300.0, True), (-0.1, 300.1, False),
    (math.nan, 280.0, False), (20.0, math.nan, False),
])
def test_judge_levels_limits(voh, vol, passes):
    assert (judge_levels(100.0, voh, vol, 3000.0) == []) == passes


@pytest.mark.parametrize("swing, passes", [(180.1, True), (179.9, False), (math.nan, False)])
def test_judge_swing_limits(swing, passes):
    assert (judge_swing(swing, 100.0, 3000.0) == []) == passes


NARROW = [1.4, 900.0, 300.0, 100.0, 20.0, 280.0, 102.0, 85.0, 16.7]
WIDE   = [4.2, 600.0, 600.0, 100.0, 20.0, 280.0, 101.0, 93.0, 7.9]


def changed(row, index, value):
    return row[:index] + [value] + row[index + 1:]


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
@pytest.mark.parametrize("narrow, wide, passes", [
    (NARROW, WIDE, True),
    (changed(NARROW, 3, 104.9), WIDE, True), (changed(NARROW, 3, 105.1), WIDE, False),
    (NARROW, changed(WIDE, 3, 95.1), True), (NARROW, changed(WIDE, 3, 94.9), False),
    (changed(NARROW, 6, 104.9), WIDE, True), (changed(NARROW, 6, 105.1), WIDE, False),
    (NARROW, changed(WIDE, 7, 101.0), False),
    (changed(NARROW, 8, 0.0), WIDE, False),
    (changed(NARROW, 8, 7.9), changed(WIDE, 8, 16.7), False),
    (changed(NARROW, 1, 600.0), changed(WIDE, 1, 900.0), False),
    (changed(NARROW, 3, math.nan), WIDE, False),
    (NARROW, changed(WIDE, 8, math.nan), False),
    (NARROW, changed(WIDE, 0, 1.4), False),
])
def test_judge_drive_limits(order, narrow, wide, passes):
    drive_rows = [narrow, wide] if order == "narrow first" else [wide, narrow]
    assert (judge_drive(drive_rows, 100.0) == []) == passes


def test_judge_drive_needs_two_rows():
    assert judge_drive([NARROW], 100.0) != []


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "1.2.3", "-"])
def test_garbled_row_fails(word):
    with pytest.raises(AssertionError, match="row tt and2"):
        rows(f"tt and2 16.8 16.8 112.0 {word} 305.0 274.1\n", "tt", "and2")


def test_load_area_of_the_decks():
    assert load_area(AND2_SPLIT) == (0.5, 5.63)
    assert load_area(TAIL_DRIVE) == (0.5, 5.63)


def test_deck_without_load_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(AND2_SPLIT.read_text().replace("l={rl}", "l=5.63u"))
    with pytest.raises(AssertionError, match="no single rppd load"):
        load_area(deck)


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
