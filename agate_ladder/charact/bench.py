"""ngspice runs of one cell at one corner: grid points and leakage states, all in one process."""

from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from .. import spice
from ..spice import SpiceError
from ..timing.waveform import SLEW_HIGH, SLEW_LOW, WaveformError, measure_edge, settled
from .logic import CharacterisationError, drive, leakage_states, netlist_lines, pins as cell_pins

DECK = "charact_grid.sp"
FIRST_EDGE_S = 0.1e-9

# Window sizing. The settling time is an RC estimate with a driver resistance that errs high
# (a drive-1 cell with a two-high pull-up stack at the slow corner), and each window holds this
# many of them after the ramp. Each run checks that the output settled before the next edge.
DRIVE_ONE_RESISTANCE_OHM = 20e3
SELF_CAPACITANCE_PER_DRIVE_F = 2e-15
TIME_CONSTANTS = 12
SHORTEST_SETTLE_S = 0.5e-9

# Steps. ngspice chooses each step from its truncation error, with trtol at 0.02 in place of its
# default of 7, so the edges take short steps and the quiet parts of a window long ones, and no
# step is longer than a twentieth of the half window. On the 7 x 7 grids of agate_buf_8 and
# agate_inv_4 at tt this kept every delay and transition within 0.32 % or 0.32 ps of runs at a
# fixed step of 1/10000 of the half window and reltol 1e-6, with a median of 290 to 350 steps a
# point, where a fixed step of 1/1000 of the half window took 2050 and came within 0.35 % or 0.35 ps.
STEPS_PER_WINDOW = 20
TRTOL = 0.02
RELTOL = 1e-4
SETTLED_FRACTION = 1e-3

# ngspice can stop a transient with 'Timestep too small' where a corner of the input pulse falls just so
# against its steps (sky130_fd_sc_hd__buf_1 at tt, 1.5 ns and 0.0005 pF, at the end of the falling ramp),
# and another step clears it. So the points that failed in a run that ngspice failed are run once more
# with a finer largest step in a second process, and fail if they fail again.
RETRY_STEPS_PER_WINDOW = 100

# An input that does not move: a pulse whose edges lie past any run.
HELD = "0 1 1 1 4"


@dataclass(frozen=True)
class Job:
    cell: str
    corner_name: str
    corner: object          # flow.Corner
    models: tuple           # deck lines that load the device models
    netlist: tuple = ()     # deck lines that define the cell, where it has no netlist of its own (a spine macro)
    line: tuple = ()        # R in ohms and C in farads of a line inside the cell, which the window must hold

    @property
    def label(self):
        return f"{self.cell} at corner {self.corner_name}"


@dataclass(frozen=True)
class Point:
    arc: object             # logic.Arc
    slew: float             # ns, 20 % to 80 %
    load: float             # pF

    def describe(self):
        return f"grid point pin {self.arc.pin}, input slew {self.slew:g} ns, load {self.load:g} pF"


@dataclass(frozen=True)
class Measurement:
    """One grid point in Liberty units: ns, pJ and pF."""

    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_power: float
    fall_power: float
    rise_capacitance: float
    fall_capacitance: float


@dataclass(frozen=True)
class Window:
    ramp_s: float
    half_s: float

    @property
    def rise_start_s(self):
        return FIRST_EDGE_S

    @property
    def fall_start_s(self):
        return FIRST_EDGE_S + self.half_s

    @property
    def stop_s(self):
        return FIRST_EDGE_S + 2 * self.half_s


def window(cell, point, line=()):
    """The ramp and half window of one point. A line inside the cell adds its Elmore time constant,
    the driver into the line's capacitance and the line's own resistance into half of it and the load."""
    ramp = point.slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    strength = drive(cell)
    resistance = DRIVE_ONE_RESISTANCE_OHM / strength
    capacitance = point.load * 1e-12 + SELF_CAPACITANCE_PER_DRIVE_F * strength
    settle = TIME_CONSTANTS * resistance * capacitance
    if line:
        line_resistance, line_capacitance = line
        settle += TIME_CONSTANTS * (resistance * line_capacitance
                                    + line_resistance * (line_capacitance / 2 + point.load * 1e-12))
    return Window(ramp, ramp + max(SHORTEST_SETTLE_S, settle))


def source_name(pin):
    return f"vin_{pin.lower()}"


def held(level, vdd):
    value = spice.number(vdd if level else 0.0)
    return f"{value} {value} {HELD}"


