#-------------------------------------------------------------------------------
# stick.py            reader of stick sources
#-------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


class StickError(Exception):
    pass


@dataclass
class Diffusion:
    net: str
    mode: str                 # rail, bus or up
    track: int = 0
    pad: str = ""
    line: int = 0


@dataclass
class Gate:
    net: str
    length: float
    bias: bool = False
    line: int = 0
    pad: int = 0              # track reached by the gate's own pad, 0 for none


@dataclass
class Strip:
    column: int
    width: float
    items: list = field(default_factory=list)
    line: int = 0
    kind: str = "lower"       # lower, tall or pmos


@dataclass
class Resistor:
    name: str
    level: str
    width: float
    length: float
    left_column: int
    right_column: int
    left: str
    right: str
    line: int = 0
    left_track: int = 0       # track reached by a head's Metal1, 0 for none
    right_track: int = 0


@dataclass
class Wire:
    net: str
    track: int
    line: int = 0
    metal: int = 1


@dataclass
class Stick:
    path: str
    cell: str = ""
    strips: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)


NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
LEVELS = ("lower", "upper")
DIFFUSION_MODES = ("rail", "bus", "up", "bias")
STRIP_TYPES = ("n", "p")
STRIP_BANDS = ("lower", "tall")
WIRE_METALS = (1, 2)
PIN_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT"}


def _options(words, allowed, where):
    options = {}
    for word in words:
        if "=" not in word:
            raise StickError(f"{where}: expected key=value, got {word!r}")
        key, value = word.split("=", 1)
        if key not in allowed:
            raise StickError(f"{where}: unknown option {key!r}")
        if key in options:
            raise StickError(f"{where}: option {key!r} given twice")
        options[key] = value
    return options


def _number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise StickError(f"{where}: {what} {text!r} is not a number") from None
    if value <= 0:
        raise StickError(f"{where}: {what} must be positive")
    return value


def _integer(text, where, what):
    if not re.fullmatch(r"\d+", text or ""):
        raise StickError(f"{where}: {what} {text!r} is not a whole number")
    return int(text)


def _net(text, where):
    if not NET.match(text):
        raise StickError(f"{where}: bad net name {text!r}")
    return text


def _head(text, where):
    """A resistor end: a net, optionally with the track its Metal1 reaches."""
    net, _, track = text.partition("@")
    return _net(net, where), (_integer(track, where, "track") if track else 0)


