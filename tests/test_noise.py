# =============================================================================
# test_noise.py            Input noise with zero-bias channel terms
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cistern_cells import noise, tech
from cistern_cells.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "noise"
BOLTZMANN = 1.380649e-23
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

CELL = f"""\
* two transistors
.subckt toy a b vdd vss
X1 a vdd mid vss {NFET} w=1 l=0.5
X2 b mid vss vss {NFET} w=1
+ l=0.5
R1 mid b 100
.ends
"""

DECK = """\
* deck
Xdut in out vdd 0 toy
.control
op
noise v(out) Vin lin 1 10k 10k 1
.endc
"""


def circuit():
    return noise.Circuit(DECK, CELL, "toy")


def device(circuit, name):
    return next(one for one in circuit.devices if one.name == name)


def noise_log(x1_id=-3e-18, x1_rd=1e-20, x2_id=5e-18, r1=2e-18, probe=4e-27, gain=2.0,
              total=None, drop=()):
    """A noise log of the toy, X1 probed by Rprobe0 and X2 by Rprobe1."""
    x1 = f"onoise.m.xdut.x1.m{NFET}"
    x2 = f"onoise.m.xdut.x2.m{NFET}"
    if total is None:
        total = x1_id + x1_rd + x2_id + r1 + probe + 1e-27
    lines = {
        x1: x1_id + x1_rd, f"{x1}.id": x1_id, f"{x1}.rd": x1_rd,
        x2: x2_id, f"{x2}.id": x2_id, f"{x2}.1overf": 0.0,
        "onoise_r.xdut.r1": r1, "onoise_r.xdut.r1_thermal": r1,
        "onoise_rprobe0": probe, "onoise_rprobe0_thermal": probe,
        "onoise_rprobe1": 1e-27, "onoise_rprobe1_thermal": 1e-27,
        "onoise_spectrum": total, "inoise_spectrum": total / gain ** 2,
    }
    return "\n".join(["frequency = 1.000000e+04"] + [
        f"{name} = {value:.9e}" for name, value in lines.items()
        if not any(name.startswith(word) for word in drop)]) + "\n"


POINTS = {"X1": noise.Point(0.0, 5e-4, 0.0, 0.0, 1.0, 0.0),
          "X2": noise.Point(0.8, 2e-6, 1e-5, 1e-4, 1.2, 0.0)}


def points(circuit):
    return {device(circuit, name): value for name, value in POINTS.items()}


# -----------------------------------------------------------------------------
# Netlist and deck
# -----------------------------------------------------------------------------

def test_reads_the_transistors_and_their_nodes():
    found = circuit()
    assert [(one.name, one.drain, one.gate, one.source) for one in found.devices] == [
        ("X1", "a", "vdd", "mid"), ("X2", "b", "mid", "vss")]
    assert found.node("a") == "in" and found.node("vss") == "0"
    assert found.node("mid") == "xdut.mid"
    assert found.path(found.devices[0]) == f"m.xdut.x1.m{NFET}"


def test_probes_sit_across_drain_and_source():
    found = circuit()
    assert found.probes(found.devices) == ["Rprobe0 in xdut.mid 1e+12",
                                           "Rprobe1 out 0 1e+12"]


@pytest.mark.parametrize("text, message", [
    (CELL.replace("R1 mid b 100", "X3 a b inner"), "flat extracted cell"),
    (CELL.replace("toy", "other"), "no subcircuit toy"),
    (CELL + CELL, "defines toy twice"),
    (CELL.replace("mid vss vss", "mid vss"), "3 nodes, not 4"),
    (CELL.replace(NFET, "sky130_fd_pr__res_high_po_0p35"), "holds no nfet"),
])
def test_refuses_a_cell_it_cannot_read(text, message):
    with pytest.raises(MeasureError, match=message):
        noise.Circuit(DECK, text, "toy")


