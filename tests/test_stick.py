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
    assert [(strip.column, len(strip.items)) for strip in source.strips] == [(40, 9), (10, 17)]
    assert [(r.name, r.level, r.length) for r in source.resistors] == [
        ("RZ", "upper", 8.04), ("RZN", "lower", 8.04)]
    assert [(w.net, w.track, w.metal) for w in source.wires] == [
        ("TAIL", 3, 2), ("A", 4, 2), ("Z_N", 5, 1), ("A_N", 6, 2), ("Z", 7, 1)]
    assert source.pins == {"A": "INPUT", "A_N": "INPUT", "Z": "OUTPUT", "Z_N": "OUTPUT"}


def test_bias_source(root):
    source = stick.read(root / "cells" / "cml_bias_x1" / "cml_bias_x1.stick")
    assert source.cell == "cml_bias_x1"
    assert [strip.kind for strip in source.strips] == ["pmos", "lower", "tall", "tall", "lower",
                                                       "lower", "lower", "lower"]
    pmos = source.strips[0]
    assert (pmos.width, len(pmos.items)) == (1.0, 17)
    drains = [item for item in pmos.items[2::2] if item.net != "VDD"]
    assert [(item.net, item.mode, item.track) for item in drains] == [
        ("VBN", "bias", 0), ("D1", "up", 6), ("D1", "up", 6), ("VBN", "up", 4)]
    pairs = [[(gate.net, gate.pad) for gate in strip.items[1::2]] for strip in source.strips[2:4]]
    assert pairs == [[("REP", 5), ("REF", 7)], [("REF", 7), ("REP", 5)]]
    replica = source.strips[5]
    assert [(item.net, item.mode, item.track, item.pad) for item in replica.items[::4]] == [
        ("RT", "bus", 4, ""), ("RT", "bus", 0, "VDD"), ("RT", "bus", 4, "")]
    heads = {r.name: (r.left, r.left_track, r.right, r.right_track) for r in source.resistors}
    assert heads["RNB_C"] == ("NB", 4, "RNW", 0)
    assert heads["RREP"] == ("VDD", 0, "REP", 5)
    assert sum(r.length for r in source.resistors if r.name.startswith("RNB")) == \
        pytest.approx(20.90)
    assert [(w.net, w.track) for w in source.wires if w.metal == 2] == [
        ("REF", 7), ("TL", 3), ("REP", 5), ("D1", 6), ("VBN", 4), ("RT", 4)]
    assert source.pins == {"VBN": "OUTPUT"}


#=== Bus with a strap ==========================================================


def strip_text(line):
    return f"cell c\nstrip col=1 w=0.70\n  sd   VSS  rail\n  gate A  l=0.13\n{line}\nend\n"


def test_bus_with_strap():
    source = stick.parse(strip_text("  sd   RT   bus up=4 pad=VDD"), "bus.stick")
    item = source.strips[0].items[-1]
    assert (item.mode, item.track, item.pad) == ("bus", 4, "VDD")


@pytest.mark.parametrize("line, message", [
    ("  sd   RT   rail up=4", "unknown option 'up'"),
    ("  sd   RT   bias up=4", "unknown option 'up'"),
    ("  sd   RT   bus up=x", "track 'x' is not a whole number"),
    ("  sd   RT   bus up=4 up=5", "option 'up' given twice"),
])
def test_bus_strap_refused(line, message):
    with pytest.raises(stick.StickError, match=f"bus.stick:5: {message}"):
        stick.parse(strip_text(line), "bus.stick")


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
