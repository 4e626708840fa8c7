#-------------------------------------------------------------------------------
# test_stick.py       stick reader on the real and garbled sources
#-------------------------------------------------------------------------------

from pathlib import Path

import pytest

from ignis_cml import stick

CASES = Path(__file__).resolve().parent / "cases" / "stick"

# case            line  message
GARBLED = {
    "unknown":       (9,  "unknown statement 'fet'"),
    "sd_outside":    (7,  "sd outside a strip"),
    "no_end":        (7,  "strip has no end"),
    "bad_number":    (7,  "width '0.7u' is not a number"),
    "bad_net":       (10, "bad net name '2Z'"),
    "duplicate_pin": (14, "pin A given twice"),
    "no_direction":  (13, "pin needs a direction"),
    "bad_band":      (7,  "band must be lower or tall"),
    "bad_type":      (7,  "type must be n or p"),
    "pmos_band":     (7,  "a PMOS strip has its own band"),
    "bias_pad":      (9,  "a bias gate has its pad on the bias line"),
    "bad_metal":     (15, "wires run on metal 1 or 2"),
    "bad_head":      (13, "track 'x' is not a whole number"),
}


#=== Real source ===============================================================


def test_real_source(root):
    source = stick.read(root / "cells" / "cml_buf_x1" / "cml_buf_x1.stick")
    assert source.cell == "cml_buf_x1"
    assert len(source.strips) == 1
    assert source.strips[0].column == 2
    assert len(source.strips[0].items) == 37
    assert [(r.name, r.level, r.length) for r in source.resistors] == [
        ("RZN", "lower", 5.63), ("RZ", "upper", 5.63)]
    assert [(w.net, w.track) for w in source.wires] == [("Z_N", 5), ("Z", 7), ("Z", 4)]
    assert source.pins == {"A": "INPUT", "A_N": "INPUT", "Z": "OUTPUT", "Z_N": "OUTPUT"}


def test_bias_source(root):
    source = stick.read(root / "cells" / "cml_bias_x1" / "cml_bias_x1.stick")
    assert source.cell == "cml_bias_x1"
    assert [strip.kind for strip in source.strips] == ["pmos", "lower", "tall", "lower", "lower",
                                                       "lower"]
    pmos = source.strips[0]
    assert (pmos.width, len(pmos.items)) == (1.0, 19)
    assert [item.mode for item in pmos.items[:3:2]] == ["bias", "rail"]
    tall = source.strips[2]
    assert [(gate.net, gate.pad) for gate in tall.items[1::2]] == [
        ("REP", 5), ("REP", 5), ("REF", 7), ("REF", 7)]
    heads = {r.name: (r.left, r.left_track, r.right, r.right_track) for r in source.resistors}
    assert heads["RNB_C"] == ("NB", 4, "RNW", 0)
    assert heads["RREP"] == ("VDD", 0, "REP", 5)
    assert sum(r.length for r in source.resistors if r.name.startswith("RNB")) == \
        pytest.approx(20.91)
    assert [(w.net, w.track) for w in source.wires if w.metal == 2] == [
        ("TL", 3), ("REP", 5), ("D1", 6)]
    assert source.pins == {"VBN": "OUTPUT"}


#=== Garbled sources ===========================================================


def test_cases_present():
    assert sorted(path.stem for path in CASES.glob("*.stick")) == sorted([*GARBLED, "no_cell"])


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled(case):
    line, message = GARBLED[case]
    path = CASES / f"{case}.stick"
    with pytest.raises(stick.StickError) as error:
        stick.read(path)
    assert str(error.value).startswith(f"{path}:{line}: "), str(error.value)
    assert message in str(error.value)


# A missing statement has no line of its own, so only the file is named.
def test_missing_cell():
    path = CASES / "no_cell.stick"
    with pytest.raises(stick.StickError, match="no cell statement") as error:
        stick.read(path)
    assert str(error.value).startswith(f"{path}: ")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.stick"
    with pytest.raises(stick.StickError) as error:
        stick.read(path)
    assert str(path) in str(error.value)
