# =============================================================================
# taclight/monitor/tables.py
# Datasheet tables of the monitor bias from its characterisation csv
# =============================================================================
#
# python -m taclight.monitor.tables --table doc/monitor_bias.csv --out doc/monitor_bias_tables.rst
#
# Each table sits between the comments '.. table-start: NAME' and
# '.. table-end: NAME', and doc/monitor.rst takes it in with
# '.. include:: monitor_bias_tables.rst' and its :start-after: and
# :end-before: options.

import argparse
import math
import sys
from pathlib import Path

from taclight import bench

ROOT = Path(__file__).resolve().parents[2]

TYPICAL_VDD = 1.8
SLOPE_TEMP = 27
# The start-up table gives the worse of the two supply ends
STARTUP_SUPPLIES = (1.62, 1.98)

# Output names as the csv spells them and as the datasheet does
OUTPUTS = (("iptat", "IPTAT"), ("iconst", "ICONST"), ("vring", "VRING"), ("vgn", "V_GN"), ("vgp", "V_GP"))

NUMBERS = (("temp", "vdd", "iptat_na", "iconst_na", "vring_v", "vgn_v", "vgp_v", "supply_current_ua",
            "iptat_supply_pct_v", "iconst_supply_pct_v", "vring_supply_mv", "vgn_supply_mv", "vgp_supply_mv",
            "iconst_slope_pct_k", "bias_settle_us", "step_settle_us", "step_rings", "step_peak_pct",
            "iptat_na_dep_pct", "iconst_na_dep_pct", "vring_v_dep_mv", "vgn_v_dep_mv", "vgp_v_dep_mv")
           + tuple(f"{name}_settle_us" for name, _ in OUTPUTS)
           + tuple(f"{name}_step_{figure}" for name, _ in OUTPUTS for figure in ("settle_us", "peak_pct")))

TABLES = ("currents", "voltages", "slope", "startup", "step", "supply_current")


class TableError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_rows(path):
    """Rows of the csv with every figure as a float, failing on a missing column or garbled number."""
    try:
        table = bench.read_table(path)
        for name in NUMBERS:
            bench.column(table, name, path)
    except bench.BenchError as error:
        raise TableError(str(error)) from None
    rows = []
    for number, raw in enumerate(table, 1):
        if raw.get("process") is None:
            raise TableError(f"{path}: no column process")
        if raw["process"] not in bench.PROCESSES:
            raise TableError(f"{path}: row {number}: process is '{raw['process']}', "
                             f"not one of {', '.join(bench.PROCESSES)}")
        row = {"process": raw["process"]}
        for name in NUMBERS:
            value = float(raw[name])
            if not math.isfinite(value):
                raise TableError(f"{path}: row {number}: {name} is '{raw[name]}', not a number")
            row[name] = value
        rows.append(row)
    return rows


def at(rows, process, temp, vdd, path):
    """The one row of a point."""
    found = [row for row in rows
             if row["process"] == process and row["temp"] == temp and math.isclose(row["vdd"], vdd)]
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} rows at {process}, {temp} C, {vdd} V, not one")
    return found[0]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def fixed(value, digits):
    return f"{value:.{digits}f}"


def signed(value, digits):
    """A departure with its sign; one that rounds to zero is written without."""
    text = f"{value:+.{digits}f}"
    return fixed(0.0, digits) if float(text) == 0 else text


def volts(vdd):
    return f"{vdd:g}"


def degrees(temp):
    return f"{temp:g}"


def worst(rows, name):
    """Row with the greatest figure; the first such row on a tie."""
    return max(rows, key=lambda row: row[name])


def outputs_at(row, pattern, value, path):
    """Datasheet names of the outputs whose figure (pattern with the csv name) is value."""
    names = [label for name, label in OUTPUTS if math.isclose(row[pattern.format(name)], value, abs_tol=1e-12)]
    if not names:
        raise TableError(f"{path}: no output has {pattern.format('*')} = {value:g} at {row['process']}, "
                         f"{degrees(row['temp'])} C, {volts(row['vdd'])} V")
    return " and ".join(names)


def worse_supply_end(rows, process, temp, path):
    """Row of the slower start-up of the 1.62 and 1.98 V runs; 1.62 V on a tie."""
    ends = [at(rows, process, temp, vdd, path) for vdd in STARTUP_SUPPLIES]
    return worst(ends, "bias_settle_us")


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def currents(rows, path):
    body = [("Process", "Temp (C)", "IPTAT (nA)", "IPTAT from tt (%)", "IPTAT supply (%/V)",
             "ICONST (nA)", "ICONST from tt (%)", "ICONST supply (%/V)")]
    for process in bench.PROCESSES:
        for temp in bench.TEMPS:
            row = at(rows, process, temp, TYPICAL_VDD, path)
            body.append((process, degrees(temp),
                         fixed(row["iptat_na"], 1), signed(row["iptat_na_dep_pct"], 1),
                         fixed(row["iptat_supply_pct_v"], 2),
                         fixed(row["iconst_na"], 1), signed(row["iconst_na_dep_pct"], 1),
                         fixed(row["iconst_supply_pct_v"], 2)))
    return body, "10 10 12 14 14 12 14 14"


