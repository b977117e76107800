# =============================================================================
# datasheet.py             Datasheet tables from one sign-off run
# =============================================================================

import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells, noise
from .primitives.array import MosArray
from .blocks.vga import Vga
from .primitives.mos import rail
from .measure import MeasureError
from .record import read as read_record, read_values

CODES = range(1, 16)
TRACKED = ("cistern_cells", "benches", "signoff", "ranges")
START = re.compile(r"^<!-- datasheet (\w+) -->$")
END = "<!-- end datasheet -->"
COMMIT = re.compile(r"at commit ([0-9a-f]{7,40})")
VALUE = re.compile(r"^(\w+) = (\S+)\s*$")


# -----------------------------------------------------------------------------
# Lines of a table
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    """A row of the specification or of the project's own, worst by corner."""
    name: str
    label: str
    form: str = "{:.3g}"


@dataclass(frozen=True)
class Samples:
    """A row's worst over its mismatch samples at tt."""
    name: str
    label: str
    form: str = "{:.3g}"


@dataclass(frozen=True)
class Printed:
    """A figure that a bench prints and no row reads. pick is 'only' for a
    figure printed once a run, or 'max', 'min' or 'ends' (first and last)
    over its prints."""
    bench: str
    figure: str
    label: str
    form: str = "{:.3g}"
    pick: str = "only"
    log: str = "{build}/signoff/{config}/spec/{bench}/{corner}/run.log"


@dataclass(frozen=True)
class Codes:
    """Figures of a bench by gain code, each corner's as a list."""
    bench: str
    figures: tuple
    forms: tuple


@dataclass(frozen=True)
class Sweep:
    """Figures of a bench run by signoff sim over one parameter's values,
    each corner's as a list."""
    bench: str
    parameter: str
    values: tuple
    figures: tuple
    forms: tuple
    log: str = "{build}/signoff/{config}.sim.{bench}/spec/{bench}/{corner}_{parameter}_{value}/run.log"


@dataclass(frozen=True)
class Noise:
    """The noise bench's table, written by cistern_cells.noise."""
    bench: str = "noise"


@dataclass(frozen=True)
class Record:
    """A run kept by cistern_cells.record, beside this run: its rows where
    lines are given, else the areas of parts and top."""
    path: str
    lines: tuple = ()
    parts: tuple = ()
    top: str = ""


@dataclass(frozen=True)
class Faults:
    """Each planted fault of the run and what it failed."""


ARRAY = [
    Samples("array_gain", "gain_err_db, every code, 30 samples at tt (dB)", "{:.4f}"),
    Row("array_sum_cap", "sum_par_pct, `sum` to vss, vdd and the wells against the "
        "sixteen units (%)"),
    Row("array_across_cf", "across_pct, `sum` to `out` beyond C_f against a mean input "
        "unit (%)"),
    Row("array_plate_reset", "plate_rst_mv, rst high, `in` at +70 mV, worst group (mV)",
        "{:.2g}"),
    Row("array_plate_control", "plate_run_mv, rst low, every group (mV)", "{:.2f}"),
    Row("array_reset_r", "reset_mohm, `sum` to `out`, rst high, 10 mV (MOhm)"),
    Row("array_discharge", "discharge_us, C_f from 1 V to 10 mV (us)"),
    Printed("array", "share_max_pct", "share_max_pct, worst stage's share of a 10 kHz "
            "swing (%)"),
    Printed("array", "unit_ff", "unit_ff, mean input unit (fF)", "{:.0f}"),
]

VCM = [
    Row("vcm_supply", "idd_ua, divider and reset drive, worst of rst low and rst high "
        "(uA)"),
    Row("vcm_cap", "cap_pf, Im(Y) / omega at `vp` at 10 kHz, rst low (pF)"),
    Row("vcm_charge", "charge_us, `vp` from 0 V to 10 mV of the tap, rst high (us)"),
    Printed("vcm", "tap_v", "tap_v, the divider's tap (V)", "{:.4f}"),
    Printed("vcm", "vp_err_mv", "vp_err_mv, `vp` against 0.45 vdd, rst low (mV)", "{:.2f}"),
]

LOOP = [
    Row("loop_reset_pm", "reset_pm_deg, `rst` high, broken at `oa` (deg)"),
    Row("loop_vp_dc", "vp_err_mv, v(vp) against 0.45 vdd, `rst` low (mV)", "{:.2f}"),
    Row("loop_out_dc", "out_err_mv, v(out) - v(vp), `rst` low (mV)"),
    Row("loop_release", "step_mv, 0.1 ms after `rst` falls (mV)"),
    Printed("loop", "reset_fc_khz", "reset_fc_khz, crossover with `rst` high (kHz)"),
    Printed("loop", "fh_khz_1", "fh_khz at code 1 (kHz)", "{:.1f}"),
    Printed("loop", "fh_khz_15", "fh_khz at code 15 (kHz)", "{:.1f}"),
    Printed("loop", "fh_over_gb_15", "fh_over_gb at code 15", "{:.3f}"),
    Printed("loop", "pm_deg_15", "pm_deg at code 15 (deg)", "{:.1f}"),
    Printed("loop", "pm_broken_deg_15", "pm_broken_deg at code 15 (deg)", "{:.1f}"),
]