def test_reads_a_pfet():
    found = noise.Circuit(DECK, CELL.replace(f"X2 b mid vss vss {NFET}",
                                             f"X2 b mid vdd vdd {PFET}"), "toy")
    assert found.devices[1].model == PFET


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("Xdut in out vdd 0 toy", "* none"), "0 instances"),
    (DECK + "Xtwo in out vdd 0 toy\n", "2 instances"),
    (DECK.replace("in out vdd 0", "in out vdd"), "3 nodes to the 4 ports"),
])
def test_refuses_a_deck_without_one_fitting_instance(deck, message):
    with pytest.raises(MeasureError, match=message):
        noise.Circuit(deck, CELL, "toy")


def test_compose_places_prints_after_op_and_probes_before_control():
    text = noise.compose(DECK, "h.spice", "c.spice", ["print x"], ["Rprobe0 a b 1"])
    lines = text.splitlines()
    assert lines[1:3] == [".include h.spice", ".include c.spice"]
    assert lines.index("print x") == lines.index("op") + 1
    assert lines.index("Rprobe0 a b 1") == lines.index(".control") - 1


@pytest.mark.parametrize("deck", [DECK.replace("op\n", ""), DECK.replace(".control\n", "")])
def test_compose_refuses_a_deck_without_control_or_op(deck):
    with pytest.raises(MeasureError, match="op before its noise"):
        noise.compose(deck, "h", "c", ["print x"], [])


# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------

def op_log(circuit, skip=None):
    lines = []
    for one in circuit.devices:
        for suffix, value in zip(noise.SUFFIXES, POINTS[one.name]):
            key = f"@{circuit.path(one)}[{suffix}]"
            if key != skip:
                lines.append(f"{key} = {value:e}")
    return "\n".join(lines) + "\n"


def test_reads_every_operating_point():
    found = circuit()
    assert noise.operating_points(op_log(found), found) == points(found)


def test_refuses_a_missing_operating_point():
    found = circuit()
    key = f"@{found.path(found.devices[1])}[gds]"
    with pytest.raises(MeasureError, match=r"no @m\.xdut\.x2"):
        noise.operating_points(op_log(found, skip=key), found)


@pytest.mark.parametrize("word, message", [("nan", "operating point"),
                                           ("1.2e-3x", "not a number")])
def test_refuses_a_garbled_operating_point(word, message):
    found = circuit()
    text = op_log(found).replace("5.000000e-04", word)
    with pytest.raises(MeasureError, match=message):
        noise.operating_points(text, found)


@pytest.mark.parametrize("vds, zero", [(0.999e-3, True), (1.001e-3, False),
                                       (-0.999e-3, True), (-1.001e-3, False)])
def test_zero_bias_either_side_of_a_millivolt(vds, zero):
    found = circuit()
    chosen = noise.zero_bias({found.devices[0]: noise.Point(vds, 1e-4, 0.0, 0.0, 1.0, 0.0),
                              found.devices[1]: noise.Point(0.5, 1e-6, 1e-6, 1e-5, 1.0, 0.0)})
    assert chosen == ([found.devices[0]] if zero else [])


# -----------------------------------------------------------------------------
# Noise terms and the figure
# -----------------------------------------------------------------------------

def test_replaces_the_zero_bias_channel_term_by_numbers():
    # gds 5e-4 S and a probe term of 4e-27 V^2/Hz at 1 TOhm give 2e-18 V^2/Hz
    # in place of -3e-18, so the output sums 1e-20 + 5e-18 + 2e-18 + 2e-18 V^2/Hz
    found = circuit()
    result = noise.combine(found, points(found), [found.devices[0]], noise_log())
    assert result.gain == pytest.approx(2.0)
    assert result.vn_in_nv == pytest.approx(math.sqrt(9.01e-18 / 4) * 1e9, rel=1e-6)
    assert result.kit_vn_in_nv == pytest.approx(math.sqrt(4.01e-18 / 4) * 1e9, rel=1e-6)
    assert result.zero_bias_nv == pytest.approx(math.sqrt(2e-18 / 4) * 1e9, rel=1e-6)
    x1 = f"onoise.m.xdut.x1.m{NFET}"
    assert result.rows[x1][0] == pytest.approx((2e-18 + 1e-20) / 4, rel=1e-6)
    assert "onoise_rprobe0" not in result.rows
    assert result.bad == []


def test_unprobed_negative_channel_term_is_bad():
    found = circuit()
    result = noise.combine(found, points(found), [], noise_log())
    assert result.bad == [f"onoise.m.xdut.x1.m{NFET}"]


