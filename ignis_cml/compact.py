#-------------------------------------------------------------------------------
# compact.py          stick sources to cell geometry
#-------------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import stick as stick_reader
from . import template as template_module

LEFT = -1
RIGHT = 10 ** 6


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
}

CONDUCTORS = {"GatPoly", "Metal1", "Activ"}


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

    def build_strip(self, index, strip):
        r = self.rules
        t = self.template
        contact = r["Cnt.a"]
        bottom = nm(t.nmos.bottom)
        top = bottom + nm(strip.width)
        if nm(strip.width) > nm(t.finger_max):
            raise CompactionError(f"{self.stick.path}:{strip.line}: finger width "
                                  f"{strip.width} um is over the template's {t.finger_max} um")
        items = strip.items
        if not isinstance(items[0], stick_reader.Diffusion) or \
                not isinstance(items[-1], stick_reader.Diffusion):
            raise CompactionError(f"{self.stick.path}:{strip.line}: a strip starts and ends "
                                  f"with a diffusion")
        for a, b in zip(items, items[1:]):
            if type(a) is type(b):
                raise CompactionError(f"{self.stick.path}:{b.line}: diffusions and gates "
                                      f"must alternate")

        bar_bottom = top + r["Gat.d"]
        bar_top = bar_bottom + r["Gat.a"]
        pad_contact = (top + r["Cnt.e"], top + r["Cnt.e"] + contact)
        pad_top = pad_contact[1] + r["Cnt.d"]
        half = contact // 2
        gates = {}

        for offset, item in enumerate(items):
            column = strip.column + offset
            here = element = self.element()
            col = lambda dx: (column, dx)

            if isinstance(item, stick_reader.Gate):
                length = nm(item.length)
                gates.setdefault(item.net, []).append((column, length, item))
                poly_top = top + r["Gat.c"]
                if item.bias:
                    poly_top = pad_top
                elif any(not g.bias and g.net == item.net
                         for g in items if isinstance(g, stick_reader.Gate)):
                    poly_top = bar_top
                self.shape("GatPoly", item.net, col(-length // 2), col(length // 2),
                           bottom - r["Gat.c"], poly_top, here, strip=index)
                if item.bias:
                    pad = max(length // 2, half + r["Cnt.d"])
                    self.shape("GatPoly", item.net, col(-pad), col(pad), bar_bottom, pad_top,
                               here, strip=index)
                    self.shape("Cont", item.net, col(-half), col(half), *pad_contact, here,
                               role="poly", strip=index)
                    via = r["V1.a"] // 2
                    stub = via + r["V1.c1"]
                    bias_y = nm(t.bias_y)
                    self.shape("Via1", item.net, col(-via), col(via), bias_y - via, bias_y + via,
                               here, strip=index)
                    low, high = sorted((bias_y - via - r["V1.c"], pad_contact[1]))
                    self.shape("Metal1", item.net, col(-stub), col(stub), low, high, here,
                               strip=index)
                continue

            # diffusion column
            if item.mode == "rail":
                levels = []
                y = bottom + r["Cnt.c"]
                while y + contact <= top - r["Cnt.c"]:
                    levels.append(y)
                    y += contact + r["Cnt.b"]
            elif item.mode == "bus":
                levels = [bottom + r["Cnt.c"]]
            else:
                levels = [top - r["Cnt.c"] - contact]
            if not levels:
                raise CompactionError(f"{self.stick.path}:{item.line}: no contact fits")
            for y in levels:
                self.shape("Cont", item.net, col(-half), col(half), y, y + contact, here,
                           role="active", strip=index)

            if item.mode == "rail":
                rail = t.vss_rail if item.net == "VSS" else t.vdd_rail
                if item.net not in ("VSS", "VDD"):
                    raise CompactionError(f"{self.stick.path}:{item.line}: only VSS and VDD "
                                          f"have rails")
                self.shape("Metal1", item.net, col(-half), col(half), nm(rail.bottom),
                           levels[-1] + contact + r["M1.c1"], here, strip=index)
            elif item.mode == "bus":
                self.shape("Metal1", item.net, col(-half), col(half),
                           levels[0] - r["M1.c1"], levels[0] + contact + r["M1.c1"], here,
                           strip=index)
            else:
                if item.track not in t.signal_tracks and item.track != 4:
                    raise CompactionError(f"{self.stick.path}:{item.line}: track {item.track} "
                                          f"is no signal track")
                strap = half + r["M1.c1"]
                self.shape("Metal1", item.net, col(-strap), col(strap), levels[0],
                           self.track_y(item.track) + r["M1.a"] // 2, here, role=f"up{item.track}",
                           strip=index)

            if item.pad:
                pad = half + r["Cnt.d"]
                self.shape("GatPoly", item.pad, col(-pad), col(pad), bar_bottom, pad_top, here,
                           strip=index)
                self.shape("Cont", item.pad, col(-half), col(half), *pad_contact, here,
                           role="poly", strip=index)
                landing = self.landing(t.signal_tracks[0])
                metal = half + r["M1.c1"]
                high = max(pad_contact[1], landing[1])
                low = min(pad_contact[0], landing[0])
                least = -(-self.area("M1.d") // (2 * metal) // 5) * 5
                low = min(low, high - least)
                self.shape("Metal1", item.pad, col(-metal), col(metal), low, high,
                           here, role="pin", strip=index)

        # strip-wide shapes
        whole = self.element()
        first, last = strip.column, strip.column + len(items) - 1
        edge = half + r["Cnt.c"]
        self.shape("Activ", "", (first, -edge), (last, edge), bottom, top, whole, strip=index)

        for net, members in gates.items():
            plain = [m for m in members if not m[2].bias]
            if not plain:
                continue
            columns = [m[0] for m in plain]
            between = [g for g in items[columns[0] - first:columns[-1] - first + 1]
                       if isinstance(g, stick_reader.Gate) and g.net != net]
            if between:
                raise CompactionError(f"{self.stick.path}:{between[0].line}: gates of {net} "
                                      f"must be side by side to share a bar")
            self.shape("GatPoly", net, (columns[0], -plain[0][1] // 2),
                       (columns[-1], plain[-1][1] // 2), bar_bottom, bar_top, whole, strip=index)

        buses = {}
        for offset, item in enumerate(items):
            if isinstance(item, stick_reader.Diffusion) and item.mode == "bus":
                buses.setdefault(item.net, []).append(first + offset)
        for net, columns in buses.items():
            y = bottom + r["Cnt.c"]
            self.shape("Metal1", net, (columns[0], -half), (columns[-1], half),
                       y - r["M1.c1"], y + contact + r["M1.c1"], whole, strip=index)

    def build_resistor(self, resistor):
        r = self.rules
        t = self.template
        here = self.element()
        width = nm(resistor.width)
        length = nm(resistor.length)
        if width < r["Rppd.a"] or length < r["Rppd.e"]:
            raise CompactionError(f"{self.stick.path}:{resistor.line}: rppd below its "
                                  f"least size")
        if resistor.level == "lower":
            body = (nm(t.resistor.bottom) + r["Sal.c"], nm(t.resistor.bottom) + r["Sal.c"] + width)
        else:
            body = (nm(t.resistor.top) - r["Sal.c"] - width, nm(t.resistor.top) - r["Sal.c"])
        if body[0] < nm(t.resistor.bottom) + r["Sal.c"] or \
                body[1] > nm(t.resistor.top) - r["Sal.c"]:
            raise CompactionError(f"{self.stick.path}:{resistor.line}: rppd leaves the band")

        a, b = resistor.left_column, resistor.right_column
        self.equalities.append((a, b, length))
        centre = (body[0] + body[1]) // 2
        contact = r["Cnt.a"]
        head = r["Rppd.c"] + contact + r["Cnt.d"]
        outer = head + r["Rppd.b"]

        self.shape("PolyRes", "", (a, 0), (b, 0), *body, here)
        self.shape("SalBlock", "", (a, 0), (b, 0), body[0] - r["Sal.c"], body[1] + r["Sal.c"],
                   here)
        self.shape("pSD", "", (a, -outer), (b, outer), body[0] - r["Rppd.b"],
                   body[1] + r["Rppd.b"], here)
        self.shape("EXTBlock", "", (a, -outer), (b, outer), body[0] - r["Sal.c"],
                   body[1] + r["Sal.c"], here)

        for column, sign, net in ((a, -1, resistor.left), (b, 1, resistor.right)):
            def span(near, far):
                low, high = sorted((sign * near, sign * far))
                return (column, low), (column, high)
            self.shape("GatPoly", net, *span(0, head), *body, here)
            self.shape("Cont", net, *span(r["Rppd.c"], r["Rppd.c"] + contact),
                       centre - contact // 2, centre + contact // 2, here, role="resistor")
            low, high = body[0] + 20, body[1] - 20
            if net == "VDD":
                high = nm(t.vdd_rail.bottom) + r["M1.a"]
            elif net == "VSS":
                low = nm(t.vss_rail.top) - r["M1.a"]
            self.shape("Metal1", net, *span(r["Rppd.c"] - r["M1.c1"],
                                            r["Rppd.c"] + contact + r["M1.c1"]),
                       low, high, here)

    def build_wires(self):
        r = self.rules
        for wire in self.stick.wires:
            centre = self.track_y(wire.track)
            band = (centre - r["M1.a"] // 2, centre + r["M1.a"] // 2)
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
            for shift in sorted(range(-r["M1.a"] // 2 + 5, r["M1.a"] // 2, 5), key=abs):
                low, high = band[0] + shift, band[1] + shift
                if all(s.top + r["M1.b"] <= low or s.bottom - r["M1.b"] >= high for s in others):
                    break
            else:
                raise CompactionError(f"{self.stick.path}:{wire.line}: no room for wire "
                                      f"{wire.net} on track {wire.track}")
            low, high = band[0] + shift, band[1] + shift
            self.shape("Metal1", wire.net, left.left, right.right, low, high, self.element(),
                       role="wire")
            self.covers.append((left, right, members))
            for s in members:
                if s.role == f"up{wire.track}":
                    s.top = max(s.top, high)

    #=== Horizontal constraint graph ===========================================

    def constraints(self):
        r = self.rules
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
        for left, right, members in self.covers:
            for m in members:
                edges.append((left.left[0], m.left[0], left.left[1] - m.left[1]))
                edges.append((m.right[0], right.right[0], m.right[1] - right.right[1]))

        for i, s in enumerate(shapes):
            for t in shapes[i + 1:]:
                if s.element == t.element:
                    continue
                rule = PAIR_RULES.get((s.layer, t.layer)) or PAIR_RULES.get((t.layer, s.layer))
                if not rule:
                    continue
                if s.layer == t.layer and s.layer in CONDUCTORS and s.net == t.net and s.net:
                    continue
                if {s.layer, t.layer} == {"GatPoly", "Activ"} and s.strip == t.strip >= 0:
                    continue
                edge = self.spacing(s, t, r[rule])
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
                    edges.extend(self.spacing(s, t, r["Cnt.f"]) or [])
        return edges

    @staticmethod
    def spacing(s, t, space):
        """Edge that keeps two shapes apart: None if their rows are clear, [] if
        their columns overlap."""
        if s.top + space <= t.bottom or t.top + space <= s.bottom:
            return None
        if s.right[0] < t.left[0]:
            return [(s.right[0], t.left[0], s.right[1] + space - t.left[1])]
        if t.right[0] < s.left[0]:
            return [(t.right[0], s.left[0], t.right[1] + space - s.left[1])]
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
            cell.add(s.layer, (x0, s.bottom, x1, s.top), s.net)
            if s.role in ("pin", "wire") and s.net in source.pins:
                cell.add("Metal1.pin", (x0, s.bottom, x1, s.top), s.net)
        self.frame(cell)
        self.label(cell)
        cell.pins = dict(source.pins)
        return cell

    def frame(self, cell):
        t = self.template
        r = self.rules
        w = cell.width
        for rail, net in ((t.vss_rail, "VSS"), (t.vdd_rail, "VDD")):
            box = (0, nm(rail.bottom), w, nm(rail.top))
            cell.add("Metal1", box, net)
            cell.add("Metal1.pin", box, net)
        overhang = nm(t.tie_psd_overhang)
        cell.add("Activ", (0, nm(t.tie_activ.bottom), w, nm(t.tie_activ.top)), "VSS")
        cell.add("pSD", (-overhang, nm(t.tie_psd.bottom), w + overhang, nm(t.tie_psd.top)), "VSS")
        pitch = nm(t.site_width)
        half = r["Cnt.a"] // 2
        for x in range(pitch // 2, w, pitch):
            cell.add("Cont", (x - half, -half, x + half, half), "VSS")
        bias = (0, nm(t.bias.bottom), w, nm(t.bias.top))
        cell.add("Metal2", bias, "VBN")
        cell.add("Metal2.pin", bias, "VBN")
        cell.add("prBoundary", (0, 0, w, cell.height))

    def label(self, cell):
        t = self.template
        rails = {"VSS": ("Metal1.text", 0), "VDD": ("Metal1.text", nm(t.row_height)),
                 "VBN": ("Metal2.text", nm(t.bias_y))}
        for net, (layer, y) in rails.items():
            cell.labels.append((layer, net, cell.width // 2, y))
        for net in self.stick.pins:
            shapes = [b for b in cell.boxes.get("Metal1.pin", []) if b[4] == net]
            if not shapes:
                raise CompactionError(f"{self.stick.path}: pin {net} has no pin shape")
            x0, y0, x1, y1, _ = max(shapes, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            cell.labels.append(("Metal1.text", net, (x0 + x1) // 10 * 5, (y0 + y1) // 10 * 5))


def compact(source, template=None):
    return Compactor(source, template).run()
