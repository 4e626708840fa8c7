#-------------------------------------------------------------------------------
# test_datasheet.py   figures of the datasheet generator
#-------------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from ignis_cml import datasheet
from ignis_cml.characterise import CharacteriseError, library, liberty
from ignis_cml.characterise.cells import LOADS, SLEWS

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
TT    = ROOT / "views" / "lib" / "ignis_cml_tt.lib"
KIT   = ROOT / "tests" / "fixtures" / "datasheet" / "kit_tt.lib"

BUF = library.Cell("cml_buf_x1", ["A", "A_N", "Z", "Z_N", "VBN", "VDD", "VSS"], {"A": "A_N"},
                   {"Z": "Z_N"}, {"Z": "A", "Z_N": "!A"},
                   [("A", "Z", "positive_unate"), ("A", "Z_N", "negative_unate")], "",
                   {pin: ["vdd - 0.25", "vdd - 0.04"] for pin in ("A", "A_N", "Z", "Z_N")}, 39.9168)
CORNER = library.Corner("tt", "tt", 1.2, 25)
KEYS = [("A", "Z", "rise"), ("A", "Z", "fall"), ("A", "Z_N", "rise"), ("A", "Z_N", "fall")]

UNIT_NETLIST = """* x1 tail
.SUBCKT cml_buf_x1
+ A A_N Z Z_N VBN VDD VSS
xMT
+ TAIL VBN VSS VSS
+ sg13_lv_nmos
+ w='1.4u' l='0.5u' ng='2' m='1'
xMA
+ Z_N A TAIL VSS
+ sg13_lv_nmos
+ w='5.6u' l='0.13u' ng='8' m='1'
.ENDS
"""


def written(path, order=KEYS):
    """A Liberty file whose delay (i, j) of the arcs in order is 100, 200, 300
    and 400 ps plus 10 i + j ps."""
    grid = lambda base: [[(base + 10 * i + j) * 1e-12 for j in range(len(LOADS))]
                         for i in range(len(SLEWS))]
    tables = {"delay": {}, "slew": {}, "capacitance": {}}
    for number, key in enumerate(order):
        tables["delay"][key] = grid(100 * (number + 1))
        tables["slew"][key] = [[(20 + i + j) * 1e-12 for j in range(len(LOADS))]
                               for i in range(len(SLEWS))]
    for pin in ("A", "A_N"):
        for kind in ("rise", "fall"):
            tables["capacitance"][(pin, kind)] = 11e-15
    static = {"vbn": 0.82, "states": [{"state": {"A": 0}, "current": 113e-6, "levels": {}},
                                      {"state": {"A": 1}, "current": 112e-6, "levels": {}}]}
    results = {"cml_buf_x1": {"tables": tables, "static": static, "bias_capacitance": 9e-15,
                              "max_load_pf": {"A": 0.0105}}}
    liberty.write(path, CORNER, [BUF], results, "cases")
    return path


def edited(tmp_path, source, old, new, count=1):
    """A copy of a file with old replaced count times, or everywhere at -1."""
    text = Path(source).read_text()
    assert text.count(old) >= max(count, 1), f"too few {old} to edit"
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new, count))
    return path


def replaced(tmp_path, source, pattern, values):
    """A copy of a file with the first matches of a pattern set to values in turn."""
    text = Path(source).read_text()
    matches = list(re.finditer(pattern, text))[:len(values)]
    assert len(matches) == len(values), f"too few {pattern} to edit"
    for match, value in reversed(list(zip(matches, values))):
        text = text[:match.start(1)] + value + text[match.end(1):]
    path = tmp_path / Path(source).name
    path.write_text(text)
    return path


#=== Delay at the common load ==================================================


def test_common_load_is_the_middle_table_point():
    assert (datasheet.COMMON_SLEW, datasheet.COMMON_LOAD) == (0.06, 0.012)
    assert datasheet.CONSTRAINT_SLEW == 0.06


@pytest.mark.parametrize("order", [KEYS, KEYS[::-1]])
def test_common_delay_by_hand(tmp_path, order):
    cell = liberty.read(written(tmp_path / "t.lib", order)).one("cell", "cml_buf_x1")
    # Hand calculation: 60 ps is row 2 and 12 fF column 2, and the slowest
    # arc starts at 400 ps, so 422 ps. The slowest is a fall in one order and
    # a rise in the other.
    assert datasheet.common_delay(cell, "A") == pytest.approx(0.422, abs=1e-9)


def test_common_delay_is_the_committed_table_entry():
    text = TT.read_text()
    start = text.index("cell (cml_buf_x1)")
    body = text[start:text.index("cell (", start + 1)]
    slews = [float(value) for value in re.search(r'index_1 \("([^"]+)"\)', body)[1].split(",")]
    loads = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', body)[1].split(",")]
    row, column = slews.index(0.06), loads.index(0.012)
    entries = []
    for match in re.finditer(r"cell_(?:rise|fall) \(\w+\) \{.*?values \((.*?)\);", body, re.S):
        rows = re.findall(r'"([^"]+)"', match[1])
        entries.append(float(rows[row].split(",")[column]))
    assert len(entries) == 4
    cell = liberty.read(TT).one("cell", "cml_buf_x1")
    assert datasheet.common_delay(cell, "A") == max(entries)


