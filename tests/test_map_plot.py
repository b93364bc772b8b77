# =============================================================================
# tests/test_map_plot.py
# Reading and drawing the laser fault map
# =============================================================================

import os
import subprocess
import sys

import pytest

from taclight.laser import map_plot
from taclight.laser.map_plot import Spot

COMMAND = "make fault-map (tt, 27 C, 1.8 V, 0.25 um grid)"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

SMALL_100NS = (
    Spot(2.5, -0.5, None, False, 0.8, False, False),
    Spot(6.0, -0.5, 2.9, False, None, False, True),
    Spot(9.5, -0.5, 1.7, False, 0.95, False, False),
    Spot(2.5, 1.36, None, False, 0.012, True, False),
    Spot(6.0, 1.36, 2.4, False, 0.31, False, False),
    Spot(9.5, 1.36, 0.35, True, 0.2, False, False),
    Spot(2.5, 3.22, None, False, 0.05, False, False),
    Spot(6.0, 3.22, 5.5, False, 1.2, False, False),
    Spot(9.5, 3.22, 3.1, False, 2.8, False, False),
)

SMALL_10NS = (
    Spot(2.5, -0.5, None, False, 2.4, False, False),
    Spot(6.0, -0.5, 8.5, False, 7.0, False, False),
    Spot(9.5, -0.5, 5.1, False, None, False, True),
    Spot(2.5, 1.36, None, False, 0.012, True, False),
    Spot(6.0, 1.36, 7.2, False, 0.95, False, False),
    Spot(9.5, 1.36, 0.35, True, 0.61, False, False),
    Spot(2.5, 3.22, None, False, 0.16, False, False),
    Spot(6.0, 3.22, 16.0, False, 3.7, False, False),
    Spot(9.5, 3.22, 9.2, False, 8.3, False, False),
)


def test_small_table_reads_back_exactly(cases):
    found = map_plot.read_map(cases / "fault_map_small.csv")
    assert found.boxes == (("optical_sensor", 0.0, 0.0, 5.06, 2.72),
                           ("sky130_fd_sc_hd__dfxtp_1", 5.06, 0.0, 12.42, 2.72))
    assert found.centre == (2.551, 2.006)
    assert list(found.widths) == [100.0, 10.0]
    assert found.widths[100.0] == SMALL_100NS
    assert found.widths[10.0] == SMALL_10NS


# -----------------------------------------------------------------------------
# Garbled tables
# -----------------------------------------------------------------------------

def _replace(old, new):
    def garble(text):
        assert old in text
        return text.replace(old, new, 1)
    return garble


def _drop_column(name):
    def garble(text):
        lines = text.splitlines()
        index = next(number for number, line in enumerate(lines) if line.startswith("x_um"))
        position = lines[index].split(",").index(name)
        for number in range(index, len(lines)):
            cells = lines[number].split(",")
            del cells[position]
            lines[number] = ",".join(cells)
        return "\n".join(lines) + "\n"
    return garble


def _header_only(text):
    return "".join(line for line in text.splitlines(keepends=True)
                   if line.startswith("#") or line.startswith("x_um"))


