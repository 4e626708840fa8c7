#-------------------------------------------------------------------------------
# test_template.py    row template limits and refusals
#-------------------------------------------------------------------------------

import math

import pytest

from ignis_cml import rules
from ignis_cml.template import Band, Template

STEP = 0.005
EPSILON = 1e-9


def with_rules(changes):
    return Template(rules={**rules.RULES, **changes})


def nmos_clearances(rows, bottom, top):
    r = rows.rules
    return {"Gat.d": bottom - r["Gat.c"] - rows.tie_activ.top,
            "pSD.j": bottom - rows.tie_psd.top,
            "NW.d":  rows.kit_nwell_bottom - top}


#=== Tracks ====================================================================


def test_track_pitch(rows):
    r = rows.rules
    pitch = math.ceil(round((r["M2.a"] + r["M2.b"]) / 0.02, 6)) * 0.02
    assert rows.track_pitch == pytest.approx(pitch)
    assert rows.track_pitch >= r["M2.a"] + r["M2.b"] - EPSILON


def test_nine_tracks_fill_row(rows):
    assert rows.track_count == 9
    assert rows.track_count * rows.track_pitch == pytest.approx(rows.row_height)
    assert rows.row_height == pytest.approx(3.78)
    assert rows.validate() == []


@pytest.mark.parametrize("space, fills", [(0.22, True), (0.225, False)])
def test_track_pitch_limit(space, fills):
    problems = with_rules({"M2.b": space}).validate()
    assert any("do not fill the row" in message for message in problems) is not fills, problems


#=== NMOS band =================================================================


def test_nmos_band_clears(rows):
    assert rows.kit_nwell_bottom == pytest.approx(1.75)
    clearances = nmos_clearances(rows, rows.nmos.bottom, rows.nmos.top)
    for name, value in clearances.items():
        assert value >= rows.rules[name] - EPSILON, f"{name}: {value:.3f} um"


# Each case makes its rule the one that sets the band edge.
@pytest.mark.parametrize("name, changes", [("Gat.d", {"pSD.j": 0.20}),
                                           ("pSD.j", {}),
                                           ("NW.d",  {})])
def test_nmos_band_limit(name, changes):
    rows = with_rules(changes)
    limit = rows.rules[name]
    at = nmos_clearances(rows, rows.nmos.bottom, rows.nmos.top)[name]
    past = nmos_clearances(rows, rows.nmos.bottom - STEP, rows.nmos.top + STEP)[name]
    assert at >= limit - EPSILON
    assert at == pytest.approx(limit), f"{name} does not set the band edge"
    assert past < limit - EPSILON


#=== Finger width ==============================================================


def test_finger_max(rows):
    r = rows.rules
    pad_top = rows.nmos.bottom + rows.finger_max + r["Cnt.e"] + r["Cnt.a"] + r["Cnt.d"]
    assert rows.finger_max == pytest.approx(0.77)
    assert pad_top == pytest.approx(rows.poly_top)
    assert rows.finger_max < rows.nmos.height


# A lower NWell edge pulls the band top down until the pads leave a finger
# narrower than Act.a (0.15 um at 1.13 um, 0.13 um at 1.11 um).
@pytest.mark.parametrize("nwell_bottom, refused", [(1.13, False), (1.11, True)])
def test_finger_narrower_than_activ(nwell_bottom, refused):
    rows = Template(kit_nwell_bottom=nwell_bottom)
    problems = rows.validate()
    assert any("gate pads leave" in message for message in problems) is refused, problems


#=== PMOS band and tall strips =================================================


def test_pmos_band(rows):
    assert (rows.pmos.bottom, rows.pmos.top) == pytest.approx((2.18, 3.30))
    assert (rows.pmos_psd.bottom, rows.pmos_psd.top) == pytest.approx((1.88, 3.60))
    assert (rows.nwell.bottom, rows.nwell.top) == pytest.approx((1.75, 4.17))
    assert rows.pmos_finger_max == pytest.approx(1.12)
    assert rows.validate() == []


def pmos_clearances(rows, bottom, top):
    r = rows.rules
    pad_bottom = bottom - r["Cnt.e"] - r["Cnt.a"] - r["Cnt.d"]
    psd = Band(bottom - r["pSD.i"], rows.pmos_psd.top)
    return {"Gat.b":  pad_bottom - rows.poly_top,
            "NW.c":   bottom - rows.nwell.bottom,
            "pSD.i":  psd.top - top,
            "pSD.j":  psd.bottom - rows.nmos.top,
            "pSD.d1": rows.ntap_activ.bottom - psd.top,
            "NW.e":   rows.nwell.top - rows.ntap_activ.top}


