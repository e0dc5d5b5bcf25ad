"""Transistor-level runs of lines behind our driver cells, one rising and one falling edge each."""

from dataclasses import dataclass
from pathlib import Path

from .. import cells, spice
from .waveform import SLEW_HIGH, SLEW_LOW, WaveformError, check_waveform, crossing_in, measure_edge, settled

PRE_DRIVER = "agate_buf_2"
LOAD = "agate_inv_4"
RAMP_S = 50e-12
FIRST_EDGE_S = 0.2e-9

# Window sizing. The estimate is an Elmore time constant with a driver resistance that errs
# high, and each half-window holds this many of them, so that the far end settles to 0.1 %
# of the rail before the next edge; the bench checks that it did.
DRIVE_ONE_RESISTANCE_OHM = 10e3
LOAD_CAPACITANCE_F = 10e-15
TIME_CONSTANTS = 12
SHORTEST_HALF_S = 1e-9

# The largest step is a 500th of the half window; ngspice's own error control takes shorter ones at
# the edges. Against a 4000th, on the CI sample's ladders and fine lines at 500 and 8000 um behind
# agate_inv_1, agate_buf_2 and agate_buf_32, every far-end delay and slew lay within 0.061 %, and
# the met1 decks at 8000 um ran about twice as fast as at the 1000th used before. A plain RC line
# of the tests reads up to 0.19 % off in slew, against 0.23 % at a 1000th.
POINTS_PER_HALF = 500
RELTOL = 1e-5


@dataclass(frozen=True)
class DrivenLine:
    """A line subcircuit with pins (near far gnd), its driver, and its total R and C for the window.
    A written ladder also carries its worst read-back difference. far_share is the share of C that
    the whole R charges in the far end's Elmore delay, a half for a distributed line or π cells."""

    label: str
    subckt: str
    name: str
    driver: str
    resistance_ohm: float
    capacitance_f: float
    readback_error: float | None = None
    far_share: float = 0.5


def drive_strength(driver):
    return int(driver.rsplit("_", 1)[1])


def time_constant(line):
    driver = DRIVE_ONE_RESISTANCE_OHM / drive_strength(line.driver)
    total = line.capacitance_f + LOAD_CAPACITANCE_F
    return driver * total + line.resistance_ohm * (line.far_share * line.capacitance_f + LOAD_CAPACITANCE_F)


def half_window(lines):
    return max(SHORTEST_HALF_S, TIME_CONSTANTS * max(time_constant(line) for line in lines))


def deck(lines, corner, title):
    """One deck with every line behind its own pre-driver and driver, all fed by one ramp."""
    if not lines:
        raise ValueError("no line to drive")
    # one subcircuit may stand behind several drivers, but one name must not hold two texts
    subcircuits = {}
    for line in lines:
        if subcircuits.setdefault(line.name, line.subckt) != line.subckt:
            raise ValueError(f"subcircuit name {line.name} repeats with another text")
    half = half_window(lines)
    rise, fall = FIRST_EDGE_S, FIRST_EDGE_S + half
    stop = FIRST_EDGE_S + 2 * half
    number = spice.number
    ramp = " ".join(number(value) for value in (0, 0, rise, 0, rise + RAMP_S, corner.vdd, fall, corner.vdd, fall + RAMP_S, 0))

    used = sorted({PRE_DRIVER, LOAD, *(line.driver for line in lines)})
    instances, vectors = [], ["v(in)"]
    for k, line in enumerate(lines):
        instances += [
            f"Xpre{k} in 0 0 vpwr vpwr drive{k} {PRE_DRIVER}",
            f"Xdrv{k} drive{k} 0 0 vpwr vpwr near{k} {line.driver}",
            f"Xline{k} near{k} far{k} 0 {line.name}",
            f"Xload{k} far{k} 0 0 vpwr vpwr load{k} {LOAD}",
        ]
        vectors += [f"v(drive{k})", f"v(far{k})"]
    text = spice.render(
        "driven_lines.sp", title=title, models="\n".join(cells.model_lines(corner.process)),
        cells="\n".join(cells.include_lines(used)), lines="\n".join(subcircuits.values()),
        temperature=f"{corner.temperature_c:g}", reltol=f"{RELTOL:g}", vdd=number(corner.vdd), ramp=ramp,
        instances="\n".join(instances), step=number(half / POINTS_PER_HALF), stop=number(stop),
        maxstep=number(half / POINTS_PER_HALF), vectors=" ".join(vectors))
    return text, (rise, fall, stop)


