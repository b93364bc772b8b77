# =============================================================================
# taclight/laser/fault_map.py
# Laser fault map: a spot stepped over the sensor beside dfxtp_1
# =============================================================================
#
# At each spot of a grid over the row, for each held state of the flip-flop
# and each pulse width, the least strength S that flips Q, and for each width
# the least S that raises the alarm. Strengths lie on a grid S_k = REF_A_UM2 *
# RATIO^k, and a search returns the least k whose transient shows the event,
# so that its result does not depend on where it starts. The first guess of a
# search comes from the single-junction tables; every guess is then tried by
# transients with every junction of the cell driven.
#
# The two cells share only the ideal supply and bulk sources, so a junction of
# one cell changes no node of the other. A flip deck therefore holds dfxtp_1
# alone and an alarm deck the sensor alone, and the alarm, which no state of
# the flip-flop can change, is searched once a spot and width.

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

from taclight import bench
from taclight.laser import deck, junctions, model

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

BORDER_UM     = 1.0
STEP_CI_UM    = 1.0
STEP_FULL_UM  = 0.25
WIDTHS_CI     = (100e-9, 10e-9)
WIDTHS_FULL   = (100e-9, 10e-9, 5e-9)
STATES        = ((0, 0), (0, 1), (1, 0), (1, 1))     # (CLK, Q), D held at Q
EVENTS        = ("flip", "alarm")

# strength grid and search
RATIO         = 1.02
REF_A_UM2     = 1e-6
SPAN          = math.ceil(math.log(deck.FLOOR_SPAN) / math.log(RATIO))
MAX_TRIES     = 60

# the alarm's ceiling over the spot's least flip strength (architecture 7)
ALARM_CEILING = 10.0

# A cell whose junctions together carry less than this share of its least
# event current at the ceiling is not simulated (doc/fault_map.rst section 4).
# A map fails if any event came with less than twice that share.
SKIP_SHARE    = 0.1
FLOOR_MARGIN  = 2.0

BATCH_SPOTS   = 4

ROOT = Path(__file__).resolve().parents[2]
PAIRS_TABLE     = Path("doc/optical_sensor_flipflop_pairs.csv")
FLIPFLOP_TABLE  = Path("doc/optical_sensor_flipflop.csv")
SENSOR_TABLE    = Path("doc/optical_sensor_characterisation.csv")
TABLE_WIDTHS    = (100e-9, 10e-9)
THRESHOLD_WIDTHS = (100e-9, 10e-9, 5e-9)


class MapError(Exception):
    pass


# -----------------------------------------------------------------------------
# Strength grid
# -----------------------------------------------------------------------------

def strength(k):
    """S_k in A/um2."""
    return REF_A_UM2 * RATIO ** k


def index_above(value):
    """Least k with S_k >= value."""
    if not value > 0:
        raise MapError(f"strength {value} must be positive")
    return math.ceil(math.log(value / REF_A_UM2) / math.log(RATIO) - 1e-9)


def index_below(value):
    """Greatest k with S_k <= value."""
    if not value > 0:
        raise MapError(f"strength {value} must be positive")
    return math.floor(math.log(value / REF_A_UM2) / math.log(RATIO) + 1e-9)


@dataclass(frozen=True)
class Outcome:
    """Result of one search. code 1 found at k, 0 not reached up to top (k is top + 1),
    2 the event already at bottom (k is bottom). unsettled is the least k tried whose
    flip did not hold at k + 1, or None; simulated is False for a search skipped by a floor."""
    k: int
    code: int
    tries: int
    top: int
    unsettled: object = None
    simulated: bool = True

    @property
    def found(self):
        return self.code in (1, 2)

    @property
    def strength(self):
        """Least strength with the event, or None where it was not reached."""
        return strength(self.k) if self.found else None

    @property
    def unsettled_strength(self):
        return strength(self.unsettled) if self.unsettled is not None else None


def grid_search(event_at, start, top, bottom, confirm=False, max_tries=MAX_TRIES):
    """Least k in [bottom, top] with the event, starting at start.

    The same steps as the control loop of search_lines(): one run at the start,
    then steps of 1, 2, 4 ... away from it until the event is bracketed, then
    bisection of the bracket down to neighbouring k. With confirm, the event at
    k counts only where it holds at k + 1 too, so that the least k is confirmed
    2 % above (by that run) and 2 % below (by the run at k - 1); a flip at k
    that does not hold at k + 1 is kept as unsettled.
    """
    if not bottom <= top:
        raise MapError(f"search range {bottom} to {top} is empty")
    tried, unsettled = 0, None

    def test(k):
        nonlocal tried, unsettled
        tried += 1
        if not event_at(k):
            return False
        if not confirm:
            return True
        tried += 1
        if event_at(k + 1):
            return True
        unsettled = k if unsettled is None else min(unsettled, k)
        return False

    k = min(max(start, bottom), top)
    lo, hi, step = bottom - 1, top + 1, 1
    while True:
        if test(k):
            hi = k
        else:
            lo = k
        if hi - lo <= 1:
            break
        if hi > top:
            k = min(lo + step, top)
        elif lo < bottom:
            k = max(hi - step, bottom)
        else:
            k = (lo + hi) // 2
        step *= 2
        if tried >= max_tries:
            raise MapError(f"the search did not close in {max_tries} runs")
    code = 0 if hi > top else (2 if lo < bottom else 1)
    return Outcome(hi, code, tried, top, unsettled)


