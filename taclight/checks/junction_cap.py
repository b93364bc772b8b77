# =============================================================================
# taclight/checks/junction_cap.py
# Kit diode junction capacitance: hand calculation against ngspice
# =============================================================================

import argparse
import ast
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from taclight.checks import netlist
from taclight.checks.netlist import logical_lines

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "primitives" / "photodiode_cap.sp"
EXTRACTED = ROOT / "build" / "extracted" / "photodiode.spice"
SCHEMATIC = ROOT / "cells" / "photodiode" / "photodiode.spice"
EXTRACT_COMMAND = "signoff extract signoff/primitives.toml photodiode"

CELL = "photodiode"
MODEL = "sky130_fd_pr__diode_pd2nw_05v5"
ANODE, CATHODE = "PD", "VPB"
CORNER = "tt"
FIGURE = "pd_cap_ff"
TOLERANCE = 0.20

# Model parameters and their ngspice aliases
REQUIRED = {
    "level": ("level",),
    "tlevc": ("tlevc",),
    "cj":    ("cj", "cjo", "cj0"),
    "mj":    ("mj", "m"),
    "pb":    ("pb", "vj"),
    "cjsw":  ("cjsw", "cjp"),
    "mjsw":  ("mjsw",),
    "php":   ("php",),
    "cta":   ("cta",),
    "ctp":   ("ctp",),
    "tpb":   ("tpb",),
    "tphp":  ("tphp",),
    "tref":  ("tref", "tnom"),
}


class JunctionCapError(Exception):
    pass


# -----------------------------------------------------------------------------
# SPICE text
# -----------------------------------------------------------------------------

NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(.+?)(?=\s+\w+\s*=|\s*$)")


def assignments(text):
    """{lowercase name: expression text} of every name = value in text."""
    return {name.lower(): value.strip() for name, value in ASSIGNMENT.findall(text.strip())}


def spice_number(text):
    """Float of a SPICE number with an optional scale suffix, or None."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def read(path):
    try:
        return netlist.read(path)
    except netlist.NetlistError as error:
        raise JunctionCapError(str(error)) from None


# -----------------------------------------------------------------------------
# Expressions
# -----------------------------------------------------------------------------

# Monte Carlo functions give their nominal value; tt sets MC_PR_SWITCH = 0 anyway
FUNCTIONS = {"gauss": lambda nominal, *_: nominal, "agauss": lambda nominal, *_: nominal,
             "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "abs": abs}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def evaluate(expression, scope, where, seen=()):
    """Float of a SPICE parameter expression; names resolve through scope, {name: expression}."""
    text = expression.lower().replace("{", "(").replace("}", ")").replace("'", " ").replace("^", "**").strip()
    text = NUMBER.sub(lambda match: repr(spice_number(match.group(0))), text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise JunctionCapError(f"{where}: cannot parse '{expression}'") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Name):
            if node.id in seen:
                raise JunctionCapError(f"{where}: parameter {node.id} refers to itself")
            if node.id not in scope:
                raise JunctionCapError(f"{where}: no .param {node.id} for '{expression}'")
            return evaluate(scope[node.id], scope, f"{where} > {node.id}", seen + (node.id,))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in FUNCTIONS and not node.keywords):
            return FUNCTIONS[node.func.id](*(value(arg) for arg in node.args))
        raise JunctionCapError(f"{where}: cannot evaluate '{expression}'")

    try:
        result = value(tree)
    except (ArithmeticError, ValueError, TypeError) as error:
        raise JunctionCapError(f"{where}: cannot evaluate '{expression}' ({error})") from None
    if not math.isfinite(result):
        raise JunctionCapError(f"{where}: '{expression}' is not finite")
    return result


# -----------------------------------------------------------------------------
# Kit parameters
# -----------------------------------------------------------------------------

def kit_library():
    """The combined sky130.lib.spice under $PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise JunctionCapError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def top_params(text):
    """{name: expression} of the .param lines outside any .subckt."""
    found, depth = {}, 0
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif word == ".param" and depth == 0:
            found.update(assignments(line[len(word):]))
    return found


def corner(library, name=CORNER):
    """({name: expression} of the corner's parameters, [included paths]) from one .lib section."""
    lines, inside = [], False
    for line in logical_lines(read(library)):
        words = line.lower().split()
        if words[:2] == [".lib", name]:
            inside = True
        elif words[:2] == [".endl", name] and inside:
            break
        elif inside:
            lines.append(line)
    else:
        raise JunctionCapError(f"{library}: no complete .lib {name} section")
    scope, includes = top_params("\n".join(lines)), []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            includes.append(Path(library).parent / words[1].strip("'\""))
    # Corner values in parameters_*, functions in models_global
    for path in includes:
        if path.name.startswith("parameters_") or path.name == "models_global.spice":
            scope.update(top_params(read(path)))
    return scope, includes


