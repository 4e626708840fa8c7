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
# first: fingers step by the 0.005 um grid, 0.715 um compacts and 0.72 um
# leaves it no room.


def with_finger(path, old, width):
    return stick.parse(path.read_text().replace(f"w={old}", f"w={width}"), path)


@pytest.mark.parametrize("width, refused", [("0.77", False), ("0.775", True)])
def test_buffer_finger_limit(root, rows, width, refused):
    source = with_finger(root / "cells" / "cml_buf_x1" / "cml_buf_x1.stick", "0.70", width)
    if refused:
        with pytest.raises(compact.CompactionError, match="over the template's 0.77 um"):
            compact.compact(source, rows)
    else:
        assert check.check(compact.compact(source, rows), rows.rules) == []


def test_split_gates_refused():
    path = CASES / "split_gates.stick"
    with pytest.raises(compact.CompactionError, match=f"{path}:11: gates of A must be side by side"):
        compact.compact(stick.read(path))


# Z and Z_N run from their heads, stacked between the A_N and A drains, to
# their own drains in runs of like length.
def test_outputs_wired_alike(root, rows):
    cell = compact.compact(stick.read(root / "cells" / "cml_buf_x1" / "cml_buf_x1.stick"), rows)
    wire = rows.rules["M1.a"] * 1000
    runs = {}
    for net in ("Z", "Z_N"):
        found = [box for box in cell.boxes["Metal1"] if box[4] == net and box[3] - box[1] == wire]
        assert len(found) == 1, found
        runs[net] = found[0]
    assert abs((runs["Z"][2] - runs["Z"][0]) - (runs["Z_N"][2] - runs["Z_N"][0])) <= SLICE
    assert runs["Z"][0] < runs["Z_N"][0] < runs["Z"][2] < runs["Z_N"][2]


# A bus diffusion with a strap joins the strip's bus and its track's bridge.
def test_bus_with_strap(root, rows):
    cell = compact.compact(stick.read(root / "cells" / "cml_bias_x1" / "cml_bias_x1.stick"), rows)
    track = int(round(rows.track_y(4) * 1000))
    metal1 = [box for box in cell.boxes["Metal1"] if box[4] == "RT"]
    bus = [box for box in metal1 if box[2] - box[0] > SLICE]
    assert len(bus) == 1
    straps = [box for box in metal1 if box[1] <= bus[0][3] and box[3] >= track
              and box[0] <= bus[0][2] and box[2] >= bus[0][0]]
    assert len(straps) == 2
    vias = [box for box in cell.boxes["Via1"] if box[4] == "RT"]
    assert len(vias) == 4 and all(box[1] < track < box[3] for box in vias)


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
    # the drawn width, so that growth is seen; the whole replica load, the
    # divider's matched pieces and the four-finger replica tail take 127 slices
    assert bias_cell.width // SLICE <= 127, f"{bias_cell.width // SLICE} slices"


def test_bias_on_grid(bias_cell):
    off = [(layer, box) for layer, found in bias_cell.boxes.items() for box in found
           if any(value % GRID for value in box[:4])]
    assert not off


def test_bias_own_check_clean(bias_cell, rows):
    assert check.check(bias_cell, rows.rules) == []


def is_band(box, rows):
    return (box[1], box[3]) == (nm_of(rows.nwell_band.bottom), nm_of(rows.nwell_band.top))


# The sides must meet kit cells and cml_buf_x1 as the buffer's do.
@pytest.mark.parametrize("layer", ["NWell", "pSD", "EXTBlock", "SalBlock", "PolyRes"])
def test_bias_sides_clear(bias_cell, rows, layer):
    margin = nm_of(rows.edge_margin("pSD" if layer == "PolyRes" else layer))
    inner = [box for box in boxes(bias_cell, layer)
             if not (layer == "pSD" and box[4] == "VSS") and not (layer == "NWell" and is_band(box, rows))]
    assert inner
    assert all(box[0] >= margin and box[2] <= bias_cell.width - margin for box in inner), inner


