# =============================================================================
# taclight/hand_checks.py
# Sensor figures against hand calculations
# =============================================================================

import argparse
import sys
from pathlib import Path

from taclight import bench
from taclight.checks.netlist import NetlistError, logical_lines, read

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.30
POINT = ("tt", 27, 1.8)
EDGE_NS = 0.1
WEAKEST = "in_a_891_413 CLK 0 Q 1"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class HandCheckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Calculations
# -----------------------------------------------------------------------------

def farads(text):
    """A SPICE capacitance value in F ('2.6656e-16', '0.27f')."""
    word = text.lower()
    if word.endswith("ff"):
        word = word[:-1]
    scale = 1.0
    if word and word[-1] in UNITS:
        scale, word = UNITS[word[-1]], word[:-1]
    try:
        return float(word) * scale
    except ValueError:
        raise HandCheckError(f"capacitance '{text}' is not a number") from None


def wiring_capacitance(path, net="SN"):
    """Sum of the extracted capacitors on one net, in fF; SPICE names ignore case."""
    try:
        lines = logical_lines(read(path))
    except NetlistError as error:
        raise HandCheckError(str(error)) from None
    total, found = 0.0, 0
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise HandCheckError(f"{path}: capacitor line '{line}' is garbled")
        if net.lower() in (word.lower() for word in words[1:3]):
            total += farads(words[3])
            found += 1
    if not found:
        raise HandCheckError(f"{path}: no capacitor on {net}")
    return total * 1e15


def threshold_by_charge(capacitance_ff, trip_mv, dark_mv, width_ns):
    """Current that lifts C from the dark value to the trip point in the pulse, in uA."""
    if trip_mv <= dark_mv:
        raise HandCheckError(f"trip point {trip_mv} mV is not above the dark value {dark_mv} mV")
    return capacitance_ff * 1e-15 * (trip_mv - dark_mv) * 1e-3 / ((width_ns + EDGE_NS) * 1e-9) * 1e6


def agree(measured, expected, what, tolerance=TOLERANCE):
    """Measured over expected, failing outside 1 +- tolerance."""
    if expected <= 0:
        raise HandCheckError(f"{what}: expected value {expected} is not positive")
    ratio = measured / expected
    if not 1 - tolerance <= ratio <= 1 + tolerance:
        raise HandCheckError(f"{what}: {measured:.4g} against {expected:.4g} from the hand calculation, "
                             f"ratio {ratio:.3f}, outside 1 +- {tolerance}")
    return ratio


def point(table, process, temp, vdd, path="table", text=("process",)):
    """The row of one corner, temperature and supply; columns named in text stay strings."""
    for row in table:
        try:
            if row["process"] == process and float(row["temp"]) == temp and float(row["vdd"]) == vdd:
                return {key: value if key in text else float(value) for key, value in row.items()}
        except (KeyError, TypeError, ValueError):
            raise HandCheckError(f"{path}: garbled row {row}") from None
    raise HandCheckError(f"{path}: no row for {process}, {temp} C, {vdd} V")


def hold_ratio(flip_ua, saturation_ua):
    """Flip current over one hold device's saturation current, below 1 for a stack of two."""
    if saturation_ua <= 0:
        raise HandCheckError(f"saturation current {saturation_ua} uA is not positive")
    ratio = flip_ua / saturation_ua
    if ratio >= 1:
        raise HandCheckError(f"flip current {flip_ua:.4g} uA is not below the {saturation_ua:.4g} uA "
                             "that one hold device carries, though two of them hold the node in series")
    return ratio



# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare sensor figures with hand calculations.")
    parser.add_argument("--table", default=ROOT / "doc" / "optical_sensor_characterisation.csv", type=Path)
    parser.add_argument("--flipflop-table", default=ROOT / "doc" / "optical_sensor_flipflop.csv", type=Path)
    parser.add_argument("--extracted", default=ROOT / "build" / "extracted" / "optical_sensor.spice", type=Path)
    parser.add_argument("--flipflop", default=ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_1.spice",
                        type=Path)
    parser.add_argument("--schematic", default=ROOT / "cells" / "optical_sensor" / "optical_sensor.spice", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "hand_checks", type=Path)
    args = parser.parse_args(argv)
    try:
        figures = point(bench.read_table(args.table), *POINT, path=args.table)
        corner = f"{POINT[0]}, {POINT[1]} C, {POINT[2]} V"

        # 10 ns threshold from the charge on SN
        expected = threshold_by_charge(figures["sense_capacitance_ff"], figures["trip_point_mv"],
                                       figures["sn_10us_mv"], 10)
        ratio = agree(figures["threshold_10ns_ua"], expected, "10 ns threshold")
        print(f"10 ns threshold at {corner}: {figures['threshold_10ns_ua']:.4g} uA simulated, "
              f"{expected:.4g} uA from C_SN (trip - dark SN) / 10.1 ns, ratio {ratio:.3f}")

        # sense capacitance from wiring and the models' device capacitances
        wiring = wiring_capacitance(args.extracted)
        deck = (ROOT / "benches" / "optical_sensor" / "capacitance.sp").read_text()
        devices = bench.run(bench.compose(deck, args.schematic, *POINT), args.out,
                            ["node_capacitance_ff"])["node_capacitance_ff"]
        ratio = agree(figures["sense_capacitance_ff"], wiring + devices, "sense capacitance")
        print(f"sense capacitance at {corner}: {figures['sense_capacitance_ff']:.4g} fF simulated, "
              f"{wiring + devices:.4g} fF from extracted wiring ({wiring:.4g} fF) and the schematic's "
              f"devices at SN = -0.1 V ({devices:.4g} fF), ratio {ratio:.3f}")

        # least flip current against the slave node's hold devices
        flips = point(bench.read_table(args.flipflop_table), *POINT, path=args.flipflop_table,
                      text=("process", "pair_100ns", "pair_10ns"))
        if flips["pair_100ns"] != WEAKEST:
            raise HandCheckError(f"the weakest pair at {corner} is {flips['pair_100ns']}, not {WEAKEST}, "
                                 "whose hold devices this check simulates")
        decks = ROOT / "benches" / "optical_sensor"
        hold = bench.run(bench.compose((decks / "slave_hold.sp").read_text(), args.flipflop, *POINT),
                         args.out / "slave_hold", ["hold_high_ua"])["hold_high_ua"]
        ratio = agree(flips["flip_100ns_ua"], hold, "100 ns flip current")
        print(f"100 ns flip current of {WEAKEST} at {corner}: {flips['flip_100ns_ua']:.4g} uA from transients, "
              f"{hold:.4g} uA at the peak of the node's static hold current (slave_hold.sp), ratio {ratio:.3f}")
        saturation = bench.run(bench.compose((decks / "hold_device.sp").read_text(), args.flipflop, *POINT),
                               args.out / "hold_device", ["hold_saturation_ua"])["hold_saturation_ua"]
        ratio = hold_ratio(flips["flip_100ns_ua"], saturation)
        print(f"the same against one hold device (pfet_01v8_hvt 0.42/0.15 um, hold_device.sp): "
              f"{saturation:.4g} uA saturation current, ratio {ratio:.3f}")
    except (HandCheckError, bench.BenchError) as error:
        print(f"hand_checks: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
