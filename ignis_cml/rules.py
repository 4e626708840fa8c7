#-------------------------------------------------------------------------------
# rules.py            kit rule values used by the compactor
#-------------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"

#=== Rule table ================================================================
# Values in um (areas in um2), under the names of the kit's layout rules.

RULES = {
    "grid":    0.005,
    "Act.a":   0.15,
    "Act.b":   0.21,
    "Gat.a":   0.13,
    "Gat.b":   0.18,
    "Gat.c":   0.18,
    "Gat.d":   0.07,
    "Cnt.a":   0.16,
    "Cnt.b":   0.18,
    "Cnt.c":   0.07,
    "Cnt.d":   0.07,
    "Cnt.e":   0.14,
    "Cnt.f":   0.11,
    "pSD.a":   0.31,
    "pSD.b":   0.31,
    "pSD.c":   0.18,
    "pSD.c1":  0.03,
    "pSD.d":   0.18,
    "pSD.d1":  0.03,
    "pSD.i":   0.30,
    "pSD.j":   0.30,
    "pSD.k":   0.25,
    "NW.a":    0.62,
    "NW.b":    0.62,
    "NW.c":    0.31,
    "NW.d":    0.31,
    "NW.e":    0.24,
    "Sal.a":   0.42,
    "Sal.b":   0.42,
    "Sal.c":   0.20,
    "Sal.d":   0.20,
    "Sal.e":   0.20,
    "EXTB.a":  0.31,
    "EXTB.b":  0.31,
    "EXTB.c":  0.31,
    "Rppd.a":  0.50,
    "Rppd.b":  0.18,
    "Rppd.c":  0.20,
    "Rppd.d":  0.18,
    "Rppd.e":  0.50,
    "M1.a":    0.16,
    "M1.b":    0.18,
    "M1.c":    0.00,
    "M1.c1":   0.05,
    "M1.d":    0.09,
    "M1.e":    0.22,
    "V1.a":    0.19,
    "V1.b":    0.22,
    "V1.c":    0.01,
    "V1.c1":   0.05,
    "M2.a":    0.20,
    "M2.b":    0.21,
    "M2.c":    0.005,
    "M2.c1":   0.05,
    "M2.d":    0.144,
}

# Qualifiers of rules, under the value file's own keys: M1.e applies where a
# line is wider than M1_e_w and runs parallel for more than M1_e_cr.
PARAMETERS = {
    "M1_e_w":  0.30,
    "M1_e_cr": 1.00,
}

#=== Deck names ================================================================
# The deck keeps Metal2 to Metal5 once, as Mn_*, and forms M2.b and the
# others at run time, so those names are mapped here and nowhere else.

METAL_N = {f"M{n}.{suffix}": f"Mn_{suffix}"
           for n in (2, 3, 4, 5)
           for suffix in ("a", "b", "c", "d", "e", "f", "g", "i", "j", "k")}

# Some rules have no entry in the value file and are written into the
# deck's own rule text instead, as in M2.c1 ("... = 0.05").
DECK_TEXT = re.compile(r"""output\(\s*["']([A-Za-z0-9_.]+)["']\s*,\s*"[^"]*?=\s*([0-9.]+)\s*(?:µm|um)?\s*"\s*\)""")


def deck_key(name):
    """Key of a rule in the kit's rule value file."""
    if name in METAL_N:
        return METAL_N[name]
    return name.replace(".", "_")


def deck_file(kit=KIT):
    if kit != KIT:
        raise ValueError(f"no rule deck for kit {kit!r}; this table is for {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = (Path(root) / kit / "libs.tech" / "klayout" / "tech" / "drc"
            / "rule_decks" / "sg13g2_tech_default.json")
    if not path.is_file():
        raise FileNotFoundError(path)
    return path


def deck_values(kit=KIT):
    data = json.loads(deck_file(kit).read_text())
    values = data.get("drc_rules")
    if not isinstance(values, dict) or not values:
        raise ValueError(f"{deck_file(kit)}: no drc_rules table")
    return values


def deck_folder(kit=KIT):
    return deck_file(kit).parent


def deck_text_values(kit=KIT):
    """Rule values written as literals in the deck's rule descriptions."""
    found = {}
    decks = sorted(deck_folder(kit).rglob("*.drc"))
    if not decks:
        raise FileNotFoundError(f"{deck_folder(kit)}: no rule decks")
    for deck in decks:
        for name, value in DECK_TEXT.findall(deck.read_text(errors="replace")):
            found.setdefault(name, float(value.rstrip(".")))
    return found


def compare(table, values, literals=None):
    """Differences between a rule table and the deck's values, as messages."""
    problems = []
    literals = literals or {}
    for name, value in table.items():
        key = deck_key(name)
        if key in values:
            deck = values[key]
        elif name in literals:
            deck = literals[name]
        else:
            problems.append(f"{name}: not in the deck (looked for {key})")
            continue
        if not isinstance(deck, (int, float)) or abs(deck - value) > 1e-9:
            problems.append(f"{name}: table {value}, deck {deck}")
    return problems
