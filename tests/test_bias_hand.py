# =============================================================================
# test_bias_hand.py        Hand figures of the VGA bias and supply current
# =============================================================================

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from cistern_cells import tech
from cistern_cells.cells import CELLS
from cistern_cells.crossings import Crossing, read_record
from cistern_cells.measure import MeasureError
from cistern_cells.primitives.base import Resistor

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "doc" / "records" / "crossings.csv"
SUPPLY_ROW = "supply_current"

TYPICAL   = Crossing("tt", 3.3, 27, "nom")
SLOW_HOT  = Crossing("ss", 3.6, 125, "low")
FAST_COLD = Crossing("ff", 3.0, -40, "high")

# development values: ib in uA at the opamp bench, signoff sim of the
# extracted netlists of the design as it stands
SIMULATED_IB = {TYPICAL: 3.231, SLOW_HOT: 4.933, FAST_COLD: 2.191}

TOLERANCE = 0.25

# allowances in uA
STARTUP_LEAK = 0.65        # two 0.42/20 pfets in series, gates on vss
UNMODELLED   = 1.2         # the rest of the VGA, not modelled

# physical constants, SI
CHARGE    = 1.602176634e-19
BOLTZMANN = 1.380649e-23
VACUUM    = 8.8541878128e-12
SILICON   = 11.7 * VACUUM   # BSIM4's default substrate permittivity
# 1.45e10 cm^-3; BSIM4's own value at tnom moves phi_s by 6 mV
INTRINSIC = 1.45e16


# -----------------------------------------------------------------------------
# The kit's model files, as sign-off loads them
# -----------------------------------------------------------------------------

# Sign-off's runs load libs.tech/combined, whose res_high_po and
# pfet_g5v0d10v5 are the continuous models, not those of libs.ref or of
# libs.tech/ngspice's r+c corner files.

def combined():
    return tech.kit_dir() / "libs.tech" / "combined"


def cards(text):
    """SPICE cards in lower case, continuation lines joined, comments dropped."""
    found = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)")


def assignments(card):
    return dict(ASSIGNMENT.findall(card))


def block(text, name):
    """A subcircuit's text, from its .subckt card to its .ends."""
    return re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text.lower(), re.S | re.M)[0]


# Monte Carlo draws are 0 and their switches off, as in a corner run
FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "agauss": lambda *_: 0.0}


class Names(dict):
    """Parameters by name, each evaluated from its text when first used."""

    def __init__(self, texts):
        super().__init__()
        self.texts = texts

    def __missing__(self, name):
        self[name] = number(self.texts[name], self)
        return self[name]


def number(text, names):
    if text.startswith("{"):
        return float(eval(text[1:-1], {"__builtins__": {}, **FUNCTIONS}, names))
    return float(text)


