# =============================================================================
# tests/test_grid.py
# Manufacturing grid and the row's laygo2 grids
# =============================================================================

import laygo2
import pytest

from taclight.export import gds
from taclight.tech import grids
from taclight.tech import rules as r
from taclight.tech.templates import box


def test_values_on_the_grid_pass():
    assert r.check_grid(1005) == 1005
    assert r.check_grid(-5) == -5
    assert r.snap(1007) == 1005 and r.snap(1008) == 1010


@pytest.mark.parametrize("value", [1004, 1006, 2.5, 1005.5])
def test_values_just_off_the_grid_fail(value):
    with pytest.raises(ValueError, match="off the 5 nm"):
        r.check_grid(value)


def test_shape_off_the_grid_fails_in_export():
    design = laygo2.object.database.Design(name="offgrid", libname="test")
    rect = box(0, 0, 170, 170, "li1")
    rect.xy[1][0] = 172
    design.append(rect)
    with pytest.raises(gds.ExportError, match="off the 5 nm grid"):
        gds.to_layout(design)


def test_row_grids_follow_the_kit_tracks():
    assert grids.site[1, 1].tolist() == [460, 2720]
    assert grids.li1[0, 0].tolist() == [230, 170]
    assert grids.li1[2, 3].tolist() == [1150, 1190]
    assert grids.met1[1, 1].tolist() == [510, 510]
    assert grids.sites(4600) == 10 and grids.sites(4601) == 11


def test_rule_values_carry_deck_names():
    assert r.DIFF_SPACE == 270 and r.DIFF_SPACE.name == "difftap.3"
    assert all(name for _, _, name in r.table())
