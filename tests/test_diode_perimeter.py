# =============================================================================
# tests/test_diode_perimeter.py
# Diode perimeter check of the photodiode test cell
# =============================================================================

import pytest

from taclight.checks import diode_perimeter as dp


def run(cases, extracted, cell="photodiode"):
    return dp.check(cases / "diodes_schematic.spice", cases / extracted, cell)


def test_equal_perimeters_pass(cases):
    assert run(cases, "diodes_extracted.spice") == []


def test_perimeter_within_one_percent_passes(cases):
    assert run(cases, "diodes_perim_close.spice") == []


@pytest.mark.parametrize("extracted, value", [("diodes_perim_over.spice", "8.09"),
                                              ("diodes_perim_under.spice", "7.91")])
def test_perimeter_just_past_one_percent_fails(cases, extracted, value):
    failures = run(cases, extracted)
    assert len(failures) == 1
    assert f"perimeter {value} um in the layout and 8 um in the schematic" in failures[0]


def test_missing_diode_fails(cases):
    assert run(cases, "diodes_one_missing.spice") == [
        "photodiode: no extracted sky130_fd_pr__diode_pw2nd_05v5 from VNB to ND"]


def test_swapped_terminals_fail_both_ways(cases):
    failures = run(cases, "diodes_swapped.spice")
    assert "photodiode: no extracted sky130_fd_pr__diode_pw2nd_05v5 from VNB to ND" in failures
    assert "photodiode: extracted sky130_fd_pr__diode_pw2nd_05v5 from ND to VNB is not in the schematic" in failures


@pytest.mark.parametrize("extracted, message", [("diodes_no_perim.spice", "has no perim"),
                                                ("diodes_garbled_perim.spice", "is not a number"),
                                                ("nokit_missing.spice", "nokit_missing.spice: not found"),
                                                ("garbled_stream.txt", "no complete .subckt photodiode")])
def test_unusable_netlist_fails(cases, extracted, message):
    with pytest.raises(dp.DiodeCheckError, match=message):
        run(cases, extracted)


def test_cell_without_diodes_fails(cases):
    with pytest.raises(dp.DiodeCheckError, match="holds no kit diode"):
        dp.check(cases / "diodes_none.spice", cases / "diodes_none.spice", "tap_row")


def test_command_line_exit_codes(cases, capsys):
    schematic = str(cases / "diodes_schematic.spice")
    assert dp.main([schematic, str(cases / "diodes_extracted.spice"), "photodiode"]) == 0
    assert dp.main([schematic, str(cases / "diodes_perim_over.spice"), "photodiode"]) == 1
    assert dp.main([schematic, str(cases / "nokit_missing.spice"), "photodiode"]) == 2
    assert "FAIL" in capsys.readouterr().out
