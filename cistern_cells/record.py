# =============================================================================
# record.py                A sign-off run's figures kept for later comparison
# =============================================================================

import csv
import io
import json
import re
import sys
from pathlib import Path

from .measure import MeasureError

HEADER = re.compile(r"^# from `signoff run (\S+)` at commit ([0-9a-f]{7,40}), "
                    r"written by `python3 -m cistern_cells\.record`$")
FIELDS = ["row", "where", "value", "unit"]


def check_value(path, line):
    try:
        return float(line["value"])
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: {line['row']} at {line['where']} reads "
                           f"{line['value']!r}") from None


def write(build, config_path, commit):
    """The text of a record under a line naming the run: the least and the
    greatest value of each row at each corner or sample of the run's
    values.csv, which hold its worst against either bound, and every cell's
    area from its report."""
    config = Path(config_path).stem
    folder = Path(build) / "signoff" / config
    ends = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(FIELDS) <= set(reader.fieldnames):
            raise MeasureError(f"{folder}/spec/values.csv has no {', '.join(FIELDS)} columns")
        for line in reader:
            value = check_value(folder / "spec" / "values.csv", line)
            key = (line["row"], line["where"])
            low, high = ends.get(key, ((value, line), (value, line)))
            ends[key] = (min(low, (value, line), key=lambda end: end[0]),
                         max(high, (value, line), key=lambda end: end[0]))
    rows = []
    for low, high in ends.values():
        rows += [[end[1][field] for field in FIELDS] for end in ((low, high) if low[0] < high[0]
                                                                 else (low,))]
    try:
        figures = json.loads((folder / "report.json").read_text())["figures"]
    except (json.JSONDecodeError, KeyError) as error:
        raise MeasureError(f"{folder}/report.json: {error}") from None
    areas = sorted(key for key in figures if key.endswith(".area_um2"))
    if not areas:
        raise MeasureError(f"{folder}/report.json gives no cell's area")
    rows += [[key, "layout", f"{figures[key]:.1f}", "um^2"] for key in areas]

    out = io.StringIO()
    out.write(f"# from `signoff run {config_path}` at commit {commit}, "
              "written by `python3 -m cistern_cells.record`\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(FIELDS)
    writer.writerows(rows)
    return out.getvalue()


def read(path):
    """(configuration, commit, {row: [(where, value)]}) of a record."""
    lines = Path(path).read_text().splitlines()
    head = HEADER.match(lines[0]) if lines else None
    if not head:
        raise MeasureError(f"{path} does not begin by naming its run")
    found = {}
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != FIELDS:
        raise MeasureError(f"{path} has columns {reader.fieldnames}, not {FIELDS}")
    for line in reader:
        found.setdefault(line["row"], []).append((line["where"], check_value(path, line)))
    return head[1], head[2], found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m cistern_cells.record BUILD CONFIG OUT", file=sys.stderr)
        return 2
    build, config_path, out = argv
    from .datasheet import run_commit
    try:
        text = write(build, config_path, run_commit(build))
    except (MeasureError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"{out}: {text.count(chr(10)) - 2} values")
    return 0


if __name__ == "__main__":
    sys.exit(main())
