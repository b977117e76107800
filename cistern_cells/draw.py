# =============================================================================
# draw.py                  Seeded random parameter sets for generator reviews
# =============================================================================

import argparse
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .blocks.bias import Bias
from .blocks.input_array import InputArray
from .blocks.opamp import Opamp
from .blocks.vcm import Vcm
from .primitives.capacitor import CapArray
from .primitives.mos import Mirror, Pair, Row, rail
from .primitives.resistor import ResistorString
from .primitives.switch import PseudoResistor, SwitchBank

# -----------------------------------------------------------------------------
# Bounds
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Size:
    """A length in um from low to high on the size grid."""
    low: float
    high: float

    def draw(self, generator):
        steps = generator.randint(round(self.low / tech.SIZE_GRID),
                                  round(self.high / tech.SIZE_GRID))
        return round(steps * tech.SIZE_GRID, 2)


@dataclass(frozen=True)
class Count:
    """A whole number from low to high."""
    low: int
    high: int

    def draw(self, generator):
        return generator.randint(self.low, self.high)


class Choice:
    """One of values."""

    def __init__(self, *values):
        self.values = values

    def draw(self, generator):
        return generator.choice(self.values)


@dataclass(frozen=True)
class Series:
    """A tuple of length drawn items."""
    length: Count
    item: object

    def draw(self, generator):
        return tuple(draw_value(generator, self.item)
                     for _ in range(self.length.draw(generator)))


KIND = Choice("n", "p")
FLAG = Choice(True, False)
NETS = Choice("n1", "n2", "n3")

# One row per kind, in the constructor's parameter order. A tuple of bounds
# draws a tuple. A mirror draws its reference's fingers, and its finger count
# follows from the ratios. A row's devices are (fingers, drain, gate, source)
# with "rail" for the body net. Combinations that a constructor refuses are
# drawn again, so the sets fall uniformly over the part of each box that the
# constructor accepts.
BOUNDS = {
    "mirror":      {"kind": KIND, "w": Size(0.42, 20), "l": Size(0.5, 20),
                    "ratios": Series(Count(1, 3), Count(1, 4)), "reference": Count(1, 2),
                    "guard": FLAG},
    "pair":        {"kind": KIND, "w": Size(0.42, 20), "l": Size(0.5, 20),
                    "units": Count(2, 16), "guard": FLAG},
    "row":         {"kind": KIND, "w": Size(0.42, 20), "l": Size(0.5, 20),
                    "devices": Series(Count(1, 4), (Count(1, 8), NETS, NETS,
                                                    Choice("n1", "n2", "n3", "rail"))),
                    "guard": FLAG},
    "switch":      {"bits": Count(1, 4), "w": Size(0.42, 10), "l": Size(0.5, 4),
                    "unit": Count(1, 2), "inverter_w": Size(0.42, 4),
                    "inverter_l": Size(0.5, 2), "override": FLAG},
    "pseudo":      {"w": Size(0.42, 20), "l": Size(0.5, 20), "reset": FLAG,
                    "reset_w": Size(0.42, 4), "reset_l": Size(0.5, 2), "reset_kind": KIND},
    "string":      {"segments": Count(2, 32), "length": Size(0.51, 30)},
    "cap":         {"unit": Size(2, 20), "weights": Series(Count(1, 4), Count(1, 8))},
    "opamp":       {"pair": (Size(0.42, 20), Size(0.5, 4), Count(2, 16)),
                    "load": (Size(0.42, 20), Size(0.5, 20)),
                    "stage": (Size(0.42, 20), Size(0.5, 4), Count(1, 8)),
                    "mirror": (Size(0.42, 10), Size(0.5, 4)),
                    "tail": Count(1, 8), "source": Count(1, 16),
                    "cc_unit": Size(10, 30), "cc_units": Count(1, 8), "cc_cols": Count(1, 4),
                    "rz_segments": Count(2, 8), "rz_length": Size(0.51, 10)},
    "bias":        {"diode": (Size(0.42, 20), Size(0.5, 4), Count(1, 4)), "k": Count(2, 8),
                    "mirror": (Size(0.42, 10), Size(0.5, 4), Count(1, 4)), "out": Count(1, 6),
                    "weak": (Size(0.42, 2), Size(0.5, 20)),
                    "r_segments": Count(3, 9), "r_length": Size(0.51, 20)},
    "input_array": {"unit": Size(2, 30), "switch": (Size(0.42, 6), Size(0.5, 3)),
                    "logic": (Size(0.42, 4), Size(0.5, 2)),
                    "feedback": (Size(0.42, 3), Size(0.5, 20)), "grading_unit": Size(2, 10)},
    "vcm":         {"segments": Count(2, 40), "tap": Count(1, 39), "length": Size(5, 30),
                    "pseudo": (Size(0.42, 4), Size(0.5, 10)),
                    "logic": (Size(0.42, 3), Size(0.5, 2)),
                    "cap_units": Count(1, 12), "cap_side": Size(10, 30)},
}

