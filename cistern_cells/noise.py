# =============================================================================
# noise.py                 VGA input noise with zero-bias channel terms
# =============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError

PROBE_OHM = 1e12           # probe across each transistor's drain and source
ZERO_VDS = 1e-3            # V, a drain-source voltage taken as zero bias
TOLERANCE = 1e-6           # of the total, for the terms' sum against ngspice's
MOS = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
SUFFIXES = ("vds", "gds", "id")


@dataclass(frozen=True)
class Transistor:
    name: str              # instance in the extracted cell, X26
    model: str
    drain: str
    gate: str
    source: str


# -----------------------------------------------------------------------------
# Netlist and deck
# -----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def transistors(netlist, cell):
    """The kit transistors of a flat extracted cell, and its port names."""
    ports, found, inside = None, [], False
    for line in logical_lines(netlist):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise MeasureError(f"the netlist defines {cell} twice")
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain or not plain[-1].startswith("sky130_fd_pr__"):
                raise MeasureError(f"{cell} instantiates {plain[-1] if plain else '?'} in "
                                   f"{words[0]}; the bench reads a flat extracted cell")
            if MOS.match(plain[-1]):
                if len(plain) != 5:
                    raise MeasureError(f"{words[0]} of {cell} has {len(plain) - 1} nodes, not 4")
                found.append(Transistor(words[0], plain[-1], *plain[:3]))
    if ports is None:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    if not found:
        raise MeasureError(f"{cell} holds no nfet_g5v0d10v5 or pfet_g5v0d10v5")
    return found, ports


def instance(deck, cell):
    """Name and nodes of the deck's one instance of cell."""
    found = [line.split() for line in logical_lines(deck)
             if line[0] in "xX" and line.split()[-1] == cell]
    if len(found) != 1:
        raise MeasureError(f"the deck holds {len(found)} instances of {cell}, not one")
    return found[0][0].lower(), found[0][1:-1]


class Circuit:
    """The deck's instance of a flat extracted cell, named as ngspice names it."""

    def __init__(self, deck, netlist, cell):
        self.devices, ports = transistors(netlist, cell)
        self.prefix, nodes = instance(deck, cell)
        if len(nodes) != len(ports):
            raise MeasureError(f"{self.prefix} gives {len(nodes)} nodes to the "
                               f"{len(ports)} ports of {cell}")
        self.ports = dict(zip(ports, nodes))

    def node(self, net):
        return self.ports.get(net, f"{self.prefix}.{net}")

    def path(self, device):
        return f"m.{self.prefix}.{device.name}.m{device.model}".lower()

    def operating_point(self):
        """Print lines for the operating point of every transistor."""
        return [f"print @{self.path(device)}[{suffix}]"
                for device in self.devices for suffix in SUFFIXES]

    def probes(self, devices):
        return [f"Rprobe{k} {self.node(device.drain)} {self.node(device.source)} {PROBE_OHM:g}"
                for k, device in enumerate(devices)]


def compose(deck, header, netlist, prints=(), elements=()):
    """The deck with the header and cells included, prints after its first
    op and extra elements before its control section."""
    lines = [f"* {deck.splitlines()[0].lstrip('* ')}", f".include {header}",
             f".include {netlist}"]
    placed_prints = placed_elements = False
    for line in deck.splitlines()[1:]:
        word = line.strip().lower()
        if word == ".control" and not placed_elements:
            lines += list(elements)
            placed_elements = True
        lines.append(line)
        if word == "op" and not placed_prints:
            lines += list(prints)
            placed_prints = True
    if not (placed_prints and placed_elements):
        raise MeasureError("the deck needs a .control section with an op before its noise")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# ngspice's printed values
# -----------------------------------------------------------------------------

VALUE = re.compile(r"^(\S+) = (\S+)$")
PART = re.compile(r"^(.+)[._]([a-z0-9]+)$")         # a source's part: .id, _thermal


def values(text):
    """Every 'name = value' line, nan and negative values kept."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        try:
            found[name] = float(word)
        except ValueError:
            raise MeasureError(f"{name} = {word!r} is not a number") from None
    return found


def operating_points(text, circuit):
    """(vds, gds, id) of every transistor, from the noise run's log."""
    found = values(text)
    points = {}
    for device in circuit.devices:
        keys = [f"@{circuit.path(device)}[{suffix}]" for suffix in SUFFIXES]
        missing = [key for key in keys if key not in found]
        if missing:
            raise MeasureError(f"the log gives no {missing[0]}")
        point = tuple(found[key] for key in keys)
        if not all(math.isfinite(value) for value in point):
            raise MeasureError(f"{device.name} has the operating point {point}")
        points[device] = point
    return points


def zero_bias(points):
    return [device for device, (vds, _, _) in points.items() if abs(vds) < ZERO_VDS]


