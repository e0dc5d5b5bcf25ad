"""The merged forms of eq. 2 and 4, and their error against the line data."""

import numpy as np

QUANTITIES = ("resistance", "inductance", "conductance", "capacitance")

# section II, for comparison only
PAPER_WORST_PCT = {"resistance": 2.9, "inductance": 1.2, "conductance": 4.7, "capacitance": 2.0}


def series(cell, omega):
    if cell.flat:
        return np.full_like(omega, cell.r1), np.full_like(omega, cell.l1)
    r1, l1, r2, l2 = cell.r1, cell.l1, cell.r2, cell.l2
    w2 = omega**2
    if cell.topology == "I":
        denominator = (r1 + r2) ** 2 + w2 * l2**2
        return (r1 * r2 * (r1 + r2) + w2 * r1 * l2**2) / denominator, l1 + r1**2 * l2 / denominator
    denominator = r2**2 + w2 * (l1 + l2) ** 2
    return r1 + w2 * r2 * l1**2 / denominator, (r2**2 * l1 + w2 * l1 * l2 * (l1 + l2)) / denominator


def shunt(cell, omega):
    c1, c2, g2 = cell.c1, cell.c2, cell.g2
    w2 = omega**2
    denominator = g2**2 + w2 * (c1 + c2) ** 2
    return w2 * g2 * c1**2 / denominator, (g2**2 * c1 + w2 * c1 * c2 * (c1 + c2)) / denominator


def recovered(cell, omega):
    resistance, inductance = series(cell, omega)
    conductance, capacitance = shunt(cell, omega)
    return dict(zip(QUANTITIES, (resistance, inductance, conductance, capacitance)))


def errors(cell, parameters):
    """|X' - X| / |X| on every band point, for each quantity."""
    found = recovered(cell, parameters.omega)
    return {name: np.abs(found[name] - getattr(parameters, name)) / np.abs(getattr(parameters, name))
            for name in QUANTITIES}


def worst_percent(errors):
    """The largest error of each quantity over the band, in percent."""
    return {name: 100 * float(np.max(values)) for name, values in errors.items()}
