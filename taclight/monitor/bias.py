# =============================================================================
# taclight/monitor/bias.py
# Monitor bias benches at every corner, temperature and supply
# =============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from taclight import bench
from taclight.monitor import settle

ROOT = Path(__file__).resolve().parents[2]
COMBINED = "sky130A/libs.tech/combined"
BENCHES = ("bias", "bias_startup", "supply_step")
STEP_TIME = 15e-6

# Passive corners that the lock pairs with the transistor corners
PASSIVES = {"ss": "high", "ff": "low"}

BIAS_FIGURES = ("iptat_na", "iconst_na", "iptat_sink_na", "iconst_sink_na", "vring_v", "vgn_v", "vgp_v",
                "supply_current_ua", "iptat_supply_pct_v", "iconst_supply_pct_v", "vring_supply_mv",
                "vgn_supply_mv", "vgp_supply_mv", "iconst_slope_pct_k")
CURRENTS = ("iptat_na", "iconst_na")
VOLTAGES = ("vring_v", "vgn_v", "vgp_v")

# Targets of the bias, with the sense in which each figure may not go
LIMITS = (("iptat_supply_pct_v", "abs", 2.0),
          ("iconst_supply_pct_v", "abs", 2.0),
          ("vring_supply_mv", "max", 8.0),
          ("vgn_supply_mv", "max", 8.0),
          ("vgp_supply_mv", "max", 8.0),
          ("step_rings", "max", 0))


class BiasError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def corner_models(process, pdk_root=None):
    """Model lines of a corner, with the passives the lock gives it."""
    if process not in bench.PROCESSES:
        raise BiasError(f"unknown process corner '{process}' (one of {', '.join(bench.PROCESSES)})")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BiasError("PDK_ROOT is not set")
    folder = Path(pdk_root) / COMBINED
    library = folder / "sky130.lib.spice"
    if not library.is_file():
        raise BiasError(f"{library}: the combined model library is missing")
    found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise BiasError(f"{library}: no section {process}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            path = words[1].strip("\"'")
            passive = PASSIVES.get(process)
            if passive:
                path = path.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
                path = path.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
            if not (folder / path).is_file():
                raise BiasError(f"{folder / path}: model file not found")
            lines.append(f".include {folder / path}")
        else:
            lines.append(line)
    return lines


def compose(deck, netlist, process, temp, vdd, pdk_root=None):
    """Deck text for one point, with the corner's models in place of the deck's own."""
    models = corner_models(process, pdk_root)
    try:
        return bench.compose(deck, netlist, process, temp, vdd, pdk_root, models)
    except bench.BenchError as error:
        raise BiasError(str(error)) from None


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_point(job):
    """Pool worker: (bench name, folder, netlist, process, temp, vdd) to (key, figures)."""
    name, folder, netlist, process, temp, vdd = job
    text = compose((ROOT / "benches" / "monitor" / f"{name}.sp").read_text(), netlist, process, temp, vdd)
    if name == "bias":
        return (name, process, temp, vdd), bench.run(text, folder, BIAS_FIGURES)
    bench.run(text, folder, ())
    columns = settle.read_waveforms(Path(folder) / f"{name}.txt", settle.STARTUP_SIGNALS)
    if name == "bias_startup":
        return (name, process, temp, vdd), settle.startup_figures(columns)
    return (name, process, temp, vdd), settle.step_figures(columns, STEP_TIME)


def characterise(netlist, out, workers):
    """Every bench at every point; one row of figures a point."""
    jobs = [(name, Path(out) / f"{name}_{process}_{temp}_{vdd}", netlist, process, temp, vdd)
            for name in BENCHES for process, temp, vdd in bench.points()]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(run_point, jobs))
    rows = []
    for process, temp, vdd in bench.points():
        row = {"process": process, "temp": temp, "vdd": vdd}
        for name in BENCHES:
            row.update(results[(name, process, temp, vdd)])
        rows.append(row)
    return rows


# -----------------------------------------------------------------------------
# Figures over corners
# -----------------------------------------------------------------------------

