# =============================================================================
# tests/test_fault_sizing.py
# Steps and choice of the enlarged-inverter test bug
# =============================================================================

import pytest

from taclight import bench
from taclight import fault_sizing as fs
from taclight import hand_checks as hc

SIZES = """\
[MD]
w = 420
l = 150

[MN]
w       = 420
l       = 150
fingers = 2

[MP]
w = 420
l = 150
"""


def netlist(root):
    return (root / "cells" / "optical_sensor" / "optical_sensor.spice").read_text()


def steps(least_by_length):
    """Steps whose 10 ns thresholds are 5 uA everywhere but one point."""
    made = {}
    for length, (point, value) in least_by_length.items():
        points = {}
        for where in bench.points():
            figures = dict.fromkeys(fs.FIGURES, 1.0)
            figures["threshold_10ns_ua"] = value if where == point else 5.0
            points[where] = figures
        made[length] = {"sites": 20, "points": points}
    return made


# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

def test_resize_sets_every_inverter_finger(root):
    sizes, text = fs.resize(SIZES, netlist(root), 2.25)
    assert "[MN]\nw       = 580\nl       = 2250\nfingers = 2" in sizes and "[MP]\nw = 580\nl = 2250" in sizes
    assert "[MD]\nw = 420\nl = 150" in sizes
    for device in fs.INVERTER:
        assert f"\n{device} " in text and text.split(f"\n{device} ")[1].split("\n")[0].count("L=2.25 W=0.58") == 1
    assert "XMD SN EN_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42" in text


def test_resize_without_a_device_fails(root):
    with pytest.raises(fs.SizingError, match="sizes.toml: 1 of"):
        fs.resize(SIZES.replace("[MP]", "[MQ]"), netlist(root), 2.0)
    with pytest.raises(fs.SizingError, match="netlist: 2 of the inverter devices"):
        fs.resize(SIZES, netlist(root).replace("XMP ", "XMQ "), 2.0)


def test_gate_areas_of_a_step():
    assert fs.gate_areas(3.0) == pytest.approx((3.48, 1.74))


# -----------------------------------------------------------------------------
# Choice
# -----------------------------------------------------------------------------

def test_search_ratio_of_the_pulse_deck():
    assert fs.search_ratio() == 1.02


@pytest.mark.parametrize("text, message", [
    ("* deck\nlet floor = 1e-9\n", "0 'let ratio = ' lines"),
    ("* deck\nlet ratio = 1.02\nlet ratio = 1.05\n", "2 'let ratio = ' lines"),
    ("* deck\nlet ratio = 1.0\n", "not above 1"),
])
def test_garbled_search_ratio_fails(tmp_path, text, message):
    (tmp_path / "pulse.sp").write_text(text)
    with pytest.raises(fs.SizingError, match=message):
        fs.search_ratio(tmp_path / "pulse.sp")
    with pytest.raises(fs.SizingError, match="not found"):
        fs.search_ratio(tmp_path / "missing.sp")


def test_choice_needs_the_whole_bracket_above_the_limit():
    worst = ("sf", -40, 1.62)
    just_over, at = 2.0 * 1.02 * 1.001, 2.0 * 1.02
    assert fs.chosen(steps({2.5: (worst, at), 2.75: (worst, just_over)}), 1.02) == 2.75
    with pytest.raises(fs.SizingError, match="no step up to 2.5 um"):
        fs.chosen(steps({2.5: (worst, at)}), 1.02)


def test_choice_is_the_smallest_length_in_either_order():
    worst = ("ff", 27, 1.8)
    made = steps({3.0: (worst, 3.0), 2.0: (worst, 2.5), 1.0: (worst, 1.0)})
    assert fs.chosen(made, 1.02) == 2.0
    assert fs.chosen(dict(reversed(list(made.items()))), 1.02) == 2.0


def test_least_threshold_is_found_in_either_order():
    points = {("tt", 27, 1.8): {"threshold_10ns_ua": 2.4}, ("sf", -40, 1.62): {"threshold_10ns_ua": 2.1}}
    assert fs.least(points) == (("sf", -40, 1.62), 2.1)
    assert fs.least(dict(reversed(list(points.items())))) == (("sf", -40, 1.62), 2.1)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_committed_table_reads_and_chooses_the_patch_size(root, tmp_path):
    table = fs.read_csv(root / "doc" / "optical_sensor_fault_sizing.csv")
    assert sorted(table) == list(fs.LENGTHS_UM)
    length = fs.chosen(table, fs.search_ratio())
    patched = hc.patched_netlist(root / "tests" / "faults" / "inverter_gates_enlarged.patch",
                                 root / "cells" / "optical_sensor", tmp_path)
    assert hc.gate_areas(patched) == pytest.approx(fs.gate_areas(length))


def test_table_round_trip(tmp_path):
    made = steps({1.5: (("tt", 27, 1.8), 1.25)})
    fs.write_csv(tmp_path / "t.csv", made)
    assert fs.read_csv(tmp_path / "t.csv") == made


@pytest.mark.parametrize("edit, error, message", [
    (lambda lines: lines[:-1], fs.SizingError, "44 of the 45 points"),
    (lambda lines: lines + [lines[-1]], fs.SizingError, "twice"),
    (lambda lines: lines[:-1] + [lines[-1].replace("1.25", "1.2.5")], bench.BenchError, "not a number"),
    (lambda lines: lines[:1], bench.BenchError, "empty table"),
])
def test_garbled_table_fails(tmp_path, edit, error, message):
    made = steps({1.5: (("fs", 125, 1.98), 1.25)})
    fs.write_csv(tmp_path / "t.csv", made)
    lines = (tmp_path / "t.csv").read_text().splitlines()
    (tmp_path / "t.csv").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(error, match=message):
        fs.read_csv(tmp_path / "t.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not found"):
        fs.read_csv(tmp_path / "missing.csv")
