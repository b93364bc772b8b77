# =============================================================================
# tests/test_cell_size.py
# Boundary check that stands in for the width and height rows
# =============================================================================

import klayout.db as kdb
import pytest

from taclight.checks import cell_size


def write(path, width, height, boundaries=1):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("optical_sensor")
    index = layout.layer(235, 4)
    for _ in range(boundaries):
        top.shapes(index).insert(kdb.Box(0, 0, width, height))
    top.shapes(layout.layer(64, 20)).insert(kdb.Box(-190, 1305, width + 190, height + 190))
    layout.write(str(path))
    return path


@pytest.fixture
def limits(root):
    return root / "signoff" / "optical_sensor.limits.toml"


def test_twelve_sites_one_row_pass(tmp_path, limits):
    failures, width, height = cell_size.check(write(tmp_path / "a.gds", 5520, 2720), "optical_sensor", limits)
    assert failures == [] and (width, height) == (5.52, 2.72)


def test_thirteen_sites_fail(tmp_path, limits):
    failures, *_ = cell_size.check(write(tmp_path / "a.gds", 5980, 2720), "optical_sensor", limits)
    assert failures == ["width 5.98 um is over 5.52 um"]


def test_height_just_over_a_row_fails(tmp_path, limits):
    failures, *_ = cell_size.check(write(tmp_path / "a.gds", 4600, 2725), "optical_sensor", limits)
    assert failures == ["height 2.725 um is over 2.72 um"]


def test_width_off_the_site_grid_fails(tmp_path, limits):
    failures, *_ = cell_size.check(write(tmp_path / "a.gds", 4605, 2720), "optical_sensor", limits)
    assert len(failures) == 1 and "whole number of 460 nm sites" in failures[0]


@pytest.mark.parametrize("boundaries", [0, 2])
def test_missing_or_doubled_boundary_fails(tmp_path, limits, boundaries):
    path = write(tmp_path / "a.gds", 4600, 2720, boundaries)
    with pytest.raises(cell_size.SizeCheckError, match="exactly one prBoundary"):
        cell_size.check(path, "optical_sensor", limits)


def test_missing_gds_fails(tmp_path, limits):
    assert cell_size.main([str(tmp_path / "none.gds"), "optical_sensor", str(limits)]) == 1


def test_garbled_gds_fails(cases, limits, capsys):
    assert cell_size.main([str(cases / "garbled_stream.txt"), "optical_sensor", str(limits)]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_limits_without_height_row_fail(tmp_path, cases):
    path = write(tmp_path / "a.gds", 4600, 2720)
    with pytest.raises(cell_size.SizeCheckError, match="no height row"):
        cell_size.check(path, "optical_sensor", cases / "limits_no_height.toml")


def test_wrong_cell_name_fails(tmp_path, limits):
    path = write(tmp_path / "a.gds", 4600, 2720)
    with pytest.raises(cell_size.SizeCheckError, match="no cell nokit_cell"):
        cell_size.boundary(path, "nokit_cell")
