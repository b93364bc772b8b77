# =============================================================================
# taclight/flipflop.py
# Pair results printed by the flip-flop bench
# =============================================================================

import re

from taclight.bench import NUMBER

PAIR_LINE = re.compile(rf"^pair (i[pn]_\w+) CLK ([01]) Q ([01]), (\d+) ns: "
                       rf"(?:flips at ({NUMBER}) uA|no flip up to ({NUMBER}) uA)$")
LEAST_LINE = re.compile(r"^least at (\d+) ns: (i[pn]_\w+) with CLK ([01]) and Q ([01])$")
WIDTHS_NS = (100, 10)


class FlipflopError(Exception):
    pass


def read_pairs(text):
    """Every searched pair: junction, clk, q, width_ns and flip_ua (None for no flip)."""
    pairs = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("pair "):
            continue
        match = PAIR_LINE.match(line)
        if not match:
            raise FlipflopError(f"unreadable pair line '{line}'")
        junction, clk, q, width, flip, ceiling = match.groups()
        pairs.append({"junction": junction, "clk": int(clk), "q": int(q), "width_ns": int(width),
                      "flip_ua": float(flip) if flip is not None else None,
                      "searched_to_ua": float(flip if flip is not None else ceiling)})
    if not pairs:
        raise FlipflopError("no pair lines in the run's output")
    return pairs


def read_least(text):
    """The least pair of each width, as 'junction CLK c Q q', by width in ns."""
    least = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("least at"):
            continue
        match = LEAST_LINE.match(line)
        if not match:
            raise FlipflopError(f"unreadable least line '{line}'")
        width, junction, clk, q = match.groups()
        least[int(width)] = f"{junction} CLK {clk} Q {q}"
    missing = [str(width) for width in WIDTHS_NS if width not in least]
    if missing:
        raise FlipflopError(f"no least pair at {', '.join(missing)} ns")
    return least


def junction_name(source):
    """'in_a_891_413' as 'n+ a_891_413'."""
    match = re.match(r"^i([pn])_(\w+)$", source)
    if not match:
        raise FlipflopError(f"'{source}' is not a junction source name")
    return f"{match.group(1)}+ {match.group(2)}"


def pair_name(pair):
    """'in_a_891_413 CLK 0 Q 1' as 'n+ a_891_413, CLK 0, Q 1'."""
    match = re.match(r"^(\S+) CLK ([01]) Q ([01])$", pair)
    if not match:
        raise FlipflopError(f"'{pair}' is not a pair")
    return f"{junction_name(match.group(1))}, CLK {match.group(2)}, Q {match.group(3)}"
