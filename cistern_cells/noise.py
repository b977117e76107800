# =============================================================================
# noise.py                 VGA input noise with zero-bias channel terms
# =============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from .measure import MeasureError

PROBE_OHM = 1e12           # probe across each transistor's drain and source
ZERO_VDS = 1e-3            # V, a drain-source voltage taken as zero bias
TOLERANCE = 1e-6           # of the total, for the terms' sum against ngspice's
MOS = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
SUFFIXES = ("vds", "gds", "id", "gm", "vgs", "vbs")


@dataclass(frozen=True)
class Transistor:
    name: str              # instance in the extracted cell, X26
    model: str
    drain: str
    gate: str
    source: str
    line: str = ""         # its instance line, continuations joined


class Point(NamedTuple):
    """A transistor's operating point as ngspice prints it; for a pfet the
    voltages are those of the source against the other terminal."""
    vds: float
    gds: float
    id: float
    gm: float
    vgs: float
    vbs: float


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
                found.append(Transistor(words[0], plain[-1], *plain[:3], line=line))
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
    """The Point of every transistor, from the noise run's log."""
    found = values(text)
    points = {}
    for device in circuit.devices:
        keys = [f"@{circuit.path(device)}[{suffix}]" for suffix in SUFFIXES]
        missing = [key for key in keys if key not in found]
        if missing:
            raise MeasureError(f"the log gives no {missing[0]}")
        point = Point(*(found[key] for key in keys))
        if not all(math.isfinite(value) for value in point):
            raise MeasureError(f"{device.name} has the operating point {tuple(point)}")
        points[device] = point
    return points


def zero_bias(points):
    return [device for device, point in points.items() if abs(point.vds) < ZERO_VDS]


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
    split: dict = field(default_factory=dict)  # source: (channel, flicker), input-referred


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
            replaced[f"onoise.{circuit.path(device)}"] = term * points[device].gds * PROBE_OHM
    for name in replaced:
        if name not in sources:
            raise MeasureError(f"the log gives no term for the probed {name}")

    output, split, bad, corrected, channels = {}, {}, [], total_out - probes, 0.0
    for name, (term, parts) in sorted(sources.items()):
        note, channel_part = "", parts.get("id", 0.0)
        if name in replaced:
            channel = replaced[name]
            if "id" not in parts:
                raise MeasureError(f"{name} has no channel term to replace")
            term = term - parts["id"] + channel
            corrected += channel - parts["id"]
            channels += channel
            note = f"channel {parts['id']:.3e} replaced by {channel:.3e}"
            parts = {key: value for key, value in parts.items() if key != "id"}
            channel_part = channel
        if faulty(term, parts):
            bad.append(name)
        output[name] = (term, note)
        split[name] = (channel_part, parts.get("1overf", 0.0))

    squared_gain = referred(total_out, total_in) if finite else math.nan
    rows = {name: (term / squared_gain, note) for name, (term, note) in output.items()}
    split = {name: (channel / squared_gain, flicker / squared_gain)
             for name, (channel, flicker) in split.items()}
    if bad:
        return Result(math.nan, math.nan, math.nan, math.sqrt(squared_gain), rows, bad, split)
    if corrected <= 0:
        raise MeasureError(f"the corrected output noise is {corrected:.3e} V^2/Hz")
    return Result(math.sqrt(corrected / squared_gain) * 1e9,
                  math.sqrt((total_out - probes) / squared_gain) * 1e9,
                  math.sqrt(channels / squared_gain) * 1e9, math.sqrt(squared_gain), rows, bad,
                  split)


# -----------------------------------------------------------------------------
# Groups of the VGA's transistors
# -----------------------------------------------------------------------------