def terms(text):
    """Output terms of the noise run at its one frequency: the totals and,
    for each source, its term and its parts (name, parts)."""
    found = values(text)
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in found:
            raise MeasureError(f"the log gives no {key}")
    names = {name for name in found if name.startswith("onoise")
             and name != "onoise_spectrum"}
    parts = {}
    for name in sorted(names):
        owner = PART.match(name)
        if owner and owner[1] in names:
            parts.setdefault(owner[1], {})[owner[2]] = found[name]
        else:
            parts.setdefault(name, {})
    sources = {name: (found[name], parts[name]) for name in parts}
    return found["onoise_spectrum"], found["inoise_spectrum"], sources


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

@dataclass
class Result:
    vn_in_nv: float        # with every zero-bias channel term replaced
    kit_vn_in_nv: float    # ngspice's own input noise, no term replaced
    zero_bias_nv: float    # the replaced channel terms together
    gain: float            # abs(H) at the noise frequency
    rows: dict             # source: (input-referred V^2/Hz, note)
    bad: list              # sources whose term is negative or not a number


def referred(total_out, total_in):
    if not (math.isfinite(total_out) and math.isfinite(total_in)) or total_in <= 0 \
            or total_out <= 0:
        raise MeasureError(f"the totals {total_out} and {total_in} V^2/Hz give no gain")
    return total_out / total_in


def faulty(term, parts):
    return any(not math.isfinite(value) or value < 0 for value in (term, *parts.values()))


def combine(circuit, points, probed, noise_text):
    """Input noise with the channel term of each zero-bias transistor
    replaced by 4kT gds times its probe's transfer, which is the probe's
    own term times gds R_probe."""
    total_out, total_in, sources = terms(noise_text)

    # a nan term makes ngspice's totals nan, so the figure is unmet, not refused
    finite = all(math.isfinite(term) for term, _ in sources.values())
    if finite:
        added = sum(term for term, _ in sources.values())
        if abs(added - total_out) > TOLERANCE * abs(total_out):
            raise MeasureError(f"the terms add to {added:.6e} V^2/Hz, not ngspice's total "
                               f"{total_out:.6e}")

    replaced, probes = {}, 0.0
    for k, device in enumerate(circuit.devices):
        probe = f"onoise_rprobe{k}"
        if probe not in sources:
            raise MeasureError(f"the log gives no {probe} for {device.name}")
        term = sources.pop(probe)[0]
        probes += term
        if device in probed:
            _, gds, _ = points[device]
            replaced[f"onoise.{circuit.path(device)}"] = term * gds * PROBE_OHM
    for name in replaced:
        if name not in sources:
            raise MeasureError(f"the log gives no term for the probed {name}")

    output, bad, corrected, channels = {}, [], total_out - probes, 0.0
    for name, (term, parts) in sorted(sources.items()):
        note = ""
        if name in replaced:
            channel = replaced[name]
            if "id" not in parts:
                raise MeasureError(f"{name} has no channel term to replace")
            term = term - parts["id"] + channel
            corrected += channel - parts["id"]
            channels += channel
            note = f"channel {parts['id']:.3e} replaced by {channel:.3e}"
            parts = {key: value for key, value in parts.items() if key != "id"}
        if faulty(term, parts):
            bad.append(name)
        output[name] = (term, note)

    squared_gain = referred(total_out, total_in) if finite else math.nan
    rows = {name: (term / squared_gain, note) for name, (term, note) in output.items()}
    if bad:
        return Result(math.nan, math.nan, math.nan, math.sqrt(squared_gain), rows, bad)
    if corrected <= 0:
        raise MeasureError(f"the corrected output noise is {corrected:.3e} V^2/Hz")
    return Result(math.sqrt(corrected / squared_gain) * 1e9,
                  math.sqrt((total_out - probes) / squared_gain) * 1e9,
                  math.sqrt(channels / squared_gain) * 1e9, math.sqrt(squared_gain), rows, bad)


# -----------------------------------------------------------------------------
# Command line, run by signoff as the noise bench's command
# -----------------------------------------------------------------------------

def signoff_paths():
    """The run's folder, header and netlist that signoff gives a command."""
    environment = {key: os.environ.get(f"SIGNOFF_{key.upper()}", "")
                   for key in ("dir", "header", "netlist")}
    missing = [f"SIGNOFF_{key.upper()}" for key, value in environment.items() if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; signoff runs this command")
    return environment["dir"], environment["header"], environment["netlist"]


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:|Fatal)", log):
        raise MeasureError(f"ngspice failed on {deck}; see {name}.log")
    return log


def run(deck_path, cell, folder, header, netlist):
    deck = Path(deck_path).read_text()
    circuit = Circuit(deck, Path(netlist).read_text(), cell)
    log = simulate(folder, "noise", compose(deck, header, netlist, circuit.operating_point(),
                                            circuit.probes(circuit.devices)))
    points = operating_points(log, circuit)
    probed = zero_bias(points)
    return circuit, combine(circuit, points, probed, log), points, probed


