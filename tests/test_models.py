#-------------------------------------------------------------------------------
# test_models.py      Liberty, Verilog, second extraction and datasheet
#-------------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from ignis_cml import datasheet
from ignis_cml.characterise import CharacteriseError, cells, library, liberty, second, verilog
from ignis_cml.characterise.cells import LOADS, SLEWS

ROOT = Path(__file__).resolve().parents[1]
BUF  = library.Cell("cml_buf_x1", ["A", "A_N", "Z", "Z_N", "VBN", "VDD", "VSS"], {"A": "A_N"},
                    {"Z": "Z_N"}, {"Z": "A", "Z_N": "!A"},
                    [("A", "Z", "positive_unate"), ("A", "Z_N", "negative_unate")], "",
                    {pin: ["vdd - 0.25", "vdd - 0.04"] for pin in ("A", "A_N", "Z", "Z_N")}, 39.9168)
TT   = library.Corner("tt", "tt", 1.2, 25)


KEYS = [("A", "Z", "rise"), ("A", "Z", "fall"), ("A", "Z_N", "rise"), ("A", "Z_N", "fall")]


def results(hole=None, order=KEYS):
    """Tables whose entry (i, j) of each kind is distinct, in seconds.

    Delays of the arcs in order start at 100, 200, 300 and 400 ps; slews at
    20 ps, small enough to keep a fan-out of one inside the tables."""
    grid = lambda base: [[(base + 10 * i + j) * 1e-12 for j in range(len(LOADS))] for i in range(len(SLEWS))]
    tables = {"delay": {}, "slew": {}, "capacitance": {}}
    for number, key in enumerate(order):
        tables["delay"][key] = grid(100 * (number + 1))
        tables["slew"][key] = [[(20 + i + j) * 1e-12 for j in range(len(LOADS))] for i in range(len(SLEWS))]
    if hole:
        tables["delay"][hole][2][3] = None
    for pin in ("A", "A_N"):
        for kind in ("rise", "fall"):
            tables["capacitance"][(pin, kind)] = 11e-15
    static = {"vbn": 0.82, "states": [{"state": {"A": 0}, "current": 113e-6, "levels": {}},
                                      {"state": {"A": 1}, "current": 112e-6, "levels": {}}]}
    return {"cml_buf_x1": {"tables": tables, "static": static, "bias_capacitance": 9e-15,
                           "max_load_pf": {"A": 0.0105}}}


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "lib" / "test_tt.lib"
    liberty.write(path, TT, [BUF], results(), "cases")
    return path


#=== Liberty ===================================================================


def test_liberty_round_trip(written):
    top = liberty.read(written)
    cell = top.one("cell", "cml_buf_x1")
    assert float(cell.attributes["area"]) == pytest.approx(39.9168)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(1.2 * 112.5e-6 * 1e9)
    z = cell.one("pin", "Z")
    assert z.attributes["function"] == "A"
    assert float(z.attributes["max_capacitance"]) == pytest.approx(0.0105)
    rise = z.one("timing").find("cell_rise")[0].table()
    assert rise[2][3] == pytest.approx(0.123)
    assert cell.one("pin", "Z_N").one("timing").attributes["timing_sense"] == "negative_unate"
    assert cell.one("pin", "VBN").attributes["direction"] == "input"
    assert "function" not in cell.one("pin", "VBN").attributes
    whens = sorted(group.attributes["when"] for group in cell.find("leakage_power"))
    assert whens == ["!A&A_N", "A&!A_N"]


# The input_voltage group takes the cells' configured levels, 1.2 V less
# 0.25 V and 0.04 V here.
def test_liberty_levels_from_the_cells(written):
    group = liberty.read(written).one("input_voltage", "cml")
    assert float(group.attributes["vil"]) == pytest.approx(0.95)
    assert float(group.attributes["vih"]) == pytest.approx(1.16)


@pytest.mark.parametrize("pin, levels", [("A_N", ["vdd - 0.35", "vdd - 0.04"]),
                                         ("A", ["vdd - 0.25", "vdd - 0.05"])])
def test_liberty_levels_must_agree(tmp_path, pin, levels):
    cell = copy.deepcopy(BUF)
    cell.levels[pin] = levels
    with pytest.raises(CharacteriseError, match="must share one pair of levels at tt, and 2"):
        liberty.write(tmp_path / "x.lib", TT, [cell], results(), "cases")
    assert not (tmp_path / "x.lib").exists()


def test_liberty_without_logic_cells_fails(tmp_path):
    bias = library.Cell("cml_bias_x1", ["VBN", "VDD", "VSS"], {}, {}, {}, [], "")
    with pytest.raises(CharacteriseError, match="and 0 are configured"):
        liberty.write(tmp_path / "x.lib", TT, [bias], results(), "cases")


