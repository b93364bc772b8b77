# =============================================================================
# taclight/tech/grids.py
# Placement and routing grids of the sky130_fd_sc_hd row
# =============================================================================

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from taclight.tech import rules as r
from taclight.tech import templates

# -----------------------------------------------------------------------------
# Row geometry of the sky130_fd_sc_hd unithd site
# -----------------------------------------------------------------------------

SITE_WIDTH   = 460
ROW_HEIGHT   = 2720
LI1_PITCH_X  = 460
LI1_OFFSET_X = 230
LI1_PITCH_Y  = 340
LI1_OFFSET_Y = 170
MET1_PITCH   = 340
MET1_OFFSET  = 170

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------


def placement(name, pitch_x, pitch_y):
    return PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch_y], elements=[0]),
    )


site = placement("site", SITE_WIDTH, ROW_HEIGHT)
fine = placement("fine", r.GRID, r.GRID)

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------


def routing(name, layer, width, pitch, offset, via):
    """One-layer routing grid with tracks at offset + k * pitch in each direction."""
    layers = CM([[layer, "drawing"]], dtype=object)
    pins = CM([[layer, "pin"]], dtype=object)
    half = width // 2
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch[0]], elements=[offset[0]]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch[1]], elements=[offset[1]]),
        vwidth=CM([width]), hwidth=CM([width]),
        vextension=CM([half]), hextension=CM([half]),
        vextension0=CM([half]), hextension0=CM([half]),
        vlayer=layers, hlayer=layers, pin_vlayer=pins, pin_hlayer=pins,
        viamap=CMA(elements=np.array([[via]]), dtype=object),
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
        primary_grid="vertical",
    )


li1 = routing("li1", "li1", int(r.LI_WIDTH), (LI1_PITCH_X, LI1_PITCH_Y), (LI1_OFFSET_X, LI1_OFFSET_Y),
              templates.via_li1_met1)
met1 = routing("met1", "met1", int(r.M1_WIDTH), (MET1_PITCH, MET1_PITCH), (MET1_OFFSET, MET1_OFFSET),
               templates.via_met1_met2)


def sites(width):
    """Number of sites a width in nm takes."""
    return -(-int(width) // SITE_WIDTH)


def crossing_pin(grid, name, mn, netname=None):
    """A square pin on a track crossing, as wide as the track.

    laygo2's own grid.pin draws a zero-length pin with no height, so the
    square is built here from the grid's coordinates.
    """
    from laygo2.object.physical import Pin

    m, n = mn
    x, y = grid[m, n]
    half = int(grid.vwidth[m]) // 2
    layer = grid.pin_vlayer[m]
    return Pin(name=name, xy=[[x - half, y - half], [x + half, y + half]], layer=list(layer),
               netname=netname or name)