# -----------------------------------------------------------------------------
# Known figures: single-junction flip currents and pulse thresholds
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Knowns:
    """What the first guesses and floors of one corner come from."""
    corner: tuple
    pairs: dict          # (clk, q) -> ((kind, net, {width: A or None}), ...)
    least_flip_a: float  # least single-junction flip current of the corner, any width
    thresholds: dict     # width -> pulse threshold in A


def _row_at(table, path, corner):
    process, temp, vdd = corner
    for row in table:
        try:
            if row["process"] == process and float(row["temp"]) == temp and float(row["vdd"]) == vdd:
                return row
        except (KeyError, TypeError, ValueError):
            raise MapError(f"{path}: a row without a readable process, temp and vdd") from None
    raise MapError(f"{path}: no row at {process}, {temp:g} C, {vdd:g} V")


def _current(text, path, where):
    if text == "none":
        return None
    try:
        value = float(text) * 1e-6
    except (TypeError, ValueError):
        raise MapError(f"{path}: {where}: '{text}' is neither a current in uA nor 'none'") from None
    if not (value > 0 and math.isfinite(value)):
        raise MapError(f"{path}: {where}: current {text} uA is not a positive number")
    return value


def read_knowns(corner, root=ROOT):
    """Single-junction flip currents at tt scaled to the corner, and the corner's thresholds."""
    root = Path(root)
    try:
        pair_rows = bench.read_table(root / PAIRS_TABLE)
        flip_row = _row_at(bench.read_table(root / FLIPFLOP_TABLE), root / FLIPFLOP_TABLE, corner)
        typical_row = _row_at(bench.read_table(root / FLIPFLOP_TABLE), root / FLIPFLOP_TABLE, ("tt", 27, 1.8))
        sensor_row = _row_at(bench.read_table(root / SENSOR_TABLE), root / SENSOR_TABLE, corner)
    except bench.BenchError as error:
        raise MapError(str(error)) from None

    scale = {}
    for width in TABLE_WIDTHS:
        tag = deck.width_tag(width)
        here = _current(flip_row.get(f"flip_{tag}_ua"), root / FLIPFLOP_TABLE, f"flip_{tag}_ua")
        typical = _current(typical_row.get(f"flip_{tag}_ua"), root / FLIPFLOP_TABLE, f"flip_{tag}_ua")
        if here is None or typical is None:
            raise MapError(f"{root / FLIPFLOP_TABLE}: no least flip current at {tag}")
        scale[width] = here / typical

    pairs = {state: [] for state in STATES}
    for number, row in enumerate(pair_rows, 1):
        where = f"row {number}"
        name = row.get("junction") or ""
        if len(name) < 4 or name[0] != "i" or name[1] not in "np" or name[2] != "_":
            raise MapError(f"{root / PAIRS_TABLE}: {where}: junction '{name}' is not iN_NET or iP_NET")
        try:
            state = (int(row["clk"]), int(row["q"]))
        except (KeyError, TypeError, ValueError):
            raise MapError(f"{root / PAIRS_TABLE}: {where}: clk and q must be 0 or 1") from None
        if state not in pairs:
            raise MapError(f"{root / PAIRS_TABLE}: {where}: held state {state} is not a logic state")
        currents = {}
        for width in TABLE_WIDTHS:
            tag = deck.width_tag(width)
            value = _current(row.get(f"flip_{tag}_ua"), root / PAIRS_TABLE, f"{where} flip_{tag}_ua")
            currents[width] = None if value is None else value * scale[width]
        pairs[state].append((name[1], name[3:], currents))
    if not any(pairs.values()):
        raise MapError(f"{root / PAIRS_TABLE}: no pair")

    least = _current(flip_row.get("flip_100ns_ua"), root / FLIPFLOP_TABLE, "flip_100ns_ua")
    least = min(least, _current(flip_row.get("flip_10ns_ua"), root / FLIPFLOP_TABLE, "flip_10ns_ua"))
    thresholds = {}
    for width in THRESHOLD_WIDTHS:
        tag = deck.width_tag(width)
        value = _current(sensor_row.get(f"threshold_{tag}_ua"), root / SENSOR_TABLE, f"threshold_{tag}_ua")
        if value is None:
            raise MapError(f"{root / SENSOR_TABLE}: no threshold at {tag}")
        thresholds[width] = value
    return Knowns(tuple(corner), {state: tuple(rows) for state, rows in pairs.items()}, least, thresholds)


def table_current(currents, width):
    """Flip current of a pair at a width; 5 ns takes the 10 ns figure."""
    if width in currents:
        return currents[width]
    return currents[min(currents, key=lambda w: abs(w - width))]


def threshold(knowns, width):
    """Pulse threshold at a width, matched by its ns tag."""
    tag = deck.width_tag(width)
    for known, value in knowns.thresholds.items():
        if deck.width_tag(known) == tag:
            return value
    raise MapError(f"no pulse threshold at {tag}")


