# =============================================================================
# crossings.py             Every block's shortest benches at the range crossings
# =============================================================================

import csv
import io
import itertools
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError, number
from .record import values

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES     = (3.0, 3.6)
TEMPERATURES = (-40, 125)
PASSIVES     = ("high", "low")
THIN_PCT     = 5.0

# overload case of design review R2
OVERLOAD        = "overload"
OVERLOAD_DECK   = "benches/vga_overload.sp"
OVERLOAD_BOUND  = 10.0          # mV
OVERLOAD_END_MS = 4.0
OVERLOAD_PERIODS = 45           # 0.1 ms each, from 2.5 ms to the run's end
STARTUP_ROW     = "startup"
DESIGN          = ("cistern_cells", "benches", "signoff", "ranges")

COMMAND = "make crossings"
HEADER = re.compile(r"^# from `make crossings` at commit ([0-9a-f]{7,40}|not-committed), "
                    r"written by `python3 -m cistern_cells\.crossings`$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LEVEL = re.compile(r"^\s*period\s+(\S+)\s+(\S+)\s*$")


@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: int
    passives: str

    @property
    def name(self):
        supply = f"{self.vdd:.1f}".replace(".", "v")
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.process}_{supply}_{temp}_{self.passives}"

    def corner(self):
        return (f'[[corner]]\nname    = "{self.name}"\nprocess = "{self.process}"\n'
                f'vdd     = {self.vdd}\ntemp    = {self.temp}\n'
                f'res     = "{self.passives}"\ncap     = "{self.passives}"\n')


def crossings():
    return [Crossing(*point) for point in
            itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES)]


@dataclass(frozen=True)
class Study:
    name: str
    config: str
    blocks: dict        # bench: block
    by_supply: tuple = ()


# The capacitor deck has no supply, and signoff sim refuses a row whose
# corners differ in vdd on such a deck, so it runs once for each vdd.
STUDIES = (
    Study("primitives", "signoff/primitives.toml",
          {"mirror": "primitives", "pair": "primitives", "switch": "primitives",
           "string": "primitives", "capacitor": "primitives", "pseudo": "primitives"},
          by_supply=("capacitor",)),
    Study("vga", "signoff/vga.toml",
          {"opamp": "vga_opamp and vga_bias", "bias": "vga_opamp and vga_bias",
           "vcm": "vga_vcm", "array": "vga_array", "ac": "vga", "op": "vga", "tran": "vga"}),
)


# -----------------------------------------------------------------------------
# Rows of a configuration
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    binding: bool
    samples: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def key(self):
        return self.figure.split(".", 1)[1]

    def limit(self):
        unit = "" if self.unit in ("", "ratio") else self.unit if self.unit == "%" else f" {self.unit}"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        return f"at least {self.low:g}{unit}" if self.low is not None else f"at most {self.high:g}{unit}"


def rows(config):
    """Every row of a configuration with its bounds; a row of the limits file
    that is not stretch binds."""
    path = Path(config)
    found = []
    for source, locked in ((path.with_name(path.stem + ".limits.toml"), True), (path, False)):
        for spec in tomllib.loads(source.read_text()).get("spec", []):
            if "." not in spec.get("figure", ""):
                raise MeasureError(f"{source}: row {spec.get('name')} names no bench's figure")
            stretch = bool(spec.get("stretch", False))
            found.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                             spec.get("unit", ""), stretch, locked and not stretch,
                             bool(spec.get("samples"))))
    return found


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------

def margin_pct(row, value):
    """The gap to the nearer bound in % of that bound, negative on a miss."""
    gaps = []
    for bound, sense in ((row.low, 1.0), (row.high, -1.0)):
        if bound is None:
            continue
        if bound == 0:
            raise MeasureError(f"row {row.name} has a bound of 0, against which no margin is a fraction")
        gaps.append(100.0 * sense * (value - bound) / abs(bound))
    if not gaps:
        raise MeasureError(f"row {row.name} has no bound")
    return min(gaps)


