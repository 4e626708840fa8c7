#-------------------------------------------------------------------------------
# test_hand_calculations.py  characterised figures against RC sums
#-------------------------------------------------------------------------------

import json
import math
import re

import pytest

from bench import ROOT, CORNERS, rppd_ohm, run
from ignis_cml.characterise.liberty import read

LOAD_AREA = (0.5, 8.04)
EXTRACTED = ROOT / "build" / "extracted" / "cml_buf_x1.spice"
SLEW_0    = 0
LOADS     = (3, 4)


def report(corner):
    path = ROOT / "build" / "lib" / f"ignis_cml_{corner}.json"
    assert path.is_file(), f"{path} is missing: run make extract characterise"
    return json.loads(path.read_text())["cells"]["cml_buf_x1"]


def rise_table(corner):
    cell = read(ROOT / "views" / "lib" / f"ignis_cml_{corner}.lib").one("cell", "cml_buf_x1")
    timing = cell.one("pin", "Z").one("timing")
    group = timing.find("cell_rise")[0]
    loads = [float(value) * 1e-12 for value in group.attributes["index_2"][0].split(",")]
    return cell, loads, [value * 1e-9 for value in group.table()[SLEW_0]]


def wire_capacitance(net):
    """Extracted capacitance from every piece of a net to other nets."""
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make extract"
    inside = lambda node: node == net or node.startswith(net + "__")
    total = 0.0
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4 and inside(fields[1]) != inside(fields[2]):
            total += float(fields[3])
    assert total > 0, f"no capacitance on {net} in {EXTRACTED}"
    return total


@pytest.fixture(scope="module")
def ohm(tmp_path_factory):
    return {corner: rppd_ohm(tmp_path_factory.mktemp(corner), corner, *LOAD_AREA)
            for corner in ("tt", "ss")}


# The tail splits between the two loads, so the drops of the two levels add
# up to the tail current times one load.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swing_against_tail_times_load(ohm, corner):
    found = report(corner)
    drops = (found["vol_drop_mv"] + found["voh_drop_mv"]) * 1e-3
    assert drops == pytest.approx(found["tail_ua"] * 1e-6 * ohm[corner], rel=0.03)
    assert found["swing_mv"] * 1e-3 < found["tail_ua"] * 1e-6 * ohm[corner]


# A rising output is the load charging the node, so each added load adds
# 0.69 R per farad, and the whole delay at the largest load and the fastest
# input is 0.69 R (load + wiring) plus the devices' own capacitance, which
# the extracted netlist does not list as capacitors (up to 15 %).
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_delay_against_rc(ohm, corner):
    _, loads, delays = rise_table(corner)
    first, last = LOADS
    slope = (delays[last] - delays[first]) / (loads[last] - loads[first])
    assert slope == pytest.approx(0.69 * ohm[corner], rel=0.10)
    rc = 0.69 * ohm[corner] * (loads[last] + wire_capacitance("Z"))
    assert rc < delays[last] < 1.15 * rc


# With the tail at 0.40 VDD over the load, the static power is VDD times
# that current (8 % holds the replica's offset, as in the bias cell).
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_leakage_against_vdd_times_tail(ohm, corner):
    cell, _, _ = rise_table(corner)
    vdd = CORNERS[corner][3]
    watts = float(cell.attributes["cell_leakage_power"]) * 1e-9
    assert watts == pytest.approx(vdd * 0.40 * vdd / ohm[corner], rel=0.08)


# A first-order output sampled a quarter period after its crossing opens
# S (1 - exp(-T / 4 tau)), so the last rate to open 250 mV is
# 1 / (4 tau ln(S / (S - 250 mV))). tau is R times the load (one x1 input and
# 5 fF) and the node's own capacitance from the delay table.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_toggle_rate_against_rc(ohm, corner):
    found = report(corner)
    cell, loads, delays = rise_table(corner)
    own = delays[-1] / (0.69 * ohm[corner]) - loads[-1]
    load = float(cell.one("pin", "A").attributes["capacitance"]) * 1e-12 + 5e-15
    tau = ohm[corner] * (load + own)
    swing = found["swing_mv"] * 1e-3
    rate = 1 / (4 * tau * math.log(swing / (swing - 0.25)))
    assert found["toggle_ghz"]["A"] * 1e9 == pytest.approx(rate, rel=0.15)


