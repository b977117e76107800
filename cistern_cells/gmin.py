# =============================================================================
# gmin.py                  The VGA's DC rows and f_L' at a second gmin
# =============================================================================

import csv
import io
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError
from .record import read_values, run_commit, values
from .wires import GMIN_VARIABLE

CONFIG = "signoff/vga.toml"
BENCHES = ("ac", "op", "loop_dc")
ROWS = ("fl_max", "op_vp_dc", "op_out_dc", "loop_vp_dc", "loop_out_dc")
HEADER = re.compile(r"^# from `CISTERN_GMIN=(\S+) signoff sim (\S+) ac\|op\|loop_dc --samples 0` "
                    r"at commit ([0-9a-f]{7,40}), written by `python3 -m cistern_cells\.gmin`$")


def study(build, gmin):
    """{row: [(corner, value)]} of ROWS from signoff sim of each bench with
    the decks' gmin set to gmin, the three benches side by side."""
    environment = dict(os.environ, **{GMIN_VARIABLE: gmin})
    runs = [subprocess.Popen(["signoff", "sim", CONFIG, bench, "--samples", "0"],
                             env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True) for bench in BENCHES]
    found = {}
    for bench, process in zip(BENCHES, runs):
        output, _ = process.communicate()
        if process.returncode != 0:
            raise MeasureError(f"signoff sim of {bench} exited with {process.returncode}:\n"
                               f"{output[-2000:]}")
        path = Path(build) / "signoff" / f"{Path(CONFIG).stem}.sim.{bench}" / "spec" / "values.csv"
        for row, places in read_values(path).items():
            if row in ROWS:
                found.setdefault(row, []).extend(places)
    missing = [row for row in ROWS if row not in found]
    if missing:
        raise MeasureError(f"the runs at gmin {gmin} gave no {', '.join(missing)}")
    return found


def write(found, gmin, commit):
    out = io.StringIO()
    out.write(f"# from `{GMIN_VARIABLE}={gmin} signoff sim {CONFIG} ac|op|loop_dc --samples 0` "
              f"at commit {commit}, written by `python3 -m cistern_cells.gmin`\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["row", "where", "value"])
    for row in ROWS:
        writer.writerows([row, where, repr(value)] for where, value in found[row])
    return out.getvalue()


def read(path):
    """(gmin, configuration, commit, {row: [(where, value)]}) of a record."""
    lines = Path(path).read_text().splitlines()
    head = HEADER.match(lines[0]) if lines else None
    if not head:
        raise MeasureError(f"{path} does not begin by naming its runs")
    return head[1], head[2], head[3], values(lines[1:], path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m cistern_cells.gmin BUILD GMIN OUT", file=sys.stderr)
        return 2
    build, gmin, out = argv
    try:
        commit = run_commit(build)
        text = write(study(build, gmin), gmin, commit)
    except (MeasureError, OSError) as error:
        print(f"gmin: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"{out}: {text.count(chr(10)) - 2} values at gmin {gmin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
