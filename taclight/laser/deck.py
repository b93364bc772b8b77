# =============================================================================
# taclight/laser/deck.py
# ngspice decks of a laser spot on the sensor and dfxtp_1
# =============================================================================

from dataclasses import dataclass, replace
from pathlib import Path

from taclight.laser import junctions as junction_map
from taclight.laser import model

START_S      = 20e-9
ARM_S        = 10e-9
READ_DELAY_S = 30e-9
ALARM_AFTER_S = 5e-9
RATIO        = 1.02
FLOOR_SPAN   = 1e6
MAX_TRIES    = 40
LOAD_F       = 5e-15
EVENTS       = ("alarm", "flip")

# top-level nets of each cell's ports; the rest are the instance's own
CONNECTIONS = {
    "optical_sensor": {"EN_B": "EN_B", "ALARM_B": "ALARM_B", "VPWR": "VPWR", "VGND": "VGND",
                       "VPB": "VPB", "VNB": "VNB"},
    "sky130_fd_sc_hd__dfxtp_1": {"CLK": "CLK", "D": "D", "VGND": "VGND", "VNB": "VNB",
                                 "VPB": "VPB", "VPWR": "VPWR", "Q": "Q"},
}


class DeckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Placed:
    """One cell of the row: its junctions in the row's frame and its netlist."""
    cell: str
    instance: str
    netlist: Path
    ports: tuple
    junctions: tuple
    x_um: float
    width_um: float
    mirrored: bool


def place(cell, instance, netlist, junctions, x_um, width_um, mirrored=False):
    """Junctions of a cell moved to x_um, mirrored about the cell's vertical axis if asked."""
    ports, _ = junction_map.read_mos(netlist, cell)
    moved = []
    for junction in junctions:
        rects = []
        for x1, y1, x2, y2 in junction.rects:
            if mirrored:
                x1, x2 = width_um - x2, width_um - x1
            rects.append((round(x1 + x_um, 6), y1, round(x2 + x_um, 6), y2))
        moved.append(replace(junction, rects=tuple(rects)))
    return Placed(cell, instance, Path(netlist), tuple(ports), tuple(moved), x_um, width_um, mirrored)


def row(root=".", pdk_root=None, sensor_mirrored=False, schematic=True):
    """The sensor at x = 0 and dfxtp_1 abutted on its right, as built and as the kit draws it.

    schematic=False takes the sensor's net names from its extracted netlist
    alone (junctions.sensor).
    """
    root = Path(root)
    sensor_width = junction_map.cell_width(root / "build/gds/optical_sensor.gds", junction_map.SENSOR)
    kit = junction_map.kit_root(pdk_root)
    flipflop_width = junction_map.cell_width(kit / junction_map.KIT_GDS, junction_map.FLIPFLOP,
                                             kit / junction_map.KIT_LEF)
    sensor = place(junction_map.SENSOR, "xs", root / "build/extracted/optical_sensor.spice",
                   junction_map.sensor(str(root), schematic), 0.0, sensor_width, sensor_mirrored)
    flipflop = place(junction_map.FLIPFLOP, "xff",
                     root / f"build/extracted/{junction_map.FLIPFLOP}.spice",
                     junction_map.flipflop(str(root), pdk_root), sensor_width, flipflop_width)
    return (sensor, flipflop)


def node(placed, net):
    """Deck node of a net of a placed cell."""
    for port in placed.ports:
        if port.lower() == net.lower():
            return CONNECTIONS[placed.cell][port]
    return f"{placed.instance}.{net}"


def find(cells, cell, net, kind):
    """The junctions of one type on one net of one cell."""
    found = [(placed, junction) for placed in cells if placed.cell == cell
             for junction in placed.junctions if junction.net.lower() == net.lower() and junction.kind == kind]
    if not found:
        raise DeckError(f"no {kind_name(kind)} junction on net {net} of {cell}")
    return found