@pytest.mark.parametrize("change", [{"x1_rd": -1e-22}, {"r1": -1e-22}, {"x2_id": math.nan}])
def test_a_negative_or_nan_term_left_after_replacing_is_bad(change):
    found = circuit()
    result = noise.combine(found, points(found), [found.devices[0]], noise_log(**change))
    assert len(result.bad) == 1
    assert math.isnan(result.vn_in_nv)


@pytest.mark.parametrize("log, message", [
    (noise_log(total=1.1e-17), "add to"),
    (noise_log(drop=("onoise_rprobe1",), total=-3e-18 + 1e-20 + 5e-18 + 2e-18 + 4e-27),
     "no onoise_rprobe1"),
    (noise_log(drop=("onoise_spectrum",)), "no onoise_spectrum"),
    (noise_log(drop=("inoise_spectrum",)), "no inoise_spectrum"),
    (noise_log(gain=math.inf), "give no gain"),
    (noise_log().replace("inoise_spectrum = ", "inoise_spectrum = x"), "not a number"),
])
def test_refuses_a_noise_log_it_cannot_trust(log, message):
    found = circuit()
    with pytest.raises(MeasureError, match=message):
        noise.combine(found, points(found), [found.devices[0]], log)


def test_refuses_a_probed_device_without_a_channel_term():
    found = circuit()
    log = noise_log(x1_id=0.0).replace(f"x1.m{NFET}.id", f"x1.m{NFET}.gone")
    with pytest.raises(MeasureError, match="no channel term"):
        noise.combine(found, points(found), [found.devices[0]], log)


def test_root_keeps_the_sign():
    assert noise.root_nv(4e-18) == pytest.approx(2.0)
    assert noise.root_nv(-4e-18) == pytest.approx(-2.0)
    assert math.isnan(noise.root_nv(math.nan))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_usage_and_missing_environment(monkeypatch, capsys):
    assert noise.main([]) == 2
    for key in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert noise.main(["deck.sp", "toy"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the kit's combined models at tt, as the VGA's corner names them
TT = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
      "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
      "continuous/models_fet.spice", "continuous/models_resistors.spice",
      "continuous/models_capacitors.spice", "corners/tt.spice",
      "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def run_toy(folder):
    combined = tech.kit_dir() / "libs.tech" / "combined"
    header = folder / "header.spice"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / path}" for path in TT] + [".temp 27"]
    header.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / "toy.spice"), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "cistern_cells.noise", str(CASES / "toy.sp"),
                           "toy"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)


def test_switch_on_the_kit_reads_4kT_r_on(tmp_path):
    # R1 = 1 kOhm, the switch, R2 = 100 Ohm and Rl = 1 kOhm in series. The
    # switch is its channel r_ch = 1/gds plus the model's drain and source
    # resistance R_sd, R_on = r_ch + R_sd, taken from the gain. The probe
    # across the switch's terminals replaces the channel term by
    # 4kT R_on^2 / r_ch, above 4kT r_ch by (R_on / r_ch)^2, while the kit
    # counts R_sd on its own, with up to 4kT R_sd. Input-referred, the loop
    # then reads 4kT (R1 + R2) + 4kT R_on^2 / r_ch + 4kT Rl (series / Rl)^2
    # and at most 4kT R_sd more.
    done = run_toy(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    r_ch = float(next(line.split()[6] for line in done.stdout.splitlines()
                      if line.startswith("X0 ")))
    series = 1e3 / 10 ** (float(figures["gain_db"]) / 20) - 1e3
    r_on = series - 1e3 - 100
    four_kt = 4 * BOLTZMANN * 300.15
    channel = four_kt * r_on ** 2 / r_ch
    least = four_kt * 1100 + channel + four_kt * 1e3 * (series / 1e3) ** 2
    assert 1500 < r_ch < 2500 and 0 < r_on - r_ch < 0.1 * r_ch
    assert int(figures["zero_bias_count"]) == 1
    assert float(figures["zero_bias_vn_in_nv"]) == pytest.approx(
        math.sqrt(channel) * 1e9, rel=2e-3)
    assert float(figures["zero_bias_vn_in_nv"]) == pytest.approx(
        math.sqrt(four_kt * r_ch) * 1e9, rel=0.1)
    found = (float(figures["vn_in_nv"]) * 1e-9) ** 2
    assert least < found < least + four_kt * (r_on - r_ch)

    # the kit's own channel term at zero bias is negative
    assert float(figures["kit_vn_in_nv"]) < float(figures["vn_in_nv"])
    assert "channel -" in done.stdout


def test_bad_term_prints_unmet_and_no_figure(monkeypatch, capsys, tmp_path):
    found = circuit()
    result = noise.combine(found, points(found), [], noise_log())
    monkeypatch.setattr(noise, "run", lambda *args: (found, result, points(found), []))
    for key in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(tmp_path))
    assert noise.main(["deck.sp", "toy"]) == 0
    out = capsys.readouterr().out
    assert "vn_in_nv unmet: 1 terms" in out
    assert not any(line.startswith("vn_in_nv =") for line in out.splitlines())


