# =============================================================================
# tests/test_hand_checks.py
# Hand calculations of the sensor's threshold and node capacitance
# =============================================================================

import math

import pytest

from taclight import hand_checks as hc


@pytest.mark.parametrize("text, farads", [
    ("2.6656e-16", 2.6656e-16), ("0.12f", 0.12e-15), ("5fF", 5e-15), ("1.5p", 1.5e-12), ("3E-15", 3e-15),
])
def test_capacitance_values_are_read_with_their_prefix(text, farads):
    assert hc.farads(text) == pytest.approx(farads)


def test_wiring_on_sn_is_the_sum_of_its_capacitors(cases):
    assert hc.wiring_capacitance(cases / "extracted_sn.spice") == pytest.approx(0.42)


@pytest.mark.parametrize("case, message", [
    ("extracted_sn_none.spice", "no capacitor on SN"),
    ("extracted_sn_garbled.spice", "is not a number"),
    ("extracted_sn_short.spice", "garbled"),
    ("missing.spice", "not found"),
])
def test_missing_or_garbled_wiring_fails(cases, case, message):
    with pytest.raises(hc.HandCheckError, match=message):
        hc.wiring_capacitance(cases / case)


def test_threshold_by_charge():
    # 3 fF lifted by 1 V in 10.1 ns needs 0.297 uA
    assert hc.threshold_by_charge(3.0, 900.0, -100.0, 10) == pytest.approx(3e-15 / 10.1e-9 * 1e6)


def test_threshold_by_charge_refuses_a_trip_point_below_the_dark_node():
    with pytest.raises(hc.HandCheckError, match="not above"):
        hc.threshold_by_charge(3.0, -100.0, -50.0, 10)


@pytest.mark.parametrize("measured", [0.71, 1.29, 1.0])
def test_agreement_within_30_percent_passes(measured):
    assert hc.agree(measured, 1.0, "x") == pytest.approx(measured)


@pytest.mark.parametrize("measured", [0.69, 1.31, 2.0, 0.5])
def test_agreement_just_past_30_percent_fails(measured):
    with pytest.raises(hc.HandCheckError, match="outside"):
        hc.agree(measured, 1.0, "x")


def test_points_are_found_and_missing_ones_fail():
    table = [{"process": "fs", "temp": "125", "vdd": "1.98", "tail_ns": "5.5"},
             {"process": "tt", "temp": "27", "vdd": "1.8", "tail_ns": "2281"}]
    assert hc.point(table, "tt", 27, 1.8)["tail_ns"] == 2281.0
    assert hc.point(list(reversed(table)), "tt", 27, 1.8)["tail_ns"] == 2281.0
    with pytest.raises(hc.HandCheckError, match="no row"):
        hc.point(table, "ss", 27, 1.8)
    with pytest.raises(hc.HandCheckError, match="garbled"):
        hc.point([{"process": "tt", "temp": "warm", "vdd": "1.8"}], "tt", 27, 1.8)


def test_node_capacitance_bench_reads_an_ideal_node(root, tmp_path):
    from taclight import bench

    deck = (root / "benches" / "optical_sensor" / "capacitance.sp").read_text()
    text = bench.compose(deck, root / "tests" / "cases" / "sensor_ideal_slow.spice", "tt", 27, 1.8)
    assert bench.run(text, tmp_path, ["node_capacitance_ff"])["node_capacitance_ff"] == pytest.approx(2.0, rel=1e-3)


def test_text_columns_stay_strings_and_numbers_are_read():
    table = [{"process": "tt", "temp": "27", "vdd": "1.8", "flip_100ns_ua": "22.87",
              "pair_100ns": "in_a_891_413 CLK 0 Q 1"}]
    row = hc.point(table, "tt", 27, 1.8, text=("process", "pair_100ns"))
    assert row["pair_100ns"] == "in_a_891_413 CLK 0 Q 1" and row["flip_100ns_ua"] == 22.87
    with pytest.raises(hc.HandCheckError, match="garbled"):
        hc.point(table, "tt", 27, 1.8)


@pytest.mark.parametrize("flip", [10.0, 54.9])
def test_a_flip_current_under_one_hold_device_passes(flip):
    assert hc.hold_ratio(flip, 55.0) == pytest.approx(flip / 55.0)


@pytest.mark.parametrize("flip, saturation", [(55.0, 55.0), (55.1, 55.0), (110.0, 55.0), (20.0, 0.0)])
def test_a_flip_current_at_or_over_one_hold_device_fails(flip, saturation):
    with pytest.raises(hc.HandCheckError):
        hc.hold_ratio(flip, saturation)


def test_slave_hold_bench_reads_the_ideal_latch(root, tmp_path):
    from taclight import bench

    # tests/cases/dfxtp_ideal.spice: 10 kOhm to the rail on the node's side
    # of 0.9 V, so either peak is 0.9 V / 10 kOhm less the keeper's slope
    deck = (root / "benches" / "optical_sensor" / "slave_hold.sp").read_text()
    text = bench.compose(deck, root / "tests" / "cases" / "dfxtp_ideal.spice", "tt", 27, 1.8)
    figures = bench.run(text, tmp_path, ["hold_high_ua", "hold_low_ua"])
    for name in ("hold_high_ua", "hold_low_ua"):
        assert 0.97 * 90 <= figures[name] <= 90.0