def status(row, margin):
    if margin < 0:
        return "miss"
    return "thin" if row.binding and margin < THIN_PCT else "met"


def worst(row, values):
    """The value of least margin among several."""
    if not values:
        raise MeasureError(f"row {row.name} has no value to judge")
    return min(values, key=lambda value: margin_pct(row, value))


def judge(study_rows, found, names):
    """{row: {crossing: worst value}}, every row at every crossing."""
    judged = {}
    for row in study_rows:
        places = found.get(row.name)
        if not places:
            raise MeasureError(f"row {row.name} was not run at any crossing")
        for name in names:
            at = [value for where, value in places if where == name]
            if not at:
                raise MeasureError(f"row {row.name} did not run at {name}")
            judged.setdefault(row.name, {})[name] = worst(row, at)
    return judged


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def log_figures(path, key):
    """Every value of 'key = value' in a run's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log at {path}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] == key:
            found.append(number(match[2], f"{path}: {key}"))
    if not found:
        raise MeasureError(f"{path} prints no {key}")
    return found


def levels(path):
    """[(start of period in ms, mean of out - vp in mV)] of the overload deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log at {path}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if line.split()[:1] == ["period"]:
            match = LEVEL.match(line)
            if not match:
                raise MeasureError(f"{path}: unread line {line.strip()!r}")
            found.append((1e3 * number(match[1], path), 1e3 * number(match[2], path)))
    if len(found) != OVERLOAD_PERIODS:
        raise MeasureError(f"{path} prints {len(found)} periods, not {OVERLOAD_PERIODS}: "
                           "the run did not reach its end")
    return found


def recovery_ms(found, end_ms=OVERLOAD_END_MS, bound_mv=OVERLOAD_BOUND):
    """(time after end_ms from which every period's level stays within
    bound_mv of the last level before the overload, shift of the first
    period after it in mV); the time is nan where the run ends outside."""
    before = [level for start, level in found if start < end_ms - 1.0]
    after = [(start, level) for start, level in found if start >= end_ms]
    if not before or not after:
        raise MeasureError(f"the levels hold no period before {end_ms - 1.0} ms or after {end_ms} ms")
    reference = before[-1]
    settled = math.nan
    for start, level in reversed(after):
        if abs(level - reference) > bound_mv:
            break
        settled = start - end_ms
    return settled, after[0][1] - reference


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def config_text(study, names, points, overload=False):
    text = [f'include = "{study.config}"', f'name    = "crossings_{study.name}"', ""]
    text += [point.corner() for point in points if point.name in names]
    if overload:
        text += [f'[[bench]]\nname = "{OVERLOAD}"\ndeck = "{OVERLOAD_DECK}"\n']
    return "\n".join(text)


def simulate(study, benches, names, points, out, cores, overload=False, part=""):
    """signoff sim of benches at the named corners; the runs' spec folder."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    config = out / f"{study.name}{'_' + OVERLOAD if overload else ''}{part}.toml"
    config.write_text(config_text(study, names, points, overload))
    folder = out / config.stem
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(names),
               "--samples", "0", "-j", str(cores), "--out", str(folder)]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out / f"{config.stem}.log").write_text(done.stdout)
    if done.returncode not in (0, 1):
        raise MeasureError(f"signoff sim of {config} exited with {done.returncode}:\n{done.stdout[-2000:]}")
    broken = [line for line in done.stdout.splitlines() if "runs failed" in line or " failed: " in line]
    if broken:
        raise MeasureError(f"signoff sim of {config}: {broken[0]}")
    return folder / "spec"


def study_values(study, specs, names):
    """{row: {crossing: worst value}} of one study's runs, from the spec
    folders of its bench -> crossings runs. Rows with samples are read from
    the nominal runs' logs, since --samples 0 leaves them out of values.csv."""
    study_rows = [row for row in rows(study.config) if row.bench in study.blocks]
    found = {}
    for spec, (benches, crossings_run) in specs.items():
        path = Path(spec) / "values.csv"
        if not path.is_file():
            raise MeasureError(f"no {path}")
        with open(path, newline="") as handle:
            for row, places in values(handle, path).items():
                found.setdefault(row, []).extend(places)
        for row in study_rows:
            if row.samples and row.bench in benches:
                found.setdefault(row.name, []).extend(
                    (name, value) for name in crossings_run
                    for value in log_figures(Path(spec) / row.bench / name / "run.log", row.key))
    return judge(study_rows, found, names)


