#-------------------------------------------------------------------------------
# compact.py          stick sources to cell geometry
#-------------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import stick as stick_reader
from . import template as template_module

LEFT = -1
RIGHT = 10 ** 6

# nets whose pins and labels the frame draws
FRAMED = ("VSS", "VDD", "VBN")


class CompactionError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


@dataclass
class Shape:
    layer: str
    net: str
    left: tuple            # (column, offset in nm)
    right: tuple
    bottom: int
    top: int
    element: int
    role: str = ""         # active or poly for contacts, pin for pin shapes
    strip: int = -1

    @property
    def columns(self):
        return self.left[0], self.right[0]


@dataclass
class Cell:
    name: str
    width: int
    height: int
    boxes: dict = field(default_factory=dict)       # layer -> [(x0, y0, x1, y1, net)]
    pins: dict = field(default_factory=dict)        # net -> direction
    labels: list = field(default_factory=list)      # (layer, text, x, y)
    columns: dict = field(default_factory=dict)

    def add(self, layer, box, net=""):
        self.boxes.setdefault(layer, []).append((*box, net))


#=== Spacing rules between elements ============================================
# (layer, layer) -> rule name; pairs of the same net on a conducting layer
# are taken as meant to connect and get no spacing edge.

PAIR_RULES = {
    ("Activ", "Activ"):     "Act.b",
    ("GatPoly", "GatPoly"): "Gat.b",
    ("GatPoly", "Activ"):   "Gat.d",
    ("Cont", "Cont"):       "Cnt.b",
    ("Metal1", "Metal1"):   "M1.b",
    ("Via1", "Via1"):       "V1.b",
    ("Metal2", "Metal2"):   "M2.b",
    ("NWell", "NWell"):     "NW.b",
    ("NWell", "Activ"):     "NW.d",
    ("pSD", "Activ"):       "pSD.d",
    ("pSD", "pSD"):         "pSD.b",
    ("EXTBlock", "pSD"):    "EXTB.c",
    ("SalBlock", "Activ"):  "Sal.d",
    ("SalBlock", "GatPoly"): "Sal.d",
}

CONDUCTORS = {"GatPoly", "Metal1", "Metal2", "Activ"}


def pair_rule(first, second):
    """Spacing rule between two shapes, or None where none applies. Implant
    and well rules concern NMOS Activ and the PMOS implant only; resistors
    share their pSD, EXTBlock and SalBlock with each other."""
    rule = (PAIR_RULES.get((first.layer, second.layer))
            or PAIR_RULES.get((second.layer, first.layer)))
    by_layer = {first.layer: first, second.layer: second}
    if rule in ("NW.d", "pSD.d") and by_layer["Activ"].role != "n":
        return None
    if rule in ("pSD.b", "EXTB.c") and "pmos" not in (first.role, second.role):
        return None
    if rule == "Sal.d" and (first if second.layer == "SalBlock" else second).strip < 0:
        return None
    return rule


def joined(first, second):
    """Same-net conductors that may touch: anything but single-column Metal
    shapes, or resistor heads, in different columns."""
    if first.layer != second.layer or first.layer not in CONDUCTORS:
        return False
    if first.net != second.net or not first.net:
        return False
    apart = (first.left[0] == first.right[0] and second.left[0] == second.right[0]
             and first.left[0] != second.left[0])
    if first.layer == "GatPoly":
        apart = apart and first.role == second.role == "head"
    return not apart or first.layer == "Activ"


