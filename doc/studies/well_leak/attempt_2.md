# Attempt 2: the feedback wells on `out`

## Change

Each feedback stage's well leaves its middle node and is tied to `out`, which has the string's DC level and a low impedance. The stage's dummy sits whole on `out`. The kit's n-well diode is on every well off the rails. The run is that of README.md, section 3.

## Figures

| corner | out - vp (mV) | the committed design's, no junctions (mV) | gain error, code 15 (dB) | f_L' (Hz) | swing shift at 2 and 8 ms (mV) |
|---|---|---|---|---|---|
| tt | -3.311 | -3.378 | 0.0253 | 0.0033 | 435.4, 472.7 |
| slow_cold | -2.153 | -2.334 | 0.0220 | 0.0029 | |
| slow_hot | -4.892 | -4.889 | 0.0311 | 1.004 | 697.0, 741.5 |
| fast_hot | -9.780 | -9.782 | 0.1078 | 1.379 | 723.2, 776.0 |

## Result

The DC point and the small-signal figures are those of the committed design without the junctions, and f_L' stays under 1.4 Hz. Under a full swing at code 15, though, `out` swings 1.05 V about a `sum` that stays at vp, and the p+ diffusions on `sum` in the well on `out` are forward-biased on every negative peak. The mean of `out` rose by 473 to 776 mV within 8 ms, against the swing_shift row's 10 mV. This is the failure of the second review's first case (doc/design_review.rst, section 2.1), for which the string of wells on their middle nodes was chosen.

Not taken.
