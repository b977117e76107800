# =============================================================================
# vga.py                   VGA datasheet: array, loop, top cell and ranges
# =============================================================================

from pathlib import Path

from .. import cells, gmin, noise
from ..blocks.vga import Vga
from ..measure import MeasureError
from .common import (Codes, Faults, Noise, Printed, Record, Row, Samples, cell_figure, figures,
                     layout_checks, read_values)

# -----------------------------------------------------------------------------
# VGA tops of a range
# -----------------------------------------------------------------------------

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


# -----------------------------------------------------------------------------
# The input pair's channel noise from its gm at tt
# -----------------------------------------------------------------------------

HAND = (("gm_a_us", "gm of the fingers on `sum`, side A (uS)", "{:.1f}"),
        ("gm_b_us", "gm of the fingers on `vp`, side B (uS)", "{:.1f}"),
        ("finger_gm_us", "gm of the one finger run alone (uS)", "{:.3f}"),
        ("gamma", "gamma = S_id / (4kT gm) of that finger, the kit's model", "{:.3f}"),
        ("formula_pair_nv", "4kT gamma (1/gm_a + 1/gm_b), times 16/15 (nV/rtHz)", "{:.2f}"),
        ("bench_pair_nv", "the bench's pair channel terms, pair_thermal_nv (nV/rtHz)", "{:.2f}"),
        ("ratio", "the formula over the bench", "{:.3f}"))


def noise_pair(build, config, corners):
    """The pair check of cistern_cells.noise on the tt noise run."""
    folder = Path(build) / "signoff" / config / "spec" / "noise" / "tt"
    found = noise.pair_check(folder, environment=noise.spice_init(folder))
    lines = [f"| figure | tt, {found['fingers_a']} + {found['fingers_b']} fingers |",
             "|---|---|"]
    return lines + [f"| {label} | {form.format(found[name])} |" for name, label, form in HAND]


# -----------------------------------------------------------------------------
# The DC rows and f_L' at the decks' gmin and a decade under it
# -----------------------------------------------------------------------------

GMIN_RECORD = "doc/records/vga_gmin.csv"
GMIN_ROWS = (("fl_max", "f_L', fl_hz, greatest of codes 1, 8 and 15 (Hz)", "{:.4g}", "pct"),
             ("op_vp_dc", "op_vp_dc (mV)", "{:.3f}", "mv"),
             ("op_out_dc", "op_out_dc, worst code (mV)", "{:.3f}", "mv"),
             ("loop_vp_dc", "loop_vp_dc (mV)", "{:.3f}", "mv"),
             ("loop_out_dc", "loop_out_dc (mV)", "{:.3f}", "mv"))


def worst(places, corner):
    found = [value for where, value in places if where == corner]
    if not found:
        raise MeasureError(f"no value at {corner}")
    return max(found)


def gmin_table(build, config, corners):
    """Each row's worst by corner from the sign-off run and from the record
    of the same decks a decade lower in gmin, with the change."""
    low, low_config, commit, other = gmin.read(GMIN_RECORD)
    run = read_values(f"{build}/signoff/{config}/spec/values.csv")
    lines = [f"Its {float(low):g} S lines are the runs of `CISTERN_GMIN={low} signoff sim "
             f"{low_config} ac|op|loop_dc --samples 0` at commit {commit}, kept in "
             f"{GMIN_RECORD} by `python3 -m cistern_cells.gmin`.", "",
             "| figure | gmin (S) | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 2) + "|"]
    for name, label, form, change in GMIN_ROWS:
        if name not in run or name not in other:
            raise MeasureError(f"{name} is missing from the sign-off run or {GMIN_RECORD}")
        high = [worst(run[name], corner) for corner in corners]
        lower = [worst(other[name], corner) for corner in corners]
        lines.append(f"| {label} | 1e-14 | " + " | ".join(form.format(v) for v in high) + " |")
        lines.append(f"| | {float(low):g} | " + " | ".join(form.format(v) for v in lower) + " |")
        if change == "pct":
            moved = [f"{100 * (b / a - 1):+.1f}%" for a, b in zip(high, lower)]
        else:
            moved = [f"{b - a:+.3f} mV" for a, b in zip(high, lower)]
        lines.append("| | change | " + " | ".join(moved) + " |")
    return lines


# -----------------------------------------------------------------------------
# Tables of doc/vga.md
# -----------------------------------------------------------------------------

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
    Row("fl_max", "fl_max, stretch, codes 1, 8 and 15 (Hz)", "{:.3g}"),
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

# the noise groups of the last run with the 12-finger pair, before the resizing
NOISE_BEFORE = "doc/records/vga_noise_before.csv"
# the rows of that run
RESIZE_BEFORE = "doc/records/vga_resize_before.csv"

# the loop's rows of the floorplan's table, then the rows the resizing moves
RESIZE = (
    *FLOORPLAN[4:],
    Row("fh_over_gb", "fh_over_gb", "{:.3f}"),
    Row("supply_current", "supply_current (uA)", "{:.1f}"),
    Row("startup", "startup (mV)", "{:.2f}"),
    Row("op_out_dc", "op_out_dc (mV)", "{:.2f}"),
    Row("loop_out_dc", "loop_out_dc (mV)", "{:.2f}"),
    Row("swing_thd", "swing_thd (%)", "{:.3f}"),
    Row("slew_amplitude", "slew_amplitude (dB)", "{:.3f}"),
    Row("slew_thd", "slew_thd (%)", "{:.2f}"),
    Row("input_noise", "input_noise, stretch (nV/rtHz)", "{:.2f}"),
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

WELLS = [
    Row("well_leak_gain", "well_leak_gain, well_leak.gain_err_db, worst code (dB)", "{:.4g}"),
    Printed("well_leak", "out_shift_mv", "out_shift_mv, `out` against `vp`, every plate on "
            "vss (mV)", "{:.1f}"),
    Row("well_leak_settle", "well_leak_settle, well_leak_tran.settle_mv, 30 ms after `rst` "
        "falls (mV)", "{:.1f}"),
    Printed("well_leak_tran", "settle_2ms_mv", "settle_2ms_mv, the same 2 ms after (mV)",
            "{:.1f}"),
]

TWIN = [
    Printed("swing", "mean_shift_mv", "mean_shift_mv, no signal in either run (mV)",
            "{:.3f}", log="{build}/swing_twin/{corner}/run.log"),
]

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
    "vga_wells":   ("signoff/vga.toml", WELLS),
    "vga_noise":   ("signoff/vga.toml", Noise()),
    "vga_noise_groups": ("signoff/vga.toml", Noise(before=NOISE_BEFORE)),
    "vga_resize":  ("signoff/vga.toml", Record(RESIZE_BEFORE, lines=RESIZE)),
    "vga_gmin":    ("signoff/vga.toml", gmin_table),
    "vga_noise_pair": ("signoff/vga.toml", noise_pair,
                       "python3 -m cistern_cells.noise pair build/signoff/vga/spec/noise/tt"),
    "range_vga":   ("ranges/vga_mixes.toml", range_vga,
                    "signoff run ranges/vga_mixes.toml --only drc,lvs,pex"),
}
