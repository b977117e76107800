# =============================================================================
# vga_mixes.py             VGA tops that move the placement's limits
# =============================================================================

# Each top cell takes the signed-off sub-blocks but one, drawn at random in
# a generator review. The bias of draw 102 is wide west of its pins, so the
# reference and bias move east to keep it off the op-amp. The input arrays
# of draw 105 have their columns further east. The first puts them among
# the op-amp's pins, so the op-amp moves east of them, and the second puts
# them where the reference's would be, so the reference moves east.

from cistern_cells.blocks.bias import Bias
from cistern_cells.blocks.input_array import InputArray
from cistern_cells.blocks.opamp import Opamp
from cistern_cells.blocks.vcm import Vcm
from cistern_cells.blocks.vga import Vga

WIDE_BIAS = [
    Opamp("mix_bias_opamp"),
    Bias("mix_bias_bias", diode=(17.79, 1.29, 1), k=2, mirror=(5.56, 3.2, 3), weak=(1.94, 15.01),
         r_segments=9, r_length=19.48),
    InputArray("mix_bias_array"),
    Vcm("mix_bias_vcm"),
]

WIDE_ARRAY = [
    Opamp("mix_wide_opamp"),
    Bias("mix_wide_bias"),
    InputArray("mix_wide_array", unit=26.22, switch=(3.99, 1.98), logic=(0.97, 0.5),
               feedback=(2.01, 11.23), grading_unit=9.86),
    Vcm("mix_wide_vcm"),
]

EAST_ARRAY = [
    Opamp("mix_array_opamp"),
    Bias("mix_array_bias"),
    InputArray("mix_array_array", unit=25.15, switch=(1.72, 2.85), logic=(0.98, 1.91),
               feedback=(2.88, 17.95), grading_unit=6.0),
    Vcm("mix_array_vcm"),
]

CELLS = (WIDE_BIAS + [Vga("mix_bias", *WIDE_BIAS)]
         + WIDE_ARRAY + [Vga("mix_wide", *WIDE_ARRAY)]
         + EAST_ARRAY + [Vga("mix_array", *EAST_ARRAY)])
