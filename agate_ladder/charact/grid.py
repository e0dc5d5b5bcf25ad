"""Table axes, the Liberty table lookup, and the midpoint check that decides where a table gains points."""

import bisect
from dataclasses import dataclass

import numpy as np

from .logic import CharacterisationError

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# signoff's bound on a delay or slew table between grid points, which is also the specification's.
# A point passes when it is within either figure.
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND_NS = 0.002

SIGNIFICANT_DIGITS = 6


def axis_value(value):
    """An axis value as written in the Liberty file, so that the one simulated is the one written."""
    return float(f"{value:.{SIGNIFICANT_DIGITS}g}")


def geometric_axis(first, last, count, label):
    if not (np.isfinite(first) and np.isfinite(last) and 0 < first < last):
        raise CharacterisationError(f"{label} axis from {first!r} to {last!r}: needs 0 < first < last")
    if count < 2:
        raise CharacterisationError(f"{label} axis needs at least 2 points, not {count}")
    values = [axis_value(first * (last / first) ** (k / (count - 1))) for k in range(count - 1)] + [axis_value(last)]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CharacterisationError(f"{label} axis from {first!r} to {last!r} in {count} points does not increase")
    return tuple(values)


def midpoint(low, high):
    value = axis_value((low + high) / 2)
    if not low < value < high:
        raise CharacterisationError(f"the interval {low!r} to {high!r} is too narrow to split at {SIGNIFICANT_DIGITS} digits")
    return value


def too_narrow(axis):
    """The first interval of an axis whose middle cannot be written apart from its ends, or None."""
    for low, high in zip(axis, axis[1:]):
        if not low < axis_value((low + high) / 2) < high:
            return low, high
    return None


def interval(axis, value):
    """Index of the axis interval used for a value; beyond either end, the end interval (OpenSTA's rule)."""
    if len(axis) < 2:
        raise CharacterisationError(f"an axis of {len(axis)} points has no interval")
    if value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect.bisect_right(axis, value) - 1


def lookup(slews, loads, values, slew, load):
    """Bilinear interpolation of a two-axis table, extrapolated from the end intervals, as OpenSTA does."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(slews), len(loads)):
        raise CharacterisationError(f"table of shape {values.shape} on axes of {len(slews)} x {len(loads)}")
    i, j = interval(slews, slew), interval(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + u * v * values[i + 1, j + 1] + (1 - u) * v * values[i, j + 1])


def check_points(slews, loads):
    """Middles of every slew interval at every load, of every load interval at every slew, and of every cell."""
    slew_middles = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
    load_middles = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
    points = [(slew, load) for slew in slew_middles for load in loads]
    points += [(slew, load) for slew in slews for load in load_middles]
    points += [(slew, load) for slew in slew_middles for load in load_middles]
    return points


@dataclass(frozen=True)
class MidpointError:
    pin: str
    table: str
    slew: float
    load: float
    simulated: float
    interpolated: float

    @property
    def error_ns(self):
        return self.interpolated - self.simulated

    @property
    def relative(self):
        return abs(self.error_ns) / abs(self.simulated) if self.simulated else float("inf")

    @property
    def excess(self):
        """Error over its allowance; above 1 the point fails."""
        return abs(self.error_ns) / max(RELATIVE_BOUND * abs(self.simulated), ABSOLUTE_BOUND_NS)

    def describe(self):
        return (f"{self.table} from {self.pin} at {self.slew:g} ns, {self.load:g} pF: table {self.interpolated:.6g} ns "
                f"against {self.simulated:.6g} ns simulated ({self.relative * 100:.3g} %, {abs(self.error_ns) * 1e3:.3g} ps)")


def table(results, pin, name, slews, loads):
    try:
        return np.array([[getattr(results[(pin, slew, load)], name) for load in loads] for slew in slews])
    except KeyError as missing:
        raise CharacterisationError(f"no result for {name} at {missing}") from None


def midpoint_errors(results, pins, slews, loads):
    errors = []
    for pin in pins:
        tables = {name: table(results, pin, name, slews, loads) for name in TIMING_TABLES}
        for slew, load in check_points(slews, loads):
            if (pin, slew, load) not in results:
                raise CharacterisationError(f"no result for pin {pin} at the test point {slew:g} ns, {load:g} pF")
            measured = results[(pin, slew, load)]
            for name, values in tables.items():
                errors.append(MidpointError(pin, name, slew, load, getattr(measured, name),
                                            lookup(slews, loads, values, slew, load)))
    return errors


def worst(errors):
    if not errors:
        raise CharacterisationError("no midpoint errors to compare")
    found = errors[0]
    for error in errors[1:]:
        if error.excess > found.excess:
            found = error
    return found


def edge_error(by_point, error, slew, load):
    try:
        return abs(by_point[(error.pin, error.table, slew, load)].error_ns)
    except KeyError:
        raise CharacterisationError(f"no {error.table} error from {error.pin} at the edge middle {slew:g} ns, "
                                    f"{load:g} pF beside a failing cell middle") from None


def refine(slews, loads, errors):
    """Axes with the middle of every interval where a test point fails inserted.

    A point on a grid line names its one interval. A failing cell middle names the axis whose
    neighbouring edge middles carry at least half of its error, or both axes if neither does:
    bilinear interpolation is exact for the cross term, so a slew-only bend fails the cell middle
    too, and inserting a load point for it would buy nothing.
    """
    by_point = {(error.pin, error.table, error.slew, error.load): error for error in errors}
    slew_set, load_set = set(slews), set(loads)
    new_slews, new_loads = set(slews), set(loads)
    for error in errors:
        if error.excess <= 1:
            continue
        on_slew, on_load = error.slew in slew_set, error.load in load_set
        if on_load:
            new_slews.add(error.slew)
        elif on_slew:
            new_loads.add(error.load)
        else:
            j, i = interval(loads, error.load), interval(slews, error.slew)
            along_slew = max(edge_error(by_point, error, error.slew, load) for load in loads[j:j + 2])
            along_load = max(edge_error(by_point, error, slew, error.load) for slew in slews[i:i + 2])
            share = abs(error.error_ns) / 2
            if along_slew >= share:
                new_slews.add(error.slew)
            if along_load >= share:
                new_loads.add(error.load)
            if along_slew < share and along_load < share:
                new_slews.add(error.slew)
                new_loads.add(error.load)
    return tuple(sorted(new_slews)), tuple(sorted(new_loads))