def point_lines(job, index, point, steps_per_window=STEPS_PER_WINDOW):
    vdd = job.corner.vdd
    timing = window(job.cell, point, job.line)
    number = spice.number
    ramp = " ".join(number(value) for value in (0.0, vdd, timing.rise_start_s, timing.ramp_s, timing.ramp_s,
                                                timing.half_s - timing.ramp_s, 2 * timing.half_s))
    arc = point.arc
    lines = [f"echo agate point {index}", f"alter @{source_name(arc.pin)}[pulse] = [ {ramp} ]"]
    lines += [f"alter @{source_name(pin)}[pulse] = [ {held(level, vdd)} ]" for pin, level in arc.side]
    step = timing.half_s / steps_per_window
    vectors = f"v({arc.pin.lower()}) v({arc.output.lower()}) i(vpwr) i(vpb) i({source_name(arc.pin)})"
    lines += [f"alter cload = {number(point.load * 1e-12)}",
              f"tran {number(step)} {number(timing.stop_s)} 0 {number(step)}",
              f"write point_{index}.raw {vectors}",
              "destroy all"]
    return lines


def state_lines(job, index, state):
    lines = [f"echo agate state {index}"]
    lines += [f"alter @{source_name(pin)}[pulse] = [ {held(level, job.corner.vdd)} ]" for pin, level in state.levels]
    return lines + ["op", f"write state_{index}.raw i(vpwr) i(vpb)"]


def deck(job, points, title, steps_per_window=STEPS_PER_WINDOW):
    pins = cell_pins(job.cell)
    states = leakage_states(job.cell)
    inputs = [pin for pin, _ in states[0].levels]
    runs = []
    for index, point in enumerate(points):
        runs += point_lines(job, index, point, steps_per_window)
    for index, state in enumerate(states):
        runs += state_lines(job, index, state)
    sources = [f"{source_name(pin)} {pin.lower()} 0 pulse({held(0, job.corner.vdd)})" for pin in inputs]
    return spice.render(
        DECK, cell=job.cell, corner=job.corner_name, title=title, models="\n".join(job.models),
        cell_include="\n".join(job.netlist or netlist_lines(job.cell)),
        temperature=f"{job.corner.temperature_c:g}", reltol=f"{RELTOL:g}", trtol=f"{TRTOL:g}",
        vdd=spice.number(job.corner.vdd),
        sources="\n".join(sources), ports=" ".join(pin.lower() for pin in pins),
        output=pins[-1].lower(), runs="\n".join(runs))


def simulate(job, points, folder, title):
    """Measurements of every point, the leakage of every input state, and the points run a second time.

    One ngspice process runs them all, and a second one runs again the points that a failed run missed.
    """
    folder = Path(folder)
    try:
        spice.run(deck(job, points, title), folder, "deck")
    except SpiceError as error:
        measured, leakage, missed = failed_run(job, points, folder, error)
        retried = tuple(missed)
        measured.update(run_again(job, retried, folder / "again", title, f"{missed[retried[0]]}; {error}"))
        return measured, leakage, retried
    measured, leakage = collect(job, points, folder)
    return measured, leakage, ()


def run_again(job, points, folder, title, first):
    before = f"{first}; again at a finer step, "
    try:
        spice.run(deck(job, points, f"{title}, again at a finer step", RETRY_STEPS_PER_WINDOW), folder, "deck")
    except SpiceError as error:
        _, _, missed = failed_run(job, points, folder, error, before)
        raise CharacterisationError(f"{before}{next(iter(missed.values()))}; {error}") from None
    measured, _, missed = collect_each(job, points, folder)
    if missed:
        raise CharacterisationError(f"{before}{next(iter(missed.values()))}")
    return measured


def failed_run(job, points, folder, error, before=""):
    """What a run that ngspice failed left, with at least one point missed."""
    # ngspice goes on to the next point after a failed one and prints its errors on stderr,
    # apart from the point markers, so the results themselves show which point failed.
    try:
        measured, leakage, missed = collect_each(job, points, folder)
    except CharacterisationError as failed:
        raise CharacterisationError(f"{before}{failed}; {error}") from None
    if not missed:
        raise CharacterisationError(f"{before}{job.label}, outside the grid points: {error}")
    return measured, leakage, missed


def read_vectors(path, label):
    try:
        return spice.read_raw(path)
    except (OSError, SpiceError) as error:
        raise CharacterisationError(f"{label}: {error}") from None


def collect(job, points, folder):
    measured, leakage, missed = collect_each(job, points, folder)
    if missed:
        raise CharacterisationError(next(iter(missed.values())))
    return measured, leakage


def collect_each(job, points, folder):
    """Measurements and leakage, and a message for each point that has no usable result."""
    folder = Path(folder)
    leakage = {}
    for index, state in enumerate(leakage_states(job.cell)):
        label = f"{job.label}, leakage state {state.when}"
        vectors = read_vectors(folder / f"state_{index}.raw", label)
        leakage[state.levels] = leakage_power_w(vectors, job.corner.vdd, label)

    measured = {}
    missed = {}
    for index, point in enumerate(points):
        label = f"{job.label}, {point.describe()}"
        path = folder / f"point_{index}.raw"
        try:
            measured[point] = measure_point(spice.read_raw(path), point, job, leakage)
        except (OSError, SpiceError, WaveformError, CharacterisationError) as error:
            missed[point] = f"{label}: {error}"
            continue
        path.unlink()
    return measured, leakage, missed


