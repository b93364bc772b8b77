# =============================================================================
# tests/test_guard_ring.py
# Guard ring check on small drawn rings
# =============================================================================

import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from taclight.checks import guard_ring
from taclight.tech.layers import GDS

# -----------------------------------------------------------------------------
# Drawn rings
# -----------------------------------------------------------------------------

PITCH = 340

# Tap outer edge of the test ring, eight pitches by six
OUTER = kdb.Box(0, 0, 8 * PITCH + 250, 6 * PITCH + 250)

# Two nmos devices, diff and poly, well inside the ring
DEVICES = [(600, 825), (1700, 1925)]


def annulus(box, width):
    return kdb.Region(box) - kdb.Region(box.enlarged(-width))


def ring(outer=OUTER, plus="p"):
    """Layer regions of a guard ring whose tap outer edge is outer."""
    centre = outer.enlarged(-125)
    contacts = kdb.Region()
    for x in range(centre.left, centre.right + 1, PITCH):
        for y in range(centre.bottom, centre.top + 1, PITCH):
            if x in (centre.left, centre.right) or y in (centre.bottom, centre.top):
                contacts.insert(kdb.Box(x - 85, y - 85, x + 85, y + 85))
    drawn = {
        "tap": annulus(outer, 250),
        "licon1": contacts,
        "li1": annulus(centre.enlarged(85), 170),
    }
    if plus == "p":
        drawn["psdm"] = annulus(outer.enlarged(125), 500)
    else:
        drawn["nsdm"] = annulus(outer.enlarged(125), 500)
        drawn["nwell"] = kdb.Region(outer.enlarged(180))
    return drawn


def nmos(drawn, places=DEVICES):
    """Diff crossed by one poly stripe at each place."""
    for diff_left, poly_left in places:
        drawn.setdefault("diff", kdb.Region()).insert(kdb.Box(diff_left, 800, diff_left + 600, 1450))
        drawn.setdefault("poly", kdb.Region()).insert(kdb.Box(poly_left, 650, poly_left + 150, 1600))
        drawn.setdefault("nsdm", kdb.Region()).insert(kdb.Box(diff_left - 125, 675, diff_left + 725, 1575))
    return drawn


def cut(drawn, box, names=("tap", "licon1", "li1")):
    for name in names:
        drawn[name] -= kdb.Region(box)
    return drawn


