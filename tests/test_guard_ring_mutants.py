# =============================================================================
# tests/test_guard_ring_mutants.py
# Guard ring check on broken copies of current_mirror
# =============================================================================

import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from taclight.checks import guard_ring
from taclight.primitives import command
from taclight.tech.layers import GDS

ROOT = Path(__file__).resolve().parents[1]
CELL = "current_mirror"

# psdm band cut across the ring's left side, in nm
BAND = 300

# -----------------------------------------------------------------------------
# Source cell
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    """The current_mirror GDS as make builds it, written by its own generator."""
    spec = importlib.util.spec_from_file_location("layout_current_mirror", ROOT / "cells" / CELL / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = tmp_path_factory.mktemp("mirror") / f"{CELL}.gds"
    assert command.main(module.CELL, module.generate, module.REQUIRED, module.HERE, ["--out", str(out)]) == 0
    return out


def regions(path):
    """Flattened, merged region of each drawing layer of the cell."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    drawn = {}
    for name, (layer, datatype) in GDS.items():
        index = layout.find_layer(layer, datatype)
        if index is not None:
            drawn[name] = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return drawn


def tap_ring(drawn):
    """The ring's tap polygon, its outer box and its hole box."""
    rings = [polygon for polygon in drawn["tap"].each() if polygon.holes() == 1]
    assert len(rings) == 1
    ring = rings[0]
    return kdb.Region(ring), ring.bbox(), kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def mutate(source, out, name, removed):
    """Copy of source with the region removed taken off one layer."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(CELL)
    cell.flatten(True)
    shapes = cell.shapes(layout.find_layer(*GDS[name]))
    kept = kdb.Region(shapes) - removed
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(out))
    return out


# -----------------------------------------------------------------------------
# Mutants
# -----------------------------------------------------------------------------

def test_clean_mirror_passes(mirror):
    lines = []
    assert guard_ring.check(mirror, CELL, lines) == []
    assert lines[0].startswith(f"guard ring: {CELL}: pass")


@pytest.mark.xfail(strict=True, reason="the check does not look at the ring's implant")
def test_psdm_band_cut_across_left_side_fails(mirror, tmp_path):
    drawn = regions(mirror)
    ring, outer, hole = tap_ring(drawn)
    implant = drawn["psdm"].interacting(ring)
    middle = hole.center().y
    band = kdb.Region(kdb.Box(implant.bbox().left, middle - BAND // 2, hole.center().x, middle + BAND // 2))
    path = mutate(mirror, tmp_path / "cut.gds", "psdm", implant & band)

    # the band leaves the left side's tap without psdm over its whole width
    cut = regions(path)
    assert not (ring & band).is_empty() and (ring & band & cut["psdm"]).is_empty()
    assert guard_ring.check(path, CELL) == [
        f"guard ring: {CELL}: FAIL psdm leaves 0.300 um of the ring's left side bare (p+ ring, outside n-well)"]


@pytest.mark.xfail(strict=True, reason="one licon at each end of a side is enough for the check")
@pytest.mark.parametrize("side", ["top", "left"])
def test_side_licons_but_end_ones_removed_fails(mirror, tmp_path, side):
    drawn = regions(mirror)
    ring, outer, hole = tap_ring(drawn)
    if side == "top":
        strip = kdb.Box(hole.left, hole.top, hole.right, outer.top)
    else:
        strip = kdb.Box(outer.left, hole.bottom, hole.left, hole.top)
    axis = (lambda box: box.left) if side == "top" else (lambda box: box.bottom)
    contacts = sorted((polygon.bbox() for polygon in (drawn["licon1"] & ring & kdb.Region(strip)).each()), key=axis)
    assert len(contacts) > 2
    removed = kdb.Region()
    for box in contacts[1:-1]:
        removed.insert(box)
    path = mutate(mirror, tmp_path / "sparse.gds", "licon1", removed)

    # the contacts next to the two corners stay
    first, last = contacts[0], contacts[-1]
    gap = (last.left - first.right) if side == "top" else (last.bottom - first.top)
    assert guard_ring.check(path, CELL) == [
        f"guard ring: {CELL}: FAIL licon gap of {gap / 1000:.3f} um on the ring's {side} side "
        f"(limit 0.680 um, two contact pitches)"]
