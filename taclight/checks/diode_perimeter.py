# =============================================================================
# taclight/checks/diode_perimeter.py
# Diode perimeters of the extracted cell against its schematic
# =============================================================================
#
# python -m taclight.checks.diode_perimeter SCHEMATIC EXTRACTED CELL
#
# Stands in for the perimeter half of the photodiode's LVS. signoff's LVS
# matches each diode's area but not its perimeter. EXTRACTED is the netlist
# that `signoff extract` writes, with the schematic's net names.

import argparse
import re
import sys
from collections import Counter

from taclight.checks import netlist

TOLERANCE = 0.01
DIODE = re.compile(r"sky130_fd_pr__diode_\w+")


class DiodeCheckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def subckt_lines(path, cell):
    try:
        return netlist.subckt_lines(path, cell)
    except netlist.NetlistError as error:
        raise DiodeCheckError(str(error)) from None


def diodes(path, cell):
    """[(model, anode, cathode, perimeter um)] of every kit diode in the cell."""
    found = []
    for line in subckt_lines(path, cell):
        words = line.split()
        models = [word for word in words if DIODE.fullmatch(word)]
        if not models:
            continue
        index = words.index(models[0])
        if index != 3:
            raise DiodeCheckError(f"{path}: diode line has {index - 1} terminals, not 2: {line}")
        params = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
        if "perim" not in params:
            raise DiodeCheckError(f"{path}: diode has no perim: {line}")
        try:
            perimeter = float(params["perim"])
        except ValueError:
            raise DiodeCheckError(f"{path}: perim '{params['perim']}' is not a number: {line}") from None
        found.append((models[0], words[1], words[2], perimeter))
    return found


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check(schematic, extracted, cell):
    """Failure messages, empty when every diode's perimeter agrees within TOLERANCE."""
    wanted, drawn = diodes(schematic, cell), diodes(extracted, cell)
    if not wanted:
        raise DiodeCheckError(f"{schematic}: {cell} holds no kit diode")
    failures = []
    left = Counter((model, anode, cathode) for model, anode, cathode, _ in drawn)
    for model, anode, cathode, perimeter in wanted:
        key = (model, anode, cathode)
        matches = [item[3] for item in drawn if item[:3] == key]
        if not matches or not left[key]:
            failures.append(f"{cell}: no extracted {model} from {anode} to {cathode}")
            continue
        left[key] -= 1
        nearest = min(matches, key=lambda value: abs(value - perimeter))
        if abs(nearest - perimeter) > TOLERANCE * perimeter:
            failures.append(f"{cell}: {model} from {anode} to {cathode} has perimeter {nearest:g} um "
                            f"in the layout and {perimeter:g} um in the schematic")
    for key, count in left.items():
        if count > 0:
            failures.append(f"{cell}: extracted {key[0]} from {key[1]} to {key[2]} is not in the schematic")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare diode perimeters of an extracted cell with its schematic.")
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        failures = check(args.schematic, args.extracted, args.cell)
    except DiodeCheckError as error:
        print(f"diode perimeter: FAIL {error}")
        return 2
    for failure in failures:
        print(f"diode perimeter: FAIL {failure}")
    if not failures:
        print(f"diode perimeter: {args.cell}: pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