# -----------------------------------------------------------------------------
# Guesses and floors
# -----------------------------------------------------------------------------

def _push(weights, kind, net, vdd):
    """Effective A of a node for a current of one kind: its own junctions at full
    reverse bias less the other kind's at none."""
    push = sum(weight for junction, weight in weights if junction.kind == kind and junction.net.lower() == net)
    oppose = sum(weight for junction, weight in weights if junction.kind != kind and junction.net.lower() == net)
    return push * model.bias_factor(vdd) - oppose * model.bias_factor(0.0)


def flip_guess(weights, state, width, knowns, vdd):
    """Least strength over the state's pairs: flip current over the node's effective A; None if none."""
    guesses = []
    for kind, net, currents in knowns.pairs[state]:
        current = table_current(currents, width)
        effective = _push(weights, kind, net.lower(), vdd)
        if current is not None and effective > 0:
            guesses.append(current / effective)
    return min(guesses, default=None)


def alarm_guess(weights, width, knowns, vdd):
    """Pulse threshold over SN's effective A for p+ current; None where that is not positive."""
    effective = _push(weights, "p", "sn", vdd)
    return threshold(knowns, width) / effective if effective > 0 else None


def skipped(weights, ceiling, least_current, vdd):
    """True where the cell's junctions together carry less than SKIP_SHARE of its
    least event current at the ceiling, with the bias factor of a full supply."""
    total = sum(weight for _, weight in weights) * ceiling * model.bias_factor(vdd)
    return total < SKIP_SHARE * least_current


# -----------------------------------------------------------------------------
# Grid and placement
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    cells: tuple          # Placed sensor and flip-flop
    width_um: float
    height_um: float
    boxes: tuple          # (cell, x1, y1, x2, y2) outlines


def centroid(junction):
    """Area centroid of a junction, in um."""
    area = junction.drawn_area
    x = sum((x2 - x1) * (y2 - y1) * (x1 + x2) / 2.0 for x1, y1, x2, y2 in junction.rects) / area
    y = sum((x2 - x1) * (y2 - y1) * (y1 + y2) / 2.0 for x1, y1, x2, y2 in junction.rects) / area
    return x, y


def photodiode(cells):
    """The sensor's photodiode, its largest p+ junction (MS's source on SN as built)."""
    sensors = [placed for placed in cells if placed.cell == junctions.SENSOR]
    if len(sensors) != 1:
        raise MapError("the row holds no sensor, or more than one")
    found = [junction for junction in sensors[0].junctions if junction.kind == "p"]
    if not found:
        raise MapError("the sensor has no p+ junction")
    return max(found, key=lambda junction: junction.drawn_area)


def placement(root=ROOT, pdk_root=None, schematic=True):
    """The row with the sensor turned so that its photodiode lies nearest dfxtp_1."""
    root = Path(root)
    try:
        kit = junctions.kit_root(pdk_root)
        choices = [deck.row(root, pdk_root, mirrored, schematic) for mirrored in (False, True)]
        sensor_size = junctions.cell_size(root / "build/gds" / f"{junctions.SENSOR}.gds", junctions.SENSOR)
        flipflop_size = junctions.cell_size(kit / junctions.KIT_GDS, junctions.FLIPFLOP, kit / junctions.KIT_LEF)
    except (junctions.JunctionError, deck.DeckError) as error:
        raise MapError(str(error)) from None
    # the flip-flop is on the right, so the photodiode's centroid with the larger x is nearer
    cells = max(choices, key=lambda row: (centroid(photodiode(row))[0], not row[0].mirrored))
    if abs(sensor_size[1] - flipflop_size[1]) > 1e-6:
        raise MapError(f"row heights differ: {sensor_size[1]} and {flipflop_size[1]} um")
    width = sensor_size[0] + flipflop_size[0]
    boxes = ((junctions.SENSOR, 0.0, 0.0, sensor_size[0], sensor_size[1]),
             (junctions.FLIPFLOP, sensor_size[0], 0.0, width, flipflop_size[1]))
    return Row(tuple(cells), width, sensor_size[1], boxes)


def grid(row, step, border=BORDER_UM):
    """Spot centres over the row and a border, in steps from its lower left corner: ((x, y), ...)."""
    if not step > 0:
        raise MapError(f"grid step {step} um must be positive")
    columns = math.floor((row.width_um + 2 * border) / step + 1e-9) + 1
    lines = math.floor((row.height_um + 2 * border) / step + 1e-9) + 1
    return tuple((round(-border + i * step, 6), round(-border + j * step, 6))
                 for j in range(lines) for i in range(columns))


# -----------------------------------------------------------------------------
# Batches
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    """One spot of a batch: its weights in the order of the deck's junctions, and per search
    (state and width for a flip, width for an alarm) the range and first guess."""
    spot: int
    x: float
    y: float
    weights: tuple
    top: dict
    start: dict
    offsets: dict = field(default_factory=dict)   # width -> k step from the previous width's result


@dataclass(frozen=True)
class Batch:
    event: str
    number: int
    placed: object       # the one cell of the deck
    jobs: tuple
    widths: tuple
    corner: tuple
    folder: str
    states: tuple = STATES

    def searches(self):
        """(job, state, width) of every search, in the order the deck runs them."""
        for job in self.jobs:
            for state in (self.states if self.event == "flip" else (None,)):
                for width in self.widths:
                    yield job, state, width


