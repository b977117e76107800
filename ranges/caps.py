# =============================================================================
# caps.py                  Capacitor arrays at the ends of the range
# =============================================================================

from cistern_cells.primitives.capacitor import CapArray

CELLS = [
    CapArray("range_cap_u2_16", unit=2, weights=(1, 2, 4, 8, 1)),
    CapArray("range_cap_u2_64", unit=2, weights=(1, 1, 2, 4, 8, 16, 32)),
    CapArray("range_cap_u2_7", unit=2, weights=(1, 2, 4)),
    CapArray("range_cap_u2p35_9", unit=2.35, weights=(3, 3, 3)),
    CapArray("range_cap_u13p33_13", unit=13.33, weights=(5, 7, 1)),
    CapArray("range_cap_u30_1", unit=30, weights=(1,)),
    CapArray("range_cap_u30_64", unit=30, weights=(32, 32)),
]
