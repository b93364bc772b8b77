# =============================================================================
# tests/test_layout.py
# Optical sensor generator and its size file
# =============================================================================

import importlib.util

import klayout.db as kdb
import pytest


@pytest.fixture(scope="module")
def sensor():
    from conftest import ROOT

    spec = importlib.util.spec_from_file_location("sensor_layout", ROOT / "cells" / "optical_sensor" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_sizes_give_a_row_cell(sensor, tmp_path, capsys):
    out = tmp_path / "optical_sensor.gds"
    assert sensor.main(["--out", str(out)]) == 0
    assert "2.72 um" in capsys.readouterr().out

    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.cell("optical_sensor")
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    assert {"EN_B", "ALARM_B", "VPWR", "VGND", "VPB", "VNB", "SN"} <= labels
    boundary = [shape.bbox() for shape in top.shapes(layout.find_layer(235, 4)).each()]
    assert len(boundary) == 1 and boundary[0].height() == 2720 and boundary[0].width() <= 11 * 460


def test_sn_diffusion_has_the_source_area(sensor, root):
    sizes = sensor.read_sizes(root / "cells" / "optical_sensor" / "sizes.toml")
    cell, _ = sensor.generate(sizes)
    layout = cell.layout()
    top = layout.top_cell()
    diff = kdb.Region(top.shapes(layout.find_layer(65, 20)))
    poly = kdb.Region(top.shapes(layout.find_layer(66, 20)))
    sn = max((diff - poly).merged().each(), key=lambda piece: piece.area())
    assert 0 <= sn.area() - sizes["MS"]["source_area"] < 5 * (420 + 555)  # one grid step of the right edge
    assert layout.find_layer(81, 23) is None, "the SN diffusion is a source, not a diode"


def test_pins_sit_on_li1_track_crossings(sensor, root):
    cell, _ = sensor.generate(sensor.read_sizes(root / "cells" / "optical_sensor" / "sizes.toml"))
    for name in ("EN_B", "ALARM_B"):
        (x0, y0), (x1, y1) = cell.design.pins[name].xy.tolist()
        assert ((x0 + x1) // 2 - 230) % 460 == 0 and ((y0 + y1) // 2 - 170) % 340 == 0, name


@pytest.mark.parametrize("case, message", [
    ("sizes_missing.toml", "size file not found"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_no_ms.toml", r"no \[MS\] table"),
    ("sizes_no_length.toml", r"\[MP\] has no l"),
    ("sizes_off_grid.toml", "off the 5 nm"),
    ("sizes_no_area.toml", r"\[MS\] has no source_area"),
    ("sizes_bad_fingers.toml", r"\[MN\] MN.fingers 2.5 is not a whole number"),
    ("sizes_unknown_key.toml", r"\[MD\] has unknown key\(s\) fingers"),
])
def test_bad_size_files_fail_with_a_clear_error(sensor, cases, case, message):
    with pytest.raises(sensor.SizeError, match=message):
        sensor.read_sizes(cases / case)


def test_bad_size_file_fails_on_the_command_line(sensor, cases, tmp_path, capsys):
    assert sensor.main(["--sizes", str(cases / "sizes_garbled.toml"), "--out", str(tmp_path / "x.gds")]) == 2
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("case", ["sizes_long_ms.toml", "sizes_large_area.toml"])
def test_too_long_ms_fails_the_site_limit(sensor, cases, case):
    with pytest.raises(sensor.SizeError, match="more than 11"):
        sensor.generate(sensor.read_sizes(cases / case))


@pytest.mark.parametrize("case, message", [
    ("sizes_wide_mp.toml", "reach the gate contact band"),
    ("sizes_three_fingers.toml", "MN has 3 fingers; the row draws 1 or 2"),
    ("sizes_small_area.toml", "below the .* nm2 that its contact region takes"),
    ("sizes_mn_590.toml", "MN at w = 590 nm runs its li1 within li.3 of a rail or the gate contacts"),
])
def test_sizes_that_do_not_fit_the_row_fail(sensor, cases, case, message):
    with pytest.raises(sensor.SizeError, match=message):
        sensor.generate(sensor.read_sizes(cases / case))


def test_widest_single_contact_mn_fits(sensor, cases):
    cell, width = sensor.generate(sensor.read_sizes(cases / "sizes_mn_580.toml"))
    layout = cell.layout()
    li1 = kdb.Region(layout.top_cell().shapes(layout.find_layer(67, 20))).merged()
    assert width == 11 * 460 and li1.space_check(170).is_empty()


def test_device_the_template_refuses_fails_cleanly(sensor, cases, tmp_path, capsys):
    assert sensor.main(["--sizes", str(cases / "sizes_narrow_md.toml"), "--out", str(tmp_path / "x.gds")]) == 2
    assert "no room for a contact" in capsys.readouterr().err