def test_kit_common_delay_by_hand():
    cell = liberty.read(KIT).one("cell", "sg13g2_buf_1")
    # Hand calculation from the case's linear tables at 0.06 ns and 0.012 pF:
    # rise 0.02 + 0.5 * 0.06 + 4 * 0.012 = 0.098 ns, fall 0.03 + 0.03 +
    # 3 * 0.012 = 0.096 ns.
    assert datasheet.common_delay(cell, "A") == pytest.approx(0.098, abs=1e-9)


@pytest.mark.parametrize("edge, fails", [("0.012", False), ("0.0119", True)])
def test_common_load_past_the_table_fails(tmp_path, edge, fails):
    path = edited(tmp_path, KIT, 'index_2 ("0.001, 0.1")', f'index_2 ("0.001, {edge}")', -1)
    cell = liberty.read(path).one("cell", "sg13g2_buf_1")
    if fails:
        with pytest.raises(CharacteriseError, match="outside the table"):
            datasheet.common_delay(cell, "A")
    else:
        datasheet.common_delay(cell, "A")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time unit"),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)", "capacitive load unit"),
    ("capacitive_load_unit (1,pf);", "", "capacitive load unit"),
])
def test_library_in_other_units_fails(tmp_path, old, new, message):
    path = edited(tmp_path, KIT, old, new)
    with pytest.raises(CharacteriseError, match=message):
        datasheet.check_units(liberty.read(path))


#=== Leakage ===================================================================


def test_kit_leakage_in_nw():
    top = liberty.read(KIT)
    watts = datasheet.leakage(top, top.one("cell", "sg13g2_buf_1"))
    assert watts * 1e9 == pytest.approx(0.110317)


def test_unknown_leakage_unit_fails(tmp_path):
    path = edited(tmp_path, KIT, '"1pW"', '"1fW"')
    top = liberty.read(path)
    with pytest.raises(CharacteriseError, match="leakage power unit 1fW"):
        datasheet.leakage(top, top.one("cell", "sg13g2_buf_1"))


#=== Levels ====================================================================


def config(tmp_path, levels):
    path = tmp_path / "cml.toml"
    path.write_text(f'[[cell]]\nname = "cml_buf_x1"\nlevels = {levels}\n')
    return path


def test_levels_from_the_configuration():
    found = datasheet.levels(ROOT / "signoff" / "cml.toml", "cml_and2_x1")
    assert sorted(found) == ["A", "A_N", "B", "B_N", "Z", "Z_N"]
    assert found["B_N"] == pytest.approx((0.35, 0.04))


@pytest.mark.parametrize("levels, message", [
    ('{A = ["vdd + 0.25", "vdd - 0.04"]}', "not 'vdd - number'"),
    ('{A = [0.95, "vdd - 0.04"]}', "not 'vdd - number'"),
    ('{A = ["vdd - 0.25"]}', "not a low and a high level"),
    ('{A = ["vdd - 0.04", "vdd - 0.25"]}', "not below its high level"),
    ("{}", "gives no levels"),
])
def test_garbled_levels_fail(tmp_path, levels, message):
    with pytest.raises(CharacteriseError, match=message):
        datasheet.levels(config(tmp_path, levels), "cml_buf_x1")


def test_cell_missing_from_the_configuration_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="0 \\[\\[cell\\]\\] entries"):
        datasheet.levels(config(tmp_path, "{}"), "cml_and2_x1")


@pytest.mark.parametrize("vil, fails", [("0.8505", False), ("0.8495", False),
                                        ("0.8506", True), ("0.8494", True)])
def test_levels_must_match_the_liberty(tmp_path, vil, fails):
    path = edited(tmp_path, TT, "vil : 0.850;", f"vil : {vil};")
    top = liberty.read(path)
    declared = {"input": datasheet.liberty_levels(top, 1.2, "input_voltage"),
                "output": datasheet.liberty_levels(top, 1.2, "output_voltage")}
    cell = top.one("cell", "cml_buf_x1")
    depths = {pin: (0.35, 0.04) for pin in ("A", "A_N", "Z", "Z_N")}
    found = datasheet.pins(cell, "cml_buf_x1", depths)
    if fails:
        with pytest.raises(CharacteriseError, match="A is at VDD - 350.0 mV"):
            datasheet.check_levels("cml_buf_x1", found, declared)
    else:
        datasheet.check_levels("cml_buf_x1", found, declared)


def test_liberty_without_vih_fails(tmp_path):
    path = edited(tmp_path, TT, "vih : 1.160;", "")
    with pytest.raises(CharacteriseError, match="has no 'vih'"):
        datasheet.liberty_levels(liberty.read(path), 1.2, "input_voltage")


#=== Pins ======================================================================


