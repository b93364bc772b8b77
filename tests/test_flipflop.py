# =============================================================================
# tests/test_flipflop.py
# Flip-flop bench searches on ideal stand-ins
# =============================================================================

import math
import os
import re
from concurrent.futures import ProcessPoolExecutor

import pytest

from taclight import bench
from taclight.flipflop import FlipflopError, junction_name, pair_name, read_least, read_pairs

FIGURES = ("threshold_100ns_ua", "threshold_10ns_ua", "flip_100ns_ua", "flip_10ns_ua",
           "known_100ns_ua", "known_10ns_ua", "flip_ratio", "flip_ratio_10ns")
CASES = ("dfxtp_ideal", "dfxtp_ideal_stuck", "dfxtp_ideal_blind", "dfxtp_ideal_broken")

# tests/cases/dfxtp_ideal.spice: 0.9 V from the rail through 10 kOhm, 10 ns time constant
KEEPER = 10e3
TAU = 10e-9
EDGE = 0.1e-9

# tests/cases/sensor_ideal.spice: 2 fF, 4 MOhm, trip at 0.8 V
SENSOR_TAU = 4e6 * 2e-15


def hand_flip_ua(width):
    return 0.9 / (KEEPER * (1 - math.exp(-(width + EDGE) / TAU))) * 1e6


def hand_threshold_ua(width):
    return 0.8 / (4e6 * (1 - math.exp(-(width + EDGE) / SENSOR_TAU))) * 1e6


def run_case(job):
    """(folder, deck text) to (folder, figures or the error, log text)."""
    folder, text = job
    try:
        result = bench.run(text, folder, FIGURES)
    except bench.BenchError as error:
        result = error
    return folder.name, result, (folder / "run.log").read_text()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    from conftest import ROOT

    out = tmp_path_factory.mktemp("flipflop")
    deck = (ROOT / "benches" / "optical_sensor" / "flipflop.sp").read_text()
    every_pair = deck.replace("let every_pair  = 0", "let every_pair  = 1")
    assert every_pair != deck
    sensor = ROOT / "tests" / "cases" / "sensor_ideal.spice"
    jobs = [(out / case, bench.compose(deck, [sensor, ROOT / "tests" / "cases" / f"{case}.spice"],
                                       "tt", 27, 1.8)) for case in CASES]
    jobs.append((out / "every_pair", bench.compose(every_pair, [sensor, ROOT / "tests" / "cases" / "dfxtp_ideal.spice"],
                                                   "tt", 27, 1.8)))
    with ProcessPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        return {name: (result, log) for name, result, log in pool.map(run_case, jobs)}


# -----------------------------------------------------------------------------
# Figures of a latch that flips
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("width, figure", [(100e-9, "flip_100ns_ua"), (10e-9, "flip_10ns_ua")])
def test_least_flip_current_matches_the_hand_calculation(runs, width, figure):
    figures, _ = runs["dfxtp_ideal"]
    expected = hand_flip_ua(width)
    # the keeper's 5 mV slope flips the node about 2 % before 0.9 V
    assert 0.97 * expected <= figures[figure] <= 1.02 * expected


def test_ratios_divide_by_the_thresholds_of_the_same_run(runs):
    figures, _ = runs["dfxtp_ideal"]
    for width, suffix in ((100e-9, ""), (10e-9, "_10ns")):
        threshold = figures[f"threshold_{int(width * 1e9)}ns_ua"]
        assert hand_threshold_ua(width) <= threshold <= hand_threshold_ua(width) * 1.02 * 1.005
        flip = figures[f"flip_{int(width * 1e9)}ns_ua"]
        assert figures[f"flip_ratio{suffix}"] == pytest.approx(flip / threshold, rel=1e-4)


def test_the_pair_that_must_flip_is_reported(runs):
    figures, log = runs["dfxtp_ideal"]
    assert figures["known_100ns_ua"] == pytest.approx(figures["flip_100ns_ua"], rel=0.021)
    assert "pair ip_a_891_413 CLK 0 Q 0, 100 ns: flips at" in log


def test_least_flip_is_confirmed_two_percent_either_side(runs):
    _, log = runs["dfxtp_ideal"]
    assert re.search(r"least at 100 ns: i[np]_a_891_413 with CLK 0 and Q [01]", log)
    assert "error" not in log.lower()


# -----------------------------------------------------------------------------
# Pairs that never flip
# -----------------------------------------------------------------------------

def test_a_pair_that_never_flips_is_a_recorded_result(runs):
    figures, log = runs["every_pair"]
    assert isinstance(figures, dict)
    assert "pair ip_a_975_413 CLK 0 Q 0, 100 ns: no flip up to 1000 uA" in log
    assert "pair ip_q CLK 1 Q 0, 10 ns: no flip up to 1000 uA" in log


def test_a_node_that_only_follows_the_pulse_is_not_a_flip(runs):
    # with CLK high the stand-in's slave node crosses vdd/2 during a 1 mA
    # strike and returns to D afterwards
    _, log = runs["every_pair"]
    assert "pair ip_a_891_413 CLK 1 Q 0, 100 ns: no flip up to 1000 uA" in log


