# =============================================================================
# tests/test_junction_cap.py
# Diode junction capacitance, hand calculation against ngspice
# =============================================================================

import shutil

import pytest

from taclight.checks import junction_cap as jc

SCOPE = {"sw_test_cj": "1e-3"}


@pytest.fixture
def model_text(cases):
    return (cases / "junction_cap_model.spice").read_text()


def made_up(text):
    return jc.diode_parameters(text, "test_diode", SCOPE)


# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

def test_zero_bias_is_cj_area_plus_cjsw_perimeter(model_text):
    # 1e-15 F/um2 * 4 um2 + 1e-16 F/um * 8 um at tref
    parts = jc.junction_cap(made_up(model_text), 4, 8, 0, 30)
    assert parts.area == pytest.approx(4e-15)
    assert parts.perimeter == pytest.approx(0.8e-15)
    assert parts.total == pytest.approx(4.8e-15)


def test_zero_bias_kit_units():
    # 0.7408 fF/um2 * 4 um2 + 0.0988 fF/um * (0.7408 / 0.73802) * 8 um at tref
    parts = jc.junction_cap(jc.kit_parameters(), 4, 8, 0, 30)
    assert parts.total == pytest.approx(3.756577e-15, rel=1e-6)


def test_reverse_bias_and_temperature(model_text):
    # 10 C over tref: pb 0.60, php 0.12; (1 + 1.8 / 0.6) ** 0.5 = 2, (1 + 1.8 / 0.12) ** 0.25 = 2
    # area 1e-15 * 1.01 * 4 / 2, perimeter 1e-16 * 1.02 * 8 / 2
    parts = jc.junction_cap(made_up(model_text), 4, 8, 1.8, 40)
    assert parts.area == pytest.approx(2.02e-15)
    assert parts.perimeter == pytest.approx(0.408e-15)
    assert parts.total == pytest.approx(2.428e-15)


@pytest.mark.parametrize("edit, message", [(("+ mj = 0.5\n", ""), "has no mj"),
                                           (("+ tref = 30\n", ""), "has no tref"),
                                           (("pb = 0.61", "pb = 0.61*("), "cannot parse"),
                                           (("pb = 0.61", "pb = {0.61*offset}"), "no .param offset"),
                                           (("level = 3", "level = 1"), "level 3 tlevc 1 only")])
def test_unusable_model_raises(model_text, edit, message):
    assert edit[0] in model_text
    with pytest.raises(jc.JunctionCapError, match=message):
        made_up(model_text.replace(*edit))


def test_missing_corner_parameter_raises(model_text):
    with pytest.raises(jc.JunctionCapError, match="no .param sw_test_cj"):
        jc.diode_parameters(model_text, "test_diode", {})


# -----------------------------------------------------------------------------
# Comparison bound
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_twenty_percent_bound_both_ways(ratio, passed):
    assert jc.agree(2.5e-15, ratio * 2.5e-15) is passed


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def test_figure_read_from_output():
    text = "No. of Data Rows : 1\npd_cap_ff = 2.72109\nNote: Simulation executed from .control section\n"
    assert jc.parse_output(text) == pytest.approx(2.72109e-15)


@pytest.mark.parametrize("text, message", [
    ("No. of Data Rows : 1\nNote: Simulation executed\n", "0 'pd_cap_ff = ' lines"),
    ("pd_cap_ff = nan\n", "not a positive capacitance"),
    ("pd_cap_ff = \n", "is not a number"),
    ("pd_cap_ff = 2.7 fF\n", "0 'pd_cap_ff = ' lines"),
    ("Error: &pd_cap_ff: no such variable.\npd_cap_ff = 2.7\n", "no such variable")])
def test_garbled_output_raises(text, message):
    with pytest.raises(jc.JunctionCapError, match=message):
        jc.parse_output(text)


def test_missing_extracted_netlist_raises(tmp_path):
    with pytest.raises(jc.JunctionCapError, match="run `signoff extract signoff/primitives.toml photodiode`"):
        jc.simulate(root=tmp_path)


@pytest.mark.parametrize("text, message", [
    ("broken deck\n.include no_such_file.spice\n.end\n", "ngspice exited 1"),
    ("silent deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", "0 'pd_cap_ff = ' lines"),
])
def test_failed_or_silent_ngspice_raises(tmp_path, root, text, message):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(root / "tests" / "cases" / "diodes_extracted.spice", tmp_path / "build" / "extracted" / "photodiode.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(jc.JunctionCapError, match=message):
        jc.simulate(deck=deck, root=tmp_path)


def test_no_pdk_exits_two(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert jc.main([]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Extracted cell
# -----------------------------------------------------------------------------

def test_extracted_cell_agrees(root, capsys):
    extracted = root / "build" / "extracted" / "photodiode.spice"
    assert extracted.is_file(), f"{extracted} is missing; run `{jc.EXTRACT_COMMAND}` from {root}"
    assert jc.main([]) == 0
    out = capsys.readouterr().out
    assert out.startswith("junction_cap: PASS pd2nw 4 um2 8 um at 1.8 V, 27 C: hand ")
    assert "extracted cell .ac" in out and "ratio" in out
