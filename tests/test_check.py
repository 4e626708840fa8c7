#-------------------------------------------------------------------------------
# test_check.py       own check rules at and past their limits
#-------------------------------------------------------------------------------

import ast
import re
from pathlib import Path

import pytest

from ignis_cml import check
from ignis_cml.compact import Cell
from ignis_cml.layers import FORBIDDEN
from ignis_cml.rules import PARAMETERS, RULES

#=== Rule values in nm =========================================================

RULE = {name: round(value * 1000) for name, value in RULES.items()}
PARAMETER = {name: round(value * 1000) for name, value in PARAMETERS.items()}
GRID = RULE["grid"]

MARGIN = 100
REACH = 600
RUN = 1200


#=== Geometry ==================================================================


def square(x, y, size):
    return (x, y, x + size, y + size)


def around(box, left, bottom, right, top):
    x0, y0, x1, y1 = box
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


def grow(box, margin):
    return around(box, margin, margin, margin, margin)


def hull(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def bar(layer, width):
    return {layer: [(1000, 1000, 1000 + width, 2000)]}


def pair(layer, space, size=600):
    left = square(1000, 1000, size)
    return {layer: [left, square(left[2] + space, 1000, size)]}


def beside(box, space, size):
    return square(box[2] + space, box[1], size)


def contacts(*cuts, activ=None, poly=None, metal=None):
    join = hull(cuts)
    shapes = {"Cont": list(cuts), "Metal1": [metal or grow(join, MARGIN)]}
    if poly:
        shapes["GatPoly"] = [poly]
    else:
        shapes["Activ"] = [activ or grow(join, MARGIN)]
    return shapes


def vias(*cuts, metal1=None, metal2=None):
    join = hull(cuts)
    return {"Via1": list(cuts),
            "Metal1": [metal1 or grow(join, MARGIN)],
            "Metal2": [metal2 or grow(join, MARGIN)]}


ACTIVE = (1000, 1000, 2000, 1500)


def gate(x=1400, length=RULE["Gat.a"], bottom=RULE["Gat.c"], top=RULE["Gat.c"]):
    return {"Activ": [ACTIVE],
            "GatPoly": [(x, ACTIVE[1] - bottom, x + length, ACTIVE[3] + top)]}


def contact_beside_gate(space, x=1400):
    cut = (x - space - RULE["Cnt.a"], 1170, x - space, 1170 + RULE["Cnt.a"])
    return {**gate(x), "Cont": [cut], "Metal1": [grow(cut, MARGIN)]}


def contact_above_gate(space, x=1350):
    size = RULE["Cnt.a"]
    enclosure = RULE["Cnt.d"]
    cut = square(x + enclosure, ACTIVE[3] + space, size)
    cap = RULE["Cnt.e"] + size + enclosure
    return {**gate(x, size + 2 * enclosure, top=cap), "Cont": [cut],
            "Metal1": [grow(cut, MARGIN)]}


def contact_on_gate():
    size = RULE["Cnt.a"]
    poly = (1400, ACTIVE[1] - RULE["Gat.c"], 1400 + size + 2 * RULE["Cnt.d"],
            ACTIVE[3] + RULE["Gat.c"])
    cut = square(poly[0] + RULE["Cnt.d"], 1170, size)
    return {"Activ": [ACTIVE], "GatPoly": [poly], "Cont": [cut], "Metal1": [grow(cut, MARGIN)]}


def horizontal_gate():
    cap = RULE["Gat.c"]
    return {"Activ": [ACTIVE],
            "GatPoly": [(ACTIVE[0] - cap, 1200, ACTIVE[2] + cap, 1200 + RULE["Gat.a"])]}


def wide_pair(width, space, run, other=RULE["M1.a"]):
    wide = (1000, 1000, 3000, 1000 + width)
    bottom = wide[3] + space
    return {"Metal1": [wide, (1000, bottom, 1000 + run, bottom + other)]}


def area_box(layer, rule, width):
    height = round(RULES[rule] * 1e6) // width
    assert width * height == round(RULES[rule] * 1e6)
    return {layer: [(1000, 1000, 1000 + width, 1000 + height)]}


def shrunk(shapes, layer, step):
    x0, y0, x1, y1 = shapes[layer][0]
    return {**shapes, layer: [(x0, y0, x1, y1 - step)]}


def well(activ, implant=None, margin=RULE["NW.c"]):
    """An Activ in an NWell, P+ where an implant is given."""
    shapes = {"Activ": [activ], "NWell": [grow(activ, margin)]}
    if implant:
        shapes["pSD"] = [implant]
    return shapes


def pfet(implant_bottom):
    """A PFET whose pSD starts implant_bottom below its gate."""
    activ = (1000, 1000, 2000, 1500)
    gate_poly = (1400, activ[1] - RULE["Gat.c"], 1400 + RULE["Gat.a"], activ[3] + RULE["Gat.c"])
    implant = (activ[0] - RULE["pSD.c"], activ[1] - implant_bottom,
               activ[2] + RULE["pSD.c"], activ[3] + RULE["pSD.i"])
    return {**well(activ, implant), "GatPoly": [gate_poly]}


def nfet_under(space):
    """An NFET with a pSD box space above its gate."""
    return {**gate(), "pSD": [square(1200, ACTIVE[3] + space, 600)]}


def resistor_head(space):
    """A contact on poly that runs on under a SalBlock space beyond the cut."""
    block = beside(CUT, space, 500)
    poly = (CUT[0] - RULE["Cnt.d"], CUT[1] - RULE["Cnt.d"], block[2], CUT[3] + RULE["Cnt.d"])
    return {**contacts(CUT, poly=poly), "SalBlock": [block]}


def apart(first, second, space, size=600):
    """Two squares, the second space right of the first."""
    one = square(1000, 1000, size)
    return {first: [one], second: [beside(one, space, size)]}


CUT = square(1000, 1000, RULE["Cnt.a"])
VIA = square(1000, 1000, RULE["V1.a"])
PLATE = (1000, 1000, 1400, 1400)
P_ACTIV = (1000, 1000, 1600, 1400)


#=== Cases =====================================================================

#  layer       width     space
LONE_LAYERS = [
    ("Activ",    "Act.a",  "Act.b"),
    ("GatPoly",  "Gat.a",  "Gat.b"),
    ("Metal1",   "M1.a",   "M1.b"),
    ("Metal2",   "M2.a",   "M2.b"),
    ("SalBlock", "Sal.a",  "Sal.b"),
    ("EXTBlock", "EXTB.a", "EXTB.b"),
    ("pSD",      "pSD.a",  "pSD.b"),
    ("NWell",    "NW.a",   "NW.b"),
]


def case(rule, form, flagged, shapes):
    label = rule.split(":")[0].split()[-1]
    return pytest.param(rule, flagged, shapes, id=f"{label}-{form}")


CASES = []

for layer, width, space in LONE_LAYERS:
    CASES += [
        case(width, "at",   False, bar(layer, RULE[width])),
        case(width, "past", True,  bar(layer, RULE[width] - GRID)),
        case(space, "at",   False, pair(layer, RULE[space], max(600, RULE[width]))),
        case(space, "past", True,  pair(layer, RULE[space] - GRID, max(600, RULE[width]))),
    ]

WIDE = PARAMETER["M1_e_w"]
SPAN = PARAMETER["M1_e_cr"]
NEAR = RULE["M1.e"] - GRID

M1_C, M1_C1 = RULE["M1.c"], RULE["M1.c1"]
V1_C, V1_C1 = RULE["V1.c"], RULE["V1.c1"]
M2_C, M2_C1 = RULE["M2.c"], RULE["M2.c1"]

CASES += [
    # wide metal
    case("M1.e", "at",         False, wide_pair(440, RULE["M1.e"], RUN)),
    case("M1.e", "past",       True,  wide_pair(440, NEAR, RUN)),
    case("M1.e", "width-at",   False, wide_pair(WIDE, NEAR, RUN)),
    case("M1.e", "width-past", True,  wide_pair(WIDE + GRID, NEAR, RUN)),
    case("M1.e", "run-at",     False, wide_pair(440, NEAR, SPAN)),
    case("M1.e", "run-past",   True,  wide_pair(440, NEAR, SPAN + GRID)),
    case("M1.e", "both-at",    False, wide_pair(440, RULE["M1.e"], RUN, 440)),
    case("M1.e", "both-past",  True,  wide_pair(440, NEAR, RUN, 440)),

    # area
    case("M1.d", "at",   False, area_box("Metal1", "M1.d", 300)),
    case("M1.d", "past", True,  shrunk(area_box("Metal1", "M1.d", 300), "Metal1", GRID)),
    case("M2.d", "at",   False, area_box("Metal2", "M2.d", 400)),
    case("M2.d", "past", True,  shrunk(area_box("Metal2", "M2.d", 400), "Metal2", GRID)),

    # cut size and spacing
    case("Cnt.a", "at",         False, contacts(CUT)),
    case("Cnt.a", "past-small", True,  contacts(around(CUT, 0, 0, -GRID, 0))),
    case("Cnt.a", "past-large", True,  contacts(around(CUT, 0, 0, GRID, 0))),
    case("Cnt.b", "at",         False, contacts(CUT, beside(CUT, RULE["Cnt.b"], RULE["Cnt.a"]))),
    case("Cnt.b", "past",       True,  contacts(CUT, beside(CUT, RULE["Cnt.b"] - GRID, RULE["Cnt.a"]))),
    case("V1.a",  "at",         False, vias(VIA)),
    case("V1.a",  "past-small", True,  vias(around(VIA, 0, 0, -GRID, 0))),
    case("V1.a",  "past-large", True,  vias(around(VIA, 0, 0, GRID, 0))),
    case("V1.b",  "at",         False, vias(VIA, beside(VIA, RULE["V1.b"], RULE["V1.a"]))),
    case("V1.b",  "past",       True,  vias(VIA, beside(VIA, RULE["V1.b"] - GRID, RULE["V1.a"]))),

    # contact enclosure
    case("Cnt.c", "at",   False, contacts(CUT, activ=grow(CUT, RULE["Cnt.c"]))),
    case("Cnt.c", "past", True,  contacts(CUT, activ=around(grow(CUT, RULE["Cnt.c"]), -GRID, 0, 0, 0))),
    case("Cnt.d", "at",   False, contacts(CUT, poly=grow(CUT, RULE["Cnt.d"]))),
    case("Cnt.d", "past", True,  contacts(CUT, poly=around(grow(CUT, RULE["Cnt.d"]), -GRID, 0, 0, 0))),

    # A contact short of its Metal1 misses M1.c1 as well.
    case("M1.c",  "at",              False, contacts(CUT, metal=around(CUT, M1_C, REACH, M1_C, REACH))),
    case("M1.c",  "past",            True,  contacts(CUT, metal=around(CUT, M1_C - GRID, REACH, MARGIN, REACH))),
    case("M1.c1", "at-horizontal",   False, contacts(CUT, metal=around(CUT, M1_C1, 0, REACH, 0))),
    case("M1.c1", "past-horizontal", True,  contacts(CUT, metal=around(CUT, M1_C1 - GRID, 0, REACH, 0))),
    case("M1.c1", "at-vertical",     False, contacts(CUT, metal=around(CUT, 0, M1_C1, 0, REACH))),
    case("M1.c1", "past-vertical",   True,  contacts(CUT, metal=around(CUT, 0, M1_C1 - GRID, 0, REACH))),

    # via enclosure
    case("V1.c",  "at",              False, vias(VIA, metal1=around(VIA, V1_C, V1_C1, MARGIN, REACH))),
    case("V1.c",  "past",            True,  vias(VIA, metal1=around(VIA, V1_C - GRID, V1_C1, MARGIN, REACH))),
    case("V1.c1", "at-horizontal",   False, vias(VIA, metal1=around(VIA, V1_C1, V1_C, REACH, V1_C))),
    case("V1.c1", "past-horizontal", True,  vias(VIA, metal1=around(VIA, V1_C1 - GRID, V1_C, REACH, V1_C))),
    case("V1.c1", "at-vertical",     False, vias(VIA, metal1=around(VIA, V1_C, V1_C1, V1_C, REACH))),
    case("V1.c1", "past-vertical",   True,  vias(VIA, metal1=around(VIA, V1_C, V1_C1 - GRID, V1_C, REACH))),
    case("M2.c",  "at",              False, vias(VIA, metal2=around(VIA, M2_C, M2_C1, MARGIN, REACH))),
    case("M2.c",  "past",            True,  vias(VIA, metal2=around(VIA, M2_C - GRID, M2_C1, MARGIN, REACH))),
    case("M2.c1", "at-horizontal",   False, vias(VIA, metal2=around(VIA, M2_C1, M2_C, REACH, M2_C))),
    case("M2.c1", "past-horizontal", True,  vias(VIA, metal2=around(VIA, M2_C1 - GRID, M2_C, REACH, M2_C))),
    case("M2.c1", "at-vertical",     False, vias(VIA, metal2=around(VIA, M2_C, M2_C1, MARGIN, REACH))),
    case("M2.c1", "past-vertical",   True,  vias(VIA, metal2=around(VIA, M2_C, M2_C1 - GRID, MARGIN, REACH))),

    # devices
    case("Gat.c", "at",    False, gate()),
    case("Gat.c", "past",  True,  gate(top=RULE["Gat.c"] - GRID)),
    case("Gat.c", "flush", True,  gate(top=0)),
    case("Gat.d", "at",    False, {"Activ": [ACTIVE], "GatPoly": [beside(ACTIVE, RULE["Gat.d"], 500)]}),
    case("Gat.d", "past",  True,  {"Activ": [ACTIVE], "GatPoly": [beside(ACTIVE, RULE["Gat.d"] - GRID, 500)]}),
    case("Cnt.e", "at",    False, contact_above_gate(RULE["Cnt.e"])),
    case("Cnt.e", "past",  True,  contact_above_gate(RULE["Cnt.e"] - GRID)),
    case("Cnt.f", "at",    False, contact_beside_gate(RULE["Cnt.f"])),
    case("Cnt.f", "past",  True,  contact_beside_gate(RULE["Cnt.f"] - GRID)),
    case("Cnt.f", "over",  True,  contact_beside_gate(-GRID)),
    case("Cnt.j", "at",    False, contact_beside_gate(RULE["Cnt.f"])),
    case("Cnt.j", "past",  True,  contact_on_gate()),

    # poly that stops inside the Activ has no end cap at all
    case("Gat.c", "inside", True, gate(bottom=-100)),

    # The check grows gates in y only, so a horizontal gate is refused even
    # with full end caps. The compactor draws none.
    case("Gat.c", "horizontal", True, horizontal_gate()),

    # A contact that leaves its Activ misses Cnt.c as well.
    case("Cnt.g", "at",      False, contacts(CUT)),
    case("Cnt.g", "past",    True,  contacts(CUT, activ=around(CUT, RULE["Cnt.c"], RULE["Cnt.c"],
                                                               RULE["Cnt.c"], -GRID))),
    case("Cnt.g", "nothing", True,  {"Cont": [CUT], "Metal1": [grow(CUT, MARGIN)]}),

    # salicide block, over the poly that holds the contact as on a resistor
    case("Sal.e", "at",     False, resistor_head(RULE["Sal.e"])),
    case("Sal.e", "past",   True,  resistor_head(RULE["Sal.e"] - GRID)),
    case("Sal.e: 1 contacts inside SalBlock",
                  "inside", True,  {**contacts(CUT), "SalBlock": [grow(CUT, 3 * MARGIN)]}),

    # salicide block from unrelated Activ and poly
    case("Sal.d", "Activ-at",     False, apart("SalBlock", "Activ", RULE["Sal.d"])),
    case("Sal.d", "Activ-past",   True,  apart("SalBlock", "Activ", RULE["Sal.d"] - GRID)),
    case("Sal.d", "GatPoly-at",   False, apart("SalBlock", "GatPoly", RULE["Sal.d"])),
    case("Sal.d", "GatPoly-past", True,  apart("SalBlock", "GatPoly", RULE["Sal.d"] - GRID)),

    # NWell around P+ Activ and ties, away from N+ Activ
    case("NW.c", "at",   False, well(P_ACTIV, grow(P_ACTIV, RULE["pSD.c"]))),
    case("NW.c", "past", True,  well(P_ACTIV, grow(P_ACTIV, RULE["pSD.c"]), RULE["NW.c"] - GRID)),
    case("NW.e", "at",   False, well(P_ACTIV, margin=RULE["NW.e"])),
    case("NW.e", "past", True,  well(P_ACTIV, margin=RULE["NW.e"] - GRID)),
    case("NW.d", "at",   False, apart("Activ", "NWell", RULE["NW.d"], 700)),
    case("NW.d", "past", True,  apart("Activ", "NWell", RULE["NW.d"] - GRID, 700)),

    # pSD around P+ Activ and PFET gates, away from N+ Activ and NFET gates
    case("pSD.c",  "at",   False, well(P_ACTIV, grow(P_ACTIV, RULE["pSD.c"]), 400)),
    case("pSD.c",  "past", True,  well(P_ACTIV, around(grow(P_ACTIV, RULE["pSD.c"]), 0, 0, -GRID, 0), 400)),
    case("pSD.i",  "at",   False, pfet(RULE["pSD.i"])),
    case("pSD.i",  "past", True,  pfet(RULE["pSD.i"] - GRID)),
    case("pSD.d",  "at",   False, apart("Activ", "pSD", RULE["pSD.d"])),
    case("pSD.d",  "past", True,  apart("Activ", "pSD", RULE["pSD.d"] - GRID)),
    case("pSD.d1", "at",   False, {**well(P_ACTIV, margin=1200),
                                   "pSD": [beside(P_ACTIV, RULE["pSD.d1"], 500)]}),
    case("pSD.d1", "past", True,  {**well(P_ACTIV, margin=1200),
                                   "pSD": [beside(P_ACTIV, RULE["pSD.d1"] - GRID, 500)]}),
    case("pSD.j",  "at",   False, nfet_under(RULE["pSD.j"])),
    case("pSD.j",  "past", True,  nfet_under(RULE["pSD.j"] - GRID)),

    # resistor block from other pSD
    case("EXTB.c", "at",   False, apart("EXTBlock", "pSD", RULE["EXTB.c"])),
    case("EXTB.c", "past", True,  apart("EXTBlock", "pSD", RULE["EXTB.c"] - GRID)),

    # pins
    case("Pin.e", "Metal1-at",   False, {"Metal1": [PLATE], "Metal1.pin": [PLATE]}),
    case("Pin.e", "Metal1-past", True,  {"Metal1": [PLATE], "Metal1.pin": [around(PLATE, 0, 0, GRID, 0)]}),
    case("Pin.e", "Metal2-at",   False, {"Metal2": [PLATE], "Metal2.pin": [PLATE]}),
    case("Pin.e", "Metal2-past", True,  {"Metal2": [PLATE], "Metal2.pin": [around(PLATE, 0, 0, GRID, 0)]}),
]

# An entry without shapes is the clean form of a forbidden layer.
for name in FORBIDDEN:
    CASES += [
        case(f"forbidden layer {name}", "at",   False, {name: []}),
        case(f"forbidden layer {name}", "past", True,  {name: [PLATE]}),
    ]


#=== Limits ====================================================================


def drawn(shapes):
    cell = Cell("case", 20000, 3780)
    for layer, boxes in shapes.items():
        cell.boxes.setdefault(layer, [])
        for box in boxes:
            cell.add(layer, box)
    return cell


def reports(messages, expected):
    pattern = re.compile(re.escape(expected) + r"(?![\w.])")
    return any(pattern.match(message) for message in messages)


@pytest.mark.parametrize("rule, flagged, shapes", CASES)
def test_limit(rule, flagged, shapes):
    found = check.check(drawn(shapes), RULES)
    if flagged:
        assert reports(found, rule), found
    else:
        assert found == []


def test_empty_cell_clean():
    assert check.check(Cell("case", 20000, 3780), RULES) == []


#=== Coverage of reported rules ================================================

RULE_NAME = re.compile(r"([A-Za-z][A-Za-z0-9]*\.[a-z][0-9]*)(?::|$)")


def reported_rules():
    tree = ast.parse(Path(check.__file__).read_text())
    names = set()
    for node in ast.walk(tree):
        if not isinstance(node, ast.Constant) or not isinstance(node.value, str):
            continue
        found = RULE_NAME.match(node.value)
        if found:
            names.add(found[1])
        if node.value.startswith("forbidden layer"):
            names.update(f"forbidden layer {name}" for name in FORBIDDEN)
    return names


def test_every_rule_has_cases():
    forms = {}
    for param in CASES:
        rule, flagged, _ = param.values
        forms.setdefault(rule.split(":")[0], set()).add(flagged)
    names = reported_rules()
    assert "Act.a" in names and "forbidden layer NoDRC" in names

    missing = sorted(name for name in names if forms.get(name) != {False, True})
    assert not missing, f"rules without a clean and a flagged case: {missing}"
    unknown = sorted(set(forms) - names)
    assert not unknown, f"cases for rules check() does not report: {unknown}"
