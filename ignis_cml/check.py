#-------------------------------------------------------------------------------
# check.py            compactor's own check of finished shapes
#-------------------------------------------------------------------------------

import klayout.db as db

from .layers import FORBIDDEN
from .rules import PARAMETERS


def nm(value):
    return int(round(value * 1000))


def region(cell, name):
    shapes = db.Region()
    for x0, y0, x1, y1, _ in cell.boxes.get(name, []):
        shapes.insert(db.Box(x0, y0, x1, y1))
    shapes.merge()
    return shapes


def _where(pairs, limit=3):
    places = []
    for pair in pairs.each():
        box = pair.bbox()
        places.append(f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})")
        if len(places) == limit:
            break
    return ", ".join(places)


def _report(problems, rule, pairs):
    if not pairs.is_empty():
        problems.append(f"{rule}: {pairs.count()} at {_where(pairs)}")


def _enclosed(inner, outer, either):
    """Shapes of inner not enclosed by outer with `either` on two opposite sides."""
    misses = db.Region()
    for polygon in inner.each():
        box = polygon.bbox()
        wide = db.Region(box.enlarged(either, 0)) - outer
        tall = db.Region(box.enlarged(0, either)) - outer
        if not wide.is_empty() and not tall.is_empty():
            misses.insert(box)
    return misses


