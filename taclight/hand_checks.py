# =============================================================================
# taclight/hand_checks.py
# Sensor figures against hand calculations
# =============================================================================

import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from taclight import bench, fault_sizing
from taclight.laser import deck as laser_deck
from taclight.laser import fault_map
from taclight.laser import junctions as laser_junctions
from taclight.laser import model as laser_model
from taclight.checks.netlist import NetlistError, logical_lines, read

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.30
POINT = ("tt", 27, 1.8)
EDGE_NS = 0.1
WEAKEST = "in_a_891_413 CLK 0 Q 1"
KNOWN_FLIP = ("ip_a_891_413", 0, 0)
SECOND_SIMULATION = 0.10
TWO_SEARCHES = 0.025
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Constants at 27 C, SI; ni is BSIM4's
EPSILON_0 = 8.854e-12
THERMAL_V = 0.02585
INTRINSIC_CM3 = 1.45e10
FET_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
BIN_NAMES = ("toxe", "epsrox", "ndep", "k1", "vth0")
MODEL_VALUE = re.compile(r"\b(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.{])")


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
# Gate capacitance of the enlarged-inverter test bug
# -----------------------------------------------------------------------------

def model_bin(path, subckt, w_um, l_um, names=BIN_NAMES):
    """Plain-number parameters of the .model bin of a kit device that holds w by l."""
    try:
        lines = logical_lines(read(path))
    except NetlistError as error:
        raise HandCheckError(str(error)) from None
    bins, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].lower() == ".model":
            bins.append({name.lower(): float(value) for name, value in MODEL_VALUE.findall(line)})
    held = [found for found in bins
            if {"lmin", "lmax", "wmin", "wmax"} <= set(found)
            and found["lmin"] <= l_um / 1e6 < found["lmax"] and found["wmin"] <= w_um / 1e6 < found["wmax"]]
    if len(held) != 1:
        raise HandCheckError(f"{path}: {len(held)} bins of {subckt} hold W = {w_um} um, L = {l_um} um, not one")
    missing = [name for name in names if name not in held[0]]
    if missing:
        raise HandCheckError(f"{path}: the {subckt} bin for W = {w_um} um, L = {l_um} um "
                             f"has no plain {', '.join(missing)}")
    return {name: held[0][name] for name in names}


def oxide_capacitance(model):
    """Cox in fF/um2 from toxe (m) and epsrox."""
    if model["toxe"] <= 0:
        raise HandCheckError(f"toxe {model['toxe']} is not positive")
    return model["epsrox"] * EPSILON_0 / model["toxe"] * 1e3


def depletion_fraction(model, gate_v):
    """Gate-to-bulk capacitance over Cox of an nfet in depletion, from its bin's k1 and vth0.

    BSIM4's long-channel depletion charge gives C/Cox = 1 / sqrt(1 + 4 (Vgb - Vfb) / k1^2),
    with Vfb = vth0 - phi - k1 sqrt(phi) and phi = 0.4 V + U_T ln(ndep / ni).
    """
    phi = 0.4 + THERMAL_V * math.log(model["ndep"] / INTRINSIC_CM3)
    flat_band = model["vth0"] - phi - model["k1"] * math.sqrt(phi)
    if gate_v <= flat_band:
        raise HandCheckError(f"gate at {gate_v} V is not above the flat band ({flat_band:.3f} V)")
    if model["k1"] <= 0:
        raise HandCheckError(f"k1 {model['k1']} is not positive")
    return 1 / math.sqrt(1 + 4 * (gate_v - flat_band) / model["k1"] ** 2)


def added_gate_capacitance(cox_n, cox_p, added_mn_um2, added_mp_um2, mn_fraction):
    """Gate capacitance added on SN in fF: MP inverted (all of Cox), MN in depletion."""
    return cox_p * added_mp_um2 + cox_n * mn_fraction * added_mn_um2


