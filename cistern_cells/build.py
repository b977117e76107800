# =============================================================================
# build.py                 Turns one named cell into its built views
# =============================================================================

import os
import shutil
import time
from pathlib import Path

from . import magic, netlist, tech, xschem


class BuildError(RuntimeError):
    pass


def preflight(kit=tech.KIT):
    """Everything a build needs, checked before any file is written."""
    tech.magicrc(kit)
    tech.xschemrc(kit)
    for tool in ("magic", "xschem"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not on PATH")


def build(cell, out="build", kit=tech.KIT):
    preflight(kit)
    out = Path(out)
    start = time.monotonic()
    script = cell.layout()

    # layout
    tcl = out / "tcl" / f"{cell.name}.tcl"
    tcl.parent.mkdir(parents=True, exist_ok=True)
    mag_dir = out / "mag" / cell.name
    gds = out / "gds" / f"{cell.name}.gds"
    # Magic's load would read an earlier build's cell and draw over it
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    mag_dir.mkdir(parents=True, exist_ok=True)
    gds_from_mag = os.path.relpath(gds.resolve(), mag_dir.resolve())
    tcl.write_text(script.script(gds_from_mag))
    magic.draw(tcl, mag_dir, gds, kit)

    # schematic and netlist
    views = xschem.write_views(cell, out / "xschem")
    sch = next(path for path in views if str(path).endswith(".sch"))
    netlist.netlist(sch, out / "netlist", ports=cell.port_names())

    return time.monotonic() - start