def check(cell, rules):
    r = {name: nm(value) for name, value in rules.items()}
    parameters = {name: nm(value) for name, value in PARAMETERS.items()}
    problems = []

    activ = region(cell, "Activ")
    poly = region(cell, "GatPoly")
    contact = region(cell, "Cont")
    metal1 = region(cell, "Metal1")
    metal2 = region(cell, "Metal2")
    via1 = region(cell, "Via1")
    salblock = region(cell, "SalBlock")
    extblock = region(cell, "EXTBlock")
    implant = region(cell, "pSD")
    nwell = region(cell, "NWell")

    #=== Width and spacing =====================================================

    for name, shapes, width, space in (
            ("Act", activ, "Act.a", "Act.b"),
            ("Gat", poly, "Gat.a", "Gat.b"),
            ("M1", metal1, "M1.a", "M1.b"),
            ("M2", metal2, "M2.a", "M2.b"),
            ("Sal", salblock, "Sal.a", "Sal.b"),
            ("EXTB", extblock, "EXTB.a", "EXTB.b"),
            ("pSD", implant, "pSD.a", "pSD.b"),
            ("NW", nwell, "NW.a", "NW.b")):
        _report(problems, width, shapes.width_check(r[width]))
        _report(problems, space, shapes.space_check(r[space]))

    # unshielded, or a wide line hides a second wide line from itself
    wide = metal1.sized(-parameters["M1_e_w"] // 2).sized(parameters["M1_e_w"] // 2)
    _report(problems, "M1.e", metal1.separation_check(
        wide, r["M1.e"], False, db.Metrics.Projection, None, parameters["M1_e_cr"] + 1, None,
        False))

    for name, shapes, least in (("M1.d", metal1, "M1.d"), ("M2.d", metal2, "M2.d")):
        limit = int(round(rules[least] * 1e6))
        for polygon in shapes.each():
            if polygon.area() < limit:
                box = polygon.bbox()
                problems.append(f"{name}: area {polygon.area() / 1e6:.4f} um2 at "
                                f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})")

    for name, shapes, size, space in (("Cnt", contact, "Cnt.a", "Cnt.b"),
                                      ("V1", via1, "V1.a", "V1.b")):
        for polygon in shapes.each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != r[size] or box.height() != r[size]:
                problems.append(f"{size}: cut of {box.width() / 1000:.3f} by "
                                f"{box.height() / 1000:.3f} at ({box.left / 1000:.3f}, "
                                f"{box.bottom / 1000:.3f})")
        _report(problems, space, shapes.space_check(r[space]))

    #=== Enclosure =============================================================

    on_activ = contact & activ
    on_poly = contact - activ
    _report(problems, "Cnt.c", activ.enclosing_check(on_activ, r["Cnt.c"]))
    _report(problems, "Cnt.d", poly.enclosing_check(on_poly, r["Cnt.d"]))
    outside = (contact - metal1)
    if not outside.is_empty():
        problems.append(f"M1.c: {outside.count()} contacts not under Metal1")
    _report(problems, "M1.c1", _enclosed(contact, metal1, r["M1.c1"]))
    _report(problems, "V1.c", metal1.enclosing_check(via1, r["V1.c"]))
    _report(problems, "V1.c1", _enclosed(via1, metal1, r["V1.c1"]))
    _report(problems, "M2.c", metal2.enclosing_check(via1, r["M2.c"]))
    _report(problems, "M2.c1", _enclosed(via1, metal2, r["M2.c1"]))

    #=== Devices ===============================================================

    gates = poly & activ
    _report(problems, "Gat.d", poly.separation_check(activ, r["Gat.d"]))

    # Gates are grown in y only, so a horizontal gate is refused even with
    # its end caps; the compactor draws none. sized(0, d) alone would read d
    # as the mode and grow nothing.
    endcap = gates.sized(0, r["Gat.c"], 2) - poly
    if not endcap.is_empty():
        problems.append(f"Gat.c: {endcap.count()} gate ends short of the end cap")

    # a separation check passes shapes that overlap
    _report(problems, "Cnt.f", on_activ.separation_check(poly, r["Cnt.f"]))
    _report(problems, "Cnt.f", on_activ & poly)
    _report(problems, "Cnt.g", contact - activ - poly)
    _report(problems, "Cnt.j", contact & gates)
    _report(problems, "Cnt.e", on_poly.separation_check(activ, r["Cnt.e"]))
    _report(problems, "Sal.e", salblock.separation_check(contact, r["Sal.e"]))
    touching = contact & salblock
    if not touching.is_empty():
        problems.append(f"Sal.e: {touching.count()} contacts inside SalBlock")
    unrelated = (activ + poly).merged().not_interacting(salblock)
    _report(problems, "Sal.d", salblock.separation_check(unrelated, r["Sal.d"]))

    #=== Wells and implants ====================================================
    # P+ Activ lies in pSD, N+ Activ outside it; ties are the Activ without
    # a gate on either side of the NWell edge.

    inside = activ & nwell
    outside = activ - nwell
    p_well = inside.overlapping(implant)
    n_tap = inside.not_overlapping(implant)
    n_device = outside.not_overlapping(implant)
    _report(problems, "NW.c", nwell.enclosing_check(p_well, r["NW.c"]))
    _report(problems, "NW.d", nwell.separation_check(n_device, r["NW.d"]))
    _report(problems, "NW.e", nwell.enclosing_check(n_tap, r["NW.e"]))
    _report(problems, "pSD.c", implant.enclosing_check(p_well, r["pSD.c"]))
    _report(problems, "pSD.d", implant.separation_check(n_device, r["pSD.d"]))
    _report(problems, "pSD.d1", implant.separation_check(n_tap, r["pSD.d1"]))
    _report(problems, "pSD.i", implant.enclosing_check(gates & p_well, r["pSD.i"]))
    _report(problems, "pSD.j", implant.separation_check(gates & n_device, r["pSD.j"]))
    _report(problems, "EXTB.c", extblock.separation_check(implant, r["EXTB.c"]))

    #=== Pins and layers =======================================================

    for pin, metal in (("Metal1.pin", metal1), ("Metal2.pin", metal2)):
        loose = region(cell, pin) - metal
        if not loose.is_empty():
            problems.append(f"Pin.e: {pin} shape outside its metal at "
                            f"{loose.bbox().left / 1000:.3f}, {loose.bbox().bottom / 1000:.3f}")

    for name in FORBIDDEN:
        if cell.boxes.get(name):
            problems.append(f"forbidden layer {name} drawn")
    return problems
