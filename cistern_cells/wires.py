# =============================================================================
# wires.py                 Wire pieces merged before a bench runs
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

from .measure import MeasureError
from .noise import logical_lines, signoff_paths, simulate

# Magic splits a wide wire into pieces of a few milliohms. Beside the
# pseudo-resistors' 1e12 Ohm, such a conductance leaves rounding in the
# nodal sums of about 1e-13 A, and over 20 ms that charge moves `out` by
# millivolts, differently for every order of the netlist's lines.
BELOW_OHM = 1.0

# A study of the DC point at another gmin sets this; signoff never does.
GMIN_VARIABLE = "CISTERN_GMIN"


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def ohms(word, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"a resistor's value is not a plain number: {line}") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"a resistor's value is not a resistance: {line}")
    return value


def nodes_of(words):
    """Indices of an element's nodes: two for R and C, and for X every word
    before the first parameter except the last, which is the subcircuit."""
    kind = words[0][0].lower()
    if kind in "rc":
        if len(words) < 4:
            raise MeasureError(f"an element with too few words: {' '.join(words)}")
        return [1, 2]
    if kind == "x":
        end = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if end < 3:
            raise MeasureError(f"a subcircuit call with no nodes: {' '.join(words)}")
        return list(range(1, end - 1))
    raise MeasureError(f"an element this tool does not read: {' '.join(words)}")


def rank(net, ports):
    """A port first, then a net named in the layout, then a piece of one."""
    return (net not in ports, "__" in net, net)


class Joins:
    """Nets joined by removed resistors, each named by the port or the
    layout's name among them."""

    def __init__(self, ports):
        self.ports = ports
        self.parent = {}

    def root(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, one, other):
        first, second = sorted((self.root(one), self.root(other)),
                               key=lambda net: rank(net, self.ports))
        if first == second:
            return
        if second in self.ports:
            raise MeasureError(f"ports {first} and {second} are joined")
        self.parent[second] = first

    def rebuilt(self, body, removed):
        """The body's lines without the removed ones, on the joined nets."""
        kept = []
        for k, words in enumerate(body):
            if k in removed:
                continue
            words = list(words)
            for index in nodes_of(words):
                words[index] = self.root(words[index])
            if words[0][0].lower() in "rc" and words[1] == words[2]:
                continue
            kept.append(" ".join(words))
        return kept


