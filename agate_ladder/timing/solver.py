"""Our own transient solver for the written ladders: the exact response of the ladder's modes to a
piecewise-linear source, with a long ladder reduced to a passive two-port model first."""

import math
import re
import time
from collections import deque
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from .. import spice
from ..views.ladder import PINS
from .waveform import measure_edge, settled

# Largest error of a straight line between two written points of the far end, as a fraction of
# the swing. The points are exact, so this is the solver's only approximation. On the sweep
# against ngspice (the CI sample's ladders, ramps of 1 to 200 ps, 100 ohm and 1 kohm, 10 and
# 100 fF) every run met both bounds up to 1e-3, with the worst edge at 55 % of its bound, and 66
# of the 320 runs missed at 4e-3. At 1e-4 the worst edge is 9.4 % of its bound.
INTERPOLATION_FRACTION = 1e-4

# The modes must give the DC gains of both ends and the far end's first moment as the matrices
# give them, within a millionth. The ladders give 1e-11 or less, and a critically damped RLC
# section, whose pencil is defective, gives 1.2e-8.
MODAL_TOLERANCE = 1e-6

MAX_POINTS = 1_000_000

# Ladders of up to this many cells are solved whole. Longer ones are reduced first, because the
# dense eigendecomposition grows with the cube of the states.
DENSE_CELLS = 32

# reduction of a long ladder
FIRST_ORDER = 8
ORDER_TOLERANCE = 1e-5
REDUCED_TOLERANCE = 1e-9

# Expansion points lie on the imaginary axis, evenly in log frequency over BAND_DECADES below
# BAND_REACH / t, where t is the source's fastest segment. Behind a fast source the near end
# sees the ladder's fastest modes (0.13 ps on met1 at 8000 um), so the band reaches well past 1 / t.
BAND_REACH = 32
BAND_DECADES = 5

# A candidate direction that keeps less than this fraction of itself after it is made orthogonal
# to the basis already lies in it, and is left out.
DEPENDENT_FRACTION = 1e-12

# points evaluated at once, so that a block of exponentials holds about a million values
BLOCK_VALUES = 1 << 20

# drive of the ngspice check
SOURCE_OHM = 1e3
LOAD_F = 10e-15
SWING_V = 1.8
RAMP_S = 50e-12
FIRST_EDGE_S = 0.1e-9
TIME_CONSTANTS = 12

# ngspice settings of the check
RELTOL = 1e-6
REFERENCE_POINTS = 8000

# Each side of the check is run this many times and timed by its least wall time, so that a
# moment of load on a shared machine does not decide the ratio.
TIMING_RUNS = 3

WAVEFORM_BOUND_PCT = 0.5
EDGE_BOUND_FRACTION = 0.005
EDGE_BOUND_FLOOR_S = 0.1e-12

NEAR, FAR, REF = PINS
KINDS = {"r": "R", "l": "L", "c": "C"}
# ngspice joins nodes named 0 or gnd to its ground, inside a subcircuit too
GROUND_NAMES = ("0", "gnd")
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class SolverError(Exception):
    """A netlist or source that the solver cannot run as given."""


@dataclass(frozen=True)
class Element:
    kind: str           # "R", "L" or "C"
    name: str
    nodes: tuple
    value: float


@dataclass(frozen=True)
class Netlist:
    name: str
    elements: tuple


@dataclass(frozen=True)
class Drive:
    """A piecewise-linear source behind a resistance at near, and a capacitor from far to ref."""

    times_s: tuple
    volts: tuple
    resistance_ohm: float
    load_f: float
    stop_s: float

    def __post_init__(self):
        times = np.asarray(self.times_s, dtype=float)
        volts = np.asarray(self.volts, dtype=float)
        if times.ndim != 1 or times.size < 2 or times.shape != volts.shape:
            raise SolverError("the source needs equal lists of two or more times and voltages")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
            raise SolverError("the source holds a time or voltage that is not finite")
        if times[0] < 0 or np.any(np.diff(times) <= 0):
            raise SolverError(f"the source times {list(times)} do not rise from zero or later")
        for label, value in (("source resistance", self.resistance_ohm), ("load", self.load_f), ("stop time", self.stop_s)):
            if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SolverError(f"{label} is {value!r}, not positive and finite")

    def voltage(self, at):
        return np.interp(at, self.times_s, self.volts)

    def pieces(self):
        """The corners of the source's linear pieces from 0 to the stop, and each piece's length,
        starting level and slope."""
        inner = [at for at in self.times_s if 0 < at < self.stop_s]
        corners = np.array([0.0, *inner, self.stop_s])
        levels = self.voltage(corners)
        lengths = np.diff(corners)
        return corners, lengths, levels[:-1], np.diff(levels) / lengths

    @property
    def swing_v(self):
        """The source's swing, or its level if it never moves."""
        volts = np.asarray(self.volts, dtype=float)
        swing = float(np.ptp(volts))
        return swing if swing > 0 else float(np.max(np.abs(volts)))

    @property
    def tolerance_v(self):
        return INTERPOLATION_FRACTION * self.swing_v

    @property
    def fastest_segment_s(self):
        """The shortest piece that moves before the stop, or the whole run for a source that never
        moves."""
        _, lengths, _, slopes = self.pieces()
        moving = lengths[slopes != 0]
        return float(moving.min()) if moving.size else float(self.stop_s)