# The extraction names a net's pieces NET__*, and the nets inside a
# sub-block by its instance: xa the op-amp, xb the bias, xr the input array,
# whose feedback chain is f1 to f4 (cistern_cells/blocks/vga.py). A
# transistor's group follows from the nets of its terminals, the first
# rule that fits; sources other than transistors are in the rest.
GROUPS = (("pair_thermal_nv", "input pair, channel"),
          ("pair_flicker_nv", "input pair, flicker"),
          ("load_nv", "first-stage load"),
          ("tail_nv", "tail"),
          ("stage_nv", "second stage and its source"),
          ("bias_nv", "reference: the bias and the op-amp's diode"),
          ("feedback_nv", "feedback element and its reset"),
          ("switches_nv", "input switches, plates and reset"),
          ("rest_nv", "the rest: reference divider, dummies, wires, resistors"))
PAIR_GATES = ("sum", "vp")


def layout_net(node):
    """The layout net of an extracted node: sum__label0xt18 is sum."""
    return node.split("__", 1)[0]


def role(device):
    """The group of one transistor, without the pair's channel and flicker split."""
    drain, gate, source = (layout_net(node) for node in (device.drain, device.gate,
                                                          device.source))
    nets, ends = (drain, gate, source), {drain, source}
    if "xa_t" in ends:
        return "pair" if gate in PAIR_GATES else "tail_nv"
    if gate == "xa_x":
        return "load_nv"
    if "out" in ends and gate in ("xa_o1", "ib"):
        return "stage_nv"
    if gate == "ib" or any(net.startswith("xb_") for net in nets):
        return "bias_nv"
    if any(net.startswith("xr_f") for net in nets):
        return "feedback_nv"
    if any(net.startswith("xr_") for net in nets):
        return "switches_nv"
    return "rest_nv"


# groups that the VGA must fill, so that a renamed net fails, not the rest
VGA_GROUPS = ("pair", "load_nv", "tail_nv", "stage_nv", "bias_nv", "feedback_nv",
              "switches_nv")


def members(circuit):
    """{group: transistors}, the pair's channel and flicker as one group."""
    found = {}
    for device in circuit.devices:
        found[role(device)] = found.get(role(device), 0) + 1
    return found


def check_members(circuit, cell):
    """Refuse a VGA with a group that holds no transistor."""
    if cell != "vga":
        return
    counts = members(circuit)
    empty = [group for group in VGA_GROUPS if not counts.get(group)]
    if empty:
        raise MeasureError(f"no transistor of the VGA falls in group {empty[0]}: its nets "
                           "are not named as the group rules expect")


def breakdown(circuit, result):
    """{group: input-referred V^2/Hz} in the order of GROUPS; the pair's
    series and body resistances go to the rest with every other source
    that is no transistor. The groups must add up to the figure."""
    found = {name: 0.0 for name, _ in GROUPS}
    left = dict(result.rows)
    for device in circuit.devices:
        name = f"onoise.{circuit.path(device)}"
        if name not in left:
            raise MeasureError(f"the log gives no term for {device.name}")
        term, _ = left.pop(name)
        group = role(device)
        if group == "pair":
            channel, flicker = result.split[name]
            found["pair_thermal_nv"] += channel
            found["pair_flicker_nv"] += flicker
            found["rest_nv"] += term - channel - flicker
        else:
            found[group] += term
    found["rest_nv"] += sum(term for term, _ in left.values())
    total = (result.vn_in_nv * 1e-9) ** 2
    if abs(sum(found.values()) - total) > TOLERANCE * total:
        raise MeasureError(f"the groups add to {sum(found.values()):.6e} V^2/Hz, not the "
                           f"figure's {total:.6e}")
    return found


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


