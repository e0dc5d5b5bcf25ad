"""Cascade counts by self-convergence, the cascade rule, and the fine line's segment count."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..timing.waveform import worst
from ..views import ladder

COUNTS = tuple(2**k for k in range(8))          # 1 to 128, each compared with twice itself
LARGEST_COUNT = COUNTS[-1]
S_LIMIT = 0.01                                   # complex S11 and S21, 50 ohm ports
TIME_LIMIT = 0.01                                # far-end delay and slew
FINE_LIMIT = 1e-3                                # the fine line, M against 2M, delay and slew
FINE_S_LIMIT = 1e-3                              # the fine line, M against 2M, S11 and S21
FINE_PER_CELL = 8                                # M is at least this many times N
LARGEST_SEGMENTS = 1024
SMALLEST_COUNT = 2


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
    """N_t from a finished study: None only when every pair up to 128 against 256 was run and missed."""
    found = converged_count(edges, limit)
    missing = [cells for cells in (*COUNTS, 2 * LARGEST_COUNT) if cells not in edges]
    if found is None and missing:
        raise CascadeError(f"time-domain results hold no run of {', '.join(map(str, missing))} cells")
    return found


def cell_length(lengths_and_counts):
    """The longest cell that met the time-domain criterion at every studied length, in um."""
    found = [length / count for length, count in lengths_and_counts if count is not None]
    if not found:
        raise CascadeError("no studied length met the time-domain criterion within 128 cells")
    return min(found)


def rule(length_um, cell_length_um):
    """Cells of a written ladder: N = max(2, ceil(length / cell length))."""
    if not (length_um > 0 and cell_length_um > 0 and math.isfinite(length_um) and math.isfinite(cell_length_um)):
        raise CascadeError(f"length {length_um!r} and cell length {cell_length_um!r} must be positive and finite")
    # a ratio that is whole but for rounding (8000 / (8000 / 16)) stays whole
    return max(SMALLEST_COUNT, math.ceil(length_um / cell_length_um - 1e-9))


def first_segments(cells):
    return max(FINE_PER_CELL * cells, FINE_PER_CELL)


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
    layer: str
    width_um: float
    cell_length_um: float
    segments: dict          # studied length in um to the fine line's M

    def cells(self, length_um):
        return rule(length_um, self.cell_length_um)

    def fine_segments(self, length_um):
        if length_um not in self.segments:
            raise CascadeError(f"{self.layer} at {self.width_um:g} um: the study gives no M at {length_um:g} um")
        return self.segments[length_um]

    def segments_at(self, length_um):
        """M at any length: the studied M where there is one, and elsewhere segments no longer than
        the shortest that converged at a studied length."""
        if length_um in self.segments:
            return self.segments[length_um]
        if not (length_um > 0 and math.isfinite(length_um)) or not self.segments:
            raise CascadeError(f"{self.layer} at {self.width_um:g} um: no M for a length of {length_um!r} um")
        density = max(count / length for length, count in self.segments.items())
        return math.ceil(length_um * density - 1e-9)


def read_rules(path):
    """The committed cascade rule of each studied line, by (layer, width)."""
    try:
        entries = tomllib.loads(Path(path).read_text())["line"]
        found = {}
        for entry in entries:
            segments = {float(length): int(count) for length, count in zip(entry["lengths_um"], entry["segments"], strict=True)}
            line = LineRule(entry["layer"], float(entry["width_um"]), float(entry["cell_length_um"]), segments)
            if not (line.cell_length_um > 0 and math.isfinite(line.cell_length_um)) or any(count < 1 for count in segments.values()):
                raise ValueError(f"{line.layer} holds a cell length or M that is not positive")
            if not all(length > 0 and math.isfinite(length) for length in segments):
                raise ValueError(f"{line.layer} holds a studied length that is not positive and finite")
            found[(line.layer, line.width_um)] = line
    except FileNotFoundError:
        raise CascadeError(f"{path}: no cascade rule file") from None
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CascadeError(f"{path}: cascade rule file is garbled ({error})") from None
    return found