def test_slave_hold_bench_fails_when_q_does_not_follow_the_node(root, tmp_path):
    from taclight import bench

    deck = (root / "benches" / "optical_sensor" / "slave_hold.sp").read_text()
    text = bench.compose(deck, root / "tests" / "cases" / "dfxtp_ideal_blind.spice", "tt", 27, 1.8)
    with pytest.raises(bench.BenchError):
        bench.run(text, tmp_path, ["hold_high_ua"])
    assert "error: Q stayed high" in (tmp_path / "run.log").read_text()


# -----------------------------------------------------------------------------
# Gate capacitance of the enlarged-inverter test bug
# -----------------------------------------------------------------------------

def test_model_bin_is_the_one_holding_the_size(cases):
    small = hc.model_bin(cases / "fet_bins.spice", "test_nfet", 0.5, 0.5)
    assert small == {"toxe": 4e-9, "epsrox": 3.9, "ndep": 1e17, "k1": 0.4, "vth0": 0.45}
    assert hc.model_bin(cases / "fet_bins.spice", "test_nfet", 0.5, 2, ("toxe", "vth0")) == {"toxe": 5e-9, "vth0": 0.5}
    # the other device's bin holds the size too, but belongs to another subckt
    assert hc.model_bin(cases / "fet_bins.spice", "other_nfet", 0.5, 0.5)["toxe"] == 9e-9


@pytest.mark.parametrize("subckt, w, l, message", [
    ("test_nfet", 0.5, 2, "no plain k1"),
    ("test_nfet", 2, 0.5, "0 bins"),
    ("test_nfet", 0.5, 5, "0 bins"),
    ("nokit_nfet", 0.5, 0.5, "0 bins"),
])
def test_model_bin_without_a_plain_value_or_a_bin_fails(cases, subckt, w, l, message):
    with pytest.raises(hc.HandCheckError, match=message):
        hc.model_bin(cases / "fet_bins.spice", subckt, w, l)


def test_model_bin_of_a_missing_file_fails(cases):
    with pytest.raises(hc.HandCheckError, match="not found"):
        hc.model_bin(cases / "missing.spice", "test_nfet", 0.5, 0.5)


def test_oxide_capacitance_of_the_kit_nfet():
    # 3.9 * 8.854e-12 F/m / 4.148e-9 m = 8.325e-3 F/m2 = 8.325 fF/um2
    assert hc.oxide_capacitance({"toxe": 4.148e-9, "epsrox": 3.9}) == pytest.approx(8.325, rel=1e-3)


def test_depletion_fraction_on_round_numbers():
    # ndep puts phi at 1 V; k1 0.5 and vth0 0.5 put the flat band at 0.5 - 1 - 0.5 = -1 V.
    # At 0 V: 1 / sqrt(1 + 4 * 1 / 0.25) = 1 / sqrt(17); at 1 V: 1 / sqrt(33).
    model = {"ndep": hc.INTRINSIC_CM3 * math.exp(0.6 / hc.THERMAL_V), "k1": 0.5, "vth0": 0.5}
    assert hc.depletion_fraction(model, 0.0) == pytest.approx(1 / math.sqrt(17))
    assert hc.depletion_fraction(model, 1.0) == pytest.approx(1 / math.sqrt(33))
    with pytest.raises(hc.HandCheckError, match="flat band"):
        hc.depletion_fraction(model, -1.0)


def test_inverted_mp_takes_all_of_cox_and_mn_the_fraction():
    # MP: 10 fF/um2 * 1 um2; MN: 8 fF/um2 * 0.25 * 2 um2
    assert hc.added_gate_capacitance(8.0, 10.0, 2.0, 1.0, 0.25) == pytest.approx(14.0)
    assert hc.added_gate_capacitance(8.0, 10.0, 1.0, 2.0, 0.25) == pytest.approx(22.0)


def test_gate_areas_add_the_mn_fingers(cases):
    assert hc.gate_areas(cases / "inverter_sizes.spice") == pytest.approx((2.0, 3.0))


def test_gate_areas_without_sizes_fail(cases, tmp_path):
    text = (cases / "inverter_sizes.spice").read_text().replace("L=1 W=3", "L=1")
    (tmp_path / "cell.spice").write_text(text)
    with pytest.raises(hc.HandCheckError, match="XMP has no numeric W and L"):
        hc.gate_areas(tmp_path / "cell.spice")
    (tmp_path / "cell.spice").write_text(text.replace("XMP ", "XQP "))
    with pytest.raises(hc.HandCheckError, match="no MN or no MP"):
        hc.gate_areas(tmp_path / "cell.spice")


