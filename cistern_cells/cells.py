# =============================================================================
# cells.py                 Named cells that the project builds and signs off
# =============================================================================

from .primitives.guard import GuardRing
from .primitives.mos import Mirror, Pair

# -----------------------------------------------------------------------------
# Primitives signed off in signoff/primitives.toml
# -----------------------------------------------------------------------------

PRIMITIVES = [
    Mirror("mirror_n_1to1", "n", w=2, l=1, ratios=(1,), fingers=4),
    Mirror("mirror_n_1to2to4", "n", w=1, l=2, ratios=(2, 4), fingers=7),
    Mirror("mirror_p_1to1", "p", w=2, l=1, ratios=(1,), fingers=4),
    Mirror("mirror_p_1to3", "p", w=4, l=0.5, ratios=(3,), fingers=8),
    Mirror("mirror_p_1to2_tap", "p", w=2, l=2, ratios=(2,), fingers=6, guard=False),
    Pair("pair_n_x2", "n", w=2, l=1, units=2),
    Pair("pair_n_x4", "n", w=4, l=0.5, units=4),
    Pair("pair_p_x2", "p", w=2, l=1, units=2),
    Pair("pair_p_x4", "p", w=4, l=0.5, units=4),
]

# -----------------------------------------------------------------------------
# Lone rings, also in signoff/primitives.toml
# -----------------------------------------------------------------------------

# LVS refuses a schematic with no device, so these stay open there as a tool
# row; the same ring passes LVS inside every mirror and pair above.
RINGS = [
    GuardRing("guard_n_8x5", "n", width=8, height=5),
    GuardRing("guard_p_6x10", "p", width=6, height=10),
]

CELLS = {cell.name: cell for cell in PRIMITIVES + RINGS}


def lookup(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name}: known cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]
