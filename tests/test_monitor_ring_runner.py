# =============================================================================
# tests/test_monitor_ring_runner.py
# make monitor-ring: deck variants, the 0.05 ns comparison and the limits
# =============================================================================

from pathlib import Path

import pytest

from taclight.monitor import ring

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells/monitor/monitor.spice"


def test_the_fine_deck_drops_the_twins_and_takes_the_fine_step():
    coarse = ring.deck_text("ring", NETLIST, "tt", 27, 1.8)
    fine = ring.deck_text("ring", NETLIST, "tt", 27, 1.8, fine=True)
    assert ring.TRAN in coarse and ring.FINE_TRAN not in coarse
    assert ring.FINE_TRAN in fine and ring.TRAN not in fine
    assert "XT0" in coarse and "OUT_T0" in coarse
    assert "XT0" not in fine and "OUT_T" not in fine and "Bvr1" not in fine
    assert "v(OUT_CONST)" in fine and "vds_n" in fine


def test_a_deck_without_marked_twins_or_its_tran_line_cannot_be_refined(tmp_path, monkeypatch):
    (tmp_path / "benches" / "monitor").mkdir(parents=True)
    text = (ROOT / "benches/monitor/ring.sp").read_text()
    monkeypatch.setattr(ring, "ROOT", tmp_path)
    (tmp_path / "benches/monitor/ring.sp").write_text(text.replace(ring.TWINS_END, "* end"))
    with pytest.raises(ring.RingRunError, match="does not mark its twin rings"):
        ring.deck_text("ring", NETLIST, "tt", 27, 1.8, fine=True)
    (tmp_path / "benches/monitor/ring.sp").write_text(text.replace(ring.TRAN, "tran 1n 50u"))
    with pytest.raises(ring.RingRunError, match="to refine"):
        ring.deck_text("ring", NETLIST, "tt", 27, 1.8, fine=True)


def rows(skew=1.5):
    return [{"process": "tt", "temp": 27, "vdd": 1.8, "skew_ratio": skew},
            {"process": "ss", "temp": 27, "vdd": 1.8, "skew_ratio": 9.0}]


@pytest.mark.parametrize("coarse, passes", [(1.5 * 1.00099, True), (1.5 * 1.00101, False),
                                            (1.5 * 0.99901, True), (1.5 * 0.99899, False)])
def test_the_fine_comparison_holds_to_a_tenth_of_a_percent(coarse, passes):
    difference, ok = ring.fine_check(rows(coarse), {"skew_ratio": 1.5})
    assert ok is passes
    assert difference == pytest.approx(coarse / 1.5 - 1, abs=1e-12)


def test_the_fine_comparison_needs_its_point_and_figure():
    with pytest.raises(ring.RingRunError, match="no row at"):
        ring.fine_check(rows()[1:], {"skew_ratio": 1.5})
    with pytest.raises(ring.RingRunError, match="no skew_ratio"):
        ring.fine_check(rows(), {})


def good():
    return {"process": "tt", "temp": 27, "vdd": 1.8, "startup_us": 6.0, "sat_margin_n_v": 0.5,
            "sat_margin_p_v": 0.5, "n_sat_margin_v": 0.5, "p_sat_margin_v": 0.5, "swing_pct": 99.0,
            "n_edge_share": 0.8, "p_edge_share": 0.8}


@pytest.mark.parametrize("name, value", [("startup_us", 10.001), ("sat_margin_n_v", -0.001),
                                         ("sat_margin_p_v", -0.001), ("n_sat_margin_v", -0.001),
                                         ("p_sat_margin_v", -0.001), ("swing_pct", 94.99), ("n_edge_share", 0.499),
                                         ("p_edge_share", 0.499)])
def test_a_figure_just_past_its_limit_is_a_miss(name, value):
    row = dict(good(), **{name: value})
    found = ring.misses([good(), row])
    assert len(found) == 1 and found[0].startswith(f"{name} = ")


@pytest.mark.parametrize("name, value", [("startup_us", 10.0), ("sat_margin_n_v", 0.0), ("swing_pct", 95.0),
                                         ("n_edge_share", 0.5)])
def test_a_figure_at_its_limit_is_no_miss(name, value):
    assert ring.misses([dict(good(), **{name: value})]) == []


def test_a_missing_figure_fails():
    row = good()
    del row["p_edge_share"]
    with pytest.raises(ring.RingRunError, match="no figure p_edge_share"):
        ring.misses([row])
