"""Hand calculations that hold each kind of line figure to an independent number."""

import numpy as np
from scipy.special import ellipk

from ..line.crosssection import SILICON_DEPTH_UM, SILICON_WIDTH_UM

# The physical constants and the paper's silicon are typed here again, so that a slip in
# the model's own copies moves the model and not its hand check.
MU0 = 4e-7 * np.pi
EPS0 = 8.8541878128e-12
SILICON_RESISTIVITY_OHM_M = 10 * 1e-2
SILICON_PERMITTIVITY = 11.9

# unit factors and the spacing rule of the shielded spine, typed again for the same reason
ATTOFARAD = 1e-18
MICRON = 1e-6
RETURN_SPACING_OVER_MINIMUM = 2


def _modulus_ratio(k):
    """K(k) / K(k') for a modulus k."""
    return ellipk(k * k) / ellipk(1 - k * k)


def wire_temperature_factor(record):
    """1 + tc1 dT + tc2 dT^2 of the kit's metal resistor model, dT from its tnom."""
    rise = record.temperature_c - record.tnom_c
    return 1 + rise * (record.tc1 + rise * record.tc2)


def dc_resistance(section):
    """Signal in series with both returns and the silicon slab in parallel, ohm/m, with the
    variant's sheet resistance taken to the corner's temperature."""
    record = section.record
    sheet = record.sheet_ohm * wire_temperature_factor(record)
    signal = sheet / (section.width_um * MICRON)
    returns = signal / 2
    silicon = SILICON_RESISTIVITY_OHM_M / (SILICON_WIDTH_UM * SILICON_DEPTH_UM * MICRON**2)
    return signal + 1 / (1 / returns + 1 / silicon)


def low_capacitance(section):
    """Area and two perimeter capacitances to substrate plus two sidewalls to the returns, F/m,
    from the layer record's own fields as Magic gives them."""
    record = section.record
    width = section.width_um
    gap = RETURN_SPACING_OVER_MINIMUM * record.min_spacing_um
    area = record.area_cap_af_per_um2 * width
    perimeter = 2 * record.perimeter_cap_af_per_um
    sidewall = 2 * record.sidewall_af / (gap + record.sidewall_offset_um)
    return (area + perimeter + sidewall) * ATTOFARAD / MICRON


def external_inductance(section):
    """Loop inductance of the shielded line with perfect conductors, H/m.

    Coplanar lines with finite grounds by conformal mapping, plus the parallel-plate
    capacitance of the two gaps for the conductor thickness, through L = mu0 eps0 / C_air.
    """
    a = section.width_um / 2
    b = a + section.spacing_um
    c = b + section.width_um
    k = (a / b) * np.sqrt((1 - (b / c) ** 2) / (1 - (a / c) ** 2))
    air = 4 * _modulus_ratio(k) + 2 * section.record.thickness_um / section.spacing_um
    return MU0 / air


def internal_inductance(section, frequency):
    """Surface inductance of signal and the two returns, with the current spread evenly over
    each perimeter; good where the conductor is thicker than about two skin depths."""
    omega = 2 * np.pi * frequency
    surface = np.sqrt(omega * MU0 * section.record.resistivity_ohm_m / 2)
    perimeter = 2 * (section.width_um + section.record.thickness_um) * 1e-6
    return surface / omega * (1 / perimeter + 1 / (2 * perimeter))


def loop_inductance(section, frequency):
    return external_inductance(section) + internal_inductance(section, frequency)


class ClosedFormError(ValueError):
    """A line whose record cannot give a closed form."""


# partial inductance of parallel bars with uniform current, lengths in um
def _corner_term(x, y):
    """Fourfold antiderivative of ln sqrt(x^2 + y^2), twice in x and twice in y; even in both."""
    x, y = abs(x), abs(y)
    square = x * x + y * y
    if square == 0:
        return 0.0
    angles = x * x * np.arctan2(y, x) + y * y * np.arctan2(x, y)
    return x * y * angles / 6 - (x**4 - 6 * x * x * y * y + y**4) * np.log(square) / 48 - 25 * x * x * y * y / 48


def bar_log_distance(first, second):
    """Mean of ln r between two parallel bars (x0, x1, z0, z1), by the corner sum of _corner_term.
    The sum loses digits when the bars lie many times their size apart (3e-6 at 500 times), which
    the shielded spine and its slab never do."""
    total = 0.0
    for x_first, x_sign in ((first[1], 1), (first[0], -1)):
        for x_second, x_other in ((second[1], 1), (second[0], -1)):
            for z_first, z_sign in ((first[3], 1), (first[2], -1)):
                for z_second, z_other in ((second[3], 1), (second[2], -1)):
                    total += x_sign * x_other * z_sign * z_other * _corner_term(x_first - x_second, z_first - z_second)
    areas = (first[1] - first[0]) * (first[3] - first[2]) * (second[1] - second[0]) * (second[3] - second[2])
    return total / areas


def bar_self_log_distance(width, height):
    """ln of a rectangle's geometric mean distance from itself (Grover, Inductance Calculations, ch. 2)."""
    a, b = float(width), float(height)
    return (0.5 * np.log(a * a + b * b) - a * a / (12 * b * b) * np.log(1 + b * b / (a * a))
            - b * b / (12 * a * a) * np.log(1 + a * a / (b * b))
            + 2 * a / (3 * b) * np.arctan(b / a) + 2 * b / (3 * a) * np.arctan(a / b) - 25 / 12)