# -----------------------------------------------------------------------------
# Datasheet table
# -----------------------------------------------------------------------------

FIGURES = """\
X0         nfet_g5v0d10v5   a   g   mid   0.000e+00   2047   5.825  15.69%  rest  note
other sources: 3, together 13.505 nV/rtHz (84.31%); the largest:
  onoise_rl                                  12.812  75.89%
zero_bias_count = 95
pair_thermal_nv = 10.4487
pair_flicker_nv = 8.08105
load_nv = 10.9729
tail_nv = 0.178988
stage_nv = 1.14231
bias_nv = 0.810401
feedback_nv = 0.00268912
switches_nv = 1.54183
rest_nv = 2.2951
kit_vn_in_nv = 17.4023
zero_bias_vn_in_nv = 1.52949
gain_db = 23.4872
vn_in_nv = 17.4705
"""


def test_table_of_two_corners(tmp_path):
    (tmp_path / "a.log").write_text(FIGURES)
    (tmp_path / "b.log").write_text(FIGURES.replace("17.4705", "19.8739"))
    lines = noise.table([("tt", tmp_path / "a.log"), ("slow_hot", tmp_path / "b.log")])
    assert lines[0] == "| figure | unit | tt | slow_hot |"
    assert lines[2] == "| input noise (vn_in_nv) | nV/rtHz | 17.47 | 19.87 |"
    assert "| transistors at zero bias (zero_bias_count) |  | 95 | 95 |" in lines
    assert lines[-1] == ("| the rest: reference divider, dummies, wires, resistors (rest_nv) | "
                         "nV/rtHz | 2.30 | 2.30 |")


def test_table_reads_unmet(tmp_path):
    text = "zero_bias_count = 95\nvn_in_nv unmet: 1 terms are negative\n"
    (tmp_path / "a.log").write_text(text)
    lines = noise.table([("tt", tmp_path / "a.log")])
    assert lines[2].endswith("| unmet |")