VGA = [
    Samples("gain_error", "gain_error, 30 samples at tt (dB)", "{:.3f}"),
    Printed("ac", "gain_err_db", "gain_err_db at each corner, worst code (dB)", "{:.3f}",
            "max"),
    Row("fh_spread", "fh_spread (%)", "{:.2f}"),
    Row("fh_spread_tight", "fh_spread_tight (%)", "{:.2f}"),
    Row("fh_min", "fh_min (kHz)", "{:.1f}"),
    Row("phase_margin", "phase_margin (deg)", "{:.1f}"),
    Row("fh_over_gb", "fh_over_gb", "{:.3f}"),
    Row("supply_current", "supply_current (uA)", "{:.1f}"),
    Row("op_vp_dc", "op_vp_dc (mV)", "{:.2f}"),
    Row("op_out_dc", "op_out_dc (mV)", "{:.2f}"),
    Row("fl_max", "fl_max, stretch (Hz)", "{:.2f}"),
    Printed("ac", "a0_db", "a0_db, least over the codes (dB)", "{:.1f}", "min"),
    Printed("ac", "gb_mhz", "gb_mhz, least over the codes (MHz)", "{:.2f}", "min"),
    Row("vga_sum_cap", "vga_sum_cap, the top cell's own capacitance at `sum` (%)", "{:.3f}"),
    Row("vga_across_cf", "vga_across_cf, the top cell's own capacitance from `sum` to "
        "`out` (%)", "{:.3f}"),
    Printed("wiring", "sum_ff", "sum_ff, the top cell's own capacitance at `sum` (fF)",
            "{:.1f}"),
    Printed("wiring", "across_ff", "across_ff, the same from `sum` to `out` (fF)", "{:.2f}"),
]

# the last run of the row layout, before the compact floorplan
FLOORPLAN_BEFORE = "doc/records/vga_floorplan_before.csv"
VGA_PARTS = ("vga_bias", "vga_opamp", "vga_array", "vga_vcm")

FLOORPLAN = (
    Row("vga_sum_cap", "vga_sum_cap, the top cell's own capacitance at `sum` (%)", "{:.3f}"),
    Row("vga_across_cf", "vga_across_cf, the top cell's own capacitance from `sum` to "
        "`out` (%)", "{:.3f}"),
    Row("array_sum_cap", "array_sum_cap, vga_array's own at `sum` (%)", "{:.3f}"),
    Row("array_across_cf", "array_across_cf, vga_array's own across C_f (%)", "{:.3f}"),
    Samples("gain_error", "gain_error, 30 samples at tt (dB)", "{:.3f}"),
    Row("fh_spread", "fh_spread (%)", "{:.2f}"),
    Row("fh_min", "fh_min (kHz)", "{:.1f}"),
    Row("phase_margin", "phase_margin (deg)", "{:.1f}"),
)

VGA_CODES = Codes("ac", ("gain_err_db", "fh_khz", "pm_deg"), ("{:.3f}", "{:.1f}", "{:.1f}"))

LARGE = [
    Row("startup", "startup, tran.settle_mv (mV)", "{:.2f}"),
    Row("reset_ripple", "reset_ripple, tran.reset_ripple_mv (mV)", "{:.3f}"),
    Row("startup_signal", "startup_signal, startup_signal.settle_mv (mV)", "{:.2f}"),
    Row("swing_shift", "swing_shift, swing.mean_shift_mv (mV)", "{:.2f}"),
    Row("swing_thd", "swing_thd, swing.thd_pct (%)", "{:.3f}"),
    Row("slew_amplitude", "slew_amplitude, slew.amp_err_db (dB)", "{:.3f}"),
    Row("slew_thd", "slew_thd, slew.thd_pct (%)", "{:.2f}"),
]

TWIN = [
    Printed("swing", "mean_shift_mv", "mean_shift_mv, no signal in either run (mV)",
            "{:.3f}", log="{build}/swing_twin/{corner}/run.log"),
]

OPAMP = [
    Row("opamp_a0", "a0_db (dB)", "{:.1f}"),
    Row("opamp_gb", "gb_mhz (MHz)", "{:.2f}"),
    Row("opamp_pm", "pm_deg (deg)", "{:.1f}"),
    Row("opamp_supply", "idd_ua, op-amp and bias (uA)", "{:.1f}"),
    Row("opamp_source", "source_ua (uA)", "{:.1f}"),
    Row("bias_startup", "start_1ms_pct (%)", "{:.2g}"),
    Row("bias_startup_slow", "start_10ms_pct (%)", "{:.2g}"),
    Printed("opamp", "fh_khz", "fh_khz (kHz)", "{:.1f}"),
    Printed("bias", "ib_ua", "ib_ua (uA)", "{:.2f}"),
    Printed("opamp", "out_offset_mv", "out - vp (mV)", "{:.1f}"),
    Printed("opamp", "tail_vsd", "tail_vsd (V)", "{:.2f}"),
]

PRIMITIVES = [
    Row("mirror_ratio", "mirror_ratio, worst output of every mirror (%)", "{:.3f}"),
    Row("switch_rc", "switch_rc, worst side of every bank (%)", "{:.2f}"),
    Row("string_inl", "string_inl, worst string (%)", "{:.4f}"),
    Samples("cap_ratio", "cap_ratio, 30 samples at tt, worst group (%)", "{:.4f}"),
]

# -----------------------------------------------------------------------------
# Primitives: cells, per-cell figures and their mismatch samples
# -----------------------------------------------------------------------------

SIMS = "{build}/primitive_sims/{run}/spec/{bench}/{corner}"
SIGNED = "{build}/signoff/{config}/spec/{bench}/{corner}"

# sky130_fd_pr__res_high_po_0p35 at w = 0.35 um: both end contacts together,
# and the body per um of length
RES_CONTACTS = 589.99
RES_SHEET = 1112.41


def scan(path, figure):
    """(label, value) of every 'figure = value' in a log, in order. The label
    is the last line before it that is not a figure, with only figures
    between, or None."""
    found, label = [], None
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        match = VALUE.match(text)
        if not match:
            label = text or None
        elif match[1] == figure:
            try:
                found.append((label, float(match[2])))
            except ValueError:
                raise MeasureError(f"{path}: {figure} = {match[2]!r}") from None
    if not found:
        raise MeasureError(f"{path} prints no {figure}")
    return found


def labelled(path, figure):
    """{label: [values]} of figure in a log, every value under a label."""
    found = {}
    for label, value in scan(path, figure):
        if label is None:
            raise MeasureError(f"{path}: {figure} with no label before it")
        found.setdefault(label, []).append(value)
    return found


def single(found, path, figure):
    """{label: value} where each label prints figure once."""
    for label, values in found.items():
        if len(values) != 1:
            raise MeasureError(f"{path} prints {figure} {len(values)} times under {label}")
    return {label: values[0] for label, values in found.items()}


