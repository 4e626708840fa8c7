#-------------------------------------------------------------------------------
# template.py         row template of the CML cells
#-------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from . import rules as rule_table

TEMPLATE_GRID = 0.02
MANUFACTURING_GRID = 0.005


def up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def down(value, grid):
    return round(math.floor(round(value / grid, 6)) * grid, 6)


def snap(value, grid=MANUFACTURING_GRID):
    return round(round(value / grid) * grid, 6)


@dataclass(frozen=True)
class Band:
    bottom: float
    top: float

    @property
    def height(self):
        return round(self.top - self.bottom, 6)


@dataclass
class Template:
    rules: dict = field(default_factory=lambda: dict(rule_table.RULES))
    bias_track: int = 2

    #=== Row and site ==========================================================

    site_width: float = 0.48
    row_height: float = 3.78
    rail_width: float = 0.44
    kit_nwell_bottom: float = 1.75
    kit_nwell_overhang: float = 0.24
    rail_via_pad: float = 0.29

    # kit cells' pSD reaches up to this far past their sides at the heights
    # of the resistor band (sg13g2_buf_2 among others)
    kit_psd_overhang: float = 0.16

    # and their NWell this far (sg13g2_dlhq_1 and sg13g2_slgcp_1)
    kit_nwell_reach: float = 0.30

    def __post_init__(self):
        r = self.rules

        # tracks
        self.track_pitch = up(r["M2.a"] + r["M2.b"], TEMPLATE_GRID)
        self.track_count = int(round(self.row_height / self.track_pitch))
        self.vertical_pitch = self.site_width
        self.signal_tracks = tuple(range(3, 8))

        # rails and ties
        self.vss_rail = Band(-self.rail_width / 2, self.rail_width / 2)
        self.vdd_rail = Band(self.row_height - self.rail_width / 2,
                             self.row_height + self.rail_width / 2)
        self.tie_activ = Band(-0.15, 0.15)
        self.tie_psd = Band(-0.15 - r["pSD.c1"], 0.15 + r["pSD.c1"])
        self.tie_psd_overhang = 0.065
        self.ntap_activ = Band(3.63, 3.93)

        # NMOS band: the lower edge clears Gat.d below a Gat.c end cap and
        # pSD.j from the tie's implant; the upper edge keeps NW.d from a
        # neighbouring kit cell's NWell
        by_poly = self.tie_activ.top + r["Gat.d"] + r["Gat.c"]
        by_implant = self.tie_psd.top + r["pSD.j"]
        self.nmos = Band(up(max(by_poly, by_implant), TEMPLATE_GRID),
                         down(self.kit_nwell_bottom - r["NW.d"], TEMPLATE_GRID))
        self.poly_top = round(self.nmos.top + r["Gat.c"], 6)

        # widest finger: its gate contact sits Cnt.e above the Activ, on a
        # poly pad that must stay below the end caps' limit
        self.finger_max = down(self.poly_top - r["Cnt.d"] - r["Cnt.a"] - r["Cnt.e"]
                               - self.nmos.bottom, MANUFACTURING_GRID)

        # resistor band: two rppd bodies side by side, Sal.d from the gates
        self.resistor = Band(up(self.poly_top + r["Sal.d"], TEMPLATE_GRID),
                             down(self.ntap_activ.bottom - r["Sal.d"], TEMPLATE_GRID))
        self.resistor_stack = round(2 * r["Rppd.a"] + r["Gat.b"] + 2 * r["Sal.c"], 6)

        # tall NMOS strips: a finger fills the row up to a gate pad whose
        # Metal1 keeps M1.b from the VDD rail
        self.tall_finger_max = down(self.vdd_rail.bottom - r["M1.b"] - r["Cnt.a"] - r["Cnt.e"]
                                    - self.nmos.bottom, MANUFACTURING_GRID)

        # NWell of cells with PMOS, NW.e around the ntap under VDD
        self.nwell = Band(self.kit_nwell_bottom, round(self.ntap_activ.top + r["NW.e"], 6))

        # NWell band of every cell along VDD, NW.e around the ntap, so that kit
        # cells' wells in rows flipped across the rail never meet in a notch
        self.nwell_band = Band(round(self.ntap_activ.bottom - r["NW.e"], 6), self.nwell.top)
        self.tallest_activ = round(self.nmos.bottom + self.tall_finger_max, 6)

        # PMOS band: gate pads below the Activ keep Gat.b from the NMOS gate
        # poly; the pSD keeps pSD.d1 from the ntap and encloses the gates by
        # pSD.i
        self.pmos_pad_bottom = round(self.poly_top + r["Gat.b"], 6)
        by_pad = self.pmos_pad_bottom + r["Cnt.d"] + r["Cnt.a"] + r["Cnt.e"]
        by_well = self.nwell.bottom + r["NW.c"]
        pmos_bottom = up(max(by_pad, by_well), TEMPLATE_GRID)
        psd_top = round(self.ntap_activ.bottom - r["pSD.d1"], 6)
        self.pmos_psd = Band(round(pmos_bottom - r["pSD.i"], 6), psd_top)
        self.pmos = Band(pmos_bottom, down(psd_top - max(r["pSD.i"], r["pSD.c"]), TEMPLATE_GRID))
        self.pmos_finger_max = self.pmos.height

        # bias line
        self.bias_y = self.track_y(self.bias_track)
        self.bias_width = r["M2.a"]
        self.bias = Band(round(self.bias_y - self.bias_width / 2, 6),
                         round(self.bias_y + self.bias_width / 2, 6))

    #=== Cell edges ============================================================

    def edge_margin(self, layer):
        """Least distance of a layer's shapes from a cell side."""
        r = self.rules
        half = {"Activ": "Act.b", "GatPoly": "Gat.b", "PolyRes": "Gat.b", "Cont": "Cnt.b",
                "Metal1": "M1.b", "Via1": "V1.b", "SalBlock": "Sal.b"}
        if layer in half:
            return up(r[half[layer]] / 2, MANUFACTURING_GRID)
        if layer == "pSD":
            return up(self.kit_psd_overhang + r["pSD.b"], TEMPLATE_GRID)
        if layer == "EXTBlock":
            return up(self.kit_psd_overhang + r["EXTB.c"], TEMPLATE_GRID)
        if layer == "NWell":
            return up(self.kit_nwell_reach + r["NW.b"], TEMPLATE_GRID)
        if layer == "Metal2":
            return up(r["M2.b"] / 2, MANUFACTURING_GRID)
        raise KeyError(f"no edge margin for {layer}")

    #=== Derived positions =====================================================

    def track_y(self, track):
        return round(track * self.track_pitch, 6)

    def rail_pad_clearance(self):
        """Least Metal2 gap from the bias line to a rail via pad, either flip."""
        half = self.rail_via_pad / 2
        gaps = []
        for bias in (self.bias, Band(self.row_height - self.bias.top,
                                     self.row_height - self.bias.bottom)):
            for rail_y in (0.0, self.row_height):
                pad = Band(rail_y - half, rail_y + half)
                if bias.top <= pad.bottom:
                    gaps.append(pad.bottom - bias.top)
                elif bias.bottom >= pad.top:
                    gaps.append(bias.bottom - pad.top)
                else:
                    gaps.append(-1.0)
        return round(min(gaps), 6)

    def validate(self):
        """Refuse a template that breaks its own rules."""
        r = self.rules
        problems = []
        if abs(self.track_count * self.track_pitch - self.row_height) > 1e-9:
            problems.append(f"{self.track_count} tracks of {self.track_pitch} do not fill the row")
        if self.bias.bottom < self.vss_rail.top or self.bias.top > self.vdd_rail.bottom:
            problems.append(f"bias line on track {self.bias_track} overlaps a rail")
        if self.rail_pad_clearance() < r["M2.b"]:
            problems.append(f"bias line {self.rail_pad_clearance()} um from a rail via pad, "
                            f"M2.b is {r['M2.b']}")
        if self.bias_track in self.signal_tracks:
            problems.append(f"bias line on signal track {self.bias_track}")
        if self.resistor.height < self.resistor_stack:
            problems.append(f"resistor band {self.resistor.height} um holds no two rppd bodies "
                            f"({self.resistor_stack} um)")
        if self.nmos.height < r["Act.a"]:
            problems.append("NMOS band is empty")
        if self.finger_max < r["Act.a"]:
            problems.append(f"gate pads leave fingers of {self.finger_max} um")
        if self.pmos_finger_max < r["Act.a"]:
            problems.append(f"PMOS band leaves fingers of {self.pmos_finger_max} um")
        if self.pmos_psd.bottom < self.nmos.top + max(r["pSD.j"], r["pSD.d"]) - 1e-9:
            problems.append(f"PMOS pSD at {self.pmos_psd.bottom} um is within pSD.j of the "
                            f"NMOS band")
        if self.nwell_band.height < r["NW.a"] - 1e-9:
            problems.append(f"NWell band of {self.nwell_band.height} um is under NW.a")
        if self.nwell_band.bottom < self.tallest_activ + r["NW.d"] - 1e-9:
            problems.append(f"NWell band at {self.nwell_band.bottom} um is within NW.d of a "
                            f"tall strip's Activ at {self.tallest_activ} um")
        return problems

    def check(self):
        problems = self.validate()
        if problems:
            raise ValueError("template refused: " + "; ".join(problems))
        return self


def default():
    return Template().check()
