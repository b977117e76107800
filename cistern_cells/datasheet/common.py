# =============================================================================
# common.py                Table forms, log scanners and document filling
# =============================================================================

import json
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import noise
from ..measure import MeasureError
from ..record import read as read_record, read_values

CODES = range(1, 16)
TRACKED = ("cistern_cells", "benches", "signoff", "ranges")
START = re.compile(r"^<!-- datasheet (\w+) -->$")
END = "<!-- end datasheet -->"
COMMIT = re.compile(r"at commit ([0-9a-f]{7,40})")
VALUE = re.compile(r"^(\w+) = (\S+)\s*$")
SIMS = "{build}/primitive_sims/{run}/spec/{bench}/{corner}"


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
    """The noise bench's table, written by cistern_cells.noise; with a
    record of an earlier design, its figures beside this run's."""
    bench: str = "noise"
    before: str = ""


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


# -----------------------------------------------------------------------------
# Sources: limits, values.csv and the benches' logs
# -----------------------------------------------------------------------------

def corner_names(config):
    """The corners of a configuration's limits file and then the
    configuration's own, in their order."""
    path = Path(config)
    sources = [source for source in (path.with_name(path.stem + ".limits.toml"), path)
               if source.is_file()]
    names = [corner["name"] for source in sources
             for corner in tomllib.loads(source.read_text()).get("corner", [])]
    if not names:
        raise MeasureError(f"{' and '.join(map(str, sources)) or config} name no corner")
    return names


def specs(config):
    """Every [[spec]] of a configuration and its limits file."""
    path = Path(config)
    return [spec for source in (path.with_name(path.stem + ".limits.toml"), path)
            for spec in tomllib.loads(source.read_text()).get("spec", [])]


def limits(config):
    """{row: (min, max, unit)} from a configuration and its limits file."""
    return {spec["name"]: (spec.get("min"), spec.get("max"), spec.get("unit", ""))
            for spec in specs(config)}


def row_corners(config, corners):
    """{row: the corners it runs at}, all of them where it names none."""
    return {spec["name"]: [corner for corner in corners if corner in spec.get("corners", corners)]
            for spec in specs(config)}


def bench_corners(config, bench, corners):
    """The corners a bench runs at: those of any of its rows, all where no
    row reads it."""
    chosen = [spec.get("corners", corners) for spec in specs(config)
              if spec.get("figure", "").split(".")[0] == bench]
    if not chosen:
        return list(corners)
    return [corner for corner in corners if any(corner in names for names in chosen)]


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


def prints(path, figure):
    """Every value of 'figure = value' in a log, in order."""
    return [value for _, value in scan(path, figure)]


def report(build, config):
    path = Path(build) / "signoff" / config / "report.json"
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def figures(build, config):
    return report(build, config).get("figures", {})


def cell_figure(found, cell, key, form):
    value = found.get(f"{cell}.{key}")
    if not isinstance(value, (int, float)):
        raise MeasureError(f"the run's report gives no {cell}.{key}")
    return form.format(value)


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


def row_cells(line, values, bounds, corners, runs=None):
    """A row's cell at each corner and its margin, from {row: [(where, value)]};
    a corner outside runs, where the row does not run, is left empty."""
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
        chosen, cells = [], []
        for corner in corners:
            found = [value for where, value in values[line.name] if where == corner]
            if runs is not None and corner not in runs:
                if found:
                    raise MeasureError(f"values.csv holds {line.name} at {corner}, where it does not run")
                cells.append("")
                continue
            if not found:
                raise MeasureError(f"values.csv holds no {line.name} at {corner}")
            chosen.append(found)
            cells.append(worst(found, low, high, line.form))
    everything = [value for found in chosen for value in found]
    return cells, f"{margin(everything, low, high):.3g}"


def row_line(line, values, bounds, corners, runs=None):
    cells, gap = row_cells(line, values, bounds, corners, runs)
    low, high, unit = bounds[line.name]
    return f"| {line.label} | {limit_text(low, high, unit)} | " + " | ".join(cells) \
        + f" | {gap} |"


def printed_line(line, build, config, corners, runs=None):
    cells = []
    for corner in corners:
        if runs is not None and corner not in runs:
            cells.append("")
            continue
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
    """The recorded run beside this one, at the corners the record holds."""
    _, _, before = recorded(record)
    after = read_values(f"{build}/signoff/{Path(config_path).stem}/spec/values.csv")
    bounds = limits(config_path)
    held = {where for places in before.values() for where, _ in places}
    corners = [corner for corner in corners if corner in held]
    if not corners:
        raise MeasureError(f"{record.path} holds none of the configuration's corners")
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


# Every datasheet's tables by name. The package's __init__ fills it from the
# datasheet modules, which import this one.
TABLES = {}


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
        if content.before:
            return [source] + noise.compare_table(content.before, logs)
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
    runs = row_corners(config_path, corners)
    lines = [source, "", "| figure | limit | " + " | ".join(corners) + " | margin |",
             "|---" * (len(corners) + 3) + "|"]
    for line in content:
        if isinstance(line, Printed):
            lines.append(printed_line(line, build, config, corners,
                                      bench_corners(config_path, line.bench, corners)))
        else:
            lines.append(row_line(line, values, bounds, corners, runs.get(line.name)))
    return lines


# -----------------------------------------------------------------------------
# Documents
# -----------------------------------------------------------------------------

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
