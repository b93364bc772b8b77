# =============================================================================
# tests/test_bench.py
# Own bench runs, figure reading and the sensor decks' searches
# =============================================================================

import math
import os

import pytest

from taclight import bench

DECKS = ("pulse", "dark", "recovery")
PULSE = ("threshold_5ns_ua", "threshold_10ns_ua", "threshold_100ns_ua", "sense_capacitance_ff")
RECOVERY = ("alarm_width_us", "tail_ns")
DARK = ("trip_point_mv", "sn_10us_mv", "margin_mv")


@pytest.fixture
def deck(root):
    return (root / "benches" / "optical_sensor" / "pulse.sp").read_text()


# -----------------------------------------------------------------------------
# Deck composition
# -----------------------------------------------------------------------------

def test_compose_sets_corner_temperature_supply_and_cell(deck, root):
    text = bench.compose(deck, root / "cells" / "optical_sensor" / "optical_sensor.spice", "fs", 125, 1.98)
    lines = text.splitlines()
    assert lines[0] == "* optical sensor pulse bench"
    assert lines[1].endswith("sky130.lib.spice fs") and lines[2] == ".temp 125"
    assert ".param vdd = 1.98" in lines and ".param   vdd      = 1.8" not in lines
    assert sum(line.startswith(".lib") for line in lines) == 1


@pytest.mark.parametrize("process", ["nokit", "TT", ""])
def test_compose_refuses_an_unknown_corner(deck, root, process):
    with pytest.raises(bench.BenchError, match="unknown process corner"):
        bench.compose(deck, root / "cells" / "optical_sensor" / "optical_sensor.spice", process, 27, 1.8)


def test_compose_fails_without_the_kit_library(deck, root, tmp_path):
    with pytest.raises(bench.BenchError, match="combined model library is missing"):
        bench.compose(deck, root / "cells" / "optical_sensor" / "optical_sensor.spice", "tt", 27, 1.8,
                      pdk_root=tmp_path)


def test_compose_includes_several_netlists_in_order(deck, root, cases):
    first, second = root / "cells" / "optical_sensor" / "optical_sensor.spice", cases / "dfxtp_ideal.spice"
    lines = bench.compose(deck, [first, second], "tt", 27, 1.8).splitlines()
    assert lines[3:5] == [f".include {first.resolve()}", f".include {second.resolve()}"]


def test_compose_fails_without_a_netlist(deck):
    with pytest.raises(bench.BenchError, match="no netlist"):
        bench.compose(deck, [], "tt", 27, 1.8)


def test_compose_fails_on_a_missing_netlist(deck, root, tmp_path):
    with pytest.raises(bench.BenchError, match="netlist not found"):
        bench.compose(deck, tmp_path / "none.spice", "tt", 27, 1.8)
    with pytest.raises(bench.BenchError, match="none.spice: netlist not found"):
        bench.compose(deck, [root / "cells" / "optical_sensor" / "optical_sensor.spice", tmp_path / "none.spice"],
                      "tt", 27, 1.8)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("\n", 1)[1].lstrip("*"), "title line"),
    (lambda text: text.replace(".param   vdd      = 1.8", ""), "no '.param vdd'"),
    (lambda text: text.replace(".control", ".ctrl"), "no .control"),
    (lambda text: "", "title line"),
])
def test_compose_refuses_a_garbled_deck(deck, root, edit, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.compose(edit(deck), root / "cells" / "optical_sensor" / "optical_sensor.spice", "tt", 27, 1.8)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_are_read_from_print_and_measure_lines():
    text = ("threshold_10ns_ua = 4.5138e-01\n"
            "lowest              =  -3.561410e-03 at=  2.523500e-08\n"
            "Note: Simulation executed from .control section\n")
    assert bench.read_figures(text) == {"threshold_10ns_ua": 0.45138, "lowest": -3.56141e-3}


@pytest.mark.parametrize("line", [
    "Error: measure  dark_on  find(FIND) : bad syntax of WHEN",
    " meas tran dark_on find v(xdut.sn) at=vexprint9 failed!",
    "ERROR: circuit not parsed.",
])
def test_an_ngspice_error_fails_the_run(line):
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.read_figures("margin_mv = 5.0e+02\n" + line + "\n")


@pytest.mark.parametrize("text", [
    "margin_mv = 5.0e+0x\n",
    "margin_mv = nan\n",
    "margin_mv = \n",
    "margin = 500\n",
    "",
])
def test_a_garbled_or_missing_figure_fails(text):
    with pytest.raises(bench.BenchError, match="no figure margin_mv"):
        bench.require(bench.read_figures(text), ["margin_mv"])


@pytest.mark.parametrize("values, sense, expected", [
    ({"ss": 1.0, "fs": 2.0}, "max", ("fs", 2.0)),
    ({"fs": 2.0, "ss": 1.0}, "max", ("fs", 2.0)),
    ({"ss": 1.0, "fs": 2.0}, "min", ("ss", 1.0)),
    ({"fs": 2.0, "ss": 1.0}, "min", ("ss", 1.0)),
    ({"ss": -3.0, "fs": -2.0}, "min", ("ss", -3.0)),
])
def test_worst_picks_the_least_or_greatest_in_either_order(values, sense, expected):
    assert bench.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [({}, "min"), ({"tt": 1.0}, "worst")])
def test_worst_refuses_nothing_and_an_unknown_sense(values, sense):
    with pytest.raises(bench.BenchError):
        bench.worst(values, sense)