def sample_logs(build, run, bench, name="run.log", count=30):
    """The logs of a sim's mismatch samples at tt, every one present."""
    base = Path(SIMS.format(build=build, run=run, bench=bench, corner="tt")).parent
    logs = [base / f"tt_sample_{k}" / name for k in range(1, count + 1)]
    missing = [str(log) for log in logs if not log.is_file()]
    if missing:
        raise MeasureError(f"no {missing[0]}")
    return logs


def over_samples(logs, figure):
    """{label: [value of each sample]} with every label in every sample."""
    series = {}
    for log in logs:
        for label, value in single(labelled(log, figure), log, figure).items():
            series.setdefault(label, []).append(value)
    short = [label for label, values in series.items() if len(values) != len(logs)]
    if short:
        raise MeasureError(f"{short[0]} is missing from some of the {len(logs)} samples")
    return series


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def sigma_pct(values):
    mean = sum(values) / len(values)
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return 100 * spread / mean


def figures(build, config):
    return report(build, config).get("figures", {})


def cell_table(names, heads, describe, area="{:.1f}", wiring=True, tail=None):
    """A table of cells, each described from its generator and followed by
    the run's area and wiring; tail(cell, build, config, corners) gives
    more columns after them."""
    def lines(build, config, corners):
        found = figures(build, config)
        columns = ["cell", *heads, "area (um^2)"] + (["wiring (fF)"] if wiring else [])
        if tail:
            columns.append(tail.head)
        out = ["| " + " | ".join(columns) + " |", "|---" * len(columns) + "|"]
        for name in names:
            cell = cells.CELLS[name]
            row = [name, *describe(cell), cell_figure(found, name, "area_um2", area)]
            if wiring:
                row.append(cell_figure(found, name, "wiring_fF", "{:.1f}"))
            if tail:
                row.append(tail(cell, build, config, corners))
            out.append("| " + " | ".join(row) + " |")
        return out
    return lines


def cell_figure(found, cell, key, form):
    value = found.get(f"{cell}.{key}")
    if not isinstance(value, (int, float)):
        raise MeasureError(f"the run's report gives no {cell}.{key}")
    return form.format(value)


def microns(value):
    return f"{value:g}"


def structure(cell):
    if hasattr(cell, "ratios"):
        counts = cell.counts().values()
        return (f"1:{':'.join(str(r) for r in cell.ratios)}, "
                + " + ".join(str(count) for count in counts) + " fingers")
    return f"{cell.units} fingers a side"


def tap_columns(cell):
    """Tap columns that the generator places, every row counted."""
    array = MosArray(cell.name, cell.kind, cell.w, cell.l, cell.slots(), rail(cell.kind),
                     cell.guard)
    array.draw(cell.ports())
    return len(array.taps)


def ring(cell):
    return "closed" if cell.guard else "tap strips"


def mos_cells(names):
    return cell_table(names, ("kind", "w x l (um)", "structure", "ring", "tap columns"),
                      lambda cell: (cell.kind, f"{microns(cell.w)} x {microns(cell.l)}",
                                    structure(cell), ring(cell), str(tap_columns(cell))))


def row_devices(cell):
    return ", ".join(f"{device} {fingers} ({drain}, {gate}, {source})"
                     for device, (fingers, drain, gate, source) in cell.devices_by_name.items())


def row_cells(names):
    return cell_table(names, ("kind", "w x l (um)", "devices, fingers (drain, gate, source)",
                              "ring"),
                      lambda cell: (cell.kind, f"{microns(cell.w)} x {microns(cell.l)}",
                                    row_devices(cell), ring(cell)))


def mirror_samples(build, config, corners):
    series = over_samples(sample_logs(build, "mirror_samples", "mirror"), "ratio_err_pct")
    out = ["| cell, output | rms (%) | worst of 30 (%) |", "|---|---|---|"]
    for label, values in series.items():
        out.append(f"| {label.replace(' ', ', ')} | {rms(values):.2f} | {max(values):.2f} |")
    return out


def pair_samples(build, config, corners):
    logs = sample_logs(build, "pair_samples", "pair")
    series = over_samples(logs, "offset_mv")
    nominal_log = SIMS.format(build=build, run="pair_nominal", bench="pair", corner="tt")
    nominal = single(labelled(f"{nominal_log}/run.log", "offset_mv"), nominal_log, "offset_mv")
    out = ["| cell | gate area a side (um^2) | nominal offset (uV) | rms offset (mV) "
           "| worst of 30 (mV) | A_VT = rms x sqrt(area) (mV um) |", "|---|---|---|---|---|---|"]
    for label, values in series.items():
        cell = cells.CELLS[label]
        area = cell.units * cell.w * cell.l
        if label not in nominal:
            raise MeasureError(f"{nominal_log}/run.log prints no offset_mv of {label}")
        out.append(f"| {label} | {area:g} | {1000 * nominal[label]:.2g} | {rms(values):.2f} | "
                   f"{max(values):.1f} | {rms(values) * math.sqrt(area):.1f} |")
    return out


def bank_spreads(build, config, corners):
    """{(cell, side): {corner: spread}} from the sign-off's switch runs."""
    spreads = {}
    for corner in corners:
        path = SIGNED.format(build=build, config=config, bench="switch", corner=corner)
        found = single(labelled(f"{path}/post.log", "rc_spread_pct"), path, "rc_spread_pct")
        for label, value in found.items():
            spreads.setdefault(tuple(label.split()), {})[corner] = value
    return spreads


def worst_spread(cell, build, config, corners):
    """A bank's worst spread over both sides and every corner, with where."""
    spreads = bank_spreads(build, config, corners)
    by_place = [(value, side, corner) for (bank, side), values in spreads.items()
                if bank == cell.name for corner, value in values.items()]
    expected = 2 * len(corners) if cell.bits > 1 else 0
    if len(by_place) != expected:
        raise MeasureError(f"the switch runs give {len(by_place)} spreads of {cell.name}, "
                           f"not {expected}")
    if not by_place:
        return "none, one bit"
    value, side, corner = max(by_place)
    return f"{value:.2f} ({side} side, {corner})"


