# =============================================================================
# base.py                  Devices, ports and the primitive base class
# =============================================================================

import math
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
    if not isinstance(kind, str) or kind not in tech.DEVICES:
        raise ValueError(f"device kind must be 'n' or 'p', not {kind!r}")


# -----------------------------------------------------------------------------
# Sizes and counts
# -----------------------------------------------------------------------------

# No range check refuses NaN, since every comparison with it is false, and
# True is an int to Python, so each check takes the value's type first.

def check_microns(label, value):
    """A finite int or float, never a bool."""
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or isinstance(value, float) and not math.isfinite(value)):
        raise ValueError(f"{label} must be a number in um, not {value!r}")


def check_size(w, l, labels=("w", "l")):
    """A finger's width and length in um, labelled by the parameters they came from."""
    w_label, l_label = labels
    check_microns(w_label, w)
    check_microns(l_label, l)
    if w < tech.W_MIN - 1e-9:
        raise ValueError(f"{w_label} = {w} um is under the device minimum of {tech.W_MIN} um")
    if l < tech.L_MIN - 1e-9:
        raise ValueError(f"{l_label} = {l} um is under the device minimum of {tech.L_MIN} um")
    if w > tech.W_MAX:
        raise ValueError(f"{w_label} = {w} um is over the generator's maximum of {tech.W_MAX} um")
    if l > tech.L_MAX:
        raise ValueError(f"{l_label} = {l} um is over the generator's maximum of {tech.L_MAX} um")
    if abs(tech.snap(w) - w) > 1e-9 or abs(tech.snap(l) - l) > 1e-9:
        raise ValueError(f"{w_label} and {l_label} must lie on the {tech.GRID} um grid")
    for label, value in ((w_label, w), (l_label, l)):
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
    check_microns(label, value)
    if value < least - 1e-9:
        raise ValueError(f"{label} = {value} um is under {least_reason} of {least} um")
    if value > most + 1e-9:
        raise ValueError(f"{label} = {value} um is over {most_reason} of {most} um")
    steps = value / tech.SIZE_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{label} = {value} um is not a multiple of {tech.SIZE_GRID} um: the "
                         f"kit's generator grows a device from its centre on the {tech.GRID} um "
                         f"grid")


def check_count(label, value, least=1, most=None, within=""):
    """A whole number from least to most; within names the parameter that
    holds it, where that is a list."""
    where = f", in {within}" if within else ""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{label} must be a whole number, not {value!r}{where}")
    if value < least:
        raise ValueError(f"{label} must be at least {least}, not {value}{where}")
    if most is not None and value > most:
        raise ValueError(f"{label} must be at most {most}, not {value}{where}")


def check_flag(label, value):
    """True or False, and nothing that merely tests as one."""
    if not isinstance(value, bool):
        raise ValueError(f"{label} must be True or False, not {value!r}")


def check_counts(label, values, each):
    """A non-empty tuple or list of whole numbers of at least 1."""
    if not isinstance(values, (tuple, list)) or not values:
        raise ValueError(f"{label} must be a non-empty list of whole numbers, not {values!r}")
    for value in values:
        check_count(f"each {each}", value, within=f"{label} {tuple(values)!r}")


def check_fields(label, value, fields):
    """A block's tuple parameter, one entry for each of fields, returned as a tuple."""
    if not isinstance(value, (tuple, list)) or len(value) != len(fields):
        raise ValueError(f"{label} must be ({', '.join(fields)}), not {value!r}")
    return tuple(value)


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
