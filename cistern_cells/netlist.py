# =============================================================================
# netlist.py               SPICE netlist of a schematic by xschem
# =============================================================================

import os
import pwd
import shutil
import subprocess
from pathlib import Path

from . import tech

# xschem writes the top cell as a "**.subckt" comment unless top_is_subckt is
# set, and parallel runs can exit without a netlist unless undo_type is memory.
SETTINGS = "set top_is_subckt 1; set undo_type memory"

TIMEOUT = 120              # seconds a run


class NetlistError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Checking a netlist
# -----------------------------------------------------------------------------

def subckt_ports(text, cell):
    """Port names on the .subckt line of one cell."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        words = words[2:]
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            words += following[1:].split()
        return [word for word in words if "=" not in word and word.lower() != "params:"]
    commented = any(line.split()[:2] == ["**.subckt", cell] for line in lines if line.strip())
    if commented:
        raise NetlistError(f"{cell} is only a '**.subckt' comment in the netlist: "
                           "xschem ran without top_is_subckt")
    raise NetlistError(f"the netlist has no '.subckt {cell}' line")


def check_netlist(path, cell, ports=None):
    """The cell's subcircuit ports, held against the expected order if given."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    found = subckt_ports(path.read_text(errors="replace"), cell)
    if ports is not None:
        expected = [getattr(port, "name", port) for port in ports]
        if found != expected:
            raise NetlistError(f"{path.name}: .subckt {cell} has ports {' '.join(found)}, "
                               f"expected {' '.join(expected)}")
    return found


# -----------------------------------------------------------------------------
# Running xschem
# -----------------------------------------------------------------------------

def library_entry(folder):
    """A folder as a braced Tcl word to append to XSCHEM_LIBRARY_PATH."""
    text = str(folder)
    if any(char in text for char in "{}\\:"):
        raise NetlistError(f"folder {text!r} cannot go on the xschem library path")
    return "{:" + text + "}"


def command(sch_path, out_dir, rcfile, settings=SETTINGS, binary="xschem"):
    """The xschem command line that netlists one schematic."""
    sch_path = Path(sch_path).resolve()
    library = library_entry(sch_path.parent)
    return [binary, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
            "--tcl", f"{settings}; append XSCHEM_LIBRARY_PATH {library}",
            "-o", str(Path(out_dir).resolve()), "-N", f"{sch_path.stem}.spice",
            str(sch_path)]


def home():
    if os.environ.get("HOME"):
        return Path(os.environ["HOME"])
    return Path(pwd.getpwuid(os.getuid()).pw_dir)


def netlist(sch_path, out_dir, ports=None, binary="xschem"):
    """Netlist CELL.sch to out_dir/CELL.spice and check its .subckt line."""
    sch_path = Path(sch_path).resolve()
    out_dir = Path(out_dir).resolve()
    cell = sch_path.stem

    rcfile = tech.xschemrc()
    program = shutil.which(binary)
    if program is None:
        raise NetlistError(f"xschem ({binary}) is not on PATH, so {cell} cannot be netlisted")
    if not sch_path.is_file():
        raise NetlistError(f"no schematic at {sch_path}")
    arguments = command(sch_path, out_dir, rcfile, binary=program)

    # Without $HOME/.xschem some parallel runs exit before writing a netlist.
    (home() / ".xschem").mkdir(parents=True, exist_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    rejected = target.with_name(target.name + ".rejected")
    target.unlink(missing_ok=True)
    rejected.unlink(missing_ok=True)

    environment = dict(os.environ, HOME=str(home()))
    try:
        run = subprocess.run(arguments, cwd=out_dir, env=environment, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem took over {TIMEOUT} s on {sch_path.name}") from None
    output = (run.stdout + run.stderr).strip()
    tail = "\n".join(output.splitlines()[-20:])

    if run.returncode != 0:
        raise NetlistError(f"xschem exited with {run.returncode} on {sch_path.name}\n{tail}")
    if not target.is_file():
        raise NetlistError(f"xschem wrote no netlist for {sch_path.name}\n{tail}")

    # A refused netlist is moved aside, so make never takes it as up to date.
    try:
        check_netlist(target, cell, ports)
    except NetlistError:
        target.rename(rejected)
        raise
    return target
