# =============================================================================
# taclight/monitor/ring.py
# Monitor ring and start-up benches at every corner, temperature and supply
# =============================================================================
"""make monitor-ring: benches/monitor/ring.sp and startup.sp on the monitor's
schematic netlist at every process corner, at -40, 27 and 125 C at both supply
ends and at 27 C, 1.8 V (the trim point), into doc/monitor_ring.csv; then ring.sp once more at tt, 27 C, 1.8 V
with a 0.05 ns time step, whose skew ratio must agree within 0.1 % (D42)."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from taclight import bench
from taclight.monitor import bias, rings, settle

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ("ring", "startup")
TRAN = "tran 0.5n 38u 0 0.5n uic"
FINE_TRAN = "tran 0.05n 38u 0 0.05n uic"
FINE_POINT = ("tt", 27, 1.8)
FINE_LIMIT = 0.001

# Every corner at -40, 27 and 125 C and both supply ends, and the trim point
POINTS = tuple((process, temp, vdd) for process in bench.PROCESSES
               for temp, vdd in ((-40, 1.62), (-40, 1.98), (27, 1.62), (27, 1.8), (27, 1.98), (125, 1.62), (125, 1.98)))

# Limits of the ring runs, with the sense in which each figure may not go
LIMITS = (("startup_us", "max", 10.0),
          ("sat_margin_n_v", "min", 0.0),
          ("sat_margin_p_v", "min", 0.0),
          ("n_sat_margin_v", "min", 0.0),
          ("p_sat_margin_v", "min", 0.0),
          ("swing_pct", "min", 95.0),
          ("n_edge_share", "min", 0.5),
          ("p_edge_share", "min", 0.5))


# --reuse: read the waveforms of an earlier run whose deck and netlist are the same
REUSE = False


class RingRunError(Exception):
    pass


TWINS_BEGIN = "* -- twins:"
TWINS_END = "* -- end of twins --"


def deck_text(name, netlist, process, temp, vdd, fine=False):
    """The bench composed for a point; fine takes the 0.05 ns step and drops the twin rings."""
    text = (ROOT / "benches" / "monitor" / f"{name}.sp").read_text()
    if fine:
        if TRAN not in text:
            raise RingRunError(f"benches/monitor/{name}.sp has no line '{TRAN}' to refine")
        if TWINS_BEGIN not in text or TWINS_END not in text:
            raise RingRunError(f"benches/monitor/{name}.sp does not mark its twin rings")
        head, rest = text.split(TWINS_BEGIN, 1)
        text = head + rest.split(TWINS_END, 1)[1]
        text = text.replace(TRAN, FINE_TRAN)
        text = re.sub(r" v\(OUT_T\d\)", "", text)
    return bias.compose(text, netlist, process, temp, vdd)


def run_point(job):
    """Pool worker: (bench name, folder, netlist, process, temp, vdd, fine) to
    (key, figures), or (key, message) where the run or its figures failed."""
    name, folder, netlist, process, temp, vdd, fine = job
    try:
        return measure_point(job)
    except (RingRunError, bias.BiasError, bench.BenchError, settle.SettleError) as error:
        return (name, process, temp, vdd, fine), str(error)


def measure_point(job):
    name, folder, netlist, process, temp, vdd, fine = job
    text = deck_text(name, netlist, process, temp, vdd, fine)
    # a run whose deck, netlist and waveforms are all in place is read again, not re-simulated
    deck, waves, log = Path(folder) / "run.sp", Path(folder) / f"{name}.txt", Path(folder) / "run.log"
    netlist_copy = Path(folder) / "netlist.spice"
    reuse = (REUSE and deck.is_file() and deck.read_text() == text and waves.is_file() and log.is_file()
             and netlist_copy.is_file() and netlist_copy.read_text() == Path(netlist).read_text())
    if not reuse:
        bench.run(text, folder, ())
        netlist_copy.write_text(Path(netlist).read_text())
    if name == "ring":
        signals = rings.RING_SIGNALS if not fine else tuple(s for s in rings.RING_SIGNALS if not s.startswith("v(out_t"))
        figures_of = rings.ring_figures
    else:
        signals, figures_of = rings.STARTUP_SIGNALS, rings.startup_figures
    try:
        figures = figures_of(rings.read(Path(folder) / f"{name}.txt", signals), vdd)
    except settle.SettleError as error:
        raise RingRunError(f"{name} at {process}, {temp} C, {vdd} V: {error}") from None
    return (name, process, temp, vdd, fine), figures


def characterise(netlist, out, workers):
    jobs = [(name, Path(out) / f"{name}_{process}_{temp}_{vdd}", netlist, process, temp, vdd, False)
            for name in BENCHES for process, temp, vdd in POINTS]
    process, temp, vdd = FINE_POINT
    jobs.insert(0, ("ring", Path(out) / f"ring_fine_{process}_{temp}_{vdd}", netlist, process, temp, vdd, True))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(run_point, jobs))
    failed = [f"{key[0]}{' (0.05 ns)' if key[4] else ''} at {key[1]}, {key[2]} C, {key[3]} V: {value}"
              for key, value in results.items() if isinstance(value, str)]
    if failed:
        raise RingRunError("\n".join(failed))
    rows = []
    for process, temp, vdd in POINTS:
        row = {"process": process, "temp": temp, "vdd": vdd}
        for name in BENCHES:
            row.update(results[(name, process, temp, vdd, False)])
        rows.append(row)
    fine = results[("ring", *FINE_POINT, True)]
    return rows, fine


def fine_check(rows, fine, limit=FINE_LIMIT):
    """Relative difference of the skew ratio at the fine point; fails past limit."""
    coarse = [row for row in rows if (row["process"], row["temp"], row["vdd"]) == FINE_POINT]
    if len(coarse) != 1:
        raise RingRunError(f"no row at {FINE_POINT}")
    if "skew_ratio" not in fine or "skew_ratio" not in coarse[0]:
        raise RingRunError("no skew_ratio in the runs")
    difference = coarse[0]["skew_ratio"] / fine["skew_ratio"] - 1
    return difference, abs(difference) <= limit


def misses(rows, limits=LIMITS):
    """Lines naming every figure past its limit (bias.misses with the ring's limits)."""
    try:
        return bias.misses(rows, limits)
    except bias.BiasError as error:
        raise RingRunError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "cells/monitor/monitor.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/monitor_ring"))
    parser.add_argument("--table", default=str(ROOT / "doc/monitor_ring.csv"))
    parser.add_argument("--command", default="make monitor-ring")
    parser.add_argument("--reuse", action="store_true",
                        help="read the waveforms of runs whose deck and netlist have not changed")
    args = parser.parse_args(argv)
    global REUSE
    REUSE = args.reuse

    workers = len(os.sched_getaffinity(0))
    started = time.time()
    cpu_start = os.times()
    try:
        rows, fine = characterise(args.netlist, args.out, workers)
        difference, fine_ok = fine_check(rows, fine)
    except (RingRunError, bias.BiasError, bench.BenchError, settle.SettleError) as error:
        # no table is written; exit 2 tells the Makefile not to render the old one
        print(f"error: {error}", file=sys.stderr)
        return 2
    cpu = os.times()
    bias.write_table(rows, args.table, args.command, generator="taclight/monitor/ring.py")
    for name, sense in (("startup_us", "max"), ("supply_current_ua", "max"), ("both_ptat_period_ns", "max"),
                        ("both_ptat_period_ns", "min"), ("both_const_period_ns", "max"), ("both_const_period_ns", "min"),
                        ("n_const_period_ns", "max"), ("p_const_period_ns", "max"), ("n_edge_share", "min"),
                        ("p_edge_share", "min"), ("blank_us", "max"), ("n_const_spread_pct", "max"),
                        ("p_const_spread_pct", "max"), ("both_ptat_spread_pct", "max"), ("both_const_spread_pct", "max"),
                        ("n_drive_pct_mv", "min"), ("p_drive_pct_mv", "min"), ("n_vring_pct_mv", "max"),
                        ("p_vring_pct_mv", "max"), ("skew_vring_pct_mv", "max"), ("skew_vring_pct_mv", "min")):
        row, value = bias.extreme(rows, name, sense)
        print(f"{name:22s} {sense} {value:10.4g} at {row['process']}, {row['temp']} C, {row['vdd']} V")
    print(f"skew ratio at {FINE_POINT}: {fine['skew_ratio']:.6g} with a 0.05 ns step, "
          f"{difference * 100:+.4f} % at the bench's step (limit {FINE_LIMIT:.1%})")
    child = cpu.children_user + cpu.children_system - cpu_start.children_user - cpu_start.children_system
    print(f"runs {len(rows) * len(BENCHES) + 1}, {time.time() - started:.1f} s wall, {child:.1f} s of ngspice CPU")
    found = misses(rows)
    if not fine_ok:
        found.append(f"skew ratio differs by {difference * 100:+.4f} % from the 0.05 ns run")
    for line in found:
        print(f"miss: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