def leakage_power_w(vectors, vdd, label):
    try:
        current = -(float(vectors["i(vpwr)"][-1]) + float(vectors["i(vpb)"][-1]))
    except (KeyError, IndexError):
        raise CharacterisationError(f"{label}: the operating point holds no supply currents") from None
    power = vdd * current
    if not (np.isfinite(power) and power > 0):
        raise CharacterisationError(f"{label}: leakage power {power!r} W is not positive and finite")
    return power


def integral(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise CharacterisationError(f"the window {start:.4g} to {stop:.4g} s lies outside the run "
                                    f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(y, t))


def vector(vectors, name, size):
    if name not in vectors:
        raise CharacterisationError(f"the run holds no vector {name}")
    values = np.asarray(vectors[name], dtype=float)
    if values.shape != (size,):
        raise CharacterisationError(f"vector {name} holds {values.size} values, not {size}")
    if not np.all(np.isfinite(values)):
        raise CharacterisationError(f"vector {name} holds values that are not finite")
    return values


def measure_point(vectors, point, job, leakage):
    """Delay, transition, internal energy and input charge of both edges of one grid point."""
    vdd = job.corner.vdd
    arc = point.arc
    if "time" not in vectors:
        raise CharacterisationError("the run holds no time vector")
    time = np.asarray(vectors["time"], dtype=float)
    size = time.size
    source = vector(vectors, f"v({arc.pin.lower()})", size)
    target = vector(vectors, f"v({arc.output.lower()})", size)
    supply = -(vector(vectors, "i(vpwr)", size) + vector(vectors, "i(vpb)", size))
    drawn = -vector(vectors, f"i({source_name(arc.pin)})", size)
    timing = window(job.cell, point, job.line)
    label = f"{arc.pin} to {arc.output}"

    positive = arc.sense == "positive_unate"
    first_sense, second_sense = ("rise", "fall") if positive else ("fall", "rise")
    boundary, stop = timing.fall_start_s, timing.stop_s
    if not (time[0] == 0.0 and abs(time[-1] - stop) <= 1e-9 * stop):
        raise CharacterisationError(f"the run covers {time[0]:.6g} to {time[-1]:.6g} s, not 0 to {stop:.6g} s")
    stop = time[-1]
    first = measure_edge(time, source, target, vdd, 0.0, boundary, first_sense, f"{label}, input rising")
    second = measure_edge(time, source, target, vdd, boundary, stop, second_sense, f"{label}, input falling")
    settled(time, target, vdd, boundary, vdd if positive else 0.0, f"{label}, input rising", SETTLED_FRACTION)
    settled(time, target, vdd, stop, 0.0 if positive else vdd, f"{label}, input falling", SETTLED_FRACTION)

    # internal energy of each edge
    side = dict(arc.side)
    low = leakage[state_levels(job, side, arc.pin, 0)]
    high = leakage[state_levels(job, side, arc.pin, 1)]
    load_energy = point.load * 1e-12 * vdd ** 2
    rise_middle = timing.rise_start_s + timing.ramp_s / 2
    fall_middle = timing.fall_start_s + timing.ramp_s / 2
    first_energy = (vdd * integral(time, supply, 0.0, boundary)
                    - low * rise_middle - high * (boundary - rise_middle))
    second_energy = (vdd * integral(time, supply, boundary, stop)
                     - high * (fall_middle - boundary) - low * (stop - fall_middle))
    if positive:
        first_energy -= load_energy
    else:
        second_energy -= load_energy

    # input charge over each swing
    rise_capacitance = integral(time, drawn, 0.0, boundary) / vdd
    fall_capacitance = -integral(time, drawn, boundary, stop) / vdd
    for name, value in (("rise", rise_capacitance), ("fall", fall_capacitance)):
        if not value > 0:
            raise CharacterisationError(f"input {arc.pin} {name} capacitance {value!r} F is not positive")

    rising, falling = (first, second) if positive else (second, first)
    rise_energy, fall_energy = (first_energy, second_energy) if positive else (second_energy, first_energy)
    result = Measurement(
        cell_rise=rising.delay_s * 1e9, cell_fall=falling.delay_s * 1e9,
        rise_transition=rising.slew_s * 1e9, fall_transition=falling.slew_s * 1e9,
        rise_power=rise_energy * 1e12, fall_power=fall_energy * 1e12,
        rise_capacitance=rise_capacitance * 1e12, fall_capacitance=fall_capacitance * 1e12)
    for item in fields(result):
        value = getattr(result, item.name)
        if not np.isfinite(value):
            raise CharacterisationError(f"{item.name} is {value!r}, not finite")
    return result


def state_levels(job, side, pin, level):
    levels = {**side, pin: level}
    inputs = [name for name, _ in leakage_states(job.cell)[0].levels]
    return tuple((name, levels[name]) for name in inputs)