#=== cml_and2_x1 ===============================================================
# Each load is two rppd halves of 3.88 um in series. In every input vector
# the whole tail flows through the two loads, so the drops of Z and Z_N add
# up to the supply current times one folded load.

AND2_EXTRACTED = ROOT / "build" / "extracted" / "cml_and2_x1.spice"
BIAS_EXTRACTED = ROOT / "build" / "extracted" / "cml_bias_x1.spice"
HALF_AREA = (0.5, 3.88)

AND2_DECK = """
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1
vhigh  high   0      {vdd-0.04}
vlow   low    0      {vdd-0.35}
""" + "\n".join(
    f"vs{n} s{n} 0 {{vdd}}\n"
    f"x{n} {'high low' if n & 1 else 'low high'} {'high low' if n >> 1 else 'low high'} "
    f"z{n} zn{n} vbn s{n} 0 cml_and2_x1" for n in range(4)) + """
.control
op
""" + "\n".join(
    f"let drops{n} = 2*v(s{n})-v(z{n})-v(zn{n})\nlet supply{n} = -i(vs{n})\n"
    f'echo "drops{n} = $&drops{n}"\necho "supply{n} = $&supply{n}"' for n in range(4)) + """
.endc
"""


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_and2_drops_against_supply_times_load(tmp_path, corner):
    assert AND2_EXTRACTED.is_file(), f"{AND2_EXTRACTED} is missing: run make extract"
    half = rppd_ohm(tmp_path / "half", corner, *HALF_AREA)
    found = run(AND2_DECK, [BIAS_EXTRACTED, AND2_EXTRACTED], corner, tmp_path / "and2")
    for n in range(4):
        assert found[f"drops{n}"] == pytest.approx(found[f"supply{n}"] * 2 * half, rel=0.03), n
    path = ROOT / "build" / "lib" / f"ignis_cml_{corner}.json"
    assert path.is_file(), f"{path} is missing: run make extract characterise"
    characterised = json.loads(path.read_text())["cells"]["cml_and2_x1"]
    least = min(found[f"supply{n}"] for n in range(4)) * 2 * half
    assert 0.8 * least < characterised["swing_mv"] * 1e-3 < least


#=== VSS strap spacing =========================================================
# The rail between two straps as a ladder of 72 segments, each inner node
# sinking its share of the buffers' current: the middle node must stay within
# the specification's 3.5 mV at the stated span and rise past it 5 % further.

GROUND       = 3.5                 # mV
RAIL_WIDTH   = 0.44                # um
SEGMENTS     = 72
SS_SHEET     = 0.135 * (1 + 3400e-6 * (125 - 27))
SS_TAIL_UA   = 88.5


def buffer_width():
    text = (ROOT / "views" / "lef" / "cml_buf_x1.lef").read_text()
    match = re.search(r"SIZE ([0-9.]+) BY", text)
    assert match, "no SIZE in the buffer's LEF"
    return float(match[1])


def ladder_rise(span, rows, folder):
    step = span / SEGMENTS
    ohm = SS_SHEET / RAIL_WIDTH * step
    amps = rows * SS_TAIL_UA * 1e-6 / buffer_width() * step
    lines = ["vleft n0 0 0", f"vright n{SEGMENTS} 0 0"]
    lines += [f"r{k} n{k} n{k + 1} {ohm:.6g}" for k in range(SEGMENTS)]
    lines += [f"i{k} 0 n{k} {amps:.6g}" for k in range(1, SEGMENTS)]
    lines += [".control", "op", f"let rise = v(n{SEGMENTS // 2})*1000",
              'echo "rise = $&rise"', ".endc"]
    return run("\n".join(lines), [], "ss", folder)["rise"]


@pytest.mark.parametrize("span, rows", [(98.0, 1), (69.0, 2)])
def test_strap_spacing_holds_the_ground(tmp_path, span, rows):
    assert buffer_width() == pytest.approx(12.48)
    assert ladder_rise(span, rows, tmp_path / "span") <= GROUND
    assert ladder_rise(span * 1.05, rows, tmp_path / "longer") > GROUND
