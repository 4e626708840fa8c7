#-------------------------------------------------------------------------------
# test_compact.py     compacted cml_buf_x1 and the compactor's own check
#-------------------------------------------------------------------------------

import copy
from pathlib import Path

import klayout.db as db
import pytest

from ignis_cml import check, compact, stick

CASES = Path(__file__).resolve().parent / "cases" / "compact"
GRID = 5
SLICE = 480


def planted(cell, layer, box, net=""):
    faulty = copy.deepcopy(cell)
    faulty.add(layer, box, net)
    return faulty


def messages(cell, rows, rule):
    return [message for message in check.check(cell, rows.rules) if message.startswith(rule)]


#=== Finished cell =============================================================


def test_size(buf_cell):
    assert buf_cell.width > 0
    assert buf_cell.width % SLICE == 0, f"{buf_cell.width} nm is no whole number of slices"
    assert buf_cell.height == 3780


def test_on_grid(buf_cell):
    off = [(layer, box) for layer, boxes in buf_cell.boxes.items() for box in boxes
           if any(value % GRID for value in box[:4])]
    off += [label for label in buf_cell.labels if label[2] % GRID or label[3] % GRID]
    assert not off


def test_own_check_clean(buf_cell, rows):
    assert check.check(buf_cell, rows.rules) == []


#=== Planted faults ============================================================

# Boxes in nm. The Metal1 boxes sit in the free area right of the loads
# (below the VDD rail at 3.56 um), the GatPoly box left of the NMOS Activ
# (which starts at 0.48 um) and above the tie Activ.

# expected                 layer      box                        faulty
PLANTS = [
    ("M1.b",                   "Metal1",  (8000, 2985, 8400, 3385),  True),
    ("M1.b",                   "Metal1",  (8000, 2980, 8400, 3380),  False),
    ("Gat.d",                  "GatPoly", (100, 220, 280, 415),      True),
    ("Gat.d",                  "GatPoly", (100, 220, 280, 410),      False),
    ("M1.d",                   "Metal1",  (8000, 2400, 8170, 2900),  True),
    ("M1.d",                   "Metal1",  (8000, 2400, 8180, 2900),  False),
    ("forbidden layer NoDRC",  "NoDRC",   (8000, 2400, 8400, 2800),  True),
]

# A 0.44 um wide line with a thin one above it: M1.e needs 0.22 um where the
# parallel run exceeds 1 um.
WIDE = (7700, 2100, 9800, 2540)

#  gap  run   faulty
SIDE_RUNS = [
    (215, 1200, True),
    (220, 1200, False),
    (200, 1000, False),
    (200, 1005, True),
]


@pytest.mark.parametrize("gap, run, faulty", SIDE_RUNS)
def test_wide_metal_spacing(buf_cell, rows, gap, run, faulty):
    cell = planted(buf_cell, "Metal1", WIDE)
    bottom = WIDE[3] + gap
    cell.add("Metal1", (WIDE[0], bottom, WIDE[0] + run, bottom + 160))
    found = check.check(cell, rows.rules)
    if faulty:
        assert any(message.startswith("M1.e") for message in found), found
    else:
        assert found == []


def plant_id(plant):
    return f"{plant[1]}-{plant[0].split()[-1]}-{'fault' if plant[3] else 'pass'}"


@pytest.mark.parametrize("expected, layer, box, faulty", PLANTS, ids=[plant_id(p) for p in PLANTS])
def test_planted(buf_cell, rows, expected, layer, box, faulty):
    cell = planted(buf_cell, layer, box)
    found = check.check(cell, rows.rules)
    if faulty:
        assert any(message.startswith(expected) for message in found), found
    else:
        assert found == []


def test_narrow_contact(buf_cell, rows):
    cell = copy.deepcopy(buf_cell)
    contacts = cell.boxes["Cont"]
    index = next(i for i, box in enumerate(contacts) if box[4] == "TAIL")
    x0, y0, x1, y1, net = contacts[index]
    contacts[index] = (x0, y0, x0 + 155, y1, net)
    assert messages(cell, rows, "Cnt.a"), check.check(cell, rows.rules)


def test_pin_outside_metal(buf_cell, rows):
    x0, y0, x1, y1, net = next(box for box in buf_cell.boxes["Metal1.pin"] if box[4] == "A")
    cell = planted(buf_cell, "Metal1.pin", (x0, y0, x1 + 10, y1), net)
    assert messages(cell, rows, "Pin.e"), check.check(cell, rows.rules)


#=== Refused sources ===========================================================


def test_short_load_refused():
    path = CASES / "short_load.stick"
    with pytest.raises(compact.CompactionError, match="cannot all hold"):
        compact.compact(stick.read(path))


def test_longer_load_compacts():
    path = CASES / "short_load.stick"
    source = stick.parse(path.read_text().replace("l=0.60", "l=0.70"), path)
    assert compact.compact(source).width > 0


