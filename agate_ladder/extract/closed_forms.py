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