def result_name(event, spot, state, width):
    tag = deck.width_tag(width)
    if event == "flip":
        return f"f{spot}_c{state[0]}q{state[1]}_{tag}"
    return f"a{spot}_{tag}"


def _previous(widths, width):
    index = widths.index(width)
    return widths[index - 1] if index else None


def batches(event, placed, jobs, widths, corner, folder, size=BATCH_SPOTS):
    """Jobs in batches of size spots, in order."""
    if size < 1:
        raise MapError(f"batch size {size} must be at least 1")
    return [Batch(event, number, placed, tuple(jobs[first:first + size]), tuple(widths), tuple(corner),
                  str(Path(folder) / f"{event}_{number:03d}"))
            for number, first in enumerate(range(0, len(jobs), size))]


# -----------------------------------------------------------------------------
# Deck of a batch
# -----------------------------------------------------------------------------

def _measure_lines(event, tstop, window, vdd, q, indent):
    """One transient at k: checks of the state before the light, then 'event'.

    An if cannot read {plot}.vector and takes its else branch with a warning,
    so each measured value is copied with let first.
    """
    pad = " " * indent
    step = "1n" if event == "flip" else "50p"
    lines = [
        "let amp = ref * ratio ^ k",
        "alter vlsr_s dc = $&amp",
        f"tran 10p {tstop:.6e} 0 {step}",
        "set run = $curplot",
        "setplot const",
        "let reached = {$run}.time[length({$run}.time) - 1]",
        f"if reached lt {tstop * 0.999:.6e}",
        "    echo \"error: the transient at $&amp A/um2 stopped at $&reached s\"",
        "    quit 1",
        "end",
        "setplot $run",
    ]
    before = deck.START_S - 0.1e-9
    if event == "flip":
        lines += [f"meas tran held find v(q) at={before:.6e}",
                  f"meas tran q_end find v(q) at={tstop:.6e}",
                  "setplot const",
                  "let held = {$run}.held",
                  f"if abs(held - {q * vdd:g}) gt {vdd / 2:g}",
                  f"    echo \"error: the flip-flop did not hold Q at {q * vdd:g} V before the light\"",
                  "    quit 1",
                  "end",
                  f"let event = abs({{$run}}.q_end - {q * vdd:g}) gt {vdd / 2:g}"]
    else:
        lines += [f"meas tran quiet find v(ALARM_B) at={before:.6e}",
                  f"meas tran lowest min v(ALARM_B) from={before:.6e} to={window:.6e}",
                  "setplot const",
                  "let quiet = {$run}.quiet",
                  f"if quiet lt {vdd / 2:g}",
                  "    echo \"error: ALARM_B was low before the light\"",
                  "    quit 1",
                  "end",
                  f"let event = {{$run}}.lowest lt {vdd / 2:g}"]
    lines += ["destroy $run", "let tried = tried + 1"]
    return [pad + line for line in lines]


def search_lines(event, name, top, start, vdd, q, width, previous=None, offset=0):
    """Control lines of one grid search; the steps are those of grid_search(), and a
    flip counts only where it holds one step above as well."""
    bottom = top - SPAN
    end = model.pulse_end(deck.START_S, width)
    window = end + deck.ALARM_AFTER_S
    tstop = end + deck.READ_DELAY_S if event == "flip" else window
    lines = [
        "",
        f"* {name}",
        f"alter @vlsr_p[pwl] = [ {deck._pwl(model.pulse_points(deck.START_S, width))} ]",
        f"let top    = {top}",
        f"let bottom = {bottom}",
        f"let k      = {start}",
    ]
    if previous is not None:
        lines += [f"if {previous}_r = 1",
                  f"    let k = {previous}_k + {offset}",
                  "end"]
    lines += [
        "if k gt top",
        "    let k = top",
        "end",
        "if k lt bottom",
        "    let k = bottom",
        "end",
        "let lo    = bottom - 1",
        "let hi    = top + 1",
        "let step  = 1",
        "let tried = 0",
        "let unsettled = top + 2",
        "let done  = 0",
        "while done = 0",
    ]
    lines += _measure_lines(event, tstop, window, vdd, q, 4)
    if event == "flip":
        lines += ["    if event = 1",
                  "        let here = k",
                  "        let k = here + 1"]
        lines += _measure_lines(event, tstop, window, vdd, q, 8)
        lines += ["        let k = here",
                  "        if event = 0",
                  "            if k lt unsettled",
                  "                let unsettled = k",
                  "            end",
                  "        end",
                  "    end"]
    lines += [
        "    if event = 1",
        "        let hi = k",
        "    else",
        "        let lo = k",
        "    end",
        "    if hi - lo le 1",
        "        let done = 1",
        "    else",
        "        if hi gt top",
        "            let k = lo + step",
        "            if k gt top",
        "                let k = top",
        "            end",
        "        else",
        "            if lo lt bottom",
        "                let k = hi - step",
        "                if k lt bottom",
        "                    let k = bottom",
        "                end",
        "            else",
        "                let k = floor((lo + hi) / 2)",
        "            end",
        "        end",
        "        let step = step * 2",
        f"        if tried ge {MAX_TRIES}",
        f"            echo \"error: the search {name} did not close in {MAX_TRIES} runs\"",
        "            quit 1",
        "        end",
        "    end",
        "end",
        "let code = 1",
        "if hi gt top",
        "    let code = 0",
        "end",
        "if lo lt bottom",
        "    let code = 2",
        "end",
        f"let {name}_k = hi",
        f"let {name}_r = code",
        f"let {name}_n = tried",
        f"let {name}_u = unsettled",
    ]
    lines += [f"print {name}_{suffix}" for suffix in "krnu"]
    return lines