worst_spread.head = "worst spread (%)"


def switch_cells(names):
    return cell_table(names, ("bits", "switch unit", "inverter"),
                      lambda cell: (str(cell.bits),
                                    f"{cell.unit} x {microns(cell.w)}/{microns(cell.l)}",
                                    f"{microns(cell.inverter_w)}/{microns(cell.inverter_l)}"),
                      tail=worst_spread)


def unit_resistance(path):
    """{(cell, side): R_on} of each bank's unit switch from a ron.txt."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 4:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        cell, side, weight, value = words
        try:
            weight, value = int(weight), float(value)
        except ValueError:
            raise MeasureError(f"{path}: unparsed line {line!r}") from None
        if weight == 1:
            found[(cell, side)] = value
    if not found:
        raise MeasureError(f"{path} holds no unit switch")
    return found


def switch_resistance(build, config, corners):
    columns = [unit_resistance(SIGNED.format(build=build, config=config, bench="switch",
                                             corner=corner) + "/ron.txt")
               for corner in corners]
    out = ["| cell, unit switch | " + " | ".join(f"{corner} (Ohm)" for corner in corners) + " |",
           "|---" * (len(corners) + 1) + "|"]
    for key in columns[0]:
        if any(key not in column for column in columns):
            raise MeasureError(f"{' '.join(key)} is missing at a corner")
        out.append(f"| {', '.join(key)} | "
                   + " | ".join(f"{column[key]:.0f}" for column in columns) + " |")
    return out


def reset_text(cell):
    if not cell.reset:
        return "none"
    return f"{cell.reset_kind}fet {microns(cell.reset_w)}/{microns(cell.reset_l)}"


def pseudo_cells(names):
    return cell_table(names, ("w x l (um)", "reset"),
                      lambda cell: (f"{microns(cell.w)} x {microns(cell.l)}", reset_text(cell)),
                      wiring=False)


def pseudo_resistance(build, config, corners):
    shown = [corner for corner in corners if corner != "slow_cold"]
    columns = {}
    for corner in shown:
        path = SIMS.format(build=build, run="pseudo", bench="pseudo", corner=corner) + "/run.log"
        for figure in ("r_10mv_gohm", "r_200mv_gohm"):
            for label, value in single(labelled(path, figure), path, figure).items():
                columns.setdefault(label.split()[0], {})[(corner, figure)] = value
    heads = [(corner, figure) for corner in shown for figure in ("r_10mv_gohm", "r_200mv_gohm")]
    out = ["| cell | " + " | ".join(f"{corner}, {figure.split('_')[1].replace('mv', ' mV')}"
                                     for corner, figure in heads) + " |",
           "|---" * (len(heads) + 1) + "|"]
    for cell, values in columns.items():
        if any(head not in values for head in heads):
            raise MeasureError(f"the pseudo runs miss a figure of {cell}")
        out.append(f"| {cell} | " + " | ".join(f"{values[head]:.3g}" for head in heads) + " |")
    return out


def string_cells(names):
    return cell_table(names, ("segments x length (um)",),
                      lambda cell: (f"{cell.segments} x {microns(cell.length)}",))


def by_corner(build, config, corners, bench, name, figure):
    columns = []
    for corner in corners:
        path = SIGNED.format(build=build, config=config, bench=bench, corner=corner) + "/" + name
        columns.append(single(labelled(path, figure), path, figure))
    for label in columns[0]:
        if any(label not in column for column in columns):
            raise MeasureError(f"{label} is missing at a corner")
    return columns


def string_inl(build, config, corners):
    columns = by_corner(build, config, corners, "string", "post.log", "inl_pct")
    out = ["| cell | " + " | ".join(f"INL {corner} (%)" for corner in corners) + " |",
           "|---" * (len(corners) + 1) + "|"]
    for label in columns[0]:
        out.append(f"| {label} | " + " | ".join(f"{column[label]:.2g}" for column in columns)
                   + " |")
    return out


def string_resistance(build, config, corners):
    columns = by_corner(build, config, corners, "string", "run.log", "r_kohm")
    out = ["| cell | " + " | ".join(f"{corner} (kOhm)" for corner in corners)
           + " | N (rcon + rsheet L) (kOhm) |", "|---" * (len(corners) + 2) + "|"]
    for label in columns[0]:
        cell = cells.CELLS[label]
        hand = cell.segments * (RES_CONTACTS + RES_SHEET * cell.length) / 1000
        out.append(f"| {label} | " + " | ".join(f"{column[label]:.5g}" for column in columns)
                   + f" | {hand:.5g} |")
    return out


def string_samples(build, config, corners):
    inl = over_samples(sample_logs(build, "string_samples", "string", "post.log"), "inl_pct")
    resistance = over_samples(sample_logs(build, "string_samples", "string"), "r_kohm")
    out = ["| cell | mean INL of 30 (%) | worst of 30 (%) | samples over 0.2% "
           "| sigma of r_kohm (%) |", "|---|---|---|---|---|"]
    for label, values in inl.items():
        if label not in resistance:
            raise MeasureError(f"the string samples print no r_kohm of {label}")
        over = sum(value > 0.2 for value in values)
        out.append(f"| {label} | {sum(values) / len(values):.2g} | {max(values):.2g} | "
                   f"{over} of {len(values)} | {sigma_pct(resistance[label]):.2g} |")
    return out


def cap_cells(names):
    return cell_table(names, ("unit (um)", "weights", "active units", "units with ring"),
                      lambda cell: (microns(cell.unit), ", ".join(map(str, cell.weights)),
                                    f"{cell.rows} x {cell.cols}",
                                    f"{cell.rows + 2} x {cell.cols + 2}"),
                      area="{:.0f}")


def cap_groups(build, config, corners):
    # signoff sim runs the capacitor deck at tt only, since it holds no {vdd}
    corners = ("tt",)
    nominal = {}
    for corner in corners:
        path = SIMS.format(build=build, run="capacitor_nominal", bench="capacitor",
                           corner=corner) + "/run.log"
        nominal[corner] = single(labelled(path, "ratio_err_pct"), path, "ratio_err_pct")
    path = SIMS.format(build=build, run="capacitor_nominal", bench="capacitor",
                       corner="tt") + "/run.log"
    capacitance = single(labelled(path, "c_pf"), path, "c_pf")
    base = Path(SIGNED.format(build=build, config=config, bench="capacitor", corner="tt")).parent
    logs = [base / f"tt_sample_{k}" / "run.log" for k in range(1, 31)]
    missing = [str(log) for log in logs if not log.is_file()]
    if missing:
        raise MeasureError(f"no {missing[0]}")
    samples = over_samples(logs, "ratio_err_pct")
    out = ["| cell, group | weight | C extracted, tt (pF) | "
           + " | ".join(f"nominal error, {corner} (%)" for corner in corners)
           + " | rms of 30 (%) | worst of 30 (%) |", "|---" * (len(corners) + 5) + "|"]
    for label, values in samples.items():
        name, group = label.split()
        weight = cells.CELLS[name].weights[int(group[1:])]
        if any(label not in nominal[corner] for corner in corners) or label not in capacitance:
            raise MeasureError(f"the nominal capacitor runs miss {label}")
        out.append(f"| {name}, {group} | {weight} | {capacitance[label]:.6g} | "
                   + " | ".join(f"{nominal[corner][label]:.2g}" for corner in corners)
                   + f" | {rms(values):.2g} | {max(values):.2g} |")
    return out


def schematic_checks(build, config, corners):
    def log(run, bench, name="run.log"):
        return SIMS.format(build=build, run=run, bench=bench, corner="tt") + "/" + name

    mirror = labelled(log("mirror_schematic", "mirror"), "ratio_err_pct")
    strings = single(labelled(log("string_schematic", "string", "post.log"), "inl_pct"),
                     "string schematic", "inl_pct")
    resistance = single(labelled(log("string_schematic", "string"), "r_kohm"),
                        "string schematic", "r_kohm")
    switch = unit_resistance(log("switch_schematic", "switch", "ron.txt"))
    errors = single(labelled(log("capacitor_schematic", "capacitor"), "ratio_err_pct"),
                    "capacitor schematic", "ratio_err_pct")
    capacitance = single(labelled(log("capacitor_schematic", "capacitor"), "c_pf"),
                         "capacitor schematic", "c_pf")
    unit = cells.CELLS["cap_1_2_4_8_1_u1p"]
    total = sum(capacitance[f"{unit.name} b{k}"] for k in range(len(unit.weights)))
    lines = [
        ("mirror_ratio, worst output of every mirror (%)",
         f"{max(v for values in mirror.values() for v in values):.2g}"),
        ("switch_4b, unit switch R_on, signal side (Ohm)",
         f"{switch[('switch_4b', 'signal')]:.0f}"),
        ("string INL, worst string (%)", f"{max(strings.values()):.2g}"),
    ]
    lines += [(f"{cell}, r_kohm (kOhm)", f"{value:.5g}") for cell, value in resistance.items()]
    lines += [("cap_ratio, worst group (%)", f"{max(errors.values()):.2g}"),
              (f"{unit.name}, unit (pF)", f"{total / sum(unit.weights):.5f}")]
    return ["| figure, tt, schematic | value |", "|---|---|"] + \
        [f"| {label} | {value} |" for label, value in lines]


def layout_checks(build, config):
    """{cell: (drc, lvs, pex)} from a run's report, every cell judged by all three."""
    checks = report(build, config).get("checks", {})
    found = {}
    for group in ("drc", "lvs", "pex"):
        items = checks.get(group, {}).get("items")
        if not items:
            raise MeasureError(f"the run of {config} gives no {group} items")
        for item in items:
            found.setdefault(item["name"], {})[group] = item["status"]
    for cell, statuses in found.items():
        if len(statuses) != 3:
            raise MeasureError(f"the run of {config} judged {cell} by {sorted(statuses)} only")
    return {cell: tuple(statuses[group] for group in ("drc", "lvs", "pex"))
            for cell, statuses in found.items()}