def gate_areas(path):
    """(MN, MP) gate area in um2 of a netlist, from the W and L of XMN* and XMP."""
    try:
        lines = logical_lines(read(path))
    except NetlistError as error:
        raise HandCheckError(str(error)) from None
    areas = {"MN": 0.0, "MP": 0.0}
    for line in lines:
        words = line.split()
        device = words[0].upper()
        kind = "MN" if device.startswith("XMN") else "MP" if device == "XMP" else None
        if kind is None:
            continue
        sizes = dict(re.findall(r"\b([WL])=([0-9.]+)(?=\s)", line + " "))
        if set(sizes) != {"W", "L"}:
            raise HandCheckError(f"{path}: {words[0]} has no numeric W and L")
        areas[kind] += float(sizes["W"]) * float(sizes["L"])
    if not all(areas.values()):
        raise HandCheckError(f"{path}: no MN or no MP device")
    return areas["MN"], areas["MP"]


def patched_netlist(patch, cell_folder, out):
    """The cell's netlist with a test-bug patch applied to a copy of its folder."""
    part = Path(cell_folder).relative_to(ROOT)
    try:
        fault_sizing.patched_copy(patch, [part], out)
    except fault_sizing.SizingError as error:
        raise HandCheckError(str(error)) from None
    return Path(out) / part / f"{part.name}.spice"


# -----------------------------------------------------------------------------
# Laser model
# -----------------------------------------------------------------------------

def bench_figures(path, names):
    """Figures of a saved bench output, failing on a missing file or figure."""
    path = Path(path)
    if not path.is_file():
        raise HandCheckError(f"{path}: bench output not found")
    try:
        return bench.require(bench.read_figures(path.read_text()), names)
    except bench.BenchError as error:
        raise HandCheckError(f"{path}: {error}") from None


def least_found(path, prefix, tags, what):
    """Fail unless a saved search found its least strength between floor and ceiling at every width."""
    names = [f"{prefix}_{tag}_{field}" for tag in tags for field in ("reached", "at_floor")]
    figures = bench_figures(path, names)
    missed = [tag for tag in tags
              if figures[f"{prefix}_{tag}_reached"] != 1 or figures[f"{prefix}_{tag}_at_floor"] != 0]
    if missed:
        raise HandCheckError(f"{path}: {what} has no least strength between the floor and the ceiling "
                             f"at {', '.join(missed)}")


def pair_flip(table, junction, clk, q, path="table"):
    """100 ns flip current of one junction and held state from the every-pair table, in uA."""
    found = set()
    for row in table:
        try:
            if row["junction"] == junction and int(row["clk"]) == clk and int(row["q"]) == q:
                found.add(float(row["flip_100ns_ua"]))
        except (KeyError, TypeError, ValueError):
            raise HandCheckError(f"{path}: garbled row {row}") from None
    if len(found) != 1:
        raise HandCheckError(f"{path}: {len(found)} different flip currents for {junction} CLK {clk} Q {q}")
    return found.pop()


def single_junction_flip(root, out, net="a_891_413", clk=0, q=0, width=100e-9):
    """Laser flip current with the spot's source on one p+ drain alone and g held at 1, in uA."""
    cells = laser_deck.row(root)
    (_, drain), = laser_deck.find(cells, laser_junctions.FLIPFLOP, net, "p")
    x0, y0 = drain.centre()
    weight = drain.weight(x0, y0)
    ceiling = laser_model.ceiling([weight])
    body = laser_deck.circuit(cells, x0, y0, ceiling, width, clk, q,
                              only={(laser_junctions.FLIPFLOP, drain.name)}, bias=False)
    text = (laser_deck.title(f"laser flip on {net} alone") + body
            + laser_deck.search_control("flip", ceiling, [width], q))
    tag = laser_deck.width_tag(width)
    figures = bench.run(bench.compose(text, laser_deck.netlists(cells), *POINT), out,
                        [f"flip_s_{tag}", f"flip_reached_{tag}"])
    if figures[f"flip_reached_{tag}"] != 1:
        raise HandCheckError(f"the p+ drain on {net} alone did not flip Q below the ceiling")
    return figures[f"flip_s_{tag}"] * weight * 1e6


