# =============================================================================
# tests/test_monitor_hand_check.py
# Monitor bias hand values, device reading and comparisons
# =============================================================================

import math

import pytest

from taclight.hand_checks import HandCheckError
from taclight.monitor import hand_check as hc

BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19
LENGTHS = {"xr1": 45.7, "xrt": 219, "xrb": 394, "xrgn": 155, "xrgp": 175.8}


# -----------------------------------------------------------------------------
# Hand values
# -----------------------------------------------------------------------------

def test_xhigh_resistance_of_a_narrow_resistor_against_a_hand_number():
    width = 0.35 - 0.056 - 0.0672 * 0.34
    hand = 2000 * (45.7 - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    assert hc.xhigh_resistance(2000, 0.35, 45.7) == pytest.approx(hand, rel=1e-12, abs=0)


@pytest.mark.parametrize("width_um", [0.69, 1.41])
def test_xhigh_resistance_of_a_wide_resistor_has_no_crowding(width_um):
    width = width_um - 0.056
    hand = 2000 * (10 - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    assert hc.xhigh_resistance(2000, width_um, 10) == pytest.approx(hand, rel=1e-12, abs=0)


@pytest.mark.parametrize("width_um, length_um", [(0.056, 10), (0.05, 10), (0.35, 0.0592), (0.35, 0.01)])
def test_xhigh_resistance_below_the_offsets_fails(width_um, length_um):
    with pytest.raises(HandCheckError, match="below the model's offsets"):
        hc.xhigh_resistance(2000, width_um, length_um)


@pytest.mark.parametrize("width_um, length_um", [(0.1, 10), (0.35, 0.06)])
def test_xhigh_resistance_just_inside_the_offsets_is_positive(width_um, length_um):
    assert hc.xhigh_resistance(2000, width_um, length_um) > 0


def test_xhigh_resistance_fails_where_the_crowded_width_is_not_positive():
    with pytest.raises(HandCheckError):
        hc.xhigh_resistance(2000, 0.09, 10)


def test_ptat_current_against_a_hand_number():
    hand_na = 1.3 * BOLTZMANN * 300.15 / CHARGE * math.log(8) / 340e3 * 1e9
    assert hc.ptat_current(1.3, 27, 8, 340e3) * 1e9 == pytest.approx(hand_na, rel=1e-12, abs=0)
    assert hc.ptat_current(1.0, 27, 1.001, 1e-3) > 0


@pytest.mark.parametrize("n, ratio, resistance", [(1.3, 1, 340e3), (1.3, 0.5, 340e3), (1.3, 8, 0),
                                                  (1.3, 8, -340e3), (0.999, 8, 340e3)])
def test_ptat_current_refuses_impossible_inputs(n, ratio, resistance):
    with pytest.raises(HandCheckError, match="no PTAT current"):
        hc.ptat_current(n, 27, ratio, resistance)


def test_slope_factor():
    assert hc.slope_factor(4e-6, 1e-6) == pytest.approx(1.25) and hc.slope_factor(4e-6, 0) == 1
    for gm, gmbs in ((0, 1e-6), (-4e-6, 1e-6), (4e-6, -1e-9)):
        with pytest.raises(HandCheckError, match="no slope factor"):
            hc.slope_factor(gm, gmbs)


def test_sheet_resistance_is_read_from_the_kit():
    assert hc.sheet_resistance() == 2000.0


def test_sheet_resistance_fails_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(HandCheckError, match="parameter file not found"):
        hc.sheet_resistance()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(HandCheckError, match="PDK_ROOT is not set"):
        hc.sheet_resistance()


def test_sheet_resistance_fails_on_a_file_without_the_parameter(tmp_path):
    path = tmp_path / hc.SHEET_FILE
    path.parent.mkdir(parents=True)
    path.write_text(".param sw_sky130_fd_pr__res_high_po_rs = {1000.0}\n")
    with pytest.raises(HandCheckError, match="no res_xhigh_po sheet resistance"):
        hc.sheet_resistance(tmp_path)


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_devices_are_read_across_continuation_lines(cases):
    parts = hc.devices(cases / "monitor_devices.spice")
    assert set(parts) == set(hc.DEVICE_NAMES)
    assert parts["xmn1"] == {"W": 8.0, "L": 2.0, "m": 1.0} and parts["xmn2"] == {"W": 8.0, "L": 2.0, "m": 8.0}
    assert parts["xmpa"]["m"] == 2 and parts["xmpg"]["m"] == 2 and parts["xmnk"]["m"] == 1
    assert parts["xmpg2"] == {"W": 2.0, "L": 8.0, "m": 4.0}
    assert parts["xmng"]["m"] == 2 and parts["xrt"] == {"W": 0.35, "L": 219.0, "m": 1.0}
    assert {name: parts[name]["L"] for name in LENGTHS} == LENGTHS


def test_devices_of_the_cell_netlist(root):
    parts = hc.devices(root / "cells" / "monitor_bias" / "monitor_bias.spice")
    assert {name: parts[name]["L"] for name in LENGTHS} == LENGTHS
    assert parts["xmn2"]["m"] / parts["xmn1"]["m"] == 8
    assert parts["xmpg"]["m"] / parts["xmpo2"]["m"] == 2 and parts["xmpg2"]["m"] / parts["xmpo3"]["m"] == 2


def test_devices_fail_on_a_missing_instance_or_file(cases):
    with pytest.raises(HandCheckError, match="no instance xrgp"):
        hc.devices(cases / "monitor_devices_one_missing.spice")
    with pytest.raises(HandCheckError, match="netlist not found"):
        hc.devices(cases / "missing.spice")


def test_devices_fail_on_an_instance_without_a_width(cases, tmp_path):
    path = tmp_path / "no_width.spice"
    path.write_text((cases / "monitor_devices.spice").read_text().replace("W=0.35 L=219", "L=219"))
    with pytest.raises(HandCheckError, match="xrt has no W or L"):
        hc.devices(path)


# -----------------------------------------------------------------------------
# Comparisons
# -----------------------------------------------------------------------------

def figures(ptat=1.0, vring=1.0, vgn=1.0, vgp=1.0):
    """Figures that agree with the hand values of tests/cases/monitor_devices.spice, each scaled by its factor."""
    r = {name: hc.xhigh_resistance(2000, 0.35, length) for name, length in LENGTHS.items()}
    gm1, gmb1, idk, iconst, vref = 4e-6, 1.2e-6, 330e-9, 328e-9, 0.887
    id1 = hc.ptat_current(1 + gmb1 / gm1, 27, 8, r["xr1"]) * ptat
    ring = vref * (r["xrt"] + r["xrb"]) / r["xrb"] * vring
    return {"gm1": gm1, "gmb1": gmb1, "id1": id1, "idk": idk, "iconst": iconst, "vref": vref, "vring": ring,
            "vgn": 2 * iconst * r["xrgn"] * vgn, "vgp": ring - 2 * idk * r["xrgp"] * vgp}


def test_check_fails_where_rgn_takes_unequal_ptat_and_ctat_copies(cases, tmp_path):
    path = tmp_path / "unequal.spice"
    path.write_text((cases / "monitor_devices.spice").read_text().replace("+ L=8 W=2 nf=1 mult=4 m=4", "+ L=8 W=2 nf=1 mult=3 m=3"))
    with pytest.raises(HandCheckError, match="not a multiple of ICONST"):
        hc.check(path, figures(), 2000)


def test_check_passes_figures_that_agree(cases):
    lines = hc.check(cases / "monitor_devices.spice", figures(), 2000)
    assert len(lines) == 4 and all(line.endswith(("ratio 1.000", "ratio 1.0000")) for line in lines)
    assert "K 8," in lines[0]


@pytest.mark.parametrize("scale, message", [
    ({"ptat": 1.11}, "PTAT current"), ({"ptat": 0.89}, "PTAT current"),
    ({"vring": 1.031}, "VRING"), ({"vring": 0.969}, "VRING"),
    ({"vgn": 1.031}, "V_GN"), ({"vgn": 0.969}, "V_GN"),
    ({"vgp": 1.031}, "V_GP"), ({"vgp": 0.969}, "V_GP"),
])
def test_check_fails_just_past_each_tolerance(cases, scale, message):
    with pytest.raises(HandCheckError, match=f"^{message}: .* outside 1 \\+- "):
        hc.check(cases / "monitor_devices.spice", figures(**scale), 2000)


@pytest.mark.parametrize("scale", [{"ptat": 1.09}, {"ptat": 0.91}, {"vring": 1.029}, {"vring": 0.971},
                                   {"vgn": 1.029}, {"vgn": 0.971}, {"vgp": 1.029}, {"vgp": 0.971}])
def test_check_passes_just_inside_each_tolerance(cases, scale):
    assert len(hc.check(cases / "monitor_devices.spice", figures(**scale), 2000)) == 4
