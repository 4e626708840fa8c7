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
