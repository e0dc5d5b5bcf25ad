"""The departure boundary: Thevenin sources on the written ladders, their RC parts and the fine line,
in our own solver, with ngspice on the fine line wherever RC-only departs from the lumped model."""

import math
import numbers
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import flow, spice, study
from .progress import Progress
from .extract import cascade
from .line import fineline
from .charact import file_name
from .timing import driven, farend, solver
from .timing.handcheck import pin_capacitance_f
from .timing.waveform import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, check_waveform, crossings, settled
from .views import rc

RECEIVER = driven.LOAD
SWING_V = 1.8
FIRST_EDGE_S = 20e-12
RAMP_SHARE = 0.8            # a linear ramp spends 0.8 of its length between 10 % and 90 %

# The window holds this many first moments of the driven ladder after the ramp, and is doubled
# until the far end lies within SETTLED_FRACTION of the swing at its end. A line that rings
# behind a few ohms can need more than the moments say.
TIME_CONSTANTS = 12
WINDOW_DOUBLINGS = 6
SETTLED_FRACTION = 1e-3

# N against 2N, as the cascade study counts N_t
COUNT_LIMIT = cascade.TIME_LIMIT
LARGEST_COUNT = cascade.LARGEST_COUNT

# R, L and C of the figures of merit are taken at the ramp's bandwidth, 0.35 over its 10 % to 90 % time
BANDWIDTH_FACTOR = 0.35

# the fine line and the ladder in ngspice
RELTOL = solver.RELTOL
REFERENCE_POINTS = solver.REFERENCE_POINTS


class BoundaryError(Exception):
    """A source, sample or point of the departure boundary that cannot be run as given."""


def receiver_load_f():
    """agate_inv_4's pin capacitance from the committed tt sample of the drivers' library, the load of
    the sweep and of the strong-drive bench, and the file it came from."""
    library = flow.ROOT / "lib" / file_name(flow.read_corners()[flow.STUDY_CORNER])
    return pin_capacitance_f(RECEIVER, library), library


def _positive(label, value):
    if isinstance(value, bool) or not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise BoundaryError(f"{label} {value!r} is not a positive finite number")
    return float(value)


@dataclass(frozen=True)
class Source:
    """An ideal ramp behind a resistance; ramp_s is its 10 % to 90 % time."""

    ohm: float
    ramp_s: float

    def __post_init__(self):
        _positive("source resistance (ohm)", self.ohm)
        _positive("ramp (s)", self.ramp_s)

    @property
    def label(self):
        return f"{self.ohm:g} ohm, {self.ramp_s * 1e12:g} ps"

    @property
    def full_ramp_s(self):
        return self.ramp_s / RAMP_SHARE

    def drive(self, load_f, stop_s):
        start = FIRST_EDGE_S
        return solver.Drive((0.0, start, start + self.full_ramp_s), (0.0, 0.0, SWING_V), self.ohm, load_f, stop_s)


@dataclass(frozen=True)
class Sweep:
    """The sweep of one sample: lengths in um and sources, every length behind every source."""

    lengths_um: tuple
    sources: tuple