def batch_deck(batch):
    """Whole deck of a batch: one cell, its weight sources, and every search of its spots."""
    process, temp, vdd = batch.corner
    placed = batch.placed
    first = batch.jobs[0]
    clk, q = batch.states[0] if batch.event == "flip" else (0, 0)
    body = deck.circuit([placed], first.x, first.y, REF_A_UM2, batch.widths[0], clk, q,
                        weight_sources=True)
    lines = [".control", "set num_threads = 1", f"let ratio = {RATIO}", f"let ref = {REF_A_UM2:.6e}"]
    for job in batch.jobs:
        lines += ["", f"* Spot {job.spot} at ({job.x:.4g}, {job.y:.4g}) um"]
        for junction, weight in zip(placed.junctions, job.weights):
            lines.append(f"alter {deck.weight_source(placed, junction)} dc = {weight:.6e}")
        for state in (batch.states if batch.event == "flip" else (None,)):
            if state is not None:
                lines += [f"alter vd dc = {state[1] * vdd:g}",
                          f"alter @vclk[pwl] = [ {clock_vector(state[0], vdd)} ]"]
            for width in batch.widths:
                name = result_name(batch.event, job.spot, state, width)
                key = (state, width)
                previous = _previous(batch.widths, width)
                lines += search_lines(batch.event, name, job.top[key], job.start[key], vdd,
                                      state[1] if state else 0, width,
                                      result_name(batch.event, job.spot, state, previous) if previous else None,
                                      job.offsets.get(width, 0))
    lines += [".endc", "", ".end"]
    title = deck.title(f"laser fault map, {batch.event} batch {batch.number}, "
                       f"{len(batch.jobs)} spots at {process}, {temp:g} C, {vdd:g} V")
    return title + body + "\n" + "\n".join(lines) + "\n"


def clock_vector(clk, vdd):
    """CLK's PWL points as numbers, for alter."""
    text = deck.clock_points(clk, f"{vdd:g}")
    return " ".join(f"{float(word[:-1]) * 1e-9:g}" if word.endswith("n") else word for word in text.split())


def run_batch(batch):
    """Pool worker: every search of a batch in one ngspice process; {(spot, state, width): Outcome}."""
    process, temp, vdd = batch.corner
    text = bench.compose(batch_deck(batch), [batch.placed.netlist], process, temp, vdd)
    names = []
    for job, state, width in batch.searches():
        name = result_name(batch.event, job.spot, state, width)
        names += [f"{name}_{suffix}" for suffix in "krnu"]
    figures = bench.run(text, batch.folder, names)
    outcomes = {}
    for job, state, width in batch.searches():
        name = result_name(batch.event, job.spot, state, width)
        code = figures[f"{name}_r"]
        if code not in (0.0, 1.0, 2.0):
            raise MapError(f"{batch.folder}: {name}_r is {code}, not 0, 1 or 2")
        top = job.top[(state, width)]
        unsettled = int(round(figures[f"{name}_u"]))
        outcomes[(job.spot, state, width)] = Outcome(
            int(round(figures[f"{name}_k"])), int(code), int(figures[f"{name}_n"]), top,
            unsettled if unsettled <= top + 1 else None)
    return outcomes


# -----------------------------------------------------------------------------
# One ngspice process a simulation, for the benchmark
# -----------------------------------------------------------------------------

def single_deck(batch, job, state, width, k):
    """Deck of one transient of one search, with its weights written in."""
    process, temp, vdd = batch.corner
    clk, q = state if state is not None else (0, 0)
    placed = batch.placed
    body = deck.circuit([placed], job.x, job.y, strength(k), width, clk, q, weight_sources=True)
    end = model.pulse_end(deck.START_S, width)
    window = end + deck.ALARM_AFTER_S
    tstop = end + deck.READ_DELAY_S if batch.event == "flip" else window
    lines = [".control", "set num_threads = 1", f"let ratio = {RATIO}", f"let ref = {REF_A_UM2:.6e}",
             f"let k = {k}", "let tried = 0"]
    for junction, weight in zip(placed.junctions, job.weights):
        lines.append(f"alter {deck.weight_source(placed, junction)} dc = {weight:.6e}")
    lines += _measure_lines(batch.event, tstop, window, vdd, q, 0)
    lines += ["print event", ".endc", "", ".end"]
    return deck.title(f"laser fault map, one {batch.event} run of spot {job.spot}") + body + "\n" + "\n".join(lines) + "\n"