def model_block(text, subckt, where):
    """({name: expression} of the subckt's .params, {name: expression} of its diode's .model)."""
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
        elif words[0].lower().startswith(".ends") and inside:
            break
        elif inside:
            body.append(line)
    else:
        raise JunctionCapError(f"{where}: no complete .subckt {subckt}")
    local = {}
    devices = [line.split() for line in body if line[0].lower() == "d"]
    if len(devices) != 1 or len(devices[0]) < 4:
        raise JunctionCapError(f"{where}: {subckt} needs exactly one diode line, found {len(devices)}")
    name = devices[0][3].lower()
    models = {}
    for line in body:
        words = line.split()
        if words[0].lower() == ".param":
            local.update(assignments(line[len(words[0]):]))
        elif words[0].lower() == ".model" and len(words) > 2 and words[1].lower() == name:
            if words[2].lower().split("(")[0] != "d":
                raise JunctionCapError(f"{where}: model {name} is not a diode model")
            rest = line.split(None, 2)[2][1:].strip()
            models = assignments(rest[1:-1] if rest.startswith("(") and rest.endswith(")") else rest)
    if not models:
        raise JunctionCapError(f"{where}: {subckt} has no .model {name}")
    return local, models


def diode_parameters(text, subckt, scope, where="model text"):
    """{parameter: float} of REQUIRED for the diode model inside subckt."""
    local, model = model_block(text, subckt, where)
    names = {**scope, **local}
    found = {}
    for parameter, aliases in REQUIRED.items():
        given = [alias for alias in aliases if alias in model]
        if not given:
            raise JunctionCapError(f"{where}: model of {subckt} has no {parameter}")
        found[parameter] = evaluate(model[given[0]], names, f"{where}: {subckt} {parameter}")
    if found["level"] != 3 or found["tlevc"] != 1:
        raise JunctionCapError(f"{where}: {subckt} is level {found['level']:g} tlevc {found['tlevc']:g}; "
                               f"the hand calculation follows level 3 tlevc 1 only")
    return found


def kit_parameters(model=MODEL, corner_name=CORNER):
    """REQUIRED parameters of a kit diode at a corner, read from the PDK files."""
    library = kit_library()
    scope, includes = corner(library, corner_name)
    pattern = re.compile(rf"^\.subckt\s+{re.escape(model)}\s", re.I | re.M)
    holders = [path for path in includes if path.suffix == ".spice" and pattern.search(read(path))]
    if len(holders) != 1:
        raise JunctionCapError(f"{library}: .lib {corner_name} includes {len(holders)} files defining {model}")
    return diode_parameters(read(holders[0]), model, scope, str(holders[0]))


# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

class Capacitance(NamedTuple):
    area: float
    perimeter: float

    @property
    def total(self):
        return self.area + self.perimeter


def junction_cap(parameters, area_um2, perimeter_um, reverse_v, temp_c):
    """Depletion capacitance in F of a reverse-biased level 3 diode, area and perimeter parts."""
    # Units follow the kit's scaled diodes: cj in F/um2 (sw_psd_nw_cj in F/m2 times 1e-12) over
    # an area in um2, cjsw in F/um (9.88e-11 F/m times 1e-6) over a perimeter in um
    # tlevc = 1 of ngspice diotemp.c and HSPICE: cj (1 + cta dT), cjsw (1 + ctp dT), pb - tpb dT, php - tphp dT; left out: grading temperature terms, fc forward region, diffusion capacitance (tt = 0), metal and poly terms
    # ngspice 45 takes dT from 27 C, not tref, so scales nothing at 27 C; here dT = T - tref, as the kit means
    if reverse_v < 0:
        raise ValueError(f"reverse bias {reverse_v} V is negative; forward bias is not handled")
    delta = temp_c - parameters["tref"]
    pb = parameters["pb"] - parameters["tpb"] * delta
    php = parameters["php"] - parameters["tphp"] * delta
    area = (parameters["cj"] * (1 + parameters["cta"] * delta) * area_um2
            / (1 + reverse_v / pb) ** parameters["mj"])
    perimeter = (parameters["cjsw"] * (1 + parameters["ctp"] * delta) * perimeter_um
                 / (1 + reverse_v / php) ** parameters["mjsw"])
    return Capacitance(area, perimeter)


# -----------------------------------------------------------------------------
# Cell netlists
# -----------------------------------------------------------------------------

def subckt_lines(path, cell):
    try:
        return netlist.subckt_lines(path, cell)
    except netlist.NetlistError as error:
        raise JunctionCapError(str(error)) from None


def geometry(path, cell=CELL, model=MODEL, anode=ANODE, cathode=CATHODE):
    """(area um2, perimeter um) of the one model diode from anode to cathode."""
    found = []
    for line in subckt_lines(path, cell):
        words = line.split()
        if len(words) > 3 and words[1:4] == [anode, cathode, model]:
            params = assignments(" ".join(words[4:]))
            sizes = [spice_number(params.get(name, "")) for name in ("area", "perim")]
            if None in sizes:
                raise JunctionCapError(f"{path}: diode has no numeric area and perim: {line}")
            found.append(tuple(sizes))
    if len(found) != 1:
        raise JunctionCapError(f"{path}: {cell} has {len(found)} {model} from {anode} to {cathode}, not 1")
    return found[0]