#=== Finger width ==============================================================
# The template's limit is 0.77 um. In cml_buf_x1 the Z wire on track 4 binds
# first: 0.71 um compacts and 0.72 um leaves it no room.


def with_finger(path, old, width):
    return stick.parse(path.read_text().replace(f"w={old}", f"w={width}"), path)


@pytest.mark.parametrize("width, refused", [("0.71", False), ("0.72", True)])
def test_buffer_finger_limit(root, rows, width, refused):
    source = with_finger(root / "cells" / "cml_buf_x1" / "cml_buf_x1.stick", "0.70", width)
    if refused:
        with pytest.raises(compact.CompactionError, match="no room for wire Z on track 4"):
            compact.compact(source, rows)
    else:
        assert check.check(compact.compact(source, rows), rows.rules) == []


def test_split_gates_refused():
    path = CASES / "split_gates.stick"
    with pytest.raises(compact.CompactionError, match=f"{path}:11: gates of A must be side by side"):
        compact.compact(stick.read(path))


# The loads of cml_buf_x1 cut to 3.00 um must not fit across the Z_N drains.
def test_short_real_load_refused(root):
    path = root / "cells" / "cml_buf_x1" / "cml_buf_x1.stick"
    source = stick.parse(path.read_text().replace("l=5.63", "l=3.00"), path)
    try:
        cell = compact.compact(source)
    except compact.CompactionError:
        return
    drains = db.Region([db.Box(*box[:4]) for box in cell.boxes["Metal1"] if box[4] == "Z_N"])
    raise AssertionError(f"compacted without error, Z_N in {drains.merged().count()} "
                         f"Metal1 islands")


#=== Bias cell =================================================================


@pytest.fixture(scope="module")
def bias_cell(root, rows):
    return compact.compact(stick.read(root / "cells" / "cml_bias_x1" / "cml_bias_x1.stick"), rows)


def nm_of(value):
    return int(round(value * 1000))


def boxes(cell, layer, net=None):
    return [box for box in cell.boxes.get(layer, []) if net is None or box[4] == net]


def test_bias_size(bias_cell):
    assert bias_cell.width % SLICE == 0
    assert bias_cell.height == 3780
    # the drawn width, so that growth is seen; the whole replica load and
    # the divider's matched pieces take 118 slices
    assert bias_cell.width // SLICE <= 118, f"{bias_cell.width // SLICE} slices"


def test_bias_on_grid(bias_cell):
    off = [(layer, box) for layer, found in bias_cell.boxes.items() for box in found
           if any(value % GRID for value in box[:4])]
    assert not off


def test_bias_own_check_clean(bias_cell, rows):
    assert check.check(bias_cell, rows.rules) == []


# The sides must meet kit cells and cml_buf_x1 as the buffer's do.
@pytest.mark.parametrize("layer", ["NWell", "pSD", "EXTBlock", "SalBlock", "PolyRes"])
def test_bias_sides_clear(bias_cell, rows, layer):
    margin = nm_of(rows.edge_margin("pSD" if layer == "PolyRes" else layer))
    inner = [box for box in boxes(bias_cell, layer)
             if not (layer == "pSD" and box[4] == "VSS")]
    assert inner
    assert all(box[0] >= margin and box[2] <= bias_cell.width - margin for box in inner), inner


