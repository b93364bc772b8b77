# =============================================================================
# tests/test_monitor_bias.py
# Monitor bias corners, decks, departures, targets and one run
# =============================================================================

import pytest

from taclight import bench
from taclight.monitor import bias

NETLIST = "cells/monitor_bias/monitor_bias.spice"


@pytest.fixture
def deck(root):
    return (root / "benches" / "monitor" / "bias.sp").read_text()


# -----------------------------------------------------------------------------
# Corner models
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("process, passive, rescap", [
    ("ss", "high", "res_high__cap_high"), ("ff", "low", "res_low__cap_low"),
    ("tt", "nom", "res_typical__cap_typical"), ("sf", "nom", "res_typical__cap_typical"),
])
def test_corner_models_pair_the_passives_the_lock_gives(process, passive, rescap):
    lines = bias.corner_models(process)
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert any(path.endswith(f"continuous/parameters_fet_{process}.spice") for path in includes)
    assert any(path.endswith(f"continuous/parameters_res_{passive}.spice") for path in includes)
    assert any(path.endswith(f"continuous/parameters_cap_{passive}.spice") for path in includes)
    assert any(path.endswith(f"rescap/{rescap}.spice") for path in includes)
    assert sum("parameters_res_" in path or "parameters_cap_" in path for path in includes) == 2
    assert ".param corner_factor=1" in lines


@pytest.mark.parametrize("process", ["nokit", "xx", "TT", ""])
def test_corner_models_refuse_an_unknown_corner(process):
    with pytest.raises(bias.BiasError, match="unknown process corner"):
        bias.corner_models(process)


def test_corner_models_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bias.BiasError, match="PDK_ROOT is not set"):
        bias.corner_models("tt")


def test_corner_models_fail_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bias.BiasError, match="combined model library is missing"):
        bias.corner_models("tt")


@pytest.mark.parametrize("library, message", [
    (".lib ff\n.include continuous/a.spice\n.endl ff\n", "no section tt"),
    (".lib tt\n.include continuous/none.spice\n.endl tt\n", "none.spice: model file not found"),
])
def test_corner_models_fail_on_a_garbled_kit(tmp_path, library, message):
    folder = tmp_path / bias.COMBINED
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(library)
    with pytest.raises(bias.BiasError, match=message):
        bias.corner_models("tt", pdk_root=tmp_path)


# -----------------------------------------------------------------------------
# Deck composition
# -----------------------------------------------------------------------------

def test_compose_puts_the_corner_models_in_place_of_the_decks_lib(deck, root):
    lines = bias.compose(deck, root / NETLIST, "ss", 125, 1.98).splitlines()
    assert lines[0] == "* monitor bias bench"
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert ".temp 125" in lines and f".include {(root / NETLIST).resolve()}" in lines
    assert ".param vdd = 1.98" in lines and ".param vdd = 1.8" not in lines
    assert any(line.endswith("parameters_res_high.spice") for line in lines)
    assert lines.index(".temp 125") < lines.index(".param vdd = 1.98")