def test_pins_of_the_and2():
    cell = liberty.read(TT).one("cell", "cml_and2_x1")
    depths = datasheet.levels(ROOT / "signoff" / "cml.toml", "cml_and2_x1")
    found = {pin["pin"]: pin for pin in datasheet.pins(cell, "cml_and2_x1", depths)}
    assert found["B_N"]["role"] == "complement of B"
    assert found["A"]["role"] == "true input"
    assert found["Z_N"]["role"] == "!(A&B)"
    assert found["Z"]["direction"] == "output"
    assert found["VBN"]["levels"] is None


def test_pin_without_levels_fails():
    cell = liberty.read(TT).one("cell", "cml_buf_x1")
    with pytest.raises(CharacteriseError, match="pin A_N has no levels"):
        datasheet.pins(cell, "cml_buf_x1", {"A": (0.25, 0.04), "Z": (0.25, 0.04),
                                            "Z_N": (0.25, 0.04)})


def test_output_without_function_fails(tmp_path):
    path = edited(tmp_path, TT, 'function : "!A";', "")
    cell = liberty.read(path).one("cell", "cml_buf_x1")
    with pytest.raises(CharacteriseError, match="Z_N of cml_buf_x1 has no function"):
        datasheet.pins(cell, "cml_buf_x1", {pin: (0.25, 0.04) for pin in ("A", "A_N", "Z", "Z_N")})


#=== Load limit and its rate ===================================================


def test_rates_from_the_comments():
    noted = datasheet.rates(TT)
    assert noted[("cml_buf_x1", "Z")] == 1.28
    assert noted[("cml_and2_x1", "Z_N")] == 1.28


@pytest.mark.parametrize("first, second", [("0.020000", "0.030000"), ("0.030000", "0.020000")])
def test_load_limit_is_the_least_output(tmp_path, first, second):
    # the first two in the file are Z and Z_N of cml_buf_x1
    path = replaced(tmp_path, TT, r"max_capacitance : ([0-9.]+);", [first, second])
    cell = liberty.read(path).one("cell", "cml_buf_x1")
    limit, rate = datasheet.load_limit(cell, "cml_buf_x1", datasheet.rates(path))
    assert (limit, rate) == (0.02, 1.28)


def test_liberty_without_max_capacitance_fails(tmp_path):
    path = replaced(tmp_path, TT, r"(max_capacitance : [0-9.]+;)", [""])
    cell = liberty.read(path).one("cell", "cml_buf_x1")
    with pytest.raises(CharacteriseError, match="Z of cml_buf_x1 has no max_capacitance"):
        datasheet.load_limit(cell, "cml_buf_x1", datasheet.rates(path))


# The first two rate comments in the file are those of Z and Z_N of cml_buf_x1.
def test_max_capacitance_without_a_rate_fails(tmp_path):
    path = edited(tmp_path, TT, "/* 250 mV opening at 1.28 GHz, weakest legal drive */", "")
    cell = liberty.read(path).one("cell", "cml_buf_x1")
    with pytest.raises(CharacteriseError, match="cml_buf_x1 Z names no rate"):
        datasheet.load_limit(cell, "cml_buf_x1", datasheet.rates(path))


@pytest.mark.parametrize("rate, fails", [("1.280001", False), ("1.280002", True), ("0.64", True)])
def test_rate_other_than_the_characterisers_fails(tmp_path, rate, fails):
    path = edited(tmp_path, TT, "opening at 1.28 GHz", f"opening at {rate} GHz", 2)
    cell = liberty.read(path).one("cell", "cml_buf_x1")
    if fails:
        with pytest.raises(CharacteriseError, match="the characteriser at 1.28 GHz"):
            datasheet.load_limit(cell, "cml_buf_x1", datasheet.rates(path))
    else:
        datasheet.load_limit(cell, "cml_buf_x1", datasheet.rates(path))


def test_outputs_at_two_rates_fail(tmp_path):
    path = edited(tmp_path, TT, "opening at 1.28 GHz", "opening at 0.32 GHz")
    cell = liberty.read(path).one("cell", "cml_buf_x1")
    with pytest.raises(CharacteriseError, match="name 2 rates"):
        datasheet.load_limit(cell, "cml_buf_x1", datasheet.rates(path))


@pytest.mark.parametrize("limit, count", [(0.010701, 1), (0.0107009, 0), (0.032103, 3)])
def test_x1_inputs_within_the_limit(limit, count):
    assert datasheet.x1_inputs(limit, 0.010701) == count


@pytest.mark.parametrize("first, second", [("0.010000", "0.012000"), ("0.012000", "0.010000")])
def test_unit_load_is_the_greater_pin(tmp_path, first, second):
    # the first two in the file are A and A_N of cml_buf_x1
    path = replaced(tmp_path, TT, r"\n\s*capacitance : ([0-9.]+);", [first, second])
    assert datasheet.unit_load(liberty.read(path).one("cell", "cml_buf_x1")) == 0.012


@pytest.mark.parametrize("values", [["0.240000", "0.480000"], ["0.480000", "0.240000"]])
def test_slew_limit_is_the_least_input(tmp_path, values):
    path = replaced(tmp_path, TT, r"max_transition : ([0-9.]+);", values)
    assert datasheet.slew_limit(liberty.read(path).one("cell", "cml_buf_x1"), "cml_buf_x1") == 0.24


