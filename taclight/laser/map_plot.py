# =============================================================================
# taclight/laser/map_plot.py
# Pictures of the laser fault map
# =============================================================================
#
# One PNG a pulse width from a table of fault_map.write_table(): the least
# flip strength over the held states, the least alarm strength, and the spots
# where Q flips without an earlier alarm, each over the outlines of the row's
# cells and with a marker at the photodiode's centre. The outlines and the
# centre come from the table's header lines
#
#   # boxes: optical_sensor 0 0 5.06 2.72; sky130_fd_sc_hd__dfxtp_1 5.06 0 12.42 2.72
#   # centre: 2.551 2.006

import argparse
import atexit
import csv
import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

# Matplotlib keeps a cache under HOME and warns on every run where it cannot
# write there, so an unwritable HOME gets a temporary folder instead, removed
# at exit.
if "MPLCONFIGDIR" not in os.environ and not os.access(os.environ.get("HOME", ""), os.W_OK):
    os.environ["MPLCONFIGDIR"] = tempfile.mkdtemp(prefix="taclight-matplotlib-")
    atexit.register(shutil.rmtree, os.environ["MPLCONFIGDIR"], ignore_errors=True)

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot
from matplotlib.collections import PatchCollection
from matplotlib.colors import LogNorm
from matplotlib.lines import Line2D
from matplotlib.patches import Patch, Rectangle

from taclight.laser import fault_map

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

FLIP_COLUMNS  = tuple(f"flip_c{clk}q{q}_ua_um2" for clk, q in fault_map.STATES)
UNIT          = "uA/um2"
SINGLE_TILE   = 1.0                  # tile of a map with a single spot, um

# figure, in inches
FIGURE_WIDTH  = 10.0
PANEL_WIDTH   = 7.6
PANEL_LEFT    = 0.8
PANEL_GAP     = 0.75                 # above each panel, for its title
LEGEND_HEIGHT = 1.55                 # below the panels, for the x label, legend and footer
TOP_HEIGHT    = 0.15                 # above the first panel, for the figure's title

# colours
COLOUR_MAP    = "viridis"
NOT_REACHED   = "0.82"
UNPROTECTED   = "#d62728"
ALARM_FIRST   = "#9ecae1"


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spot:
    """One spot at one width; strengths in uA/um2, None where not reached below the ceiling."""
    x: float
    y: float
    flip: object          # least over the held states
    flip_floor: bool      # a '<=' cell among the states: the least is at most flip
    alarm: object
    alarm_floor: bool
    unprotected: bool


@dataclass(frozen=True)
class FaultMap:
    widths: dict          # width in ns -> tuple of Spot, in table order
    boxes: tuple          # (cell, x1, y1, x2, y2) in um
    centre: tuple         # photodiode centre (x, y) in um


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


