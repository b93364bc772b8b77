# =============================================================================
# tests/test_export.py
# GDS export of pins, labels and shapes
# =============================================================================

import klayout.db as kdb
import laygo2
import pytest
from laygo2.object.physical import Pin

from taclight.export import gds
from taclight.tech import grids


def layer_shapes(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    top = layout.top_cell()
    return [shape.text.string if shape.is_text() else shape.bbox() for shape in top.shapes(index).each()]


def test_one_pin_has_shape_and_label_on_its_layer(tmp_path):
    design = laygo2.object.database.Design(name="one_pin", libname="test")
    design.append(grids.crossing_pin(grids.li1, "A", [1, 3]))
    path = tmp_path / "one_pin.gds"
    gds.write_gds(design, path)

    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.top_cell().name == "one_pin"
    assert layer_shapes(layout, 67, 16) == [kdb.Box(605, 1105, 775, 1275)]
    assert layer_shapes(layout, 67, 20) == [kdb.Box(605, 1105, 775, 1275)]
    index = layout.find_layer(67, 5)
    texts = [shape.text for shape in layout.top_cell().shapes(index).each()]
    assert [(text.string, text.x, text.y) for text in texts] == [("A", 690, 1190)]
    assert layer_shapes(layout, 68, 16) == []


def test_pwell_pin_has_no_drawing():
    design = laygo2.object.database.Design(name="well", libname="test")
    design.append(Pin(xy=[[145, -85], [315, 85]], layer=["pwell", "pin"], netname="VNB"))
    layout = gds.to_layout(design)
    assert layer_shapes(layout, 122, 16) == [kdb.Box(145, -85, 315, 85)]
    assert layer_shapes(layout, 64, 59) == ["VNB"]


def test_unknown_layer_fails():
    design = laygo2.object.database.Design(name="bad", libname="test")
    design.append(Pin(xy=[[0, 0], [170, 170]], layer=["met9", "pin"], netname="A"))
    with pytest.raises(KeyError, match="met9"):
        gds.to_layout(design)


def test_pin_without_net_name_fails():
    design = laygo2.object.database.Design(name="bad", libname="test")
    design.append(Pin(xy=[[0, 0], [170, 170]], layer=["li1", "pin"]))
    with pytest.raises(gds.ExportError, match="no net name"):
        gds.to_layout(design)
