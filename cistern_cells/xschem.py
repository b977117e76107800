# =============================================================================
# xschem.py                xschem symbol and schematic writer
# =============================================================================

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import tech
from .primitives.base import Port

VERSION = "xschem version=3.4.7 file_version=1.2"

KIT_SYMBOLS = {
    "n": "sky130_fd_pr/nfet_g5v0d10v5.sym",
    "p": "sky130_fd_pr/pfet_g5v0d10v5.sym",
    "c": "sky130_fd_pr/cap_mim_m3_1.sym",
    "r": "sky130_fd_pr/res_high_po_0p35.sym",
}
KIT_PINS = {
    "n": ("D", "G", "S", "B"),
    "p": ("D", "G", "S", "B"),
    "c": ("c0", "c1"),
    "r": ("P", "M", "B"),
}
MOS_TEMPLATE = ("ad", "pd", "as", "ps", "nrd", "nrs", "sa", "sb", "sd")
KIT_TEMPLATE = {"n": MOS_TEMPLATE, "p": MOS_TEMPLATE, "c": (), "r": ()}

PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
LABEL_SYMBOL = "lab_pin.sym"

# -----------------------------------------------------------------------------
# Drawing grid
# -----------------------------------------------------------------------------

PIN_PITCH = 20             # symbol pins
PIN_STUB = 20              # symbol box edge to pin
PORT_PITCH = 40            # schematic port column
DEVICE_X = 400             # first device
DEVICE_PITCH = 300
CELL_PITCH = 600           # the project's own cells in a block's schematic
WIRE = 20                  # device pin to its net label

NAME = re.compile(r"[A-Za-z0-9_]+")


# -----------------------------------------------------------------------------
# Formatting
# -----------------------------------------------------------------------------

def number(value):
    """A plain decimal without float noise: 2, 0.5, 0.42."""
    text = f"{round(float(value), 6):f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def escape(text):
    return re.sub(r"([\\{}])", r"\\\1", text)


def quote(value):
    if value and not re.search(r'[\s"\\]', value):
        return value
    return '"' + re.sub(r'(["\\])', r"\\\1", value) + '"'


def attributes(pairs):
    return "\n".join(f"{key}={quote(value)}" for key, value in pairs)


# -----------------------------------------------------------------------------
# Reading xschem files
# -----------------------------------------------------------------------------

# Fields after the tag, brace strings included, for each record type.
FIELDS = {"v": 1, "G": 1, "K": 1, "V": 1, "S": 1, "E": 1, "F": 1,
          "L": 6, "B": 6, "A": 7, "T": 8, "N": 5, "C": 6, "[": 0, "]": 0}


def tokens(text):
    """Bare words and brace strings, the latter unescaped."""
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
        elif text[index] == "{":
            index += 1
            chars = []
            while index < len(text) and text[index] != "}":
                if text[index] == "\\" and index + 1 < len(text):
                    index += 1
                chars.append(text[index])
                index += 1
            if index >= len(text):
                raise ValueError("unterminated brace string in xschem text")
            index += 1
            yield "".join(chars)
        else:
            start = index
            while index < len(text) and not text[index].isspace() and text[index] != "{":
                index += 1
            yield text[start:index]


def records(text):
    """Every object of an xschem file as (tag, fields)."""
    stream = tokens(text)
    found = []
    for tag in stream:
        if tag not in FIELDS and tag != "P":
            raise ValueError(f"unknown xschem record {tag!r}")
        try:
            if tag == "P":
                layer, count = next(stream), next(stream)
                fields = [layer, count] + [next(stream) for _ in range(2 * int(count) + 1)]
            else:
                fields = [next(stream) for _ in range(FIELDS[tag])]
        except StopIteration:
            raise ValueError(f"xschem text ends inside a {tag} record") from None
        found.append((tag, fields))
    return found


def properties(text):
    """An xschem property string as an ordered dict of unquoted values."""
    found = {}
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        start = index
        while index < len(text) and text[index] != "=" and not text[index].isspace():
            index += 1
        key = text[start:index]
        if index >= len(text) or text[index] != "=":
            found[key] = ""
            continue
        index += 1
        chars = []
        quoted = index < len(text) and text[index] == '"'
        if quoted:
            index += 1
        while index < len(text):
            char = text[index]
            if char == "\\" and index + 1 < len(text):
                index += 1
                char = text[index]
            elif (quoted and char == '"') or (not quoted and char.isspace()):
                index += 1
                break
            chars.append(char)
            index += 1
        found[key] = "".join(chars)
    return found


