# =============================================================================
# attempts.py              Feedback-well repairs tried on the VGA's schematic
# =============================================================================

"""usage: python3 doc/studies/well_leak/attempts.py BUILD HEADERS [CORES]

BUILD holds the views of `make build`. HEADERS holds each corner's
header.spice in a folder of the corner's name, as the op bench's runs leave
them (BUILD/signoff/vga/spec/op after `make all`).
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cistern_cells.cells import lookup
from cistern_cells.wells import DIODE, GROUND, wells

HERE = Path(__file__).parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
SWING_CORNERS = ("tt", "slow_hot", "fast_hot")
STAGES = 4

# name, edit, its settings, whether the junctions are added
ATTEMPTS = [
    ("committed", "base", {}, True),
    ("committed, no junctions", "base", {}, False),
    ("1: wells on a 2 MOhm ladder", "ladder", {"segment": "250k"}, True),
    ("1: wells on an 8 MOhm ladder", "ladder", {"segment": "1Meg"}, True),
    ("2: wells on out", "out", {}, True),
    ("3: string 2/0.5", "string", {"w": "2", "l": "0.5"}, True),
    ("3: string 20/0.5", "string", {"w": "20", "l": "0.5"}, True),
    ("3: string 100/0.5", "string", {"w": "100", "l": "0.5"}, True),
    ("3: string 2/0.5, no junctions", "string", {"w": "2", "l": "0.5"}, False),
    ("3: string 20/0.5, no junctions", "string", {"w": "20", "l": "0.5"}, False),
    ("3: string 100/0.5, no junctions", "string", {"w": "100", "l": "0.5"}, False),
]
SWUNG = ("committed, no junctions", "1: wells on a 2 MOhm ladder",
         "1: wells on an 8 MOhm ladder", "2: wells on out")

STAGE = re.compile(r"Xf(\d)_M([ABRD]) (\S+) (\S+) (\S+) (\S+) (.*)")


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def well_of(stage, mode):
    return f"w{stage}" if mode == "ladder" else "out"


def edit(text, mode, settings, sizes, junctions):
    """The schematic netlist with one attempt's change and, if junctions,
    a diode from vss to every well off the rails."""
    lines, cell = [], None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]

        # the divider's tap as a port of the reference and the array
        if mode == "ladder":
            if line.startswith(".subckt vga_array") or line.startswith(".subckt vga_vcm"):
                line += " tap"
            elif cell == "vga" and line.startswith("xr "):
                line = line.replace(" vga_array", " tap vga_array")
            elif cell == "vga" and line.startswith("xv "):
                line = line.replace(" vga_vcm", " tap vga_vcm")

        # the stages' bodies, and the dummies whole, on the new well
        match = STAGE.match(line) if cell == "vga_array" else None
        if match and mode in ("ladder", "out"):
            stage, device = match.group(1), match.group(2)
            nodes = list(match.group(3, 4, 5, 6))
            well = well_of(stage, mode)
            nodes = [well] * 4 if device == "D" else nodes[:3] + [well]
            line = f"Xf{stage}_M{device} {' '.join(nodes)} {match.group(7)}"
        if match and mode == "string":
            line = line.replace("L=8 W=0.42", f"L={settings['l']} W={settings['w']}")

        if line.startswith(".ends") and cell == "vga_array":
            if mode == "ladder":
                nodes = ["tap"] + [f"{kind}{k}" for k in range(1, STAGES + 1)
                                   for kind in ("w", "l")][:-1] + ["out"]
                lines += [f"RL{k} {nodes[k]} {nodes[k + 1]} {settings['segment']}"
                          for k in range(len(nodes) - 1)]
            if junctions:
                wells_here = [well_of(k, mode) if mode in ("ladder", "out") else f"f{k}_m"
                              for k in range(1, STAGES + 1)]
                for k, well in enumerate(wells_here, start=1):
                    area, perimeter = sizes[f"f{k}_m"]
                    lines.append(f"Xwell{k} {GROUND} {well} {DIODE} "
                                 f"area={area:.2f} perim={perimeter:.2f}")
        if line.startswith(".ends") and cell == "vga_vcm" and junctions:
            area, perimeter = sizes["tap"]
            lines.append(f"Xwell0 {GROUND} tap {DIODE} area={area:.2f} perim={perimeter:.2f}")
        lines.append(line)
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def simulate(folder, deck, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    text = (HERE / deck).read_text().replace("HEADER", str(header))
    text = text.replace("NETLIST", str(netlist))
    (folder / deck).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                          text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{deck}.log").write_text(log)
    return figures(log)


def commit():
    """The short commit of the tree, marked where the tree has changes."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True,
                          text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                             text=True).stdout.strip()
    return f"{head} with changes" if changed else head


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    build = Path(argv[0]).resolve()
    headers = Path(argv[1]).resolve()
    cores = int(argv[2]) if len(argv) == 3 else os.cpu_count()
    source = (build / "netlist" / "vga.spice").read_text()
    sizes = {well.body: (well.area, well.perimeter)
             for well in wells(lookup("vga"), build / "gds")}
    out = build / "well_leak_attempts"
    out.mkdir(parents=True, exist_ok=True)

    # one feedback well's junction alone
    area, perimeter = sizes["f1_m"]
    junction = out / "junction.spice"
    junction.write_text(f"Xwell 0 w {DIODE} area={area:.2f} perim={perimeter:.2f}\n")
    jobs = [("one feedback well's junction, 1.5 V", corner, out / f"junction_{corner}",
             "junction.sp", headers / corner / "header.spice", junction) for corner in CORNERS]
    for number, (name, mode, settings, junctions) in enumerate(ATTEMPTS):
        netlist = out / f"attempt{number}.spice"
        netlist.write_text(edit(source, mode, settings, sizes, junctions))
        for corner in CORNERS:
            header = headers / corner / "header.spice"
            if not header.is_file():
                raise SystemExit(f"attempts: no header at {header}")
            jobs.append((name, corner, out / f"{number}_{corner}_dc", "dc_ac.sp", header,
                         netlist))
            if name in SWUNG and corner in SWING_CORNERS:
                jobs.append((name, corner, out / f"{number}_{corner}_swing", "swing.sp",
                             header, netlist))

    with ThreadPoolExecutor(cores) as pool:
        results = list(pool.map(lambda job: (job[0], job[1], simulate(*job[2:])), jobs))
    names = ("out_shift_mv", "gain_err_db", "fl_hz", "fh_hz", "shift_2ms_mv", "shift_8ms_mv",
             "leak_pa")
    print(f"# generated by python3 doc/studies/well_leak/attempts.py {' '.join(argv)} "
          f"at commit {commit()}")
    print("attempt | corner | " + " | ".join(names))
    merged = {}
    for name, corner, found in results:
        merged.setdefault((name, corner), {}).update(found)
    for (name, corner), found in merged.items():
        row = [f"{found[key]:.4g}" if key in found else "-" for key in names]
        print(f"{name} | {corner} | " + " | ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
