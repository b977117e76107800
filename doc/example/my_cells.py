# =============================================================================
# my_cells.py              A designer's own parameter sets, built by the CLI
# =============================================================================

from cistern_cells.primitives.capacitor import CapArray
from cistern_cells.primitives.mos import Mirror, Pair
from cistern_cells.primitives.resistor import ResistorString

CELLS = [
    Mirror("my_mirror_n_1to4", "n", w=3, l=2, ratios=(4,), fingers=10),
    Pair("my_pair_p_x6", "p", w=5, l=1.5, units=6),
    CapArray("my_cap_1_1_2", unit=10, weights=(1, 1, 2)),
    ResistorString("my_string_4x8", segments=4, length=8),
]
