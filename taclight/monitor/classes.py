# =============================================================================
# taclight/monitor/classes.py
# Skew class truth: the rings' starving devices at the mode drives
# =============================================================================
"""Which kit corner is N-fast, balanced or P-fast for the monitor's skew reading.

The class of a corner is measured, not read from its name (architecture 10.3,
D22, D44): the drain currents of the ring's own starving devices, the footer
MNF at V_GN and the header MPH at V_GP below VRING, each with its drain at half
of VRING, are taken at the corner and at tt at the same temperature and
supply. Their ratio I_n / I_p at the corner over the ratio at tt is the
corner's skew; beyond SKEW_BOUND it is N-fast, below 1 / SKEW_BOUND P-fast,
and balanced in between. The stage switches are left out.

The drives are the bias's own, read from the ring characterisation
(doc/monitor_ring.csv, ``make monitor-ring``) at each corner, temperature and
supply end. The sizes are read from the committed ring netlist.
"""

import csv
import os
import re
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from taclight import bench

# The classes that the readout assumes for each kit corner
CLASSES = {"tt": "balanced", "ss": "balanced", "ff": "balanced", "sf": "N-fast", "fs": "P-fast"}

# Ratio of I_n / I_p against tt beyond which a corner is skewed
SKEW_BOUND = 1.5

FOOTER = "XMNF1"
HEADER = "XMPH1"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ClassError(Exception):
    pass


def classify(skew):
    """Class of a corner from its I_n / I_p ratio over that of tt."""
    if not skew > 0:
        raise ClassError(f"skew {skew} is not a positive ratio")
    if skew > SKEW_BOUND:
        return "N-fast"
    if skew < 1 / SKEW_BOUND:
        return "P-fast"
    return "balanced"


def starving_devices(netlist):
    """(model, W, L) of the footer and header of stage 1 in the ring netlist."""
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise ClassError(f"{netlist}: ring netlist not found")
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for name in (FOOTER, HEADER):
        line = re.search(rf"^{name}\s.*$", text, re.M)
        if not line:
            raise ClassError(f"{netlist}: no device {name}")
        words = line[0].split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        w = re.search(rf"\bW=({NUMBER})", line[0])
        length = re.search(rf"\bL=({NUMBER})", line[0])
        if not (model and w and length):
            raise ClassError(f"{netlist}: {name} has no model, W or L")
        found[name] = (model, float(w[1]), float(length[1]))
    if "nfet" not in found[FOOTER][0] or "pfet" not in found[HEADER][0]:
        raise ClassError(f"{netlist}: {FOOTER} is not an nfet or {HEADER} not a pfet")
    return found[FOOTER], found[HEADER]


def read_drives(path):
    """{(process, temp, vdd): (V_GN, V_GP drop, VRING)} from the ring table."""
    path = Path(path)
    if not path.is_file():
        raise ClassError(f"{path}: ring table not found")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    drives = {}
    for row in csv.DictReader(lines):
        try:
            key = (row["process"], int(row["temp"]), float(row["vdd"]))
            drives[key] = (float(row["n_vgn_v"]), float(row["p_vgp_drop_v"]), float(row["both_vring_v"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ClassError(f"{path}: unreadable row {row}: {error}") from None
    if not drives:
        raise ClassError(f"{path}: no rows")
    return drives


def deck(process, temp, vgn, vgp_drop, vring, footer, header, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ClassError("PDK_ROOT is not set")
    library = Path(pdk_root) / bench.COMBINED_LIB
    if not library.is_file():
        raise ClassError(f"{library}: the combined model library is missing")
    half = vring / 2
    return f"""* starving devices at the mode drives
.lib {library} {process}
.temp {temp}
Vgn  g   0 {vgn}
Vdn  dn  0 {half}
XN   dn  g  0 0 {footer[0]} W={footer[1]} L={footer[2]} nf=1
Vr   r   0 {vring}
Vgp  gp  0 {vring - vgp_drop}
Vdp  dp  0 {half}
XP   dp  gp r r {header[0]} W={header[1]} L={header[2]} nf=1
.control
op
let i_n = -i(Vdn)
let i_p = i(Vdp)
print i_n i_p
.endc
.end
"""


def currents(job):
    """Pool worker: (key, deck text) to (key, (I_n, I_p)), run by the project's bench runner."""
    key, text = job
    with tempfile.TemporaryDirectory() as folder:
        try:
            figures = bench.run(text, folder, ("i_n", "i_p"))
        except bench.BenchError as error:
            raise ClassError(f"{key}: {error}") from None
    return key, (figures["i_n"], figures["i_p"])


def truth(drives, netlist, workers=None, pdk_root=None):
    """{(process, temp, vdd): (skew, class)} of every point of the ring table."""
    footer, header = starving_devices(netlist)
    for process, temp, vdd in drives:
        if process not in CLASSES:
            raise ClassError(f"unknown process corner '{process}'")
        if ("tt", temp, vdd) not in drives:
            raise ClassError(f"no tt row at {temp} C, {vdd} V")
    jobs = [(key, deck(key[0], key[1], *drives[key], footer, header, pdk_root)) for key in sorted(drives)]
    workers = workers or len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        measured = dict(pool.map(currents, jobs))
    result = {}
    for (process, temp, vdd), (i_n, i_p) in measured.items():
        if i_n <= 0 or i_p <= 0:
            raise ClassError(f"{process}, {temp} C, {vdd} V: a starving device carries no current")
        t_n, t_p = measured[("tt", temp, vdd)]
        skew = (i_n / i_p) / (t_n / t_p)
        result[(process, temp, vdd)] = (skew, classify(skew), i_n, i_p)
    return result


def render(result, source):
    """The truth table as an rst list-table, generated from the ring table."""
    lines = [f".. Generated by taclight/monitor/classes.py from {source} (make monitor-ring); edits here are lost when it runs again.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 10 10 10 14 14 14 14", "",
             "   * - Process", "     - Temp (C)", "     - VPWR (V)", "     - I_n at V_GN (nA)", "     - I_p at V_GP (nA)",
             "     - I_n / I_p over tt", "     - Class"]
    order = {name: index for index, name in enumerate(CLASSES)}
    for key in sorted(result, key=lambda k: (order[k[0]], k[1], k[2])):
        skew, found, i_n, i_p = result[key]
        lines += [f"   * - {key[0]}", f"     - {key[1]}", f"     - {key[2]:.2f}", f"     - {i_n * 1e9:.1f}",
                  f"     - {i_p * 1e9:.1f}", f"     - {skew:.3f}", f"     - {found}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="class truth of the skew reading from the ring table")
    parser.add_argument("--table", default="doc/monitor_ring.csv")
    parser.add_argument("--netlist", default="cells/monitor_ring/monitor_ring.spice")
    parser.add_argument("--out", default="doc/monitor_classes.rst")
    args = parser.parse_args(argv)
    try:
        result = truth(read_drives(args.table), args.netlist)
    except ClassError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(result, args.table))
    changed = [key for key, value in result.items() if value[1] != CLASSES[key[0]]]
    for key in sorted(changed):
        print(f"class changed: {key[0]}, {key[1]} C, {key[2]} V is {result[key][1]} "
              f"(skew {result[key][0]:.3f}), assumed {CLASSES[key[0]]}")
    return 1 if changed else 0


if __name__ == "__main__":
    raise SystemExit(main())