class Compactor:

    def __init__(self, source, template=None):
        self.stick = source
        self.template = template or template_module.default()
        self.rules = {name: nm(value) for name, value in self.template.rules.items()}
        self.shapes = []
        self.element_count = 0
        self.equalities = []
        self.covers = []
        self.wire_bands = {}
        self.heads = {}

    #=== Elements ==============================================================

    def element(self):
        self.element_count += 1
        return self.element_count

    def shape(self, layer, net, left, right, bottom, top, element, role="", strip=-1):
        item = Shape(layer, net, left, right, int(bottom), int(top), element, role, strip)
        self.shapes.append(item)
        return item

    def area(self, name):
        return int(round(self.template.rules[name] * 1e6))

    def track_y(self, track):
        return nm(self.template.track_y(track))

    def landing(self, track):
        half = self.rules["V1.a"] // 2 + self.rules["V1.c"]
        return self.track_y(track) - half, self.track_y(track) + half

    def via_window(self, track):
        """Metal1 that a Via1 on a track needs: V1.c1 above and below."""
        half = self.rules["V1.a"] // 2 + self.rules["V1.c1"]
        return self.track_y(track) - half, self.track_y(track) + half

    def build_strip(self, index, strip):
        if strip.kind != "lower":
            return self.build_device_strip(index, strip)
        rules = self.rules
        template = self.template
        contact = rules["Cnt.a"]
        bottom = nm(template.nmos.bottom)
        top = bottom + nm(strip.width)
        if nm(strip.width) > nm(template.finger_max):
            raise CompactionError(f"{self.stick.path}:{strip.line}: finger width "
                                  f"{strip.width} um is over the template's "
                                  f"{template.finger_max} um")
        items = strip.items
        if not isinstance(items[0], stick_reader.Diffusion) or \
                not isinstance(items[-1], stick_reader.Diffusion):
            raise CompactionError(f"{self.stick.path}:{strip.line}: a strip starts and ends "
                                  f"with a diffusion")
        for a, b in zip(items, items[1:]):
            if type(a) is type(b):
                raise CompactionError(f"{self.stick.path}:{b.line}: diffusions and gates "
                                      f"must alternate")

        bar_bottom = top + rules["Gat.d"]
        bar_top = bar_bottom + rules["Gat.a"]
        pad_contact = (top + rules["Cnt.e"], top + rules["Cnt.e"] + contact)
        pad_top = pad_contact[1] + rules["Cnt.d"]
        half = contact // 2
        gates = {}

        for offset, item in enumerate(items):
            column = strip.column + offset
            here = element = self.element()
            at = lambda dx: (column, dx)

            if isinstance(item, stick_reader.Gate):
                length = nm(item.length)
                gates.setdefault(item.net, []).append((column, length, item))
                poly_top = top + rules["Gat.c"]
                if item.bias or item.pad:
                    poly_top = pad_top
                elif any(not g.bias and g.net == item.net
                         for g in items if isinstance(g, stick_reader.Gate)):
                    poly_top = bar_top
                self.shape("GatPoly", item.net, at(-length // 2), at(length // 2),
                           bottom - rules["Gat.c"], poly_top, here, strip=index)
                if item.pad:
                    self.gate_pad(item, at, length, (bar_bottom, pad_top), pad_contact, here,
                                  index)
                if item.bias:
                    pad = max(length // 2, half + rules["Cnt.d"])
                    self.shape("GatPoly", item.net, at(-pad), at(pad), bar_bottom, pad_top,
                               here, strip=index)
                    self.shape("Cont", item.net, at(-half), at(half), *pad_contact, here,
                               role="poly", strip=index)
                    via = rules["V1.a"] // 2
                    stub = via + rules["V1.c1"]
                    bias_y = nm(template.bias_y)
                    self.shape("Via1", item.net, at(-via), at(via), bias_y - via, bias_y + via,
                               here, strip=index)
                    low, high = sorted((bias_y - via - rules["V1.c"], pad_contact[1]))
                    self.shape("Metal1", item.net, at(-stub), at(stub), low, high, here,
                               strip=index)
                continue

            # diffusion column
            if item.mode == "rail":
                levels = []
                y = bottom + rules["Cnt.c"]
                while y + contact <= top - rules["Cnt.c"]:
                    levels.append(y)
                    y += contact + rules["Cnt.b"]
            elif item.mode == "bus":
                levels = [bottom + rules["Cnt.c"]]
            else:
                levels = [top - rules["Cnt.c"] - contact]
            if not levels:
                raise CompactionError(f"{self.stick.path}:{item.line}: no contact fits")
            for y in levels:
                self.shape("Cont", item.net, at(-half), at(half), y, y + contact, here,
                           role="active", strip=index)

            if item.mode == "rail":
                rail = template.vss_rail if item.net == "VSS" else template.vdd_rail
                if item.net not in ("VSS", "VDD"):
                    raise CompactionError(f"{self.stick.path}:{item.line}: only VSS and VDD "
                                          f"have rails")
                self.shape("Metal1", item.net, at(-half), at(half), nm(rail.bottom),
                           levels[-1] + contact + rules["M1.c1"], here, strip=index)
            elif item.mode == "bus" and not item.track:
                self.shape("Metal1", item.net, at(-half), at(half),
                           levels[0] - rules["M1.c1"], levels[0] + contact + rules["M1.c1"], here,
                           strip=index)
            else:
                # a bus diffusion with a strap also joins its strip's bus below
                if item.mode == "bus":
                    self.shape("Metal1", item.net, at(-half), at(half),
                               levels[0] - rules["M1.c1"], levels[0] + contact + rules["M1.c1"],
                               here, strip=index)
                if item.track not in template.signal_tracks and item.track != 4:
                    raise CompactionError(f"{self.stick.path}:{item.line}: track {item.track} "
                                          f"is no signal track")
                strap = half + rules["M1.c1"]
                self.shape("Metal1", item.net, at(-strap), at(strap), levels[0],
                           self.track_y(item.track) + rules["M1.a"] // 2, here,
                           role=f"up{item.track}", strip=index)

            if item.pad:
                pad = half + rules["Cnt.d"]
                self.shape("GatPoly", item.pad, at(-pad), at(pad), bar_bottom, pad_top, here,
                           strip=index)
                self.shape("Cont", item.pad, at(-half), at(half), *pad_contact, here,
                           role="poly", strip=index)
                landing = self.landing(template.signal_tracks[0])
                metal = half + rules["M1.c1"]
                if item.pad == "VDD":
                    self.shape("Metal1", item.pad, at(-metal), at(metal), pad_contact[0],
                               nm(template.vdd_rail.bottom) + rules["M1.a"], here, role="rail",
                               strip=index)
                    continue
                high = max(pad_contact[1], landing[1])
                low = min(pad_contact[0], landing[0])
                least = -(-self.area("M1.d") // (2 * metal) // 5) * 5
                low = min(low, high - least)
                self.shape("Metal1", item.pad, at(-metal), at(metal), low, high,
                           here, role="pin", strip=index)

        # strip-wide shapes
        whole = self.element()
        first, last = strip.column, strip.column + len(items) - 1
        edge = half + rules["Cnt.c"]
        self.shape("Activ", "", (first, -edge), (last, edge), bottom, top, whole, role="n",
                   strip=index)

        plain = {net: [m for m in members if not m[2].bias] for net, members in gates.items()}
        self.gate_bars(items, first, plain, 1, (bar_bottom, bar_top), whole, index)

        buses = {}
        for offset, item in enumerate(items):
            if isinstance(item, stick_reader.Diffusion) and item.mode == "bus":
                buses.setdefault(item.net, []).append(first + offset)
        for net, columns in buses.items():
            y = bottom + rules["Cnt.c"]
            self.shape("Metal1", net, (columns[0], -half), (columns[-1], half),
                       y - rules["M1.c1"], y + contact + rules["M1.c1"], whole, strip=index)

    def gate_pad(self, item, at, length, span, contact_span, element, index):
        """Poly pad, contact and Metal1 of one gate, the Metal1 reaching its track."""
        rules = self.rules
        half = rules["Cnt.a"] // 2
        pad = max(length // 2, half + rules["Cnt.d"])
        self.shape("GatPoly", item.net, at(-pad), at(pad), *span, element, strip=index)
        self.shape("Cont", item.net, at(-half), at(half), *contact_span, element, role="poly",
                   strip=index)
        window = self.via_window(item.pad)
        metal = half + rules["M1.c1"]
        self.shape("Metal1", item.net, at(-metal), at(metal), min(contact_span[0], window[0]),
                   max(contact_span[1], window[1]), element, role=f"pad{item.pad}", strip=index)

    #=== Tall NMOS and PMOS strips =============================================
    # Both have their gate pads on one side of the Activ: above a tall NMOS
    # strip, below a PMOS strip. Every diffusion column is filled with
    # contacts under a Metal1 strap wide enough for a Via1.

    def build_device_strip(self, index, strip):
        rules = self.rules
        template = self.template
        where = f"{self.stick.path}:{strip.line}"
        contact = rules["Cnt.a"]
        half = contact // 2
        width = nm(strip.width)
        if strip.kind == "tall":
            limit, bottom, side = template.tall_finger_max, nm(template.nmos.bottom), 1
        else:
            limit, bottom, side = template.pmos_finger_max, nm(template.pmos.bottom), -1
        if width > nm(limit):
            raise CompactionError(f"{where}: finger width {strip.width} um is over the "
                                  f"template's {limit} um for {strip.kind} strips")
        top = bottom + width
        items = strip.items
        if not isinstance(items[0], stick_reader.Diffusion) or \
                not isinstance(items[-1], stick_reader.Diffusion):
            raise CompactionError(f"{where}: a strip starts and ends with a diffusion")
        for a, b in zip(items, items[1:]):
            if type(a) is type(b):
                raise CompactionError(f"{self.stick.path}:{b.line}: diffusions and gates "
                                      f"must alternate")

        # distances out from the pad side of the Activ
        edge = top if side > 0 else bottom
        far = bottom if side > 0 else top

        def out(near, distance):
            return tuple(sorted((edge + side * near, edge + side * distance)))

        bar = out(rules["Gat.d"], rules["Gat.d"] + rules["Gat.a"])
        pad_contact = out(rules["Cnt.e"], rules["Cnt.e"] + contact)
        pad_outer = rules["Cnt.e"] + contact + rules["Cnt.d"]
        cap = far - side * rules["Gat.c"]

        # contacts stay clear of the VDD rail unless they are VDD
        strap = rules["V1.a"] // 2 + rules["V1.c"]
        levels = []
        y = bottom + rules["Cnt.c"]
        while y + contact <= top - rules["Cnt.c"]:
            levels.append(y)
            y += contact + rules["Cnt.b"]
        clear = nm(template.vdd_rail.bottom) - rules["M1.b"] - rules["M1.c1"]

        gate_nets = [g.net for g in items if isinstance(g, stick_reader.Gate)]
        gates = {}
        for offset, item in enumerate(items):
            column = strip.column + offset
            here = self.element()
            at = lambda dx, column=column: (column, dx)

            if isinstance(item, stick_reader.Gate):
                if item.bias:
                    raise CompactionError(f"{self.stick.path}:{item.line}: bias gates sit in "
                                          f"the NMOS band only")
                length = nm(item.length)
                gates.setdefault(item.net, []).append((column, length, item))
                if item.pad:
                    reach = pad_outer
                elif gate_nets.count(item.net) > 1:
                    reach = rules["Gat.d"] + rules["Gat.a"]
                else:
                    reach = rules["Gat.c"]
                low, high = sorted((cap, edge + side * reach))
                self.shape("GatPoly", item.net, at(-length // 2), at(length // 2), low, high,
                           here, strip=index)
                if item.pad:
                    self.gate_pad(item, at, length, out(rules["Gat.d"], pad_outer), pad_contact,
                                  here, index)
                continue

            if item.mode == "bus":
                raise CompactionError(f"{self.stick.path}:{item.line}: {strip.kind} strips "
                                      f"have no bus")
            rows = [y for y in levels if item.net == "VDD" or y + contact <= clear]
            if not rows:
                raise CompactionError(f"{self.stick.path}:{item.line}: no contact fits")
            for y in rows:
                self.shape("Cont", item.net, at(-half), at(half), y, y + contact, here,
                           role="active", strip=index)
            low, high = rows[0] - rules["M1.c1"], rows[-1] + contact + rules["M1.c1"]

            if item.mode == "rail":
                rail = {"tall": "VSS", "pmos": "VDD"}[strip.kind]
                if item.net != rail:
                    raise CompactionError(f"{self.stick.path}:{item.line}: the rail of a "
                                          f"{strip.kind} strip is {rail}")
                if rail == "VDD":
                    high = nm(template.vdd_rail.top)
                else:
                    low = nm(template.vss_rail.bottom)
            elif item.mode == "up":
                window = self.via_window(item.track)
                low, high = min(low, window[0]), max(high, window[1])
            role = f"up{item.track}" if item.mode == "up" else item.mode

            if item.pad:
                if item.pad != item.net:
                    raise CompactionError(f"{self.stick.path}:{item.line}: a pad on a "
                                          f"{strip.kind} diffusion joins its own net only")
                pad = half + rules["Cnt.d"]
                self.shape("GatPoly", item.pad, at(-pad), at(pad), *out(rules["Gat.d"], pad_outer),
                           here, strip=index)
                self.shape("Cont", item.pad, at(-half), at(half), *pad_contact, here,
                           role="poly", strip=index)
                low, high = min(low, pad_contact[0] - rules["M1.c1"]), max(high, pad_contact[1])

            self.shape("Metal1", item.net, at(-strap), at(strap), low, high, here, role=role,
                       strip=index)

            if item.mode == "bias":
                if item.net != "VBN":
                    raise CompactionError(f"{self.stick.path}:{item.line}: only VBN reaches "
                                          f"the bias line")
                via = rules["V1.a"] // 2
                if strip.kind == "tall":
                    centre = nm(template.bias_y)
                else:
                    centre = low + via + rules["V1.c1"]
                    line = rules["M2.a"] // 2
                    self.shape("Metal2", item.net, at(-line), at(line), nm(template.bias.bottom),
                               centre + via + rules["M2.c1"], here, strip=index)
                if not low + via + rules["V1.c1"] <= centre <= high - via - rules["V1.c1"]:
                    raise CompactionError(f"{self.stick.path}:{item.line}: the strap misses "
                                          f"the bias line")
                self.shape("Via1", item.net, at(-via), at(via), centre - via, centre + via,
                           here, strip=index)

        # strip-wide shapes
        whole = self.element()
        first, last = strip.column, strip.column + len(items) - 1
        end = half + rules["Cnt.c"]
        kind = "p" if strip.kind == "pmos" else "n"
        self.shape("Activ", "", (first, -end), (last, end), bottom, top, whole, role=kind,
                   strip=index)

        self.gate_bars(items, first, gates, 2, bar, whole, index)

        if strip.kind != "pmos":
            return

        # implant, well and the ntap under VDD
        implant = end + rules["pSD.c"]
        self.shape("pSD", "", (first, -implant), (last, implant), nm(template.pmos_psd.bottom),
                   nm(template.pmos_psd.top), whole, role="pmos", strip=index)
        well = end + rules["NW.c"]
        self.shape("NWell", "VDD", (first, -well), (last, well), nm(template.nwell.bottom),
                   nm(template.nwell.top), whole, strip=index)
        tap = (nm(template.ntap_activ.bottom), nm(template.ntap_activ.top))
        self.shape("Activ", "VDD", (first, -end), (last, end), *tap, whole, role="ntap",
                   strip=index)

    def gate_bars(self, items, first, gates, least, bar, element, index):
        """Poly bars joining the gates of each net that has at least `least`."""
        for net, members in gates.items():
            if len(members) < least:
                continue
            columns = [m[0] for m in members]
            between = [g for g in items[columns[0] - first:columns[-1] - first + 1]
                       if isinstance(g, stick_reader.Gate) and g.net != net]
            if between:
                raise CompactionError(f"{self.stick.path}:{between[0].line}: gates of {net} "
                                      f"must be side by side to share a bar")
            self.shape("GatPoly", net, (columns[0], -members[0][1] // 2),
                       (columns[-1], members[-1][1] // 2), *bar, element, strip=index)

    def build_resistor(self, resistor):
        rules = self.rules
        template = self.template
        here = self.element()
        width = nm(resistor.width)
        length = nm(resistor.length)
        if width < rules["Rppd.a"] or length < rules["Rppd.e"]:
            raise CompactionError(f"{self.stick.path}:{resistor.line}: rppd below its "
                                  f"least size")
        lowest = nm(template.resistor.bottom) + rules["Sal.c"]
        highest = nm(template.resistor.top) - rules["Sal.c"]
        if resistor.level == "lower":
            body = (lowest, lowest + width)
        else:
            body = (highest - width, highest)
        if body[0] < lowest or body[1] > highest:
            raise CompactionError(f"{self.stick.path}:{resistor.line}: rppd leaves the band")

        a, b = resistor.left_column, resistor.right_column
        self.equalities.append((a, b, length))
        centre = (body[0] + body[1]) // 2
        contact = rules["Cnt.a"]
        head = rules["Rppd.c"] + contact + rules["Cnt.d"]
        outer = head + rules["Rppd.b"]

        self.shape("PolyRes", "", (a, 0), (b, 0), *body, here)
        self.shape("SalBlock", "", (a, 0), (b, 0), body[0] - rules["Sal.c"],
                   body[1] + rules["Sal.c"], here)
        self.shape("pSD", "", (a, -outer), (b, outer), body[0] - rules["Rppd.b"],
                   body[1] + rules["Rppd.b"], here)
        self.shape("EXTBlock", "", (a, -outer), (b, outer), body[0] - rules["Sal.c"],
                   body[1] + rules["Sal.c"], here)

        ends = ((a, -1, resistor.left, resistor.left_track),
                (b, 1, resistor.right, resistor.right_track))
        for column, sign, net, track in ends:
            def span(near, far):
                low, high = sorted((sign * near, sign * far))
                return (column, low), (column, high)
            self.shape("GatPoly", net, *span(0, head), *body, here, role="head")
            self.shape("Cont", net, *span(rules["Rppd.c"], rules["Rppd.c"] + contact),
                       centre - contact // 2, centre + contact // 2, here, role="resistor")
            low, high = body[0] + 20, body[1] - 20
            if net == "VDD":
                high = nm(template.vdd_rail.bottom) + rules["M1.a"]
            elif net == "VSS":
                low = nm(template.vss_rail.top) - rules["M1.a"]
            if track:
                window = self.via_window(track)
                low, high = min(low, window[0]), max(high, window[1])
            metal = self.shape("Metal1", net, *span(rules["Rppd.c"] - rules["M1.c1"],
                                                    rules["Rppd.c"] + contact + rules["M1.c1"]),
                               low, high, here, role="head")
            self.heads.setdefault((column, sign, net), []).append(metal)

    def join_folds(self):
        """Heads of one net stacked at one column are joined in Metal1."""
        for (_, _, net), metals in self.heads.items():
            if len(metals) < 2 or net in ("VDD", "VSS"):
                continue
            low = min(m.bottom for m in metals)
            high = max(m.top for m in metals)
            for m in metals:
                m.bottom, m.top = low, high

    def build_wires(self):
        rules = self.rules
        for wire in self.stick.wires:
            if wire.metal == 2:
                self.build_bridge(wire)
                continue
            centre = self.track_y(wire.track)
            band = (centre - rules["M1.a"] // 2, centre + rules["M1.a"] // 2)
            members = [s for s in self.shapes
                       if s.layer == "Metal1" and s.net == wire.net
                       and s.bottom <= band[1] and s.top >= band[0]]
            if len(members) < 2:
                raise CompactionError(f"{self.stick.path}:{wire.line}: wire {wire.net} on track "
                                      f"{wire.track} joins fewer than two shapes")
            left = min(members, key=lambda s: (s.left[0], s.left[1]))
            right = max(members, key=lambda s: (s.right[0], s.right[1]))
            first, last = left.left[0], right.right[0]

            # shift the wire within its track to clear other nets
            others = [s for s in self.shapes
                      if s.layer == "Metal1" and s.net != wire.net
                      and s.right[0] >= first and s.left[0] <= last]
            shift = 0
            for shift in sorted(range(-rules["M1.a"] // 2 + 5, rules["M1.a"] // 2, 5), key=abs):
                low, high = band[0] + shift, band[1] + shift
                space = rules["M1.b"]
                if all(s.top + space <= low or s.bottom - space >= high for s in others):
                    break
            else:
                raise CompactionError(f"{self.stick.path}:{wire.line}: no room for wire "
                                      f"{wire.net} on track {wire.track}")
            low, high = band[0] + shift, band[1] + shift
            self.shape("Metal1", wire.net, left.left, right.right, low, high, self.element(),
                       role="wire")
            self.covers.append((left, right, members, 0))
            for s in members:
                if s.role == f"up{wire.track}":
                    s.top = max(s.top, high)

    def build_bridge(self, wire):
        """Metal2 on a track with a Via1 on every single-column Metal1 shape of
        the net that reaches the track's via window."""
        rules = self.rules
        window = self.via_window(wire.track)
        members = [s for s in self.shapes
                   if s.layer == "Metal1" and s.net == wire.net and s.left[0] == s.right[0]
                   and s.bottom <= window[1] and s.top >= window[0]]
        via = rules["V1.a"] // 2
        places = {}
        for s in members:
            if s.right[1] - s.left[1] < rules["V1.a"] + 2 * rules["V1.c"]:
                raise CompactionError(f"{self.stick.path}:{wire.line}: Metal1 of {wire.net} "
                                      f"in column {s.left[0]} is too narrow for a Via1")
            s.bottom, s.top = min(s.bottom, window[0]), max(s.top, window[1])
            centre = (s.left[1] + s.right[1]) // 2
            places.setdefault((s.left[0], centre), s)
        if len(places) < 2:
            raise CompactionError(f"{self.stick.path}:{wire.line}: Metal2 wire {wire.net} on "
                                  f"track {wire.track} joins fewer than two shapes")
        y = self.track_y(wire.track)
        vias = []
        for (column, centre), s in sorted(places.items()):
            vias.append(self.shape("Via1", wire.net, (column, centre - via), (column, centre + via),
                                   y - via, y + via, s.element, strip=s.strip))
        left = min(vias, key=lambda v: (v.left[0], v.left[1]))
        right = max(vias, key=lambda v: (v.right[0], v.right[1]))
        line = self.shape("Metal2", wire.net, (left.left[0], left.left[1] - rules["M2.c1"]),
                          (right.right[0], right.right[1] + rules["M2.c1"]),
                          y - rules["M2.a"] // 2, y + rules["M2.a"] // 2, self.element(),
                          role="wire")
        self.covers.append((line, line, vias, rules["M2.c1"]))

    #=== Horizontal constraint graph ===========================================

    def constraints(self):
        rules = self.rules
        edges = []
        shapes = [s for s in self.shapes]

        for s in shapes:
            margin = nm(self.template.edge_margin(s.layer))
            edges.append((LEFT, s.left[0], margin - s.left[1]))
            edges.append((s.right[0], RIGHT, s.right[1] + margin))

        for a, b, length in self.equalities:
            edges.append((a, b, length))
            edges.append((b, a, -length))

        # a wire reaches every shape it joins, whatever their columns
        for left, right, members, margin in self.covers:
            for m in members:
                edges.append((left.left[0], m.left[0], left.left[1] - m.left[1] + margin))
                edges.append((m.right[0], right.right[0], m.right[1] - right.right[1] + margin))

        for i, s in enumerate(shapes):
            for t in shapes[i + 1:]:
                if s.element == t.element:
                    continue
                rule = pair_rule(s, t)
                if not rule:
                    continue
                if joined(s, t):
                    continue
                if {s.layer, t.layer} == {"GatPoly", "Activ"} and s.strip == t.strip >= 0:
                    continue
                edge = self.spacing(s, t, rules[rule])
                if edge is None:
                    continue
                if edge:
                    edges.extend(edge)
                    continue

                # columns overlap: only one net's conductor may do that
                if s.net and s.net == t.net and s.layer in CONDUCTORS:
                    continue
                raise CompactionError(
                    f"{self.stick.path}: {s.layer} of {s.net or 'device'} and {t.layer} of "
                    f"{t.net or 'device'} share columns {s.columns} and {t.columns} within "
                    f"{rule}")

        # contact and gate within a strip
        for s in shapes:
            if s.layer != "Cont" or s.role != "active":
                continue
            for t in shapes:
                if t.layer == "GatPoly" and t.element != s.element:
                    edges.extend(self.spacing(s, t, rules["Cnt.f"]) or [])
        return edges

    @staticmethod
    def spacing(first, second, space):
        """Edge that keeps two shapes apart: None if their rows are clear, [] if
        their columns overlap."""
        if first.top + space <= second.bottom or second.top + space <= first.bottom:
            return None
        if first.right[0] < second.left[0]:
            return [(first.right[0], second.left[0], first.right[1] + space - second.left[1])]
        if second.right[0] < first.left[0]:
            return [(second.right[0], first.left[0], second.right[1] + space - first.left[1])]
        return []

    def solve(self, edges):
        nodes = {LEFT, RIGHT}
        for a, b, _ in edges:
            nodes.update((a, b))
        position = {node: None for node in nodes}
        position[LEFT] = 0
        for _ in range(len(nodes) + 1):
            changed = False
            for a, b, weight in edges:
                if position[a] is None:
                    continue
                value = position[a] + weight
                if position[b] is None or value > position[b]:
                    position[b] = value
                    changed = True
            if not changed:
                break
        else:
            raise CompactionError(f"{self.stick.path}: the constraints cannot all hold "
                                  f"(a cycle of columns is too long)")
        missing = [node for node, value in position.items() if value is None]
        if missing:
            raise CompactionError(f"{self.stick.path}: columns {missing} are unplaced")
        return position

    #=== Assembly ==============================================================

    def run(self):
        source = self.stick
        if not source.strips:
            raise CompactionError(f"{source.path}: no strip")
        for index, strip in enumerate(source.strips):
            self.build_strip(index, strip)
        for resistor in source.resistors:
            self.build_resistor(resistor)
        self.join_folds()
        self.build_wires()

        position = self.solve(self.constraints())
        slice_width = nm(self.template.site_width)
        width = -(-position[RIGHT] // slice_width) * slice_width
        shift = (width - position[RIGHT]) // 2 // 5 * 5

        cell = Cell(source.cell, width, nm(self.template.row_height))
        cell.columns = {column: x + shift for column, x in position.items()}
        for s in self.shapes:
            x0 = cell.columns[s.left[0]] + s.left[1]
            x1 = cell.columns[s.right[0]] + s.right[1]
            if s.role == "ntap":
                self.ntap(cell, x0, x1, s)
                continue
            cell.add(s.layer, (x0, s.bottom, x1, s.top), s.net)
            pinned = s.role in ("pin", "wire") or s.role.startswith("pad")
            if pinned and s.net in source.pins and s.net not in FRAMED:
                cell.add(f"{s.layer}.pin", (x0, s.bottom, x1, s.top), s.net)
        self.frame(cell)
        self.label(cell)
        cell.pins = dict(source.pins)
        return cell

    def ntap(self, cell, x0, x1, shape):
        """The ntap shrinks to whole slices and takes its contacts at the slice
        centres, where the kit's ties have theirs: a row flipped across VDD
        then puts its ties on ours."""
        pitch = nm(self.template.site_width)
        x0, x1 = -(-x0 // pitch) * pitch, x1 // pitch * pitch
        if x1 <= x0:
            raise CompactionError(f"{self.stick.path}: the ntap of a PMOS strip holds no "
                                  f"whole slice")
        cell.add("Activ", (x0, shape.bottom, x1, shape.top), shape.net)
        half = self.rules["Cnt.a"] // 2
        middle = (shape.bottom + shape.top) // 2
        for x in range(x0 + pitch // 2, x1, pitch):
            cell.add("Cont", (x - half, middle - half, x + half, middle + half), shape.net)

    def frame(self, cell):
        template = self.template
        rules = self.rules
        w = cell.width
        for rail, net in ((template.vss_rail, "VSS"), (template.vdd_rail, "VDD")):
            box = (0, nm(rail.bottom), w, nm(rail.top))
            cell.add("Metal1", box, net)
            cell.add("Metal1.pin", box, net)
        overhang = nm(template.tie_psd_overhang)
        tie, implant = template.tie_activ, template.tie_psd
        cell.add("Activ", (0, nm(tie.bottom), w, nm(tie.top)), "VSS")
        cell.add("pSD", (-overhang, nm(implant.bottom), w + overhang, nm(implant.top)), "VSS")
        pitch = nm(template.site_width)
        half = rules["Cnt.a"] // 2
        for x in range(pitch // 2, w, pitch):
            cell.add("Cont", (x - half, -half, x + half, half), "VSS")

        # NWell band and ntap along VDD, the well past each side as the kit's
        well = nm(template.kit_nwell_overhang)
        band = template.nwell_band
        cell.add("NWell", (-well, nm(band.bottom), w + well, nm(band.top)), "VDD")
        middle = nm(template.track_y(template.track_count))
        ntap = template.ntap_activ
        cell.add("Activ", (0, nm(ntap.bottom), w, nm(ntap.top)), "VDD")
        for x in range(pitch // 2, w, pitch):
            box = (x - half, middle - half, x + half, middle + half)
            if box + ("VDD",) not in cell.boxes.get("Cont", []):
                cell.add("Cont", box, "VDD")

        bias = (0, nm(template.bias.bottom), w, nm(template.bias.top))
        cell.add("Metal2", bias, "VBN")
        cell.add("Metal2.pin", bias, "VBN")
        cell.add("prBoundary", (0, 0, w, cell.height))

    def label(self, cell):
        template = self.template
        rails = {"VSS": ("Metal1.text", 0), "VDD": ("Metal1.text", nm(template.row_height)),
                 "VBN": ("Metal2.text", nm(template.bias_y))}
        for net, (layer, y) in rails.items():
            cell.labels.append((layer, net, cell.width // 2, y))
        # a pin joined only on Metal2 is labelled there
        for net in self.stick.pins:
            if net in FRAMED:
                continue
            for metal in ("Metal1", "Metal2"):
                shapes = [b for b in cell.boxes.get(f"{metal}.pin", []) if b[4] == net]
                if shapes:
                    break
            else:
                raise CompactionError(f"{self.stick.path}: pin {net} has no pin shape")
            x0, y0, x1, y1, _ = max(shapes, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            cell.labels.append((f"{metal}.text", net, (x0 + x1) // 10 * 5, (y0 + y1) // 10 * 5))


def compact(source, template=None):
    return Compactor(source, template).run()
