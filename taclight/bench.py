# =============================================================================
# taclight/bench.py
# Own ngspice runs of the bench decks
# =============================================================================

import csv
import math
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

COMBINED_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
SUPPLIES = (1.62, 1.8, 1.98)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
MEASURE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s+at\s*=\s*{NUMBER}\s*$")
VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=.*$", re.IGNORECASE | re.MULTILINE)
LIB_LINE = re.compile(r"^\.lib\s.*$", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(error\b|.*\bfailed!$|.*simulation\(s\) aborted)", re.IGNORECASE)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def points():
    """Every process corner, temperature and supply of the sensor's rows."""
    for process in PROCESSES:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                yield process, temp, vdd


def compose(deck, netlist, process, temp, vdd, pdk_root=None, models=None):
    """Deck text for one corner: the kit's corner, temperature, supply and cells.

    netlist is one path or a list of paths, included in that order. models,
    where given, are the model lines to load in place of the corner's .lib.
    """
    if process not in PROCESSES:
        raise BenchError(f"unknown process corner '{process}' (one of {', '.join(PROCESSES)})")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    library = Path(pdk_root) / COMBINED_LIB
    if not library.is_file():
        raise BenchError(f"{library}: the combined model library is missing")
    netlists = [Path(path) for path in (netlist if isinstance(netlist, (list, tuple)) else [netlist])]
    if not netlists:
        raise BenchError("no netlist to include")
    for path in netlists:
        if not path.is_file():
            raise BenchError(f"{path}: netlist not found")
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a deck starts with its title line")
    if not VDD_PARAM.search(deck):
        raise BenchError("the deck has no '.param vdd' line")
    if ".control" not in deck:
        raise BenchError("the deck has no .control section")

    # corner lines go right after the title, so that the deck's own .param follow them
    body = LIB_LINE.sub("", "\n".join(lines[1:]))
    body = VDD_PARAM.sub(f".param vdd = {vdd}", body)
    header = [lines[0], *(models or [f".lib {library} {process}"]), f".temp {temp}"]
    header += [f".include {path.resolve()}" for path in netlists]
    return "\n".join(header) + "\n" + body + "\n"


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def read_figures(text):
    """Figures printed as 'name = number'; an error line or an unreadable figure fails."""
    figures = {}
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            raise BenchError(f"ngspice reported: {line.strip()}")
        match = FIGURE_LINE.match(line.strip()) or MEASURE_LINE.match(line.strip())
        if not match:
            continue
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"figure {match.group(1)} is {value}")
        figures[match.group(1)] = value
    return figures


def require(figures, names):
    """The named figures, failing when one is missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} was printed")
    return {name: figures[name] for name in names}


def worst(values, sense):
    """(key, value) of the least ('min') or greatest ('max') value of a mapping."""
    if sense not in ("min", "max"):
        raise BenchError(f"sense must be 'min' or 'max', not '{sense}'")
    if not values:
        raise BenchError("no values to pick the worst from")
    pick = min if sense == "min" else max
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(deck_text, folder, names):
    """Run one deck in folder with one ngspice thread; return the named figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        reported = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
        detail = f" ({reported[0]})" if reported else ""
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}{detail}")
    try:
        return require(read_figures(output), names)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None


def run_point(job):
    """Pool worker: (folder, deck path, netlist, process, temp, vdd, names) to (folder, figures)."""
    folder, deck, netlist, process, temp, vdd, names = job
    text = compose(Path(deck).read_text(), netlist, process, temp, vdd)
    return folder, run(text, folder, names)


def run_many(jobs, workers):
    """Every job on a pool of single-thread ngspice processes; figures by folder."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(run_point, jobs))


# -----------------------------------------------------------------------------
# Characterisation table
# -----------------------------------------------------------------------------

def read_table(path):
    """Rows of a generated CSV table (lines starting with '#' are its header note)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: table not found")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines:
        raise BenchError(f"{path}: empty table")
    table = list(csv.DictReader(lines))
    if not table:
        raise BenchError(f"{path}: no rows")
    return table


def column(table, name, path="table"):
    """Numbers of one column, failing on a missing column or a cell that is no number."""
    values = []
    for number, row in enumerate(table, 1):
        if name not in row or row[name] is None:
            raise BenchError(f"{path}: no column {name}")
        try:
            values.append(float(row[name]))
        except ValueError:
            raise BenchError(f"{path}: row {number}: {name} is '{row[name]}', not a number") from None
    return values


def model_tail(path):
    """Shortest recovery tail over the characterised points, in ns."""
    return min(column(read_table(path), "tail_ns", path))