def _bars(section):
    """Signal, left and right return, and the silicon slab, from the layer record's own fields."""
    record = section.record
    values = {"width": section.width_um, "thickness": record.thickness_um, "height": record.height_um,
              "minimum spacing": record.min_spacing_um}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not (
                np.isfinite(value) and value > 0):
            raise ClosedFormError(f"{record.layer}: {name} {value!r} um is not a positive number")
    width, bottom = section.width_um, record.height_um
    top = bottom + record.thickness_um
    pitch = width + RETURN_SPACING_OVER_MINIMUM * record.min_spacing_um
    return [(-width / 2, width / 2, bottom, top),
            (-pitch - width / 2, -pitch + width / 2, bottom, top),
            (pitch - width / 2, pitch + width / 2, bottom, top),
            (-SILICON_WIDTH_UM / 2, SILICON_WIDTH_UM / 2, -SILICON_DEPTH_UM, 0.0)]


def _log_distances(bars):
    count = len(bars)
    found = np.empty((count, count))
    for i, first in enumerate(bars):
        found[i, i] = bar_self_log_distance(first[1] - first[0], first[3] - first[2])
        for k in range(i + 1, count):
            found[i, k] = found[k, i] = bar_log_distance(first, bars[k])
    return found


def _loop_inductance(logs, currents, others=None):
    """Loop inductance in H/m of currents that sum to zero, so the reference length drops out, or with
    others the mutual inductance of two such loops."""
    currents = np.asarray(currents, dtype=float)
    others = currents if others is None else np.asarray(others, dtype=float)
    return float(-MU0 / (2 * np.pi) * currents @ logs @ others)


# signal, left and right return, slab; the share moves from the returns to the slab
_METAL_LOOP = [1, -0.5, -0.5, 0]
_MOVED = [0, 0.5, 0.5, -1]


def low_inductance(section):
    """Loop inductance of the signal against its two returns at low frequency, H/m: three bars of
    width w and the layer's thickness with uniform current, the returns sharing theirs evenly."""
    logs = _log_distances(_bars(section)[:3])
    return _loop_inductance(logs, _METAL_LOOP[:3])


def silicon_share(section):
    """Share of the return current in the silicon slab at 50 MHz, where the returns and the slab divide
    it as their resistances. wL of the loop is at most 2.2e-3 of the returns' R on met1 to met4 at
    minimum width, and where it is more (7 % on met5 at 4 um) the share is under 0.35 %."""
    record = section.record
    returns = record.sheet_ohm * wire_temperature_factor(record) / (section.width_um * MICRON) / 2
    silicon = SILICON_RESISTIVITY_OHM_M / (SILICON_WIDTH_UM * SILICON_DEPTH_UM * MICRON**2)
    return returns / (returns + silicon)


def _shift_terms(section):
    """slope and curvature of the relative change of low_inductance with the slab's share x of the
    return current, spread evenly over the slab: change = slope x + curvature x^2."""
    logs = _log_distances(_bars(section))
    metal = _loop_inductance(logs, _METAL_LOOP)
    return 2 * _loop_inductance(logs, _METAL_LOOP, _MOVED) / metal, _loop_inductance(logs, _MOVED) / metal


def silicon_inductance_shift(section, share):
    slope, curvature = _shift_terms(section)
    return slope * share + curvature * share**2


def silicon_inductance_range(section):
    """Least and greatest relative change of low_inductance over slab shares from none to silicon_share.
    The curvature is the loop inductance of the returns against the slab, which is positive, so the
    greatest lies at an end and the least at an end or at the vertex."""
    share = silicon_share(section)
    slope, curvature = _shift_terms(section)
    if not (np.isfinite(slope) and curvature > 0 and 0 <= share < 1):
        raise ClosedFormError(f"{section.name}: the silicon's share {share!r} and the shift's slope {slope!r} and "
                              f"curvature {curvature!r} give no range")
    ends = [0.0, slope * share + curvature * share**2]
    vertex = -slope / (2 * curvature)
    least = -slope**2 / (4 * curvature) if 0 < vertex < share else min(ends)
    return least, max(ends)


def strip_shape(width_um, depth_um):
    """Conductance per unit sigma of a strip on top of a slab grounded below, 2 K(k)/K(k')."""
    return 2 * _modulus_ratio(np.tanh(np.pi * width_um / (4 * depth_um)))


def silicon_shape(section):
    """The strip is the signal plus one layer height each side, over which the perimeter
    capacitance spreads. The slab's grounded sides are left out, which lowers the shape by
    a few percent."""
    return strip_shape(section.width_um + 2 * section.bottom_um, SILICON_DEPTH_UM)


def silicon_conductance(section, frequency):
    """G of the oxide capacitance in series with the silicon under it, S/m."""
    omega = 2 * np.pi * frequency
    shape = silicon_shape(section)
    silicon = shape * (1 / SILICON_RESISTIVITY_OHM_M + 1j * omega * EPS0 * SILICON_PERMITTIVITY)
    oxide = 1j * omega * section.oxide_f_per_m
    return float(np.real(oxide * silicon / (oxide + silicon)))


def percent_error(value, reference):
    """Magnitude in percent; a zero reference gives inf, which the flow refuses."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(np.abs(np.float64(value) - reference) / np.abs(np.float64(reference)) * 100)