def test_input_without_max_transition_fails(tmp_path):
    path = replaced(tmp_path, TT, r"(max_transition : [0-9.]+;)", [""])
    with pytest.raises(CharacteriseError, match="input A of cml_buf_x1 has no max_transition"):
        datasheet.slew_limit(liberty.read(path).one("cell", "cml_buf_x1"), "cml_buf_x1")


#=== Restrictions ==============================================================


@pytest.mark.parametrize("order", [1, -1])
def test_least_toggle_rate_either_order(order):
    rates = [("A", 1.5), ("B", 0.76)][::order]
    sections = {"tt": {"measured": {"x": {"toggle_ghz": {"A": 1.5, "B": 1.31}}}},
                "ss": {"measured": {"x": {"toggle_ghz": dict(rates)}}}}
    assert datasheet.least_toggle(sections, "x") == (0.76, "B", "ss")


# No cell is taken below the clock rate since the second cut, so a stand-in
# gate with its evidence is restricted here.
def test_gate_below_the_clock_rate_is_restricted(monkeypatch):
    monkeypatch.setattr(datasheet, "HALF_RATE",
                        {"cml_gate_x1": "At {clock:g} GHz it opens 197.5 mV at ss."})
    found = " ".join(datasheet.restriction("cml_gate_x1", 0.64, (0.76, "B", "ss")))
    assert "gate for half-rate data" in found
    assert "kept off every net that carries the 1.28 GHz clock" in found
    assert "At 1.28 GHz it opens 197.5 mV" in found
    assert "0.76 GHz, from B at ss" in found


def test_gate_below_the_clock_rate_without_evidence_fails():
    with pytest.raises(CharacteriseError, match="cml_and2_x1 is taken at 0.64 GHz and no "
                                                "restriction is written"):
        datasheet.restriction("cml_and2_x1", 0.64, (0.76, "B", "ss"))


@pytest.mark.parametrize("rate, restricted", [(1.28, False), (1.279999, False), (1.279998, True)])
def test_restriction_at_the_clock_rate(rate, restricted):
    if restricted:
        with pytest.raises(CharacteriseError, match="no restriction is written"):
            datasheet.restriction("cml_buf_x1", rate, (2.07, "A", "tt"))
    else:
        assert datasheet.restriction("cml_buf_x1", rate, (2.07, "A", "tt")) is None


#=== Tail units and units served ===============================================


def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    unit = tmp_path / "unit.spice"
    unit.write_text(UNIT_NETLIST)
    return path, unit


def test_committed_cells_have_one_unit():
    for name in ("cml_buf_x1", "cml_and2_x1", "cml_dlat_x1"):
        assert datasheet.tail_units(ROOT / "views" / "spice" / f"{name}.spice", name,
                                    ROOT / "views" / "spice" / "cml_buf_x1.spice") == 1


@pytest.mark.parametrize("tail, units", [
    ("w='1.4u' l='0.5u' m='2'", 2),
    ("w='2.8u' l='0.5u' ng='4' m='1'", 2),
    ("w='1.4014u' l='0.5u' m='1'", 1),
    ("w='1.4015u' l='0.5u' m='1'", None),
    ("w='0.7u' l='0.5u' m='1'", None),
    ("w='1.4u' l='0.4u' m='1'", None),
    ("w='1.4x' l='0.5u' m='1'", None),
])
def test_tail_units(tmp_path, tail, units):
    cell, unit = netlist(tmp_path, UNIT_NETLIST.replace("w='1.4u' l='0.5u' ng='2' m='1'", tail)
                         .replace("cml_buf_x1", "cml_x"))
    if units is None:
        with pytest.raises(CharacteriseError):
            datasheet.tail_units(cell, "cml_x", unit)
    else:
        assert datasheet.tail_units(cell, "cml_x", unit) == units


def test_cell_without_a_tail_fails(tmp_path):
    cell, unit = netlist(tmp_path, UNIT_NETLIST.replace("TAIL VBN VSS", "TAIL VDD VSS")
                         .replace("cml_buf_x1", "cml_x"))
    with pytest.raises(CharacteriseError, match="no NMOS gated by VBN"):
        datasheet.tail_units(cell, "cml_x", unit)


def test_missing_subcircuit_fails(tmp_path):
    cell, unit = netlist(tmp_path, UNIT_NETLIST)
    with pytest.raises(CharacteriseError, match="no subcircuit cml_x"):
        datasheet.tail_units(cell, "cml_x", unit)


def test_committed_bias_bench_serves_forty():
    assert datasheet.served(ROOT / "benches" / "bias.sp") == 40