def test_ntap_under_vdd(bias_cell, rows):
    (tap,) = [box for box in boxes(bias_cell, "Activ", "VDD")]
    (well,) = boxes(bias_cell, "NWell")
    assert (tap[1], tap[3]) == (3630, 3930)
    assert tap[0] % SLICE == 0 and tap[2] % SLICE == 0
    assert tap[0] - well[0] >= nm_of(rows.rules["NW.e"])
    assert well[2] - tap[2] >= nm_of(rows.rules["NW.e"])
    cuts = [box for box in boxes(bias_cell, "Cont", "VDD") if box[1] == 3700]
    assert len(cuts) == (tap[2] - tap[0]) // SLICE
    assert all((box[0] + box[2]) // 2 % SLICE == SLICE // 2 for box in cuts)


def test_pmos_in_well(bias_cell, rows):
    well = db.Region([db.Box(*box[:4]) for box in boxes(bias_cell, "NWell")])
    implant = db.Region([db.Box(*box[:4]) for box in boxes(bias_cell, "pSD")])
    activ = db.Region([db.Box(*box[:4]) for box in boxes(bias_cell, "Activ")])
    pmos = activ & implant & well
    assert pmos.count() == 1
    assert pmos.bbox().bottom == nm_of(rows.pmos.bottom)
    assert (activ & well).count() == 2


def test_output_drains_reach_bias_line(bias_cell, rows):
    stubs = [box for box in boxes(bias_cell, "Metal2", "VBN") if box[2] - box[0] == 200]
    assert len(stubs) == 3
    assert all(box[1] == nm_of(rows.bias.bottom) for box in stubs)


def planted_fault(cell, layer, change):
    faulty = copy.deepcopy(cell)
    faulty.boxes[layer] = [change(box) for box in faulty.boxes[layer]]
    return faulty


#  rule    layer    change of every box of the layer
BIAS_FAULTS = [
    ("NW.c",  "NWell", lambda b: (b[0] + 5, *b[1:])),
    ("NW.e",  "NWell", lambda b: (*b[:3], b[3] - 5, b[4])),
    ("pSD.i", "pSD",   lambda b: (b[0], b[1] + 5, *b[2:]) if not b[4] else b),
]


@pytest.mark.parametrize("rule, layer, change", BIAS_FAULTS, ids=[f[0] for f in BIAS_FAULTS])
def test_bias_planted(bias_cell, rows, rule, layer, change):
    found = check.check(planted_fault(bias_cell, layer, change), rows.rules)
    assert any(message.startswith(rule) for message in found), found


# A Metal2 plate above the D1 line: M2.b asks for 0.21 um.
@pytest.mark.parametrize("gap, faulty", [(210, False), (205, True)])
def test_bias_metal2_spacing(bias_cell, rows, gap, faulty):
    (line,) = boxes(bias_cell, "Metal2", "D1")
    middle = (line[0] + line[2]) // 2 // 5 * 5
    cell = planted(bias_cell, "Metal2", (middle, line[3] + gap, middle + 400, line[3] + gap + 400))
    found = check.check(cell, rows.rules)
    if faulty:
        assert any(message.startswith("M2.b") for message in found), found
    else:
        assert found == []


#=== Tall and PMOS strips ======================================================
# NMOS band fingers reach 0.77 um, tall NMOS fingers 2.60 um, where the gate
# pad's Metal1 keeps M1.b from the VDD rail, and PMOS fingers 1.12 um, where
# the pSD keeps pSD.i past the Activ and pSD.d1 from the ntap.

STRIP_LIMITS = [("wide_finger.stick", "0.77", "0.77", False),
                ("wide_finger.stick", "0.77", "0.775", True),
                ("tall_strip.stick", "2.60", "2.60", False),
                ("tall_strip.stick", "2.60", "2.605", True),
                ("pmos_strip.stick", "1.12", "1.12", False),
                ("pmos_strip.stick", "1.12", "1.125", True)]


@pytest.mark.parametrize("name, old, width, refused", STRIP_LIMITS)
def test_strip_finger_limit(rows, name, old, width, refused):
    source = with_finger(CASES / name, old, width)
    if refused:
        with pytest.raises(compact.CompactionError, match=rf"{name}:7: finger width {width} um "
                                                          rf"is over the template's"):
            compact.compact(source, rows)
    else:
        assert check.check(compact.compact(source, rows), rows.rules) == []


def pmos_source(body, tail=""):
    text = f"cell bad\n\nstrip col=2 w=1.00 type=p\n{body}end\n{tail}"
    return stick.parse(text, "bad.stick")


#  body of the strip, then lines after it              error
REFUSED = [
    ("  sd VSS rail\n  gate D1 l=1.00\n  sd VDD rail\n", "",
     "bad.stick:4: the rail of a pmos strip is VDD"),
    ("  sd VDD rail\n  gate D1 l=1.00\n  sd X bus\n", "",
     "bad.stick:6: pmos strips have no bus"),
    ("  sd VDD rail\n  gate VBN l=1.00 bias\n  sd VDD rail\n", "",
     "bad.stick:5: bias gates sit in the NMOS band only"),
    ("  sd VDD rail\n  gate D1 l=1.00\n  sd X up=6 pad=D1\n", "",
     "bad.stick:6: a pad on a pmos diffusion joins its own net only"),
    ("  sd VDD rail\n  gate D1 l=1.00\n  sd X bias\n", "",
     "bad.stick:6: only VBN reaches the bias line"),
    ("  sd VDD rail\n  gate D1 l=1.00\n  sd X up=6\n", "\nwire X track=6 metal=2\n",
     "bad.stick:9: Metal2 wire X on track 6 joins fewer than two shapes"),
]


@pytest.mark.parametrize("body, tail, error", REFUSED, ids=[r[2].split(": ")[1] for r in REFUSED])
def test_device_strip_refused(rows, body, tail, error):
    with pytest.raises(compact.CompactionError, match=error):
        compact.compact(pmos_source(body, tail), rows)


#=== Resistor heads ============================================================


def test_folded_heads_joined(bias_cell):
    metal = db.Region([db.Box(*box[:4]) for box in boxes(bias_cell, "Metal1", "RNW")]).merged()
    assert metal.count() == 1
    assert metal.bbox().bottom <= 2040 and metal.bbox().top >= 3200


def test_head_reaches_track(bias_cell, rows):
    reach = rows.track_y(4) - 0.145
    nb = [box for box in boxes(bias_cell, "Metal1", "NB") if box[3] > 2400]
    assert nb and min(box[1] for box in nb) <= nm_of(reach)
