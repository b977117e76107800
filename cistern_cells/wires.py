# =============================================================================
# wires.py                 Sub-ohm wire pieces merged before a bench runs
# =============================================================================

import math
import sys
from pathlib import Path

from .measure import MeasureError
from .noise import logical_lines, signoff_paths, simulate

# Magic splits a wide wire into pieces of a few milliohms. Beside the
# pseudo-resistors' 1e12 Ohm, such a conductance leaves rounding in the
# nodal sums of about 1e-13 A, and over 20 ms that charge moves `out` by
# millivolts, differently for every order of the netlist's lines.
BELOW_OHM = 1.0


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
    ports = set(lines[start].split()[2:])
    body = [line.split() for line in lines[start + 1:end]]

    # nets joined by short pieces
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    short = set()
    for k, words in enumerate(body):
        nodes_of(words)
        if words[0][0].lower() == "r" and ohms(words[3], " ".join(words)) < below:
            short.add(k)
            first, second = sorted((root(words[1]), root(words[2])), key=lambda net: rank(net, ports))
            if first == second:
                continue
            if second in ports:
                raise MeasureError(f"ports {first} and {second} of {cell} are joined "
                                   f"by {' '.join(words)}")
            parent[second] = first

    # the other elements on the merged nets
    kept = []
    for k, words in enumerate(body):
        if k in short:
            continue
        words = list(words)
        for index in nodes_of(words):
            words[index] = root(words[index])
        if words[0][0].lower() in "rc" and words[1] == words[2]:
            continue
        kept.append(" ".join(words))
    text = "\n".join(lines[:start + 1] + kept + lines[end:]) + "\n"
    return text, len(short)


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


# -----------------------------------------------------------------------------
# Command line, run by signoff as a bench's command
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m cistern_cells.wires DECK CELL", file=sys.stderr)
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
