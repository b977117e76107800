# =============================================================================
# vga_opamp.py             VGA op-amp and bias datasheet
# =============================================================================

from .common import Printed, Record, Row, Sweep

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

# the last run of the 12-finger pair with 6 reference currents in the tail
RESIZE_BEFORE = "doc/records/vga_resize_before.csv"

# the op-amp's own rows, the first five of its table, and the VGA's noise
RESIZE = (*OPAMP[:5],
          Row("input_noise", "input_noise, the VGA at code 15, stretch (nV/rtHz)", "{:.2f}"))

SIM = "{build}/signoff/{config}.sim.{bench}/spec/{bench}/{corner}/run.log"

PAIR = [
    Printed("pair_choice", "p_vn_in_nv", "vga_opamp, pfet pair (nV/rtHz)", "{:.2f}", log=SIM),
    Printed("pair_choice", "n_vn_in_nv", "nfet pair of the same area (nV/rtHz)", "{:.2f}",
            log=SIM),
]

COMMON_MODE = Sweep("opamp", "vp_frac", ("0.4", "0.45", "0.5", "0.55", "0.6"),
                    ("gb_mhz", "tail_vsd"), ("{:.2f}", "{:.2f}"))

TABLES = {
    "opamp_rows":  ("signoff/vga.toml", OPAMP),
    "opamp_resize": ("signoff/vga.toml", Record(RESIZE_BEFORE, lines=RESIZE)),
    "opamp_pair":  ("signoff/vga.toml", PAIR, "signoff sim signoff/vga.toml pair_choice"),
    "opamp_cm":    ("signoff/vga.toml", COMMON_MODE, "make opamp-cm"),
}
