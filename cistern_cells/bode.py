# =============================================================================
# bode.py                  Bode plot of the VGA from the ac bench's log
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

CODES = range(1, 16)
MARKER = re.compile(r"^bode (\d+)\s*$")
ROW = re.compile(r"^(\d+)\t(\S+)\t(\S+)\t(\S+)\s*$")
# the header and rule lines that ngspice's print puts above its rows
HEADER = re.compile(r"^(\s*\*.*|\s*AC Analysis.*|-+|Index\s+frequency\s+h_db\s+h_deg\s*)$")

DPI = 90
NOTE_HELP = "small text for the picture's corner, such as the run's configuration and commit"
NOTE_POINTS = 6


class BodeError(ValueError):
    pass


def parse(text):
    """{code: (frequencies, gains in dB, phases in degrees)} from the lines
    that benches/vga_ac.sp prints after 'bode <code>', for every code."""
    curves = {}
    code = None
    rows = []

    def close():
        if code is None:
            return
        if not rows:
            raise BodeError(f"code {code} has no rows")
        frequencies = [row[0] for row in rows]
        if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
            raise BodeError(f"code {code}: frequencies do not rise")
        curves[code] = tuple(list(column) for column in zip(*rows))

    for number, line in enumerate(text.splitlines(), start=1):
        marker = MARKER.match(line)
        if marker:
            close()
            code = int(marker.group(1))
            if code in curves:
                raise BodeError(f"code {code} is printed twice")
            rows = []
            continue
        row = ROW.match(line)
        if code is None:
            if row:
                raise BodeError(f"line {number}: a row outside any code's block")
            continue
        if row:
            if int(row.group(1)) != len(rows):
                raise BodeError(f"line {number}: row {row.group(1)} out of order")
            try:
                rows.append(tuple(float(value.rstrip(",")) for value in row.groups()[1:]))
            except ValueError:
                raise BodeError(f"line {number}: unreadable row {line!r}") from None
        elif HEADER.match(line) or not line.strip():
            if rows and not line.strip():
                close()
                code = None
        elif rows:
            close()
            code = None
        else:
            raise BodeError(f"line {number}: unreadable line {line!r} under code {code}")
    close()

    missing = [code for code in CODES if code not in curves]
    if missing:
        raise BodeError(f"no Bode rows for codes {', '.join(map(str, missing))}")
    # every code is swept over the same points, so a cut block shows here
    first = curves[CODES[0]][0]
    for code in CODES:
        if curves[code][0] != first:
            raise BodeError(f"code {code} is not swept over code {CODES[0]}'s frequencies")
    return curves


def plot(runs, out, note=None):
    """One column of gain and phase for each (title, curves), every code."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, len(runs), figsize=(4.2 * len(runs), 5.6),
                                   sharex=True, squeeze=False)
    for column, (title, curves) in enumerate(runs):
        gain, phase = axes[0][column], axes[1][column]
        for code in CODES:
            frequencies, gains, phases = curves[code]
            colour = pyplot.cm.viridis((code - 1) / 14)
            gain.semilogx(frequencies, gains, color=colour, linewidth=0.8)
            phase.semilogx(frequencies, phases, color=colour, linewidth=0.8)
        gain.set_title(title, fontsize=9)
        gain.set_ylabel("|H| (dB)", fontsize=8)
        phase.set_ylabel("phase of H (deg)", fontsize=8)
        phase.set_xlabel("frequency (Hz)", fontsize=8)
        for axis in (gain, phase):
            axis.grid(True, which="both", linewidth=0.3)
            axis.tick_params(labelsize=7)
    figure.suptitle("H = v(out)/v(in), codes 1 (dark) to 15 (light), 22 pF on out",
                    fontsize=9)
    finish(figure, out, note)
    pyplot.close(figure)


def finish(figure, out, note=None):
    """Lays the figure out and writes it, with the note in its lower right
    corner on a strip kept free of the axes."""
    if not note:
        figure.tight_layout()
    else:
        strip = 2.2 * NOTE_POINTS / 72 / figure.get_figheight()
        figure.tight_layout(rect=(0, strip, 1, 1))
        figure.text(0.995, 0.4 * strip, note, ha="right", va="bottom",
                    fontsize=NOTE_POINTS, color="0.35")
    figure.savefig(out, dpi=DPI)


def titled_logs(entries, parse, error):
    """(title, parse(text)) for each TITLE=LOG entry, raising error for an
    entry of another form or a log that is missing."""
    runs = []
    for entry in entries:
        title, separator, path = entry.partition("=")
        if not separator or not title or not path:
            raise error(f"{entry!r} is not TITLE=LOG")
        if not Path(path).is_file():
            raise error(f"no log at {path}")
        runs.append((title, parse(Path(path).read_text())))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistern_cells.bode",
                                     description="Bode plot from benches/vga_ac.sp logs")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--note", help=NOTE_HELP)
    parser.add_argument("logs", nargs="+", metavar="TITLE=LOG",
                        help="a panel's title and the ac bench's run.log")
    arguments = parser.parse_args(argv)
    try:
        runs = titled_logs(arguments.logs, parse, BodeError)
    except BodeError as error:
        print(f"bode: {error}", file=sys.stderr)
        return 2
    plot(runs, arguments.out, arguments.note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