def test_ntap_under_vdd(bias_cell, rows):
    (tap,) = [box for box in boxes(bias_cell, "Activ", "VDD") if box[2] < bias_cell.width]
    (well,) = [box for box in boxes(bias_cell, "NWell") if not is_band(box, rows)]
    assert (tap[1], tap[3]) == (3630, 3930)
    assert tap[0] % SLICE == 0 and tap[2] % SLICE == 0
    assert tap[0] - well[0] >= nm_of(rows.rules["NW.e"])
    assert well[2] - tap[2] >= nm_of(rows.rules["NW.e"])
    cuts = [box for box in boxes(bias_cell, "Cont", "VDD")
            if box[1] == 3700 and tap[0] <= box[0] and box[2] <= tap[2]]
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


# The mirror's outer output drain drops to the bias line, and the inner one
# joins the OTA's output on a Metal2 bridge on track 4, clear of D1.
def test_output_drains_reach_bias_line(bias_cell, rows):
    stubs = [box for box in boxes(bias_cell, "Metal2", "VBN") if box[2] - box[0] == 200]
    assert len(stubs) == 1
    assert stubs[0][1] == nm_of(rows.bias.bottom)
    track = nm_of(rows.track_y(4))
    bridges = [box for box in boxes(bias_cell, "Metal2", "VBN") if box[1] < track < box[3]
               and box[2] - box[0] > SLICE]
    assert len(bridges) == 1
    above = [box for box in boxes(bias_cell, "Metal2", "D1") if box[1] > bridges[0][3]]
    assert above


def planted_fault(cell, layer, change):
    faulty = copy.deepcopy(cell)
    faulty.boxes[layer] = [change(box) for box in faulty.boxes[layer]]
    return faulty