def run_batch_singly(batch):
    """The searches of a batch with one ngspice process a transient; the same steps as run_batch."""
    process, temp, vdd = batch.corner
    outcomes, runs = {}, [0]
    for job, state, width in batch.searches():
        previous = _previous(batch.widths, width)
        start = job.start[(state, width)]
        if previous is not None and outcomes[(job.spot, state, previous)].code == 1:
            start = outcomes[(job.spot, state, previous)].k + job.offsets.get(width, 0)
        top = job.top[(state, width)]

        def event_at(k):
            runs[0] += 1
            folder = Path(batch.folder) / f"run_{runs[0]:04d}"
            text = bench.compose(single_deck(batch, job, state, width, k), [batch.placed.netlist],
                                 process, temp, vdd)
            return bench.run(text, folder, ["event"])["event"] == 1.0

        outcomes[(job.spot, state, width)] = grid_search(event_at, start, top, top - SPAN,
                                                         confirm=batch.event == "flip")
    return outcomes


# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spot:
    """Every result at one spot."""
    spot: int
    x: float
    y: float
    ceiling: float                 # the flip search's ceiling, A/um2
    out_of_reach: bool
    flips: dict                    # (state, width) -> Outcome
    alarms: dict                   # width -> Outcome
    alarm_ceilings: dict           # width -> A/um2

    def flip(self, width):
        """(least flip strength, state) at a width, or (None, None)."""
        found = [(self.flips[(state, width)].strength, state) for state in STATES
                 if (state, width) in self.flips and self.flips[(state, width)].found]
        return min(found, default=(None, None), key=lambda item: item[0])

    def unsettled(self, width):
        """Least strength over the states at which a flip was seen that did not hold 2 % above, or None."""
        found = [self.flips[(state, width)].unsettled_strength for state in STATES
                 if (state, width) in self.flips and self.flips[(state, width)].unsettled is not None]
        return min(found, default=None)

    def alarm(self, width):
        outcome = self.alarms.get(width)
        return outcome.strength if outcome is not None else None

    def unprotected(self, width):
        """True where Q flips below the ceiling and the alarm does not come at a lower strength."""
        flip, _ = self.flip(width)
        if flip is None:
            return False
        alarm = self.alarm(width)
        return alarm is None or not alarm < flip

    def rests_on_confirmation(self, width):
        """True where the spot counts as protected, or flips nowhere, only because an
        unsettled flip at a strength not above the alarm's is not counted."""
        unsettled = self.unsettled(width)
        if unsettled is None or self.unprotected(width):
            return False
        alarm = self.alarm(width)
        return alarm is None or not alarm < unsettled


def _cell_weights(placed, x0, y0):
    return tuple((junction, junction.weight(x0, y0)) for junction in placed.junctions)


def _skipped_outcome(top):
    return Outcome(top + 1, 0, 0, top, None, simulated=False)


def plan_flips(row, spots, widths, knowns, vdd):
    """Flip jobs of the spots that need simulation, and the skipped outcomes of the rest."""
    flipflop = next(placed for placed in row.cells if placed.cell == junctions.FLIPFLOP)
    jobs, skipped_outcomes, ceilings, reach = [], {}, {}, {}
    for number, (x0, y0) in enumerate(spots):
        areas = [weight for _, _, weight in deck.weights(row.cells, x0, y0)]
        ceilings[number] = model.ceiling(areas)
        reach[number] = not model.out_of_reach(areas)
        weights = _cell_weights(flipflop, x0, y0)
        top = index_below(ceilings[number])
        if not reach[number] or skipped(weights, ceilings[number], knowns.least_flip_a, vdd):
            for state in STATES:
                for width in widths:
                    skipped_outcomes[(number, state, width)] = _skipped_outcome(top)
            continue
        tops, starts = {}, {}
        for state in STATES:
            for width in widths:
                guess = flip_guess(weights, state, width, knowns, vdd)
                tops[(state, width)] = top
                starts[(state, width)] = index_above(guess) if guess else top
        jobs.append(Job(number, x0, y0, tuple(weight for _, weight in weights), tops, starts))
    return flipflop, jobs, skipped_outcomes, ceilings, reach


def plan_alarms(row, spots, widths, knowns, vdd, flips, ceilings, reach):
    """Alarm jobs with their ceilings: ALARM_CEILING times the spot's least flip strength
    at the width, or the flip ceiling where nothing flips."""
    sensor = next(placed for placed in row.cells if placed.cell == junctions.SENSOR)
    jobs, skipped_outcomes, alarm_ceilings = [], {}, {}
    for number, (x0, y0) in enumerate(spots):
        weights = _cell_weights(sensor, x0, y0)
        tops, starts, offsets, needed = {}, {}, {}, []
        for width in widths:
            found = [flips[(number, state, width)].strength for state in STATES
                     if flips[(number, state, width)].found]
            ceiling = ALARM_CEILING * min(found) if found else ceilings[number]
            alarm_ceilings[(number, width)] = ceiling
            tops[(None, width)] = index_below(ceiling)
            guess = alarm_guess(weights, width, knowns, vdd)
            starts[(None, width)] = index_above(guess) if guess else tops[(None, width)]
            previous = _previous(tuple(widths), width)
            if previous is not None:
                offsets[width] = round(math.log(threshold(knowns, width) / threshold(knowns, previous))
                                       / math.log(RATIO))
            needed.append(not skipped(weights, ceiling, threshold(knowns, width), vdd))
        # a spot's widths run in one deck, so one width above its floor runs them all
        simulate = reach[number] and any(needed)
        if not simulate:
            for width in widths:
                skipped_outcomes[(number, None, width)] = _skipped_outcome(tops[(None, width)])
            continue
        jobs.append(Job(number, x0, y0, tuple(weight for _, weight in weights), tops, starts, offsets))
    return sensor, jobs, skipped_outcomes, alarm_ceilings


