# =============================================================================
# taclight/monitor/hand_check.py
# Bias figures against hand calculations at tt, 27 C, 1.8 V
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

from taclight import bench
from taclight.checks.netlist import logical_lines
from taclight.hand_checks import HandCheckError, agree
from taclight.monitor import bias

ROOT = Path(__file__).resolve().parents[2]
POINT = ("tt", 27, 1.8)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# PTAT current from n U_T ln(K) / R1; VRING, V_GN and V_GP from their
# reference currents and resistors
PTAT_TOLERANCE = 0.10
REFERENCE_TOLERANCE = 0.03

# Geometry of the kit's res_xhigh_po model (continuous/models_resistors.spice)
XHIGH_DL = 0.0592
XHIGH_DW = 0.056
XHIGH_CROWDING = 0.0672
XHIGH_HEAD = 188.2
XHIGH_HEAD_W = 1.41
SHEET_PARAMETER = re.compile(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([\d.]+)")
SHEET_FILE = "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"

DEVICE_NAMES = ("xmn1", "xmn2", "xmnk", "xmng", "xmpa", "xmpc", "xmpg", "xmpg2", "xmpo2", "xmpo3", "xr1", "xrt", "xrb",
                "xrgn", "xrgp")


# -----------------------------------------------------------------------------
# Hand values
# -----------------------------------------------------------------------------

def sheet_resistance(pdk_root=None):
    """The kit's nominal res_xhigh_po sheet resistance, in ohm per square."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandCheckError("PDK_ROOT is not set")
    path = Path(pdk_root) / SHEET_FILE
    if not path.is_file():
        raise HandCheckError(f"{path}: parameter file not found")
    found = SHEET_PARAMETER.search(path.read_text())
    if not found:
        raise HandCheckError(f"{path}: no res_xhigh_po sheet resistance")
    return float(found[1])


def xhigh_resistance(sheet, width_um, length_um):
    """Body and two heads of a res_xhigh_po, as the kit's model draws them at its nominal corner."""
    width = width_um - XHIGH_DW - XHIGH_CROWDING * max(0.69 - width_um, 0)
    if width <= 0 or length_um <= XHIGH_DL:
        raise HandCheckError(f"resistor of {width_um} by {length_um} um is below the model's offsets")
    return sheet * (length_um - XHIGH_DL) / width + 2 * XHIGH_HEAD / (width + XHIGH_HEAD_W)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def ptat_current(slope_factor, temp_c, ratio, resistance):
    """n U_T ln(K) / R."""
    if ratio <= 1 or resistance <= 0 or slope_factor < 1:
        raise HandCheckError(f"no PTAT current from n = {slope_factor}, K = {ratio}, R = {resistance}")
    return slope_factor * thermal_voltage(temp_c) * math.log(ratio) / resistance


def slope_factor(gm, gmbs):
    """n = 1 + gmbs / gm, the gate's coupling to the channel against the body's."""
    if gm <= 0 or gmbs < 0:
        raise HandCheckError(f"gm {gm} and gmbs {gmbs} give no slope factor")
    return 1 + gmbs / gm


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def devices(path, names=DEVICE_NAMES):
    """{name: {'nets': [...], 'W': .., 'L': .., 'm': ..}} of the named instances of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise HandCheckError(f"{path}: netlist not found")
    lines = logical_lines(path.read_text())
    found = {}
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""
        if name not in names:
            continue
        values = dict(re.findall(r"\b(W|L|m)=([-+.\deE]+)(?=\s|$)", line))
        try:
            found[name] = {"W": float(values["W"]), "L": float(values["L"]), "m": float(values.get("m", 1))}
        except KeyError:
            raise HandCheckError(f"{path}: {name} has no W or L") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise HandCheckError(f"{path}: no instance {', '.join(missing)}")
    return found


def strength(device):
    """m W / L of a device, which sets its share of a mirror's current."""
    return device["m"] * device["W"] / device["L"]


# -----------------------------------------------------------------------------
# Simulation at the point
# -----------------------------------------------------------------------------

DECK = """* monitor bias hand check point
.param vdd = 1.8
Vdd      VPWR     0        pwl(0 0 1u {vdd})
Xdut     IPTAT_N  IPTAT_P  ICONST_N ICONST_P VRING VGN VGP VPWR 0 VPWR 0 monitor_bias
XFP      IPTAT_N  IPTAT_N  0        0        sky130_fd_pr__nfet_01v8     W=4 L=16 nf=1 m=1
XFC      ICONST_N ICONST_N 0        0        sky130_fd_pr__nfet_01v8     W=4 L=16 nf=1 m=1
XHP      IPTAT_P  IPTAT_P  VRING    VPWR     sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 m=1
XHC      ICONST_P ICONST_P VRING    VPWR     sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 m=1
Rring    VRING    0        700k
.control
set num_threads = 1
save all @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gmbs] @m.xdut.xmnk.msky130_fd_pr__nfet_01v8[id]
+ @m.xfc.msky130_fd_pr__nfet_01v8[id]
tran 20n 30u 0 20n uic
meas tran gm1 find @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gm] at=30u
meas tran id1 find @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id] at=30u
meas tran idk find @m.xdut.xmnk.msky130_fd_pr__nfet_01v8[id] at=30u
meas tran iconst find @m.xfc.msky130_fd_pr__nfet_01v8[id] at=30u
meas tran vring find v(VRING) at=30u
meas tran vref find v(xdut.VREF) at=30u
meas tran vgn find v(VGN) at=30u
meas tran vgp find v(VGP) at=30u
meas tran gmb1 find @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gmbs] at=30u
.endc
.end
"""
FIGURES = ("gm1", "gmb1", "id1", "idk", "iconst", "vring", "vref", "vgn", "vgp")


def simulate(netlist, folder):
    process, temp, vdd = POINT
    return bench.run(bias.compose(DECK, netlist, process, temp, vdd), folder, FIGURES)


def check(netlist, figures, sheet):
    """Lines of each comparison; raises on the first that disagrees."""
    process, temp, vdd = POINT
    parts = devices(netlist)
    resistance = {name: xhigh_resistance(sheet, parts[name]["W"], parts[name]["L"])
                  for name in ("xr1", "xrt", "xrb", "xrgn", "xrgp")}
    ratio = strength(parts["xmn2"]) / strength(parts["xmn1"])
    lines = []

    # PTAT current of the core
    n = slope_factor(figures["gm1"], figures["gmb1"])
    expected = ptat_current(n, temp, ratio, resistance["xr1"])
    got = agree(figures["id1"], expected, "PTAT current", PTAT_TOLERANCE)
    lines.append(f"PTAT current {figures['id1'] * 1e9:.2f} nA, n U_T ln(K)/R = {expected * 1e9:.2f} nA "
                 f"(n {n:.3f}, K {ratio:g}, R1 {resistance['xr1'] / 1e3:.1f} kOhm), ratio {got:.3f}")

    # VRING from its reference and divider
    expected = figures["vref"] * (resistance["xrt"] + resistance["xrb"]) / resistance["xrb"]
    got = agree(figures["vring"], expected, "VRING", REFERENCE_TOLERANCE)
    lines.append(f"VRING {figures['vring']:.4f} V, VREF (1 + RT/RB) = {expected:.4f} V, ratio {got:.4f}")

    # V_GN: copies of the constant current's PTAT and CTAT units into RGN, in
    # the same proportion as the ICONST_N output (MPO2 of PTAT, MPO3 of CTAT)
    ptat_gain = strength(parts["xmpg"]) / strength(parts["xmpo2"])
    ctat_gain = strength(parts["xmpg2"]) / strength(parts["xmpo3"])
    if abs(ptat_gain / ctat_gain - 1) > 1e-9:
        raise HandCheckError(f"{netlist}: RGN takes {ptat_gain:g} PTAT and {ctat_gain:g} CTAT copies of ICONST's "
                             "units, so its current is not a multiple of ICONST")
    share = ptat_gain * figures["iconst"]
    expected = share * resistance["xrgn"]
    got = agree(figures["vgn"], expected, "V_GN", REFERENCE_TOLERANCE)
    lines.append(f"V_GN {figures['vgn']:.4f} V, {share * 1e9:.1f} nA ({ptat_gain:g} x ICONST) in RGN = "
                 f"{expected:.4f} V, ratio {got:.4f}")

    # V_GP: copies of MNK, which sinks one constant current, through RGP below VRING
    share = strength(parts["xmng"]) / strength(parts["xmnk"]) * figures["idk"]
    expected = share * resistance["xrgp"]
    drop = figures["vring"] - figures["vgp"]
    got = agree(drop, expected, "V_GP", REFERENCE_TOLERANCE)
    lines.append(f"V_GP {drop:.4f} V, {share * 1e9:.1f} nA in RGP = {expected:.4f} V, ratio {got:.4f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m taclight.monitor.hand_check NETLIST", file=sys.stderr)
        return 2
    try:
        sheet = sheet_resistance()
        figures = simulate(argv[0], ROOT / "build" / "monitor_hand_check")
        for line in check(argv[0], figures, sheet):
            print(line)
    except (HandCheckError, bench.BenchError, bias.BiasError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