def _strength(text, where):
    """(value, at the floor) of a cell: a number, 'none' or '<=number'."""
    if text == "none":
        return None, False
    floor = text is not None and text.startswith("<=")
    try:
        value = float(text[2:] if floor else text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: '{text}' is neither a strength, 'none' nor '<=strength'") from None
    if not (math.isfinite(value) and value > 0):
        raise PlotError(f"{where}: strength '{text}' is not a positive number")
    return value, floor


def _header(lines, path):
    """Notes of the header lines: {'boxes': text, 'centre': text, ...}."""
    notes = {}
    for line in lines:
        name, colon, text = line.lstrip("#").strip().partition(":")
        if colon and name in ("boxes", "centre"):
            if name in notes:
                raise PlotError(f"{path}: two '# {name}:' header lines")
            notes[name] = text.strip()
    for name in ("boxes", "centre"):
        if name not in notes:
            raise PlotError(f"{path}: no '# {name}:' header line")
    return notes


def _boxes(text, path):
    boxes = []
    for part in text.split(";"):
        fields = part.split()
        where = f"{path}: boxes: '{part.strip()}'"
        if len(fields) != 5:
            raise PlotError(f"{where} is not a cell name and x1 y1 x2 y2")
        x1, y1, x2, y2 = (_number(field, where) for field in fields[1:])
        if not (x1 < x2 and y1 < y2):
            raise PlotError(f"{where} has no area")
        boxes.append((fields[0], x1, y1, x2, y2))
    return tuple(boxes)


def _centre(text, path):
    fields = text.split()
    if len(fields) != 2:
        raise PlotError(f"{path}: centre: '{text}' is not x y")
    return tuple(_number(field, f"{path}: centre") for field in fields)


def _spot(row, where):
    flips = [_strength(row[name], f"{where}: {name}") for name in FLIP_COLUMNS]
    found = [value for value, _ in flips if value is not None]
    alarm, alarm_floor = _strength(row["alarm_ua_um2"], f"{where}: alarm_ua_um2")
    if row["unprotected"] not in ("0", "1"):
        raise PlotError(f"{where}: unprotected is '{row['unprotected']}', not 0 or 1")
    return Spot(_number(row["x_um"], f"{where}: x_um"), _number(row["y_um"], f"{where}: y_um"),
                min(found, default=None), any(floor for _, floor in flips),
                alarm, alarm_floor, row["unprotected"] == "1")


def read_map(path):
    """The spots of every width of a fault map table, with the header's outlines and centre."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: table not found")
    lines = path.read_text().splitlines()
    notes = _header([line for line in lines if line.startswith("#")], path)
    reader = csv.DictReader(line for line in lines if line and not line.startswith("#"))
    if reader.fieldnames is None:
        raise PlotError(f"{path}: no column line and no rows")
    missing = [name for name in fault_map.COLUMNS if name not in reader.fieldnames]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    widths = {}
    for number, row in enumerate(reader, 1):
        where = f"{path}: row {number}"
        if None in row or None in row.values():
            raise PlotError(f"{where}: {len(reader.fieldnames)} cells expected")
        width = _number(row["width_ns"], f"{where}: width_ns")
        if not width > 0:
            raise PlotError(f"{where}: width_ns {width:g} is not positive")
        spot = _spot(row, where)
        if any((spot.x, spot.y) == (other.x, other.y) for other in widths.get(width, ())):
            raise PlotError(f"{where}: spot ({spot.x:g}, {spot.y:g}) um twice at {width:g} ns")
        widths.setdefault(width, []).append(spot)
    if not widths:
        raise PlotError(f"{path}: no rows")
    return FaultMap({width: tuple(spots) for width, spots in widths.items()},
                    _boxes(notes["boxes"], path), _centre(notes["centre"], path))


# -----------------------------------------------------------------------------
# Panels
# -----------------------------------------------------------------------------

def _pitch(values):
    ordered = sorted(set(values))
    return min((b - a for a, b in zip(ordered, ordered[1:])), default=None)


def _tiles(spots):
    """Tile size (dx, dy) of a map from the spacing of its spots."""
    dx, dy = _pitch(spot.x for spot in spots), _pitch(spot.y for spot in spots)
    return dx or dy or SINGLE_TILE, dy or dx or SINGLE_TILE


def _patches(spots, size):
    dx, dy = size
    return [Rectangle((spot.x - dx / 2, spot.y - dy / 2), dx, dy) for spot in spots]


def _colours(axes, spots, size, colour):
    """Spots as tiles of one colour."""
    axes.add_collection(PatchCollection(_patches(spots, size), facecolor=colour, edgecolor="none"))


def _outline(axes, boxes, centre):
    """Cell outlines, names and the photodiode centre over a panel."""
    for cell, x1, y1, x2, y2 in boxes:
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="black",
                                 linewidth=1.3, zorder=3))
        axes.text(x1 + 0.1, y2 - 0.1, cell, fontsize=7, ha="left", va="top", zorder=4,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.75, "pad": 1.5})
    axes.plot(*centre, marker="*", markersize=13, markerfacecolor="white", markeredgecolor="black",
              linestyle="none", zorder=5)


def _frame(axes, limits, title):
    (x1, x2), (y1, y2) = limits
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.set_aspect("equal")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=10, loc="left")


def _strength_panel(figure, axes, spots, size, value, floor, norm, label):
    """Tiles coloured by a strength, grey where not reached, with a colour bar."""
    reached = [spot for spot in spots if value(spot) is not None]
    _colours(axes, [spot for spot in spots if value(spot) is None], size, NOT_REACHED)
    tiles = PatchCollection(_patches(reached, size), cmap=COLOUR_MAP, norm=norm, edgecolor="none")
    tiles.set_array([value(spot) for spot in reached])
    axes.add_collection(tiles)
    floors = [spot for spot in reached if floor(spot)]
    if floors:
        axes.scatter([spot.x for spot in floors], [spot.y for spot in floors], marker="v", s=22,
                     facecolor="white", edgecolor="black", linewidth=0.6, zorder=2)
    bar = figure.colorbar(tiles, cax=axes.inset_axes([1.02, 0.0, 0.025, 1.0]))
    bar.set_label(f"{label} ({UNIT})", fontsize=8)


def _limits(spots, size, boxes):
    dx, dy = size
    xs = [spot.x - dx / 2 for spot in spots] + [spot.x + dx / 2 for spot in spots]
    ys = [spot.y - dy / 2 for spot in spots] + [spot.y + dy / 2 for spot in spots]
    xs += [x for _, x1, _, x2, _ in boxes for x in (x1, x2)]
    ys += [y for _, _, y1, _, y2 in boxes for y in (y1, y2)]
    return (min(xs), max(xs)), (min(ys), max(ys))


def _norm(spots):
    """Log scale over both strength panels, so that their colours compare."""
    values = [value for spot in spots for value in (spot.flip, spot.alarm) if value is not None]
    low, high = min(values, default=1.0), max(values, default=1.0)
    if not high > low:
        low, high = low / 2, high * 2
    return LogNorm(low, high)


def _legend():
    return [Patch(facecolor=NOT_REACHED, label="not reached below the ceiling"),
            Line2D([], [], marker="v", markersize=6, markerfacecolor="white", markeredgecolor="black",
                   linestyle="none", label="event already at the search floor ('<=' in the table)"),
            Line2D([], [], marker="*", markersize=11, markerfacecolor="white", markeredgecolor="black",
                   linestyle="none", label="photodiode centre"),
            Patch(facecolor=UNPROTECTED, label="unprotected: Q flips, no earlier alarm"),
            Patch(facecolor=ALARM_FIRST, label="protected: the alarm at a lower strength")]


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def draw(path_png, spots, boxes, centre, command, title):
    """One PNG of one width: flip strength, alarm strength and unprotected spots, stacked."""
    if not spots:
        raise PlotError(f"{path_png}: no spot to draw")
    size = _tiles(spots)
    limits = _limits(spots, size, boxes)
    (x1, x2), (y1, y2) = limits
    panel_height = PANEL_WIDTH * (y2 - y1) / (x2 - x1)
    height = TOP_HEIGHT + 3 * (PANEL_GAP + panel_height) + LEGEND_HEIGHT
    figure = pyplot.figure(figsize=(FIGURE_WIDTH, height))
    panels = [figure.add_axes([PANEL_LEFT / FIGURE_WIDTH,
                               (LEGEND_HEIGHT + (2 - index) * (PANEL_GAP + panel_height)) / height,
                               PANEL_WIDTH / FIGURE_WIDTH, panel_height / height])
              for index in range(3)]
    norm = _norm(spots)

    _strength_panel(figure, panels[0], spots, size, lambda spot: spot.flip, lambda spot: spot.flip_floor,
                    norm, "least flip strength")
    _frame(panels[0], limits, "Least strength that flips Q, over the four held states")
    _strength_panel(figure, panels[1], spots, size, lambda spot: spot.alarm, lambda spot: spot.alarm_floor,
                    norm, "least alarm strength")
    _frame(panels[1], limits, "Least strength that raises the alarm")
    unprotected = [spot for spot in spots if spot.unprotected]
    _colours(panels[2], [spot for spot in spots if spot.flip is None and not spot.unprotected], size,
             NOT_REACHED)
    _colours(panels[2], [spot for spot in spots if spot.flip is not None and not spot.unprotected], size,
             ALARM_FIRST)
    _colours(panels[2], unprotected, size, UNPROTECTED)
    _frame(panels[2], limits, f"Unprotected spots: {len(unprotected)} of {len(spots)}")
    panels[2].set_xlabel("x (um)")
    for axes in panels:
        _outline(axes, boxes, centre)

    figure.suptitle(title, x=PANEL_LEFT / FIGURE_WIDTH, y=1 - 0.1 / height, ha="left", va="top", fontsize=12)
    figure.legend(handles=_legend(), loc="lower left", ncol=2, fontsize=8, frameon=False,
                  bbox_to_anchor=(PANEL_LEFT / FIGURE_WIDTH, 0.3 / height))
    figure.text(PANEL_LEFT / FIGURE_WIDTH, 0.1 / height, f"made by: {command}", fontsize=8,
                ha="left", va="bottom", color="0.3")
    path_png = Path(path_png)
    path_png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path_png, dpi=120, metadata={"Software": None})
    pyplot.close(figure)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one PNG a pulse width of a laser fault map table.")
    parser.add_argument("table", type=Path, help="table of fault_map.write_table()")
    parser.add_argument("--out-dir", type=Path, required=True, help="folder of the PNGs")
    parser.add_argument("--prefix", required=True, help="PNG names are PREFIX_<width>ns.png")
    parser.add_argument("--command", required=True, help="the command that made the map, for the footer")
    args = parser.parse_args(argv)
    try:
        found = read_map(args.table)
        for width, spots in found.widths.items():
            path = args.out_dir / f"{args.prefix}_{width:g}ns.png"
            draw(path, spots, found.boxes, found.centre, args.command,
                 f"Laser fault map, {width:g} ns pulse ({args.table.name})")
            print(f"map_plot: wrote {path}")
    except PlotError as error:
        print(f"map_plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