def test_pairs_pushing_towards_their_own_rail_are_not_searched(runs):
    _, log = runs["every_pair"]
    assert "pair in_a_891_413 CLK 0 Q 0" not in log
    assert "pair ip_a_891_413 CLK 0 Q 1" not in log
    assert "pair in_a_975_413" not in log


# -----------------------------------------------------------------------------
# Runs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("dfxtp_ideal_stuck", "error: no pair flipped at 100 ns"),
    ("dfxtp_ideal_blind", "error: the p+ drain on a_891_413 with CLK 0 and Q 0 did not flip at 100 ns"),
    ("dfxtp_ideal_broken", "error: the transient of ip_a_891_413 at"),
])
def test_a_run_fails(runs, case, message):
    result, log = runs[case]
    assert isinstance(result, bench.BenchError)
    assert message in log


# -----------------------------------------------------------------------------
# Junction list of the deck
# -----------------------------------------------------------------------------

SOURCE_LINE = re.compile(r"^I([pn])_(\w+)\s+(\S+)\s+(\S+)\s+pulse", re.IGNORECASE)


def test_every_junction_of_the_extracted_flipflop_has_a_source(root):
    netlist = root / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_1.spice"
    assert netlist.is_file(), "make build/extracted/sky130_fd_sc_hd__dfxtp_1.spice first"
    junctions = set()
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        kind = "p" if "pfet" in fields[5] else "n"
        junctions |= {(kind, net.lower()) for net in (fields[1], fields[3]) if net not in ("VGND", "VPWR")}

    deck = (root / "benches" / "optical_sensor" / "flipflop.sp").read_text()
    sources = {}
    for line in deck.splitlines():
        match = SOURCE_LINE.match(line)
        if match:
            kind, net, plus, minus = match.groups()
            node = "q" if net.lower() == "q" else f"xff.{net.lower()}"
            assert (plus.lower(), minus.lower()) == (("vpb", node) if kind.lower() == "p" else (node, "vnb"))
            sources[f"i{kind.lower()}_{net.lower()}"] = (kind.lower(), net.lower(), node)
    assert {(kind, net) for kind, net, _ in sources.values()} == junctions

    names = re.search(r"^set junctions = \( (.*) \)$", deck, re.MULTILINE).group(1).split()
    nodes = re.search(r"^set nodes\s+= \( (.*) \)$", deck, re.MULTILINE).group(1).split()
    pushes = re.search(r"^compose pushes_up values (.*)$", deck, re.MULTILINE).group(1).split()
    assert sorted(names) == sorted(sources) and len(nodes) == len(names) == len(pushes)
    for name, node, push in zip(names, nodes, pushes):
        assert sources[name][2] == node and (push == "1") == (sources[name][0] == "p")
    assert names[0] == "ip_a_891_413"


# -----------------------------------------------------------------------------
# Reading the pair lines
# -----------------------------------------------------------------------------

PAIR_TEXT = """pair ip_a_891_413 CLK 0 Q 0, 100 ns: flips at 94.3212 uA
pair ip_q CLK 0 Q 0, 100 ns: no flip up to 1000 uA
least at 100 ns: in_a_891_413 with CLK 0 and Q 1
least at 10 ns: ip_a_891_413 with CLK 0 and Q 0
"""


def test_pair_and_least_lines_are_read():
    pairs = read_pairs(PAIR_TEXT)
    assert pairs[0] == {"junction": "ip_a_891_413", "clk": 0, "q": 0, "width_ns": 100,
                        "flip_ua": 94.3212, "searched_to_ua": 94.3212}
    assert pairs[1]["flip_ua"] is None and pairs[1]["searched_to_ua"] == 1000.0
    assert read_least(PAIR_TEXT) == {100: "in_a_891_413 CLK 0 Q 1", 10: "ip_a_891_413 CLK 0 Q 0"}


@pytest.mark.parametrize("text, reader, message", [
    ("pair ip_q CLK 0 Q 0, 100 ns: flips at many uA\n", read_pairs, "unreadable pair"),
    ("pair ip_q CLK 2 Q 0, 100 ns: flips at 3 uA\n", read_pairs, "unreadable pair"),
    ("nothing here\n", read_pairs, "no pair lines"),
    ("least at 100 ns: in_q with CLK 0 and Q 1\n", read_least, "no least pair at 10 ns"),
    ("least at 100 ns: in_q\n", read_least, "unreadable least"),
    ("", read_least, "no least pair at 100, 10 ns"),
])
def test_garbled_or_missing_pair_lines_fail(text, reader, message):
    with pytest.raises(FlipflopError, match=message):
        reader(text)


def test_pair_names_for_the_datasheet():
    assert junction_name("ip_q") == "p+ q"
    assert pair_name("in_a_891_413 CLK 0 Q 1") == "n+ a_891_413, CLK 0, Q 1"
    for bad in ("ix_q", "in_", "a_891_413"):
        with pytest.raises(FlipflopError):
            junction_name(bad)
    with pytest.raises(FlipflopError):
        pair_name("in_a_891_413 CLK 0")
