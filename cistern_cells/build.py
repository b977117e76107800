# =============================================================================
# build.py                 Turns one named cell into its built views
# =============================================================================

import os
import shutil
import time
from pathlib import Path

from . import magic, netlist, tech, xschem
from .primitives.base import check_name


class BuildError(RuntimeError):
    pass


def preflight(kit=tech.KIT):
    """Everything a build needs, checked before any file is written."""
    tech.magicrc(kit)
    tech.xschemrc(kit)
    for tool in ("magic", "xschem"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not on PATH")


def inside(out, path):
    """path itself, once it is known to resolve within out."""
    if not path.resolve().is_relative_to(out.resolve()):
        raise BuildError(f"{path} lies outside the build folder {out}")
    return path


def build(cell, out="build", kit=tech.KIT):
    check_name(getattr(cell, "name", None))
    preflight(kit)
    out = Path(out)
    start = time.monotonic()

    # a block of the project's own cells reads their GDS and symbols
    for subcell in getattr(cell, "subcells", ()):
        build(subcell, out, kit)
    script = cell.layout()

    # layout
    tcl = inside(out, out / "tcl" / f"{cell.name}.tcl")
    mag_dir = inside(out, out / "mag" / cell.name)
    gds = inside(out, out / "gds" / f"{cell.name}.gds")
    xschem_dir = inside(out, out / "xschem")
    netlist_dir = inside(out, out / "netlist")
    tcl.parent.mkdir(parents=True, exist_ok=True)
    # Magic's load would read an earlier build's cell and draw over it
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    mag_dir.mkdir(parents=True, exist_ok=True)
    gds_from_mag = os.path.relpath(gds.resolve(), mag_dir.resolve())
    tcl.write_text(script.script(gds_from_mag))
    magic.draw(tcl, mag_dir, gds, kit)

    # schematic and netlist
    views = xschem.write_views(cell, xschem_dir)
    sch = next(path for path in views if str(path).endswith(".sch"))
    netlist.netlist(sch, netlist_dir, ports=cell.port_names())

    return time.monotonic() - start