def simulate(folder, name, text, environment=None):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, env=environment)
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
             f"{'vds V':>10} {'r_on Ohm':>10} {'nV/rtHz':>8} {'share':>7}  {'group':16}note"]
    others = dict(result.rows)
    for device in sorted(circuit.devices, key=lambda one: int(one.name[1:])
                         if one.name[1:].isdigit() else 0):
        term, note = others.pop(f"onoise.{circuit.path(device)}", (math.nan, "no term"))
        vds, gds = points[device].vds, points[device].gds
        r_on = f"{1 / gds:10.4g}" if device in probed and gds > 0 else " " * 10
        lines.append(f"{device.name:10} {device.model[14:]:16} {device.drain[:24]:24} "
                     f"{device.gate[:24]:24} {device.source[:24]:24} {vds:10.3e} {r_on} "
                     f"{root_nv(term):8.3f} {100 * term / power:6.2f}%  "
                     f"{role(device).removesuffix('_nv'):16}{note}")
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
         ("zero_bias_count", "transistors at zero bias", "", "{:.0f}"),
         *((name, label, "nV/rtHz", "{:.2f}") for name, label in GROUPS))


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


def column(path, names):
    """{name: value} of the figures of one log; an unmet corner gives none."""
    text = Path(path).read_text()
    if any(line.startswith("vn_in_nv unmet:") for line in text.splitlines()):
        return {}
    found = values(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} gives no {missing[0]}")
    return {name: found[name] for name in names}


# -----------------------------------------------------------------------------
# The groups of an earlier design, kept beside the present one's
# -----------------------------------------------------------------------------

COMPARED = ("vn_in_nv",) + tuple(name for name, _ in GROUPS)
RECORD_HEAD = re.compile(r"^# the noise bench's groups on the extraction of `signoff run "
                         r"(\S+)` at commit ([0-9a-f]{7,40}), by the bench's command at "
                         r"commit ([0-9a-f]{7,40}), written by `python3 -m "
                         r"cistern_cells\.noise record`$")


def record(config, run, code, logs):
    """The text of a record of the compared figures of each (corner, log)."""
    lines = [f"# the noise bench's groups on the extraction of `signoff run {config}` at "
             f"commit {run}, by the bench's command at commit {code}, written by "
             "`python3 -m cistern_cells.noise record`", "figure,corner,value"]
    for corner, path in logs:
        found = column(path, COMPARED)
        if not found:
            raise MeasureError(f"{path} is unmet, so it gives no figures to keep")
        lines += [f"{name},{corner},{found[name]!r}" for name in COMPARED]
    return "\n".join(lines) + "\n"


def read_record(path):
    """(config, run commit, code commit, {(figure, corner): value}) of a record."""
    lines = Path(path).read_text().splitlines()
    head = RECORD_HEAD.match(lines[0]) if lines else None
    if not head or lines[1:2] != ["figure,corner,value"]:
        raise MeasureError(f"{path} does not begin by naming its run and its columns")
    found = {}
    for line in lines[2:]:
        words = line.split(",")
        try:
            if len(words) != 3 or words[0] not in COMPARED:
                raise ValueError
            found[(words[0], words[1])] = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}: cannot read {line!r}") from None
    return head[1], head[2], head[3], found


