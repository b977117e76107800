# =============================================================================
# measure.py               Figures of the passive benches from their data
# =============================================================================

import math
import os
import sys
from pathlib import Path


class MeasureError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def spread_pct(values):
    """100 (max / min - 1) of positive values."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError(f"a spread needs at least two values, not {len(values)}")
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise MeasureError(f"a spread needs finite positive values, not {values}")
    return 100.0 * (max(values) / min(values) - 1.0)


def inl_pct(taps, low, high):
    """Largest deviation of taps 0..n from the ideal divider, in % of full scale."""
    count = len(taps) - 1
    if count < 1:
        raise MeasureError(f"an INL needs both ends of the string, not {len(taps)} taps")
    if not all(math.isfinite(value) for value in list(taps) + [low, high]):
        raise MeasureError("an INL needs finite tap voltages")
    scale = high - low
    if scale <= 0:
        raise MeasureError(f"full scale {low} V to {high} V is not positive")
    return 100.0 * max(abs(tap - (low + scale * k / count)) for k, tap in enumerate(taps)) / scale


# -----------------------------------------------------------------------------
# Data files that the decks write
# -----------------------------------------------------------------------------

def read_rows(path, fields):
    """Whitespace rows of a data file, each with exactly `fields` words."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != fields:
            raise MeasureError(f"{path.name}:{number}: expected {fields} fields, read {line!r}")
        rows.append(words)
    if not rows:
        raise MeasureError(f"{path.name} holds no rows")
    return rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def switch_figures(path):
    """rc_spread_pct of every bank and side, from rows 'bank side weight r_on'.
    Each side must hold the weights 1, 2, 4 ... once each; a bank of one bit
    has no spread and is passed over."""
    groups = {}
    for bank, side, weight, resistance in read_rows(path, 4):
        where = f"{bank} {side}"
        groups.setdefault((bank, side), []).append(
            (number(weight, where), number(resistance, where)))
    figures = []
    for (bank, side), rows in groups.items():
        weights = sorted(weight for weight, _ in rows)
        if weights != [2.0 ** bit for bit in range(len(rows))]:
            raise MeasureError(f"{bank} {side} gives the weights {weights}, not 1, 2, 4 ... "
                               f"once each")
        if len(rows) > 1:
            figures.append((f"{bank} {side}",
                            spread_pct(weight * resistance for weight, resistance in rows)))
    if not figures:
        raise MeasureError(f"{path} holds no bank of two bits or more")
    return figures


def string_figures(path):
    """inl_pct of every string, from rows 'string tap volts low high'."""
    strings = {}
    for name, tap, volts, low, high in read_rows(path, 5):
        ends = (number(low, name), number(high, name))
        found = strings.setdefault(name, {"ends": ends, "taps": {}})
        if found["ends"] != ends:
            raise MeasureError(f"{name}: tap {tap} gives the ends as {low} and {high}, "
                               f"not {found['ends'][0]} and {found['ends'][1]}")
        if not tap.isdigit():
            raise MeasureError(f"{name}: tap {tap!r} is not a whole number")
        index = int(tap)
        if index in strings[name]["taps"]:
            raise MeasureError(f"{name}: tap {index} is given twice")
        strings[name]["taps"][index] = number(volts, name)
    figures = []
    for name, found in strings.items():
        taps = found["taps"]
        if sorted(taps) != list(range(len(taps))):
            raise MeasureError(f"{name}: taps {sorted(taps)} are not 0 to {len(taps) - 1}")
        low, high = found["ends"]
        figures.append((name, inl_pct([taps[k] for k in range(len(taps))], low, high)))
    return figures


# -----------------------------------------------------------------------------
# Command line, run as a bench's post script
# -----------------------------------------------------------------------------

def data_path(arguments, file_name):
    """DATA if given, else the file in the run's folder $SIGNOFF_DIR, where
    ngspice wrote it; the project root's stale copy is never read."""
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError(f"SIGNOFF_DIR is not set and no data file is given, so {file_name} "
                           "cannot be found")
    return Path(folder) / file_name


BENCHES = {
    "switch": ("ron.txt", switch_figures, "rc_spread_pct"),
    "string": ("taps.txt", string_figures, "inl_pct"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m cistern_cells.measure {{{','.join(BENCHES)}}} [DATA]",
              file=sys.stderr)
        return 2
    file_name, figures, figure = BENCHES[argv[0]]
    try:
        results = figures(data_path(argv[1:], file_name))
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for label, value in results:
        print(label)
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
