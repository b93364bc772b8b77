# =============================================================================
# taclight/primitives/cell.py
# A laygo2 design with its klayout.db shapes and pins
# =============================================================================

from pathlib import Path

import klayout.db as kdb
import laygo2
from laygo2.object.physical import Pin

from taclight.export import write_gds
from taclight.tech import grids
from taclight.tech import rules as r
from taclight.tech import templates as t


class Cell:
    """One test or product cell: the laygo2 design and the polygons drawn beside it."""

    def __init__(self, name):
        self.name = name
        self.design = laygo2.object.database.Design(name=name, libname=t.LIBNAME)
        self.polygons = []
        self.bars = []

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def box(self, x0, y0, x1, y1, layer):
        self.design.append(t.box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), layer))

    def place(self, template, x, y, params=None, name=None):
        """Place a template instance with its origin at (x, y) nm on the fine grid."""
        r.check_grid(x, "placement x")
        r.check_grid(y, "placement y")
        inst = template.generate(name=name, params=params)
        self.design.place(inst=inst, grid=grids.fine, mn=[x // r.GRID, y // r.GRID])
        return inst

    def via(self, template, x, y, **params):
        return self.place(template, x, y, params=params or None)

    def drop(self, x, y_wire, y_li):
        """met1 from a horizontal met1 wire at y_wire down or up to li1 at y_li, with its mcon there."""
        half = r.M1_WIDTH // 2
        self.box(x - half, y_wire, x + half, y_li, "met1")
        self.via(t.via_li1_met1, x, y_li, axis="y")

    def polygon(self, layer, shape):
        """A klayout.db polygon or region, for shapes that laygo2 rectangles cannot express."""
        self.polygons.append((layer, shape))

    def pin(self, name, layer, x0, y0, x1, y1):
        self.design.append(Pin(name=name, xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]],
                               layer=[layer, "pin"], netname=name))

    # -------------------------------------------------------------------------
    # Output
    # -------------------------------------------------------------------------

    def layout(self):
        from taclight.export.gds import to_layout
        return to_layout(self.design, self.name, self.polygons)

    def bbox(self):
        """Bounding box in nm of every drawn shape."""
        layout = self.layout()
        box = layout.top_cell().bbox()
        return box.left, box.bottom, box.right, box.top

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        return write_gds(self.design, path, self.name, self.polygons)


def region(*boxes):
    """klayout.db region of (x0, y0, x1, y1) boxes in nm."""
    shapes = kdb.Region()
    for x0, y0, x1, y1 in boxes:
        shapes.insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
    return shapes.merged()
