"""Ladder subcircuits of N equal lumped cells, their two-port in NumPy, and the same two-port from ngspice."""

import math
import re

import numpy as np
from skrf.network import a2s

from .. import spice

FORMS = ("pi", "paper")
TOPOLOGY_LABELS = {"I": "type1", "II": "type2"}
PORT_OHM = 50.0
BAND_POINTS = 59

# The third pin is not called gnd, because ngspice ties every node named gnd
# to node 0, inside a subcircuit too, and would cut the pin off from its net.
PINS = ("near", "far", "ref")


class LadderError(Exception):
    """A cell, count, length or name that gives no valid ladder."""


def _positive(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise LadderError(f"{label} is {value!r}, not a number")
    if not (math.isfinite(value) and value > 0):
        raise LadderError(f"{label} is {value!r}, not positive and finite")
    return float(value)


def check_cell(cell):
    """The per-metre elements of a cell, refused unless each is positive and finite."""
    if cell.topology not in TOPOLOGY_LABELS:
        raise LadderError(f"topology {cell.topology!r} is neither I nor II")
    if cell.flat:
        for name in ("r2", "l2"):
            if getattr(cell, name) is not None:
                raise LadderError(f"a flat cell carries {name} = {getattr(cell, name)!r}")
        names = ("r1", "l1", "c1", "c2", "g2")
    else:
        names = ("r1", "l1", "r2", "l2", "c1", "c2", "g2")
    return {name: _positive(f"cell {name}", getattr(cell, name)) for name in names}


def check_count(cells):
    if isinstance(cells, bool) or not isinstance(cells, (int, np.integer)) or cells < 1:
        raise LadderError(f"cell count {cells!r} is not a positive whole number")
    return int(cells)


def check_frequencies(frequencies):
    values = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise LadderError("frequencies must be positive and finite")
    return values


def cell_length_m(length_um, cells):
    return _positive("length_um", length_um) * 1e-6 / check_count(cells)


# per metre

def series_impedance(cell, frequencies):
    """Series impedance per metre of the cell's series branch."""
    values = check_cell(cell)
    omega = 2 * np.pi * check_frequencies(frequencies)
    r1, l1 = values["r1"], values["l1"]
    if cell.flat:
        return r1 + 1j * omega * l1
    branch = values["r2"] + 1j * omega * values["l2"]
    if cell.topology == "I":
        return 1j * omega * l1 + r1 * branch / (r1 + branch)
    inductor = 1j * omega * l1
    return r1 + inductor * branch / (inductor + branch)


def shunt_admittance(cell, frequencies):
    """Shunt admittance per metre, C1 in series with C2 parallel G2."""
    values = check_cell(cell)
    omega = 2 * np.pi * check_frequencies(frequencies)
    first = 1j * omega * values["c1"]
    second = values["g2"] + 1j * omega * values["c2"]
    return first * second / (first + second)


# ABCD

def _matrices(a, b, c, d):
    return np.stack([np.stack([a, b], axis=-1), np.stack([c, d], axis=-1)], axis=-2)


def pi_abcd(impedance, admittance):
    """One symmetric pi cell: half of the shunt admittance at each end of the series impedance."""
    z = np.atleast_1d(np.asarray(impedance, dtype=complex))
    y = np.atleast_1d(np.asarray(admittance, dtype=complex))
    a = 1 + z * y / 2
    return _matrices(a, z, y * (1 + z * y / 4), a)


def paper_abcd(impedance, admittance):
    """One cell of Fig. 1 as drawn: the series impedance, then the whole shunt admittance."""
    z = np.atleast_1d(np.asarray(impedance, dtype=complex))
    y = np.atleast_1d(np.asarray(admittance, dtype=complex))
    return _matrices(1 + z * y, z, y, np.ones_like(z))


def cascade(abcd, cells):
    return np.linalg.matrix_power(abcd, check_count(cells))


def ladder_abcd(cell, length_um, cells, frequencies, form="pi"):
    """ABCD of the whole ladder at each frequency, shape (frequencies, 2, 2)."""
    if form not in FORMS:
        raise LadderError(f"form {form!r} is neither pi nor paper")
    length = cell_length_m(length_um, cells)
    impedance = series_impedance(cell, frequencies) * length
    admittance = shunt_admittance(cell, frequencies) * length
    single = pi_abcd(impedance, admittance) if form == "pi" else paper_abcd(impedance, admittance)
    return cascade(single, cells)


def abcd_to_s(abcd, port_ohm=PORT_OHM):
    """S-parameters with equal real port impedances, by scikit-rf."""
    abcd = np.asarray(abcd, dtype=complex)
    if abcd.ndim != 3 or abcd.shape[1:] != (2, 2):
        raise LadderError(f"ABCD array has shape {abcd.shape}, not (frequencies, 2, 2)")
    return a2s(abcd, _positive("port impedance", port_ohm))


# subcircuit text

def _plain(value):
    return np.format_float_positional(float(value), trim="-")


def _tag(value):
    return _plain(value).replace(".", "p")


def subcircuit_name(layer, width_um, length_um, topology, cells, form="pi"):
    if not isinstance(layer, str) or not re.fullmatch(r"[A-Za-z0-9]+", layer):
        raise LadderError(f"layer name {layer!r} is not a plain word")
    if topology not in TOPOLOGY_LABELS:
        raise LadderError(f"topology {topology!r} is neither I nor II")
    if form not in FORMS:
        raise LadderError(f"form {form!r} is neither pi nor paper")
    width = _tag(_positive("width_um", width_um))
    length = _tag(_positive("length_um", length_um))
    name = f"agate_ladder_{layer}_w{width}_l{length}_{TOPOLOGY_LABELS[topology]}_n{check_count(cells)}"
    return name if form == "pi" else f"{name}_paper"


def _value(label, value):
    return spice.number(_positive(label, value))


def node_name(index, cells):
    if index == 0:
        return PINS[0]
    if index == cells:
        return PINS[1]
    return f"n{index}"


def _series_lines(cell, values, k, start, end, length):
    def element(kind, name, a, b):
        return f"{kind}{k} {a} {b} {_value(f'{name} of cell {k}', values[name] * length)}"

    if cell.flat:
        return [element("R1_", "r1", start, f"s{k}"), element("L1_", "l1", f"s{k}", end)]
    if cell.topology == "I":
        return [element("L1_", "l1", start, f"s{k}"), element("R1_", "r1", f"s{k}", end),
                element("R2_", "r2", f"s{k}", f"t{k}"), element("L2_", "l2", f"t{k}", end)]
    return [element("R1_", "r1", start, f"s{k}"), element("L1_", "l1", f"s{k}", end),
            element("R2_", "r2", f"s{k}", f"t{k}"), element("L2_", "l2", f"t{k}", end)]


def _shunt_lines(values, j, node, length):
    label = f"shunt at node {j}"
    ref = PINS[2]
    return [f"C1_{j} {node} c{j} {_value(label, values['c1'] * length)}",
            f"C2_{j} c{j} {ref} {_value(label, values['c2'] * length)}",
            f"RG2_{j} c{j} {ref} {_value(label, 1 / _positive(label, values['g2'] * length))}"]


def _header(name, cell, values, length_um, cells, layer, width_um, form):
    kind = "symmetric pi" if form == "pi" else "series-then-shunt (Fig. 1)"
    branch = "frequency-flat series branch, " if cell.flat else ""
    units = {"r1": "ohm/m", "l1": "H/m", "r2": "ohm/m", "l2": "H/m", "c1": "F/m", "c2": "F/m", "g2": "S/m"}
    listed = ", ".join(f"{key} {spice.number(value)} {units[key]}" for key, value in values.items())
    return [f"* {name}",
            "* Generated by agate_ladder.views.ladder, not edited by hand.",
            f"* {layer} at {_plain(width_um)} um, {_plain(length_um)} um long, "
            f"{cells} {kind} cells of the Type-{cell.topology} lumped cell, {branch}per metre:",
            f"* {listed}"]


def _subcircuit(cell, length_um, cells, layer, width_um, form):
    values = check_cell(cell)
    cells = check_count(cells)
    name = subcircuit_name(layer, width_um, length_um, cell.topology, cells, form)
    length = cell_length_m(length_um, cells)

    lines = _header(name, cell, values, length_um, cells, layer, width_um, form)
    lines.append(f".subckt {name} {' '.join(PINS)}")

    # series branches
    for k in range(1, cells + 1):
        lines += _series_lines(cell, values, k, node_name(k - 1, cells), node_name(k, cells), length)

    # shunt nodes
    if form == "pi":
        # Two half shunts meet at each inner node and are written as one full shunt.
        for j in range(cells + 1):
            share = 0.5 if j in (0, cells) else 1.0
            lines += _shunt_lines(values, j, node_name(j, cells), share * length)
    else:
        for j in range(1, cells + 1):
            lines += _shunt_lines(values, j, node_name(j, cells), length)

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def ladder_subcircuit(cell, length_um, cells, layer, width_um):
    """The written ladder: N symmetric pi cells, inner half shunts merged, N + 1 shunt nodes."""
    return _subcircuit(cell, length_um, cells, layer, width_um, "pi")


def paper_subcircuit(cell, length_um, cells, layer, width_um):
    """N cells in the paper's order, series then shunt, for the cascade comparison only."""
    return _subcircuit(cell, length_um, cells, layer, width_um, "paper")


# ngspice two-port

def two_port(subcircuit, folder, name="ladder_ac", cache=None):
    """ABCD of a subcircuit from ngspice on the band, with port 2 open and then shorted."""
    found = re.search(r"^\.subckt\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", subcircuit, re.M | re.I)
    if not found:
        raise LadderError("the text holds no .subckt line with three pins")
    deck = spice.render("ladder_ac.sp", name=found.group(1), subcircuit=subcircuit.strip())
    if cache is None:
        vectors = spice.run(deck, folder, name, points=BAND_POINTS)
    else:
        vectors, _ = spice.cached_run(deck, folder, name, cache, BAND_POINTS)

    frequencies = vectors["frequency"].real
    far_open = vectors["v(far_open)"]
    far_current = vectors["i(vload)"]
    a = 1 / far_open
    c = -vectors["i(vopen)"] / far_open
    b = 1 / far_current
    d = -vectors["i(vshort)"] / far_current
    abcd = _matrices(a, b, c, d)
    if not np.all(np.isfinite(abcd)):
        raise LadderError(f"ngspice two-port of {found.group(1)} is not finite on the band")
    return frequencies, abcd