def overload_values(spec, names):
    found = {}
    for name in names:
        settled, shift = recovery_ms(levels(Path(spec) / OVERLOAD / name / "run.log"))
        found[name] = (settled, shift)
    return found


def worst_crossing(row, judged):
    """The crossing of least margin, the first of equals."""
    return min(judged, key=lambda name: margin_pct(row, judged[name]))


# -----------------------------------------------------------------------------
# Record and table
# -----------------------------------------------------------------------------

def record_text(judged, overload, commit):
    out = io.StringIO()
    out.write(f"# from `{COMMAND}` at commit {commit}, written by `python3 -m cistern_cells.crossings`\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["row", "where", "value"])
    for row, places in judged.items():
        writer.writerows([row, where, repr(value)] for where, value in places.items())
    for where, (settled, shift) in overload.items():
        writer.writerow(["overload_recover_ms", where, repr(settled)])
        writer.writerow(["overload_shift_mv", where, repr(shift)])
    return out.getvalue()


def read_record(path):
    """(commit, {row: {where: value}}) of a record."""
    lines = Path(path).read_text().splitlines()
    head = HEADER.match(lines[0]) if lines else None
    if not head:
        raise MeasureError(f"{path} does not begin by naming its run")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != ["row", "where", "value"]:
        raise MeasureError(f"{path} has no row, where and value columns")
    found = {}
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
        found.setdefault(line["row"], {})[line["where"]] = value
    return head[1], found


def cell(row, value):
    return f"{value:.4g} ({margin_pct(row, value):+.1f}%)"


def table_text(commit, found, points):
    names = [point.name for point in points]
    lines = ["# Crossings study", "",
             f"Generated by `{COMMAND}` (`python3 -m cistern_cells.crossings`) at commit {commit}, "
             "from `signoff sim` of each block's shortest benches on the extracted netlists, "
             f"with no mismatch, at the {len(names)} crossings of process "
             f"({', '.join(PROCESSES)}), vdd ({', '.join(f'{v:g}' for v in SUPPLIES)} V), "
             f"temperature ({', '.join(f'{t:g}' for t in TEMPERATURES)} C) and passives "
             f"({', '.join(PASSIVES)}). Each figure is the worst of its run, and its margin is "
             "the gap to the nearer bound in % of that bound. A binding row with less than "
             f"{THIN_PCT:g}% is thin.", ""]

    lines += ["## 1. Worst crossing of each row", "",
              "The table below gives each row's worst crossing.", "",
              "| block | row | kind | limit | worst crossing | figure | margin | status |",
              "|---|---|---|---|---|---|---|---|"]
    tables = {}
    for study in STUDIES:
        for row in rows(study.config):
            if row.bench not in study.blocks:
                continue
            if row.name not in found:
                raise MeasureError(f"the record holds no row {row.name}")
            judged = {name: found[row.name][name] for name in names if name in found[row.name]}
            missing = [name for name in names if name not in judged]
            if missing:
                raise MeasureError(f"the record holds no {row.name} at {missing[0]}")
            where = worst_crossing(row, judged)
            margin = margin_pct(row, judged[where])
            kind = "stretch" if row.stretch else "binding" if row.binding else "own"
            lines.append(f"| {study.blocks[row.bench]} | {row.name} | {kind} | {row.limit()} | {where} "
                         f"| {judged[where]:.4g} | {margin:+.1f}% | {status(row, margin)} |")
            tables.setdefault(study.blocks[row.bench], []).append((row, judged))

    section = 2
    for block, entries in tables.items():
        lines += ["", f"## {section}. {block}", "",
                  f"The table below gives each row of {block} at every crossing, with its margin.", "",
                  "| crossing | " + " | ".join(row.name for row, _ in entries) + " |",
                  "|---" * (len(entries) + 1) + "|"]
        lines += ["| " + " | ".join([name] + [cell(row, judged[name]) for row, judged in entries]) + " |"
                  for name in names]
        section += 1

    recover, shift = found.get("overload_recover_ms"), found.get("overload_shift_mv")
    if not recover or not shift or recover.keys() != shift.keys():
        raise MeasureError("the record holds no overload case")
    lines += ["", f"## {section}. Overload", "",
              "The overload case of design review R2 runs at code 15 with 10 mV at 10 kHz, then 150 mV "
              f"from 3 ms to {OVERLOAD_END_MS:g} ms, then 10 mV again (benches/vga_overload.sp). The "
              "table below gives the shift of the first period's mean of out - vp after the overload "
              f"against the period before it, and the time after {OVERLOAD_END_MS:g} ms from which every "
              f"period stays within {OVERLOAD_BOUND:g} mV of that level.", "",
              "| crossing | shift (mV) | recovery (ms) |", "|---|---|---|"]
    for where in recover:
        settled = "not within the run" if math.isnan(recover[where]) else f"{recover[where]:.2f}"
        lines.append(f"| {where} | {shift[where]:+.2f} | {settled} |")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def tree_commit():
    """The commit of the tree that runs, which must hold no change to the design."""
    changed = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN], capture_output=True, text=True)
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if changed.returncode or head.returncode:
        raise MeasureError(f"git can't name the tree: {(changed.stderr or head.stderr).strip()}")
    if changed.stdout.strip():
        raise MeasureError("the design has uncommitted changes, so no commit names this run")
    return head.stdout.strip()