def symbol_ports(text):
    """Pins of a symbol in file order."""
    ports = []
    for tag, fields in records(text):
        if tag == "B" and fields[0] == "5":
            found = properties(fields[5])
            ports.append(Port(found["name"], found.get("dir", "inout")))
    return ports


def schematic_ports(text):
    """Port pins of a schematic in file order."""
    directions = {symbol: direction for direction, symbol in PORT_SYMBOLS.items()}
    ports = []
    for tag, fields in records(text):
        if tag == "C" and Path(fields[0]).name in directions:
            ports.append(Port(properties(fields[5])["lab"], directions[Path(fields[0]).name]))
    return ports


def schematic_instances(text):
    """Instances of a schematic as (symbol, properties) in file order."""
    return [(fields[0], properties(fields[5])) for tag, fields in records(text) if tag == "C"]


# -----------------------------------------------------------------------------
# Kit device symbols
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class KitSymbol:
    reference: str
    pins: dict        # name -> (x, y)
    template: dict


def kit_library():
    path = tech.kit_dir() / "libs.tech" / "xschem"
    if not path.is_dir():
        raise tech.KitError(f"no xschem library at {path}")
    return path


def kit_symbol(kind):
    if kind not in KIT_SYMBOLS:
        raise ValueError(f"device kind must be one of {', '.join(KIT_SYMBOLS)}, not {kind!r}")
    return read_kit_symbol(str(kit_library()), KIT_SYMBOLS[kind], KIT_PINS[kind],
                           KIT_TEMPLATE[kind])


@lru_cache(maxsize=None)
def read_kit_symbol(library, reference, names=KIT_PINS["n"], keys=MOS_TEMPLATE):
    path = Path(library) / reference
    if not path.is_file():
        raise tech.KitError(f"no kit symbol at {path}")
    pins = {}
    template = {}
    for tag, fields in records(path.read_text()):
        if tag == "B" and fields[0] == "5":
            x0, y0, x1, y1 = (float(value) for value in fields[1:5])
            pins[properties(fields[5])["name"]] = ((x0 + x1) / 2, (y0 + y1) / 2)
        elif tag == "K":
            template = properties(properties(fields[0]).get("template", ""))
    missing = [name for name in names if name not in pins]
    missing += [key for key in keys if key not in template]
    if missing:
        raise tech.KitError(f"kit symbol {path} lacks {', '.join(missing)}")
    return KitSymbol(reference, pins, template)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def check_name(what, name):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ValueError(f"{what} {name!r} is not a plain net or instance name")


def check_ports(ports):
    seen = set()
    for port in ports:
        check_name("port", port.name)
        if port.direction not in PORT_SYMBOLS:
            raise ValueError(f"port {port.name} has direction {port.direction!r}, "
                             f"not one of {', '.join(PORT_SYMBOLS)}")
        if port.name in seen:
            raise ValueError(f"port {port.name} is given twice")
        seen.add(port.name)


def check_devices(devices):
    seen = set()
    for device in devices:
        check_name("device", device.name)
        if re.fullmatch(r"[lp][0-9]+", device.name):
            raise ValueError(f"device name {device.name} is kept for labels and ports")
        for net in device.nets().values():
            check_name(f"net of {device.name}", net)
        if device.name in seen:
            raise ValueError(f"device {device.name} is given twice")
        seen.add(device.name)


# -----------------------------------------------------------------------------
# Symbol
# -----------------------------------------------------------------------------