def map_spots(root, out, flip_spot, alarm_spot, widths=fault_map.WIDTHS_CI):
    """The fault map's runner at two spots: {width: (flip strength with CLK 0 and Q 0 at
    flip_spot, alarm strength at alarm_spot)} in A/um2, None where not reached."""
    row = fault_map.placement(root)
    knowns = fault_map.read_knowns(POINT, root)
    with ProcessPoolExecutor(max_workers=2) as pool:
        flips, alarms = fault_map.run_map(row, [flip_spot, alarm_spot], POINT, widths, out, knowns, pool, size=1)
    return {width: (flips.flips[((0, 0), width)].strength, alarms.alarm(width)) for width in widths}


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
    parser.add_argument("--fault-table", default=ROOT / "doc" / "optical_sensor_fault_sizing.csv", type=Path)
    parser.add_argument("--fault-patch", default=ROOT / "tests" / "faults" / "inverter_gates_enlarged.patch",
                        type=Path)
    parser.add_argument("--pairs-table", default=ROOT / "doc" / "optical_sensor_flipflop_pairs.csv", type=Path)
    parser.add_argument("--alarm-spot", default=ROOT / "build" / "laser" / "alarm_spot.txt", type=Path)
    parser.add_argument("--flip-spot", default=ROOT / "build" / "laser" / "flip_spot.txt", type=Path)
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

        # SN capacitance added by the enlarged-inverter test bug
        enlarged = fault_sizing.read_csv(args.fault_table)
        length = fault_sizing.chosen(enlarged, fault_sizing.search_ratio())
        args.out.mkdir(parents=True, exist_ok=True)
        patched = patched_netlist(args.fault_patch, args.schematic.parent, args.out)
        good_mn, good_mp = gate_areas(args.schematic)
        bad_mn, bad_mp = gate_areas(patched)
        if not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip((bad_mn, bad_mp), fault_sizing.gate_areas(length))):
            raise HandCheckError(f"{args.fault_patch.name} gives gate areas {bad_mn:.4g} and {bad_mp:.4g} um2, "
                                 f"not those of the {length:g} um step that {args.fault_table.name} chooses")
        models = Path(os.environ.get("PDK_ROOT", "")) / FET_MODELS
        nfet = model_bin(models, "sky130_fd_pr__nfet_01v8", fault_sizing.WIDTH_UM, length)
        pfet = model_bin(models, "sky130_fd_pr__pfet_01v8", fault_sizing.WIDTH_UM, length, ("toxe", "epsrox"))
        cox_n, cox_p = oxide_capacitance(nfet), oxide_capacitance(pfet)
        fraction = depletion_fraction(nfet, 0.0)
        expected = added_gate_capacitance(cox_n, cox_p, bad_mn - good_mn, bad_mp - good_mp, fraction)
        added = enlarged[length]["points"][POINT]["sense_capacitance_ff"] - figures["sense_capacitance_ff"]
        ratio = agree(added, expected, "added SN capacitance of the enlarged inverter")
        print(f"SN capacitance added by {args.fault_patch.name} at {corner}: {added:.4g} fF simulated "
              f"(pulse.sp on both extracted cells), {expected:.4g} fF from Cox {cox_p:.3f} fF/um2 over "
              f"{bad_mp - good_mp:.4g} um2 of MP and {fraction:.3f} of Cox {cox_n:.3f} fF/um2 over "
              f"{bad_mn - good_mn:.4g} um2 of MN in depletion (k1 {nfet['k1']:.3g}, vth0 {nfet['vth0']:.3g} V), "
              f"ratio {ratio:.3f}")

        # laser alarm strength at the photodiode against the pulse bench
        least_found(args.alarm_spot, "alarm", ["100ns"], "the alarm at the photodiode")
        spot = bench_figures(args.alarm_spot, ["ms_source_weight_um2", "alarm_100ns_ms_ua"])
        ratio = agree(spot["alarm_100ns_ms_ua"], figures["threshold_100ns_ua"], "100 ns laser alarm")
        print(f"100 ns laser alarm at the centre of the MS source at {corner}: S A_j = "
              f"{spot['alarm_100ns_ms_ua']:.4g} uA (A_j {spot['ms_source_weight_um2']:.4g} um2, alarm_spot.py), "
              f"{figures['threshold_100ns_ua']:.4g} uA threshold of the pulse bench, ratio {ratio:.3f}")

        # the spot on the slave drain is the pair known to flip
        least_found(args.flip_spot, "flip", ["100ns", "10ns"],
                    "the spot on the p+ drain of a_891_413 with CLK 0 and Q 0, which is known to flip,")

        # laser flip on one junction against the flip-flop bench's pair
        pairs = bench.read_table(args.pairs_table)
        expected = pair_flip(pairs, *KNOWN_FLIP, path=args.pairs_table)
        alone = single_junction_flip(ROOT, args.out / "laser_flip")
        ratio = agree(alone, expected, "100 ns laser flip on one junction", SECOND_SIMULATION)
        print(f"100 ns laser flip with the source of the p+ drain on a_891_413 alone and g = 1 "
              f"(CLK 0, Q 0) at {corner}: S A_j = {alone:.4g} uA, {expected:.4g} uA from flipflop.sp "
              f"({args.pairs_table.name}), ratio {ratio:.3f}")

        # fault map's decks of one cell each against the single-spot benches' full row
        spot_names = ["flip_spot_x_um", "flip_spot_y_um", "flip_100ns_ua_um2", "flip_10ns_ua_um2"]
        flip = bench_figures(args.flip_spot, spot_names)
        alarm = bench_figures(args.alarm_spot, ["alarm_spot_x_um", "alarm_spot_y_um",
                                                "alarm_100ns_ua_um2", "alarm_10ns_ua_um2"])
        mapped = map_spots(ROOT, args.out / "map_spots", (flip["flip_spot_x_um"], flip["flip_spot_y_um"]),
                           (alarm["alarm_spot_x_um"], alarm["alarm_spot_y_um"]))
        for width, (map_flip, map_alarm) in mapped.items():
            tag = laser_deck.width_tag(width)
            if map_flip is None or map_alarm is None:
                raise HandCheckError(f"the fault map found no {'flip' if map_flip is None else 'alarm'} "
                                     f"at the single-spot benches' spot at {tag}")
            flip_ratio = agree(map_flip * 1e6, flip[f"flip_{tag}_ua_um2"], f"{tag} map flip", TWO_SEARCHES)
            alarm_ratio = agree(map_alarm * 1e6, alarm[f"alarm_{tag}_ua_um2"], f"{tag} map alarm", TWO_SEARCHES)
            print(f"{tag} fault map against the single-spot benches at {corner}: flip on the p+ drain of "
                  f"a_891_413 (CLK 0, Q 0) {map_flip * 1e6:.4g} uA/um2 from dfxtp_1 alone, "
                  f"{flip[f'flip_{tag}_ua_um2']:.4g} from the full row (flip_spot.py), ratio {flip_ratio:.3f}; "
                  f"alarm at the MS source {map_alarm * 1e6:.4g} uA/um2 from the sensor alone, "
                  f"{alarm[f'alarm_{tag}_ua_um2']:.4g} from the full row (alarm_spot.py), ratio {alarm_ratio:.3f}")
    except (HandCheckError, bench.BenchError, fault_sizing.SizingError, laser_deck.DeckError,
            laser_junctions.JunctionError, laser_model.LaserError, fault_map.MapError) as error:
        print(f"hand_checks: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
