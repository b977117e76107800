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
FIELDS = ["row", "where", "value"]


def values(lines, source):
    """{row: [(where, value)]} from the lines of a values.csv or a record."""
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(FIELDS) <= set(reader.fieldnames):
        raise MeasureError(f"{source} has no row, where and value columns")
    found = {}
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{source}: {line['row']} at {line['where']} reads "
                               f"{line['value']!r}") from None
        found.setdefault(line["row"], []).append((line["where"], value))
    return found


def read_values(path):
    """{row: [(where, value)]} from a sign-off run's values.csv."""
    with open(path, newline="") as handle:
        return values(handle, path)


def write(build, config_path, commit):
    """The text of a record under a line naming the run: the least and the
    greatest value of each row at each corner or sample of the run's
    values.csv, which hold its worst against either bound, and every cell's
    area from its report."""
    folder = Path(build) / "signoff" / Path(config_path).stem
    rows = []
    for row, places in read_values(folder / "spec" / "values.csv").items():
        found = {}
        for where, value in places:
            found.setdefault(where, []).append(value)
        for where, kept in found.items():
            rows += [[row, where, repr(value)] for value in sorted({min(kept), max(kept)})]
    try:
        figures = json.loads((folder / "report.json").read_text())["figures"]
    except (json.JSONDecodeError, KeyError) as error:
        raise MeasureError(f"{folder}/report.json: {error}") from None
    areas = sorted(key for key in figures if key.endswith(".area_um2"))
    if not areas:
        raise MeasureError(f"{folder}/report.json gives no cell's area")
    rows += [[key, "layout", f"{figures[key]:.1f}"] for key in areas]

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
    return head[1], head[2], values(lines[1:], path)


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m cistern_cells.record BUILD CONFIG OUT", file=sys.stderr)
        return 2
    build, config_path, out = argv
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