def test_patched_netlist_has_the_enlarged_gates(root, tmp_path):
    patch = root / "tests" / "faults" / "inverter_gates_enlarged.patch"
    patched = hc.patched_netlist(patch, root / "cells" / "optical_sensor", tmp_path)
    good = hc.gate_areas(root / "cells" / "optical_sensor" / "optical_sensor.spice")
    assert good == pytest.approx((2 * 0.42 * 0.15, 0.42 * 0.15))
    assert hc.gate_areas(patched)[0] > 10 * good[0] and hc.gate_areas(patched)[1] > 10 * good[1]


def test_patch_that_does_not_apply_fails(root, tmp_path, cases):
    bad = tmp_path / "bad.patch"
    bad.write_text("--- a/cells/optical_sensor/nokit.txt\n+++ b/cells/optical_sensor/nokit.txt\n@@ -1 +1 @@\n-a\n+b\n")
    with pytest.raises(hc.HandCheckError, match="does not apply"):
        hc.patched_netlist(bad, root / "cells" / "optical_sensor", tmp_path / "copy")


# -----------------------------------------------------------------------------
# Laser model
# -----------------------------------------------------------------------------

PAIRS = [{"junction": "ip_a_891_413", "clk": "0", "q": "0", "flip_100ns_ua": "94.32"},
         {"junction": "ip_a_891_413", "clk": "1", "q": "0", "flip_100ns_ua": "none"},
         {"junction": "in_a_891_413", "clk": "0", "q": "1", "flip_100ns_ua": "22.87"}]


def test_pair_flip_is_read_for_its_state():
    assert hc.pair_flip(PAIRS, "ip_a_891_413", 0, 0) == pytest.approx(94.32)
    assert hc.pair_flip(PAIRS, "in_a_891_413", 0, 1) == pytest.approx(22.87)


def test_pair_flip_repeated_with_one_value_passes():
    assert hc.pair_flip(PAIRS + PAIRS[:1], "ip_a_891_413", 0, 0) == pytest.approx(94.32)


@pytest.mark.parametrize("rows, message", [
    (PAIRS[1:], "0 different"),
    (PAIRS + [dict(PAIRS[0], flip_100ns_ua="95")], "2 different"),
    ([dict(PAIRS[0], clk="low")], "garbled"),
    ([{"junction": "ip_a_891_413", "clk": "0", "q": "0"}], "garbled"),
])
def test_pair_flip_missing_doubled_or_garbled_fails(rows, message):
    with pytest.raises(hc.HandCheckError, match=message):
        hc.pair_flip(rows, "ip_a_891_413", 0, 0)


def test_bench_figures_read_and_fail(tmp_path):
    saved = tmp_path / "alarm_spot.txt"
    saved.write_text("alarm_100ns_reached = 1\nalarm_100ns_ms_ua = 0.03668\n")
    assert hc.bench_figures(saved, ["alarm_100ns_ms_ua"]) == {"alarm_100ns_ms_ua": 0.03668}
    with pytest.raises(hc.HandCheckError, match="no figure ms_source_weight_um2"):
        hc.bench_figures(saved, ["ms_source_weight_um2"])
    with pytest.raises(hc.HandCheckError, match="not found"):
        hc.bench_figures(tmp_path / "none.txt", ["alarm_100ns_ms_ua"])


@pytest.mark.parametrize("measured", [0.03446 * 1.301, 0.03446 * 0.699])
def test_laser_alarm_just_past_30_percent_fails(measured):
    with pytest.raises(hc.HandCheckError):
        hc.agree(measured, 0.03446, "100 ns laser alarm")


@pytest.mark.parametrize("measured", [94.32 * 1.101, 94.32 * 0.899])
def test_second_simulation_just_past_10_percent_fails(measured):
    with pytest.raises(hc.HandCheckError):
        hc.agree(measured, 94.32, "100 ns laser flip on one junction", hc.SECOND_SIMULATION)


@pytest.mark.parametrize("text, message", [
    ("flip_100ns_reached = 1\nflip_100ns_at_floor = 0\nflip_10ns_reached = 0\nflip_10ns_at_floor = 0\n", "at 10ns"),
    ("flip_100ns_reached = 1\nflip_100ns_at_floor = 1\nflip_10ns_reached = 1\nflip_10ns_at_floor = 0\n", "at 100ns"),
    ("flip_100ns_reached = 1\nflip_10ns_reached = 1\nflip_10ns_at_floor = 0\n", "no figure flip_100ns_at_floor"),
])
def test_known_flip_not_found_fails(tmp_path, text, message):
    saved = tmp_path / "flip_spot.txt"
    saved.write_text(text)
    with pytest.raises(hc.HandCheckError, match=message):
        hc.least_found(saved, "flip", ["100ns", "10ns"], "the known pair")


def test_known_flip_found_passes(tmp_path):
    saved = tmp_path / "flip_spot.txt"
    saved.write_text("flip_100ns_reached = 1\nflip_100ns_at_floor = 0\nflip_10ns_reached = 1\nflip_10ns_at_floor = 0\n")
    hc.least_found(saved, "flip", ["100ns", "10ns"], "the known pair")