@pytest.mark.parametrize("text, message", [
    (FIGURES.replace("gain_db = 23.4872\n", ""), "no gain_db"),
    (FIGURES.replace("gain_db = 23.4872", "gain_db = 23.4x"), "not a number"),
    ("", "no vn_in_nv"),
])
def test_table_refuses_a_log_without_its_figures(tmp_path, text, message):
    (tmp_path / "a.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        noise.table([("tt", tmp_path / "a.log")])


def test_table_command_fails_on_a_missing_log_or_a_bare_word(tmp_path, capsys):
    assert noise.main(["table", f"tt={tmp_path / 'none.log'}"]) == 1
    assert noise.main(["table", "tt"]) == 1
    assert noise.main(["table"]) == 1


# -----------------------------------------------------------------------------
# Groups of the VGA's transistors
# -----------------------------------------------------------------------------

def mos(drain, gate, source, model=PFET):
    return noise.Transistor("X9", model, drain, gate, source)


@pytest.mark.parametrize("nodes, group", [
    (("xa_x__a_1_2t3", "sum__label0xt18", "xa_t__a_5_6t7"), "pair"),
    (("xa_o1", "vp", "xa_t"), "pair"),
    (("xa_t__a_5_6t1", "ib__a_2_3t4", "vdd"), "tail_nv"),
    (("xa_x", "xa_x__a_1_2t2", "vss"), "load_nv"),
    (("xa_o1__a_3_4t1", "xa_x", "vss"), "load_nv"),
    (("out__label4xt3", "xa_o1__a_3_4t1", "vss"), "stage_nv"),
    (("out", "ib", "vdd"), "stage_nv"),
    (("ib", "ib__a_2_3t4", "vdd"), "bias_nv"),
    (("xb_vbn", "xb_vbn", "vss"), "bias_nv"),
    (("xr_f1_m__w_1_2t1", "xr_f1_m", "sum"), "feedback_nv"),
    (("xr_f2", "xr_rstn", "xr_f3"), "feedback_nv"),
    (("xr_p3", "xr_sw_s3", "in__label6xt9"), "switches_nv"),
    (("xv_pr_m", "xv_pr_m__a_1_2t2", "vp"), "rest_nv"),
    (("vss", "vss", "vss"), "rest_nv"),
])
def test_role_of_each_group(nodes, group):
    assert noise.role(mos(*nodes)) == group


def grouped_circuit():
    cell = f"""\\
.subckt vga sum vp out vdd vss
X1 xa_x sum xa_t vdd {PFET} w=20 l=2
X2 xa_o1 vp xa_t vdd {PFET} w=20 l=2
X3 xa_x xa_x vss vss {NFET} w=12 l=20
.ends
"""
    deck = "* deck\nXdut sum vp out vdd 0 vga\n.control\nop\n.endc\n"
    return noise.Circuit(deck, cell, "vga")


def grouped_result(circuit, pair_rd=1e-20):
    """Input-referred terms: each pair finger 4e-18 channel, 1e-18 flicker
    and pair_rd of its drain resistance; the load 9e-18; a wire 2e-18."""
    rows, split = {}, {}
    for device in circuit.devices:
        name = f"onoise.{circuit.path(device)}"
        if device.name == "X3":
            rows[name], split[name] = (9e-18, ""), (8e-18, 1e-18)
        else:
            rows[name], split[name] = (5e-18 + pair_rd, ""), (4e-18, 1e-18)
    rows["onoise_r.xdut.rw1"], split["onoise_r.xdut.rw1"] = (2e-18, ""), (0.0, 0.0)
    total = sum(term for term, _ in rows.values())
    return noise.Result(math.sqrt(total) * 1e9, 0.0, 0.0, 1.0, rows, [], split)


def test_breakdown_splits_the_pair_and_adds_up():
    found = grouped_circuit()
    groups = noise.breakdown(found, grouped_result(found))
    assert list(groups) == [name for name, _ in noise.GROUPS]
    assert groups["pair_thermal_nv"] == pytest.approx(8e-18)
    assert groups["pair_flicker_nv"] == pytest.approx(2e-18)
    assert groups["load_nv"] == pytest.approx(9e-18)
    assert groups["rest_nv"] == pytest.approx(2e-18 + 2e-20)
    assert groups["tail_nv"] == 0.0


def test_a_vga_must_fill_every_group():
    found = grouped_circuit()
    assert noise.members(found) == {"pair": 2, "load_nv": 1}
    with pytest.raises(MeasureError, match="group tail_nv"):
        noise.check_members(found, "vga")
    noise.check_members(found, "toy")
    cell = f"""\
.subckt vga sum vp out ib vdd vss
X1 xa_x sum xa_t vdd {PFET} w=20 l=2
X2 xa_o1 vp xa_t vdd {PFET} w=20 l=2
X3 xa_x xa_x vss vss {NFET} w=12 l=20
X4 xa_t ib vdd vdd {PFET} w=4 l=2
X5 out xa_o1 vss vss {NFET} w=10 l=1
X6 ib ib vdd vdd {PFET} w=4 l=2
X7 xr_f1 xr_rstn sum vdd {PFET} w=1 l=8
X8 xr_p0 xr_sw_s0 in vss {NFET} w=2 l=1
.ends
"""
    deck = "* deck\nXdut sum vp out ib vdd 0 vga\n.control\nop\n.endc\n"
    noise.check_members(noise.Circuit(deck, cell, "vga"), "vga")


def test_breakdown_refuses_groups_that_miss_the_figure_or_a_device():
    found = grouped_circuit()
    result = grouped_result(found)
    result.vn_in_nv *= 1.001
    with pytest.raises(MeasureError, match="groups add to"):
        noise.breakdown(found, result)
    result = grouped_result(found)
    del result.rows[f"onoise.{found.path(found.devices[2])}"]
    with pytest.raises(MeasureError, match="no term for X3"):
        noise.breakdown(found, result)


# -----------------------------------------------------------------------------
# The record of an earlier design and the table beside it
# -----------------------------------------------------------------------------

def write_logs(folder, scale=1.0):
    logs = []
    for k, corner in enumerate(("tt", "slow_hot")):
        text = FIGURES.replace("17.4705", f"{(17.4705 + k) * scale:.4f}")
        (folder / f"{corner}.log").write_text(text)
        logs.append((corner, folder / f"{corner}.log"))
    return logs


def test_record_reads_back_and_sits_beside_a_later_run(tmp_path):
    before = tmp_path / "before.csv"
    before.write_text(noise.record("signoff/vga.toml", "8989d39", "abc1234",
                                   write_logs(tmp_path)))
    config, run, code, found = noise.read_record(before)
    assert (config, run, code) == ("signoff/vga.toml", "8989d39", "abc1234")
    assert found[("vn_in_nv", "slow_hot")] == pytest.approx(18.4705)
    lines = noise.compare_table(before, write_logs(tmp_path, scale=0.8))
    assert "commit 8989d39" in lines[0] and "commit abc1234" in lines[0]
    assert lines[2] == "| figure (nV/rtHz) | run | tt | slow_hot |"
    assert lines[4] == "| input noise (vn_in_nv) | before | 17.47 | 18.47 |"
    assert lines[5] == "| | after | 13.98 | 14.78 |"


def test_compare_table_reads_an_unmet_corner(tmp_path):
    before = tmp_path / "before.csv"
    before.write_text(noise.record("signoff/vga.toml", "8989d39", "abc1234",
                                   write_logs(tmp_path)))
    (tmp_path / "slow_hot.log").write_text("vn_in_nv unmet: 1 terms are negative\n")
    lines = noise.compare_table(before, [("tt", tmp_path / "tt.log"),
                                         ("slow_hot", tmp_path / "slow_hot.log")])
    assert lines[5] == "| | after | 17.47 | unmet |"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# the noise", "# a noise"), "naming its run"),
    (lambda text: text.replace("figure,corner,value", "figure,value"), "naming its run"),
    (lambda text: text.replace("load_nv,tt,", "load_nv,tt,x"), "cannot read"),
    (lambda text: text.replace("load_nv,tt,", "wire_nv,tt,"), "cannot read"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.startswith("rest_nv,slow_hot")), "no rest_nv at slow_hot"),
])
def test_compare_table_refuses_a_garbled_record(tmp_path, change, message):
    before = tmp_path / "before.csv"
    before.write_text(change(noise.record("signoff/vga.toml", "8989d39", "abc1234",
                                          write_logs(tmp_path))))
    with pytest.raises(MeasureError, match=message):
        noise.compare_table(before, write_logs(tmp_path))