def _run(executor, runner, batch_list):
    outcomes = {}
    for part in executor.map(runner, batch_list):
        outcomes.update(part)
    return outcomes


def floor_margin(row, spots, widths, knowns, vdd, flips, alarms):
    """Least share of its cell's least event current that any found event came with; a map
    fails where that is below FLOOR_MARGIN times SKIP_SHARE, since the floor then sits too close."""
    flipflop = next(placed for placed in row.cells if placed.cell == junctions.FLIPFLOP)
    sensor = next(placed for placed in row.cells if placed.cell == junctions.SENSOR)
    shares = []
    for (number, state, width), outcome in (*flips.items(), *alarms.items()):
        if outcome.code != 1:
            continue
        placed, least = (flipflop, knowns.least_flip_a) if state is not None else (sensor, threshold(knowns, width))
        total = sum(weight for _, weight in _cell_weights(placed, *spots[number]))
        shares.append(outcome.strength * total * model.bias_factor(vdd) / least)
    least_share = min(shares, default=None)
    if least_share is not None and least_share < FLOOR_MARGIN * SKIP_SHARE:
        raise MapError(f"an event came with {least_share:.3g} of its cell's least event current, "
                       f"within {FLOOR_MARGIN:g} times the floor's share {SKIP_SHARE:g}")
    return least_share


def run_map(row, spots, corner, widths, folder, knowns, executor, runner=run_batch, size=BATCH_SPOTS):
    """Every spot of the map: flips first, then alarms with ceilings from the flips.

    executor is a concurrent.futures executor (a process pool, or a dask
    distributed client's get_executor()); runner runs one batch.
    """
    widths = tuple(widths)
    if not widths:
        raise MapError("no pulse width to map")
    for width in widths:
        deck.width_tag(width)
    vdd = corner[2]
    flipflop, flip_jobs, flips, ceilings, reach = plan_flips(row, spots, widths, knowns, vdd)
    flips.update(_run(executor, runner, batches("flip", flipflop, flip_jobs, widths, corner, folder, size)))
    sensor, alarm_jobs, alarms, alarm_ceilings = plan_alarms(row, spots, widths, knowns, vdd, flips,
                                                             ceilings, reach)
    alarms.update(_run(executor, runner, batches("alarm", sensor, alarm_jobs, widths, corner, folder, size)))
    floor_margin(row, spots, widths, knowns, vdd, flips, alarms)
    result = []
    for number, (x0, y0) in enumerate(spots):
        result.append(Spot(number, x0, y0, ceilings[number], not reach[number],
                           {(state, width): flips[(number, state, width)] for state in STATES for width in widths},
                           {width: alarms[(number, None, width)] for width in widths},
                           {width: alarm_ceilings[(number, width)] for width in widths}))
    return result


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    width: float
    spots: int
    flipping: int
    least_flip: float
    least_at: tuple          # (x, y, state)
    alarm_there: object      # A/um2 or None
    unprotected: int
    share: float
    protected_um: float      # distance of the nearest unprotected spot from the photodiode's centre
    bounded: bool            # False where no spot is unprotected (protected_um is then the farthest spot)
    unsettled: int           # spots whose verdict rests on the confirmation rule alone
    least_unsettled: object  # least strength of a flip that did not hold 2 % above, or None
    flip_first: int          # spots where a flip needs less strength than the alarm, or the alarm never comes
    protected_flipping: int  # spots that flip and raise the alarm at a lower strength
    nearest_flip_um: float   # distance of the nearest flipping spot from the photodiode's centre
    farthest_alarm_um: object  # distance of the farthest spot with an alarm, or None
    alarm_above: object      # alarm ceiling at the least-flip spot where no alarm came below it


def distance(spot, centre):
    return math.hypot(spot.x - centre[0], spot.y - centre[1])