@pytest.mark.parametrize("edit, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("*")), "title line"),
    (lambda text: "", "title line"),
    (lambda text: text.replace(".param vdd = 1.8", ""), "no '.param vdd'"),
])
def test_compose_refuses_a_garbled_deck(deck, root, edit, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.compose(edit(deck), root / NETLIST, "tt", 27, 1.8)


def test_compose_fails_on_a_missing_netlist(deck, tmp_path):
    with pytest.raises(bias.BiasError, match="netlist not found"):
        bias.compose(deck, tmp_path / "none.spice", "tt", 27, 1.8)


# -----------------------------------------------------------------------------
# Departures from tt
# -----------------------------------------------------------------------------

def point(process, temp, iptat, iconst, vring, vgn, vgp, vdd=1.8):
    return {"process": process, "temp": temp, "vdd": vdd, "iptat_na": iptat, "iconst_na": iconst,
            "vring_v": vring, "vgn_v": vgn, "vgp_v": vgp}


def test_departures_are_taken_against_tt_at_the_same_point():
    rows = bias.departures([point("ss", 27, 190.0, 330.0, 1.38, 0.81, 0.79),
                            point("tt", 27, 200.0, 300.0, 1.40, 0.80, 0.80),
                            point("tt", -40, 160.0, 330.0, 1.39, 0.64, 0.64),
                            point("ff", -40, 176.0, 297.0, 1.40, 0.62, 0.65)])
    ss, tt, _, ff = rows
    assert [tt[key] for key in tt if "_dep_" in key] == [0.0] * 5
    assert ss["iptat_na_dep_pct"] == pytest.approx(-5.0) and ss["iconst_na_dep_pct"] == pytest.approx(10.0)
    assert ss["vring_v_dep_mv"] == pytest.approx(-20.0) and ss["vgn_v_dep_mv"] == pytest.approx(10.0)
    assert ss["vgp_v_dep_mv"] == pytest.approx(-10.0)
    assert ff["iptat_na_dep_pct"] == pytest.approx(10.0) and ff["iconst_na_dep_pct"] == pytest.approx(-10.0)
    assert ff["vring_v_dep_mv"] == pytest.approx(10.0) and ff["vgp_v_dep_mv"] == pytest.approx(10.0)


def test_departures_fail_without_a_tt_row_at_the_point():
    with pytest.raises(bias.BiasError, match="no tt row at -40 C, 1.8 V"):
        bias.departures([point("tt", 27, 200.0, 300.0, 1.4, 0.8, 0.8), point("ss", -40, 190.0, 330.0, 1.4, 0.8, 0.8)])


@pytest.mark.parametrize("iptat, iconst", [(0.0, 300.0), (200.0, 0.0), (-1.0, 300.0)])
def test_departures_fail_on_a_tt_current_that_is_not_positive(iptat, iconst):
    with pytest.raises(bias.BiasError, match="tt i"):
        bias.departures([point("tt", 27, iptat, iconst, 1.4, 0.8, 0.8)])


# -----------------------------------------------------------------------------
# Targets
# -----------------------------------------------------------------------------

def target_row(process="tt", **figures):
    row = {"process": process, "temp": 27, "vdd": 1.8, **{name: 0 for name, _, _ in bias.LIMITS}}
    row.update(figures)
    return row


@pytest.mark.parametrize("name, past, inside", [
    ("iptat_supply_pct_v", 2.01, 1.99), ("iptat_supply_pct_v", -2.01, -1.99),
    ("iconst_supply_pct_v", 2.01, 1.99), ("iconst_supply_pct_v", -2.01, -1.99),
    ("vring_supply_mv", 8.01, 7.99), ("vgn_supply_mv", 8.01, 7.99), ("vgp_supply_mv", 8.01, 7.99),
    ("step_rings", 1, 0),
])
def test_each_target_misses_just_past_its_limit_and_not_inside(name, past, inside):
    found = bias.misses([target_row(**{name: past})])
    assert len(found) == 1 and found[0].startswith(f"{name} = {past:.4g} at tt, 27 C, 1.8 V")
    assert bias.misses([target_row(**{name: inside})]) == []


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_misses_name_each_row_past_the_limit(order):
    rows = [target_row(order[0], vring_supply_mv=9.0), target_row("tt"), target_row(order[1], vring_supply_mv=8.5)]
    assert bias.misses(rows) == [f"vring_supply_mv = 9 at {order[0]}, 27 C, 1.8 V (x at most 8)",
                                 f"vring_supply_mv = 8.5 at {order[1]}, 27 C, 1.8 V (x at most 8)"]


def test_misses_fail_on_a_missing_figure():
    row = target_row("ss")
    del row["vgp_supply_mv"]
    with pytest.raises(bias.BiasError, match="no figure vgp_supply_mv at ss"):
        bias.misses([target_row(), row])


@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (2.0, 3.0, 1.0), (3.0, 1.0, 2.0), (2.0, 1.0, 3.0)])
@pytest.mark.parametrize("sense", ["max", "min"])
def test_extreme_picks_the_greatest_or_least_row(values, sense):
    rows = [{"process": process, "x": value} for process, value in zip(("ss", "tt", "ff"), values)]
    row, value = bias.extreme(rows, "x", sense)
    assert value == (max if sense == "max" else min)(values) and row["x"] == value


def test_extreme_refuses_an_unknown_sense():
    with pytest.raises(bench.BenchError, match="sense"):
        bias.extreme([{"x": 1.0}], "x", "abs")


def test_table_header_names_generator_and_command(tmp_path):
    path = tmp_path / "bias.csv"
    bias.write_table([{"process": "tt", "temp": 27, "vdd": 1.8, "iptat_na": 199.123456789, "step_rings": 0}],
                     path, "make monitor-bias")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by taclight/monitor/bias.py (make monitor-bias);")
    assert lines[1:] == ["process,temp,vdd,iptat_na,step_rings", "tt,27,1.8,199.123,0"]


# -----------------------------------------------------------------------------
# One run of the bias bench
# -----------------------------------------------------------------------------

def test_bias_bench_at_tt_27_c_1v8(root, tmp_path):
    key, figures = bias.run_point(("bias", tmp_path / "b", str(root / NETLIST), "tt", 27, 1.8))
    assert key == ("bias", "tt", 27, 1.8)
    assert 195 <= figures["iptat_na"] <= 205 and 320 <= figures["iconst_na"] <= 336
    assert 1.37 <= figures["vring_v"] <= 1.40
    assert 0.74 <= figures["vgn_v"] <= 0.76 and 0.84 <= figures["vgp_v"] <= 0.86
    assert abs(figures["iptat_supply_pct_v"]) < 2 and abs(figures["iconst_supply_pct_v"]) < 2
    assert figures["vring_supply_mv"] < 8


def test_misses_refuse_an_unknown_sense():
    with pytest.raises(bias.BiasError, match="not abs, max or min"):
        bias.misses([{"process": "tt", "temp": 27, "vdd": 1.8, "x": 1.0}], (("x", "above", 0.0),))
