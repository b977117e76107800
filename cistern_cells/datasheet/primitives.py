# =============================================================================
# primitives.py            Primitives datasheet: cells, samples and ranges
# =============================================================================

import math
from pathlib import Path

from .. import cells
from ..measure import MeasureError
from ..primitives.array import MosArray
from ..primitives.mos import rail
from .common import (SIMS, Row, Samples, cell_figure, figures, labelled, layout_checks,
                     over_samples, report, sample_logs, single)

SIGNED = "{build}/signoff/{config}/spec/{bench}/{corner}"

# sky130_fd_pr__res_high_po_0p35 at w = 0.35 um: both end contacts together,
# and the body per um of length
RES_CONTACTS = 589.99
RES_SHEET = 1112.41


# -----------------------------------------------------------------------------
# Primitives: cells, per-cell figures and their mismatch samples
# -----------------------------------------------------------------------------

def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def sigma_pct(values):
    mean = sum(values) / len(values)
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return 100 * spread / mean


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


# -----------------------------------------------------------------------------
# Tables of doc/primitives.md
# -----------------------------------------------------------------------------

PRIMITIVES = [
    Row("mirror_ratio", "mirror_ratio, worst output of every mirror (%)", "{:.3f}"),
    Row("switch_rc", "switch_rc, worst side of every bank (%)", "{:.2f}"),
    Row("string_inl", "string_inl, worst string (%)", "{:.4f}"),
    Samples("cap_ratio", "cap_ratio, 30 samples at tt, worst group (%)", "{:.4f}"),
]

TABLES = {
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
    "prim_schematic": ("signoff/primitives.toml", schematic_checks,
                       "signoff sim signoff/primitives.toml BENCH --corner tt --schematic"),
}
