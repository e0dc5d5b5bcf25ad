"""Cascade counts by self-convergence, the cascade rule, and the fine line's segment count."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import DRIVERS
from ..timing.waveform import worst
from ..views import ladder

COUNTS = tuple(2**k for k in range(11))         # 1 to 1024, each compared with twice itself
LARGEST_COUNT = COUNTS[-1]
S_LIMIT = 0.01                                   # complex S11 and S21, 50 ohm ports
TIME_LIMIT = 0.01                                # far-end delay and slew
FINE_LIMIT = 1e-3                                # the fine line, M against 2M, delay and slew
FINE_S_LIMIT = 1e-3                              # the fine line, M against 2M, S11 and S21
FIRST_SEGMENTS = 8                               # the fine line's own convergence starts here
LARGEST_SEGMENTS = 1024
SMALLEST_COUNT = 2
REFERENCE_CELLS = 128                            # cascade_converged's reference holds at least this many


class CascadeError(Exception):
    """A study or rule that cannot give a count."""


def s_parameters(cell, length_um, cells, frequencies, form="pi"):
    return ladder.abcd_to_s(ladder.ladder_abcd(cell, length_um, cells, frequencies, form))


def s_difference(first, second):
    """Largest complex difference of S11 and S21 between two S arrays on the band."""
    return float(max(np.abs(first[:, 0, 0] - second[:, 0, 0]).max(), np.abs(first[:, 1, 0] - second[:, 1, 0]).max()))


def frequency_count(cell, length_um, frequencies, form="pi", limit=S_LIMIT):
    """The smallest N whose S11 and S21 lie within the limit of 2N's at every band point, else None."""
    for cells in COUNTS:
        difference = s_difference(s_parameters(cell, length_um, cells, frequencies, form),
                                  s_parameters(cell, length_um, 2 * cells, frequencies, form))
        if difference <= limit:
            return cells
    return None


def converged_count(edges, limit=TIME_LIMIT):
    """The smallest N among the runs so far whose far-end delay and slew lie within the limit of
    2N's, or None; edges maps N to its edges, and the search stops at the first pair not yet run."""
    for cells in COUNTS:
        if cells not in edges or 2 * cells not in edges:
            return None
        delay, slew = worst(edges[cells], edges[2 * cells])
        if delay <= limit and slew <= limit:
            return cells
    return None


def time_count(edges, limit=TIME_LIMIT):
    """N_t from a finished study: None only when every pair up to 1024 against 2048 was run and missed."""
    found = converged_count(edges, limit)
    missing = [cells for cells in (*COUNTS, 2 * LARGEST_COUNT) if cells not in edges]
    if found is None and missing:
        raise CascadeError(f"time-domain results hold no run of {', '.join(map(str, missing))} cells")
    return found


def written_count(where, time_counts, frequency_counts):
    """N of the written ladder at a studied length: max(2, N_t, N_f), over the types studied there."""
    time_counts, frequency_counts = list(time_counts), list(frequency_counts)
    for label, counts in (("N_t", time_counts), ("N_f", frequency_counts)):
        if not counts:
            raise CascadeError(f"{where}: no {label}")
        if any(count is None for count in counts):
            raise CascadeError(f"{where}: {label} needs more than {LARGEST_COUNT} cells, so the rule has no N there")
    return max(SMALLEST_COUNT, *time_counts, *frequency_counts)


def fine_count(own, cells):
    """The fine line's M at a studied length: its own convergence count, and at least 2N."""
    return max(own, 2 * cells)


def reference_count(cells):
    """The cell count that cascade_converged holds a written ladder of N cells against."""
    return max(REFERENCE_CELLS, 2 * cells)


def fine_frequency_segments(fine_abcd, start, frequencies, limit=FINE_S_LIMIT):
    """The smallest M from start, doubling, whose S11 and S21 lie within the limit of 2M's.

    fine_abcd(M, frequencies) gives the fine line's ABCD. The fine line is the AC reference of
    the playback row too, so it must converge on the band as well as in the time domain.
    """
    segments = start
    while 2 * segments <= LARGEST_SEGMENTS:
        difference = s_difference(ladder.abcd_to_s(fine_abcd(segments, frequencies)),
                                  ladder.abcd_to_s(fine_abcd(2 * segments, frequencies)))
        if difference <= limit:
            return segments
        segments *= 2
    raise CascadeError(f"the fine line's S11 and S21 did not converge within {LARGEST_SEGMENTS} segments")


def fine_converged(coarse, fine, limit=FINE_LIMIT):
    delay, slew = worst(coarse, fine)
    return delay <= limit and slew <= limit, max(delay, slew)


@dataclass
class LengthStudy:
    """One line, length and topology at the study's corner."""

    length_um: float
    topology: str
    frequency_count: int | None = None
    paper_frequency_count: int | None = None
    time_count: int | None = None
    paper_time_count: int | None = None
    edges: dict = field(default_factory=dict)          # N to the pi ladder's edges
    paper_edges: dict = field(default_factory=dict)
    written: int | None = None
    segments: int | None = None
    fine_change: float | None = None                   # M against 2M, worst of delay and slew
    s_error: float | None = None                       # written ladder against the fine line, S11 and S21
    playback_error: float | None = None                # S21 above 10 GHz
    delay_error: float | None = None
    slew_error: float | None = None


RULE_FILE = Path(__file__).resolve().parent.parent / "data" / "cascade_rule.toml"