def root_nv(term):
    """A V^2/Hz term as nV/rtHz, keeping its sign."""
    return math.copysign(math.sqrt(abs(term)) * 1e9, term) if math.isfinite(term) else term


def report(circuit, result, points, probed):
    """Every transistor's term, input-referred, then the other sources."""
    power = (result.vn_in_nv * 1e-9) ** 2
    lines = [f"{'transistor':10} {'model':16} {'drain':24} {'gate':24} {'source':24} "
             f"{'vds V':>10} {'r_on Ohm':>10} {'nV/rtHz':>8} {'share':>7}  note"]
    others = dict(result.rows)
    for device in sorted(circuit.devices, key=lambda one: int(one.name[1:])
                         if one.name[1:].isdigit() else 0):
        term, note = others.pop(f"onoise.{circuit.path(device)}", (math.nan, "no term"))
        vds, gds, _ = points[device]
        r_on = f"{1 / gds:10.4g}" if device in probed and gds > 0 else " " * 10
        lines.append(f"{device.name:10} {device.model[14:]:16} {device.drain[:24]:24} "
                     f"{device.gate[:24]:24} {device.source[:24]:24} {vds:10.3e} {r_on} "
                     f"{root_nv(term):8.3f} {100 * term / power:6.2f}%  {note}")
    rest = sum(term for term, _ in others.values())
    lines.append(f"other sources: {len(others)}, together {root_nv(rest):.3f} nV/rtHz "
                 f"({100 * rest / power:.2f}%); the largest:")
    for name, (term, _) in sorted(others.items(), key=lambda row: -row[1][0])[:10]:
        lines.append(f"  {name:40} {root_nv(term):8.3f} {100 * term / power:6.2f}%")
    for name in result.bad:
        lines.append(f"term negative or not a number: {name}")
    return lines


# -----------------------------------------------------------------------------
# Datasheet table, from the bench's logs of one sign-off run
# -----------------------------------------------------------------------------

TABLE = (("vn_in_nv", "input noise", "nV/rtHz", "{:.2f}"),
         ("kit_vn_in_nv", "with the kit's own channel terms", "nV/rtHz", "{:.2f}"),
         ("zero_bias_vn_in_nv", "zero-bias channel terms together", "nV/rtHz", "{:.2f}"),
         ("gain_db", "gain at 10 kHz", "dB", "{:.2f}"),
         ("zero_bias_count", "transistors at zero bias", "", "{:.0f}"))


def table(logs):
    """A markdown table of the bench's figures, a column for each
    (corner, log); a corner whose figure is unmet reads 'unmet'."""
    columns = []
    for corner, path in logs:
        text = Path(path).read_text()
        found = values(text)
        unmet = any(line.startswith("vn_in_nv unmet:") for line in text.splitlines())
        column = []
        for name, _, _, form in TABLE:
            if name in found:
                column.append(form.format(found[name]))
            elif unmet and name != "zero_bias_count":
                column.append("unmet")
            else:
                raise MeasureError(f"{path} gives no {name}")
        columns.append(column)
    head = "| figure | unit | " + " | ".join(corner for corner, _ in logs) + " |"
    lines = [head, "|---" * (len(logs) + 2) + "|"]
    for k, (name, label, unit, _) in enumerate(TABLE):
        lines.append(f"| {label} ({name}) | {unit} | "
                     + " | ".join(column[k] for column in columns) + " |")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "table":
        try:
            logs = [tuple(word.split("=", 1)) for word in argv[1:]]
            if not logs or any(len(pair) != 2 or not all(pair) for pair in logs):
                raise MeasureError("give CORNER=LOG for each corner")
            print("\n".join(table(logs)))
        except (MeasureError, OSError) as error:
            print(f"noise: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2:
        print("usage: python3 -m cistern_cells.noise DECK CELL\n"
              "       python3 -m cistern_cells.noise table CORNER=LOG ...", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = signoff_paths()
        circuit, result, points, probed = run(argv[0], argv[1], Path(folder), header, netlist)
    except (MeasureError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(circuit, result, points, probed)))
    print(f"zero_bias_count = {len(probed)}")
    if result.bad:
        print(f"vn_in_nv unmet: {len(result.bad)} terms are negative or not a number, "
              "so no figure is given (design review R8)")
        return 0
    print(f"kit_vn_in_nv = {result.kit_vn_in_nv:.6g}")
    print(f"zero_bias_vn_in_nv = {result.zero_bias_nv:.6g}")
    print(f"gain_db = {20 * math.log10(result.gain):.6g}")
    print(f"vn_in_nv = {result.vn_in_nv:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