GARBLES = {
    "no rows": (_header_only, "no rows"),
    "comments only": (lambda text: "# boxes: a 0 0 1 1\n# centre: 0 0\n", "no column line"),
    "missing column": (_drop_column("alarm_ua_um2"), "no column alarm_ua_um2"),
    "word in a flip cell": (_replace("9.5,-0.5,100,7.387,1,1.9,", "9.5,-0.5,100,7.387,1,fast,"),
                            "flip_c0q0_ua_um2: 'fast'"),
    "bare '<='": (_replace(",<=0.012,", ",<=,"), "alarm_ua_um2: '<='"),
    "'<=' of a word": (_replace(",<=0.012,", ",<=low,"), "alarm_ua_um2: '<=low'"),
    "'>=' bound": (_replace(",<=0.012,", ",>=0.012,"), "alarm_ua_um2: '>=0.012'"),
    "empty cell": (_replace(",0.8,50,", ",,50,"), "alarm_ua_um2: ''"),
    "zero strength": (_replace(",0.8,50,", ",0,50,"), "not a positive number"),
    "nan strength": (_replace(",0.8,50,", ",nan,50,"), "not a positive number"),
    "width not a number": (_replace("2.5,-0.5,100,", "2.5,-0.5,100ns,"), "width_ns: '100ns'"),
    "width not positive": (_replace("2.5,-0.5,100,", "2.5,-0.5,-100,"), "width_ns -100"),
    "unprotected 2": (_replace(",29,1,1\n", ",29,1,2\n"), "unprotected is '2'"),
    "unprotected word": (_replace(",29,1,1\n", ",29,1,yes\n"), "unprotected is 'yes'"),
    "short row": (_replace(",29,1,1\n", ",29,1\n"), "cells expected"),
    "long row": (_replace(",29,1,1\n", ",29,1,1,1\n"), "cells expected"),
    "spot twice": (_replace("6,-0.5,100,", "2.5,-0.5,100,"), "twice at 100 ns"),
    "no boxes": (_replace("# boxes:", "# outlines:"), "no '# boxes:' header line"),
    "no centre": (_replace("# centre:", "# middle:"), "no '# centre:' header line"),
    "two centres": (_replace("# centre: 2.551 2.006\n", "# centre: 2.551 2.006\n# centre: 1 1\n"),
                    "two '# centre:'"),
    "box of four fields": (_replace("optical_sensor 0 0 5.06 2.72", "optical_sensor 0 5.06 2.72"),
                           "not a cell name and x1 y1 x2 y2"),
    "box with a word": (_replace("optical_sensor 0 0 5.06 2.72", "optical_sensor 0 0 wide 2.72"),
                        "'wide' is not a number"),
    "box without area": (_replace("optical_sensor 0 0 5.06 2.72", "optical_sensor 5.06 0 0 2.72"),
                         "has no area"),
    "centre of one number": (_replace("# centre: 2.551 2.006", "# centre: 2.551"), "is not x y"),
}


@pytest.mark.parametrize("name", GARBLES)
def test_garbled_table_fails(cases, tmp_path, name):
    garble, message = GARBLES[name]
    path = tmp_path / "fault_map_garbled.csv"
    path.write_text(garble((cases / "fault_map_small.csv").read_text()))
    with pytest.raises(map_plot.PlotError, match=message.replace("(", r"\(")) as error:
        map_plot.read_map(path)
    assert str(path) in str(error.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(map_plot.PlotError, match="table not found"):
        map_plot.read_map(tmp_path / "absent.csv")


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _is_png(path):
    return path.is_file() and path.read_bytes()[:8] == PNG_SIGNATURE and path.stat().st_size > 20000


def test_one_png_a_width(cases, tmp_path):
    status = map_plot.main([str(cases / "fault_map_small.csv"), "--out-dir", str(tmp_path / "maps"),
                            "--prefix", "fault_map", "--command", COMMAND])
    assert status == 0
    assert sorted(path.name for path in (tmp_path / "maps").iterdir()) == ["fault_map_100ns.png",
                                                                         "fault_map_10ns.png"]
    for path in (tmp_path / "maps").iterdir():
        assert _is_png(path), path


def test_same_picture_twice(cases, tmp_path):
    found = map_plot.read_map(cases / "fault_map_small.csv")
    for name in ("first.png", "second.png"):
        map_plot.draw(tmp_path / name, found.widths[10.0], found.boxes, found.centre, COMMAND, "10 ns")
    assert (tmp_path / "first.png").read_bytes() == (tmp_path / "second.png").read_bytes()


def test_no_spot_to_draw_fails(tmp_path):
    with pytest.raises(map_plot.PlotError, match="no spot"):
        map_plot.draw(tmp_path / "empty.png", (), (("cell", 0, 0, 1, 1),), (0.5, 0.5), COMMAND, "empty")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line_without_home(cases, root, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "MPLCONFIGDIR"}
    environment["HOME"] = str(tmp_path / "nonexistent")
    result = subprocess.run([sys.executable, "-m", "taclight.laser.map_plot", str(cases / "fault_map_small.csv"),
                             "--out-dir", str(tmp_path), "--prefix", "map", "--command", COMMAND],
                            cwd=root, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert not (tmp_path / "nonexistent").exists()
    assert _is_png(tmp_path / "map_100ns.png")
    assert _is_png(tmp_path / "map_10ns.png")


def test_command_line_error_is_one_line(cases, tmp_path, capsys):
    path = tmp_path / "fault_map_garbled.csv"
    path.write_text((cases / "fault_map_small.csv").read_text().replace(",29,1,1\n", ",29,1,2\n"))
    status = map_plot.main([str(path), "--out-dir", str(tmp_path), "--prefix", "map", "--command", COMMAND])
    error = capsys.readouterr().err
    assert status == 1
    assert error.startswith("map_plot: error: ") and error.count("\n") == 1
    assert not list(tmp_path.glob("*.png"))
