"""Delay and slew of the edges in a transient waveform, by the kit's thresholds."""

from dataclasses import dataclass

import numpy as np

DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED_FRACTION = 1e-3


class WaveformError(Exception):
    """A waveform with no usable edge: a missing crossing, a non-monotonic edge or garbled data."""


@dataclass(frozen=True)
class Edge:
    sense: str          # "rise" or "fall" at the far end
    delay_s: float
    slew_s: float


def check_waveform(time, values, label):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise WaveformError(f"{label}: time and values must be equal 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError(f"{label}: waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{label}: time does not increase")
    return time, values


def crossings(time, values, level):
    """Times where the waveform passes the level, each with its sense (+1 rising, -1 falling)."""
    above = values >= level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[k], time[k + 1], values[k], values[k + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def crossing_in(time, values, level, start, stop, sense, label):
    """The one crossing of the level with the given sense inside (start, stop)."""
    found = [(t, s) for t, s in crossings(time, values, level) if start < t < stop]
    if not found:
        raise WaveformError(f"{label}: no crossing of {level:.4g} V between {start:.4g} and {stop:.4g} s")
    if len(found) > 1:
        raise WaveformError(f"{label}: the edge between {start:.4g} and {stop:.4g} s crosses {level:.4g} V "
                            f"{len(found)} times, so it is not monotonic")
    (at, sign), = found
    if sign != (1 if sense == "rise" else -1):
        raise WaveformError(f"{label}: the edge between {start:.4g} and {stop:.4g} s has the wrong sense, expected {sense}")
    return at


def measure_edge(time, source, target, vdd, start, stop, sense, label):
    """Delay from the source's 50 % crossing to the target's, and the target's 20 % to 80 % slew.

    `sense` is the target's sense. The source crosses once inside (start, stop) in either sense,
    and the target must settle within the same window.
    """
    if not vdd > 0:
        raise WaveformError(f"{label}: supply {vdd!r} is not positive")
    time, source = check_waveform(time, source, f"{label} source")
    _, target = check_waveform(time, target, f"{label} target")
    middle = DELAY_THRESHOLD * vdd
    source_found = [t for t, _ in crossings(time, source, middle) if start < t < stop]
    if len(source_found) != 1:
        raise WaveformError(f"{label}: the source crosses {middle:.4g} V {len(source_found)} times "
                            f"between {start:.4g} and {stop:.4g} s, not once")
    delay = crossing_in(time, target, middle, start, stop, sense, label) - source_found[0]
    low = crossing_in(time, target, SLEW_LOW * vdd, start, stop, sense, label)
    high = crossing_in(time, target, SLEW_HIGH * vdd, start, stop, sense, label)
    slew = high - low if sense == "rise" else low - high
    if not slew > 0:
        raise WaveformError(f"{label}: the {sense} edge has a slew of {slew:.4g} s")
    return Edge(sense, delay, slew)


def settled(time, values, vdd, at, level, label, fraction=SETTLED_FRACTION):
    """Fails unless the waveform lies within fraction x vdd of the level at the given time."""
    time, values = check_waveform(time, values, label)
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{label}: {at:.4g} s lies outside the run (0 to {time[-1]:.4g} s)")
    value = float(np.interp(at, time, values))
    if abs(value - level) > fraction * vdd:
        raise WaveformError(f"{label}: at {at:.4g} s the far end is {value:.6g} V, more than "
                            f"{fraction * 100:g} % of {vdd:g} V from the rail at {level:g} V")
    return value


def worst(edges, reference_edges):
    """Largest relative difference in delay and in slew between two lists of matching edges."""
    if len(edges) != len(reference_edges) or not edges:
        raise WaveformError(f"{len(edges)} edges against {len(reference_edges)} reference edges")
    delay = slew = 0.0
    for edge, reference in zip(edges, reference_edges):
        if edge.sense != reference.sense:
            raise WaveformError(f"a {edge.sense} edge is compared with a {reference.sense} edge")
        delay = max(delay, abs(edge.delay_s - reference.delay_s) / abs(reference.delay_s))
        slew = max(slew, abs(edge.slew_s - reference.slew_s) / abs(reference.slew_s))
    return delay, slew