@dataclass(frozen=True)
class LineRule:
    """The written counts of one line: N, N_t and M at each studied length, and the study's driver.

    N at a studied length is max(2, N_t, N_f). Between two studied lengths N is the length over the
    shorter cell of the two neighbours, rounded up, and at least the larger N_t of the two. Past the
    longest the longest's cell length is used, and below the shortest its count.
    """

    layer: str
    width_um: float
    driver: str
    counts: dict            # studied length in um to the written N
    segments: dict          # studied length in um to the fine line's M
    time_counts: dict       # studied length in um to N_t, the larger of both types

    def __post_init__(self):
        check_counts(f"{self.layer} at {self.width_um:g} um", self.counts, self.segments, self.time_counts)

    def _length(self, length_um, what):
        if isinstance(length_um, bool) or not isinstance(length_um, (int, float)) or not (
                length_um > 0 and math.isfinite(length_um)):
            raise CascadeError(f"{self.layer} at {self.width_um:g} um: no {what} for a length of {length_um!r} um")
        return float(length_um)

    def cells(self, length_um):
        length_um = self._length(length_um, "N")
        lengths = sorted(self.counts)
        if length_um in self.counts:
            count = self.counts[length_um]
        elif length_um < lengths[0]:
            count = self.counts[lengths[0]]
        elif length_um > lengths[-1]:
            count = _cells_of(length_um, lengths[-1] / self.counts[lengths[-1]])
        else:
            below = max(length for length in lengths if length < length_um)
            above = min(length for length in lengths if length > length_um)
            shorter = min(below / self.counts[below], above / self.counts[above])
            count = max(_cells_of(length_um, shorter), self.time_counts[below], self.time_counts[above])
        return max(SMALLEST_COUNT, count)

    def fine_segments(self, length_um):
        if length_um not in self.segments:
            raise CascadeError(f"{self.layer} at {self.width_um:g} um: the study gives no M at {length_um:g} um")
        return self.segments[length_um]

    def segments_at(self, length_um):
        """M at any length: the studied M where there is one, and elsewhere segments no longer than
        the shortest that converged at a studied length."""
        if length_um in self.segments:
            return self.segments[length_um]
        length_um = self._length(length_um, "M")
        return _cells_of(length_um, min(length / count for length, count in self.segments.items()))


def _cells_of(length_um, cell_um):
    # a ratio that is whole but for rounding stays whole
    return math.ceil(length_um / cell_um - 1e-9)


def check_counts(where, counts, segments, time_counts):
    """Studied lengths rising, positive and finite, each with a whole N of at least 2 and of at least
    N_t, N_t of at least 1, and M of at least 1."""
    if not counts or list(counts) != list(segments) or list(counts) != list(time_counts):
        raise CascadeError(f"{where}: the rule needs N, N_t and M at the same studied lengths, at least one")
    lengths = list(counts)
    if not all(isinstance(length, float) and 0 < length < math.inf for length in lengths):
        raise CascadeError(f"{where}: studied lengths {lengths} must be positive and finite")
    if any(later <= earlier for earlier, later in zip(lengths, lengths[1:])):
        raise CascadeError(f"{where}: studied lengths {lengths} do not rise")
    whole = [*counts.values(), *segments.values(), *time_counts.values()]
    if not all(isinstance(count, int) and not isinstance(count, bool) for count in whole):
        raise CascadeError(f"{where}: N, N_t and M must be whole numbers")
    if min(counts.values()) < SMALLEST_COUNT or min(segments.values()) < 1 or min(time_counts.values()) < 1:
        raise CascadeError(f"{where}: N below {SMALLEST_COUNT}, N_t below 1 or M below 1")
    below = [length for length in lengths if counts[length] < time_counts[length]]
    if below:
        raise CascadeError(f"{where}: N lies below N_t at {', '.join(f'{length:g}' for length in below)} um")


def _numbers(entry, key, kind):
    values = entry[key]
    if not isinstance(values, list) or not all(isinstance(value, kind) and not isinstance(value, bool) for value in values):
        raise ValueError(f"{key} must be a list of {kind.__name__} values")
    return values


def read_rules(path):
    """The committed cascade rule of each studied line, by (layer, width)."""
    try:
        entries = tomllib.loads(Path(path).read_text())["line"]
        found = {}
        for entry in entries:
            lengths = [float(length) for length in _numbers(entry, "lengths_um", (int, float))]
            counts = dict(zip(lengths, _numbers(entry, "cells", int), strict=True))
            segments = dict(zip(lengths, _numbers(entry, "segments", int), strict=True))
            time_counts = dict(zip(lengths, _numbers(entry, "time_cells", int), strict=True))
            if len(counts) != len(lengths):
                raise ValueError(f"{entry['layer']} repeats a studied length")
            driver = entry["driver"]
            if driver not in DRIVERS:
                raise ValueError(f"{entry['layer']} names {driver!r}, not one of our driver cells")
            line = LineRule(entry["layer"], float(entry["width_um"]), driver, counts, segments, time_counts)
            found[(line.layer, line.width_um)] = line
    except FileNotFoundError:
        raise CascadeError(f"{path}: no cascade rule file") from None
    except (KeyError, TypeError, ValueError, CascadeError, tomllib.TOMLDecodeError) as error:
        raise CascadeError(f"{path}: cascade rule file is garbled ({error})") from None
    return found
