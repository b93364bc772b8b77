# =============================================================================
# tests/test_guard_ring_mutants.py
# Guard ring check on the built cells and broken copies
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

# kinds of ring in each clean cell
RINGS = {"current_mirror": ["p+"], "guard_ring": ["p+", "n+"]}

# psdm band cut across the ring's left side, in nm
BAND = 300

# -----------------------------------------------------------------------------
# Source cell
# -----------------------------------------------------------------------------

def build(name, out):
    """A test cell's GDS as make builds it, written by its own generator."""
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert command.main(module.CELL, module.generate, module.REQUIRED, module.HERE, ["--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    return build(CELL, tmp_path_factory.mktemp("mirror") / f"{CELL}.gds")


def regions(path, name=CELL):
    """Flattened, merged region of each drawing layer of a cell."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    drawn = {}
    for layer, number in GDS.items():
        index = layout.find_layer(*number)
        if index is not None:
            drawn[layer] = kdb.Region(cell.begin_shapes_rec(index)).merged()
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
# Clean cells
# -----------------------------------------------------------------------------

def test_clean_mirror_passes(mirror):
    lines = []
    assert guard_ring.check(mirror, CELL, lines) == []
    assert lines == [f"guard ring: {CELL}: pass (ring around 10 gates, li1 closed)"]


@pytest.mark.parametrize("name", RINGS)
def test_every_ring_of_a_clean_cell_holds(tmp_path, name):
    # guard_ring holds one gate in each of its two rings, so each ring is taken alone
    drawn = regions(build(name, tmp_path / f"{name}.gds"), name)
    for layer in ("li1", "licon1", "psdm", "nsdm", "nwell"):
        drawn.setdefault(layer, kdb.Region())
    kinds = []
    for polygon in drawn["tap"].merged(True, 0).each():
        for hole in guard_ring.holes(polygon):
            ring = kdb.Region(polygon)
            assert guard_ring.ring_faults(ring, hole, drawn) == []
            kinds.append(guard_ring.ring_kind(ring, drawn["nwell"]))
    assert kinds == RINGS[name]


# -----------------------------------------------------------------------------
# Mutants
# -----------------------------------------------------------------------------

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
