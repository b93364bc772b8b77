# =============================================================================
# taclight/primitives/photodiode.py
# Junction photodiode sized by area
# =============================================================================

import math

from taclight.tech import rules as r
from taclight.tech import templates as t

MODELS = {"p+nwell": "sky130_fd_pr__diode_pd2nw_05v5", "n+psub": "sky130_fd_pr__diode_pw2nd_05v5"}


def junction_size(area, aspect=1.0):
    """Width and length in nm of a junction of area um2, length over width near aspect."""
    if area <= 0 or aspect <= 0:
        raise ValueError(f"photodiode: area {area} um2 and aspect {aspect} must be positive")
    width = r.snap(math.sqrt(area * 1e6 / aspect))
    length = r.snap(area * 1e6 / width)
    return width, length


def photodiode(cell, x, y, area, kind, aspect=1.0):
    """A p+ in n-well or n+ in p-substrate junction of about area um2 at (x, y).

    The areaid.diode marker covers the diffusion, so that Magic extracts the
    kit's diode and not a bare diffusion. Returns the junction (its area and
    perimeter in nm2 and nm) and its li1 box.
    """
    if kind not in MODELS:
        raise ValueError(f"photodiode: unknown kind '{kind}' (kinds: {', '.join(MODELS)})")
    width, length = junction_size(area, aspect)
    junction = t.Junction({"w": width, "l": length, "type": kind})
    cell.place(t.junction, x, y, params={"w": width, "l": length, "type": kind})
    cell.box(x, y, x + length, y + width, "diode")
    x0, y0, x1, y1 = junction.li_box()
    return junction, (x + x0, y + y0, x + x1, y + y1)