def _numbers(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise BoundaryError(f"{where}: {key} must be a list of one or more numbers, not {values!r}")
    found = [_positive(f"{where}: an entry of {key}", value) for value in values]
    if len(set(found)) != len(found):
        raise BoundaryError(f"{where}: {key} repeats an entry")
    return found


def read_sweep(table, where="[thevenin]"):
    """The sweep from a table of lengths (um), ohms and ramps_ps (10 % to 90 %)."""
    if not isinstance(table, dict):
        raise BoundaryError(f"{where} is not a table")
    unknown = sorted(set(table) - {"lengths", "ohms", "ramps_ps"})
    if unknown:
        raise BoundaryError(f"{where}: unknown keys {', '.join(unknown)}")
    lengths = _numbers(table, "lengths", where)
    ohms = _numbers(table, "ohms", where)
    ramps = _numbers(table, "ramps_ps", where)
    return Sweep(tuple(lengths), tuple(Source(ohm, ramp * 1e-12) for ramp in ramps for ohm in ohms))


def _thevenin(path):
    table = flow.read_sample_file(path).get("thevenin")
    if not isinstance(table, dict):
        raise BoundaryError(f"{path or flow.SAMPLE_FILE}: no [thevenin] table")
    return table


def sample_sweep(sample, path=None):
    """The sample's sweep, or None for a sample that runs none (the CI sample)."""
    table = _thevenin(path)
    if sample not in table:
        return None
    return read_sweep(table[sample], f"[thevenin.{sample}]")


def sample_check_points(path=None):
    return read_check_points(_thevenin(path).get("check"), "[[thevenin.check]]")


@dataclass(frozen=True)
class CheckPoint:
    """A point of the strong-drive row's fixed subset."""

    layer: str
    width: object           # "min" or um
    length_um: float
    source: Source


def read_check_points(entries, where="[[thevenin.check]]"):
    """The strong-drive row's fixed subset: entries with layer, width, length, ohm and ramp_ps."""
    if not isinstance(entries, list) or not entries:
        raise BoundaryError(f"{where} must be a list of one or more points")
    found = []
    for k, entry in enumerate(entries, 1):
        place = f"{where} entry {k}"
        if not isinstance(entry, dict) or set(entry) != {"layer", "width", "length", "ohm", "ramp_ps"}:
            raise BoundaryError(f"{place} must hold exactly layer, width, length, ohm and ramp_ps, not {entry!r}")
        width = entry["width"]
        if width != "min":
            width = _positive(f"{place}: width", width)
        if not isinstance(entry["layer"], str):
            raise BoundaryError(f"{place}: layer {entry['layer']!r} is not a name")
        found.append(CheckPoint(entry["layer"], width, _positive(f"{place}: length", entry["length"]),
                                Source(_positive(f"{place}: ohm", entry["ohm"]),
                                       _positive(f"{place}: ramp_ps", entry["ramp_ps"]) * 1e-12)))
    if len(set(found)) != len(found):
        raise BoundaryError(f"{where} repeats a point")
    return found


# far-end edge

@dataclass(frozen=True)
class Response:
    """The far end's first 50 % crossing after the source's, and its first 20 % to first 80 % time.
    rings is set where the far end falls back through 50 % after its first crossing."""

    delay_s: float
    slew_s: float
    rings: bool = False


def far_response(time_s, source_v, far_v, swing_v=SWING_V, label="far end"):
    """The rising far end's delay and slew by first crossings, so that a far end that rings counts
    from its first arrival, as a receiver sees it."""
    time_s, source_v = check_waveform(time_s, source_v, f"{label} source")
    _, far_v = check_waveform(time_s, far_v, label)
    middle = DELAY_THRESHOLD * swing_v
    source_cross = [at for at, sense in crossings(time_s, source_v, middle)]
    if len(source_cross) != 1:
        raise BoundaryError(f"{label}: the source crosses {middle:.4g} V {len(source_cross)} times, not once")

    def first(level):
        found = crossings(time_s, far_v, level)
        if not found:
            raise BoundaryError(f"{label}: the far end never reaches {level:.4g} V")
        at, sense = found[0]
        if sense != 1:
            raise BoundaryError(f"{label}: the far end first crosses {level:.4g} V falling")
        return at, found

    arrival, passes = first(middle)
    low, _ = first(SLEW_LOW * swing_v)
    high, _ = first(SLEW_HIGH * swing_v)
    if not high > low:
        raise BoundaryError(f"{label}: the far end reaches 80 % no later than 20 %")
    return Response(arrival - source_cross[0], high - low, len(passes) > 1)


def window_s(ladder, source, load_f):
    return (FIRST_EDGE_S + source.full_ramp_s
            + TIME_CONSTANTS * solver.far_elmore_delay(ladder.netlist, source.ohm, load_f))


def respond(ladder, source, load_f, stop_s, label):
    """A prepared ladder behind one source: its far-end response, and the end of a window that is
    doubled from stop_s until the far end has settled."""
    stop = stop_s
    for _ in range(WINDOW_DOUBLINGS + 1):
        solved = ladder.simulate(source.drive(load_f, stop))
        if abs(solved.far_v[-1] - SWING_V) <= SETTLED_FRACTION * SWING_V:
            return far_response(solved.time_s, solved.source_v, solved.far_v, label=label), stop
        stop *= 2
    raise BoundaryError(f"{label}: the far end has not settled after {WINDOW_DOUBLINGS} doublings of the window")


def converged(coarse, fine, limit=COUNT_LIMIT):
    """Whether N and 2N agree in delay and slew within the limit, relative to 2N's."""
    return (abs(coarse.delay_s - fine.delay_s) <= limit * abs(fine.delay_s)
            and abs(coarse.slew_s - fine.slew_s) <= limit * abs(fine.slew_s))


# departure

def departs(value, reference):
    """Whether a delay or slew lies past the larger of 5 % and 2 ps of the reference."""
    return farend.pct_of_bound(value, reference) > 100


def single_pole_delay_s(ohm, capacitance_f, full_ramp_s):
    """50 % to 50 % delay of a linear ramp of the given length into one resistance and capacitance."""
    tau = _positive("source resistance", ohm) * _positive("capacitance", capacitance_f)
    ramp = _positive("ramp", full_ramp_s)

    def level(at):
        if at <= ramp:
            return (at - tau * -math.expm1(-at / tau)) / ramp - 0.5
        return 1 - (tau / ramp) * math.expm1(ramp / tau) * math.exp(-at / tau) - 0.5

    return brentq(level, 0.0, ramp + 60 * tau, xtol=1e-18, rtol=1e-12) - ramp / 2


@dataclass(frozen=True)
class SweepPoint:
    line: str
    length_um: float
    source: Source
    load_f: float
    cells: int              # N found by N against 2N
    lumped: Response        # the written ladder's cell at N
    rc_only: Response       # RC part, the kit's signal resistance
    rc_loop: Response       # RC part, the loop resistance at 50 MHz
    elmore_s: float
    stop_s: float

    def pct(self, value_s, reference_s):
        return 100 * (value_s - reference_s) / reference_s

    @property
    def rc_delay_pct(self):
        return self.pct(self.rc_only.delay_s, self.lumped.delay_s)

    @property
    def rc_slew_pct(self):
        return self.pct(self.rc_only.slew_s, self.lumped.slew_s)

    @property
    def elmore_pct(self):
        return self.pct(self.elmore_s, self.lumped.delay_s)

    @property
    def returns_delay_pct(self):
        """The returns' share: RC with the loop resistance against RC with the signal's."""
        return self.pct(self.rc_loop.delay_s, self.lumped.delay_s) - self.rc_delay_pct

    @property
    def inductance_delay_pct(self):
        """The inductance's share: the lumped model against RC with the loop resistance."""
        return -self.pct(self.rc_loop.delay_s, self.lumped.delay_s)

    @property
    def rc_departs(self):
        return (departs(self.rc_only.delay_s, self.lumped.delay_s)
                or departs(self.rc_only.slew_s, self.lumped.slew_s))

    @property
    def elmore_departs(self):
        return departs(self.elmore_s, self.lumped.delay_s)

    @property
    def inductance_matters(self):
        return (departs(self.rc_loop.delay_s, self.lumped.delay_s)
                or departs(self.rc_loop.slew_s, self.lumped.slew_s))


class Prepared:
    """A ladder of the sweep in the solver. Once its reduction has given up for one source and the
    whole ladder was solved, the later sources are solved whole from the start: the whole solution
    is exact, and trying the orders first costs met5 at 8000 um about ten times as much. The whole
    ladder's modes depend on the source resistance and the load alone, so the ramps share them."""

    def __init__(self, ladder):
        self.ladder = ladder
        self.netlist = ladder.netlist
        self.runs = 0
        self._modes = {}

    def simulate(self, drive):
        self.runs += 1
        if self.ladder.reduction is None:
            key = (drive.resistance_ohm, drive.load_f)
            if key not in self._modes:
                self._modes[key] = solver.modes(solver.build(self.netlist, *key))
            return solver.response(self._modes[key], drive)
        solved = self.ladder.simulate(drive)
        if not solved.reduced:
            self.ladder = solver.Ladder(self.ladder.netlist, self.ladder.cells)
        return solved


class LineLadders:
    """The written cell of one line at one length, prepared in the solver at each count asked for,
    and its RC parts at those counts."""

    def __init__(self, line, length_um, fastest_s):
        self.line, self.length_um, self.fastest_s = line, float(length_um), fastest_s
        self._ladders, self._rc = {}, {}

    def ladder(self, cells):
        if cells not in self._ladders:
            written = study.written_ladder(self.line, "I", self.length_um, cells)
            self._ladders[cells] = Prepared(solver.prepare(written.text, self.fastest_s))
        return self._ladders[cells]

    @property
    def runs(self):
        return (sum(ladder.runs for ladder in self._ladders.values())
                + sum(prepared.runs for _, *parts in self._rc.values() for prepared in parts))

    def rc_parts(self, cells):
        if cells not in self._rc:
            section, data = self.line.section, self.line.data
            signal = rc.rc_part(section, data, self.length_um, cells, self.line.corner)
            loop = rc.RcPart(signal.line, signal.layer, signal.width_um, signal.length_um, cells, signal.corner,
                             loop_ohm_per_um(data), signal.farad_per_um)
            self._rc[cells] = (signal, Prepared(solver.prepare(rc.subcircuit(signal), self.fastest_s)),
                               Prepared(solver.prepare(rc.subcircuit(loop), self.fastest_s)))
        return self._rc[cells]


def loop_ohm_per_um(data):
    """The loop resistance at the band's lowest frequency, 50 MHz, per um."""
    if not abs(data.frequency[0] - 50e6) <= 1e-6 * 50e6:
        raise BoundaryError(f"{data.label}: the band starts at {data.frequency[0]:.6g} Hz, not 50 MHz")
    return float(data.resistance[0]) * 1e-6


def count_for(ladders, source, load_f, start, label):
    """N for one source: from start, doubled until N and 2N agree. Returns N, its response and the
    window that both settled in."""
    count = start
    stop = window_s(ladders.ladder(count), source, load_f)
    coarse, stop = respond(ladders.ladder(count), source, load_f, stop, f"{label}, N = {count}")
    while 2 * count <= 2 * LARGEST_COUNT:
        fine, stop = respond(ladders.ladder(2 * count), source, load_f, stop, f"{label}, N = {2 * count}")
        if converged(coarse, fine):
            return count, coarse, stop
        count, coarse = 2 * count, fine
    raise BoundaryError(f"{label}: N and 2N still differ by more than {COUNT_LIMIT:g} at N = {count // 2}")


def sweep_point(ladders, source, load_f, start):
    line = ladders.line.name
    label = f"{line} at {ladders.length_um:g} um behind {source.label}"
    cells, lumped, stop = count_for(ladders, source, load_f, start, label)
    part, signal, loop = ladders.rc_parts(cells)
    rc_only, _ = respond(signal, source, load_f, stop, f"{label}, RC-only")
    rc_loop, _ = respond(loop, source, load_f, stop, f"{label}, RC with the loop resistance")
    elmore = (single_pole_delay_s(source.ohm, part.capacitance_f + load_f, source.full_ramp_s)
              + rc.first_moment_s(part, load_f))
    return SweepPoint(line, ladders.length_um, source, load_f, cells, lumped, rc_only, rc_loop, elmore, stop)


@dataclass(frozen=True)
class LengthSweep:
    points: tuple
    solver_s: float         # wall time of every run at this length, ladders prepared included
    runs: int               # runs of the solver: N, 2N and more, both RC parts, and every window doubled


def sweep_length(line, length_um, sources, load_f, start):
    """Every source on one line at one length, in one process, timed."""
    begin = time.perf_counter()
    ladders = LineLadders(line, length_um, min(source.full_ramp_s for source in sources))
    points = tuple(sweep_point(ladders, source, load_f, start) for source in sources)
    return LengthSweep(points, time.perf_counter() - begin, ladders.runs)


def run_sweep(setups, sweep, load_f, workers=None):
    """The sweep on each line (a farend.Setup at the study's corner), one process a line and length.
    Returns LengthSweep by (line, length)."""
    jobs = {}
    total = len(setups) * len(sweep.lengths_um)
    with ProcessPoolExecutor(max_workers=workers or 1) as pool, Progress("Thevenin sweep", total) as shown:
        for setup in setups:
            for length in sweep.lengths_um:
                jobs[(setup.name, length)] = shown.watch(
                    pool.submit(sweep_length, setup.line, length, sweep.sources, load_f, setup.rule.cells(length)),
                    f"{setup.name} at {length:g} um")
        return {key: job.result() for key, job in jobs.items()}


# the fine line and the ladder in ngspice

@dataclass(frozen=True)
class StrongCheck:
    """The written ladder against the fine line behind one Thevenin source, both in ngspice."""

    point: SweepPoint
    segments: int
    fine: Response
    ladder: Response
    ladder_ngspice_s: float     # wall time of the ladder's ngspice process
    fine_ngspice_s: float

    @property
    def delay_pct_of_bound(self):
        return farend.pct_of_bound(self.ladder.delay_s, self.fine.delay_s)

    @property
    def slew_pct_of_bound(self):
        return farend.pct_of_bound(self.ladder.slew_s, self.fine.slew_s)

    @property
    def worst_pct_of_bound(self):
        return max(self.delay_pct_of_bound, self.slew_pct_of_bound)


def reference_deck(subcircuit, source, load_f, stop_s):
    drive = source.drive(load_f, stop_s)
    return solver.reference_deck(subcircuit, solver.parse_subcircuit(subcircuit).name, drive)


def _ngspice(subcircuit, source, load_f, stop_s, folder, label, cache):
    deck = reference_deck(subcircuit, source, load_f, stop_s)
    begin = time.perf_counter()
    if cache is None:
        vectors = spice.run(deck, folder, "thevenin")
    else:
        vectors, _ = spice.cached_run(deck, folder, "thevenin", cache)
    took = time.perf_counter() - begin
    time_s = vectors["time"].real
    settled(time_s, vectors["v(far)"].real, SWING_V, time_s[-1], SWING_V, label, SETTLED_FRACTION)
    return far_response(time_s, vectors["v(in)"].real, vectors["v(far)"].real, label=label), took


def strong_check(line, rule, point, folder, cache=None):
    """The fine line, with M at least 2N, and the ladder of N cells behind the point's source."""
    segments = max(rule.segments_at(point.length_um), 2 * point.cells)
    label = f"{point.line} at {point.length_um:g} um behind {point.source.label}"
    fine = fineline.build(line.section, point.length_um, segments, line.forms).subcircuit()
    written = study.written_ladder(line, "I", point.length_um, point.cells)
    folder = Path(folder)
    fine_found, fine_s = _ngspice(fine, point.source, point.load_f, point.stop_s, folder / "fine",
                                  f"{label}, fine line of {segments} segments in ngspice", cache)
    # the ladder runs every time, since its wall time is set against the solver's
    ladder_found, ladder_s = _ngspice(written.text, point.source, point.load_f, point.stop_s, folder / "ladder",
                                      f"{label}, ladder of {point.cells} cells in ngspice", None)
    return StrongCheck(point, segments, fine_found, ladder_found, ladder_s, fine_s)


def point_folder(folder, point):
    return (Path(folder) / point.line / f"l{point.length_um:g}"
            / f"r{point.source.ohm:g}_t{point.source.ramp_s * 1e12:g}")


def run_checks(setups, points, folder, cache=None, workers=None):
    """strong_check at each point, ngspice runs side by side, one run folder each."""
    by_line = {setup.name: setup for setup in setups}
    missing = sorted({point.line for point in points} - set(by_line))
    if missing:
        raise BoundaryError(f"no line set up for {', '.join(missing)}")
    with ThreadPoolExecutor(max_workers=workers or 1) as pool, Progress("strong drive in ngspice", len(points)) as shown:
        jobs = [shown.watch(pool.submit(strong_check, by_line[point.line].line, by_line[point.line].segments_rule,
                                        point, point_folder(folder, point), cache),
                            f"{point.line} at {point.length_um:g} um behind {point.source.label}") for point in points]
        return [job.result() for job in jobs]


def worst_check(checks):
    """The check with the worst ladder error over its bound."""
    if not checks:
        raise BoundaryError("no point where RC-only departs from the lumped model was checked in ngspice")
    return max(checks, key=lambda check: check.worst_pct_of_bound)


# figures of merit

def at_frequency(data, frequency_hz):
    """R, L and C per metre at one frequency, interpolated in log frequency within the band."""
    frequencies = np.asarray(data.frequency, dtype=float)
    if not frequencies[0] <= frequency_hz <= frequencies[-1]:
        raise BoundaryError(f"{data.label}: {frequency_hz:.4g} Hz lies outside the band "
                            f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    where = math.log(frequency_hz)
    logs = np.log(frequencies)
    return tuple(float(np.interp(where, logs, np.asarray(values, dtype=float)))
                 for values in (data.resistance, data.inductance, data.capacitance))


@dataclass(frozen=True)
class MeritWindow:
    """Ismail, Friedman and Neves: inductance matters for t_r / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C)."""

    ramp_s: float
    frequency_hz: float
    shortest_um: float
    longest_um: float

    def holds(self, length_um):
        return self.shortest_um < length_um < self.longest_um


def merit_window(data, ramp_s):
    frequency = BANDWIDTH_FACTOR / _positive("ramp", ramp_s)
    resistance, inductance, capacitance = at_frequency(data, frequency)
    for label, value in (("R", resistance), ("L", inductance), ("C", capacitance)):
        _positive(f"{data.label}: {label} at {frequency:.4g} Hz", value)
    shortest = ramp_s / (2 * math.sqrt(inductance * capacitance))
    longest = 2 / resistance * math.sqrt(inductance / capacitance)
    return MeritWindow(ramp_s, frequency, shortest * 1e6, longest * 1e6)


def ismail_friedman_delay_s(resistance_ohm, inductance_h, capacitance_f, source_ohm, load_f):
    """50 % delay of a distributed RLC line behind a source resistance into a load, for a step, from
    Ismail and Friedman, "Effects of inductance on the propagation delay and repeater insertion in
    VLSI circuits": (exp(-2.9 zeta^1.35) + 1.48 zeta) / omega_n."""
    total_r = _positive("line resistance", resistance_ohm)
    total_l = _positive("line inductance", inductance_h)
    total_c = _positive("line capacitance", capacitance_f)
    ratio_r = _positive("source resistance", source_ohm) / total_r
    ratio_c = load_f / total_c
    if not (math.isfinite(ratio_c) and ratio_c >= 0):
        raise BoundaryError(f"load {load_f!r} F is not finite and not negative")
    zeta = (total_r / 2 * math.sqrt(total_c / total_l) * (ratio_r + ratio_c + ratio_r * ratio_c + 0.5)
            / math.sqrt(1 + ratio_c))
    omega = 1 / math.sqrt(total_l * (total_c + load_f))
    return (math.exp(-2.9 * zeta ** 1.35) + 1.48 * zeta) / omega, zeta


# the main job's stage and the strong-drive bench

PENDING_NAME = "strong_drive"


@dataclass(frozen=True)
class LineStrength:
    """A line's worst ladder error against the fine line at the points where RC-only departs."""

    line: str
    checks: tuple

    @property
    def worst(self):
        return worst_check(self.checks)

    @property
    def within(self):
        return self.worst.worst_pct_of_bound <= 100

    @property
    def pending_key(self):
        return f"{PENDING_NAME}:{self.line}"

    def describe(self):
        worst = self.worst
        return (f"{self.line}: worst ladder error {worst.worst_pct_of_bound:.3g} % of the bound over {len(self.checks)} "
                f"points ({worst.point.length_um:g} um behind {worst.point.source.label})")


def by_line(checks):
    found = {}
    for check in checks:
        found.setdefault(check.point.line, []).append(check)
    return [LineStrength(line, tuple(items)) for line, items in found.items()]


def pending_problems(strengths, rows):
    """A line that misses without its row on the pending list, or a row on a line that meets the bound."""
    problems = []
    for item in strengths:
        listed = item.pending_key in rows
        if not item.within and not listed:
            problems.append(f"{item.describe()}, so its ladders are not written, and {item.pending_key} is not on "
                            "the pending list")
        elif item.within and listed:
            problems.append(f"{item.pending_key} stands on the pending list, but {item.describe()}; the row must go")
    return problems


@dataclass(frozen=True)
class StageResult:
    sweeps: dict            # (line, length) to LengthSweep
    checks: tuple           # StrongCheck at every point where RC-only departs
    windows: dict           # line to the MeritWindow of each ramp
    load_f: float
    judged: tuple = ()      # (SweepPoint, RuleTerms) of every point

    @property
    def points(self):
        return [point for sweep in self.sweeps.values() for point in sweep.points]

    def speed(self, line):
        """The solver's mean time a run on the line against ngspice's mean on the written ladders."""
        sweeps = [sweep for (name, _), sweep in self.sweeps.items() if name == line]
        solver_s = sum(sweep.solver_s for sweep in sweeps) / sum(sweep.runs for sweep in sweeps)
        ladders = [check.ladder_ngspice_s for check in self.checks if check.point.line == line]
        return solver_s, (sum(ladders) / len(ladders) if ladders else math.nan)


def run_stage(setups, sweep, load_f, folder, cache=None, workers=None):
    """The sweep in the solver on every line, and ngspice at every point where RC-only departs."""
    if not setups:
        raise BoundaryError("no line to sweep")
    sweeps = run_sweep(setups, sweep, load_f, workers)
    departing = [point for found in sweeps.values() for point in found.points if point.rc_departs]
    checks = tuple(run_checks(setups, departing, folder, cache, workers)) if departing else ()
    windows = {setup.name: [merit_window(setup.line.data, ramp)
                            for ramp in sorted({source.ramp_s for source in sweep.sources})] for setup in setups}
    lines = {setup.name: setup.line for setup in setups}
    judged = tuple((point, rule_terms(lines[point.line].section, lines[point.line].data, point.length_um,
                                      point.source, point.load_f))
                   for found in sweeps.values() for point in found.points)
    return StageResult(sweeps, checks, windows, load_f, judged)


def setup_of(setups, layer, width):
    """The setup of a line given as in the sample file, by layer and 'min' or a width in um."""
    for setup in setups:
        if flow.is_line(setup.line.section, layer, width):
            return setup
    raise BoundaryError(f"no studied line {layer} at width {width} in the bench's sample")


def _one_point(line, length_um, source, load_f, start):
    ladders = LineLadders(line, length_um, source.full_ramp_s)
    return sweep_point(ladders, source, load_f, start)


@dataclass(frozen=True)
class BenchPoint:
    point: SweepPoint
    check: StrongCheck = None       # None where RC-only does not depart


def run_bench(setups, check_points, load_f, folder, cache=None, workers=None):
    """The fixed subset: each point in the solver, and in ngspice where RC-only departs."""
    targets = [(setup_of(setups, item.layer, item.width), item) for item in check_points]
    with ProcessPoolExecutor(max_workers=workers or 1) as pool:
        jobs = [pool.submit(_one_point, setup.line, item.length_um, item.source, load_f, setup.rule.cells(item.length_um))
                for setup, item in targets]
        points = [job.result() for job in jobs]
    departing = [(setup, point) for (setup, _), point in zip(targets, points) if point.rc_departs]
    with ThreadPoolExecutor(max_workers=workers or 1) as pool:
        jobs = {id(point): pool.submit(strong_check, setup.line, setup.segments_rule, point,
                                       point_folder(folder, point), cache) for setup, point in departing}
        return [BenchPoint(point, jobs[id(point)].result() if id(point) in jobs else None) for point in points]


def bench_figure(found):
    """The row: the worst ladder error over its bound at the subset's points where RC-only departs."""
    return worst_check([item.check for item in found if item.check is not None]).worst_pct_of_bound


def bench_notes(found):
    notes = []
    for item in found:
        point = item.point
        where = (f"{point.line} at {point.length_um:g} um behind {point.source.label}, N = {point.cells}: RC-only "
                 f"{point.rc_delay_pct:+.3g} % in delay and {point.rc_slew_pct:+.3g} % in slew")
        if item.check is None:
            notes.append(f"{where}, within the bound of the lumped model, so not checked")
        else:
            check = item.check
            notes.append(f"{where}; ladder against the fine line of {check.segments} segments in ngspice "
                         f"{check.delay_pct_of_bound:.3g} % of the bound in delay, {check.slew_pct_of_bound:.3g} % "
                         f"in slew (fine line {check.fine.delay_s * 1e12:.4g} ps and {check.fine.slew_s * 1e12:.4g} ps)")
    return notes


# the designer's rule

# RC-only is taken to depart where the returns' share of an Elmore estimate, or the inductance,
# moves the delay past the bound. Inductance is taken to matter where the damping factor of Ismail
# and Friedman lies below ZETA_LIMIT and the ramp is shorter than FLIGHT_FACTOR times of flight,
# the lower bound of the figures of merit. The report also counts other pairs of limits.
ZETA_LIMIT = 1.0
FLIGHT_FACTOR = 2.0
ZETA_LIMITS = (0.5, 0.7, 1.0, 1.5, 2.0, 3.0)
FLIGHT_FACTORS = (1.0, 2.0, 4.0, 8.0)


@dataclass(frozen=True)
class RuleTerms:
    """What the rule reads off one point: the Elmore estimate with the loop resistance, the returns'
    share of it, the damping factor and the time of flight."""

    estimate_s: float
    returns_s: float
    zeta: float
    flight_s: float


def rule_terms(section, data, length_um, source, load_f):
    """From the kit's signal resistance, the loop resistance and C at 50 MHz, and L and C at the
    ramp's bandwidth."""
    length = _positive("length (um)", length_um) * 1e-6
    loop = float(data.resistance[0])
    signal = section.record.wire_sheet_ohm / section.width_um * 1e6
    capacitance = float(data.capacitance[0]) * length
    wire = 0.38 * capacitance + 0.69 * load_f
    estimate = 0.69 * source.ohm * (capacitance + load_f) + loop * length * wire
    frequency = min(BANDWIDTH_FACTOR / source.ramp_s, float(data.frequency[-1]))
    _, inductance, high_c = at_frequency(data, frequency)
    _, zeta = ismail_friedman_delay_s(loop * length, inductance * length, high_c * length, source.ohm, load_f)
    return RuleTerms(estimate, (loop - signal) * length * wire, zeta, length * math.sqrt(inductance * high_c))


def rule_says(terms, ramp_s, zeta_limit=ZETA_LIMIT, flight_factor=FLIGHT_FACTOR):
    """Whether the rule expects RC-only to depart from the lumped model."""
    returns = farend.pct_of_bound(terms.estimate_s - terms.returns_s, terms.estimate_s) > 100
    inductance = terms.zeta < zeta_limit and ramp_s < flight_factor * terms.flight_s
    return returns or inductance


def rule_misses(judged, zeta_limit=ZETA_LIMIT, flight_factor=FLIGHT_FACTOR):
    """The points (SweepPoint, RuleTerms) where the rule and the sweep disagree on RC-only."""
    return [point for point, terms in judged
            if rule_says(terms, point.source.ramp_s, zeta_limit, flight_factor) != point.rc_departs]


def best_limits(judged):
    """The pair of limits of the scan with the fewest misses, the first such pair on a tie."""
    if not judged:
        raise BoundaryError("no point to judge the rule on")
    return min(((zeta, flight) for zeta in ZETA_LIMITS for flight in FLIGHT_FACTORS),
               key=lambda limits: len(rule_misses(judged, *limits)))
