# =============================================================================
# benches/optical_sensor/fault_sizing.py
# Gate size of the enlarged-inverter test bug
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from taclight import bench
from taclight import fault_sizing as sizing

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
PATCH = ROOT / "tests" / "faults" / "inverter_gates_enlarged.patch"
CONFIG = "signoff/optical_sensor.toml"

# project parts that the generator and `signoff extract` read
COPIED = ("cells", "signoff", "taclight", "benches", "tests/faults")
SITES = re.compile(r"\((\d+) sites\)")


def step_name(length):
    return f"l{round(length * 1000)}nm"


# -----------------------------------------------------------------------------
# Patched cell of one step
# -----------------------------------------------------------------------------

def build(folder, length, python):
    """Patched copy of the project in folder, built and extracted at one step; its cell sites."""
    if folder.exists():
        shutil.rmtree(folder)
    sizing.patched_copy(PATCH, COPIED, folder, ROOT)

    cell = folder / "cells" / "optical_sensor"
    sizes, netlist = sizing.resize((cell / "sizes.toml").read_text(),
                                   (cell / "optical_sensor.spice").read_text(), length)
    (cell / "sizes.toml").write_text(sizes)
    (cell / "optical_sensor.spice").write_text(netlist)

    env = dict(os.environ, PYTHONPATH=str(folder))
    commands = [[python, "cells/optical_sensor/layout.py", "--out", "build/gds/optical_sensor.gds"],
                ["signoff", "extract", CONFIG, "optical_sensor"]]
    outputs = []
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
        except FileNotFoundError:
            raise sizing.SizingError(f"{command[0]} is not on PATH") from None
        if done.returncode:
            raise sizing.SizingError(f"{step_name(length)}: {' '.join(command)} exited {done.returncode}: "
                                     f"{(done.stdout + done.stderr).strip()[-400:]}")
        outputs.append(done.stdout)
    sites = SITES.search(outputs[0])
    if not sites:
        raise sizing.SizingError(f"{step_name(length)}: the generator printed no site count")
    return int(sites.group(1))


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

def study(out, workers, python, lengths=sizing.LENGTHS_UM):
    """Every step built, extracted and run with pulse.sp at every point."""
    steps, jobs = {}, []
    for length in lengths:
        folder = out / step_name(length)
        sites = build(folder / "project", length, python)
        netlist = folder / "project" / "build" / "extracted" / "optical_sensor.spice"
        steps[length] = {"sites": sites, "points": {}}
        for point in bench.points():
            jobs.append((folder / "_".join(map(str, point)), HERE / "pulse.sp", netlist, *point, sizing.FIGURES))
    results = bench.run_many(jobs, workers)
    for length in lengths:
        folder = out / step_name(length)
        for point in bench.points():
            steps[length]["points"][point] = results[folder / "_".join(map(str, point))]
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the enlarged-inverter test bug by simulation.")
    parser.add_argument("--out", default=ROOT / "build" / "fault_sizing", type=Path, help="run folder")
    parser.add_argument("--csv", default=ROOT / "doc" / "optical_sensor_fault_sizing.csv", type=Path)
    parser.add_argument("--jobs", default=os.cpu_count(), type=int, help="ngspice processes at once")
    parser.add_argument("--table-only", action="store_true", help="write the RST tables from the CSV, no runs")
    args = parser.parse_args(argv)
    try:
        if not args.table_only:
            sizing.write_csv(args.csv, study(args.out.resolve(), args.jobs, sys.executable))
        choice = sizing.write_rst(args.csv.with_suffix(".rst"), sizing.read_csv(args.csv), args.csv.name,
                                  sizing.search_ratio())
    except (bench.BenchError, sizing.SizingError) as error:
        print(f"fault_sizing.py: error: {error}", file=sys.stderr)
        return 1
    print(f"chosen gate length {choice:g} um at {sizing.WIDTH_UM:g} um width, tables in {args.csv.parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
