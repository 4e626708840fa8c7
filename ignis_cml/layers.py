#-------------------------------------------------------------------------------
# layers.py           kit layer names and GDS numbers
#-------------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "SalBlock":   (28, 0),
    "NWell":      (31, 0),
    "EXTBlock":   (111, 0),
    "PolyRes":    (128, 0),
    "prBoundary": (189, 4),
}

FORBIDDEN = {
    "BiWind":  (3, 0),
    "PEmWind": (11, 0),
    "BasPoly": (13, 0),
    "DeepCo":  (35, 0),
    "PEmPoly": (53, 0),
    "EmPoly":  (55, 0),
    "LDMOS":   (57, 0),
    "PBiWind": (58, 0),
    "NoDRC":   (62, 0),
    "Flash":   (71, 0),
    "ColWind": (139, 0),
}


def forbidden_numbers():
    return {number: name for name, number in FORBIDDEN.items()}