def symbol_box(ports):
    """Half width, top and bottom of a symbol's box, and each pin's side
    (-1 left, 1 right) and y, inputs on the left."""
    left = [port for port in ports if port.direction == "in"]
    right = [port for port in ports if port.direction != "in"]
    rows = max(len(left), len(right), 1)
    longest = max((len(port.name) for port in ports), default=1)
    half = 60 + 10 * ((longest + 1) // 2)
    top = -PIN_PITCH * (rows - 1) // 2 - PIN_PITCH
    bottom = top + PIN_PITCH * (rows + 1)
    places = {}
    for side, group in ((-1, left), (1, right)):
        for row, port in enumerate(group):
            places[port.name] = (side, top + PIN_PITCH * (row + 1))
    return half, top, bottom, places


def symbol_pins(ports):
    """Where each pin of a cell's symbol ends, relative to its origin."""
    half, _, _, places = symbol_box(list(ports))
    return {name: (side * (half + PIN_STUB), y) for name, (side, y) in places.items()}


def symbol_text(cell_name, ports):
    """An xschem subcircuit symbol whose pin order is the port order."""
    check_name("cell", cell_name)
    ports = list(ports)
    check_ports(ports)
    half, top, bottom, places = symbol_box(ports)

    lines = [
        f"v {{{VERSION}}}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
    ]

    # box
    lines.append(f"L 4 {-half} {top} {half} {top} {{}}")
    lines.append(f"L 4 {half} {top} {half} {bottom} {{}}")
    lines.append(f"L 4 {half} {bottom} {-half} {bottom} {{}}")
    lines.append(f"L 4 {-half} {bottom} {-half} {top} {{}}")

    # pin stubs
    for port in ports:
        side, y = places[port.name]
        lines.append(f"L 4 {side * half} {y} {side * (half + PIN_STUB)} {y} {{}}")

    # pins, in port order
    for port in ports:
        side, y = places[port.name]
        x = side * (half + PIN_STUB)
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} "
                     f"{number(y + 2.5)} {{name={port.name} dir={port.direction}}}")

    # pin names
    for port in ports:
        side, y = places[port.name]
        flip = 0 if side < 0 else 1
        lines.append(f"T {{{escape(port.name)}}} {side * (half - 5)} {y - 6} 0 {flip} 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} {-half} {top - 25} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {half} {top - 25} 0 1 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def device_attributes(device, symbol):
    if device.kind == "c":
        return [("name", device.name), ("model", device.model), ("W", number(device.w)),
                ("L", number(device.l)), ("MF", str(device.mult)), ("spiceprefix", "X")]
    if device.kind == "r":
        return [("name", device.name), ("L", number(device.l)), ("model", device.model),
                ("spiceprefix", "X"), ("mult", str(device.mult))]
    pairs = [("name", device.name), ("W", number(device.w)), ("L", number(device.l)),
             ("nf", str(device.nf)), ("mult", str(device.mult))]
    pairs += [(key, symbol.template[key]) for key in MOS_TEMPLATE]
    pairs += [("model", device.model), ("spiceprefix", "X")]
    return pairs


def label_end(x, y):
    """Where a pin's wire ends, away from the device body."""
    if y < 0:
        return x, y - WIRE
    if y > 0:
        return x, y + WIRE
    return (x - WIRE, y) if x < 0 else (x + WIRE, y)


def schematic_text(cell_name, ports, devices):
    """An xschem schematic of kit devices joined by net labels."""
    check_name("cell", cell_name)
    ports = list(ports)
    devices = list(devices)
    check_ports(ports)
    check_devices(devices)

    lines = [
        f"v {{{VERSION}}}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{{escape(cell_name)}}} 0 -120 0 0 0.6 0.6 {{}}",
    ]

    # ports, in subcircuit order
    for index, port in enumerate(ports):
        lines.append(f"C {{{PORT_SYMBOLS[port.direction]}}} 0 {index * PORT_PITCH} 0 0 "
                     f"{{name=p{index + 1} lab={port.name}}}")

    # devices and their labels, the project's own cells wired sideways
    label = 0
    pitch = CELL_PITCH if any(device.kind == "x" for device in devices) else DEVICE_PITCH
    for index, device in enumerate(devices):
        x0 = DEVICE_X + index * pitch
        nets = device.nets()
        if device.kind == "x":
            reference = f"{device.cell.name}.sym"
            body = escape(attributes([("name", device.name)]))
            pins = symbol_pins(device.cell.ports())
            order = [port.name for port in device.cell.ports()]
        else:
            symbol = kit_symbol(device.kind)
            reference = symbol.reference
            body = escape(attributes(device_attributes(device, symbol)))
            pins = symbol.pins
            order = KIT_PINS[device.kind]
        lines.append(f"C {{{reference}}} {x0} 0 0 0 {{{body}\n}}")
        for pin in order:
            px, py = pins[pin]
            if device.kind == "x":
                ex, ey = px + (WIRE if px > 0 else -WIRE), py
            else:
                ex, ey = label_end(px, py)
            flip = 0 if ex < px else 1
            label += 1
            lines.append(f"N {number(x0 + px)} {number(py)} {number(x0 + ex)} {number(ey)} "
                         f"{{lab={nets[pin]}}}")
            lines.append(f"C {{{LABEL_SYMBOL}}} {number(x0 + ex)} {number(ey)} 0 {flip} "
                         f"{{name=l{label} lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


def write_views(primitive, folder):
    """CELL.sym and CELL.sch of one primitive; returns both paths."""
    folder = Path(folder)
    ports = primitive.ports()
    symbol = symbol_text(primitive.name, ports)
    schematic = schematic_text(primitive.name, ports, primitive.devices())
    folder.mkdir(parents=True, exist_ok=True)
    symbol_path = folder / f"{primitive.name}.sym"
    schematic_path = folder / f"{primitive.name}.sch"
    symbol_path.write_text(symbol)
    schematic_path.write_text(schematic)
    return symbol_path, schematic_path
