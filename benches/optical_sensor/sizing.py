# =============================================================================
# benches/optical_sensor/sizing.py
# Sizing study of MS length, inverter ratio and photodiode area
# =============================================================================

import argparse
import csv
import os
import sys
from pathlib import Path

from taclight import bench

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# -----------------------------------------------------------------------------
# Swept sizes
# -----------------------------------------------------------------------------

MS_LENGTHS = (1.0, 1.5, 2.0, 2.5, 3.0)

# inverter: (MN fingers of 0.42 um, MP width in um)
RATIOS = {
    "mp_twice_mn": (1, 0.84),
    "equal":       (1, 0.42),
    "mn_twice_mp": (2, 0.42),
}

# MS source junction: (area um2, perimeter um); the minimum is the kit's
# 0.29 um contacted region, the others an L-shaped region under the 0.98 um
# of p-diffusion height that the cell has between the gate contacts and the
# top of the row
PHOTODIODES = {
    "min": (0.42 * 0.29, 2 * (0.42 + 0.29)),
    "0.5": (0.5, 2 * (0.62 + 0.98)),
    "1.0": (1.0, 2 * (1.05 + 0.98)),
}

# -----------------------------------------------------------------------------
# Points of each variant
# -----------------------------------------------------------------------------

# (bench, process, temp, vdd, figures)
PULSE = ("threshold_5ns_ua", "threshold_10ns_ua", "threshold_100ns_ua", "sense_capacitance_ff")
DARK = ("sn_10us_mv", "sn_100us_mv", "trip_point_mv", "margin_mv")
RECOVERY = ("alarm_width_us", "tail_ns")
POINTS = (
    [("pulse", "fs", 125, 1.98, PULSE),
     ("dark", "sf", -40, 1.62, DARK)]
    + [("dark", process, 125, 1.98, DARK) for process in bench.PROCESSES]
    + [("recovery", "tt", temp, 1.8, RECOVERY) for temp in (-40, 27, 125)]
    + [("recovery", "sf", -40, 1.62, RECOVERY),
       ("recovery", "fs", 125, 1.98, RECOVERY)]
)

CELL = """\
.subckt optical_sensor EN_B ALARM_B VPWR VGND VPB VNB
XMD SN EN_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS VGND EN_B SN VPB sky130_fd_pr__pfet_01v8 L={ms_l} W=0.42 nf=1 ad=0.1218 as={pd_area} pd=1.42 ps={pd_perimeter}
{mn}XMP ALARM_B SN VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W={mp_w} nf=1 ad={mp_a} as={mp_a} pd={mp_p} ps={mp_p}
.ends
"""
MN = "XMN{k} ALARM_B SN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"


def variants():
    for ms_l in MS_LENGTHS:
        for ratio in RATIOS:
            for photodiode in PHOTODIODES:
                yield f"ms{ms_l:.1f}_{ratio}_pd{photodiode}", ms_l, ratio, photodiode


def netlist(ms_l, ratio, photodiode):
    fingers, mp_w = RATIOS[ratio]
    area, perimeter = PHOTODIODES[photodiode]
    return CELL.format(ms_l=ms_l, pd_area=f"{area:.4f}", pd_perimeter=f"{perimeter:.3f}",
                       mn="".join(MN.format(k=k) for k in range(fingers)), mp_w=mp_w,
                       mp_a=f"{mp_w * 0.29:.4f}", mp_p=f"{2 * (mp_w + 0.29):.3f}")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def point_name(bench_name, process, temp, vdd):
    return f"{bench_name}_{process}_{temp}_{vdd}"


def study(out, workers):
    jobs = []
    for name, ms_l, ratio, photodiode in variants():
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "optical_sensor.spice"
        cell.write_text(netlist(ms_l, ratio, photodiode))
        for bench_name, process, temp, vdd, names in POINTS:
            jobs.append((folder / point_name(bench_name, process, temp, vdd), HERE / f"{bench_name}.sp",
                         cell, process, temp, vdd, names))
    results = {}
    for folder, figures in bench.run_many(jobs, workers).items():
        results.setdefault(folder.parent.name, {})[folder.name] = figures
    return results


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

COLUMNS = ("variant", "ms_length_um", "inverter", "photodiode_um2",
           "t10_fs125_ua", "t100_fs125_ua", "t5_fs125_ua", "c_sn_fs125_ff", "t10_per_um2",
           "margin_sf_m40_mv", "trip_sf_m40_mv", "worst_sn10_125_mv", "worst_sn100_125_mv",
           "width_tt_m40_us", "width_tt_27_us", "width_tt_125_us", "tail_tt_125_ns",
           "width_sf_m40_us", "width_fs_125_us", "tail_fs_125_ns")