@functools.cache
def kit_texts(process, passives):
    """Parameter texts of the combined library's section for a process, with
    the passive corner swapped in for res_nom as sign-off's runs swap it."""
    folder = combined()
    library = (folder / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", library, re.S | re.M)[1]
    section = section.replace("res_nom", f"res_{passives}")
    files = re.findall(r"^\.include (continuous/parameters_\w+\.spice)", section, re.M)
    assert f"continuous/parameters_fet_{process}.spice" in files
    assert f"continuous/parameters_res_{passives}.spice" in files
    texts = {}
    resistors = (folder / "continuous" / "models_resistors.spice").read_text()
    sources = [section, resistors, (folder / "continuous" / "models_global.spice").read_text()]
    sources += [(folder / path).read_text() for path in files]
    for text in sources:
        # top-level parameters only, not those inside a subcircuit
        text = re.sub(r"^\.subckt.*?^\.ends.*?$", "", text, flags=re.S | re.M | re.I)
        for card in cards(text):
            if card.startswith(".param"):
                texts.update(assignments(card))
    return texts


def devices(cell):
    return {device.name: device for device in CELLS[cell].devices()}


def segments(cell):
    """The cell's resistor segments; the dummies have both ends on one net."""
    return [device for device in CELLS[cell].devices()
            if isinstance(device, Resistor) and device.p != device.m]


# -----------------------------------------------------------------------------
# res_high_po_0p35
# -----------------------------------------------------------------------------

@functools.cache
def segment_ohms(point, length):
    """One res_high_po_0p35 segment of length um: head and body, each
    sheet * l / w, the body with its tc1 and tc2 about its model's tnom."""
    folder = combined()
    wrapper = block((folder / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text(),
                    "sky130_fd_pr__res_high_po_0p35")
    call = next(card for card in cards(wrapper) if card.startswith("x"))
    assert call.split()[4] == "sky130_fd_pr__res_high_po"
    width = assignments(call)["w"]

    texts = dict(kit_texts(point.process, point.passives))
    models, elements = {}, []
    text = block((folder / "continuous" / "models_resistors.spice").read_text(),
                 "sky130_fd_pr__res_high_po")
    for card in cards(text):
        words = card.split()
        if words[0] in (".subckt", ".param"):
            texts.update(assignments(card))
        elif words[0] == ".model":
            models[words[1]] = assignments(card)
        elif words[0].startswith("r"):
            elements.append((words[3], assignments(card)))
    texts.update(w=width, l=str(length), mult="1")
    names = Names(texts)

    total = 0.0
    for model, sizes in elements:
        card = models[model]
        delta = point.temp - number(card.get("tnom", "27"), names)
        scale = (1 + number(card.get("tc1", "0"), names) * delta
                 + number(card.get("tc2", "0"), names) * delta ** 2)
        total += (number(card["rsh"], names) * number(sizes["l"], names)
                  / number(sizes["w"], names) * scale)
    assert len(elements) == 2
    return total


# -----------------------------------------------------------------------------
# pfet_g5v0d10v5 slope factor and body effect
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pfet:
    slope: float       # n
    body: float        # d|Vth| / dVsb at Vsb = 0
    oxide: float       # Coxe, F/m^2
    mobility: float    # u0 at tnom, m^2/Vs
    exponent: float    # ute
    tnom: float        # K
    width: float       # Weff of one finger, m
    length: float      # Leff, m


@functools.cache
def pfet(process):
    """The hand model of one MP1 finger from its BSIM4 bin.

    n = 1 + nfactor Cdep / Coxe + cit / Coxe, with Cdep = eps_si / Xdep0 and
    Xdep0 = sqrt(2 eps_si phi_s / (q ndep)). The cdsc term is dropped:
    cdsc, cdscb and cdscd are 0 in this bin. Weff and Leff leave out the
    dwg and dwb terms."""
    finger = devices("vga_bias")["p_MP1"]
    text = block((combined() / "continuous" / "models_fet.spice").read_text(),
                 "sky130_fd_pr__pfet_g5v0d10v5")
    names = Names(kit_texts(process, "nom"))

    # the kit's scale is 1 um; a bin holds lmin <= L < lmax
    drawn_width, drawn_length = finger.w * 1e-6, finger.l * 1e-6
    for card in cards(text):
        if card.startswith(".model"):
            model = assignments(card)
            bounds = [number(model[key], names) for key in ("lmin", "lmax", "wmin", "wmax")]
            if bounds[0] <= drawn_length < bounds[1] and bounds[2] <= drawn_width < bounds[3]:
                break
    else:
        raise AssertionError(f"no pfet bin holds W {finger.w} um, L {finger.l} um")

    def plain(key):
        return number(model.get(key, "0"), names)

    # bin coefficients per metre
    assert plain("binunit") == 2
    length = drawn_length - 2 * plain("lint")
    width = drawn_width - 2 * plain("wint")

    def binned(key):
        return (plain(key) + plain("l" + key) / length + plain("w" + key) / width
                + plain("p" + key) / (length * width))

    assert binned("cdsc") == binned("cdscb") == binned("cdscd") == 0
    tnom = plain("tnom") + 273.15
    oxide = plain("epsrox") * VACUUM / plain("toxe")
    doping = plain("ndep") * 1e6
    phi = 0.4 + BOLTZMANN * tnom / CHARGE * math.log(doping / INTRINSIC) + plain("phin")
    depletion = SILICON / math.sqrt(2 * SILICON * phi / (CHARGE * doping))
    slope = 1 + (binned("nfactor") * depletion + binned("cit")) / oxide

    # Vth = Vth0 + K1ox (sqrt(phi_s + Vsb) - sqrt(phi_s)) + K2ox Vsb
    thickness = plain("toxe") / plain("toxm")
    body = thickness * (binned("k1") / (2 * math.sqrt(phi)) + binned("k2"))
    return Pfet(slope, body, oxide, binned("u0"), binned("ute"), tnom, width, length)


# -----------------------------------------------------------------------------
# Reference current and supply
# -----------------------------------------------------------------------------

# MP2 has k times MP1's fingers and its source is I R below vdd, where its
# body is. In weak inversion, with the threshold I R * body higher on MP2,
#     (1 + body) I R = n U_T ln k
# The pfets run at an inversion coefficient of 0.2 to 0.4, so ln k becomes
# EKV's F^-1(i) - F^-1(i / k), with i = I / I_spec of MP1,
#     I_spec = 2 n mu Coxe U_T^2 W / L,   F^-1(i) = 2 ln(exp(sqrt i) - 1)
# n U_T ln k / R alone, the result for a body on its source, is printed
# beside it.

@dataclass(frozen=True)
class Hand:
    slope: float
    body: float
    resistance: float      # Ohm
    coefficient: float     # inversion coefficient of MP1
    weak_ua: float         # weak inversion, body on vdd
    simple_ua: float       # n U_T ln k / R
    core_ua: float
    ib_ua: float
    divider_ua: float
    supply_ua: float


def pinch(coefficient):
    """EKV's (V_P - V_S) / U_T at an inversion coefficient."""
    return 2 * math.log(math.expm1(math.sqrt(coefficient)))


@functools.cache
def hand(point):
    bias = devices("vga_bias")
    opamp = devices("vga_opamp")
    ratio = bias["p_MP2"].mult / bias["p_MP1"].mult
    model = pfet(point.process)
    kelvin = point.temp + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    resistance = sum(segment_ohms(point, segment.l) for segment in segments("vga_bias"))

    mobility = model.mobility * (kelvin / model.tnom) ** model.exponent
    specific = (2 * model.slope * mobility * model.oxide * thermal ** 2
                * bias["p_MP1"].mult * model.width / model.length)
    scale = model.slope * thermal / ((1 + model.body) * resistance)
    weak = scale * math.log(ratio)
    core = weak
    for _ in range(20):
        core = scale * (pinch(core / specific) - pinch(core / specific / ratio))

    ib = core * bias["n_MN3"].mult / bias["n_MN2"].mult
    # ib into the op-amp's diode, copied into the tail and the second stage
    copies = sum(opamp[name].mult for name in ("bias_M0", "bias_M1", "bias_M2")) \
        / opamp["bias_M0"].mult
    divider = point.vdd / sum(segment_ohms(point, segment.l) for segment in segments("vga_vcm"))
    supply = (copies * ib + 2 * core + divider) * 1e6 + STARTUP_LEAK + UNMODELLED
    figures = Hand(model.slope, model.body, resistance, core / specific, weak * 1e6,
                   model.slope * thermal * math.log(ratio) / resistance * 1e6, core * 1e6,
                   ib * 1e6, divider * 1e6, supply)
    print(f"\n{point.name}: n {figures.slope:.4f}, body {figures.body:.3f}, "
          f"R {resistance / 1e3:.2f} kOhm, i {figures.coefficient:.3f}, "
          f"I_core {figures.core_ua:.4f} uA (weak inversion {figures.weak_ua:.4f}, "
          f"n U_T ln k / R {figures.simple_ua:.4f}), ib {figures.ib_ua:.3f} uA, "
          f"divider {figures.divider_ua:.3f} uA, supply {figures.supply_ua:.1f} uA")
    return figures


def recorded_supply(path=RECORD):
    """supply_current in uA at the slow-hot and fast-cold crossings of a
    crossings record; a missing file, row or crossing raises."""
    _, found = read_record(path)
    if SUPPLY_ROW not in found:
        raise MeasureError(f"{path} holds no row {SUPPLY_ROW}")
    row = found[SUPPLY_ROW]
    missing = [point.name for point in (SLOW_HOT, FAST_COLD) if point.name not in row]
    if missing:
        raise MeasureError(f"{path} holds {SUPPLY_ROW} at no {', '.join(missing)}")
    return {point: row[point.name] for point in (SLOW_HOT, FAST_COLD)}


# -----------------------------------------------------------------------------
# Hand against simulation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("point", list(SIMULATED_IB), ids=lambda point: point.name)
def test_hand_ib_against_the_simulated(point):
    assert hand(point).ib_ua == pytest.approx(SIMULATED_IB[point], rel=TOLERANCE)


def test_hand_supply_against_the_record():
    recorded = recorded_supply()
    print(f"\nrecorded supply at {SLOW_HOT.name}: {recorded[SLOW_HOT]:.1f} uA")
    assert hand(SLOW_HOT).supply_ua == pytest.approx(recorded[SLOW_HOT], rel=TOLERANCE)


def test_slow_hot_over_fast_cold_in_hand_and_record():
    recorded = recorded_supply()
    figured = hand(SLOW_HOT).supply_ua / hand(FAST_COLD).supply_ua
    measured = recorded[SLOW_HOT] / recorded[FAST_COLD]
    print(f"\nsupply {SLOW_HOT.name} / {FAST_COLD.name}: hand {figured:.2f}, "
          f"record {measured:.2f}")
    assert figured > 1.5 and measured > 1.5
    assert figured == pytest.approx(measured, rel=TOLERANCE)


def test_hand_ib_rises_with_temperature_and_falls_with_resistance():
    cold, room, hot = (hand(Crossing("tt", 3.3, temp, "nom")).ib_ua for temp in (-40, 27, 125))
    assert cold < room < hot
    low, nominal, high = (hand(Crossing("tt", 3.3, 27, passives)).ib_ua
                          for passives in ("low", "nom", "high"))
    assert low > nominal > high
    # the resistor's own sense
    assert (hand(Crossing("tt", 3.3, -40, "nom")).resistance < hand(TYPICAL).resistance
            < hand(Crossing("tt", 3.3, 125, "nom")).resistance)
    assert (hand(Crossing("tt", 3.3, 27, "low")).resistance < hand(TYPICAL).resistance
            < hand(Crossing("tt", 3.3, 27, "high")).resistance)


# -----------------------------------------------------------------------------
# The record
# -----------------------------------------------------------------------------

HEADER = ("# from `make crossings` at commit abc1234, "
          "written by `python3 -m cistern_cells.crossings`\nrow,where,value\n")


@pytest.mark.parametrize("text", [
    None,
    "row,where,value\nsupply_current,ss_3v6_125_low,140\nsupply_current,ff_3v0_m40_high,60\n",
    HEADER + "opamp_gb,ss_3v6_125_low,4.1\n",
    HEADER + "supply_current,ss_3v6_125_low,140\n",
], ids=["missing", "no header", "no row", "no fast-cold crossing"])
def test_a_missing_record_or_row_fails(tmp_path, text):
    path = tmp_path / "crossings.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises((FileNotFoundError, MeasureError)):
        recorded_supply(path)


def test_a_whole_record_reads(tmp_path):
    path = tmp_path / "crossings.csv"
    path.write_text(HEADER + "supply_current,ss_3v6_125_low,140\n"
                    "supply_current,ff_3v0_m40_high,60\n")
    assert recorded_supply(path) == {SLOW_HOT: 140.0, FAST_COLD: 60.0}
