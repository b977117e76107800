# =============================================================================
# base.py                  Devices, ports and the primitive base class
# =============================================================================

import re
from dataclasses import dataclass

from .. import tech

# Magic, xschem and SPICE all take a letter, then letters, digits and underscores
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    nf: int
    mult: int
    d: str
    g: str
    s: str
    b: str

    @property
    def model(self):
        return tech.DEVICES[self.kind].removeprefix("sky130_fd_pr__")

    def nets(self):
        return {"D": self.d, "G": self.g, "S": self.s, "B": self.b}


@dataclass(frozen=True)
class Capacitor:
    """cap_mim_m3_1 units of w x l um in parallel, top plate first."""
    name: str
    w: float
    l: float
    mult: int
    top: str
    bottom: str

    kind = "c"
    model = "cap_mim_m3_1"

    def nets(self):
        return {"c0": self.top, "c1": self.bottom}


@dataclass(frozen=True)
class Resistor:
    """res_high_po_0p35 segments of l um in parallel, body on b."""
    name: str
    l: float
    mult: int
    p: str
    m: str
    b: str

    kind = "r"
    model = "res_high_po_0p35"

    def nets(self):
        return {"P": self.p, "M": self.m, "B": self.b}


@dataclass(frozen=True)
class Instance:
    """One of the project's own cells placed in a block, port by port."""
    name: str
    cell: object
    pins: tuple       # (port, net) pairs in the cell's port order

    kind = "x"

    def nets(self):
        return dict(self.pins)


@dataclass(frozen=True)
class Port:
    name: str
    direction: str    # in, out or inout


def check_name(name):
    """A cell name that stays one path component in every tool."""
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise ValueError(f"name {name!r} must be a letter followed by letters, digits "
                         f"and underscores")


def check_kind(kind):
    if kind not in tech.DEVICES:
        raise ValueError(f"device kind must be 'n' or 'p', not {kind!r}")


def check_size(w, l):
    if not isinstance(w, (int, float)) or not isinstance(l, (int, float)):
        raise ValueError("w and l must be numbers in um")
    if w < tech.W_MIN - 1e-9:
        raise ValueError(f"w = {w} um is under the device minimum of {tech.W_MIN} um")
    if l < tech.L_MIN - 1e-9:
        raise ValueError(f"l = {l} um is under the device minimum of {tech.L_MIN} um")
    if w > tech.W_MAX or l > tech.L_MAX:
        raise ValueError(f"w = {w} um, l = {l} um is over the generator's range")
    if abs(tech.snap(w) - w) > 1e-9 or abs(tech.snap(l) - l) > 1e-9:
        raise ValueError(f"w and l must lie on the {tech.GRID} um grid")
    for label, value in (("w", w), ("l", l)):
        steps = value / tech.SIZE_GRID
        if abs(steps - round(steps)) > 1e-6:
            drawn = tech.snap(value + tech.GRID)
            raise ValueError(
                f"{label} = {value} um is not a multiple of {tech.SIZE_GRID} um: the kit's "
                f"generator draws a finger out from its centre on the {tech.GRID} um grid, "
                f"so it would draw {label} = {drawn} um")


def check_span(label, value, least, most, most_reason="the generator's maximum",
               least_reason="the generator's minimum"):
    """A length in um between least and most, on the 0.01 um size grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{label} must be a number in um, not {value!r}")
    if value < least - 1e-9:
        raise ValueError(f"{label} = {value} um is under {least_reason} of {least} um")
    if value > most + 1e-9:
        raise ValueError(f"{label} = {value} um is over {most_reason} of {most} um")
    steps = value / tech.SIZE_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{label} = {value} um is not a multiple of {tech.SIZE_GRID} um: the "
                         f"kit's generator grows a device from its centre on the {tech.GRID} um "
                         f"grid")


def check_count(name, value, least=1, most=None):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    if most is not None and value > most:
        raise ValueError(f"{name} must be at most {most}, not {value}")


class Primitive:
    """A cell drawn from one parameter set in three views."""

    # Every constructor sets the name, so a bad one is refused there, before
    # any file of the cell is written.
    @property
    def name(self):
        return self._name

    @name.setter
    def name(self, value):
        check_name(value)
        self._name = value

    def ports(self):
        raise NotImplementedError

    def devices(self):
        raise NotImplementedError

    def layout(self):
        raise NotImplementedError

    def port_names(self):
        return [port.name for port in self.ports()]