def figures(spots, width, centre):
    """Figures of one width; a map where nothing flips fails."""
    if not spots:
        raise MapError("the map has no spot")
    flipping = [(spot, *spot.flip(width)) for spot in spots if spot.flip(width)[0] is not None]
    if not flipping:
        raise MapError(f"no spot flips Q below its ceiling at {deck.width_tag(width)}")
    least_spot, least, state = min(flipping, key=lambda item: item[1])
    unprotected = [spot for spot in spots if spot.unprotected(width)]
    if unprotected:
        protected, bounded = min(distance(spot, centre) for spot in unprotected), True
    else:
        protected, bounded = max(distance(spot, centre) for spot in spots), False
    unsettled = [spot.unsettled(width) for spot in spots if spot.unsettled(width) is not None]
    flip_first = [spot for spot, flip, _ in flipping if spot.alarm(width) is None or flip < spot.alarm(width)]
    alarmed = [distance(spot, centre) for spot in spots if spot.alarm(width) is not None]
    alarm_there = least_spot.alarm(width)
    return Figures(width, len(spots), len(flipping), least, (least_spot.x, least_spot.y, state),
                   alarm_there, len(unprotected), len(flip_first) / len(spots),
                   protected, bounded, sum(spot.rests_on_confirmation(width) for spot in spots),
                   min(unsettled, default=None), len(flip_first), len(flipping) - len(unprotected),
                   min(distance(spot, centre) for spot, _, _ in flipping), max(alarmed, default=None),
                   least_spot.alarm_ceilings[width] if alarm_there is None else None)


def figure_lines(results, widths, centre, step, prefix="map"):
    """'name = number' lines of every width, and the least protected distance over them.

    On a grid the boundary lies somewhere between the nearest unprotected spot and
    the spots inside it, so the distance less half the grid's diagonal is printed too.
    """
    lines, distances = [], []
    for width in widths:
        found = figures(results, width, centre)
        tag = deck.width_tag(width)
        x, y, (clk, q) = found.least_at
        alarm = found.alarm_there
        lines += [f"{prefix}_{tag}_least_flip_ua_um2 = {found.least_flip * 1e6:.5g}",
                  f"{prefix}_{tag}_least_flip_x_um = {x:g}",
                  f"{prefix}_{tag}_least_flip_y_um = {y:g}",
                  f"{prefix}_{tag}_least_flip_clk = {clk}",
                  f"{prefix}_{tag}_least_flip_q = {q}",
                  f"{prefix}_{tag}_alarm_there_ua_um2 = {alarm * 1e6:.5g}" if alarm is not None
                  else f"{prefix}_{tag}_alarm_there_above_ua_um2 = {found.alarm_above * 1e6:.5g}",
                  f"{prefix}_{tag}_flipping_spots = {found.flipping}",
                  f"{prefix}_{tag}_protected_flipping_spots = {found.protected_flipping}",
                  f"{prefix}_{tag}_unprotected_spots = {found.unprotected}",
                  f"{prefix}_{tag}_flip_first_spots = {found.flip_first}",
                  f"{prefix}_{tag}_flip_first_share = {found.share:.4g}",
                  f"{prefix}_{tag}_protected_um = {found.protected_um:.4g}",
                  f"{prefix}_{tag}_protected_grid_safe_um = {max(found.protected_um - step / math.sqrt(2), 0):.4g}",
                  f"{prefix}_{tag}_protected_bounded = {int(found.bounded)}",
                  f"{prefix}_{tag}_nearest_flip_um = {found.nearest_flip_um:.4g}",
                  f"{prefix}_{tag}_farthest_alarm_um = "
                  f"{'none' if found.farthest_alarm_um is None else f'{found.farthest_alarm_um:.4g}'}",
                  f"{prefix}_{tag}_unsettled_spots = {found.unsettled}"]
        if found.least_unsettled is not None:
            lines.append(f"{prefix}_{tag}_least_unsettled_ua_um2 = {found.least_unsettled * 1e6:.5g}")
        distances.append(found.protected_um)
    lines.append(f"{prefix}_spots = {len(results)}")
    lines.append(f"{prefix}_protected_um = {min(distances):.4g}")
    return lines


def simulations(results):
    """(searches simulated, transients) of a map."""
    outcomes = [outcome for spot in results for outcome in (*spot.flips.values(), *spot.alarms.values())]
    return sum(outcome.simulated for outcome in outcomes), sum(outcome.tries for outcome in outcomes)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

COLUMNS = ("x_um", "y_um", "width_ns", "distance_um", "reach",
           *(f"flip_c{clk}q{q}_ua_um2" for clk, q in STATES),
           "flip_unsettled_ua_um2", "flip_ceiling_ua_um2", "flip_simulated", "alarm_ua_um2", "alarm_ceiling_ua_um2",
           "alarm_simulated", "unprotected")


def _value(outcome):
    if outcome.code == 2:
        return f"<={outcome.strength * 1e6:.5g}"
    return f"{outcome.strength * 1e6:.5g}" if outcome.found else "none"


def write_table(path, results, widths, centre, header):
    """One row a spot and width; 'none' is not reached below the ceiling, '<=' an event at the floor."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for width in widths:
            for spot in results:
                flips = [spot.flips[(state, width)] for state in STATES]
                alarm = spot.alarms[width]
                writer.writerow([f"{spot.x:g}", f"{spot.y:g}", f"{width * 1e9:g}",
                                 f"{distance(spot, centre):.4g}", int(not spot.out_of_reach),
                                 *(_value(outcome) for outcome in flips),
                                 "none" if spot.unsettled(width) is None else f"{spot.unsettled(width) * 1e6:.5g}",
                                 f"{spot.ceiling * 1e6:.5g}", int(any(outcome.simulated for outcome in flips)),
                                 _value(alarm), f"{spot.alarm_ceilings[width] * 1e6:.5g}",
                                 int(alarm.simulated), int(spot.unprotected(width))])