def voltages(rows, path):
    body = [("Process", "Temp (C)")]
    for label in ("VRING", "V_GN", "V_GP"):
        body[0] += (f"{label} (V)", f"{label} from tt (mV)", f"{label} over supply (mV)")
    for process in bench.PROCESSES:
        for temp in bench.TEMPS:
            row = at(rows, process, temp, TYPICAL_VDD, path)
            line = (process, degrees(temp))
            for name in ("vring", "vgn", "vgp"):
                line += (fixed(row[f"{name}_v"], 4), signed(row[f"{name}_v_dep_mv"], 1),
                         fixed(row[f"{name}_supply_mv"], 1))
            body.append(line)
    return body, "8 8 9 9 9 9 9 9 9 9 9"


def slope(rows, path):
    body = [("Process", f"ICONST slope at {SLOPE_TEMP} C (%/K)")]
    for process in bench.PROCESSES:
        row = at(rows, process, SLOPE_TEMP, TYPICAL_VDD, path)
        body.append((process, signed(row["iconst_slope_pct_k"], 4)))
    return body, "30 40"


def startup(rows, path):
    body = [("Process", "Temp (C)", "bias_settle (us)", "Supply (V)", "Set by")]
    for process in bench.PROCESSES:
        for temp in bench.TEMPS:
            row = worse_supply_end(rows, process, temp, path)
            body.append((process, degrees(temp), fixed(row["bias_settle_us"], 2), volts(row["vdd"]),
                         outputs_at(row, "{}_settle_us", row["bias_settle_us"], path)))
    return body, "15 15 25 20 25"


def step(rows, path):
    body = [("Process", "step_settle (us)", "Where", "step_rings", "step_peak (%)", "Where")]
    for process in bench.PROCESSES:
        points = [at(rows, process, temp, vdd, path) for temp in bench.TEMPS for vdd in bench.SUPPLIES]
        settle = worst(points, "step_settle_us")
        rings = worst(points, "step_rings")["step_rings"]
        if rings != int(rings):
            raise TableError(f"{path}: step_rings is {rings:g} at {process}, not a count")
        peak = worst(points, "step_peak_pct")
        body.append((process,
                     fixed(settle["step_settle_us"], 2),
                     f"{outputs_at(settle, '{}_step_settle_us', settle['step_settle_us'], path)}, "
                     f"{degrees(settle['temp'])} C, {volts(settle['vdd'])} V",
                     str(int(rings)),
                     fixed(peak["step_peak_pct"], 2),
                     f"{outputs_at(peak, '{}_step_peak_pct', peak['step_peak_pct'], path)}, "
                     f"{degrees(peak['temp'])} C, {volts(peak['vdd'])} V"))
    return body, "10 14 24 12 14 24"


def supply_current(rows, path):
    body = [("Process",) + tuple(f"At {degrees(temp)} C (uA)" for temp in bench.TEMPS)]
    for process in bench.PROCESSES:
        body.append((process,) + tuple(fixed(at(rows, process, temp, TYPICAL_VDD, path)["supply_current_ua"], 2)
                                       for temp in bench.TEMPS))
    return body, "25 25 25 25"


BUILDERS = {"currents": currents, "voltages": voltages, "slope": slope, "startup": startup,
            "step": step, "supply_current": supply_current}


def list_table(body, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for line in body:
        out += [("   * - " if index == 0 else "     - ") + value for index, value in enumerate(line)]
    return out


def shown(path):
    """Path as the header names it: relative to the checkout where it lies inside."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def render(path):
    """Text of the generated file: every table between its start and end comments."""
    rows = read_rows(path)
    out = [f".. Generated by taclight/monitor/tables.py from {shown(path)} (make monitor-bias).",
           ".. Edits here are lost: rerun make monitor-bias, or change taclight/monitor/tables.py.",
           ".. doc/monitor.rst includes each table by its table-start and table-end comments.",
           ""]
    for name in TABLES:
        body, widths = BUILDERS[name](rows, path)
        out += [f".. table-start: {name}", ""] + list_table(body, widths) + ["", f".. table-end: {name}", ""]
    return "\n".join(out)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the monitor bias tables of doc/monitor.rst from the csv.")
    parser.add_argument("--table", default=str(ROOT / "doc/monitor_bias.csv"), help="csv of make monitor-bias")
    parser.add_argument("--out", default=str(ROOT / "doc/monitor_bias_tables.rst"), help="rst file to write")
    args = parser.parse_args(argv)
    try:
        text = render(args.table)
        Path(args.out).write_text(text)
    except TableError as error:
        print(f"tables.py: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"tables.py: error: {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"{len(TABLES)} tables written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