#  rule    layer    change of every box of the layer
BIAS_FAULTS = [
    ("NW.c",  "NWell", lambda b: (b[0] + 5, *b[1:])),
    ("NW.d",  "NWell", lambda b: (*b[:2], b[2] + 5, *b[3:])),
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


#=== cml_and2_x1 ===============================================================


@pytest.fixture(scope="module")
def and2_cell(root, rows):
    return compact.compact(stick.read(root / "cells" / "cml_and2_x1" / "cml_and2_x1.stick"), rows)


def test_and2_size(and2_cell):
    assert and2_cell.width % SLICE == 0
    assert and2_cell.height == 3780
    # the drawn width, so that growth is seen
    assert and2_cell.width // SLICE <= 50, f"{and2_cell.width // SLICE} slices"


def test_and2_on_grid(and2_cell):
    off = [(layer, box) for layer, found in and2_cell.boxes.items() for box in found
           if any(value % GRID for value in box[:4])]
    off += [label for label in and2_cell.labels if label[2] % GRID or label[3] % GRID]
    assert not off


def test_and2_own_check_clean(and2_cell, rows):
    assert check.check(and2_cell, rows.rules) == []


@pytest.mark.parametrize("layer", ["pSD", "EXTBlock", "SalBlock", "PolyRes"])
def test_and2_sides_clear(and2_cell, rows, layer):
    margin = nm_of(rows.edge_margin("pSD" if layer == "PolyRes" else layer))
    inner = [box for box in boxes(and2_cell, layer)
             if not (layer == "pSD" and box[4] == "VSS")]
    assert inner
    assert all(box[0] >= margin and box[2] <= and2_cell.width - margin for box in inner), inner


# Inputs are Metal1 wires on track 7; the outputs are joined only on Metal2,
# so their pins and labels are there. No pin of one layer may carry the
# geometry of another.
@pytest.mark.parametrize("net, layer, track", [("A", "Metal1", 7), ("A_N", "Metal1", 7),
                                               ("B", "Metal1", 7), ("B_N", "Metal1", 7),
                                               ("Z", "Metal2", 5), ("Z_N", "Metal2", 4)])
def test_and2_pins_on_tracks(and2_cell, rows, net, layer, track):
    pins = boxes(and2_cell, f"{layer}.pin", net)
    assert pins
    metal = db.Region([db.Box(*box[:4]) for box in boxes(and2_cell, layer, net)])
    for box in pins:
        assert (db.Region(db.Box(*box[:4])) - metal).is_empty()
        assert box[1] < nm_of(rows.track_y(track)) < box[3]
    (label,) = [label for label in and2_cell.labels if label[1] == net]
    assert label[0] == f"{layer}.text"
    other = "Metal2" if layer == "Metal1" else "Metal1"
    assert not boxes(and2_cell, f"{other}.pin", net)


def test_metal2_wire_of_a_pin_net_is_a_metal2_pin(rows):
    text = (CASES / "metal2_pin.stick").read_text()
    cell = compact.compact(stick.parse(text, "metal2_pin.stick"), rows)
    assert boxes(cell, "Metal2.pin", "Y")
    assert not boxes(cell, "Metal1.pin", "Y")
    assert [label[0] for label in cell.labels if label[1] == "Y"] == ["Metal2.text"]
    assert check.check(cell, rows.rules) == []


def test_pin_without_a_pin_shape_refused(rows):
    text = (CASES / "metal2_pin.stick").read_text().replace("pin out Y", "pin out Y Q")
    with pytest.raises(compact.CompactionError, match="pin Q has no pin shape"):
        compact.compact(stick.parse(text, "metal2_pin.stick"), rows)


# Each load is two halves in series, joined at their far heads.
@pytest.mark.parametrize("net", ["FZ", "FZN"])
def test_and2_folds_joined(and2_cell, net):
    metal = db.Region([db.Box(*box[:4]) for box in boxes(and2_cell, "Metal1", net)]).merged()
    assert metal.count() == 1
    assert metal.bbox().bottom <= 2040 and metal.bbox().top >= 3200


#=== NWell band along VDD ======================================================

CELLS_DRAWN = ["cml_buf_x1", "cml_and2_x1", "cml_dlat_x1", "cml_bias_x1"]


@pytest.fixture(scope="module", params=CELLS_DRAWN)
def drawn(request, root, rows):
    name = request.param
    return compact.compact(stick.read(root / "cells" / name / f"{name}.stick"), rows)


# The band runs the whole width and 0.24 um past each side, like the kit's
# wells, and encloses an ntap of whole slices with a contact at each centre.
def test_nwell_band_along_vdd(drawn, rows):
    bands = [box for box in boxes(drawn, "NWell") if is_band(box, rows)]
    assert [box[:4] for box in bands] == [(-240, 3390, drawn.width + 240, 4170)]
    taps = [box for box in boxes(drawn, "Activ", "VDD") if box[2] == drawn.width]
    assert [box[:4] for box in taps] == [(0, 3630, drawn.width, 3930)]
    centres = sorted((box[0] + box[2]) // 2 for box in boxes(drawn, "Cont", "VDD")
                     if (box[1] + box[3]) // 2 == 3780)
    assert centres == list(range(SLICE // 2, drawn.width, SLICE))


def test_nwell_band_keeps_nw_d_from_the_tallest_strip(rows):
    assert nm_of(rows.nwell_band.bottom) - nm_of(rows.tallest_activ) >= nm_of(rows.rules["NW.d"])


def test_nwell_band_clear_of_the_cells_own_nmos(drawn, rows):
    assert check.check(drawn, rows.rules) == []
    band = db.Region(db.Box(-240, 3390, drawn.width + 240, 4170))
    implant = db.Region([db.Box(*box[:4]) for box in boxes(drawn, "pSD")])
    nmos = db.Region([db.Box(*box[:4]) for box in boxes(drawn, "Activ")
                      if box[4] not in ("VDD", "VSS")]) - implant
    assert not nmos.is_empty()
    assert (band & nmos.sized(nm_of(rows.rules["NW.d"]))).is_empty()