def compare_table(path, logs):
    """The record's figures beside those of the logs, a row pair for each
    figure and a column for each corner; the record's sentence first."""
    config, run, code, before = read_record(path)
    labels = dict(GROUPS, vn_in_nv="input noise")
    held = {corner for _, corner in before}
    logs = [(corner, log) for corner, log in logs if corner in held]
    if not logs:
        raise MeasureError(f"{path} holds none of the run's corners")
    after = {corner: column(log, COMPARED) for corner, log in logs}
    corners = [corner for corner, _ in logs]
    missing = [(name, corner) for name in COMPARED for corner in corners
               if (name, corner) not in before]
    if missing:
        raise MeasureError(f"{path} gives no {missing[0][0]} at {missing[0][1]}")
    lines = [f"Its before rows are the extraction of `signoff run {config}` at commit {run}, "
             f"read by the noise bench's command at commit {code} and kept in {path} by "
             "`python3 -m cistern_cells.noise record`.", "",
             "| figure (nV/rtHz) | run | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 2) + "|"]
    for name in COMPARED:
        lines.append(f"| {labels[name]} ({name}) | before | "
                     + " | ".join(f"{before[(name, corner)]:.2f}" for corner in corners) + " |")
        lines.append("| | after | " + " | ".join(
            f"{after[corner][name]:.2f}" if after[corner] else "unmet" for corner in corners)
            + " |")
    return lines


# -----------------------------------------------------------------------------
# The input pair's channel noise from its gm, against the bench's pair terms
# -----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
LOAD_OHM = 1e3             # the noiseless drain resistor of the one-finger deck
SIGNAL_GAIN, NOISE_GAIN = 15, 16
FORMULA_TOLERANCE = 0.20      # of the bench's pair channel term: a factor of 2 in power is 41%
POINT_TOLERANCE = 0.01     # the one finger's gm and id against the bench's

FINGER_DECK = """\
* one input pair finger at its operating point in the noise bench
.include {header}
Vg g 0 dc {vg:.9g} ac 1
Vb b 0 {vb:.9g}
Vd dd 0 {vd:.9g}
Rl dd d {load:g} noisy=0
X1 d g 0 b {model} {parameters}
.control
op
print @m.x1.m{model}[gm] @m.x1.m{model}[gds] @m.x1.m{model}[id]
set sqrnoise
noise v(d) Vg lin 1 10k 10k 1
setplot noise1
print all
.endc
.end
"""


def temperature(header):
    """The deck's temperature in kelvin, from its .temp line."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)", header)
    if len(found) != 1:
        raise MeasureError(f"the header sets .temp {len(found)} times, not once")
    try:
        return float(found[0]) + 273.15
    except ValueError:
        raise MeasureError(f"the header's .temp {found[0]!r} is not a number") from None


def finger_gamma(folder, device, point, header, environment=None):
    """gamma = S_id / (4kT gm) of one finger of the kit's model at the
    bench's operating point, from a .noise run of that finger alone with a
    noiseless load; also the finger's gm."""
    sign = -1.0 if "pfet" in device.model else 1.0
    parameters = " ".join(word for word in device.line.split()[5:] if "=" in word)
    text = FINGER_DECK.format(header=header, vg=sign * point.vgs, vb=sign * point.vbs,
                              vd=sign * point.vds, load=LOAD_OHM, model=device.model,
                              parameters=parameters)
    found = values(simulate(Path(folder), "finger", text, environment))
    path = f"@m.x1.m{device.model}"
    keys = (f"{path}[gm]", f"{path}[gds]", f"{path}[id]", f"onoise.m.x1.m{device.model}.id")
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"the one-finger run gives no {missing[0]}")
    gm, gds, current, term = (found[key] for key in keys)
    # the drain node's capacitance, some 10 fF, is over a megaohm at 10 kHz
    impedance = 1 / (1 / LOAD_OHM + gds)
    for name, own, bench in (("gm", gm, point.gm), ("id", abs(current), abs(point.id))):
        if not bench or abs(own / bench - 1) > POINT_TOLERANCE:
            raise MeasureError(f"the one finger's {name} {own:.4e} is not the bench's "
                               f"{bench:.4e}: its operating point was not reproduced")
    kelvin = temperature(Path(header).read_text())
    return term / impedance ** 2 / (4 * BOLTZMANN * kelvin * gm), gm, kelvin


def spice_init(folder):
    """The environment that runs ngspice as the sign-off ran the bench in
    folder: its start-up file, two levels over the bench's corners."""
    init = Path(folder).resolve().parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise MeasureError(f"no .spiceinit in {init}: give a bench folder of a sign-off run")
    return dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")