def kind_name(kind):
    return junction_map.KINDS.get(kind, kind)


def weights(cells, x0, y0):
    """(placed, junction, A_j) of every junction for a spot at (x0, y0)."""
    return [(placed, junction, junction.weight(x0, y0)) for placed in cells for junction in placed.junctions]


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{t:.6g} {p:.6g}" for t, p in points)


def weight_source(placed, junction):
    """Name of the DC source that holds a junction's A_j in a deck of weight sources."""
    return f"vw_{placed.instance}_{junction.name}"


def circuit(cells, x0, y0, strength, width, clk=0, q=0, start=START_S, only=None, bias=True,
            weight_sources=False):
    """Netlist part of the deck: supplies, the cells, their drives and one source a junction.

    Each cell of cells brings its own drives, so a deck may hold the sensor or
    dfxtp_1 alone. only, a set of (cell, junction name), keeps the sources of
    those junctions alone, and bias=False holds g at 1; both are for second
    simulations. weight_sources=True puts each A_j on a DC source of its own
    (weight_source()), so that a control loop can move the spot with alter.
    """
    width_tag(width)
    if clk not in (0, 1) or q not in (0, 1):
        raise DeckError(f"held state CLK {clk} Q {q} is not a logic state")
    present = {placed.cell for placed in cells}
    unknown = present - set(CONNECTIONS)
    if unknown or not cells:
        raise DeckError(f"no drives for cells {', '.join(sorted(unknown)) or '(none)'}")
    lines = [
        "* Conditions",
        "* The default gmin puts 1.8 pA into SN, more than the junction leakage it",
        "* stands for, so the sensor benches lower it.",
        ".param   vdd      = 1.8",
        f".param   cload    = {LOAD_F:.3g}",
        ".options gmin     = 1e-15",
        "",
        "* Supplies and bulk",
        "Vpwr     VPWR     0        {vdd}",
        "Vpb      VPB      0        {vdd}",
        "Vgnd     VGND     0        0",
        "Vnb      VNB      0        0",
    ]
    if junction_map.SENSOR in present:
        lines += [
            "",
            "* Sensor, armed from 10 ns",
            f"Ven      EN_B     0        pulse({{vdd}} 0 {ARM_S:.3g} 100p 100p 1 2)",
            "Cload    ALARM_B  0        {cload}",
        ]
    if junction_map.FLIPFLOP in present:
        lines += [
            "",
            f"* Flip-flop, D held at Q = {q} and clocked once, CLK left at {clk}",
            f"Vd       D        0        {'{vdd}' if q else '0'}",
            f"Vclk     CLK      0        pwl({clock_points(clk, '{vdd}')})",
            "Cq       Q        0        {cload}",
        ]
    lines += ["", "* Cells"]
    for placed in cells:
        pins = " ".join(CONNECTIONS[placed.cell][port] for port in placed.ports)
        lines.append(f"{placed.instance:<8} {pins} {placed.cell}")

    lines += [
        "",
        f"* Laser at ({x0:.4g}, {y0:.4g}) um: strength in A/um2, and P(t) of unit height",
        f"Vlsr_s   lsr_s    0        dc {strength:.6g}",
        f"Vlsr_p   lsr_p    0        pwl({_pwl(model.pulse_points(start, width))})",
        "",
        "* Junctions",
        "* I = S * A_j * g(V) * P(t). n+ in the substrate sinks its node to VNB,",
        "* p+ in the n-well sources VPB into its node.",
    ]
    if weight_sources:
        lines.append("* Each A_j, in um2, is the voltage of its own source vw_CELL_JUNCTION.")
    scale = 1.0 + model.BIAS_K * model.BIAS_REF_V
    for placed, junction, weight in weights(cells, x0, y0):
        if only is not None and (placed.cell, junction.name) not in only:
            continue
        net = node(placed, junction.net)
        name = f"B{placed.instance}_{junction.name}"
        if junction.kind == "n":
            reverse, ends = f"v({net})-v(VNB)", f"{net} VNB"
        else:
            reverse, ends = f"v(VPB)-v({net})", f"VPB {net}"
        factor = f"(1+{model.BIAS_K}*max({reverse},0))/{scale:.4g}" if bias else "1"
        if weight_sources:
            source = weight_source(placed, junction)
            lines.append(f"{source} w_{placed.instance}_{junction.name} 0 dc {weight:.6e}")
            lines.append(f"{name} {ends} I = v(lsr_s)*v(w_{placed.instance}_{junction.name})*{factor}*v(lsr_p)")
        else:
            lines.append(f"{name} {ends} I = v(lsr_s)*{weight:.6e}*{factor}*v(lsr_p)")
    return "\n".join(lines) + "\n"