def range_caps(build, config, corners):
    known = cells.load(Path("ranges") / f"{config}.py")
    found = figures(build, config)
    statuses = layout_checks(build, config)
    path = f"{build}/signoff/{config}.sim.capacitor/spec/capacitor/tt/run.log"
    errors = labelled(path, "ratio_err_pct")
    out = ["| cell | unit (um) | weights | active units | area (um^2) | DRC, LVS, extraction "
           "| worst nominal error, tt (%) |", "|---|---|---|---|---|---|---|"]
    for name, cell in known.items():
        if name not in statuses:
            raise MeasureError(f"the run of {config} did not judge {name}")
        groups = [values for label, values in errors.items() if label.split()[0] == name]
        if len(groups) != len(cell.weights):
            raise MeasureError(f"{path} gives {len(groups)} groups of {name}, "
                               f"not {len(cell.weights)}")
        out.append(f"| {name} | {microns(cell.unit)} | "
                   f"{', '.join(str(w) for w in cell.weights)} | {cell.rows} x {cell.cols} | "
                   f"{cell_figure(found, name, 'area_um2', '{:.0f}')} | "
                   f"{', '.join(statuses[name])} | "
                   f"{max(v for values in groups for v in values):.2g} |")
    return out


def range_largest(build, config, corners):
    known = cells.load(Path("ranges") / f"{config}.py")
    found = figures(build, config)
    statuses = layout_checks(build, config)
    checks = report(build, config)["checks"]
    out = ["| cell | kind | w x l (um) | structure | area (um^2) | DRC, LVS, extraction |",
           "|---|---|---|---|---|---|"]
    for name, cell in known.items():
        if name not in statuses:
            raise MeasureError(f"the run of {config} did not judge {name}")
        out.append(f"| {name} | {cell.kind} | {microns(cell.w)} x {microns(cell.l)} | "
                   f"{structure(cell)} | {cell_figure(found, name, 'area_um2', '{:.0f}')} | "
                   f"{', '.join(statuses[name])} |")
    seconds = [checks[group].get("seconds") for group in ("drc", "pex")]
    if not all(isinstance(value, (int, float)) for value in seconds):
        raise MeasureError(f"the run of {config} gives no time of its drc and pex")
    out += ["", f"The run's DRC took {seconds[0]:.0f} s and its extraction {seconds[1]:.0f} s."]
    return out