def test_pmos_band_clears(rows):
    for name, value in pmos_clearances(rows, rows.pmos.bottom, rows.pmos.top).items():
        assert value >= rows.rules[name] - EPSILON, f"{name}: {value:.3f} um"


# The band edges are the outermost template grid values that hold the pad
# below (Gat.b) and the implant above (pSD.i).
@pytest.mark.parametrize("name, low, high", [("Gat.b", 0.02, 0), ("pSD.i", 0, 0.02)])
def test_pmos_band_limit(rows, name, low, high):
    past = pmos_clearances(rows, rows.pmos.bottom - low, rows.pmos.top + high)[name]
    assert past < rows.rules[name] - EPSILON


@pytest.mark.parametrize("space, refused", [(0.99, False), (0.995, True)])
def test_pmos_finger_narrower_than_activ(space, refused):
    problems = with_rules({"pSD.d1": space}).validate()
    assert any("PMOS band leaves" in message for message in problems) is refused, problems


# pSD.i also sets the implant's lower edge, which must keep pSD.j from the
# NMOS gates below: 0.44 um leaves exactly 0.30 um.
@pytest.mark.parametrize("enclosure, refused", [(0.44, False), (0.445, True)])
def test_pmos_implant_above_nmos(enclosure, refused):
    problems = with_rules({"pSD.i": enclosure}).validate()
    assert any("within pSD.j" in message for message in problems) is refused, problems


def test_tall_finger_max(rows):
    r = rows.rules
    contact_top = rows.nmos.bottom + rows.tall_finger_max + r["Cnt.e"] + r["Cnt.a"]
    assert rows.tall_finger_max == pytest.approx(2.60)
    assert contact_top == pytest.approx(rows.vdd_rail.bottom - r["M1.b"])


#=== Resistor band =============================================================


def test_resistor_stack(rows):
    r = rows.rules
    stack = 2 * r["Rppd.a"] + r["Gat.b"] + 2 * r["Sal.c"]
    assert rows.resistor_stack == pytest.approx(stack)
    assert rows.resistor.height >= stack - EPSILON
    assert rows.validate() == []


# The band is 1.60 um and the stack 1.58 um, so a band 0.02 um shorter
# still holds the stack exactly and the case past the limit is 0.025 um.
@pytest.mark.parametrize("shorter, holds", [(0.02, True), (0.025, False)])
def test_resistor_band_limit(shorter, holds):
    rows = Template()
    rows.resistor = Band(rows.resistor.bottom, round(rows.resistor.top - shorter, 6))
    problems = rows.validate()
    assert any("holds no two rppd bodies" in message for message in problems) is not holds, problems


#=== Bias line =================================================================


def pad_gap(rows):
    half = rows.rail_via_pad / 2
    gaps = []
    for bias in (rows.bias, Band(rows.row_height - rows.bias.top, rows.row_height - rows.bias.bottom)):
        for rail in (0.0, rows.row_height):
            gaps.append(max(rail - half - bias.top, bias.bottom - rail - half))
    return min(gaps)


def test_bias_clears_rail_pads(rows):
    assert rows.bias_track == 2
    assert rows.rail_via_pad == pytest.approx(0.29)
    assert rows.rail_pad_clearance() >= rows.rules["M2.b"] - EPSILON
    assert rows.rail_pad_clearance() == pytest.approx(pad_gap(rows))


@pytest.mark.parametrize("track", [1, 8])
def test_bias_too_near_rail_pad(track):
    rows = Template(bias_track=track)
    assert rows.rail_pad_clearance() < rows.rules["M2.b"]
    with pytest.raises(ValueError, match="from a rail via pad"):
        rows.check()


# A wider pad brings the rail to exactly M2.b from the line, then past it.
@pytest.mark.parametrize("pad, holds", [(1.06, True), (1.07, False)])
def test_rail_pad_limit(pad, holds):
    rows = Template(rail_via_pad=pad)
    assert (rows.rail_pad_clearance() >= rows.rules["M2.b"] - EPSILON) is holds
    assert rows.rail_pad_clearance() == pytest.approx(pad_gap(rows))
    assert any("from a rail via pad" in message for message in rows.validate()) is not holds


