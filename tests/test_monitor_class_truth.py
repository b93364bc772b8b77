# =============================================================================
# tests/test_monitor_class_truth.py
# Class truth of the skew reading: the starving devices at the mode drives
# =============================================================================

import csv
import os
from pathlib import Path

import pytest

from taclight.monitor import classes

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc/monitor_ring.csv"
RING = ROOT / "cells/monitor_ring/monitor_ring.spice"


@pytest.fixture(scope="module")
def truth():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the class truth needs the kit's models")
    return classes.truth(classes.read_drives(TABLE), RING)


def ring_rows():
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith("#")]
    return {(row["process"], int(row["temp"]), float(row["vdd"])): row for row in csv.DictReader(lines)}


def test_every_point_of_the_ring_table_is_classed(truth):
    assert set(truth) == set(ring_rows())
    assert {process for process, _, _ in truth} == set(classes.CLASSES)


def test_each_corner_keeps_the_class_the_readout_assumes(truth):
    changed = [f"{process}, {temp} C, {vdd} V: {found} (skew {skew:.3f}), assumed {classes.CLASSES[process]}"
               for (process, temp, vdd), (skew, found, _, _) in sorted(truth.items())
               if found != classes.CLASSES[process]]
    assert not changed, "\n".join(changed)


def test_tt_is_its_own_reference(truth):
    for (process, _, _), (skew, _, _, _) in truth.items():
        if process == "tt":
            assert skew == 1.0


def test_the_ring_periods_lean_the_same_way_as_the_currents(truth):
    # A second simulation of the same skew: the MODE n over MODE p period ratio
    # of the constant-current ring falls where I_n / I_p rises, so the ring's
    # skew against tt is the inverse ratio of the periods. It must lean the same
    # way as the currents' wherever they lean by more than 10 %, and agree
    # within a factor of 1.5, which a swapped sense or a factor of 2 would break.
    rows = ring_rows()
    for (process, temp, vdd), (skew, found, _, _) in truth.items():
        if process == "tt":
            continue
        ring_skew = float(rows[("tt", temp, vdd)]["skew_ratio"]) / float(rows[(process, temp, vdd)]["skew_ratio"])
        if not 1 / 1.1 < skew < 1.1:
            assert (ring_skew > 1) == (skew > 1), (process, temp, vdd, skew, ring_skew)
        assert 1 / 1.5 < ring_skew / skew < 1.5, (process, temp, vdd, skew, ring_skew)
