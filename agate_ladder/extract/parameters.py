"""R, L, G and C per unit length from the one-segment AC decks."""

from dataclasses import dataclass

import numpy as np

from .. import spice
from ..line import decks

BAND_POINTS = 59


@dataclass
class LineParameters:
    """Per metre, on the band's frequencies in Hz."""

    frequency: np.ndarray
    resistance: np.ndarray
    inductance: np.ndarray
    conductance: np.ndarray
    capacitance: np.ndarray
    label: str = ""

    @property
    def omega(self):
        return 2 * np.pi * self.frequency


def from_vectors(series, shunt, length_um, label=""):
    frequency = series["frequency"].real
    if not np.array_equal(frequency, shunt["frequency"].real):
        raise spice.SpiceError(f"{label}: the series and shunt runs have different frequencies")
    omega = 2 * np.pi * frequency
    length_m = length_um * 1e-6
    impedance = series["v(sig_in)"] / length_m
    admittance = -shunt["i(vdrive)"] / length_m
    found = LineParameters(frequency, impedance.real, impedance.imag / omega,
                           admittance.real, admittance.imag / omega, label)
    for name in ("resistance", "inductance", "conductance", "capacitance"):
        values = getattr(found, name)
        if not np.all(np.isfinite(values)):
            raise spice.SpiceError(f"{label}: {name} is not finite on the band")
    return found


def measure(section, folder, label="", cache=None):
    """With a cache folder, a segment deck that was run before is read back, not run again."""
    if cache is None:
        series = spice.run(decks.series_deck(section), folder, "series", points=BAND_POINTS)
        shunt = spice.run(decks.shunt_deck(section), folder, "shunt", points=BAND_POINTS)
    else:
        series, _ = spice.cached_run(decks.series_deck(section), folder, "series", cache, BAND_POINTS)
        shunt, _ = spice.cached_run(decks.shunt_deck(section), folder, "shunt", cache, BAND_POINTS)
    return from_vectors(series, shunt, decks.SEGMENT_UM, label or section.name)
