# =============================================================================
# tech.py                  SKY130 device names, grid and layout rules
# =============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------

KIT = "sky130A"
KITS = ("sky130A",)

GRID = 0.005

DEVICES = {
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

W_MIN = 0.42
L_MIN = 0.50
W_MAX = 100.0
L_MAX = 20.0

# The kit's generator grows each finger from its centre by w/2 and l/2 on
# Magic's 0.005 um internal grid, so an odd multiple of 0.005 um comes out
# 0.005 um larger and its cell 0.005 um off. Sizes are held to 0.01 um.
SIZE_GRID = 0.01

# Largest rows signed off
MIRROR_FINGERS_MAX = 64
PAIR_UNITS_MAX = 32

# MIM unit side, the range of the kit's Magic generator (wmin, wmax)
MIM_SIDE_MIN = 2.0
MIM_SIDE_MAX = 30.0

# Active units of one capacitor array. Extraction grows with the unit count
# (2 to 3 minutes for 256 MIM units), and 64 units with their dummy ring is
# 100 units.
CAP_UNITS_MAX = 64

# cap_mim_m3_1 at tt: C = camimc w l + cpmimc 2 (w + l)
MIM_AREA_CAP = 2.0         # fF/um^2
MIM_PERIMETER_CAP = 0.19   # fF/um


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return Path(root)


def kit_dir(kit=KIT):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit}: cistern-cells supports {', '.join(KITS)}")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under {path.parent}")
    return path


