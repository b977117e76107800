# =============================================================================
# largest.py               The two largest MOS cells the generator draws
# =============================================================================

from cistern_cells.primitives.mos import Mirror, Pair

CELLS = [
    Mirror("range_mirror_p_64", "p", w=100, l=20, ratios=(1,), fingers=64),
    Pair("range_pair_n_32", "n", w=100, l=20, units=32),
]