def pair_check(folder, cell="vga", environment=None):
    """The pair's channel noise from the formula 4kT gamma (1/gm_a + 1/gm_b), the
    two sides' gm from the bench's operating points, referred to the input
    through 16/15, against the bench's pair channel term; a dict of figures."""
    folder = Path(folder)
    circuit = Circuit((folder / "noise.sp").read_text(), (folder / "cells.spice").read_text(),
                      cell)
    points = operating_points((folder / "noise.log").read_text(), circuit)
    bench = column(folder / "command.log", ("pair_thermal_nv",))
    if not bench:
        raise MeasureError(f"{folder / 'command.log'} is unmet, so it gives no pair term")
    sides = {gate: [device for device in circuit.devices if role(device) == "pair"
                    and layout_net(device.gate) == gate] for gate in PAIR_GATES}
    if not all(sides.values()):
        raise MeasureError("the cell has no input pair finger on "
                           + " or ".join(gate for gate, found in sides.items() if not found))
    gm = {gate: sum(points[device].gm for device in found) for gate, found in sides.items()}
    gamma, finger_gm, kelvin = finger_gamma(folder, sides["vp"][0], points[sides["vp"][0]],
                                            folder / "header.spice", environment)
    power = 4 * BOLTZMANN * kelvin * gamma * sum(1 / value for value in gm.values())
    figure = math.sqrt(power) * NOISE_GAIN / SIGNAL_GAIN * 1e9
    return {"fingers_a": len(sides["sum"]), "fingers_b": len(sides["vp"]),
            "gm_a_us": gm["sum"] * 1e6, "gm_b_us": gm["vp"] * 1e6,
            "finger_gm_us": finger_gm * 1e6, "gamma": gamma, "temp_k": kelvin,
            "formula_pair_nv": figure, "bench_pair_nv": bench["pair_thermal_nv"],
            "ratio": figure / bench["pair_thermal_nv"]}


USAGE = """\
usage: python3 -m cistern_cells.noise DECK CELL
       python3 -m cistern_cells.noise table CORNER=LOG ...
       python3 -m cistern_cells.noise record CONFIG RUN CODE CORNER=LOG ...
       python3 -m cistern_cells.noise pair FOLDER"""


def corner_logs(words):
    logs = [tuple(word.split("=", 1)) for word in words]
    if not logs or any(len(pair) != 2 or not all(pair) for pair in logs):
        raise MeasureError("give CORNER=LOG for each corner")
    return logs


def figure_lines(found):
    return [f"{name} = {value:.6g}" for name, value in found.items()]


def tools(argv):
    """The table, record and pair commands: their exit code."""
    try:
        if argv[0] == "table":
            print("\n".join(table(corner_logs(argv[1:]))))
        elif argv[0] == "record" and len(argv) >= 5:
            print(record(*argv[1:4], corner_logs(argv[4:])), end="")
        elif argv[0] == "pair" and len(argv) == 2:
            found = pair_check(argv[1], environment=spice_init(argv[1]))
            print("\n".join(figure_lines(found)))
            if abs(found["ratio"] - 1) > FORMULA_TOLERANCE:
                print(f"noise: the pair's channel noise from its gm is {found['ratio']:.3f} "
                      f"times the bench's, outside 1 +- {FORMULA_TOLERANCE}", file=sys.stderr)
                return 1
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (MeasureError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("table", "record", "pair"):
        return tools(argv)
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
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
    try:
        check_members(circuit, argv[1])
        groups = breakdown(circuit, result)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    power = (result.vn_in_nv * 1e-9) ** 2
    counts = members(circuit)
    print("groups, input-referred, and their transistors:")
    for name, label in GROUPS:
        count = counts.get("pair" if name.startswith("pair_") else name, 0)
        print(f"  {label:56} {root_nv(groups[name]):8.3f} nV/rtHz "
              f"{100 * groups[name] / power:6.2f}% {count:5d}")
    for name, _ in GROUPS:
        print(f"{name} = {root_nv(groups[name]):.6g}")
    print(f"kit_vn_in_nv = {result.kit_vn_in_nv:.6g}")
    print(f"zero_bias_vn_in_nv = {result.zero_bias_nv:.6g}")
    print(f"gain_db = {20 * math.log10(result.gain):.6g}")
    print(f"vn_in_nv = {result.vn_in_nv:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