def range_vga(build, config, corners):
    """Each VGA top of a range with its sub-blocks, and the judgement of all."""
    known = cells.load(Path("ranges") / f"{config}.py")
    found = figures(build, config)
    statuses = layout_checks(build, config)
    out = ["| cell | sub-blocks | area (um^2) | DRC, LVS, extraction |", "|---|---|---|---|"]
    for name, cell in known.items():
        if not isinstance(cell, Vga):
            continue
        judged = [name] + [part.name for part in cell.subcells]
        missing = [part for part in judged if part not in statuses]
        if missing:
            raise MeasureError(f"the run of {config} did not judge {', '.join(missing)}")
        failed = [f"{part}: {', '.join(statuses[part])}" for part in judged
                  if statuses[part] != ("pass", "pass", "pass")]
        result = "; ".join(failed) if failed else "pass, pass, pass, and each sub-block the same"
        out.append(f"| {name} | {', '.join(part.name for part in cell.subcells)} | "
                   f"{cell_figure(found, name, 'area_um2', '{:.0f}')} | {result} |")
    return out


SIM = "{build}/signoff/{config}.sim.{bench}/spec/{bench}/{corner}/run.log"

PAIR = [
    Printed("pair_choice", "p_vn_in_nv", "vga_opamp, pfet pair (nV/rtHz)", "{:.2f}", log=SIM),
    Printed("pair_choice", "n_vn_in_nv", "nfet pair of the same area (nV/rtHz)", "{:.2f}",
            log=SIM),
]

COMMON_MODE = Sweep("opamp", "vp_frac", ("0.4", "0.45", "0.5", "0.55", "0.6"),
                    ("gb_mhz", "tail_vsd"), ("{:.2f}", "{:.2f}"))

TABLES = {
    "vga_areas":   ("signoff/vga.toml", Record(FLOORPLAN_BEFORE, parts=VGA_PARTS, top="vga")),
    "vga_floorplan": ("signoff/vga.toml", Record(FLOORPLAN_BEFORE, lines=FLOORPLAN)),
    "vga_faults":  ("signoff/vga.toml", Faults()),
    "vga_array":   ("signoff/vga.toml", ARRAY),
    "vga_vcm":     ("signoff/vga.toml", VCM),
    "vga_loop":    ("signoff/vga.toml", LOOP),
    "vga_rows":    ("signoff/vga.toml", VGA),
    "vga_codes":   ("signoff/vga.toml", VGA_CODES),
    "vga_large":   ("signoff/vga.toml", LARGE),
    "vga_twin":    ("signoff/vga.toml", TWIN),
    "vga_noise":   ("signoff/vga.toml", Noise()),
    "opamp_rows":  ("signoff/vga.toml", OPAMP),
    "opamp_pair":  ("signoff/vga.toml", PAIR, "signoff sim signoff/vga.toml pair_choice"),
    "opamp_cm":    ("signoff/vga.toml", COMMON_MODE, "make opamp-cm"),
    "primitives":  ("signoff/primitives.toml", PRIMITIVES),
    "prim_cells":  ("signoff/primitives.toml", mos_cells(tuple(cell.name for cell in cells.PRIMITIVES))),
    "prim_draws":  ("signoff/primitives.toml", mos_cells(tuple(cell.name for cell in cells.DRAWS))),
    "prim_edges":  ("signoff/primitives.toml", mos_cells(tuple(cell.name for cell in cells.EDGES))),
    "prim_rows":   ("signoff/primitives.toml", row_cells(tuple(cell.name for cell in cells.ROWS))),
    "prim_mirror_samples": ("signoff/primitives.toml", mirror_samples,
                            "signoff sim signoff/primitives.toml mirror --corner tt --samples 30"),
    "prim_pair":   ("signoff/primitives.toml", pair_samples,
                    "signoff sim signoff/primitives.toml pair --corner tt --samples 30"),
    "prim_switch": ("signoff/primitives.toml", switch_cells(tuple(cell.name for cell in cells.SWITCHES))),
    "prim_ron":    ("signoff/primitives.toml", switch_resistance),
    "prim_pseudo": ("signoff/primitives.toml", pseudo_cells(tuple(cell.name for cell in cells.PSEUDOS))),
    "prim_pseudo_r": ("signoff/primitives.toml", pseudo_resistance,
                      "signoff sim signoff/primitives.toml pseudo"),
    "prim_strings": ("signoff/primitives.toml", string_cells(tuple(cell.name for cell in cells.STRINGS))),
    "prim_string_inl": ("signoff/primitives.toml", string_inl),
    "prim_string_r": ("signoff/primitives.toml", string_resistance),
    "prim_string_samples": ("signoff/primitives.toml", string_samples,
                            "signoff sim signoff/primitives.toml string --corner tt --samples 30"),
    "prim_caps":   ("signoff/primitives.toml", cap_cells(tuple(cell.name for cell in cells.CAPACITORS))),
    "prim_cap_groups": ("signoff/primitives.toml", cap_groups,
                        "signoff run signoff/primitives.toml` and `signoff sim "
                        "signoff/primitives.toml capacitor --corner tt --samples 0"),
    "range_caps":  ("ranges/caps.toml", range_caps,
                    "signoff run ranges/caps.toml --only drc,lvs,pex` and `signoff sim "
                    "ranges/caps.toml capacitor --corner tt --samples 0"),
    "range_largest": ("ranges/largest.toml", range_largest,
                      "signoff run ranges/largest.toml --only drc,lvs,pex"),
    "range_vga":   ("ranges/vga_mixes.toml", range_vga,
                    "signoff run ranges/vga_mixes.toml --only drc,lvs,pex"),
    "prim_schematic": ("signoff/primitives.toml", schematic_checks,
                       "signoff sim signoff/primitives.toml BENCH --corner tt --schematic"),
}