def test_incomplete_table_is_not_written(tmp_path):
    with pytest.raises(CharacteriseError, match="cell_rise table of A to Z is incomplete"):
        liberty.write(tmp_path / "x.lib", TT, [BUF], results(hole=("A", "Z", "rise")), "cases")
    assert not (tmp_path / "x.lib").exists()


@pytest.mark.parametrize("text, message", [
    ("library (x) { a : 1; ", "ends inside a group"),
    ("library (x) { a : 1 } }", "';' expected"),
    ("library (x) { a : 1; } extra", "after the library group"),
    ("library (x) { a = 1; }", "'=' after a"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        liberty.read(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        liberty.read(tmp_path / "none.lib")


#=== Verilog ===================================================================


def test_specify_delays_are_the_middle_entries(written, tmp_path):
    path, = verilog.write(written, tmp_path / "v")
    text = path.read_text()
    # cell_rise and cell_fall of A to Z hold 100 + 10 i + j and 200 + 10 i + j
    # ps; of A to Z_N, 300 and 400. Entry (2, 2) is slew 60 ps, load 12 fF.
    assert "(A => Z) = (0.122000, 0.222000);" in text
    assert "(A => Z_N) = (0.322000, 0.422000);" in text
    assert "assign Z = A;" in text
    assert "assign Z_N = ~A;" in text


def test_output_without_function_fails(written, tmp_path):
    text = written.read_text().replace('function : "!A";', "")
    written.write_text(text)
    with pytest.raises(CharacteriseError, match="Z_N of cml_buf_x1 has no function"):
        verilog.write(written, tmp_path / "v")


def test_output_without_timing_fails(written, tmp_path):
    text = written.read_text()
    start = text.index("timing ()")
    cut = text[:start] + text[start:].replace("timing ()", "unused ()", 1)
    written.write_text(cut)
    with pytest.raises(CharacteriseError, match="has a function and no timing group"):
        verilog.write(written, tmp_path / "v")


def test_every_timing_group_cut_fails(written, tmp_path):
    written.write_text(written.read_text().replace("timing ()", "unused ()"))
    with pytest.raises(CharacteriseError, match="Z of cml_buf_x1 has a function and no timing"):
        verilog.write(written, tmp_path / "v")


def test_cell_without_inputs_fails(written, tmp_path):
    written.write_text(written.read_text().replace("direction : input;", ""))
    with pytest.raises(CharacteriseError, match="cml_buf_x1 has no inputs and is not declared"):
        verilog.write(written, tmp_path / "v")
    assert not (tmp_path / "v").exists()


def test_bias_cell_gets_no_model(tmp_path):
    written = verilog.write(ROOT / "views" / "lib" / "ignis_cml_tt.lib", tmp_path / "v")
    assert sorted(path.name for path in written) == ["cml_and2_x1.v", "cml_buf_x1.v", "cml_dlat_x1.v"]


def test_cell_declared_without_logic_but_with_inputs_fails(written, tmp_path):
    with pytest.raises(CharacteriseError, match="declared without logic but has inputs"):
        verilog.write(written, tmp_path / "v", no_logic={"cml_buf_x1"})


#=== Second extraction =========================================================


# The second bench's delays are taken at the table point that the limits
# file and the specification state, whatever slews the table holds.
def stated_condition(text):
    found = re.search(r"slew of (\d+) ps and a\s*(?:#\s*)?load of (\d+) fF", text)
    assert found, "no stated slew and load"
    return float(found[1]) * 1e-3, float(found[2]) * 1e-3


def test_second_bench_condition_is_the_stated_one(monkeypatch):
    limits = (ROOT / "signoff" / "cml.limits.toml").read_text()
    spec = (ROOT / "doc" / "spec.rst").read_text()
    stated = stated_condition(limits)
    assert re.search(rf"delay runs at {stated[0] * 1e3:g} ps and\s+{stated[1] * 1e3:g} fF", spec)
    taken = []

    def arc_body(cell, corner, pin, slew, load):
        taken.append((slew, load))
        raise CharacteriseError("stop after the condition")

    monkeypatch.setattr(second.cells, "static", lambda *args: {})
    monkeypatch.setattr(second.cells, "arc_body", arc_body)
    with pytest.raises(CharacteriseError, match="stop after the condition"):
        second.measure(None, BUF, TT, [])
    assert taken == [pytest.approx(stated)]
    assert cells.middle() == pytest.approx(stated)


def test_worst_difference_either_order():
    assert second.worst([-2.9, 1.0]) == -2.9
    assert second.worst([1.0, -2.9]) == -2.9
    assert second.worst([3.0, -2.9]) == 3.0


def states(z_high, z_low):
    return {"states": [{"state": {"A": 1}, "levels": {"Z": z_high, "Z_N": 0.88}},
                       {"state": {"A": 0}, "levels": {"Z": z_low, "Z_N": 1.18}}]}


@pytest.mark.parametrize("z_high, z_low, count", [
    (1.16, 0.95, 0),
    (1.16 - 1e-4, 0.95, 1),
    (1.16, 0.95 + 1e-4, 1),
    (0.88, 1.18, 2),
])
def test_level_misses_at_the_closed_levels(z_high, z_low, count):
    expressions = {"Z": "A", "Z_N": "(1 - A)"}
    assert len(second.misses(BUF, TT, states(z_high, z_low), expressions)) == count


def test_functions_from_the_model(tmp_path):
    found = second.functions(ROOT / "views" / "verilog" / "cml_buf_x1.v", "cml_buf_x1")
    assert second.expected(found, {"A": 1}) == {"Z": 1, "Z_N": 0}
    assert second.expected(found, {"A": 0}) == {"Z": 0, "Z_N": 1}


@pytest.mark.parametrize("text, message", [
    ("module other (Z);\nassign Z = A;\n", "no module cml_buf_x1"),
    ("module cml_buf_x1 (Z);\nendmodule\n", "no assign lines"),
    ("module cml_buf_x1 (Z);\nassign Z = ~(A & B);\n", "not one this bench reads"),
    ("module cml_buf_x1 (Z);\nassign Z = A + 1;\n", "not one this bench reads"),
])
def test_garbled_model_fails(tmp_path, text, message):
    path = tmp_path / "m.v"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        second.functions(path, "cml_buf_x1")


def test_second_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert second.main([]) == 1
    assert "runs under signoff" in capsys.readouterr().err


#=== Datasheet =================================================================


def test_interpolation_by_hand(written):
    timing = liberty.read(written).one("cell", "cml_buf_x1").one("pin", "Z").one("timing")
    rise = timing.find("cell_rise")[0]
    # Halfway between slews 30 and 60 ps (rows 1 and 2) and loads 6 and 12 fF
    # (columns 1 and 2): (111 + 112 + 121 + 122) / 4 ps.
    assert datasheet.interpolate(rise, 0.045, 0.009) == pytest.approx(0.1165)
    datasheet.interpolate(rise, 0.48, 0.009)
    with pytest.raises(CharacteriseError, match="outside the table"):
        datasheet.interpolate(rise, 0.4801, 0.009)


@pytest.mark.parametrize("order", [KEYS, KEYS[::-1]])
def test_fan_out_of_one_takes_the_slowest_edge(tmp_path, order):
    path = tmp_path / "order.lib"
    liberty.write(path, TT, [BUF], results(order=order), "cases")
    cell = liberty.read(path).one("cell", "cml_buf_x1")
    found = datasheet.fan_out_of_one(cell, "A")
    # Slews are 20 + i + j ps, so the cell's own slew settles between the
    # first two rows. At 11 fF row 0 gives 21.833 ps and row 1 one more, so
    # s = 21.833 + (s - 10) / 20 ps, which is 22.456 ps.
    assert found["slew"] == pytest.approx(0.022456, abs=1e-5)
    # The slowest arc starts at 400 ps: 400 + 10 * 0.6228 + 1.833 ps.
    assert found["delay"] == pytest.approx(0.40806, abs=2e-5)
    assert found["load"] == pytest.approx(0.011)


def test_crossover_by_hand():
    # 135.5 uW against 14.62 fJ a cycle: 9.27 GHz.
    assert datasheet.crossover(135.5e-6, 1.1e-10, 14.62e-15) * 1e-9 == pytest.approx(9.268, abs=0.01)
    with pytest.raises(CharacteriseError):
        datasheet.crossover(135.5e-6, 0, 0)


@pytest.mark.parametrize("text, found", [
    ("chain tt: stage1_swing_mv=300.73, open_1g28_mv=320.25, max_ghz=2.25\n", 2.25),
    ("chain ss: max_ghz=1.28\nchain tt: max_ghz=2.5\n", 2.5),
    ("chain tt: open_1g28_mv=320.25\n", None),
    ("chain tt: max_ghz=2.25\nchain tt: max_ghz=2.5\n", None),
    ("", None),
])
def test_chain_rate_from_the_sim_line(tmp_path, text, found):
    path = tmp_path / "chain.txt"
    path.write_text(text)
    if found is None:
        with pytest.raises(CharacteriseError):
            datasheet.chain_rate(path)
    else:
        assert datasheet.chain_rate(path) == found


def test_datasheet_without_a_report_fails(tmp_path, capsys):
    assert datasheet.main(["--report", str(tmp_path / "none.json"), "--out", str(tmp_path / "d.rst")]) == 1
    assert "no file" in capsys.readouterr().err
    assert not (tmp_path / "d.rst").exists()