def edges(vectors, lines, corner, times):
    """Rising and falling far-end edges of each line, after checking that each half settled."""
    rise, fall, stop = times
    time = vectors["time"].real
    if not abs(time[-1] - stop) <= 1e-9 * stop:
        raise WaveformError(f"the run ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    stop = time[-1]
    found = []
    for k, line in enumerate(lines):
        source, target = vectors[f"v(drive{k})"].real, vectors[f"v(far{k})"].real
        inverting = cells.is_inverting(line.driver)
        first, second = ("fall", "rise") if inverting else ("rise", "fall")
        high, low = corner.vdd, 0.0
        first_rail, second_rail = (low, high) if inverting else (high, low)
        settled(time, target, corner.vdd, rise, second_rail, f"{line.label} before the first edge")
        settled(time, target, corner.vdd, fall, first_rail, f"{line.label} before the second edge")
        settled(time, target, corner.vdd, stop, second_rail, f"{line.label} at the end")
        found.append([
            measure_edge(time, source, target, corner.vdd, rise, fall, first, f"{line.label} first edge"),
            measure_edge(time, source, target, corner.vdd, fall, stop, second, f"{line.label} second edge"),
        ])
    return found


def input_slews(vectors, lines, corner, times):
    """20 % to 80 % slew at each driver's input, on the rising and then the falling input edge."""
    rise, fall, stop = times
    time = vectors["time"].real
    found = []
    for k, line in enumerate(lines):
        _, drive = check_waveform(time, vectors[f"v(drive{k})"].real, f"{line.label} driver input")
        slews = []
        for start, end, sense in ((rise, fall, "rise"), (fall, stop, "fall")):
            low = crossing_in(time, drive, SLEW_LOW * corner.vdd, start, end, sense, f"{line.label} driver input")
            high = crossing_in(time, drive, SLEW_HIGH * corner.vdd, start, end, sense, f"{line.label} driver input")
            slews.append(high - low if sense == "rise" else low - high)
        found.append(tuple(slews))
    return found


@dataclass(frozen=True)
class DeckRun:
    edges: list         # for each line, its first and second far-end edge
    inputs: list        # for each line, the slew at the driver's input on the rising and the falling input edge
    cached: bool        # whether the waveforms came from the cache


def run(lines, corner, folder, title="driven lines", cache=None):
    """Far-end edges of each line; with a cache folder, a deck that was run before is not run again."""
    return run_deck(lines, corner, folder, title, cache).edges


def run_deck(lines, corner, folder, title="driven lines", cache=None):
    """As run(), with the slews at the drivers' inputs and whether the waveforms came from the cache."""
    text, times = deck(lines, corner, title)
    try:
        if cache is None:
            vectors, cached = spice.run(text, folder, "driven"), False
        else:
            vectors, cached = spice.cached_run(text, folder, "driven", cache)
    except spice.TimestepError:
        # ngspice's shared step control can give up on a deck of many lines that each run alone
        # (met1 at 8000 um, ten paper ladders behind agate_inv_8), so such a deck runs again in halves
        if len(lines) < 2:
            raise
        middle = len(lines) // 2
        parts = [run_deck(part, corner, Path(folder) / f"part{k}", f"{title}, part {k} of 2", cache)
                 for k, part in ((1, lines[:middle]), (2, lines[middle:]))]
        return DeckRun(parts[0].edges + parts[1].edges, parts[0].inputs + parts[1].inputs,
                       parts[0].cached and parts[1].cached)
    return DeckRun(edges(vectors, lines, corner, times), input_slews(vectors, lines, corner, times), cached)