def parse(text, path="<stick>"):
    stick = Stick(path=str(path))
    strip = None

    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword, rest = words[0], words[1:]

        if keyword == "cell":
            if stick.cell or len(rest) != 1:
                raise StickError(f"{where}: one cell statement with one name")
            stick.cell = _net(rest[0], where)

        elif keyword == "strip":
            if strip is not None:
                raise StickError(f"{where}: strip inside a strip")
            options = _options(rest, {"col", "w", "type", "band"}, where)
            if not {"col", "w"} <= set(options):
                raise StickError(f"{where}: strip needs col= and w=")
            kind = options.get("band", "lower")
            if kind not in STRIP_BANDS:
                raise StickError(f"{where}: band must be lower or tall")
            if options.get("type", "n") not in STRIP_TYPES:
                raise StickError(f"{where}: type must be n or p")
            if options.get("type") == "p":
                if "band" in options:
                    raise StickError(f"{where}: a PMOS strip has its own band")
                kind = "pmos"
            strip = Strip(column=_integer(options["col"], where, "column"),
                          width=_number(options["w"], where, "width"), line=number, kind=kind)

        elif keyword == "end":
            if strip is None or rest:
                raise StickError(f"{where}: end without a strip")
            if not strip.items:
                raise StickError(f"{where}: empty strip")
            stick.strips.append(strip)
            strip = None

        elif keyword == "sd":
            if strip is None:
                raise StickError(f"{where}: sd outside a strip")
            if len(rest) < 2:
                raise StickError(f"{where}: sd needs a net and a mode")
            net, mode = _net(rest[0], where), rest[1]
            options = {}
            if mode.startswith("up="):
                options["track"] = _integer(mode[3:], where, "track")
                mode = "up"
            if mode not in DIFFUSION_MODES:
                raise StickError(f"{where}: unknown sd mode {mode!r}")
            options.update(_options(rest[2:], {"pad", "up"} if mode == "bus" else {"pad"}, where))
            if "up" in options:
                options["track"] = _integer(options.pop("up"), where, "track")
            pad = _net(options["pad"], where) if "pad" in options else ""
            strip.items.append(Diffusion(net, mode, options.get("track", 0), pad, number))

        elif keyword == "gate":
            if strip is None:
                raise StickError(f"{where}: gate outside a strip")
            if not rest:
                raise StickError(f"{where}: gate needs a net")
            net = _net(rest[0], where)
            bias = "bias" in rest[1:]
            options = _options([w for w in rest[1:] if w != "bias"], {"l", "pad"}, where)
            pad = _integer(options["pad"], where, "track") if "pad" in options else 0
            if bias and pad:
                raise StickError(f"{where}: a bias gate has its pad on the bias line")
            previous = [item for item in strip.items if isinstance(item, Gate)]
            if "l" in options:
                length = _number(options["l"], where, "length")
            elif previous:
                length = previous[-1].length
            else:
                raise StickError(f"{where}: first gate of a strip needs l=")
            strip.items.append(Gate(net, length, bias, number, pad))

        elif keyword == "resistor":
            if strip is not None:
                raise StickError(f"{where}: resistor inside a strip")
            if not rest:
                raise StickError(f"{where}: resistor needs a name")
            options = _options(rest[1:], {"level", "w", "l", "cols", "left", "right"}, where)
            if set(options) != {"level", "w", "l", "cols", "left", "right"}:
                raise StickError(f"{where}: resistor needs level, w, l, cols, left and right")
            if options["level"] not in LEVELS:
                raise StickError(f"{where}: level must be lower or upper")
            columns = options["cols"].split(":")
            if len(columns) != 2:
                raise StickError(f"{where}: cols must be FIRST:LAST")
            first = _integer(columns[0], where, "column")
            last = _integer(columns[1], where, "column")
            if last <= first:
                raise StickError(f"{where}: resistor columns must increase")
            left, left_track = _head(options["left"], where)
            right, right_track = _head(options["right"], where)
            stick.resistors.append(Resistor(
                _net(rest[0], where), options["level"],
                _number(options["w"], where, "width"), _number(options["l"], where, "length"),
                first, last, left, right, number, left_track, right_track))

        elif keyword == "wire":
            options = _options(rest[1:], {"track", "metal"}, where)
            if not rest or "track" not in options:
                raise StickError(f"{where}: wire needs a net and track=")
            metal = _integer(options.get("metal", "1"), where, "metal")
            if metal not in WIRE_METALS:
                raise StickError(f"{where}: wires run on metal 1 or 2")
            stick.wires.append(Wire(_net(rest[0], where),
                                    _integer(options["track"], where, "track"), number, metal))

        elif keyword == "pin":
            if len(rest) < 2 or rest[0] not in PIN_DIRECTIONS:
                raise StickError(f"{where}: pin needs a direction (in or out) and names")
            for name in rest[1:]:
                name = _net(name, where)
                if name in stick.pins:
                    raise StickError(f"{where}: pin {name} given twice")
                stick.pins[name] = PIN_DIRECTIONS[rest[0]]

        else:
            raise StickError(f"{where}: unknown statement {keyword!r}")

    if strip is not None:
        raise StickError(f"{path}:{strip.line}: strip has no end")
    if not stick.cell:
        raise StickError(f"{path}: no cell statement")
    return stick


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: no such stick source")
    return parse(path.read_text(), path)
