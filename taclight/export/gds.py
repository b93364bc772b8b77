# =============================================================================
# taclight/export/gds.py
# laygo2 design to klayout.db layout and GDS file
# =============================================================================

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance

from taclight.tech import layers
from taclight.tech import rules as r

DBU = 0.001  # um, so one database unit is 1 nm

# laygo2 transform names as klayout.db rotation codes
TRANSFORMS = {"R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270,
              "MX": kdb.Trans.M0, "MY": kdb.Trans.M90}


class ExportError(ValueError):
    pass


def _trans(obj):
    if obj.transform not in TRANSFORMS:
        raise ExportError(f"transform '{obj.transform}' of {obj.name} is not supported")
    x, y = (int(v) for v in np.asarray(obj.xy).reshape(-1)[:2])
    return kdb.Trans(x, y) * TRANSFORMS[obj.transform]


def _box(rect):
    (x0, y0), (x1, y1) = np.asarray(rect.xy).tolist()
    dx = int(getattr(rect, "hextension", 0) or 0)
    dy = int(getattr(rect, "vextension", 0) or 0)
    edges = [min(x0, x1) - dx, min(y0, y1) - dy, max(x0, x1) + dx, max(y0, y1) + dy]
    for value in edges:
        if not r.on_grid(value):
            raise ExportError(f"{rect.layer[0]} shape {edges} is off the {r.GRID} nm grid")
    if edges[0] == edges[2] or edges[1] == edges[3]:
        raise ExportError(f"{rect.layer[0]} shape {edges} has no area")
    return kdb.Box(*[int(v) for v in edges])


class Writer:
    def __init__(self, cellname):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cellname)
        self.indexes = {}

    def layer(self, name, purpose):
        key = layers.gds(name, purpose)
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*key)
        return self.indexes[key]

    def rect(self, rect, trans):
        name, purpose = (str(v) for v in rect.layer[:2])
        if purpose == "pin":
            purpose = "drawing"
        self.top.shapes(self.layer(name, purpose)).insert(trans * _box(rect))

    def pin(self, pin, trans):
        name = str(pin.layer[0])
        netname = pin.netname or pin.name
        if not netname:
            raise ExportError(f"pin on {name} has no net name")
        shape = trans * _box(pin)
        # The p-well has a pin and a label purpose but no drawing layer.
        if name in layers.GDS:
            self.top.shapes(self.layer(name, "drawing")).insert(shape)
        self.top.shapes(self.layer(name, "pin")).insert(shape)
        self.label(name, netname, shape.center())

    def label(self, name, text, point):
        self.top.shapes(self.layer(name, "label")).insert(kdb.Text(text, kdb.Trans(point.x, point.y)))

    def text(self, text, trans):
        x, y = (int(v) for v in np.asarray(text.xy).reshape(-1)[:2])
        self.label(str(text.layer[0]), text.text, trans * kdb.Point(x, y))

    def virtual(self, instance):
        shape = instance.shape if instance.shape is not None else np.array([1, 1])
        pitch = instance.pitch if instance.pitch is not None else np.array([0, 0])
        base = _trans(instance)
        for i in range(int(shape[0])):
            for j in range(int(shape[1])):
                trans = kdb.Trans(int(pitch[0]) * i, int(pitch[1]) * j) * base
                for element in instance.native_elements.values():
                    if isinstance(element, Pin):
                        continue
                    self.element(element, trans)

    def element(self, element, trans=kdb.Trans()):
        if isinstance(element, VirtualInstance):
            self.virtual(element)
        elif isinstance(element, Pin):
            self.pin(element, trans)
        elif isinstance(element, Rect):
            self.rect(element, trans)
        elif isinstance(element, Text):
            self.text(element, trans)
        elif isinstance(element, Instance):
            raise ExportError(f"instance {element.name} of {element.cellname} has no drawing here; "
                              "only laygo2 virtual instances are exported")
        else:
            raise ExportError(f"cannot export {type(element).__name__} {getattr(element, 'name', '')}")


def to_layout(design, cellname=None, polygons=()):
    """klayout.db Layout of a laygo2 Design, flat in one top cell.

    polygons holds (layer, kdb.Polygon or kdb.Region) pairs drawn with
    klayout.db, for shapes that laygo2's rectangles cannot express.
    """
    writer = Writer(cellname or design.cellname or design.name)
    for element in design.elements.values():
        if isinstance(element, np.ndarray):
            for item in element.flat:
                writer.element(item)
        else:
            writer.element(element)
    for layer, shape in polygons:
        for polygon in (shape.each() if isinstance(shape, kdb.Region) else [shape]):
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            for x, y in ((point.x, point.y) for point in points):
                if not (r.on_grid(x) and r.on_grid(y)):
                    raise ExportError(f"{layer} polygon point ({x}, {y}) is off the {r.GRID} nm grid")
            writer.top.shapes(writer.layer(layer, "drawing")).insert(polygon)
    return writer.layout


def write_gds(design, path, cellname=None, polygons=()):
    layout = to_layout(design, cellname, polygons)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return layout