def departures(rows):
    """Each row's currents (%) and voltages (mV) against tt at the same temperature and supply."""
    typical = {(row["temp"], row["vdd"]): row for row in rows if row["process"] == "tt"}
    for row in rows:
        reference = typical.get((row["temp"], row["vdd"]))
        if reference is None:
            raise BiasError(f"no tt row at {row['temp']} C, {row['vdd']} V")
        for name in CURRENTS:
            if reference[name] <= 0:
                raise BiasError(f"tt {name} at {row['temp']} C, {row['vdd']} V is {reference[name]}")
            row[f"{name}_dep_pct"] = (row[name] / reference[name] - 1) * 100
        for name in VOLTAGES:
            row[f"{name}_dep_mv"] = (row[name] - reference[name]) * 1000
    return rows


def misses(rows, limits=LIMITS):
    """Lines naming every figure past its limit; empty when every target is met."""
    found = []
    for name, sense, limit in limits:
        for row in rows:
            if name not in row:
                raise BiasError(f"no figure {name} at {row['process']}, {row['temp']} C, {row['vdd']} V")
            value = row[name]
            if sense not in ("abs", "max", "min"):
                raise BiasError(f"limit of {name} has the sense '{sense}', not abs, max or min")
            past = {"abs": abs(value) > limit, "max": value > limit, "min": value < limit}[sense]
            if past:
                bound = {"abs": "|x| at most", "max": "x at most", "min": "x at least"}[sense]
                found.append(f"{name} = {value:.4g} at {row['process']}, {row['temp']} C, {row['vdd']} V "
                             f"({bound} {limit:g})")
    return found


def extreme(rows, name, sense):
    """(row, value) of the greatest ('max') or least ('min') figure over the rows."""
    key, value = bench.worst({index: row[name] for index, row in enumerate(rows)}, sense)
    return rows[key], value


def write_table(rows, path, command, generator="taclight/monitor/bias.py"):
    """The characterisation table, with its generator and command in the header."""
    names = list(rows[0])
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {generator} ({command}); schematic netlist, "
                     "libs.tech/combined models, ss with res and cap high, ff with res and cap low.\n")
        writer = csv.DictWriter(handle, fieldnames=names, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.6g}" if isinstance(row[name], float) else row[name])
                             for name in names})


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "cells/monitor_bias/monitor_bias.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/monitor_bias"))
    parser.add_argument("--table", default=str(ROOT / "doc/monitor_bias.csv"))
    parser.add_argument("--command", default="make monitor-bias")
    args = parser.parse_args(argv)

    workers = len(os.sched_getaffinity(0))
    started = time.time()
    cpu_start = os.times()
    try:
        rows = departures(characterise(args.netlist, args.out, workers))
    except (BiasError, bench.BenchError, settle.SettleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cpu = os.times()
    write_table(rows, args.table, args.command)

    for name, sense in (("iptat_supply_pct_v", "max"), ("iptat_supply_pct_v", "min"), ("iconst_supply_pct_v", "max"),
                        ("iconst_supply_pct_v", "min"), ("vring_supply_mv", "max"),
                        ("vring_v_dep_mv", "max"), ("vring_v_dep_mv", "min"), ("vgn_v_dep_mv", "max"),
                        ("vgn_v_dep_mv", "min"), ("vgp_v_dep_mv", "max"), ("vgp_v_dep_mv", "min"),
                        ("iconst_slope_pct_k", "max"), ("iconst_slope_pct_k", "min"),
                        ("vgn_supply_mv", "max"), ("vgp_supply_mv", "max"), ("bias_settle_us", "max"),
                        ("step_settle_us", "max"), ("step_rings", "max"), ("supply_current_ua", "max")):
        row, value = extreme(rows, name, sense)
        print(f"{name:22s} {sense} {value:10.4g} at {row['process']}, {row['temp']} C, {row['vdd']} V")
    child = cpu.children_user + cpu.children_system - cpu_start.children_user - cpu_start.children_system
    print(f"runs {len(rows) * len(BENCHES)}, {time.time() - started:.1f} s wall, {child:.1f} s of ngspice CPU")
    found = misses(rows)
    for line in found:
        print(f"miss: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