def magicrc(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise KitError(f"no Magic start-up file at {path}")
    return path


def xschemrc(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise KitError(f"no xschem start-up file at {path}")
    return path


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# -----------------------------------------------------------------------------
# Geometry of one nf=1 finger from the kit's generator
# -----------------------------------------------------------------------------

# Measured on Magic's sky130A generator with guard 0, topc 1, botc 0. Every
# value is in um and relative to the device cell's own origin; a test builds
# fingers and compares.

@dataclass(frozen=True)
class Finger:
    kind: str
    w: float
    l: float

    @property
    def gate_shift(self):
        return 0.155 if self.kind == "n" else 0.18

    @property
    def bbox(self):
        if self.kind == "n":
            hx = self.l / 2 + 0.29
            return (-hx, -(self.w / 2 + 0.285), hx, self.w / 2 + 0.285)
        hx = self.l / 2 + 0.47
        return (-hx, -(self.w / 2 + 0.49), hx, self.w / 2 + 0.32)

    @property
    def channel(self):
        return (-self.l / 2, -self.w / 2 - self.gate_shift,
                self.l / 2, self.w / 2 - self.gate_shift)

    @property
    def left_metal(self):
        _, y0, _, y1 = self.channel
        return (-self.l / 2 - 0.26, y0, -self.l / 2 - 0.03, y1)

    @property
    def right_metal(self):
        _, y0, _, y1 = self.channel
        return (self.l / 2 + 0.03, y0, self.l / 2 + 0.26, y1)

    @property
    def gate_metal(self):
        offset = 0.005 if self.kind == "n" else 0.025
        y0 = self.w / 2 + offset
        return (-self.l / 2 + 0.02, y0, self.l / 2 - 0.02, y0 + 0.23)

    @property
    def diffusion_half_width(self):
        return self.l / 2 + 0.29


# -----------------------------------------------------------------------------
# Geometry of one res_high_po_0p35 segment from the kit's generator
# -----------------------------------------------------------------------------

RESISTOR = "sky130_fd_pr__res_high_po_0p35"
RESISTOR_WIDTH = 0.35
RESISTOR_L_MIN = 0.51
RESISTOR_L_MAX = 50.0      # longest segment signed off
STRING_SEGMENTS_MAX = 64

# Measured on Magic's sky130A generator with nx 1, guard 0, full_metal 1,
# vias 1. The generator draws the body 0.08 um short at each end (l_delta)
# and a 2.16 um poly contact beyond it. Values in um, relative to the device
# cell's own origin at its centre; a test builds segments and compares.

@dataclass(frozen=True)
class Segment:
    l: float

    @property
    def half_height(self):
        return self.l / 2 + 2.08

    @property
    def bbox(self):
        half = RESISTOR_WIDTH / 2
        return (-half, -self.half_height, half, self.half_height)

    @property
    def body(self):
        half = RESISTOR_WIDTH / 2
        return (-half, -(self.l / 2 - 0.08), half, self.l / 2 - 0.08)

    @property
    def top_contact(self):
        half = RESISTOR_WIDTH / 2
        return (-half, self.l / 2 - 0.08, half, self.half_height)

    @property
    def top_metal(self):
        return (-0.125, self.l / 2 - 0.055, 0.125, self.l / 2 + 2.05)

    @property
    def bottom_metal(self):
        x0, y0, x1, y1 = self.top_metal
        return (x0, -y1, x1, -y0)


SEGMENT_SPACE = 0.48       # contact to contact, the generator's own nx spacing

# Geometry of one cap_mim_m3_1 unit from the kit's generator
# -----------------------------------------------------------------------------

# Measured on Magic's sky130A generator with nx 1 ny 1. Every value is in um
# and relative to the lower-left corner of the unit's metal3, which is the
# device cell's own lower-left corner; a test draws units and compares.

@dataclass(frozen=True)
class MimUnit:
    side: float

    @property
    def plate(self):
        """metal3 bottom plate, widened east under the plate's via3 column."""
        return (0.0, 0.0, self.side + 1.86, self.side + 0.4)

    @property
    def cap(self):
        return (0.2, 0.2, self.side + 0.2, self.side + 0.2)

    @property
    def top(self):
        """metal4 over the MIM contact: the top plate's terminal."""
        return (0.395, 0.395, self.side + 0.005, self.side + 0.005)

    @property
    def bottom_via(self):
        return (self.side + 1.44, 0.14, self.side + 1.76, self.side + 0.26)

    @property
    def bottom_metal(self):
        """metal4 over the via3 column, on the bottom plate's net."""
        return (self.side + 1.36, 0.06, self.side + 1.84, self.side + 0.34)

    @property
    def capacitance(self):
        """Model value at tt in fF."""
        return MIM_AREA_CAP * self.side ** 2 + MIM_PERIMETER_CAP * 4 * self.side


# -----------------------------------------------------------------------------
# Routing rules (um)
# -----------------------------------------------------------------------------

FINGER_GAP = 0.42          # diffusion to diffusion between fingers
STUB_WIDTH = 0.23          # met1 from a contact to its track
TRACK_WIDTH = 0.32         # met2 tracks
TRACK_PITCH = 0.70
VIA1_PAD = 0.32            # met1 and met2 square around via1
VIA1_CUT = 0.26            # Magic's via1 area
VIA2_PAD = 0.40            # met2 and met3 square around via2
VIA2_CUT = 0.28            # Magic's via2 area
VIA3_PAD = 0.50            # met3 and met4 square around via3
VIA3_CUT = 0.32            # Magic's via3 area, as the kit's MIM generator draws it
WIRE4_WIDTH = 0.50         # met4 wires between a block's parts
RISER_WIDTH = 0.40         # met3 columns joining tracks of one net
RISER_PITCH = 0.90
CHANNEL_MARGIN = 0.45      # device edge to the first track centre

RING_TAP = 0.50            # tap diffusion width of a guard ring
RING_CONTACT = 0.17
RING_LI = 0.33
RING_METAL = 0.35
RING_CLEARANCE = 0.80      # anything inside to the ring's inner edge
NWELL_ENCLOSURE = 0.45     # n-well beyond a p-type ring's outer edge
TAP_REACH = 14.0           # diffusion to a tap column, under LU.2 and LU.3's 15 um
COLUMN_SPACE = 0.55        # finger diffusion to a tap column's diffusion
COLUMN_LENGTH = 2.0        # shortest tap column, for its contact strip

# Capacitor arrays
CAP_CHANNEL_WEST = 0.5     # plate to the first bottom-plate track
CAP_CHANNEL_EAST = 1.4     # last track to the next plate, over capm.11's 1.34 um less 0.2
CAP_CHANNEL_ROW = 2.0      # plate to plate between rows, holds the top-plate bus
CAP_TRACK_WIDTH = 0.4      # metal2 tracks, one per group and channel
CAP_TRACK_PITCH = 0.8
CAP_TAB_WIDTH = 0.4        # metal3 from a bottom plate to its track
CAP_STRAP_WIDTH = 1.0      # metal4 straps between top plates
CAP_BUS_WIDTH = 1.0        # metal4 top-plate bus
CAP_BOTTOM_BUS_WIDTH = 0.4 # metal1 group buses below the array
CAP_BOTTOM_BUS_PITCH = 0.8
CAP_BUS_MARGIN = 1.0       # array edge to the first bus below it
CAP_WEST = 1.5             # array's west edge to the ports
