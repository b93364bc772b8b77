# =============================================================================
# tests/test_laser_junctions.py
# Junction map of the sensor and dfxtp_1
# =============================================================================

import pytest

from taclight.laser import junctions

UNCONTACTED = ("a_592_47", "a_1017_47", "a_561_413", "a_975_413")


@pytest.fixture(scope="module")
def flipflop(request):
    root = request.config.rootpath
    return junctions.flipflop(str(root))


@pytest.fixture(scope="module")
def sensor(request):
    return junctions.sensor(str(request.config.rootpath))


# -----------------------------------------------------------------------------
# Flip-flop
# -----------------------------------------------------------------------------

def assert_both_junctions(devices, junction_map):
    for name, kind, drain, gate, source, w, l in devices:
        held = [junction for junction in junction_map if name in junction.kit_devices]
        assert len(held) == 2, name
        assert sorted(junction.kit_net for junction in held) == sorted([drain, source]), name
        assert {junction.kind for junction in held} == {"n" if kind == "NMOS" else "p"}, name


def test_every_kit_transistor_has_both_junctions(flipflop):
    kit = junctions.kit_root()
    _, devices = junctions.read_mos(kit / junctions.KIT_SPICE, junctions.FLIPFLOP)
    assert len(devices) == 24
    assert_both_junctions(devices, flipflop)


def test_uncontacted_series_nodes_take_their_nets_from_the_devices(flipflop):
    nets = [junction.net for junction in flipflop]
    for net in UNCONTACTED:
        assert nets.count(net) == 1, net
    assert [junction.kit_net for junction in flipflop if junction.net == "a_592_47"] == ["a_592_47#"]


def test_slave_node_has_one_junction_of_each_type(flipflop):
    held = sorted(junction.kind for junction in flipflop if junction.net == "a_891_413")
    assert held == ["n", "p"]
    (drain,) = [junction for junction in flipflop if junction.net == "a_891_413" and junction.kind == "p"]
    assert drain.rects == ((4.455, 2.065, 4.725, 2.485),)


def test_flipflop_width_from_the_kit_lef():
    kit = junctions.kit_root()
    width = junctions.cell_width(kit / junctions.KIT_GDS, junctions.FLIPFLOP, kit / junctions.KIT_LEF)
    assert width == pytest.approx(7.36)


def test_kit_names_are_read_at_run_time(flipflop):
    assert len(flipflop) == 30
    assert all(junction.cell == junctions.FLIPFLOP for junction in flipflop)


# -----------------------------------------------------------------------------
# Sensor
# -----------------------------------------------------------------------------

def test_sensing_node_holds_the_ms_source_and_the_md_drain(sensor):
    on_sn = sorted((junction.kind, junction.kit_devices) for junction in sensor if junction.kit_net == "SN")
    assert on_sn == [("n", ("XMD",)), ("p", ("XMS",))]
    (photodiode,) = [junction for junction in sensor if junction.kit_net == "SN" and junction.kind == "p"]
    assert photodiode.drawn_area == pytest.approx(1.0016, rel=1e-3)


def test_every_sensor_transistor_has_both_junctions(sensor, root):
    _, devices = junctions.read_mos(root / "cells/optical_sensor/optical_sensor.spice", junctions.SENSOR)
    assert len(devices) == 5
    assert_both_junctions(devices, sensor)


def test_sensor_width_from_its_boundary(root):
    assert junctions.cell_width(root / "build/gds/optical_sensor.gds", junctions.SENSOR) == pytest.approx(5.06)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, root):
    with pytest.raises(junctions.JunctionError, match="GDS not found"):
        junctions.extract(tmp_path / "none.gds", junctions.SENSOR, root / "build/extracted/optical_sensor.spice")


def test_unreadable_gds_fails(tmp_path, root):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"no stream here" * 10)
    with pytest.raises(junctions.JunctionError, match="not a readable GDS"):
        junctions.extract(garbled, junctions.SENSOR, root / "build/extracted/optical_sensor.spice")


def test_missing_cell_fails(root):
    with pytest.raises(junctions.JunctionError, match="no cell nokit_cell"):
        junctions.read_layout(root / "build/gds/optical_sensor.gds", "nokit_cell")


def test_netlist_short_of_a_device_fails(tmp_path, root):
    text = (root / "build/extracted/sky130_fd_sc_hd__dfxtp_1.spice").read_text().splitlines()
    short = [line for line in text if not line.startswith("X7 ")]
    assert len(short) == len(text) - 1
    netlist = tmp_path / "short.spice"
    netlist.write_text("\n".join(short) + "\n")
    kit = junctions.kit_root()
    with pytest.raises(junctions.JunctionError, match="does not match"):
        junctions.extract(kit / junctions.KIT_GDS, junctions.FLIPFLOP, netlist)


def test_garbled_device_line_fails(tmp_path, root):
    text = (root / "build/extracted/optical_sensor.spice").read_text()
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text.replace("sky130_fd_pr__pfet_01v8 ad=1.00162", "ad=1.00162", 1))
    with pytest.raises(junctions.JunctionError, match="expected four nodes"):
        junctions.read_mos(netlist, junctions.SENSOR)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(junctions.JunctionError, match="none.spice: not found"):
        junctions.read_mos(tmp_path / "none.spice", junctions.SENSOR)


def test_missing_lef_fails(tmp_path):
    kit = junctions.kit_root()
    with pytest.raises(junctions.JunctionError, match="LEF not found"):
        junctions.cell_width(kit / junctions.KIT_GDS, junctions.FLIPFLOP, tmp_path / "none.lef")
