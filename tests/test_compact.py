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


@pytest.mark.parametrize("width, refused", [("0.77", False), ("0.775", True)])
def test_finger_limit(rows, width, refused):
    source = with_finger(CASES / "wide_finger.stick", "0.77", width)
    if refused:
        with pytest.raises(compact.CompactionError, match=r"wide_finger.stick:7: finger width "
                                                          r"0.775 um is over the template's 0.77"):
            compact.compact(source, rows)
    else:
        assert check.check(compact.compact(source, rows), rows.rules) == []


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