@dataclass(frozen=True)
class Transient:
    """Waveforms at the written points; source is the ideal source ahead of its resistance."""

    time_s: np.ndarray
    source_v: np.ndarray
    near_v: np.ndarray
    far_v: np.ndarray
    modes: int
    fastest_s: float
    states: int
    reduced: bool = False
    orders: tuple = ()          # (order, movement in parts of the swing) of each reduced model tried


# netlist

def _value(text, where):
    if not _NUMBER.fullmatch(text):
        raise SolverError(f"{where}: value {text!r} is not a plain number")
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise SolverError(f"{where}: value {text!r} is not positive and finite")
    return value


def parse_subcircuit(text):
    """The R, L and C elements of one .subckt with the pins near, far and ref."""
    name, elements, seen, closed = None, [], set(), False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"line {number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if closed:
            raise SolverError(f"{where}: {line!r} follows .ends")
        if keyword == ".subckt":
            if name is not None:
                raise SolverError(f"{where}: a second .subckt")
            if len(words) < 2:
                raise SolverError(f"{where}: .subckt without a name")
            pins = [word.lower() for word in words[2:]]
            if sorted(pins) != sorted(PINS):
                raise SolverError(f"{where}: pins {' '.join(pins) or '(none)'}, not {' '.join(PINS)}")
            name = words[1]
            continue
        if keyword == ".ends":
            if name is None:
                raise SolverError(f"{where}: .ends without .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != name):
                raise SolverError(f"{where}: {line!r} does not close {name}")
            closed = True
            continue
        if name is None:
            raise SolverError(f"{where}: {line!r} stands outside the .subckt")
        kind = KINDS.get(keyword[0])
        if kind is None or keyword.startswith("."):
            raise SolverError(f"{where}: {words[0]!r} is not an R, L or C element")
        if len(words) != 4:
            raise SolverError(f"{where}: {line!r} is not 'name node node value'")
        if keyword in seen:
            raise SolverError(f"{where}: element {words[0]} is named twice")
        seen.add(keyword)
        nodes = tuple(REF if node.lower() in GROUND_NAMES else node.lower() for node in words[1:3])
        if nodes[0] == nodes[1]:
            raise SolverError(f"{where}: {words[0]} has both ends on node {nodes[0]}")
        elements.append(Element(kind, words[0], nodes, _value(words[3], f"{where} ({words[0]})")))

    if name is None or not closed:
        raise SolverError("the text holds no complete .subckt ... .ends")
    used = {node for element in elements for node in element.nodes}
    for pin in PINS:
        if pin not in used:
            raise SolverError(f"{name}: no element reaches pin {pin}")
    return Netlist(name, tuple(elements))


# matrices

class _Groups:
    def __init__(self, members):
        self.parent = {member: member for member in members}

    def find(self, member):
        while self.parent[member] != member:
            self.parent[member] = self.parent[self.parent[member]]
            member = self.parent[member]
        return member

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def _check_paths(netlist, nodes):
    """Every node needs a DC path to ref, and every group of nodes joined by capacitors a capacitor
    to ref; nodes without capacitance need resistors that tie them to the rest. Otherwise a matrix
    below would be singular."""
    conducting = _Groups([REF, *nodes])
    conducting.join(NEAR, REF)
    charged = _Groups([REF, *nodes])
    capacitive = {FAR}
    for element in netlist.elements:
        first, second = element.nodes
        if element.kind == "C":
            charged.join(first, second)
            capacitive.update(element.nodes)
        else:
            conducting.join(first, second)
    grounded = conducting.find(REF)
    for node in nodes:
        if conducting.find(node) != grounded:
            raise SolverError(f"{netlist.name}: node {node} has no DC path to ref")

    charged.join(FAR, REF)
    for node in capacitive - {REF}:
        if charged.find(node) != charged.find(REF):
            raise SolverError(f"{netlist.name}: node {node} lies in a group of capacitors with none to ref")

    bare = [node for node in nodes if node not in capacitive]
    tied = _Groups(bare)
    anchored = {NEAR} & set(bare)
    for element in netlist.elements:
        if element.kind != "R":
            continue
        first, second = element.nodes
        if first in tied.parent and second in tied.parent:
            tied.join(first, second)
        else:
            anchored.update(node for node in element.nodes if node in tied.parent)
    roots = {tied.find(node) for node in anchored}
    for node in bare:
        if tied.find(node) not in roots:
            raise SolverError(f"{netlist.name}: node {node} has no capacitance and no resistor to the rest of the circuit")
    return bare


@dataclass
class _System:
    """C dx/dt + G x = b u(t), with x the node voltages and then the inductor currents."""

    conductance: np.ndarray
    capacitance: np.ndarray
    drive: np.ndarray
    near: int
    far: int
    algebraic: np.ndarray


@dataclass(frozen=True)
class _Stamps:
    """The ladder's own entries, without source or load, as (rows, columns, values) of G and of C.
    Repeated places add up."""

    size: int
    conductance: tuple
    capacitance: tuple
    index: dict
    bare: tuple

    def sparse(self):
        return tuple(scipy.sparse.csc_matrix((values, (rows, columns)), shape=(self.size, self.size))
                     for rows, columns, values in (self.conductance, self.capacitance))

    def dense(self):
        found = []
        for rows, columns, values in (self.conductance, self.capacitance):
            matrix = np.zeros((self.size, self.size))
            np.add.at(matrix, (np.array(rows, dtype=int), np.array(columns, dtype=int)), values)
            found.append(matrix)
        return found


def _stamps(netlist):
    nodes = sorted({node for element in netlist.elements for node in element.nodes} - {REF})
    bare = _check_paths(netlist, nodes)
    index = {node: k for k, node in enumerate(nodes)}
    inductors = [element for element in netlist.elements if element.kind == "L"]
    entries = {"G": ([], [], []), "C": ([], [], [])}

    def add(kind, row, column, value):
        rows, columns, values = entries[kind]
        rows.append(row)
        columns.append(column)
        values.append(value)

    for element in netlist.elements:
        if element.kind == "L":
            continue
        kind, value = ("G", 1 / element.value) if element.kind == "R" else ("C", element.value)
        a, b = (index.get(node) for node in element.nodes)
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row is not None and column is not None:
                add(kind, row, column, sign * value)
    for k, element in enumerate(inductors):
        branch = len(nodes) + k
        for node, sign in zip(element.nodes, (1, -1)):
            if node in index:
                add("G", index[node], branch, sign)
                add("G", branch, index[node], -sign)
        add("C", branch, branch, element.value)
    return _Stamps(len(nodes) + len(inductors), entries["G"], entries["C"], index, tuple(bare))


def build(netlist, resistance_ohm, load_f):
    stamps = _stamps(netlist)
    index = stamps.index
    conductance, capacitance = stamps.dense()

    # source as a Norton pair, load as a grounded capacitor
    conductance[index[NEAR], index[NEAR]] += 1 / resistance_ohm
    capacitance[index[FAR], index[FAR]] += load_f
    vector = np.zeros(conductance.shape[0])
    vector[index[NEAR]] = 1 / resistance_ohm
    return _System(conductance, capacitance, vector, index[NEAR], index[FAR],
                   np.array(sorted(index[node] for node in stamps.bare), dtype=int))


def _solve(matrix, right, label):
    try:
        return np.linalg.solve(matrix, right)
    except np.linalg.LinAlgError as error:
        raise SolverError(f"the {label} matrix does not factorise ({error})") from None


@dataclass(frozen=True)
class Modes:
    """dz/dt = rate z + input u(t) for each mode. The far and near ends are rows @ z, plus direct u
    at a near end without capacitance. error is the worst of the checks against the matrices."""

    rates: np.ndarray
    inputs: np.ndarray
    rows: np.ndarray
    direct: np.ndarray
    error: float

    @property
    def fastest_s(self):
        return float(1 / np.max(np.abs(self.rates)))


def modes(system):
    """The eigenvalues and eigenvectors of the state matrix, after the nodes without capacitance
    are folded into the rest so that the pencil keeps no infinite eigenvalue."""
    conductance, capacitance, drive = system.conductance, system.capacitance, system.drive
    algebraic = system.algebraic
    dynamic = np.setdiff1d(np.arange(conductance.shape[0]), algebraic)
    position = {node: k for k, node in enumerate(dynamic)}
    reduced, forcing = conductance[np.ix_(dynamic, dynamic)], drive[dynamic]
    outputs, direct = np.zeros((2, dynamic.size)), np.zeros(2)
    outputs[0, position[system.far]] = 1
    if algebraic.size:
        inner = _solve(conductance[np.ix_(algebraic, algebraic)],
                       np.column_stack([conductance[np.ix_(algebraic, dynamic)], drive[algebraic]]), "resistive")
        coupling = conductance[np.ix_(dynamic, algebraic)]
        reduced = reduced - coupling @ inner[:, :-1]
        forcing = forcing - coupling @ inner[:, -1]
    if system.near in position:
        outputs[1, position[system.near]] = 1
    else:
        row = int(np.searchsorted(algebraic, system.near))
        outputs[1], direct[1] = -inner[row, :-1], inner[row, -1]

    stored = capacitance[np.ix_(dynamic, dynamic)]
    solved = _solve(stored, np.column_stack([reduced, forcing]), "capacitance")
    rates, vectors = scipy.linalg.eig(-solved[:, :-1], check_finite=False)
    if not np.all(np.isfinite(rates)):
        raise SolverError("the state matrix has an eigenvalue that is not finite")
    if np.any(rates.real >= 0):
        worst = rates[np.argmax(rates.real)]
        raise SolverError(f"the circuit has a mode that does not decay (eigenvalue {worst:.4g} /s)")
    inputs = _solve(vectors, solved[:, -1], "eigenvector")
    rows = outputs @ vectors

    # Eigenvectors near to parallel (a pencil that is defective or nearly so) give large modal
    # terms that cancel. That shows in the DC gains, in volts per volt, and in the far end's first
    # moment, relative to itself.
    steady = _solve(reduced, forcing, "DC")
    gains = (rows @ (-inputs / rates)).real
    moment = (rows[0] @ (inputs / rates ** 2)).real / (outputs[0] @ _solve(reduced, stored @ steady, "DC"))
    errors = {"DC gain of the far end": abs(gains[0] - outputs[0] @ steady),
              "DC gain of the near end": abs(gains[1] - outputs[1] @ steady),
              "first moment of the far end": abs(moment - 1)}
    for label, error in errors.items():
        if not error <= MODAL_TOLERANCE:
            raise SolverError(f"the modes give the {label} {error:.3g} off the matrices, more than {MODAL_TOLERANCE:g}")
    return Modes(rates, inputs, rows, direct, max(errors.values()))


def _piece_times(length, decays, weights, tolerance_v, budget):
    """Times in (0, length] at which one piece of the source is written. A straight line over a
    spacing h is within h^2 / 8 max|y''| of the waveform, and |y''| is at most the sum of
    weights e^(-decay t) from t on, so each run of points keeps one spacing until that sum falls
    to a quarter and the spacing can double."""
    live = weights > 0
    decays, weights = decays[live], weights[live]
    runs, start, count = [], 0.0, 0
    while True:
        bound = float(weights @ np.exp(-decays * start))
        spacing = math.sqrt(8 * tolerance_v / bound) if bound > 0 else math.inf
        if start + spacing >= length:
            runs.append(np.array([length]))
            count += 1
            stop = length
        else:
            quarter = np.log(4 * weights.size * weights / bound) / decays
            stop = min(max(float(quarter.max()), start + spacing), length)
            points = math.ceil((stop - start) / spacing)
            count += points
            if count <= budget:
                runs.append(start + (stop - start) * np.arange(1, points + 1) / points)
        if count > budget:
            raise SolverError(f"the far end needs more than {MAX_POINTS} points")
        if stop == length:
            return np.concatenate(runs)
        start = stop


def _plan(found, drive):
    """Each piece's starting values at both ends and its modal terms, from its own particular
    solution."""
    _, lengths, levels, slopes = drive.pieces()
    rates, inputs, rows = found.rates, found.inputs, found.rows
    state = -inputs / rates * levels[0]
    plan = []
    for length, level, slope in zip(lengths, levels, slopes):
        shift = state + inputs * (level / rates + slope / rates ** 2)
        plan.append(((rows @ state).real, rows * shift))
        state = state + shift * np.expm1(rates * length) - inputs * slope * length / rates
    return plan


def _times(found, drive, plan):
    """The written points of each piece, set by the far end's curvature, which each mode enters
    with its share of the far end's waveform."""
    _, lengths, _, _ = drive.pieces()
    decays, curvatures = -found.rates.real, np.abs(found.rates) ** 2
    times, total = [], 1
    for length, (_, coefficients) in zip(lengths, plan):
        local = _piece_times(length, decays, np.abs(coefficients[0]) * curvatures, drive.tolerance_v,
                             MAX_POINTS - total)
        total += local.size
        times.append(local)
    return times


def _values(found, drive, plan, times):
    """Time, far end and near end, exact at t = 0 and at each piece's own times."""
    corners, _, levels, slopes = drive.pieces()
    rates, inputs, rows, direct = found.rates, found.inputs, found.rows, found.direct
    gains = (rows @ (-inputs / rates)).real

    # A conjugate pair of modes gives conjugate terms, so one of each pair is taken twice.
    real = rates.imag == 0
    paired = rates.imag > 0
    time_s, values = [np.zeros(1)], [((gains + direct) * levels[0])[None, :]]
    block = max(1, BLOCK_VALUES // rates.size)
    for (begin, coefficients), local, start, end, level, slope in zip(plan, times, corners, corners[1:], levels, slopes):
        single, double = coefficients[:, real].real, coefficients[:, paired]
        offset = begin - single.sum(axis=1) - 2 * double.real.sum(axis=1)
        for first in range(0, local.size, block):
            at = local[first:first + block, None]
            waves = np.exp(at * rates[real].real) @ single.T + 2 * (np.exp(at * rates[paired]) @ double.T).real
            values.append(waves + offset + at * (gains * slope) + direct * (level + slope * at))
        placed = start + local
        placed[-1] = end
        time_s.append(placed)
    far, near = np.concatenate(values).T
    return np.concatenate(time_s), far, near


def response(found, drive):
    """The far and near ends, exact at each written point."""
    plan = _plan(found, drive)
    time_s, far, near = _values(found, drive, plan, _times(found, drive, plan))
    return Transient(time_s, drive.voltage(time_s), near, far, found.rates.size, found.fastest_s, found.rates.size)


# reduction of a long ladder

def cell_count(netlist):
    """The nodes with capacitance on the shortest path of R and L elements from near to far, near
    left out, which is N for a ladder of N pi cells or of N series-then-shunt cells. A netlist
    with no such path counts no cell."""
    links = {}
    for element in netlist.elements:
        if element.kind != "C" and REF not in element.nodes:
            first, second = element.nodes
            links.setdefault(first, []).append(second)
            links.setdefault(second, []).append(first)
    capacitive = {node for element in netlist.elements if element.kind == "C" for node in element.nodes}

    previous, queue = {NEAR: None}, deque([NEAR])
    while queue and FAR not in previous:
        node = queue.popleft()
        for neighbour in links.get(node, ()):
            if neighbour not in previous:
                previous[neighbour] = node
                queue.append(neighbour)
    if FAR not in previous:
        return 0
    count, node = 0, FAR
    while node != NEAR:
        count += node in capacitive
        node = previous[node]
    return count


def _factor(matrix, label, order="COLAMD"):
    matrix = matrix if matrix.format == "csc" else scipy.sparse.csc_matrix(matrix)
    try:
        return scipy.sparse.linalg.splu(matrix, permc_spec=order)
    except RuntimeError as error:
        raise SolverError(f"the {label} matrix does not factorise ({error})") from None


def _fold(conductance, capacitance, folded):
    """The Schur complement of the nodes without capacitance. x^T S x equals z^T G z for the z that
    the folded rows give, so S keeps G's passivity."""
    kept = np.setdiff1d(np.arange(conductance.shape[0]), folded)
    if not folded.size:
        return conductance, capacitance, kept
    conductance = scipy.sparse.csc_matrix(conductance)
    to_kept, to_folded = conductance[:, kept], conductance[:, folded]
    inner, outer = to_kept[folded], to_folded[kept]
    factors = _factor(to_folded[folded], "resistive")
    touched = np.flatnonzero(np.diff(inner.indptr))
    solved = scipy.sparse.csc_matrix(factors.solve(inner[:, touched].toarray()))
    spread = scipy.sparse.csc_matrix((np.ones(touched.size), (np.arange(touched.size), touched)),
                                     shape=(touched.size, kept.size))
    schur = to_kept[kept] - outer @ solved @ spread
    return scipy.sparse.csc_matrix(schur), scipy.sparse.csc_matrix(capacitance)[kept][:, kept], kept


class Reduction:
    """A passive two-port model of a ladder without its source or load, for sources whose fastest
    segment lasts fastest_s or longer.

    Its basis holds the near and far nodes as their own directions, so that the source's
    conductance and the load capacitor stamp into the reduced matrices exactly, and the DC
    response with the near end held and the far end's first-moment directions, so that the DC
    gains and the far end's first moment are those of the whole ladder. The rest of the basis
    comes from shifted solves with the near end held, at points over the band, and grows as
    the orders of the sources that use it need. Every basis vector is real and orthonormal to
    the others."""

    def __init__(self, netlist, fastest_s):
        if isinstance(fastest_s, bool) or not (isinstance(fastest_s, (int, float)) and math.isfinite(fastest_s)
                                                and fastest_s > 0):
            raise SolverError(f"fastest segment {fastest_s!r} s is not positive and finite")
        self.netlist = netlist
        self.fastest_s = float(fastest_s)
        stamps = _stamps(netlist)
        self._index = stamps.index
        self._whole = stamps.sparse()
        near, far = stamps.index[NEAR], stamps.index[FAR]
        folded = np.array(sorted(stamps.index[node] for node in stamps.bare if node not in (NEAR, FAR)), dtype=int)
        self._conductance, self._capacitance, kept = _fold(*self._whole, folded)
        position = {state: k for k, state in enumerate(kept)}
        self._near, self._far = position[near], position[far]
        size = kept.size
        self._held_near = self._capacitance[:, [self._near]].count_nonzero() == 0
        self.states = size - self._held_near

        # The near end is held at its voltage. The other states are put in reverse Cuthill-McKee
        # order, so that the shifted matrices are banded and factorise in their own order.
        interior = np.setdiff1d(np.arange(size), [self._near])
        pattern = abs(self._conductance[interior][:, interior]) + abs(self._capacitance[interior][:, interior])
        rows = interior[scipy.sparse.csgraph.reverse_cuthill_mckee(scipy.sparse.csr_matrix(pattern + pattern.T),
                                                                    symmetric_mode=True)]
        self._interior = rows
        self._inner_g = scipy.sparse.csc_matrix(self._conductance[rows][:, rows])
        inner_c = scipy.sparse.csc_matrix(self._capacitance[rows][:, rows])
        self._pattern = scipy.sparse.csc_matrix(abs(self._inner_g) + abs(inner_c))
        self._pattern.sort_indices()
        places = self._pattern.tocoo()
        self._g_values = np.asarray(self._inner_g[places.row, places.col]).ravel()
        self._c_values = np.asarray(inner_c[places.row, places.col]).ravel()
        self._edge_g = self._conductance[rows][:, [self._near]].toarray()[:, 0]
        self._edge_c = self._capacitance[rows][:, [self._near]].toarray()[:, 0]
        self._far_inner = (rows == self._far).astype(float)

        capacity = max(2, size // 2 + 1)
        self._basis = np.zeros((size, capacity))
        self._basis[self._near, 0] = self._basis[self._far, 1] = 1
        self._count, self._pending = 2, None
        self._modes = {}

    @property
    def band_hz(self):
        top = BAND_REACH / self.fastest_s
        return top / 10 ** BAND_DECADES, top

    def _lift(self, near, interior):
        vector = np.zeros(self._basis.shape[0], dtype=interior.dtype)
        vector[self._near] = near
        vector[self._interior] = interior
        return vector

    def _add(self, candidates):
        """Adds each candidate that keeps more than DEPENDENT_FRACTION of itself once it is made
        orthogonal to the basis, up to the basis's capacity, and returns how many it added. The
        candidates are made orthogonal to the basis together, twice, then one by one to each
        other, and each one kept once more to the whole basis, because what is left of a
        candidate near the fraction is mostly rounding."""
        block = np.column_stack(candidates)
        lengths = np.linalg.norm(block, axis=0)
        present = self._basis[:, :self._count]
        for _ in range(2):
            block = block - present @ (present.T @ block)
        added = 0
        for candidate, length in zip(block.T, lengths):
            if self._count == self._basis.shape[1]:
                break
            fresh = self._basis[:, self._count - added:self._count]
            for _ in range(2):
                candidate = candidate - fresh @ (fresh.T @ candidate)
            left = np.linalg.norm(candidate)
            if left > DEPENDENT_FRACTION * length:
                whole = self._basis[:, :self._count]
                candidate = candidate / left
                candidate = candidate - whole @ (whole.T @ candidate)
                self._basis[:, self._count] = candidate / np.linalg.norm(candidate)
                self._count += 1
                added += 1
        return added

    def _start(self):
        factors = _factor(self._inner_g, "DC", "NATURAL")
        steady = self._lift(1.0, -factors.solve(self._edge_g))
        self._add([steady, self._lift(0.0, factors.solve(self._far_inner)),
                   self._lift(0.0, factors.solve((self._capacitance @ steady)[self._interior]))])
        low, high = np.log(self.band_hz)
        self._pending = deque([(high, None), (low, None), ((low + high) / 2, (low, high))])
        self.points_hz = []

    def _shifted(self, frequency):
        s = 2j * math.pi * frequency
        shifted = scipy.sparse.csc_matrix((self._g_values + s * self._c_values, self._pattern.indices,
                                           self._pattern.indptr), shape=self._pattern.shape)
        factors = _factor(shifted, "shifted", "NATURAL")
        found = []
        for vector in (self._lift(1.0, -factors.solve(self._edge_g + s * self._edge_c)),
                       self._lift(0.0, factors.solve(self._far_inner.astype(complex)))):
            found += [vector.real, vector.imag]
        return found

    def basis(self, order):
        """The first order directions, or as many as the band gives. Points are taken breadth
        first, the two ends of the band, then midpoints in log frequency, and the two halves
        around a midpoint are split again only where the midpoint added a direction. Where it
        added none, the basis already holds the response there."""
        if self._pending is None:
            self._start()
        while self._count < min(order, self._basis.shape[1]) and self._pending:
            point, interval = self._pending.popleft()
            self.points_hz.append(math.exp(point))
            if self._add(self._shifted(math.exp(point))) and interval is not None:
                low, high = interval
                self._pending.append(((low + point) / 2, (low, point)))
                self._pending.append(((point + high) / 2, (point, high)))
        return self._basis[:, :min(order, self._count)]

    def system(self, order, resistance_ohm, load_f):
        """The reduced matrices with the source and load, of the given order or as many
        directions as the band gives."""
        vectors = self.basis(order)
        size = vectors.shape[1]
        conductance = vectors.T @ (self._conductance @ vectors)
        capacitance = vectors.T @ (self._capacitance @ vectors)
        conductance[0, 0] += 1 / resistance_ohm
        capacitance[1, 1] += load_f
        drive = np.zeros(size)
        drive[0] = 1 / resistance_ohm
        return _System(conductance, capacitance, drive, 0, 1, np.arange(int(self._held_near)))

    def whole_figures(self, resistance_ohm, load_f):
        """DC gains of the far and near ends and the far end's first moment, from the whole
        ladder's own matrices."""
        return _whole_figures(self._whole, self._index, resistance_ohm, load_f)

    def check(self, found, resistance_ohm, load_f):
        """The worst difference of the reduced modes from the whole ladder, which must lie within
        REDUCED_TOLERANCE."""
        far_gain, near_gain, moment = self.whole_figures(resistance_ohm, load_f)
        rates, inputs, rows = found.rates, found.inputs, found.rows
        gains = (rows @ (-inputs / rates)).real + found.direct
        errors = {"DC gain of the far end": abs(gains[0] - far_gain),
                  "DC gain of the near end": abs(gains[1] - near_gain),
                  "first moment of the far end": abs((rows[0] @ (inputs / rates ** 2)).real / moment - 1)}
        for label, error in errors.items():
            if not error <= REDUCED_TOLERANCE:
                raise SolverError(f"the reduced model of order {rates.size} gives the {label} {error:.3g} off "
                                  f"the whole ladder, more than {REDUCED_TOLERANCE:g}")
        return max(errors.values())

    def _modes_of(self, system, size, drive):
        # the reduced modes depend on the order, the source resistance and the load alone, so the
        # ramps of a sweep share them
        key = (size, drive.resistance_ohm, drive.load_f)
        if key not in self._modes:
            self._modes[key] = modes(system)
        return self._modes[key]

    def solve(self, drive):
        """The order is doubled, or raised as far as the band gives directions, until neither end
        moves by ORDER_TOLERANCE of the swing at the written points. An order past half the states,
        or a band with no more directions, leaves the whole ladder to be solved instead."""
        fastest = drive.fastest_segment_s
        if fastest < self.fastest_s:
            raise SolverError(f"the source's fastest segment ({fastest * 1e12:.6g} ps) lies past the band of this "
                              f"reduction, built for {self.fastest_s * 1e12:.6g} ps and slower")
        steps, previous, order = [], None, FIRST_ORDER
        while order <= self.states / 2:
            system = self.system(order, drive.resistance_ohm, drive.load_f)
            size = system.conductance.shape[0]
            if steps and size <= steps[-1][0]:
                break
            found = self._modes_of(system, size, drive)
            plan = _plan(found, drive)
            times = _times(found, drive, plan)
            time_s, far, near = _values(found, drive, plan, times)
            movement = math.nan
            if previous is not None:
                _, earlier_far, earlier_near = _values(*previous, times)
                movement = _movement(far, near, earlier_far, earlier_near, drive.swing_v)
            steps.append((size, movement))
            if movement < ORDER_TOLERANCE:
                self.check(found, drive.resistance_ohm, drive.load_f)
                return Transient(time_s, drive.voltage(time_s), near, far, found.rates.size, found.fastest_s,
                                 self.states, True, tuple(steps))
            # Orders that cannot settle within half the states are not tried: met5 at 4 um and
            # 8000 um moves about a quarter as much at each doubling and would need an order of 512.
            if len(steps) > 2 and settling_order(size, steps[-2][1], movement) > self.states / 2:
                break
            previous = (found, drive, plan)
            order = 2 * size
        whole = response(modes(build(self.netlist, drive.resistance_ohm, drive.load_f)), drive)
        return replace(whole, orders=tuple(steps))


def _whole_figures(whole, index, resistance_ohm, load_f):
    whole_g, whole_c = whole
    near, far = index[NEAR], index[FAR]
    shape = whole_g.shape
    conductance = whole_g + scipy.sparse.csc_matrix(([1 / resistance_ohm], ([near], [near])), shape)
    capacitance = whole_c + scipy.sparse.csc_matrix(([load_f], ([far], [far])), shape)
    factors = _factor(conductance, "DC")
    drive = np.zeros(shape[0])
    drive[near] = 1 / resistance_ohm
    steady = factors.solve(drive)
    moment = factors.solve(capacitance @ steady)
    return float(steady[far]), float(steady[near]), float(moment[far])


def far_elmore_delay(netlist, resistance_ohm, load_f):
    """The far end's first moment over its DC gain, source resistance and load included, from the
    sparse matrices, so that a ladder of thousands of states costs a sparse factorisation."""
    stamps = _stamps(netlist)
    far_gain, _, moment = _whole_figures(stamps.sparse(), stamps.index, resistance_ohm, load_f)
    return moment / far_gain


def settling_order(order, earlier, latest, tolerance=ORDER_TOLERANCE):
    """The order at which a move that fell from earlier to latest at the last doubling falls below
    the tolerance, if it goes on falling at that rate; infinite where it does not fall."""
    if not (math.isfinite(earlier) and math.isfinite(latest) and earlier > 0 and latest >= 0):
        raise SolverError(f"orders moved by {earlier!r} and then {latest!r} of the swing")
    if latest < tolerance:
        return order
    if latest >= earlier or tolerance <= 0:
        return math.inf
    doublings = math.ceil(math.log(tolerance / latest) / math.log(latest / earlier) - 1e-12)
    return order * 2 ** doublings


def _movement(far, near, earlier_far, earlier_near, swing_v):
    """The larger move of the two ends between two orders, in parts of the swing."""
    return float(max(np.max(np.abs(far - earlier_far)), np.max(np.abs(near - earlier_near))) / swing_v)


@dataclass(frozen=True)
class Ladder:
    """A netlist ready for any number of sources, with its reduction where it has more than
    DENSE_CELLS cells."""

    netlist: Netlist
    cells: int
    reduction: Reduction = None

    def simulate(self, drive):
        if self.reduction is None:
            return response(modes(build(self.netlist, drive.resistance_ohm, drive.load_f)), drive)
        return self.reduction.solve(drive)


def prepare(subcircuit, fastest_s):
    """One ladder for a sweep whose fastest source segment lasts fastest_s."""
    netlist = parse_subcircuit(subcircuit)
    cells = cell_count(netlist)
    return Ladder(netlist, cells, Reduction(netlist, fastest_s) if cells > DENSE_CELLS else None)


def simulate(subcircuit, drive):
    """Near and far waveforms from the DC point at the source's first value."""
    return prepare(subcircuit, drive.fastest_segment_s).simulate(drive)


# ngspice check

def elmore_delay(system):
    """First moment of the far end's impulse response, source resistance and load included."""
    start = _solve(system.conductance, system.drive, "DC")
    return float(_solve(system.conductance, system.capacitance @ start, "DC")[system.far] / start[system.far])


def check_drive(subcircuit, resistance_ohm=SOURCE_OHM, load_f=LOAD_F, swing_v=SWING_V, ramp_s=RAMP_S):
    """A rising and then a falling ramp, each followed by TIME_CONSTANTS Elmore delays of the
    driven line, so that the far end settles before the next edge."""
    system = build(parse_subcircuit(subcircuit), resistance_ohm, load_f)
    half = ramp_s + TIME_CONSTANTS * elmore_delay(system)
    rise, fall = FIRST_EDGE_S, FIRST_EDGE_S + half
    times = (0.0, rise, rise + ramp_s, fall, fall + ramp_s)
    return Drive(times, (0.0, 0.0, swing_v, swing_v, 0.0), resistance_ohm, load_f, fall + half)


def edge_windows(drive):
    """(start, stop, sense, final level) of each edge: a run of source segments that move the
    same way, up to the start of the next edge or the end of the run."""
    times, volts = drive.times_s, drive.volts
    edges = []      # start, sense, final level, index of the last point
    for k in range(len(times) - 1):
        if volts[k + 1] == volts[k]:
            continue
        sense = "rise" if volts[k + 1] > volts[k] else "fall"
        if edges and edges[-1][1] == sense and edges[-1][3] == k:
            edges[-1][2:] = [volts[k + 1], k + 1]
        else:
            edges.append([times[k], sense, volts[k + 1], k + 1])
    if not edges:
        raise SolverError("the source holds no edge")
    stops = [edge[0] for edge in edges[1:]] + [drive.stop_s]
    return [(start, stop, sense, level) for (start, sense, level, _), stop in zip(edges, stops)]


@dataclass(frozen=True)
class EdgeCheck:
    sense: str
    delay_s: float              # ngspice
    slew_s: float
    delay_error_s: float        # solver - ngspice
    slew_error_s: float

    @staticmethod
    def bound(reference_s):
        return max(EDGE_BOUND_FRACTION * abs(reference_s), EDGE_BOUND_FLOOR_S)

    @property
    def delay_bound_s(self):
        return self.bound(self.delay_s)

    @property
    def slew_bound_s(self):
        return self.bound(self.slew_s)

    @property
    def worst_pct_of_bound(self):
        return 100 * max(abs(self.delay_error_s) / self.delay_bound_s, abs(self.slew_error_s) / self.slew_bound_s)


@dataclass(frozen=True)
class Comparison:
    name: str
    points: int
    modes: int
    fastest_s: float
    reference_points: int
    waveform_error_pct: float   # of the swing, worst over the run
    edges: tuple
    solver_s: float
    ngspice_s: float
    states: int = 0
    reduced: bool = False
    orders: tuple = ()

    @property
    def within_bounds(self):
        return self.waveform_error_pct <= WAVEFORM_BOUND_PCT and all(edge.worst_pct_of_bound <= 100 for edge in self.edges)

    @property
    def speedup(self):
        """How many times faster the solver ran than ngspice."""
        return self.ngspice_s / self.solver_s


def reference_deck(subcircuit, name, drive):
    number = spice.number
    source = " ".join(f"{number(at)} {number(value)}" for at, value in zip(drive.times_s, drive.volts))
    maxstep = drive.stop_s / REFERENCE_POINTS
    return spice.render("solver_check.sp", name=name, subcircuit=subcircuit.strip(), source=source,
                        resistance=number(drive.resistance_ohm), load=number(drive.load_f), reltol=f"{RELTOL:g}",
                        step=number(maxstep), stop=number(drive.stop_s), maxstep=number(maxstep))


def _timed(run, runs):
    if isinstance(runs, bool) or not (isinstance(runs, int) and runs >= 1):
        raise SolverError(f"{runs!r} timing runs, not a whole number of one or more")
    least = math.inf
    for _ in range(runs):
        start = time.perf_counter()
        found = run()
        least = min(least, time.perf_counter() - start)
    return found, least


def run_solver(subcircuit, drive, runs=TIMING_RUNS):
    """The solver's waveforms, from text to the written far end, and its least wall time."""
    return _timed(lambda: simulate(subcircuit, drive), runs)


def run_sweep(subcircuit, drives, runs=TIMING_RUNS):
    """The waveforms of a sweep of sources on one ladder, whose reduction the sweep shares, and the
    least wall time of the whole sweep from text to the last far end."""
    if not drives:
        raise SolverError("the sweep holds no source")
    fastest = min(drive.fastest_segment_s for drive in drives)

    def sweep():
        ladder = prepare(subcircuit, fastest)
        return [ladder.simulate(drive) for drive in drives]

    return _timed(sweep, runs)


def run_ngspice(subcircuit, drive, folder, runs=TIMING_RUNS):
    """ngspice's vectors on the same netlist, source and load, and the least wall time of its
    whole process. spice.run also writes the deck and reads the raw file, in milliseconds."""
    deck = reference_deck(subcircuit, parse_subcircuit(subcircuit).name, drive)
    return _timed(lambda: spice.run(deck, folder, "solver_check"), runs)


def _edges(time_s, source, target, drive, label, check_settled):
    low = min(drive.volts)
    swing = max(drive.volts) - low
    found = []
    for start, stop, sense, level in edge_windows(drive):
        if check_settled:
            settled(time_s, target - low, swing, min(stop, time_s[-1]), level - low, f"{label} after the {sense} edge")
        found.append(measure_edge(time_s, source - low, target - low, swing, start, stop, sense, f"{label} {sense} edge"))
    return found


def waveform_error_pct(label, drive, solved, vectors):
    """The worst difference of the solver's far end from ngspice's at ngspice's own points, in
    percent of the swing."""
    reference_time = vectors["time"].real
    if not abs(reference_time[-1] - drive.stop_s) <= 1e-9 * drive.stop_s:
        raise SolverError(f"{label}: ngspice stops at {reference_time[-1]:.6g} s, not {drive.stop_s:.6g} s")
    difference = np.interp(reference_time, solved.time_s, solved.far_v) - vectors["v(far)"].real
    return 100 * float(np.max(np.abs(difference))) / (max(drive.volts) - min(drive.volts))


def compare(label, drive, solved, solver_s, vectors, ngspice_s):
    """The solver's far end against ngspice's at ngspice's own points, and the edges of both."""
    waveform_pct = waveform_error_pct(label, drive, solved, vectors)
    reference_time = vectors["time"].real
    reference_far = vectors["v(far)"].real

    reference_edges = _edges(reference_time, vectors["v(in)"].real, reference_far, drive, f"{label} ngspice", True)
    solver_edges = _edges(solved.time_s, solved.source_v, solved.far_v, drive, f"{label} solver", False)
    edges = tuple(EdgeCheck(reference.sense, reference.delay_s, reference.slew_s,
                            own.delay_s - reference.delay_s, own.slew_s - reference.slew_s)
                  for own, reference in zip(solver_edges, reference_edges))
    return Comparison(label, solved.time_s.size, solved.modes, solved.fastest_s, reference_time.size,
                      waveform_pct, edges, solver_s, ngspice_s, solved.states, solved.reduced, solved.orders)


def compare_with_ngspice(subcircuit, drive, folder, label=None, runs=TIMING_RUNS):
    """The solver against ngspice on the same netlist, source and load, each timed alone."""
    label = label or parse_subcircuit(subcircuit).name
    solved, solver_s = run_solver(subcircuit, drive, runs)
    vectors, ngspice_s = run_ngspice(subcircuit, drive, folder, runs)
    return compare(label, drive, solved, solver_s, vectors, ngspice_s)