def rows(results):
    for name, ms_l, ratio, photodiode in variants():
        points = results[name]
        pulse = points[point_name("pulse", "fs", 125, 1.98)]
        cold = points[point_name("dark", "sf", -40, 1.62)]
        hot = {process: points[point_name("dark", process, 125, 1.98)] for process in bench.PROCESSES}
        area = PHOTODIODES[photodiode][0]

        def recovery(process, temp, vdd, figure):
            return points[point_name("recovery", process, temp, vdd)][figure]

        yield {
            "variant": name, "ms_length_um": ms_l, "inverter": ratio, "photodiode_um2": round(area, 3),
            "t10_fs125_ua": pulse["threshold_10ns_ua"], "t100_fs125_ua": pulse["threshold_100ns_ua"],
            "t5_fs125_ua": pulse["threshold_5ns_ua"], "c_sn_fs125_ff": pulse["sense_capacitance_ff"],
            "t10_per_um2": pulse["threshold_10ns_ua"] / area,
            "margin_sf_m40_mv": cold["margin_mv"], "trip_sf_m40_mv": cold["trip_point_mv"],
            "worst_sn10_125_mv": bench.worst({p: f["sn_10us_mv"] for p, f in hot.items()}, "max")[1],
            "worst_sn100_125_mv": bench.worst({p: f["sn_100us_mv"] for p, f in hot.items()}, "max")[1],
            "width_tt_m40_us": recovery("tt", -40, 1.8, "alarm_width_us"),
            "width_tt_27_us": recovery("tt", 27, 1.8, "alarm_width_us"),
            "width_tt_125_us": recovery("tt", 125, 1.8, "alarm_width_us"),
            "tail_tt_125_ns": recovery("tt", 125, 1.8, "tail_ns"),
            "width_sf_m40_us": recovery("sf", -40, 1.62, "alarm_width_us"),
            "width_fs_125_us": recovery("fs", 125, 1.98, "alarm_width_us"),
            "tail_fs_125_ns": recovery("fs", 125, 1.98, "tail_ns"),
        }


def write_csv(path, table):
    with open(path, "w", newline="") as stream:
        stream.write("# generated by benches/optical_sensor/sizing.py (schematic-level variants, "
                     "own ngspice runs, gmin 1e-15 S)\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in table:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


RST_COLUMNS = (
    ("ms_length_um", "MS L (um)"), ("inverter", "inverter"), ("photodiode_um2", "PD (um2)"),
    ("t10_fs125_ua", "10 ns (uA)"), ("t100_fs125_ua", "100 ns (uA)"), ("t10_per_um2", "10 ns / PD (uA/um2)"),
    ("margin_sf_m40_mv", "margin sf -40 C (mV)"), ("worst_sn10_125_mv", "SN 10 us 125 C (mV)"),
    ("worst_sn100_125_mv", "SN 100 us 125 C (mV)"),
    ("width_tt_m40_us", "width tt -40 C (us)"), ("width_tt_27_us", "width tt 27 C (us)"),
    ("width_tt_125_us", "width tt 125 C (us)"), ("width_fs_125_us", "width fs 125 C (us)"),
    ("tail_fs_125_ns", "tail fs 125 C (ns)"),
)


def write_rst(path, table, source):
    lines = [f".. generated by benches/optical_sensor/sizing.py --table-only from {source}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    for row in [{key: title for key, title in RST_COLUMNS}] + table:
        for index, (key, _) in enumerate(RST_COLUMNS):
            lines.append(("   * - " if index == 0 else "     - ") + str(row[key]))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sensor sizing study.")
    parser.add_argument("--out", default=ROOT / "build" / "sizing", type=Path, help="run folder")
    parser.add_argument("--csv", default=ROOT / "doc" / "optical_sensor_sizing.csv", type=Path)
    parser.add_argument("--rst", default=ROOT / "doc" / "optical_sensor_sizing.rst", type=Path)
    parser.add_argument("--jobs", default=os.cpu_count(), type=int, help="ngspice processes at once")
    parser.add_argument("--table-only", action="store_true", help="write the RST table from the CSV, no runs")
    args = parser.parse_args(argv)
    try:
        if not args.table_only:
            write_csv(args.csv, list(rows(study(args.out.resolve(), args.jobs))))
        table = bench.read_table(args.csv)
        # every number column must be readable
        for key, _ in RST_COLUMNS:
            if key != "inverter":
                bench.column(table, key, args.csv)
    except bench.BenchError as error:
        print(f"sizing.py: error: {error}", file=sys.stderr)
        return 1
    write_rst(args.rst, table, args.csv.name)
    print(f"{len(table)} variants written to {args.csv.name} and {args.rst.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