def write(path, cells):
    """GDS holding one cell per name, each a dict of layer regions."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, drawn in cells.items():
        cell = layout.create_cell(name)
        for layer, region in drawn.items():
            cell.shapes(layout.layer(*GDS[layer])).insert(region)
    layout.write(str(path))
    return path


def clean():
    return nmos(ring())


def side_removed():
    return cut(clean(), kdb.Box(OUTER.right - 250, OUTER.bottom, OUTER.right, OUTER.top))


def check(tmp_path, drawn, cell="current_mirror"):
    return guard_ring.check(write(tmp_path / "a.gds", {cell: drawn}), cell)


# -----------------------------------------------------------------------------
# Rings
# -----------------------------------------------------------------------------

def test_clean_ring_passes(tmp_path):
    lines = []
    path = write(tmp_path / "a.gds", {"current_mirror": clean()})
    assert guard_ring.check(path, "current_mirror", lines) == []
    assert lines == ["guard ring: current_mirror: pass (ring around 2 gates, li1 closed)"]


def test_removed_side_fails(tmp_path):
    failures = check(tmp_path, side_removed())
    assert len(failures) == 1 and failures[0].startswith("guard ring: current_mirror: FAIL no closed tap ring")


def test_contact_pitch_gap_fails(tmp_path):
    failures = check(tmp_path, cut(clean(), kdb.Box(1230, -100, 1230 + PITCH, 300)))
    assert len(failures) == 1 and "current_mirror" in failures[0] and "no closed tap ring" in failures[0]


def test_tap_joined_at_one_corner_fails(tmp_path):
    drawn = clean()
    drawn["tap"] -= kdb.Region(kdb.Box(1230, 0, 1570, 125)) + kdb.Region(kdb.Box(1570, 125, 1900, 250))
    assert check(tmp_path, drawn) == ["guard ring: current_mirror: FAIL no closed tap ring around its 2 gates"]


def test_li1_gap_fails(tmp_path):
    failures = check(tmp_path, cut(clean(), kdb.Box(1230, -100, 1230 + PITCH, 300), ["li1"]))
    assert failures == ["guard ring: current_mirror: FAIL li1 does not cover the ring without a break"]


def test_li1_route_inside_does_not_close_a_li1_gap(tmp_path):
    drawn = cut(clean(), kdb.Box(1230, -100, 1230 + PITCH, 300), ["li1"])
    for box in (kdb.Box(1000, 150, 1100, 650), kdb.Box(1700, 150, 1800, 650), kdb.Box(1000, 500, 1800, 650)):
        drawn["li1"].insert(box)
    failures = check(tmp_path, drawn)
    assert failures == ["guard ring: current_mirror: FAIL li1 does not cover the ring without a break"]


def test_gate_outside_ring_fails(tmp_path):
    failures = check(tmp_path, nmos(clean(), [(3400, 3625)]))
    assert failures == ["guard ring: current_mirror: FAIL no closed tap ring around its 3 gates (the best hole holds 2)"]


def test_side_without_licon_fails(tmp_path):
    failures = check(tmp_path, cut(clean(), kdb.Box(OUTER.left, OUTER.bottom, OUTER.left + 250, OUTER.top), ["licon1"]))
    assert failures == ["guard ring: current_mirror: FAIL no licon on the ring's left side"]


@pytest.mark.parametrize("gap, passes", [(680, True), (685, False)])
def test_licon_gap_at_the_limit(tmp_path, gap, passes):
    # three bottom contacts out, one back in gap past the last one kept (right edge at 550)
    drawn = cut(clean(), kdb.Box(720, 0, 1570, 250), ["licon1"])
    drawn["licon1"].insert(kdb.Box(550 + gap, 40, 720 + gap, 210))
    failures = check(tmp_path, drawn)
    assert failures == ([] if passes else [
        "guard ring: current_mirror: FAIL licon gap of 0.685 um on the ring's bottom side "
        "(limit 0.680 um, two contact pitches)"])


@pytest.mark.parametrize("edge, passes", [(0, True), (5, False)])
def test_psdm_edge_at_the_tap_edge(tmp_path, edge, passes):
    drawn = clean()
    drawn["psdm"] -= kdb.Region(kdb.Box(OUTER.left - 200, OUTER.bottom - 200, OUTER.left + edge, OUTER.top + 200))
    failures = check(tmp_path, drawn)
    assert failures == ([] if passes else [
        "guard ring: current_mirror: FAIL psdm leaves 1.790 um of the ring's left side and 2 corners bare "
        "(p+ ring, outside n-well)"])


def test_implant_band_names_every_side_it_crosses(tmp_path):
    drawn = clean()
    drawn["psdm"] -= kdb.Region(kdb.Box(OUTER.left - 200, 1000, OUTER.right + 200, 1300))
    assert check(tmp_path, drawn) == [
        "guard ring: current_mirror: FAIL psdm leaves 0.300 um of the ring's left side and 0.300 um of its right side "
        "bare (p+ ring, outside n-well)"]


@pytest.mark.parametrize("plus, implant, place", [("p", "psdm", "p+ ring, outside n-well"), ("n", "nsdm", "n+ ring, in n-well")])
def test_missing_implant_layer_fails(tmp_path, plus, implant, place):
    drawn = ring(plus=plus)
    del drawn[implant]
    path = write(tmp_path / "a.gds", {"guard_ring": drawn})
    assert guard_ring.check(path, "guard_ring") == [f"guard ring: guard_ring: FAIL no {implant} over the ring ({place})"]


def test_ring_across_the_nwell_edge_fails(tmp_path):
    drawn = ring(plus="n")
    drawn["nwell"] -= kdb.Region(kdb.Box(OUTER.left - 200, OUTER.bottom - 200, OUTER.left + 100, OUTER.top + 200))
    path = write(tmp_path / "a.gds", {"guard_ring": drawn})
    assert guard_ring.check(path, "guard_ring") == ["guard ring: guard_ring: FAIL the ring lies partly in n-well"]


def test_n_ring_outside_nwell_asks_for_psdm(tmp_path):
    drawn = ring(plus="n")
    del drawn["nwell"]
    path = write(tmp_path / "a.gds", {"guard_ring": drawn})
    assert guard_ring.check(path, "guard_ring") == ["guard ring: guard_ring: FAIL no psdm over the ring (p+ ring, outside n-well)"]


def test_empty_nwell_ring_passes(tmp_path):
    lines = []
    path = write(tmp_path / "a.gds", {"guard_ring": ring(plus="n")})
    assert guard_ring.check(path, "guard_ring", lines) == []
    assert lines == ["guard ring: guard_ring: pass (ring around 0 gates, li1 closed)"]


def test_good_and_bad_cells_on_one_line(tmp_path, capsys):
    path = write(tmp_path / "a.gds", {"good": clean(), "bad": side_removed()})
    assert guard_ring.main([str(path), "good", "bad"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "guard ring: good: pass (ring around 2 gates, li1 closed)"
    assert out[1].startswith("guard ring: bad: FAIL no closed tap ring") and len(out) == 2


# -----------------------------------------------------------------------------
# Unusable input
# -----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    assert guard_ring.main([str(tmp_path / "none.gds"), "current_mirror"]) == 2
    assert f"{tmp_path / 'none.gds'}: GDS not found" in capsys.readouterr().out


@pytest.mark.parametrize("source", ["garbled", "truncated"])
def test_unreadable_gds_fails(tmp_path, cases, source):
    path = cases / "garbled_stream.txt"
    if source == "truncated":
        whole = write(tmp_path / "whole.gds", {"current_mirror": clean()}).read_bytes()
        path = tmp_path / "truncated.gds"
        path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(guard_ring.GuardRingError, match=f"{path.name}: cannot read"):
        guard_ring.check(path, "current_mirror")


def test_unknown_cell_fails(tmp_path, capsys):
    path = write(tmp_path / "a.gds", {"current_mirror": clean()})
    with pytest.raises(guard_ring.GuardRingError, match="no cell nokit_cell"):
        guard_ring.check(path, "nokit_cell")
    assert guard_ring.main([str(path), "current_mirror", "nokit_cell"]) == 2
    assert "guard ring: nokit_cell: FAIL" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("drawn, status, phrase", [
    (clean, 0, "current_mirror: pass (ring around 2 gates"),
    (side_removed, 1, "current_mirror: FAIL no closed tap ring"),
])
def test_command_line(tmp_path, root, drawn, status, phrase):
    path = write(tmp_path / "a.gds", {"current_mirror": drawn()})
    run = subprocess.run(
        [sys.executable, "-m", "taclight.checks.guard_ring", str(path), "current_mirror"],
        cwd=root, env={**os.environ, "PYTHONPATH": str(root)}, capture_output=True, text=True,
    )
    assert run.returncode == status and phrase in run.stdout