def test_record_refuses_an_unmet_or_short_log(tmp_path, capsys):
    (tmp_path / "a.log").write_text("vn_in_nv unmet: 2 terms are negative\n")
    with pytest.raises(MeasureError, match="unmet"):
        noise.record("signoff/vga.toml", "8989d39", "abc1234", [("tt", tmp_path / "a.log")])
    (tmp_path / "b.log").write_text(FIGURES.replace("load_nv = 10.9729\n", ""))
    with pytest.raises(MeasureError, match="no load_nv"):
        noise.record("signoff/vga.toml", "8989d39", "abc1234", [("tt", tmp_path / "b.log")])
    assert noise.main(["record", "signoff/vga.toml", "8989d39", "abc1234"]) == 2
    assert noise.main(["record", "signoff/vga.toml", "8989d39", "abc1234", "tt"]) == 1


# -----------------------------------------------------------------------------
# The input pair's channel noise from its gm
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("header, message", [
    ("* none\n", "0 times"), (".temp 27\n.temp 125\n", "2 times"), (".temp hot\n", "not a number"),
])
def test_temperature_refuses_a_header_it_cannot_read(header, message):
    with pytest.raises(MeasureError, match=message):
        noise.temperature(header)
    assert noise.temperature(".TEMP -40\n") == pytest.approx(233.15)