def clock_points(clk, high):
    """PWL text of CLK: one pulse at 2 to 6 ns that latches D, then left at clk."""
    return f"0 0 2n 0 2.1n {high} 6n {high} 6.1n {high if clk else '0'}"


def netlists(cells):
    """Netlist files to include, in the order of the cells."""
    return [placed.netlist for placed in cells]


def title(text):
    return f"* {text}\n"


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def search_control(event, ceiling, widths, q=0, start=START_S, ratio=RATIO):
    """Control section: for each width the least strength that raises the alarm or flips Q.

    The bisection runs in log steps from the ceiling down to a floor a million
    times lower, until the bracket is within ratio. A flip is confirmed at
    ratio above and below. Printed for each width tag: EVENT_s_TAG (the least
    strength, the ceiling where it was not reached, or the floor where the
    event came already there), EVENT_reached_TAG (1 found, 0 not reached below
    the ceiling, 2 already at the floor) and EVENT_tries_TAG.
    """
    if event not in EVENTS:
        raise DeckError(f"unknown event '{event}' (one of {', '.join(EVENTS)})")
    if not ceiling > 0:
        raise DeckError(f"ceiling {ceiling} must be positive")
    if not widths:
        raise DeckError("no pulse width to search")
    for width in widths:
        width_tag(width)
    lines = [
        ".control",
        "set num_threads = 1",
        "",
        "* Supply, for the levels below",
        "op",
        "let supply = v(VPWR)",
        "set run = $curplot",
        "setplot const",
        "let vdd  = {$run}.supply",
        "let half = vdd / 2",
        "destroy $run",
        "",
        "* Search limits",
        f"let ratio   = {ratio}",
        f"let ceiling = {ceiling:.6e}",
        f"let floor   = {ceiling / FLOOR_SPAN:.6e}",
        f"let d_level = {q} * vdd",
        f"let before  = {start - 0.1e-9:.6e}",
    ]
    for width in widths:
        tag = width_tag(width)
        end = model.pulse_end(start, width)
        window = end + ALARM_AFTER_S
        tstop = end + READ_DELAY_S if event == "flip" else window
        step = "1n" if event == "flip" else "50p"
        lines += [
            "",
            f"* Width {tag}",
            f"alter @vlsr_p[pwl] = [ {_pwl(model.pulse_points(start, width))} ]",
            f"let tstop = {tstop:.6e}",
            f"let window = {window:.6e}",
            "let amp   = ceiling",
            "let low   = floor",
            "let high  = ceiling",
            "let found = 0",
            "let tried = 0",
            f"while tried < {MAX_TRIES}",
            "    alter vlsr_s dc = $&amp",
            f"    tran 10p $&tstop 0 {step}",
            "    set run = $curplot",
            "    setplot const",
            "    let reached = {$run}.time[length({$run}.time) - 1]",
            "    if reached lt tstop * 0.999",
            "        echo \"error: the transient at $&amp A/um2 stopped at $&reached s\"",
            "        quit 1",
            "    end",
            "    setplot $run",
            "    meas tran held find v(q) at=$&before",
            "    meas tran quiet find v(ALARM_B) at=$&before",
        ]
        if event == "alarm":
            lines.append("    meas tran lowest min v(ALARM_B) from=$&before to=$&window")
        else:
            lines.append("    meas tran q_end find v(q) at=$&tstop")
        lines += [
            "    setplot const",
            "    let held  = {$run}.held",
            "    let quiet = {$run}.quiet",
            "    if abs(held - d_level) gt half",
            "        echo \"error: the flip-flop did not hold Q at $&d_level V before the light\"",
            "        quit 1",
            "    end",
            "    if quiet lt half",
            "        echo \"error: ALARM_B was low before the light\"",
            "        quit 1",
            "    end",
        ]
        if event == "alarm":
            lines.append("    let event = {$run}.lowest lt half")
        else:
            lines.append("    let event = abs({$run}.q_end - d_level) gt half")
        lines += [
            "    destroy $run",
            "    let tried = tried + 1",
            "",
            "    * ceiling, then floor, then log midpoints",
            "    if tried = 1",
            "        if event = 0",
            "            break",
            "        end",
            "        let amp = low",
            "    else",
            "        if tried = 2",
            "            if event = 1",
            "                let high  = low",
            "                let found = 2",
            "                break",
            "            end",
            "        else",
            "            if event = 1",
            "                let high = amp",
            "            else",
            "                let low = amp",
            "            end",
            "        end",
            "        if high / low le ratio",
            "            let found = 1",
            "            break",
            "        end",
            "        let amp = sqrt(low * high)",
            "    end",
            "end",
            f"if tried ge {MAX_TRIES}",
            f"    echo \"error: the search at {tag} did not close in {MAX_TRIES} runs\"",
            "    quit 1",
            "end",
        ]
        if event == "flip":
            lines += _confirmations(tstop)
        lines += [
            f"let {event}_s_{tag} = high",
            f"let {event}_reached_{tag} = found",
            f"let {event}_tries_{tag} = tried",
            f"print {event}_s_{tag}",
            f"print {event}_reached_{tag}",
            f"print {event}_tries_{tag}",
        ]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def _confirmations(tstop):
    """Two runs at ratio above and below the found strength; a failed one is an error."""
    lines = ["", "* Confirmation at ratio above and below"]
    for sense, factor, must in (("above", "high * ratio", 1), ("below", "high / ratio", 0)):
        lines += [
            "if found = 1",
            f"    let amp = {factor}",
            "    alter vlsr_s dc = $&amp",
            "    tran 10p $&tstop 0 1n",
            "    set run = $curplot",
            "    meas tran q_end find v(q) at=$&tstop",
            "    setplot const",
            "    let event = abs({$run}.q_end - d_level) gt half",
            "    destroy $run",
            "    let tried = tried + 1",
            f"    if event ne {must}",
            f"        echo \"error: the flip did {'not hold' if must else 'also happen'} 2 % {sense} $&high A/um2\"",
            "        quit 1",
            "    end",
            "end",
        ]
    return lines


def width_tag(width):
    """'100ns' for 100e-9."""
    nanoseconds = width * 1e9
    if nanoseconds <= 0:
        raise DeckError(f"pulse width {width} s must be positive")
    if abs(nanoseconds - round(nanoseconds)) > 1e-6:
        raise DeckError(f"pulse width {width} s is not a whole number of ns")
    return f"{round(nanoseconds)}ns"


def search_deck(cells, x0, y0, event, widths, clk=0, q=0, name="laser spot search"):
    """Whole deck of one search at one spot; the ceiling follows the spot's junctions."""
    areas = [weight for _, _, weight in weights(cells, x0, y0)]
    ceiling = model.ceiling(areas)
    body = circuit(cells, x0, y0, ceiling, widths[0], clk, q)
    return title(name) + body + "\n" + search_control(event, ceiling, widths, q), ceiling