@pytest.mark.parametrize("text, found", [
    ("xa a b z zn vbn vdd 0 cml_buf_x1 m=40\nxb a b z zn vbn vdd 0 cml_buf_x1 m=20\n", 40),
    ("xa a b z zn vbn vdd 0 cml_buf_x1 m=20\nxb a b z zn vbn vdd 0 cml_buf_x1 m=40\n", 40),
    ("xa a b z zn vbn vdd 0 cml_buf_x1\n", 1),
    ("* xa a b z zn vbn vdd 0 cml_buf_x1 m=40\nxb vbn vdd 0 cml_bias_x1\n", None),
    ("xa a b z zn vbn vdd 0 cml_buf_x1 m=forty\n", None),
    ("xa a b z zn vbn vdd 0 cml_buf_x1 m=0\n", None),
    ("xa a b z zn vbn vdd 0 cml_buf_x1 m=4 m=40\n", None),
])
def test_units_served_from_the_bench(tmp_path, text, found):
    path = tmp_path / "bias.sp"
    path.write_text(text)
    if found is None:
        with pytest.raises(CharacteriseError):
            datasheet.served(path)
    else:
        assert datasheet.served(path) == found


#=== Bias current and share ====================================================


@pytest.mark.parametrize("bias, message", [
    ({}, "no supply current"),
    ({"supply_ua": None}, "no supply current"),
    ({"supply_ua": "many"}, "no supply current"),
    ({"supply_ua": 0.0}, "supply current of 0"),
    ({"supply_ua": -1.0}, "supply current of -1e-06"),
])
def test_report_without_a_bias_current_fails(bias, message):
    with pytest.raises(CharacteriseError, match=message):
        datasheet.bias_current({"cml_bias_x1": bias}, "report")


def test_report_without_the_bias_cell_fails():
    with pytest.raises(CharacteriseError, match="no supply current of cml_bias_x1"):
        datasheet.bias_current({"cml_buf_x1": {}}, "report")


