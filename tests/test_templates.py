# =============================================================================
# tests/test_templates.py
# Device, tap and via templates against hand-drawn shapes
# =============================================================================

import pytest

from taclight.tech import templates as t


def shapes(instance):
    return {name: (element.layer[0], element.xy.flatten().tolist())
            for name, element in instance.native_elements.items()}


# -----------------------------------------------------------------------------
# One contacted nmos, W = 420 nm, L = 150 nm
# -----------------------------------------------------------------------------

def test_contacted_nmos_shapes():
    # end region = 60 (licon.5c) + 170 (licon) + 55 (licon.11) = 285
    # diffusion  = 285 + 150 + 285 = 720 long, 420 wide
    # poly       = 130 (poly.8) beyond the diffusion top and bottom
    # licon rows = one, centred: (420 - 170) / 2 = 125
    # li1        = 80 (li.5) above and below the licon
    # nsdm       = 125 round the diffusion
    expected = {
        "diff":     ("diff",   [0, 0, 720, 420]),
        "poly0":    ("poly",   [285, -130, 435, 550]),
        "licon0_0": ("licon1", [60, 125, 230, 295]),
        "li0":      ("li1",    [60, 45, 230, 375]),
        "licon1_0": ("licon1", [490, 125, 660, 295]),
        "li1":      ("li1",    [490, 45, 660, 375]),
        "implant":  ("nsdm",   [-125, -125, 845, 545]),
    }
    assert shapes(t.nmos.generate(params={"w": 420, "l": 150})) == expected


def test_nmos_pins_name_source_drain_and_gate():
    pins = t.nmos.pins(params={"w": 420})
    assert {name: pin.netname for name, pin in pins.items()} == {"G0": "G", "SD0": "S", "SD1": "D"}


def test_pmos_has_nwell_of_minimum_width():
    layer, (x0, y0, x1, y1) = shapes(t.pmos.generate(params={"w": 420, "l": 150}))["nwell"]
    assert layer == "nwell"
    assert y1 - y0 >= 840 and x0 <= -180 and x1 >= 720 + 180


def test_two_fingers_share_the_drain():
    device = t.Mos("nmos", {"w": 420, "nf": 2})
    assert [device.region_net(k) for k in range(3)] == ["S", "D", "S"]
    assert device.length == 285 + 150 + 280 + 150 + 285


def test_dummies_lean_on_the_outer_regions():
    device = t.Mos("nmos", {"w": 420, "nf": 1, "dummies": 1})
    assert [device.gate_net(k) for k in range(3)] == ["DUMMY", "G", "DUMMY"]
    assert [device.region_net(k) for k in range(4)] == ["S", "S", "D", "D"]


@pytest.mark.parametrize("params, message", [
    ({"w": 240}, "no room for a contact"),
    ({"w": 420, "l": 100}, "is not a device"),
    ({"w": 423}, "off the 5 nm"),
    ({"l": 150}, "missing parameter"),
    ({"w": 420, "fingers": 2}, "unknown parameter"),
])
def test_bad_device_parameters_fail(params, message):
    with pytest.raises(ValueError, match=message):
        t.nmos.generate(params=params)


# -----------------------------------------------------------------------------
# Taps and vias
# -----------------------------------------------------------------------------

def test_ntap_has_contacts_nwell_and_nsdm():
    found = shapes(t.ntap.generate(params={"length": 800}))
    assert found["tap"] == ("tap", [0, 0, 800, 250])
    assert found["implant"][0] == "nsdm" and found["nwell"][0] == "nwell"
    assert [name for name in found if name.startswith("licon")] == ["licon0", "licon1"]


def test_short_tap_fails():
    with pytest.raises(ValueError, match="too short"):
        t.ptap.generate(params={"length": 300})


def test_li1_met1_via_meets_minimum_areas():
    found = shapes(t.via_li1_met1.generate(params={}))
    x0, y0, x1, y1 = found["met1_pad"][1]
    assert found["mcon0"][1] == [-85, -85, 85, 85]
    assert (x1 - x0) * (y1 - y0) >= 83000 and (x1 - x0) >= 170 + 2 * 30


def test_via_without_a_stack_fails():
    with pytest.raises(ValueError, match="no stack"):
        t.via_template("met2", "li1").generate(params={})
