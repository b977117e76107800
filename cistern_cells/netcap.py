# =============================================================================
# netcap.py                Capacitors on one net of an extracted netlist
# =============================================================================

import re
import sys
from pathlib import Path

from .measure import MeasureError

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


def base(node):
    """The net that a piece of an RC-extracted net belongs to."""
    return node.split("__")[0]


def farads(text):
    match = VALUE.match(text.lower())
    if not match:
        raise MeasureError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def cell_lines(path, cell):
    """The element lines of one subcircuit, continuations joined."""
    lines, inside, found = [], False, False
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif words[:1] == [".ends"] and inside:
            inside = False
        elif inside and raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif inside and words:
            lines.append(raw)
    if not found:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    return lines


def on_net(path, cell, net):
    """{other net: farads} of every capacitor from net's pieces to another net's."""
    totals = {}
    for line in cell_lines(path, cell):
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasureError(f"unreadable capacitor line {line!r}")
        ends = [base(words[1]), base(words[2])]
        if ends.count(net) != 1:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        totals[other] = totals.get(other, 0.0) + farads(words[3])
    if not totals:
        raise MeasureError(f"{cell} in {path} has no capacitor on {net}")
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m cistern_cells.netcap NETLIST CELL NET", file=sys.stderr)
        return 2
    path, cell, net = argv
    try:
        totals = on_net(path, cell, net)
    except (MeasureError, OSError) as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    for other, value in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{other} = {value * 1e15:.3f} fF")
    print(f"total = {sum(totals.values()) * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
