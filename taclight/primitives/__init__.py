# =============================================================================
# taclight/primitives/__init__.py
# Layout primitives placed and routed on the taclight grids
# =============================================================================

from taclight.primitives.cell import Cell, region
from taclight.primitives.devices import current_mirror, device_row, interleave, matched_pair
from taclight.primitives.photodiode import MODELS, junction_size, photodiode
from taclight.primitives.rows import Row, RowError, check_bars
from taclight.primitives.taps import guard_ring, tap_row

__all__ = ["Cell", "region", "current_mirror", "device_row", "interleave", "matched_pair", "MODELS",
           "junction_size", "photodiode", "Row", "RowError", "check_bars", "guard_ring", "tap_row"]