def study(build, cores):
    points = crossings()
    names = [point.name for point in points]
    out = Path(build) / "crossings"
    judged = {}
    for each in STUDIES:
        together = [bench for bench in each.blocks if bench not in each.by_supply]
        specs = {simulate(each, together, names, points, out, cores): (together, names)}
        for vdd in SUPPLIES if each.by_supply else ():
            chosen = [point.name for point in points if point.vdd == vdd]
            spec = simulate(each, list(each.by_supply), chosen, points, out, cores,
                            part=f"_{vdd:.1f}".replace(".", "v"))
            specs[spec] = (each.by_supply, chosen)
        judged |= study_values(each, specs, names)

    vga = next(each for each in STUDIES if each.name == "vga")
    startup = next(row for row in rows(vga.config) if row.name == STARTUP_ROW)
    hardest = worst_crossing(startup, judged[STARTUP_ROW])
    chosen = ["tt", hardest]
    spec = simulate(vga, [OVERLOAD], chosen, points, out, cores, overload=True)
    return judged, overload_values(spec, chosen)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4) or argv[0] not in ("run", "table"):
        print("usage: python3 -m cistern_cells.crossings run BUILD RECORD [CORES]\n"
              "       python3 -m cistern_cells.crossings table RECORD DOC", file=sys.stderr)
        return 2
    try:
        if argv[0] == "run":
            build, record = argv[1:3]
            cores = int(argv[3]) if len(argv) == 4 else 2
            commit = tree_commit()
            judged, overload = study(build, cores)
            Path(record).parent.mkdir(parents=True, exist_ok=True)
            Path(record).write_text(record_text(judged, overload, commit))
            print(f"{record}: {sum(map(len, judged.values()))} figures")
        else:
            record, doc = argv[1:3]
            commit, found = read_record(record)
            Path(doc).write_text(table_text(commit, found, crossings()))
            print(f"{doc}: written from {record}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
