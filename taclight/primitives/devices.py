# =============================================================================
# taclight/primitives/devices.py
# Device row, matched pair and current mirror
# =============================================================================

from taclight.primitives.rows import BAR_HEIGHT, Row, RowError, check_bars

PATTERNS = ("interdigitated", "common_centroid")


def unit_row(units, dummies, sources, drains, gates):
    """Fingers and regions of a row of two-finger units (source, drain, source).

    units is the device name of each unit in order; drains and gates map a
    device name to its drain and gate net.
    """
    fingers = [None] * dummies
    regions = [sources] * (dummies + 1)
    for name in units:
        fingers += [gates[name]] * 2
        regions += [drains[name], sources]
    fingers += [None] * dummies
    regions += [sources] * dummies
    return fingers, regions


def interleave(first, count_first, second, count_second):
    """Units of two devices spread evenly; symmetric about the centre when both counts are even."""
    if count_first % 2 == 0 and count_second % 2 == 0 and count_first and count_second:
        half = interleave(first, count_first // 2, second, count_second // 2)
        return half + half[::-1]
    total = count_first + count_second
    order, placed = [], 0
    for k in range(total):
        want = int((k + 1) * count_first / total + 0.5)
        if want > placed:
            order.append(first)
            placed += 1
        else:
            order.append(second)
    return order


# -----------------------------------------------------------------------------
# Device row
# -----------------------------------------------------------------------------

def device_row(cell, x, y, kind, w, l, fingers, dummies=0, nets=None, side="top"):
    """One device of several fingers with dummies at each end.

    nets maps S, D and G to net names. Returns {net: (layer, box)} and the Row.
    """
    nets = dict({"S": "S", "D": "D", "G": "G"}, **(nets or {}))
    if fingers < 1 or dummies < 0:
        raise RowError(f"device row: {fingers} fingers and {dummies} dummies is not a row")
    regions = [nets["S"] if k % 2 == 0 else nets["D"] for k in range(fingers + 1)]
    regions = [regions[0]] * dummies + regions + [regions[-1]] * dummies
    row = Row(kind, w, l, [None] * dummies + [nets["G"]] * fingers + [None] * dummies, regions, {nets["G"]: side})
    access = row.draw(cell, x, y)
    check_bars(cell)
    return access, row


# -----------------------------------------------------------------------------
# Matched pair
# -----------------------------------------------------------------------------

def matched_pair(cell, x, y, kind, w, l, units, pattern="common_centroid", dummies=1, nets=None):
    """Two equal devices A and B with a common source.

    Each device has units of two fingers. interdigitated puts A B A B in one
    row; common_centroid splits the units over two rows that share the A gate
    band, A B B A over B A A B (A B over B A for two units). nets maps S, DA,
    DB, GA and GB to net names. Returns {net: [(layer, box), ...]} and the
    rows.
    """
    nets = dict({"S": "S", "DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB"}, **(nets or {}))
    drains = {"A": nets["DA"], "B": nets["DB"]}
    gates = {"A": nets["GA"], "B": nets["GB"]}
    if pattern not in PATTERNS:
        raise RowError(f"matched pair: unknown pattern '{pattern}' (patterns: {', '.join(PATTERNS)})")
    if units < 1:
        raise RowError("matched pair: each device needs at least one unit")

    if pattern == "interdigitated":
        order = ["A", "B"] * units
        rows = [(order, {gates["A"]: "top", gates["B"]: "bottom"})]
    else:
        if units % 2:
            raise RowError(f"matched pair: common centroid needs an even number of units, not {units}")
        lower = ["A", "B", "B", "A"] * (units // 4) + ["A", "B"] * (units % 4 // 2)
        upper = ["B" if name == "A" else "A" for name in lower]
        rows = [(lower, {gates["A"]: "top", gates["B"]: "bottom"}),
                (upper, {gates["A"]: "bottom", gates["B"]: "top"})]

    # Each gate net's bars reach over its fingers in every row, so that A bars
    # meet in the shared band and B straps overlap for their join
    plans = [unit_row(order, dummies, nets["S"], drains, gates) for order, _ in rows]
    spans = {}
    for gate in gates.values():
        owned = [k for fingers, _ in plans for k, owner in enumerate(fingers) if owner == gate]
        spans[gate] = (min(owned), max(owned))

    access, placed = {}, []
    row_y = y
    for (fingers, regions), (_, sides) in zip(plans, rows):
        row = Row(kind, w, l, fingers, regions, sides)
        for net, shape in row.draw(cell, x, row_y, spans).items():
            access.setdefault(net, []).append(shape)
        placed.append(row)
        # the next row shares this row's top gate band
        row_y += row.w + 2 * row.bar_gap + BAR_HEIGHT
    check_bars(cell)
    return access, placed


# -----------------------------------------------------------------------------
# Current mirror
# -----------------------------------------------------------------------------

def current_mirror(cell, x, y, kind, w, l, units, ratio=1, dummies=1, nets=None):
    """Input device A (units) and output device B (ratio times the units) with one gate net.

    Units of two fingers are spread evenly along one row. nets maps S, DA
    (input drain), DB (output drain) and G to net names; A's drain is not
    joined to the gate here. Returns {net: (layer, box)} and the Row.
    """
    nets = dict({"S": "S", "DA": "DA", "DB": "DB", "G": "G"}, **(nets or {}))
    if units < 1 or ratio < 1 or int(ratio) != ratio:
        raise RowError(f"current mirror: {units} units at ratio {ratio} is not a mirror")
    order = interleave("A", units, "B", int(ratio) * units)
    fingers, regions = unit_row(order, dummies, nets["S"], {"A": nets["DA"], "B": nets["DB"]},
                                {"A": nets["G"], "B": nets["G"]})
    row = Row(kind, w, l, fingers, regions, {nets["G"]: "top"})
    access = row.draw(cell, x, y)
    check_bars(cell)
    return access, row
