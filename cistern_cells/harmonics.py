# =============================================================================
# harmonics.py             Fundamental and distortion of the VGA's transients
# =============================================================================

import cmath
import math
import sys
from pathlib import Path

from .measure import MeasureError, data_path, number, read_rows

HARMONICS = 10             # the fundamental and nine harmonics
UNIFORM = 1e-4             # a step's error allowed in a linearized record, in steps
FIELDS = 4                 # wrdata of v(out) and v(in): time, out, time, in


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def record_path(folder, file_name):
    """file_name in FOLDER if given, else in the run's folder $SIGNOFF_DIR."""
    if folder:
        return Path(folder[0]) / file_name
    return data_path([], file_name)


def read_record(path):
    """Time, out and in of a wrdata file written after linearize."""
    path = Path(path)
    times, outs, ins = [], [], []
    for row in read_rows(path, FIELDS):
        where = f"{path.name} at {row[0]}"
        t, out, t_in, vin = (number(word, where) for word in row)
        if t != t_in:
            raise MeasureError(f"{where}: out and in are sampled at {t} and {t_in}")
        times.append(t)
        outs.append(out)
        ins.append(vin)
    return times, outs, ins


def window(times, freq, periods):
    """Indices of the last whole periods before the record's end, which
    must be uniformly sampled with a whole number of samples a period."""
    if freq <= 0 or periods < 1:
        raise MeasureError(f"a window needs a positive frequency and period count, "
                           f"not {freq} Hz and {periods}")
    if len(times) < 3:
        raise MeasureError(f"a record of {len(times)} samples has no window")
    # the mean step, as the written times carry nine digits
    step = (times[-1] - times[0]) / (len(times) - 1)
    per_period = 1.0 / (freq * step)
    samples = round(per_period)
    if step <= 0 or abs(per_period - samples) > UNIFORM * per_period:
        raise MeasureError(f"a step of {step:g} s does not divide the period of {freq:g} Hz")
    if samples <= 2 * HARMONICS:
        raise MeasureError(f"{samples} samples a period cannot resolve {HARMONICS} harmonics")
    count = samples * periods
    if count + 1 > len(times):
        raise MeasureError(f"the record holds {len(times)} samples, under the {count + 1} "
                           f"that {periods} periods need")
    first = len(times) - 1 - count
    for k in range(first, len(times) - 1):
        if abs(times[k + 1] - times[k] - step) > UNIFORM * step:
            raise MeasureError(f"the record is not uniform at {times[k]:g} s; "
                               f"linearize it before writing")
    return range(first, len(times) - 1)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def amplitudes(times, values, freq, periods):
    """Peak amplitude of the fundamental and each harmonic over the window,
    a rectangular window that holds whole periods."""
    span = window(times, freq, periods)
    t0 = times[span[0]]
    found = []
    for k in range(1, HARMONICS + 1):
        total = sum(values[i] * cmath.exp(-2j * math.pi * k * freq * (times[i] - t0))
                    for i in span)
        found.append(2.0 * abs(total) / len(span))
    return found


def thd_pct(found):
    """100 times the harmonics' root sum of squares over the fundamental."""
    if not found or not all(math.isfinite(a) for a in found):
        raise MeasureError(f"amplitudes {found} are not all finite")
    if found[0] <= 0:
        raise MeasureError("the fundamental is zero, so no distortion can be given")
    return 100.0 * math.sqrt(sum(a * a for a in found[1:])) / found[0]


def gain(path, freq, periods):
    """Fundamental of out over that of in, and the distortion of out."""
    path = Path(path)
    times, outs, ins = read_record(path)
    out = amplitudes(times, outs, freq, periods)
    source = amplitudes(times, ins, freq, periods)
    if source[0] <= 0:
        raise MeasureError(f"{path.name}: in has no fundamental at {freq:g} Hz")
    return out[0] / source[0], thd_pct(out)


def amp_err_db(large, small):
    """abs(20 log10) of a large-signal gain over the small-signal one."""
    for label, value in (("large-signal", large), ("small-signal", small)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {label} gain {value} is not positive")
    return abs(20.0 * math.log10(large / small))


def swing_figures(folder):
    _, distortion = gain(record_path(folder, "swing_out.txt"), 10e3, 20)
    return [("thd_pct", distortion)]


def slew_figures(folder):
    large, distortion = gain(record_path(folder, "slew_large.txt"), 200e3, 10)
    small, _ = gain(record_path(folder, "slew_small.txt"), 200e3, 10)
    return [("thd_pct", distortion), ("amp_err_db", amp_err_db(large, small))]


# -----------------------------------------------------------------------------
# Command line, run as a bench's post script
# -----------------------------------------------------------------------------

BENCHES = {"swing": swing_figures, "slew": slew_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m cistern_cells.harmonics {{{','.join(BENCHES)}}} [FOLDER]",
              file=sys.stderr)
        return 2
    try:
        results = BENCHES[argv[0]](argv[1:])
    except MeasureError as error:
        print(f"harmonics {argv[0]}: {error}", file=sys.stderr)
        return 1
    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