# Sets drawn again for one cell after a refused one, before the run stops
REDRAWS_MAX = 50

# Corners of doc/example/my_cells.toml
CORNERS = """\
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.6
temp    = 125
res     = "low"
cap     = "low"
"""

RULE = "# " + "=" * 77
SECTION = "# " + "-" * 77
LIST_INDENT = len("cells      = [")


class DrawError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Parameter sets
# -----------------------------------------------------------------------------

def draw_value(generator, bound):
    if isinstance(bound, tuple):
        return tuple(draw_value(generator, item) for item in bound)
    return bound.draw(generator)


def mirror_parameters(values):
    parameters = {key: values[key] for key in ("kind", "w", "l", "ratios")}
    parameters["fingers"] = values["reference"] * (1 + sum(values["ratios"]))
    parameters["guard"] = values["guard"]
    return parameters


def row_parameters(values):
    body = rail(values["kind"])
    devices = {}
    for index, (fingers, drain, gate, source) in enumerate(values["devices"]):
        devices[f"M{index + 1}"] = (fingers, drain, gate, body if source == "rail" else source)
    return {**values, "devices": devices}


# kind: the class, and the step from drawn values to its parameters
MAKERS = {
    "mirror":      (Mirror, mirror_parameters),
    "pair":        (Pair, dict),
    "row":         (Row, row_parameters),
    "switch":      (SwitchBank, dict),
    "pseudo":      (PseudoResistor, dict),
    "string":      (ResistorString, dict),
    "cap":         (CapArray, dict),
    "opamp":       (Opamp, dict),
    "bias":        (Bias, dict),
    "input_array": (InputArray, dict),
    "vcm":         (Vcm, dict),
}


def draw_cell(generator, kind, name):
    """A parameter set of kind that its constructor accepts, and the number
    of sets refused on the way."""
    maker, shape = MAKERS[kind]
    for refused in range(1 + REDRAWS_MAX):
        values = {key: draw_value(generator, bound) for key, bound in BOUNDS[kind].items()}
        parameters = {"name": name, **shape(values)}
        try:
            maker(**parameters)
        except ValueError as error:
            reason = error
            continue
        return parameters, refused
    raise DrawError(f"{name}: the constructor refused the first set and all {REDRAWS_MAX} "
                    f"drawn again, the last because {reason}")


def draw_all(seed, count, kinds):
    """(kind, parameters) of every cell, and the refusals by kind."""
    generator = random.Random(seed)
    drawn = []
    refusals = {}
    for kind in kinds:
        refusals[kind] = 0
        for index in range(1, count + 1):
            parameters, refused = draw_cell(generator, kind, f"draw_{kind}_{seed}_{index}")
            refusals[kind] += refused
            drawn.append((kind, parameters))
    return drawn, refusals


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def literal(value):
    """Python source for value, floats exactly as their repr."""
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, tuple):
        items = [literal(item) for item in value]
        return f"({items[0]},)" if len(items) == 1 else f"({', '.join(items)})"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{literal(key)}: {literal(item)}"
                               for key, item in value.items()) + "}"
    return repr(value)


