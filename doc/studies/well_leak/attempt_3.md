# Attempt 3: a string wide enough to carry the leakage

## Change

The wells stay on their middle nodes, and every device of the four feedback stages (both diodes, the dummy and the reset pfet) is made wider and shorter, so that the device at Vgs = 0 passes more current: 2 / 0.5, 20 / 0.5 and 100 / 0.5 um against the committed 0.42 / 8 um, 76, 760 and 3800 times its W / L. Each size was run with the kit's n-well diode on every well off the rails, and without it for f_L'. The wells were left at the committed drawn size, though wider devices would need larger ones. The run is that of README.md, section 3.

## Figures

| corner | out - vp with the junctions, 2 / 0.5 (mV) | 20 / 0.5 (mV) | 100 / 0.5 (mV) | f_L' without them, 2 / 0.5 (Hz) | 20 / 0.5 (Hz) | 100 / 0.5 (Hz) |
|---|---|---|---|---|---|---|
| tt | 1815 | 1815 | 1682 | 0.0011 | 0.0029 | 0.0117 |
| slow_cold | 1650 | 1650 | 2520 | 0.00036 | 0.00036 | 0.00034 |
| slow_hot | 1650 | 1650 | 1650 | 0.910 | 6.21 | 29.1 |
| fast_hot | 1980 | 1980 | 1980 | 4.71 | 22.9 | 102.5 |

## Result

With the junctions, `out` sits at a rail at every corner and size. The device at Vgs = 0 passes current in step with its W / L, and so does the stage's conductance near zero bias, which sets f_L'. At 20 / 0.5 f_L' already reads 22.9 Hz at fast_hot, over the stretch row's 10 Hz, while the string still carries less than the four wells' 0.93 nA (233 pA a well, README.md, section 1). The two grow together, so no size carries the leakage with f_L' under 10 Hz.

Not taken.