# -----------------------------------------------------------------------------
# Generated tables and the model's tail
# -----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("rows, least", [
    ("tt,2.5\nfs,0.98\n", 0.98),
    ("fs,0.98\ntt,2.5\n", 0.98),
    ("fs,-1.5\ntt,2.5\n", -1.5),
])
def test_model_tail_is_the_least_tail_in_either_order(tmp_path, rows, least):
    table = write(tmp_path / "t.csv", "# generated by a test\nprocess,tail_ns\n" + rows)
    assert bench.model_tail(table) == least


@pytest.mark.parametrize("text, message", [
    (None, "table not found"),
    ("# only a note\n", "empty table"),
    ("process,tail_ns\n", "no rows"),
    ("process,width_us\ntt,2.5\n", "no column tail_ns"),
    ("process,tail_ns\ntt,2.5\nfs,fast\n", "row 2: tail_ns is 'fast'"),
    ("process,tail_ns\ntt,2.5\nfs\n", "no column tail_ns"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "t.csv"
    if text is not None:
        write(path, text)
    with pytest.raises(bench.BenchError, match=message):
        bench.model_tail(path)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="ngspice is not on PATH"):
        bench.run("* title\n.end\n", tmp_path / "run", ["x"])


def test_a_run_whose_control_section_fails_is_an_error(tmp_path):
    deck = "* broken\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet x = v(nowhere)\nprint x\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.run(deck, tmp_path / "run", ["x"])


# -----------------------------------------------------------------------------
# Sensor decks on ideal stand-ins
# -----------------------------------------------------------------------------

# Each stand-in has SN as C to ground with R across it, reset while EN_B is
# high, and an inverter that trips at exactly 0.8 V. A pulse of width w and
# 100 ps edges carries the charge of w + 0.1 ns at full amplitude.

TRIP = 0.8
EDGE = 0.1e-9


def hand_threshold(capacitance, resistance, width):
    tau = resistance * capacitance
    return TRIP / (resistance * (1 - math.exp(-(width + EDGE) / tau))) * 1e6


@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory):
    from conftest import ROOT

    out = tmp_path_factory.mktemp("ideal")
    jobs = []
    for cell in ("sensor_ideal", "sensor_ideal_slow", "sensor_ideal_below_ceiling", "sensor_ideal_above_ceiling"):
        for name, figures in (("pulse", PULSE), ("recovery", RECOVERY), ("dark", DARK)):
            jobs.append((out / cell / name, ROOT / "benches" / "optical_sensor" / f"{name}.sp",
                         ROOT / "tests" / "cases" / f"{cell}.spice", "tt", 27, 1.8, figures))
    results = bench.run_many(jobs, min(8, os.cpu_count() or 1))
    return {(folder.parent.name, folder.name): figures for folder, figures in results.items()}


@pytest.mark.parametrize("width, figure", [(5e-9, "threshold_5ns_ua"), (10e-9, "threshold_10ns_ua"),
                                           (100e-9, "threshold_100ns_ua")])
@pytest.mark.parametrize("cell, capacitance, resistance", [
    ("sensor_ideal_slow", 2e-15, 1e18),
    ("sensor_ideal", 2e-15, 4e6),
])
def test_pulse_thresholds_match_the_hand_calculation(ideal_runs, cell, capacitance, resistance, width, figure):
    expected = hand_threshold(capacitance, resistance, width)
    assert expected <= ideal_runs[(cell, "pulse")][figure] <= expected * 1.02 * 1.005


def test_sense_capacitance_is_the_node_capacitance(ideal_runs):
    assert ideal_runs[("sensor_ideal_slow", "pulse")]["sense_capacitance_ff"] == pytest.approx(2.0, rel=0.01)


def test_a_threshold_just_under_the_ceiling_is_printed(ideal_runs):
    expected = TRIP / 42.1e3 * 1e6
    for figure in PULSE[:3]:
        assert expected <= ideal_runs[("sensor_ideal_below_ceiling", "pulse")][figure] < 20.0


def test_a_threshold_just_over_the_ceiling_prints_the_ceiling(ideal_runs):
    for figure in PULSE[:3]:
        assert ideal_runs[("sensor_ideal_above_ceiling", "pulse")][figure] == 20.0


def test_recovery_width_and_tail_match_the_hand_calculation(ideal_runs):
    tau, plateau = 4e6 * 2e-15, 0.5e-6 * 4e6
    tail = tau * math.log(plateau / TRIP)
    fall = tau * math.log(plateau / (plateau - TRIP))
    figures = ideal_runs[("sensor_ideal", "recovery")]
    assert figures["tail_ns"] == pytest.approx(tail * 1e9, abs=0.1)
    assert figures["alarm_width_us"] == pytest.approx((100e-9 - fall + tail) * 1e6, abs=0.2e-3)


def test_no_recovery_within_the_ceiling_prints_the_ceiling(ideal_runs):
    assert ideal_runs[("sensor_ideal_slow", "recovery")] == {"alarm_width_us": 1000.0, "tail_ns": 1e6}


def test_no_alarm_from_the_recovery_pulse_prints_zero(ideal_runs):
    assert ideal_runs[("sensor_ideal_above_ceiling", "recovery")] == {"alarm_width_us": 0.0, "tail_ns": 0.0}


def test_dark_trip_point_is_the_inverter_threshold(ideal_runs):
    figures = ideal_runs[("sensor_ideal", "dark")]
    assert figures["trip_point_mv"] == pytest.approx(TRIP * 1e3, abs=3)
    assert figures["margin_mv"] == pytest.approx(figures["trip_point_mv"] - figures["sn_10us_mv"])


def test_points_cover_every_corner_temperature_and_supply():
    points = list(bench.points())
    assert len(points) == 45 == len(set(points))
    assert points[0] == ("tt", -40, 1.62) and points[-1] == ("fs", 125, 1.98)