def merge(netlist, cell, below=BELOW_OHM):
    """The netlist with every resistor of cell under below ohms removed and
    the nets it joined made one, named by the port or the layout's name
    among them. Returns the text and the number of resistors removed."""
    lines = logical_lines(netlist)
    heads = [k for k, line in enumerate(lines) if line.split()[0].lower() == ".subckt"
             and len(line.split()) > 1 and line.split()[1] == cell]
    if len(heads) != 1:
        raise MeasureError(f"the netlist holds {len(heads)} subcircuits named {cell}")
    start = heads[0]
    end = next((k for k in range(start + 1, len(lines))
                if lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} never ends")
    joins = Joins(set(lines[start].split()[2:]))
    body = [line.split() for line in lines[start + 1:end]]

    # nets joined by short pieces
    short = set()
    for k, words in enumerate(body):
        nodes_of(words)
        if words[0][0].lower() == "r" and ohms(words[3], " ".join(words)) < below:
            short.add(k)
            try:
                joins.join(words[1], words[2])
            except MeasureError:
                raise MeasureError(f"ports of {cell} are joined by {' '.join(words)}") from None
    kept = joins.rebuilt(body, short)
    text = "\n".join(lines[:start + 1] + kept + lines[end:]) + "\n"
    return text, len(short)


def base(net):
    return net.split("__")[0]


def subcircuits(lines):
    """Each subcircuit's name with the indices of its head and .ends lines."""
    found = {}
    for k, line in enumerate(lines):
        words = line.split()
        if words[0].lower() != ".subckt" or len(words) < 2:
            continue
        end = next((j for j in range(k + 1, len(lines))
                    if lines[j].split()[0].lower() == ".ends"), None)
        if end is None:
            raise MeasureError(f"subcircuit {words[1]} never ends")
        if words[1] in found:
            raise MeasureError(f"the netlist holds two subcircuits named {words[1]}")
        found[words[1]] = (k, end)
    return found


def merge_nets(netlist, wanted):
    """The netlist with every resistor between two pieces of one named net
    removed, whatever its value. wanted maps a cell to its nets. Returns the
    text and the number of resistors removed in each cell."""
    lines = logical_lines(netlist)
    cells = subcircuits(lines)
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise MeasureError(f"the netlist holds no subcircuit {', '.join(missing)}")
    counts = {}
    for cell in sorted(wanted, key=lambda name: -cells[name][0]):
        start, end = cells[cell]
        joins = Joins(set(lines[start].split()[2:]))
        nets = set(wanted[cell])
        body = [line.split() for line in lines[start + 1:end]]
        joined, seen = set(), set()
        for k, words in enumerate(body):
            for index in nodes_of(words):
                seen.add(base(words[index]))
            if words[0][0].lower() != "r":
                continue
            ohms(words[3], " ".join(words))
            if base(words[1]) == base(words[2]) and base(words[1]) in nets:
                joined.add(k)
                joins.join(words[1], words[2])
        absent = sorted(nets - seen)
        if absent:
            raise MeasureError(f"{cell} has no net {', '.join(absent)}")
        kept = joins.rebuilt(body, joined)
        lines = lines[:start + 1] + kept + lines[end:]
        counts[cell] = len(joined)
    return "\n".join(lines) + "\n", counts


def parse_nets(words):
    """CELL:NET,NET arguments as a map of cell to nets."""
    wanted = {}
    for word in words:
        cell, _, nets = word.partition(":")
        names = [net for net in nets.split(",") if net]
        if not cell or not names or cell in wanted:
            raise MeasureError(f"not a cell and its nets: {word}")
        wanted[cell] = names
    if not wanted:
        raise MeasureError("no cell and nets given")
    return wanted


def with_gmin(deck, gmin):
    """The deck with its one gmin option set to gmin."""
    try:
        value = float(gmin)
    except ValueError:
        raise MeasureError(f"{GMIN_VARIABLE} is not a number: {gmin}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{GMIN_VARIABLE} is not a conductance: {gmin}")
    pattern = re.compile(r"(?im)^\.option\s+gmin\s*=\s*\S+\s*$")
    if len(pattern.findall(deck)) != 1:
        raise MeasureError("the deck has no single .option gmin line to replace")
    return pattern.sub(f".option gmin={value:g}", deck)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def compose(deck, header, netlist):
    """The deck under its title with the header and the cells included."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError("the deck has no title line")
    if not any(line.strip().lower() == ".control" for line in lines):
        raise MeasureError("the deck has no .control section")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run(deck_path, cell, folder, header, netlist, below=BELOW_OHM):
    text, count = merge(Path(netlist).read_text(), cell, below)
    if count == 0:
        raise MeasureError(f"{cell} holds no resistor under {below:g} Ohm")
    merged = Path(folder) / "merged.spice"
    merged.write_text(text)
    log = simulate(Path(folder), "run", compose(Path(deck_path).read_text(), header,
                                                merged.name))
    return log, count


def run_nets(deck_path, wanted, folder, header, netlist, gmin=None):
    text, counts = merge_nets(Path(netlist).read_text(), wanted)
    merged = Path(folder) / "merged.spice"
    merged.write_text(text)
    deck = Path(deck_path).read_text()
    if gmin is not None:
        deck = with_gmin(deck, gmin)
    log = simulate(Path(folder), "run", compose(deck, header, merged.name))
    return log, counts


# -----------------------------------------------------------------------------
# Command line, run by signoff as a bench's command
# -----------------------------------------------------------------------------

USAGE = ("usage: python3 -m cistern_cells.wires DECK CELL\n"
         "       python3 -m cistern_cells.wires DECK --nets CELL:NET,NET [CELL:NET ...]")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 3 and argv[1] == "--nets":
        gmin = os.environ.get(GMIN_VARIABLE)
        try:
            log, counts = run_nets(argv[0], parse_nets(argv[2:]), *signoff_paths(), gmin=gmin)
        except (MeasureError, OSError) as error:
            print(f"wires: {error}", file=sys.stderr)
            return 1
        print(log)
        for cell, count in counts.items():
            print(f"wires: {count} pieces of {', '.join(parse_nets(argv[2:])[cell])} "
                  f"merged in {cell}")
        if gmin is not None:
            print(f"wires: gmin set to {float(gmin):g} S by {GMIN_VARIABLE}")
        return 0
    if len(argv) != 2 or argv[1].startswith("--"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        log, count = run(argv[0], argv[1], *signoff_paths())
    except (MeasureError, OSError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    print(log)
    print(f"wires: {count} resistors under {BELOW_OHM:g} Ohm merged in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
