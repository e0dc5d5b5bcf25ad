"""Type-I and Type-II lumped cells from the band-edge values, with no optimisation."""

from dataclasses import dataclass

import numpy as np

# A series branch whose R and L both move less than this across the band is flat.
FLAT_LIMIT = 1e-3


class ExtractionError(Exception):
    """Line data that give no positive, finite element."""


@dataclass(frozen=True)
class LumpedCell:
    """Per metre. R2 and L2 are None for a frequency-flat series branch."""

    topology: str
    r1: float
    l1: float
    r2: float | None
    l2: float | None
    c1: float
    c2: float
    g2: float
    flat: bool = False

    def elements(self):
        names = ("r1", "l1", "r2", "l2", "c1", "c2", "g2")
        return {name: getattr(self, name) for name in names if getattr(self, name) is not None}


def band_edges(values):
    return float(values[0]), float(values[-1])


def relative_change(values):
    return float((values.max() - values.min()) / abs(values[0]))


def is_flat(parameters):
    return relative_change(parameters.resistance) < FLAT_LIMIT and relative_change(parameters.inductance) < FLAT_LIMIT


def extract_cell(parameters, topology, where=""):
    """Eq. 1 and 3 of section II, with the limits taken at the band edges."""
    if topology not in ("I", "II"):
        raise ExtractionError(f"{where}: topology {topology!r} is neither I nor II")
    for name in ("resistance", "inductance", "conductance", "capacitance"):
        values = np.asarray(getattr(parameters, name), dtype=float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise ExtractionError(f"{where}: {name} is missing or not finite on the band")
    r_low, r_high = band_edges(parameters.resistance)
    l_low, l_high = band_edges(parameters.inductance)
    c_low, c_high = band_edges(parameters.capacitance)
    g_high = float(parameters.conductance[-1])

    def fail(quantity, reason):
        raise ExtractionError(f"{where}: {quantity} {reason}; no element is substituted")

    # shunt
    if not c_high < c_low:
        fail("capacitance", f"does not fall across the band (C_l {c_low:.6g}, C_h {c_high:.6g} F/m)")
    if not g_high > 0:
        fail("conductance", f"is not positive at the top of the band (G_h {g_high:.6g} S/m)")
    c1 = c_low
    c2 = c_low * c_high / (c_low - c_high)
    g2 = g_high * c_low**2 / (c_low - c_high) ** 2

    # series
    flat = is_flat(parameters)
    if flat:
        r1, l1, r2, l2 = r_low, l_high, None, None
    else:
        if not r_high > r_low:
            fail("resistance", f"does not rise across the band (R_l {r_low:.6g}, R_h {r_high:.6g} ohm/m)")
        if not l_high < l_low:
            fail("inductance", f"does not fall across the band (L_l {l_low:.6g}, L_h {l_high:.6g} H/m)")
        if topology == "I":
            r1, l1 = r_high, l_high
            r2 = r_low * r_high / (r_high - r_low)
            l2 = (l_low - l_high) * r_high**2 / (r_high - r_low) ** 2
        else:
            r1, l1 = r_low, l_low
            l2 = l_low * l_high / (l_low - l_high)
            r2 = (r_high - r_low) * l_low**2 / (l_low - l_high) ** 2

    cell = LumpedCell(topology, r1, l1, r2, l2, c1, c2, g2, flat)
    for name, value in cell.elements().items():
        if not (value > 0 and value < float("inf")):
            fail(name, f"comes out as {value!r}")
    if r1 <= 0 or l1 <= 0:
        fail("r1 or l1", "is not positive")
    return cell
