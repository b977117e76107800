# =============================================================================
# __init__.py              Datasheet tables from one sign-off run
# =============================================================================

from ..record import run_commit
from . import primitives, vga, vga_opamp
from .common import (TABLES, Codes, Faults, Noise, Printed, Record, Row, Samples, Sweep,
                     blocks, changed_since, fill, labelled, layout_checks, margin,
                     named_commits, over_samples, sample_logs, table)
from .primitives import rms, sigma_pct, switch_cells, unit_resistance
from .vga import range_vga

TABLES.update(primitives.TABLES)
TABLES.update(vga_opamp.TABLES)
TABLES.update(vga.TABLES)
