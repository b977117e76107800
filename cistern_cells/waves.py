# =============================================================================
# waves.py                 Start-up and swing plots from the benches' logs
# =============================================================================

import argparse
import math
import re
import sys

from .bode import NOTE_HELP, finish, titled_logs

WAVE = re.compile(r"^wave (\S+) (.*)$")

# each plot's waves and the number of values on each of their lines
PLOTS = {
    "startup": {"startup": 5},
    "swing": {"swing_quiet": 2, "swing_signal": 2},
}


class WaveError(ValueError):
    pass


def parse(text, waves):
    """{wave: rows} from the lines 'wave NAME x y ...' that the tran and
    swing benches echo, for every wave named in waves with its width."""
    found = {name: [] for name in waves}
    for number, line in enumerate(text.splitlines(), start=1):
        match = WAVE.match(line)
        if not match:
            continue
        name = match.group(1)
        if name not in waves:
            raise WaveError(f"line {number}: no plot reads wave {name}")
        words = match.group(2).split()
        if len(words) != waves[name]:
            raise WaveError(f"line {number}: wave {name} needs {waves[name]} values, "
                            f"read {len(words)}")
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise WaveError(f"line {number}: unreadable row {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"line {number}: a value is not finite")
        rows = found[name]
        if rows and row[0] <= rows[-1][0]:
            raise WaveError(f"line {number}: wave {name} does not move forward")
        rows.append(row)
    for name, rows in found.items():
        if len(rows) < 2:
            raise WaveError(f"wave {name} has {len(rows)} rows")
    return found


def plot_startup(runs, pyplot):
    """rst has a panel of its own, as it ramps on top of vdd."""
    figure, axes = pyplot.subplots(2, len(runs), figsize=(4.2 * len(runs), 4.2),
                                   sharex="col", squeeze=False,
                                   gridspec_kw={"height_ratios": (3, 1)})
    for column, (title, waves) in enumerate(runs):
        levels, reset = axes[0][column], axes[1][column]
        time, vdd, rst, out_v, vp = zip(*waves["startup"])
        ms = [t * 1e3 for t in time]

        for values, label, style, colour in ((vdd, "vdd", ":", "C0"),
                                             (out_v, "out", "-", "C2"),
                                             (vp, "vp", "-.", "C3")):
            levels.plot(ms, values, style, color=colour, label=label, linewidth=0.9)
        levels.set_title(title, fontsize=9)
        levels.set_ylabel("V", fontsize=8)
        levels.legend(fontsize=7)

        reset.plot(ms, rst, "--", color="C1", linewidth=0.9)
        reset.set_ylabel("rst (V)", fontsize=8)
        reset.set_xlabel("time (ms)", fontsize=8)

        for axis in (levels, reset):
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=7)
    figure.suptitle("start-up, code 15, in at 0 V, 22 pF on out", fontsize=9)
    return figure


def plot_swing(runs, pyplot):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    for index, (title, waves) in enumerate(runs):
        colour = pyplot.cm.tab10(index)
        for name, style in (("swing_signal", "-"), ("swing_quiet", ":")):
            periods, means = zip(*waves[name])
            axis.plot(periods, means, style, color=colour, linewidth=0.9,
                      label=f"{title}, {'70 mV' if name == 'swing_signal' else '0 V'}")
    axis.set_xlabel("period after release (10 kHz)", fontsize=8)
    axis.set_ylabel("mean of out less the 0 V run's last 20 (mV)", fontsize=8)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    figure.suptitle("mean output each period, code 15, 70 mV peak against 0 V", fontsize=9)
    return figure


def plot(kind, runs, out, note=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure = (plot_startup if kind == "startup" else plot_swing)(runs, pyplot)
    finish(figure, out, note)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistern_cells.waves",
                                     description="start-up or swing plot from bench logs")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--note", help=NOTE_HELP)
    parser.add_argument("logs", nargs="+", metavar="TITLE=LOG",
                        help="a trace's title and the bench's run.log")
    arguments = parser.parse_args(argv)
    waves = PLOTS[arguments.kind]
    try:
        runs = titled_logs(arguments.logs, lambda text: parse(text, waves), WaveError)
    except WaveError as error:
        print(f"waves: {error}", file=sys.stderr)
        return 2
    plot(arguments.kind, runs, arguments.out, arguments.note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
