# =============================================================================
# taclight/laser/spot.py
# Least laser strength at one spot, by transients
# =============================================================================

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from taclight import bench
from taclight.laser import deck, model

POINT = ("tt", 27, 1.8)


@dataclass(frozen=True)
class Search:
    event: str
    width: float
    strength: float
    reached: bool
    ceiling: float
    tries: int
    simulated: bool
    at_floor: bool = False


def _one(job):
    cells, x0, y0, event, width, clk, q, corner, folder = job
    text, ceiling = deck.search_deck(cells, x0, y0, event, [width], clk, q,
                                     name=f"laser {event} search at ({x0:.4g}, {y0:.4g}) um")
    tag = deck.width_tag(width)
    names = [f"{event}_s_{tag}", f"{event}_reached_{tag}", f"{event}_tries_{tag}"]
    figures = bench.run(bench.compose(text, deck.netlists(cells), *corner), folder, names)
    reached = figures[names[1]]
    if reached not in (0.0, 1.0, 2.0):
        raise bench.BenchError(f"{folder}: {names[1]} is {reached}, not 0, 1 or 2")
    strength = figures[names[0]] if reached else ceiling
    return Search(event, width, strength, bool(reached), ceiling, int(figures[names[2]]), True,
                  at_floor=reached == 2.0)


def search(cells, x0, y0, event, widths, folder, clk=0, q=0, corner=POINT, workers=None):
    """One Search a width, each width one ngspice process; a spot out of reach is not simulated."""
    areas = [weight for _, _, weight in deck.weights(cells, x0, y0)]
    ceiling = model.ceiling(areas)
    if model.out_of_reach(areas):
        return [Search(event, width, ceiling, False, ceiling, 0, False) for width in widths]
    jobs = [(cells, x0, y0, event, width, clk, q, corner, Path(folder) / deck.width_tag(width))
            for width in widths]
    with ProcessPoolExecutor(max_workers=workers or len(jobs)) as pool:
        return list(pool.map(_one, jobs))


def corner_name(point):
    """'sf, -40 C, 1.62 V' of a corner."""
    process, temp, vdd = point
    return f"{process}, {temp:g} C, {vdd:g} V"


def folder(name, point):
    """Run folder of a bench: build/laser/NAME at tt, 27 C, 1.8 V, a folder a corner otherwise."""
    base = Path("build") / "laser" / name
    if tuple(point) == POINT:
        return base
    process, temp, vdd = point
    return base.with_name(f"{name}_{process}_{temp:g}_{vdd:g}")


def corner(text):
    """('tt', 27, 1.8) from 'tt,27,1.8'."""
    words = text.split(",")
    if len(words) != 3 or words[0] not in bench.PROCESSES:
        raise ValueError(f"corner '{text}' is not PROCESS,TEMP,VDD with a kit process corner")
    return words[0], float(words[1]), float(words[2])


def figure_lines(prefix, results, weight, current_name):
    """'name = number' lines of a search: strength in uA/um2, reached, and the junction's current."""
    lines = [f"{prefix}_ceiling_ua_um2 = {results[0].ceiling * 1e6:.5g}"]
    for result in results:
        tag = deck.width_tag(result.width)
        lines += [f"{prefix}_{tag}_ua_um2 = {result.strength * 1e6:.5g}",
                  f"{prefix}_{tag}_reached = {int(result.reached)}",
                  f"{prefix}_{tag}_at_floor = {int(result.at_floor)}",
                  f"{prefix}_{tag}_{current_name}_ua = {result.strength * weight * 1e6:.5g}"]
    return lines