@pytest.mark.parametrize("track", [0, 9])
def test_bias_on_rail_refused(track):
    with pytest.raises(ValueError, match="overlaps a rail"):
        Template(bias_track=track).check()


@pytest.mark.parametrize("rail, overlaps", [(1.48, False), (1.49, True)])
def test_rail_overlap_limit(rail, overlaps):
    problems = Template(rail_width=rail).validate()
    assert any("overlaps a rail" in message for message in problems) is overlaps, problems


def test_default_template_accepted(rows):
    assert rows.check() is rows


#=== Keep-out from kit neighbours ==============================================


def kit_psd_overhang(rows):
    import os

    import klayout.db as db

    layout = db.Layout()
    layout.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                             "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    implant, boundary = layout.find_layer(14, 0), layout.find_layer(189, 4)
    assert implant is not None and boundary is not None
    band = (int(rows.resistor.bottom * 1000), int(rows.resistor.top * 1000))
    worst = None
    for cell in layout.each_cell():
        frame = db.Region(cell.begin_shapes_rec(boundary)).bbox()
        if frame.empty():
            continue
        window = db.Box(frame.left - 1000, band[0], frame.right + 1000, band[1])
        shapes = db.Region(cell.begin_shapes_rec(implant)) & db.Region(window)
        if shapes.is_empty():
            continue
        box = shapes.bbox()
        overhang = max(frame.left - box.left, box.right - frame.right)
        worst = overhang if worst is None else max(worst, overhang)
    assert worst is not None, "no kit cell with pSD in the resistor band"
    return worst / 1000


def test_kit_overhang_is_the_kits(rows):
    assert kit_psd_overhang(rows) == pytest.approx(rows.kit_psd_overhang)


def test_kit_nwell_reach_is_the_kits(rows):
    import os

    import klayout.db as db

    layout = db.Layout()
    layout.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                             "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    well, boundary = layout.find_layer(31, 0), layout.find_layer(189, 4)
    reach = []
    for cell in layout.each_cell():
        frame = db.Region(cell.begin_shapes_rec(boundary)).bbox()
        shapes = db.Region(cell.begin_shapes_rec(well))
        if frame.empty() or shapes.is_empty():
            continue
        box = shapes.bbox()
        reach.append(max(frame.left - box.left, box.right - frame.right))
    assert len(reach) > 50
    assert max(reach) / 1000 == pytest.approx(rows.kit_nwell_reach)


def test_nwell_keeps_clear_of_kit_cells(rows):
    assert rows.edge_margin("NWell") - rows.kit_nwell_reach >= rows.rules["NW.b"] - 1e-9
    assert rows.edge_margin("NWell") - 0.005 - rows.kit_nwell_reach < rows.rules["NW.b"]


@pytest.mark.parametrize("layer, rule", [("pSD", "pSD.b"), ("EXTBlock", "EXTB.c")])
def test_resistor_implant_keeps_clear_of_kit_cells(rows, layer, rule):
    assert rows.edge_margin(layer) - rows.kit_psd_overhang >= rows.rules[rule] - 1e-9


def test_larger_kit_overhang_moves_the_keep_out():
    wider = Template(kit_psd_overhang=0.175)
    assert wider.edge_margin("pSD") - 0.175 >= wider.rules["pSD.b"] - 1e-9
    assert wider.edge_margin("pSD") > Template().edge_margin("pSD")


def test_unknown_layer_has_no_margin(rows):
    with pytest.raises(KeyError):
        rows.edge_margin("TopMetal2")


#=== NWell band ================================================================


def test_nwell_band_values(rows):
    assert (rows.nwell_band.bottom, rows.nwell_band.top) == (3.39, 4.17)
    assert rows.nwell_band.bottom == pytest.approx(rows.ntap_activ.bottom - rows.rules["NW.e"])


# A taller finger brings the strip's Activ within NW.d of the band.
@pytest.mark.parametrize("finger, refused", [(0.0, False), (0.005, True)])
def test_nwell_band_against_the_tallest_strip(finger, refused):
    from ignis_cml import template
    rows = template.Template()
    rows.tallest_activ = round(rows.tallest_activ + finger, 6)
    found = [p for p in rows.validate() if "NWell band" in p]
    assert bool(found) is refused