def call(kind, parameters):
    maker = MAKERS[kind][0]
    arguments = ", ".join(f"{key}={literal(value)}" for key, value in parameters.items())
    return f"{maker.__name__}({arguments})"


def banner(file_name, description):
    return [RULE, f"# {file_name:24s} {description}", RULE, ""]


def origin(seed, count, kinds):
    return (f"# Generated by `python3 -m cistern_cells.draw` with seed {seed}, count {count} "
            f"and kinds {' '.join(kinds)}")


def cells_text(drawn, seed, count, kinds):
    classes = {}
    for kind, _ in drawn:
        maker = MAKERS[kind][0]
        classes.setdefault(maker.__module__, set()).add(maker.__name__)
    lines = banner("cells.py", "Random parameter sets for a generator review")
    lines += [origin(seed, count, kinds), ""]
    for module in sorted(classes):
        lines.append(f"from {module} import {', '.join(sorted(classes[module]))}")
    lines += ["", "CELLS = ["]
    lines += [f"    {call(kind, parameters)}," for kind, parameters in drawn]
    lines.append("]")
    return "\n".join(lines) + "\n"


def name_list(names):
    """A TOML list of names, wrapped under 80 columns below its first name."""
    items = [f'"{name}",' for name in names]
    items[-1] = items[-1][:-1] + "]"
    lines = [[]]
    for item in items:
        if lines[-1] and LIST_INDENT + len(" ".join(lines[-1] + [item])) > 79:
            lines.append([])
        lines[-1].append(item)
    return "[" + ("\n" + " " * LIST_INDENT).join(" ".join(line) for line in lines)


def config_text(drawn, seed, count, kinds, out):
    folder = Path(out).as_posix()
    names = [parameters["name"] for _, parameters in drawn]
    lines = banner("draw.toml", "Sign-off of a random draw")
    lines += [origin(seed, count, kinds), "",
              f'name = "draw_{seed}"',
              'kind = "analog"',
              'kit  = "sky130"',
              "",
              "[library]",
              f"cells      = {name_list(names)}",
              f'layout     = "{folder}/gds/{{cell}}.gds"',
              f'schematic  = "{folder}/netlist/{{cell}}.spice"',
              'parasitics = "rc"',
              "",
              SECTION, "# Corners", SECTION, ""]
    return "\n".join(lines) + "\n" + CORNERS


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cistern_cells.draw",
        description="Random parameter sets for a generator review, written as a cell "
                    "file for cistern-cells build --from and a sign-off configuration")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True, help="cells of each kind")
    parser.add_argument("--out", required=True, metavar="DIR",
                        help="folder for cells.py and draw.toml, given from the project's "
                             "root, since draw.toml's paths start with it as given")
    parser.add_argument("kinds", nargs="+", metavar="KIND", choices=list(BOUNDS),
                        help=", ".join(BOUNDS))
    arguments = parser.parse_args(argv)
    if arguments.seed < 0:
        parser.error(f"--seed must be 0 or more, not {arguments.seed}")
    if arguments.count < 1:
        parser.error(f"--count must be 1 or more, not {arguments.count}")
    repeated = sorted({kind for kind in arguments.kinds if arguments.kinds.count(kind) > 1})
    if repeated:
        parser.error(f"kind {', '.join(repeated)} is given more than once")

    seed, count, kinds = arguments.seed, arguments.count, arguments.kinds
    try:
        drawn, refusals = draw_all(seed, count, kinds)
    except DrawError as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.py").write_text(cells_text(drawn, seed, count, kinds))
    (out / "draw.toml").write_text(config_text(drawn, seed, count, kinds, arguments.out))

    for kind, parameters in drawn:
        values = ", ".join(f"{key}={literal(value)}" for key, value in parameters.items()
                           if key != "name")
        print(f"{parameters['name']:28s} {values}")
    counts = ", ".join(f"{kind} {refusals[kind]}" for kind in kinds)
    print(f"refused {sum(refusals.values())} drawn sets ({counts})")
    print(f"wrote {out / 'cells.py'} and {out / 'draw.toml'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
