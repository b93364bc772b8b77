# =============================================================================
# tests/test_primitives.py
# Layout primitives and their test cell generators
# =============================================================================

import importlib.util

import klayout.db as kdb
import pytest

from taclight.checks import guard_ring as ring_check
from taclight.export.gds import ExportError
from taclight.primitives import command
from taclight.primitives import (Cell, Row, RowError, current_mirror, device_row, guard_ring, interleave,
                                 junction_size, matched_pair, photodiode)
from taclight.primitives.rows import BAR_GAP, TRACK_PITCH, VIA_PAD
from taclight.tech import templates as t

TEST_CELLS = ["device_row", "matched_pair", "interdigitated_pair", "current_mirror", "tap_row", "guard_ring", "photodiode"]


def generator(root, name, *argv):
    """Run a test cell's layout.py with argv; returns the exit status."""
    spec = importlib.util.spec_from_file_location(f"layout_{name}", root / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return command.main(module.CELL, module.generate, module.REQUIRED, module.HERE, list(argv))


def centroid(rows, device):
    """Mean finger centre of every finger of device over rows."""
    points = [(row.x + row.finger_centre(k), row.y + row.w // 2)
              for row in rows for k, owner in enumerate(row.fingers) if owner == device]
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points), len(points)


# -----------------------------------------------------------------------------
# Unit order
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("counts, expected", [((2, 2), "ABBA"), ((1, 1), "AB"), ((1, 2), "BAB"),
                                              ((3, 3), "ABABAB"), ((2, 4), "BABBAB")])
def test_interleave(counts, expected):
    assert "".join(interleave("A", counts[0], "B", counts[1])) == expected


def test_even_counts_are_symmetric():
    for first, second in ((2, 2), (2, 6), (4, 4), (4, 8)):
        order = interleave("A", first, "B", second)
        assert order == order[::-1] and order.count("A") == first and order.count("B") == second


# -----------------------------------------------------------------------------
# Pair and mirror
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("units", [2, 4, 6])
def test_common_centroid_pair_shares_its_centroid(units):
    _, rows = matched_pair(Cell("pair"), 0, 0, "nmos", 1000, 500, units)
    ax, ay, a_count = centroid(rows, "GA")
    bx, by, b_count = centroid(rows, "GB")
    assert len(rows) == 2 and a_count == b_count == 2 * units
    assert (ax, ay) == (bx, by)


def test_interdigitated_pair_is_one_row_with_gates_on_both_sides():
    nets, rows = matched_pair(Cell("pair"), 0, 0, "nmos", 1000, 500, 2, pattern="interdigitated")
    assert len(rows) == 1
    assert "".join("A" if owner == "GA" else "B" for owner in rows[0].fingers if owner) == "AABBAABB"
    (_, ga), (_, gb) = nets["GA"][0], nets["GB"][0]
    assert ga[1] > rows[0].w and gb[3] < 0


def test_pair_refuses_odd_common_centroid_and_unknown_pattern():
    with pytest.raises(RowError, match="even number of units"):
        matched_pair(Cell("pair"), 0, 0, "nmos", 1000, 500, 3)
    with pytest.raises(RowError, match="unknown pattern"):
        matched_pair(Cell("pair"), 0, 0, "nmos", 1000, 500, 2, pattern="nokit")


def test_short_gates_put_dummy_and_gate_bars_too_close():
    with pytest.raises(RowError, match="gate bars of S and G[AB] are too close"):
        matched_pair(Cell("pair"), 0, 0, "nmos", 1000, 150, 2)


def test_npc_of_dummy_and_gate_bars_just_under_npc_2_is_refused():
    # at 350 nm the npc boxes of the dummy and the A bar sit 260 nm apart; at 360 nm, 270 nm
    with pytest.raises(RowError, match="npc 260 nm"):
        matched_pair(Cell("pair"), 0, 0, "nmos", 1000, 350, 2)
    matched_pair(Cell("pair"), 0, 0, "nmos", 1000, 360, 2)


@pytest.mark.parametrize("ratio", [1, 2, 3])
def test_mirror_output_has_ratio_times_the_drains(ratio):
    _, row = current_mirror(Cell("mirror"), 0, 0, "nmos", 1000, 500, 2, ratio=ratio)
    assert row.regions.count("DB") == ratio * row.regions.count("DA") == 2 * ratio
    assert set(row.fingers) == {None, "G"}


def test_mirror_units_share_a_centroid():
    _, row = current_mirror(Cell("mirror"), 0, 0, "nmos", 1000, 500, 2)
    drains = {net: [k for k, name in enumerate(row.regions) if name == net] for net in ("DA", "DB")}
    assert sum(drains["DA"]) / 2 == sum(drains["DB"]) / 2


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def test_odd_fingers_leave_the_right_dummy_on_the_drain():
    _, row = device_row(Cell("row"), 0, 0, "nmos", 1000, 500, 3, 1)
    assert row.regions == ["S", "S", "D", "S", "D", "D"]
    assert row.dummy_groups() == [([0], "bottom", 0), ([4], "bottom", 5)]


@pytest.mark.parametrize("fingers, regions, sides, message", [
    (["G", None, "G"], ["S", "D", "D", "S"], {"G": "top"}, "only sit at the ends"),
    (["G"], ["S", "D", "S"], {"G": "top"}, "need 2 regions"),
    ([None, "G"], ["D", "S", "D"], {"G": "top"}, "end net"),
    (["G"], ["S", "D"], {"G": "left"}, "needs a side"),
    ([None, None], ["S", "S", "S"], {}, "at least one finger"),
])
def test_row_refuses_bad_plans(fingers, regions, sides, message):
    with pytest.raises(RowError, match=message):
        Row("nmos", 1000, 500, fingers, regions, sides)


def test_gate_length_must_centre_a_contact():
    with pytest.raises(RowError, match="multiple of 10 nm"):
        Row("nmos", 1000, 155, ["G"], ["S", "D"], {"G": "top"})


def test_narrow_row_moves_its_bars_out_for_three_tracks():
    wide = Row("nmos", 1000, 500, ["G", "G", "H"], ["S", "D", "S", "E"], {"G": "top", "H": "bottom"})
    narrow = Row("nmos", 500, 500, ["G", "G", "H"], ["S", "D", "S", "E"], {"G": "top", "H": "bottom"})
    assert wide.bar_gap == BAR_GAP and narrow.bar_gap > BAR_GAP
    ys = sorted(narrow.track_ys().values())
    reach = narrow.li_reach(narrow.bar_gap)
    assert ys[0] - VIA_PAD // 2 >= -reach and ys[-1] + VIA_PAD // 2 <= narrow.w + reach
    assert ys[1] - ys[0] == ys[2] - ys[1] == TRACK_PITCH


# -----------------------------------------------------------------------------
# Rings, diodes, export
# -----------------------------------------------------------------------------

def test_ring_around_a_row_passes_the_guard_ring_check(tmp_path):
    cell = Cell("ringed")
    device_row(cell, 500, 1000, "nmos", 1000, 500, 2)
    guard_ring(cell, (0, 0, 3000, 3000), "p+")
    cell.write(tmp_path / "ringed.gds")
    assert ring_check.check(tmp_path / "ringed.gds", "ringed") == []


def test_ring_refuses_a_small_hole_and_an_unknown_kind():
    with pytest.raises(ValueError, match="too small"):
        guard_ring(Cell("ring"), (0, 0, 600, 3000), "p+")
    with pytest.raises(ValueError, match="unknown kind"):
        guard_ring(Cell("ring"), (0, 0, 3000, 3000), "nokit")


@pytest.mark.parametrize("area, aspect, width, length", [(4.0, 1.0, 2000, 2000), (2.0, 2.0, 1000, 2000)])
def test_junction_size(area, aspect, width, length):
    assert junction_size(area, aspect) == (width, length)


def test_photodiode_reports_its_area_and_perimeter():
    junction, li = photodiode(Cell("diode"), 0, 0, 4.0, "p+nwell")
    assert (junction.area, junction.perimeter) == (4_000_000, 8000)
    assert li[0] >= 0 and li[2] <= 2000


@pytest.mark.parametrize("area, kind", [(0.0, "p+nwell"), (4.0, "nokit")])
def test_photodiode_refuses_bad_input(area, kind):
    with pytest.raises(ValueError):
        photodiode(Cell("diode"), 0, 0, area, kind)


@pytest.mark.parametrize("hole", [kdb.Box(0, 0, 0, 0), kdb.Box(300, 300, 702, 700)])
def test_off_grid_polygon_is_refused(tmp_path, hole):
    cell = Cell("grid")
    outer = kdb.Box(0, 0, 1000, 1000) if hole.width() else kdb.Box(0, 0, 1002, 1000)
    shape = kdb.Region(outer) - kdb.Region(hole) if hole.width() else kdb.Region(outer)
    cell.polygon("tap", shape)
    with pytest.raises(ExportError, match="off the 5 nm grid"):
        cell.write(tmp_path / "grid.gds")


# -----------------------------------------------------------------------------
# Test cell generators
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", TEST_CELLS)
def test_generator_writes_its_cell(root, tmp_path, name):
    out = tmp_path / f"{name}.gds"
    assert generator(root, name, "--out", str(out)) == 0
    layout = kdb.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == name


def test_current_mirror_cell_sits_in_its_ring(root, tmp_path):
    out = tmp_path / "current_mirror.gds"
    assert generator(root, "current_mirror", "--out", str(out)) == 0
    assert ring_check.check(out, "current_mirror") == []


@pytest.mark.parametrize("text, message", [
    ("[mirror]\nw = 1000\n", "[mirror] has no l, units, ratio, dummies"),
    ("[mirror]\nw = 1000\nl = 500\nunits = 2\nratio = 1\ndummies = 1\n", "no [ring] table"),
    ("[mirror]\nw = 1000\nl = 500\nunits = 2\nratio = 1\ndummies = 1\n[ring]\nclearance = 400\n[nokit]\n",
     "unknown table(s) nokit"),
    ("[mirror\n", "not valid TOML")])
def test_generator_refuses_bad_sizes(root, tmp_path, capsys, text, message):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text)
    assert generator(root, "current_mirror", "--sizes", str(sizes), "--out", str(tmp_path / "x.gds")) == 2
    assert message in capsys.readouterr().err


def test_generator_refuses_a_missing_size_file(root, tmp_path, capsys):
    assert generator(root, "tap_row", "--sizes", str(tmp_path / "nokit.toml"), "--out", str(tmp_path / "x.gds")) == 2
    assert "size file not found" in capsys.readouterr().err


def test_unit_tap_height_matches_the_template():
    assert t.Tap("ptap", {"length": 1000}).bbox()[1][1] == t.TAP_HEIGHT