# -----------------------------------------------------------------------------
# Sources: limits, values.csv and the benches' logs
# -----------------------------------------------------------------------------

def corner_names(config):
    """The corners of a configuration's limits file, or of the configuration
    where it has none, in their order."""
    path = Path(config)
    source = path.with_name(path.stem + ".limits.toml")
    if not source.is_file() and path.is_file():
        source = path
    names = [corner["name"] for corner in tomllib.loads(source.read_text()).get("corner", [])]
    if not names:
        raise MeasureError(f"{source} names no corner")
    return names


def limits(config):
    """{row: (min, max, unit)} from a configuration and its limits file."""
    found = {}
    path = Path(config)
    for source in (path.with_name(path.stem + ".limits.toml"), path):
        for spec in tomllib.loads(source.read_text()).get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return found


def prints(path, figure):
    """Every value of 'figure = value' in a log, in order."""
    return [value for _, value in scan(path, figure)]

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def limit_text(low, high, unit):
    unit = {"": "", "ratio": "", "%": "%"}.get(unit, f" {unit}")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def worst(values, low, high, form):
    """The cell for a set of values: the worst against the limit, or the
    least and greatest where the row has both bounds."""
    if low is not None and high is not None:
        return f"{form.format(min(values))} to {form.format(max(values))}"
    return form.format(max(values) if low is None else min(values))


def margin(values, low, high):
    gaps = []
    if low is not None:
        gaps.append(min(values) - low)
    if high is not None:
        gaps.append(high - max(values))
    return min(gaps)


def row_cells(line, values, bounds, corners):
    """A row's cell at each corner and its margin, from {row: [(where, value)]}."""
    if line.name not in bounds:
        raise MeasureError(f"no row {line.name} in the configuration")
    if line.name not in values:
        raise MeasureError(f"values.csv holds no {line.name}")
    low, high, _ = bounds[line.name]
    if isinstance(line, Samples):
        chosen = [[value for where, value in values[line.name]
                   if where.startswith("tt sample ")]]
        if not chosen[0]:
            raise MeasureError(f"values.csv holds no sample of {line.name}")
        cells = [worst(chosen[0], low, high, line.form)] + [""] * (len(corners) - 1)
    else:
        chosen = []
        for corner in corners:
            found = [value for where, value in values[line.name] if where == corner]
            if not found:
                raise MeasureError(f"values.csv holds no {line.name} at {corner}")
            chosen.append(found)
        cells = [worst(found, low, high, line.form) for found in chosen]
    everything = [value for found in chosen for value in found]
    return cells, f"{margin(everything, low, high):.3g}"


def row_line(line, values, bounds, corners):
    cells, gap = row_cells(line, values, bounds, corners)
    low, high, unit = bounds[line.name]
    return f"| {line.label} | {limit_text(low, high, unit)} | " + " | ".join(cells) \
        + f" | {gap} |"


def printed_line(line, build, config, corners):
    cells = []
    for corner in corners:
        path = line.log.format(build=build, config=config, bench=line.bench, corner=corner)
        found = prints(path, line.figure)
        if line.pick == "only":
            if len(found) != 1:
                raise MeasureError(f"{path} prints {line.figure} {len(found)} times")
            cells.append(line.form.format(found[0]))
        elif line.pick == "ends":
            cells.append(f"{line.form.format(found[0])}, {line.form.format(found[-1])}")
        else:
            cells.append(line.form.format(max(found) if line.pick == "max" else min(found)))
    return f"| {line.label} | printed | " + " | ".join(cells) + " | |"