@pytest.mark.parametrize("text, message", [
    ('{"corner": "ss", "cells": {}}', "of corner ss, not tt"),
    ('{"corner": "tt"}', "has no cells"),
    ('["tt"]', "is not a report"),
    ('{"corner": "tt", "cells": {', "cannot read"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        datasheet.report_cells(path, "tt")


def test_bias_share_rule():
    assert datasheet.bias_share(332.232e-6, 40, 1) == pytest.approx(8.3058e-6, rel=1e-9)
    assert datasheet.bias_share(332.232e-6, 40, 2) == pytest.approx(16.6116e-6, rel=1e-9)
    with pytest.raises(CharacteriseError):
        datasheet.bias_share(332.232e-6, 0, 1)


#=== Latch =====================================================================

ONE_POINT = r'_constraint \(cml_constraint_1x1\) \{\s*index_1 \("[^"]+"\);\s*index_2 \("[^"]+"\);' \
            r'\s*values \( \\\s*"([^"]+)"'


def kit_latch(path=KIT):
    top = liberty.read(path)
    return top, top.one("cell", "sg13g2_dlhq_1")


def our_latch(path=TT):
    top = liberty.read(path)
    return top, top.one("cell", "cml_dlat_x1")


def test_kit_latch_arcs_are_taken_from_its_output():
    _, cell = kit_latch()
    assert [arc.attributes["timing_type"] for arc in datasheet.arcs(cell, "GATE")] == ["rising_edge"]
    assert [arc.attributes["timing_type"] for arc in datasheet.arcs(cell, "D")] == ["combinational"]
    # Hand calculation: every slew of the case is 30 ps and the GATE fall is
    # 0.13 + 0.5 s + 3 C ns, so at the 2.28336 fF of GATE it is
    # 0.13 + 0.015 + 0.00685008 ns.
    assert datasheet.fan_out_of_one(cell, "GATE")["delay"] == pytest.approx(0.15185008, abs=1e-9)


def test_kit_setup_by_hand():
    top, cell = kit_latch()
    # Hand calculation from the kit's table: 60 ps lies 0.0414 / 0.49776 =
    # 0.08317 of the way from 18.6 to 516.36 ps on both axes, so the rising
    # setup is 0.91683² · 102.698 + 0.91683 · 0.08317 · (87.6004 + 214.394)
    # + 0.08317² · 190.985 ps.
    found = datasheet.constraint(top, cell, "D", "GATE", "setup", "rise") * 1e3
    assert found == pytest.approx(110.675, abs=1e-3)


@pytest.mark.parametrize("constrained, related, expected", [(0.0186, 0.51636, 0.0876004),
                                                            (0.51636, 0.0186, 0.214394)])
def test_constraint_rows_are_the_constrained_slew(constrained, related, expected):
    top, cell = kit_latch()
    found = datasheet.constraint(top, cell, "D", "GATE", "setup", "rise", constrained, related)
    assert found == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("first, fails", [("0.06", False), ("0.0601", True)])
def test_kit_constraint_past_its_table_fails(tmp_path, first, fails):
    top, cell = kit_latch(edited(tmp_path, KIT, '("0.0186, 0.51636', f'("{first}, 0.51636', -1))
    if fails:
        with pytest.raises(CharacteriseError, match="outside the table"):
            datasheet.constraint(top, cell, "D", "GATE", "hold", "fall")
    else:
        assert datasheet.constraint(top, cell, "D", "GATE", "hold", "fall") == pytest.approx(-0.0366779)


def test_our_constraints_are_the_one_point(tmp_path):
    path = replaced(tmp_path, TT, ONE_POINT, ["0.011000", "0.012000", "-0.013000", "-0.014000"])
    top, cell = our_latch(path)
    found = datasheet.constraints(top, cell, datasheet.latch_of(cell))
    assert found == pytest.approx({("setup", "rise"): 11.0, ("setup", "fall"): 12.0,
                                   ("hold", "rise"): -13.0, ("hold", "fall"): -14.0})


@pytest.mark.parametrize("point", ["0.060001", "0.059999"])
def test_our_constraint_off_its_point_fails(tmp_path, point):
    top, cell = our_latch(edited(tmp_path, TT, 'index_1 ("0.060000");', f'index_1 ("{point}");', -1))
    with pytest.raises(CharacteriseError, match="outside the table"):
        datasheet.constraint(top, cell, "D", "G", "setup", "rise")


@pytest.mark.parametrize("source, old, new, message", [
    (TT, "timing_type : setup_falling;", "timing_type : setup_rising;", "0 setup_falling groups"),
    (TT, "lu_table_template (cml_constraint_1x1)", "lu_table_template (other)",
     "no template of its own"),
    (KIT, "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
     "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
     "indexed by related_pin_transition and constrained_pin_transition"),
    (KIT, '("0.0186, 0.51636, 1.263, 2.5074")', '("0.0186, 0.51636, 0.51636, 2.5074")',
     "does not rise"),
])
def test_garbled_constraint_fails(tmp_path, source, old, new, message):
    path = edited(tmp_path, source, old, new, -1)
    top, cell = kit_latch(path) if source == KIT else our_latch(path)
    pins = ("D", "GATE") if source == KIT else ("D", "G")
    with pytest.raises(CharacteriseError, match=message):
        datasheet.constraint(top, cell, *pins, "setup", "rise")


def test_one_point_table_of_two_values_fails(tmp_path):
    top, cell = our_latch(replaced(tmp_path, TT, ONE_POINT, ["0.05, 0.06"]))
    with pytest.raises(CharacteriseError, match="does not match its 1 by 1 index"):
        datasheet.constraint(top, cell, "D", "G", "setup", "rise")


@pytest.mark.parametrize("given, message", [
    ({"setup/rise": 11.0005}, None),
    ({"setup/rise": 11.0006}, "setup/rise of 11.000 ps and report 11.001 ps"),
    ({"setup/rise": None}, "no setup/rise"),
    ({"setup/rise": "fast"}, "no setup/rise"),
    ({"setup/rise": float("nan")}, "report nan ps"),
    (None, "no setup and hold"),
])
def test_liberty_constraints_must_be_the_reports(given, message):
    found = {("setup", "rise"): 11.0, ("hold", "fall"): -14.0}
    report = None if given is None else {"hold/fall": -14.0, **given}
    measured = {"x": {} if report is None else {"constraint_ps": report}}
    if message:
        with pytest.raises(CharacteriseError, match=message):
            datasheet.check_constraints("x", found, measured, "report")
    else:
        datasheet.check_constraints("x", found, measured, "report")


def test_latch_groups():
    assert datasheet.latch_of(liberty.read(TT).one("cell", "cml_buf_x1")) is None
    assert datasheet.latch_of(kit_latch()[1]) == {"state": "IQ", "state_n": "IQN",
                                                  "enable": "GATE", "data": "D"}


@pytest.mark.parametrize("old, new, message", [('enable : "G";', "", "has no enable"),
                                               ("latch (IQ, IQN)", "latch (IQ)", "two states")])
def test_garbled_latch_group_fails(tmp_path, old, new, message):
    with pytest.raises(CharacteriseError, match=message):
        datasheet.latch_of(our_latch(edited(tmp_path, TT, old, new))[1])


@pytest.mark.parametrize("ours, theirs, message", [
    ({"enable": "G", "data": "D"}, {"enable": "G", "data": "D"}, "enable of kit is G, not GATE"),
    ({"enable": "G", "data": "D"}, None, "cml is a latch and kit is not"),
    (None, {"enable": "GATE", "data": "D"}, "kit is a latch and cml is not"),
])
def test_latch_against_another_kit_cell_fails(ours, theirs, message):
    with pytest.raises(CharacteriseError, match=message):
        datasheet.check_latches("cml", "kit", ours, theirs, {"G": "GATE"})


def test_pins_of_the_latch():
    cell = liberty.read(TT).one("cell", "cml_dlat_x1")
    depths = datasheet.levels(ROOT / "signoff" / "cml.toml", "cml_dlat_x1")
    found = {pin["pin"]: pin["role"] for pin in datasheet.pins(cell, "cml_dlat_x1", depths)}
    assert found["G"] == "enable, transparent while high"
    assert found["G_N"] == "complement of G"
    assert (found["Q"], found["Q_N"]) == ("D, held while G is low", "!D, held while G is low")


#=== Toggle rates and divider ==================================================


@pytest.mark.parametrize("rates, message", [
    ({"D": 2.02}, None),
    ({"D": 2.02, "G": 3.0}, "gives the enable G of x a toggle rate"),
    ({}, "no toggle rate of x D"),
    ({"D": "fast"}, "no toggle rate of x D"),
    ({"D": 0.0}, "toggle rate of 0 GHz"),
])
def test_toggle_rates_of_a_latch(rates, message):
    measured = {"x": {"toggle_ghz": rates}}
    if message:
        with pytest.raises(CharacteriseError, match=message):
            datasheet.toggles(measured, "x", ("D", "G"), "G", "report")
    else:
        assert datasheet.toggles(measured, "x", ("D", "G"), "G", "report") == {"D": 2.02, "G": None}


@pytest.mark.parametrize("toggle, clock, fastest", [(2.02, 2.75, 2.75), (3.1, 2.75, 3.1)])
def test_fastest_rate_either_order(toggle, clock, fastest):
    row = {"cell": "x", "chain_ghz": None, "divider": {"max_ghz": clock},
           "inputs": {"D": {"toggle_ghz": toggle}, "G": {"toggle_ghz": None}}}
    assert datasheet.fastest(row) == fastest


def test_divider_figures_from_the_sim_line():
    assert datasheet.divider_figures(CASES / "divider_tt.txt", "tt") == \
        {"max_ghz": 2.75, "open_1g28_mv": 410.06, "open_2g56_mv": 283.43}
    assert (datasheet.kit_divider("tt"), datasheet.kit_divider("ss")) == (2.5, 1.5)
    with pytest.raises(CharacteriseError, match="no divider clock of sg13g2_dfrbp_1"):
        datasheet.kit_divider("ff")


@pytest.mark.parametrize("text, message", [
    ("divider tt: open_1g28_mv=410, open_2g56_mv=250, max_ghz=2.75\n", None),
    ("divider tt: open_1g28_mv=410, open_2g56_mv=200, max_ghz=2.5\n", None),
    ("divider tt: open_1g28_mv=410, open_2g56_mv=249.99, max_ghz=2.75\n", "249.99 mV at 2.56 GHz"),
    ("divider tt: open_1g28_mv=249.99, open_2g56_mv=300, max_ghz=1.28\n", "249.99 mV at 1.28 GHz"),
    ("divider tt: open_1g28_mv=410, open_2g56_mv=283, max_ghz=2.7.5\n", "'max_ghz=2.7.5'"),
    ("divider tt: open_1g28_mv=410, open_2g56_mv=283 max_ghz=2.75\n", "is not read"),
    ("divider tt: open_1g28_mv=410, open_2g56_mv=200\n", "gives no max_ghz"),
    ("divider tt: open_1g28_mv=410, max_ghz=2.5\n", "gives no open_2g56_mv"),
    ("divider ss: open_1g28_mv=410, open_2g56_mv=283, max_ghz=2.75\n", "0 divider lines"),
    ("", "0 divider lines"),
])
def test_divider_line(tmp_path, text, message):
    path = tmp_path / "divider.txt"
    path.write_text(text)
    if message:
        with pytest.raises(CharacteriseError, match=message):
            datasheet.divider_figures(path, "tt")
    else:
        datasheet.divider_figures(path, "tt")


#=== Whole datasheet ===========================================================


def case_report(folder):
    """The case report with the latch's setup and hold of the committed Liberty,
    which the datasheet holds the two to."""
    data = json.loads((CASES / "report_tt.json").read_text())
    values = [float(value) * 1e3 for value in re.findall(ONE_POINT, TT.read_text())]
    assert len(values) == 4
    keys = ["setup/rise", "setup/fall", "hold/rise", "hold/fall"]
    data["cells"]["cml_dlat_x1"]["constraint_ps"] = dict(zip(keys, values))
    path = folder / "report_tt.json"
    path.write_text(json.dumps(data))
    return path


def paths(folder, **changes):
    found = {"lib": TT, "kit_lib": KIT,
             "chain": CASES / "chain_tt.txt", "divider": CASES / "divider_tt.txt",
             "config": ROOT / "signoff" / "cml.toml",
             "bench": ROOT / "benches" / "bias.sp",
             "netlist": str(ROOT / "views" / "spice" / "{cell}.spice")}
    found.update(changes)
    if "report" not in found:
        found["report"] = case_report(folder)
    return found


def test_bias_share_by_hand(tmp_path):
    data = datasheet.figures(paths(tmp_path), "tt")
    # Hand calculation from the case report (276.86 uA), the Liberty's 1.2 V,
    # the bench's forty buffers and one tail unit in each cell's netlist:
    # 1.2 * 276.86 = 332.232 uW, over 40 is 8.3058 uW a unit.
    assert data["bias"]["power_uw"] == pytest.approx(332.232, rel=1e-9)
    assert data["bias"]["served"] == 40
    for name in ("cml_buf_x1", "cml_and2_x1", "cml_dlat_x1"):
        assert data["cells"][name]["units"] == 1
        assert data["cells"][name]["share_uw"] == pytest.approx(8.3058, rel=1e-9)


def test_crossover_by_hand(tmp_path):
    data = datasheet.figures(paths(tmp_path), "tt")
    row = data["rows"][0]
    top = liberty.read(TT)
    own = float(top.one("cell", "cml_buf_x1").attributes["cell_leakage_power"]) * 1e-9
    # Hand calculation: the case kit's internal power is 0.005 pJ an edge, and
    # its load at a fan-out of one is 2.26339 fF, so one cycle takes
    # 0.01 + 0.00226339 * 1.2 ** 2 pJ.
    energy = (0.01 + 0.00226339 * 1.44) * 1e-12
    expected = (own + 8.3058e-6 - 110.317e-12) / energy * 1e-9
    assert row["crossover_ghz"] == pytest.approx(expected, rel=1e-6)
    assert row["kit_energy_fj"] == pytest.approx(energy * 1e15, rel=1e-9)


def test_datasheet_end_to_end(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    case_report(tmp_path)
    args = ["--corners", "tt", "--report", str(tmp_path / "report_{corner}.json"),
            "--lib", str(ROOT / "views" / "lib" / "ignis_cml_{corner}.lib"),
            "--kit-lib", str(KIT.parent / "kit_{corner}.lib"),
            "--chain", str(CASES / "chain_{corner}.txt"),
            "--divider", str(CASES / "divider_{corner}.txt"),
            "--config", str(ROOT / "signoff" / "cml.toml"),
            "--bench", str(ROOT / "benches" / "bias.sp"),
            "--netlist", str(ROOT / "views" / "spice" / "{cell}.spice"), "--out", str(out)]
    assert datasheet.main(args) == 0
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0] == ".. datasheet.rst: generated by python -m ignis_cml.datasheet; do not edit"
    assert lines[6].startswith("ignis-cml is a library of MOS current-mode logic")
    assert "Made by" not in text
    assert "0.110 nW" in text
    assert "Delay from A at 12 fF and 60 ps (ps)" in text
    assert "     - 98.0" in text
    assert "VDD − 350 mV" in text and "VDD − 40 mV" in text
    assert "0.850 V and 1.160 V at tt" in text
    assert "Restrictions on use" not in text
    assert re.search(r"Setup of a rising D before G falls \(ps\)\n     - -?[0-9.]+\n     - 110.7\n", text)
    assert re.search(r"Input capacitance of G_N \(fF\)\n     - [0-9.]+\n     - none \(GATE", text)
    assert "     - 2.75\n     - 2.50 (sg13g2_dfrbp_1)" in text
    assert "Toggle rate of one stage from D" in text
    assert "Toggle rate of one stage from G" not in text
    assert str(ROOT) not in text and str(CASES) not in text and str(tmp_path) not in text
    for number, line in enumerate(lines):
        if line == ".. list-table::":
            before = next(previous for previous in reversed(lines[:number]) if previous)
            assert before.endswith("."), f"table at line {number + 1} has no sentence before it"
    titles = [line for line, rule in zip(lines, lines[1:])
              if rule and set(rule) == {"="} and len(rule) == len(line) and line[0].isdigit()]
    assert [title.split()[0] for title in titles] == ["1", "2", "3", "4", "5"]
    assert "tt cml_bias_x1: 276.9 uA" in capsys.readouterr().out


def test_datasheet_without_the_bias_current_fails(tmp_path, capsys):
    path = case_report(tmp_path)
    report = json.loads(path.read_text())
    del report["cells"]["cml_bias_x1"]["supply_ua"]
    path.write_text(json.dumps(report))
    with pytest.raises(CharacteriseError, match="no supply current of cml_bias_x1"):
        datasheet.figures(paths(tmp_path, report=path), "tt")
    out = tmp_path / "d.rst"
    assert datasheet.main(["--corners", "tt", "--report", str(path), "--lib", str(TT),
                           "--kit-lib", str(KIT), "--chain", str(CASES / "chain_{corner}.txt"),
                           "--divider", str(CASES / "divider_{corner}.txt"),
                           "--config", str(ROOT / "signoff" / "cml.toml"),
                           "--bench", str(ROOT / "benches" / "bias.sp"),
                           "--netlist", str(ROOT / "views" / "spice" / "{cell}.spice"),
                           "--out", str(out)]) == 1
    assert "no supply current" in capsys.readouterr().err
    assert not out.exists()


#=== Missing inputs and layout =================================================


@pytest.mark.parametrize("read", [
    lambda path: datasheet.served(path),
    lambda path: datasheet.tail_units(path, "cml_buf_x1", path),
    lambda path: datasheet.rates(path),
    lambda path: datasheet.levels(path, "cml_buf_x1"),
    lambda path: datasheet.report_cells(path, "tt"),
    lambda path: datasheet.divider_figures(path, "tt"),
])
def test_missing_input_fails(tmp_path, read):
    with pytest.raises(CharacteriseError, match="cannot read"):
        read(tmp_path / "none")


def test_wrapping_keeps_numbers_with_units():
    # Plain wrapping would end the first line at 0.64, exactly 78 columns.
    lines = datasheet.paragraph("x" * 70, "at 0.64 GHz and", "``signoff sim signoff/cml.toml chain``.")
    assert lines[-1] == ""
    assert any("0.64 GHz" in line for line in lines)
    assert any("``signoff sim signoff/cml.toml chain``." in line for line in lines)