def wiring_cap(path, cell=CELL, a=ANODE, b=CATHODE):
    """Sum in F of the capacitors between nodes a and b of the cell."""
    total = 0.0
    for line in subckt_lines(path, cell):
        words = line.split()
        if words[0][0].lower() == "c" and len(words) > 3 and {words[1], words[2]} == {a, b}:
            value = spice_number(words[3])
            if value is None:
                raise JunctionCapError(f"{path}: capacitor value is not a number: {line}")
            total += value
    return total


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def deck_conditions(deck=DECK):
    """(reverse bias V, temperature C) from the deck's .param vrev and .temp lines."""
    lines = logical_lines(read(deck))
    scope = top_params("\n".join(lines))
    temps = [line.split()[1] for line in lines if line.split()[0].lower() == ".temp" and len(line.split()) > 1]
    if "vrev" not in scope or len(temps) != 1:
        raise JunctionCapError(f"{deck}: needs one .param vrev and one .temp")
    return evaluate(scope["vrev"], scope, f"{deck}: vrev"), evaluate(temps[0], scope, f"{deck}: .temp")


def parse_output(text, where="ngspice"):
    """Capacitance in F from the deck's figure line; raises on error lines or a missing figure."""
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise JunctionCapError(f"{where}: {errors[0]}")
    values = re.findall(rf"^\s*{FIGURE}\s*=\s*(\S*)\s*$", text, re.M)
    if len(values) != 1:
        raise JunctionCapError(f"{where}: {len(values)} '{FIGURE} = ' lines in the output, not 1")
    try:
        value = float(values[0])
    except ValueError:
        raise JunctionCapError(f"{where}: {FIGURE} '{values[0]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise JunctionCapError(f"{where}: {FIGURE} = {values[0]} is not a positive capacitance")
    return value * 1e-15


def simulate(deck=DECK, root=ROOT):
    """Capacitance in F, PD to VPB, of the extracted cell from the deck's .ac run."""
    extracted = Path(root) / "build" / "extracted" / f"{CELL}.spice"
    if not extracted.is_file():
        raise JunctionCapError(f"{extracted}: not found; run `{EXTRACT_COMMAND}` from {root}")
    if not Path(deck).is_file():
        raise JunctionCapError(f"{deck}: deck not found")
    # PDK_ROOT for the deck's .lib
    kit_library()
    # The deck's .include of the extracted cell is relative to the repository root
    # The deck's single-point .ac bounds the run
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=root, env=environment,
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise JunctionCapError("ngspice is not on PATH") from None
    output = run.stdout + run.stderr
    if run.returncode:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise JunctionCapError(f"{deck}: ngspice exited {run.returncode}: {last[0]}")
    return parse_output(output, str(deck))


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def agree(hand, simulated, tolerance=TOLERANCE):
    """True when simulated is within tolerance of hand, as a fraction of hand."""
    if hand <= 0:
        raise ValueError(f"hand figure {hand} is not positive")
    return abs(simulated / hand - 1) <= tolerance


def compare():
    """(summary line, True when the figures agree) for the photodiode cell."""
    reverse_v, temp_c = deck_conditions()
    area_um2, perimeter_um = geometry(SCHEMATIC)
    parts = junction_cap(kit_parameters(), area_um2, perimeter_um, reverse_v, temp_c)
    simulated = simulate()

    # The .ac run also sees the extracted wiring between PD and VPB, so the hand figure adds it
    wiring = wiring_cap(EXTRACTED)
    hand = parts.total + wiring
    short = MODEL.split("__diode_")[1].split("_")[0]
    line = (f"{short} {area_um2:g} um2 {perimeter_um:g} um at {reverse_v:g} V, {temp_c:g} C: "
            f"hand {hand * 1e15:.3f} fF (area {parts.area * 1e15:.3f}, perimeter {parts.perimeter * 1e15:.3f}, "
            f"wiring {wiring * 1e15:.3f}), extracted cell .ac {simulated * 1e15:.3f} fF, "
            f"ratio {simulated / hand:.3f}")
    return line, agree(hand, simulated)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the photodiode's pd2nw capacitance, "
                                                 "hand calculation against ngspice on the extracted cell.")
    parser.parse_args(argv)
    try:
        line, passed = compare()
    except JunctionCapError as error:
        print(f"junction_cap: FAIL {error}")
        return 2
    print(f"junction_cap: {'PASS' if passed else 'FAIL'} {line}")
    if not passed:
        print(f"junction_cap: FAIL ratio is outside {1 - TOLERANCE:g} to {1 + TOLERANCE:g}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