def codes_table(table, build, config, corners):
    columns = []
    for corner in corners:
        path = f"{build}/signoff/{config}/spec/{table.bench}/{corner}/run.log"
        series = [prints(path, figure) for figure in table.figures]
        if any(len(found) != len(CODES) for found in series):
            raise MeasureError(f"{path} prints {[len(found) for found in series]} values, "
                               f"not {len(CODES)} of each")
        columns.append([", ".join(form.format(found[k]) for form, found
                                  in zip(table.forms, series)) for k in range(len(CODES))])
    lines = ["| code | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for k, code in enumerate(CODES):
        lines.append(f"| {code} | " + " | ".join(column[k] for column in columns) + " |")
    return lines


def report(build, config):
    path = Path(build) / "signoff" / config / "report.json"
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def record_source(record):
    config, commit, _ = recorded(record)
    return (f"Its before column is the run of `signoff run {config}` at commit {commit}, "
            f"kept in {record.path} by `python3 -m cistern_cells.record`.")


def recorded(record):
    try:
        return read_record(record.path)
    except OSError as error:
        raise MeasureError(f"{record.path}: {error}") from None


def record_rows_table(record, build, config_path, corners):
    _, _, before = recorded(record)
    after = read_values(f"{build}/signoff/{Path(config_path).stem}/spec/values.csv")
    bounds = limits(config_path)
    lines = ["| figure | limit | run | " + " | ".join(corners) + " | margin |",
             "|---" * (len(corners) + 4) + "|"]
    for line in record.lines:
        for run, values in (("before", before), ("after", after)):
            cells, gap = row_cells(line, values, bounds, corners)
            head = f"| {line.label} | {limit_text(*bounds[line.name])}" if run == "before" \
                else "| |"
            lines.append(f"{head} | {run} | " + " | ".join(cells) + f" | {gap} |")
    return lines


def record_areas_table(record, build, config):
    _, _, before = recorded(record)
    figures = report(build, config).get("figures", {})
    columns = []
    for run, found in (("the recorded run", {key: values[0][1] for key, values in before.items()}),
                       ("the run's report", figures)):
        areas = {}
        for cell in (*record.parts, record.top):
            key = f"{cell}.area_um2"
            if not isinstance(found.get(key), (int, float)):
                raise MeasureError(f"{run} gives no {key}")
            areas[cell] = found[key]
        columns.append(areas)
    lines = ["| cell | before (um^2) | after (um^2) |", "|---|---|---|"]
    lines += [f"| {cell} | " + " | ".join(f"{areas[cell]:.0f}" for areas in columns) + " |"
              for cell in record.parts]
    parts = [sum(areas[cell] for cell in record.parts) for areas in columns]
    lines += [f"| the {len(record.parts)} sub-blocks together | "
              + " | ".join(f"{total:.0f}" for total in parts) + " |",
              f"| {record.top} | " + " | ".join(f"{areas[record.top]:.0f}" for areas in columns)
              + " |",
              f"| {record.top} against its sub-blocks | "
              + " | ".join(f"{areas[record.top] / total:.2f}"
                           for areas, total in zip(columns, parts)) + " |"]
    return lines


def faults_table(build, config):
    items = report(build, config).get("checks", {}).get("faults", {}).get("items")
    if not items:
        raise MeasureError("the run's report gives no planted fault")
    # the report names its logs by absolute path, which the table gives
    # from the project's root
    root = f"{Path.cwd().resolve()}/"
    lines = ["| fault | result |", "|---|---|"]
    for item in items:
        text = item["text"].replace(root, "").replace("|", "/")
        if item["status"] != "pass":
            text = f"not caught: {text}"
        lines.append(f"| {item['name']} | {text} |")
    return lines


def sweep_table(sweep, build, config, corners):
    lines = [f"| {sweep.parameter} | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 1) + "|"]
    for value in sweep.values:
        cells = []
        for corner in corners:
            path = sweep.log.format(build=build, config=config, bench=sweep.bench,
                                    corner=corner, parameter=sweep.parameter, value=value)
            found = [prints(path, figure) for figure in sweep.figures]
            if any(len(series) != 1 for series in found):
                raise MeasureError(f"{path} prints {sweep.figures} more than once")
            cells.append(", ".join(form.format(series[0])
                                   for form, series in zip(sweep.forms, found)))
        lines.append(f"| {value} | " + " | ".join(cells) + " |")
    return lines


def table(name, build, commit):
    """The lines of one named table, its source sentence first."""
    config_path, content, *command = TABLES[name]
    config = Path(config_path).stem
    command = command[0] if command else f"signoff run {config_path}"
    source = f"Generated by `make datasheet` from `{command}` at commit {commit}."
    corners = corner_names(config_path)
    if isinstance(content, Noise):
        logs = [(corner, f"{build}/signoff/{config}/spec/{content.bench}/{corner}/command.log")
                for corner in corners]
        return [source, ""] + noise.table(logs)
    if isinstance(content, Codes):
        return [source, ""] + codes_table(content, build, config, corners)
    if isinstance(content, Sweep):
        return [source, ""] + sweep_table(content, build, config, corners)
    if isinstance(content, Record):
        body = (record_rows_table(content, build, config_path, corners) if content.lines
                else record_areas_table(content, build, config))
        return [source, record_source(content), ""] + body
    if isinstance(content, Faults):
        return [source, ""] + faults_table(build, config)
    if callable(content):
        return [source, ""] + content(build, config, corners)
    values = read_values(f"{build}/signoff/{config}/spec/values.csv")
    bounds = limits(config_path)
    lines = [source, "", "| figure | limit | " + " | ".join(corners) + " | margin |",
             "|---" * (len(corners) + 3) + "|"]
    for line in content:
        if isinstance(line, Printed):
            lines.append(printed_line(line, build, config, corners))
        else:
            lines.append(row_line(line, values, bounds, corners))
    return lines


# -----------------------------------------------------------------------------
# Documents
# -----------------------------------------------------------------------------

def run_commit(build):
    """The commit of the tree that the sign-off ran on, from the file that
    make signoff writes; a tree with changes to the design is refused."""
    path = Path(build) / "signoff.commit"
    if not path.is_file():
        raise MeasureError(f"no {path}; make signoff writes it")
    words = path.read_text().split()
    if len(words) != 1 or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]):
        raise MeasureError(f"{path} reads {' '.join(words)!r}: the run was not made on a "
                           "committed tree")
    return words[0]


def blocks(text):
    """(line index, name) of each datasheet block's start, its markers checked."""
    found, inside = [], None
    for index, line in enumerate(text.splitlines()):
        start = START.match(line)
        if start:
            if inside:
                raise MeasureError(f"datasheet {start[1]} opens inside {inside}")
            inside = start[1]
            if inside not in TABLES:
                raise MeasureError(f"no datasheet table {inside}")
            found.append((index, inside))
        elif line == END:
            if not inside:
                raise MeasureError("a datasheet block ends that never opened")
            inside = None
    if inside:
        raise MeasureError(f"datasheet {inside} never ends")
    return found


def fill(text, build, commit):
    """The document with every datasheet block rewritten."""
    starts = dict(blocks(text))
    out, inside = [], False
    for index, line in enumerate(text.splitlines()):
        if index in starts:
            out.append(line)
            out += table(starts[index], build, commit)
            inside = True
        elif line == END:
            out.append(line)
            inside = False
        elif not inside:
            out.append(line)
    return "\n".join(out) + "\n", list(starts.values())


def named_commits(text):
    """The commits of the runs that a document's datasheet blocks were
    generated from; a recorded run that a block sets beside its own is not
    one of them."""
    commits, inside = set(), False
    for line in text.splitlines():
        if START.match(line):
            inside = True
        elif line == END:
            inside = False
        elif inside and line.startswith("Generated by"):
            commits.update(COMMIT.findall(line))
    return commits


def changed_since(commit, root="."):
    """Files under the design's folders that differ from commit."""
    done = subprocess.run(["git", "diff", "--name-only", commit, "--", *TRACKED], cwd=root,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git diff against {commit} failed: {done.stderr.strip()}")
    return done.stdout.split()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m cistern_cells.datasheet BUILD DOC ...", file=sys.stderr)
        return 2
    build, documents = argv[0], argv[1:]
    try:
        commit = run_commit(build)
        filled = []
        for document in documents:
            text, found = fill(Path(document).read_text(), build, commit)
            if not found:
                raise MeasureError(f"{document} holds no datasheet block")
            filled.append((document, text, found))

        # written only once every table of every document is made
        for document, text, found in filled:
            Path(document).write_text(text)
            print(f"{document}: {', '.join(found)} at {commit}")
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
