# =============================================================================
# test_lowfreq.py          The VGA's lower band edge and DC point from devices
# =============================================================================

import math
import re
from pathlib import Path

import pytest

from cistern_cells import tech, xschem
from cistern_cells.cells import CELLS
from test_vcm import FAST_HOT, home, run, schematic  # noqa: F401

ROOT = Path(__file__).parent.parent


# -----------------------------------------------------------------------------
# The ac bench's sweeps
# -----------------------------------------------------------------------------

def test_loop_gain_normalises_at_one_kilohertz():
    # X = H(f)/H(f_m) with f_m at point 40 of the loop-gain sweep
    deck = (ROOT / "benches" / "vga_ac.sp").read_text()
    sweeps = re.findall(r"(?m)^\s*ac dec (\d+) (\S+) (\S+)$", deck)
    assert sweeps[0] == ("10", "0.1", "10Meg")
    assert "let x = h / h[40]" in deck and "let fm_hz = frequency[40]" in deck
    points, start = int(sweeps[0][0]), float(sweeps[0][1])
    assert start * 10 ** (40 / points) == pytest.approx(1e3)


def test_lower_edge_has_a_sweep_of_its_own():
    deck = (ROOT / "benches" / "vga_ac.sp").read_text()
    sweeps = re.findall(r"(?m)^\s*ac dec (\d+) (\S+) (\S+)$", deck)
    assert len(sweeps) == 2 and float(sweeps[1][1]) <= 1e-6
    assert "meas ac fl_hz" in deck.split("ac dec 10 1e-6")[1]


# -----------------------------------------------------------------------------
# f_L' against the feedback string's resistance, schematic netlists
# -----------------------------------------------------------------------------

STAGES = 4
DEVICE = "@m.xdut.xr.xf{stage}_{part}.msky130_fd_pr__pfet_g5v0d10v5[{name}]"
NAMES = ("gm", "gds", "gmbs", "gbd", "gbs", "ibs", "ibd")


def device_prints():
    lines = []
    for stage in range(1, STAGES + 1):
        for part in ("ma", "mb", "mr"):
            for name in NAMES:
                key = f"f{stage}_{part}_{name}"
                lines.append(f"let {key} = {DEVICE.format(stage=stage, part=part, name=name)}")
                lines.append(f"print {key}")
    return lines


def string_resistance(values):
    """The four stages in series, each two halves: the diode-connected
    device's channel and source junction with the reset device's junction
    on that end."""
    total = 0.0
    for stage in range(1, STAGES + 1):
        for diode, end in (("ma", "gbd"), ("mb", "gbs")):
            channel = sum(values[f"f{stage}_{diode}_{name}"] for name in ("gm", "gds", "gmbs"))
            half = channel + values[f"f{stage}_{diode}_gbs"] + values[f"f{stage}_mr_{end}"]
            total += 1 / half
    return total


def vga_schematic(home):
    for part in CELLS["vga"].subcells:
        xschem.write_views(part, home / "views")
    return schematic(home, CELLS["vga"])


def lowfreq_deck(home, models, temp, vdd):
    deck = ["* f_L' and the string's devices at code 15, ground at the tap"] + models
    deck += [f".temp {temp}", f".param vdd={vdd}", f".include {vga_schematic(home)}",
             ".option gmin=1e-14",
             "Vss vss 0 {-0.45 * vdd}", "Vdd vdd vss {vdd}", "Vrst rst vss 0",
             "Vin in vss dc 0 ac 1", "Vg g vss {vdd}",
             "Xdut in g g g g rst out vdd vss vga", "Cl out vss 22p",
             ".control", "op",
             "let cf_ff = @c.xdut.xr.xcap_c4.c1[capacitance] * 1e15", "print cf_ff",
             "let sum_mv = (v(xdut.sum) - v(xdut.vp)) * 1e3",
             "let out_mv = (v(out) - v(xdut.vp)) * 1e3", "print sum_mv out_mv"]
    deck += device_prints()
    deck += ["ac dec 20 1e-6 10e3", "let h_db = db(v(out) / v(in))",
             "meas ac h_db_top find h_db at=1e3", "let edge = h_db_top - 3",
             "meas ac fl_hz when h_db=edge rise=1", ".endc", ".end"]
    return deck


CORNERS = {
    "tt": (27, 3.3),
    "fast_hot": (125, 3.6),
}


@pytest.mark.parametrize("corner", CORNERS)
def test_lower_edge_against_the_string_resistance(home, corner):
    temp, vdd = CORNERS[corner]
    if corner == "tt":
        library = tech.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
        models = [f".lib {library} tt"]
    else:
        combined = tech.kit_dir() / "libs.tech" / "combined"
        models = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                  ".param process_mc_factor=1", ".param mismatch_factor=1"]
        models += [f".include {combined / path}" for path in FAST_HOT]
    values = {key: float(value) for key, value in
              run(home, lowfreq_deck(home, models, temp, vdd)).items()}
    resistance = string_resistance(values)
    estimate = 1 / (2 * math.pi * resistance * values["cf_ff"] * 1e-15)
    print(f"{corner}: R = {resistance:.3g} Ohm, C_f = {values['cf_ff']:.0f} fF, "
          f"1/(2 pi R C_f) = {estimate:.3g} Hz, bench {values['fl_hz']:.3g} Hz; "
          f"sum {values['sum_mv']:.3f} mV, out {values['out_mv']:.3f} mV from vp")
    assert values["fl_hz"] == pytest.approx(estimate, rel=0.3)

    # The junctions on sum face the first stage's well, so what they leak
    # returns through the string, and out sits on sum, not a leakage times
    # R away from it.
    leak = values["f1_ma_ibs"] + values["f1_mr_ibd"]
    drop_mv = (values["out_mv"] - values["sum_mv"])
    print(f"{corner}: junction current at sum {leak:.3g} A, times R {leak * resistance * 1e3:.3g} "
          f"mV, out - sum {drop_mv:.4f} mV")
    if corner == "fast_hot":
        assert abs(drop_mv) < 0.1 and abs(leak * resistance) * 1e3 < 0.1
