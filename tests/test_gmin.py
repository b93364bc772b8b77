# =============================================================================
# tests/test_gmin.py
# Dark state of the sensor does not depend on gmin
# =============================================================================

import os

import pytest

from taclight import bench

GMIN_LINE = ".options gmin     = 1e-15"
CORNERS = (("tt", 27, 1.8), ("ss", 125, 1.62), ("ff", -40, 1.98), ("sf", -40, 1.62), ("fs", 125, 1.98))


@pytest.fixture(scope="module")
def dark_runs(tmp_path_factory):
    from conftest import ROOT

    netlist = ROOT / "build" / "extracted" / "optical_sensor.spice"
    assert netlist.is_file(), f"{netlist} is missing; make builds it with signoff extract"
    deck = (ROOT / "benches" / "optical_sensor" / "dark.sp").read_text()
    assert GMIN_LINE in deck, "the dark deck no longer states gmin on its own line"
    out = tmp_path_factory.mktemp("gmin")
    jobs = []
    for gmin in ("1e-15", "1e-16"):
        variant = out / f"dark_{gmin}.sp"
        variant.write_text(deck.replace(GMIN_LINE, f".options gmin     = {gmin}"))
        for process, temp, vdd in CORNERS:
            jobs.append((out / gmin / f"{process}_{temp}_{vdd}", variant, netlist, process, temp, vdd,
                         ("sn_10us_mv",)))
    results = bench.run_many(jobs, min(len(jobs), os.cpu_count() or 1))
    return {(folder.parent.name, folder.name): figures["sn_10us_mv"] for folder, figures in results.items()}


@pytest.mark.parametrize("process, temp, vdd", CORNERS)
def test_sn_at_10us_moves_less_than_5mv_for_a_decade_less_gmin(dark_runs, process, temp, vdd):
    point = f"{process}_{temp}_{vdd}"
    assert abs(dark_runs[("1e-15", point)] - dark_runs[("1e-16", point)]) < 5.0