def finger_log(gm=1e-5, current=-6e-7, gds=1e-7, term=5e-23):
    path = f"@m.x1.m{PFET}"
    return (f"{path}[gm] = {gm:e}\n{path}[gds] = {gds:e}\n{path}[id] = {current:e}\n"
            f"onoise.m.x1.m{PFET}.id = {term:e}\n")


@pytest.mark.parametrize("gm, fails", [(1.0099e-5, False), (1.0101e-5, True),
                                       (0.9901e-5, False), (0.9899e-5, True)])
def test_finger_gamma_needs_the_bench_operating_point(monkeypatch, tmp_path, gm, fails):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setattr(noise, "simulate", lambda folder, name, text, env: finger_log(gm=gm))
    device = noise.Transistor("X1", PFET, "d", "g", "s", "X1 d g s b " + PFET + " w=20 l=2")
    point = noise.Point(1.3, 1e-7, 6e-7, 1e-5, 1.2, -0.6)
    if fails:
        with pytest.raises(MeasureError, match="not reproduced"):
            noise.finger_gamma(tmp_path, device, point, header)
        return
    gamma, _, kelvin = noise.finger_gamma(tmp_path, device, point, header)
    impedance = 1 / (1 / noise.LOAD_OHM + 1e-7)
    assert gamma == pytest.approx(5e-23 / impedance ** 2 / (4 * BOLTZMANN * 300.15 * gm))
    assert kelvin == pytest.approx(300.15)


@pytest.mark.parametrize("ratio, code", [(1.199, 0), (1.201, 1), (0.801, 0), (0.799, 1)])
def test_pair_command_fails_outside_its_tolerance(monkeypatch, capsys, ratio, code):
    monkeypatch.setattr(noise, "spice_init", lambda folder: None)
    monkeypatch.setattr(noise, "pair_check", lambda folder, environment: {"ratio": ratio})
    assert noise.main(["pair", "folder"]) == code


def test_pair_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert noise.main(["pair", str(tmp_path / "none")]) == 1
    assert noise.main(["pair"]) == 2


def test_pair_on_the_kit_against_the_formula(tmp_path):
    # an ideal tail and resistor loads: each finger's channel noise refers
    # to its own gate as 4kT gamma / gm, so the formula's figure is the
    # bench's pair term times the VGA's 16/15 and nothing else
    combined = tech.kit_dir() / "libs.tech" / "combined"
    header = tmp_path / "header.spice"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    header.write_text("\n".join(lines + [f".include {combined / path}" for path in TT]
                                + [".temp 27"]) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "pair.spice").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-m", "cistern_cells.noise", str(CASES / "pair.sp"),
                           "pairtoy"], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    (tmp_path / "command.log").write_text(done.stdout)
    found = noise.pair_check(tmp_path, cell="pairtoy")
    assert (found["fingers_a"], found["fingers_b"]) == (1, 1)
    assert 0.2 < found["gamma"] < 1.5
    assert found["ratio"] == pytest.approx(16 / 15, rel=0.01)


def test_compare_table_leaves_out_a_corner_that_the_record_does_not_hold(tmp_path):
    before = tmp_path / "before.csv"
    before.write_text(noise.record("signoff/vga.toml", "8989d39", "abc1234",
                                   write_logs(tmp_path)))
    logs = write_logs(tmp_path) + [("kept", tmp_path / "tt.log")]
    lines = noise.compare_table(before, logs)
    assert lines[2] == "| figure (nV/rtHz) | run | tt | slow_hot |"
    with pytest.raises(MeasureError, match="none of the run's corners"):
        noise.compare_table(before, [("kept", tmp_path / "tt.log")])
