"""Our own transient solver for the written ladders: modified nodal analysis and the trapezoidal rule at a fixed step."""

import math
import re
import time
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.sparse
import scipy.sparse.linalg

from .. import spice
from ..views.ladder import PINS
from .waveform import measure_edge, settled

# Steps that the fastest time constant must hold, from the eight check ladders against ngspice
# (met1 at minimum width and met5 at 4 um, Type-I and Type-II, 500 and 8000 um). All eight meet
# the bounds from 0.1 step on, where met5 at 500 um already uses half of its delay bound and 0.39 %
# of the swing, and met5 misses them at 0.05. At 1 step the worst is 3.4 % of an edge bound and
# 0.03 % of the swing, which leaves room for lines whose edges come nearer their fastest time constant.
STEPS_PER_TIME_CONSTANT = 1

# Steps that the source's fastest segment must hold, from ramps of 1 to 200 ps into 10 fF behind
# 100 ohm and 1 kohm against ngspice, on the check ladders of met5 and of met1 at 500 um (met1 at
# 8000 um at 10 ps only). met5 at 500 um behind 100 ohm needs the most. Ramps of 12 to 28 ps
# give it far-end slews of 13 to 19 ps, whose bound is the 0.1 ps floor, and at one step a time
# constant the slew is up to 0.44 ps off. On ramps 0.5 ps apart the worst edge there is 109 % of
# its bound at 32 steps a segment, 70 % at 40 and 48 % at 48, with 0.12 % of the swing. met5 at
# 8000 um alone would need 10 (0.37 % of the swing).
STEPS_PER_SEGMENT = 48

MAX_STEPS = 5_000_000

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

WAVEFORM_BOUND_PCT = 0.5
EDGE_BOUND_FRACTION = 0.005
EDGE_BOUND_FLOOR_S = 0.1e-12

NEAR, FAR, REF = PINS
KINDS = {"r": "R", "l": "L", "c": "C"}
# ngspice joins nodes named 0 or gnd to its ground, inside a subcircuit too
GROUND_NAMES = ("0", "gnd")
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class SolverError(Exception):
    """A netlist, source or step that the solver cannot run as given."""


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

    @property
    def fastest_segment_s(self):
        """The shortest segment in which the source moves and that starts before the stop, or
        infinity for a source that never moves there. A hold sets no step."""
        times = np.asarray(self.times_s, dtype=float)
        moving = (np.diff(self.volts) != 0) & (times[:-1] < self.stop_s)
        return float(np.min(np.diff(times)[moving])) if moving.any() else math.inf


@dataclass(frozen=True)
class Transient:
    """Waveforms on the fixed grid; source is the ideal source ahead of its resistance."""

    time_s: np.ndarray
    source_v: np.ndarray
    near_v: np.ndarray
    far_v: np.ndarray
    step_s: float
    fastest_s: float
    segment_s: float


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

    conductance: scipy.sparse.csc_matrix
    capacitance: scipy.sparse.csc_matrix
    drive: np.ndarray
    near: int
    far: int
    algebraic: np.ndarray


def build(netlist, resistance_ohm, load_f):
    nodes = sorted({node for element in netlist.elements for node in element.nodes} - {REF})
    bare = _check_paths(netlist, nodes)
    index = {node: k for k, node in enumerate(nodes)}
    inductors = [element for element in netlist.elements if element.kind == "L"]
    size = len(nodes) + len(inductors)
    g_entries, c_entries = [], []

    def stamp(entries, first, second, value):
        a, b = index.get(first), index.get(second)
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row is not None and column is not None:
                entries.append((row, column, sign * value))

    for element in netlist.elements:
        if element.kind == "R":
            stamp(g_entries, *element.nodes, 1 / element.value)
        elif element.kind == "C":
            stamp(c_entries, *element.nodes, element.value)
    for k, element in enumerate(inductors):
        branch = len(nodes) + k
        for node, sign in zip(element.nodes, (1, -1)):
            if node in index:
                g_entries += [(index[node], branch, sign), (branch, index[node], -sign)]
        c_entries.append((branch, branch, element.value))

    # source as a Norton pair, load as a grounded capacitor
    g_entries.append((index[NEAR], index[NEAR], 1 / resistance_ohm))
    c_entries.append((index[FAR], index[FAR], load_f))
    vector = np.zeros(size)
    vector[index[NEAR]] = 1 / resistance_ohm

    def matrix(entries):
        rows, columns, values = zip(*entries)
        return scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size))

    return _System(matrix(g_entries), matrix(c_entries), vector, index[NEAR], index[FAR],
                   np.array(sorted(index[node] for node in bare), dtype=int))


def fastest_time_constant(system):
    """1 / the largest |lambda| of det(G + lambda C) = 0, after the nodes without capacitance are
    folded into the rest, so that the pencil keeps no infinite eigenvalue."""
    conductance = system.conductance.toarray()
    capacitance = system.capacitance.toarray()
    dynamic = np.setdiff1d(np.arange(conductance.shape[0]), system.algebraic)
    algebraic = system.algebraic
    reduced = conductance[np.ix_(dynamic, dynamic)]
    if algebraic.size:
        inner = conductance[np.ix_(algebraic, algebraic)]
        reduced = reduced - conductance[np.ix_(dynamic, algebraic)] @ np.linalg.solve(inner, conductance[np.ix_(algebraic, dynamic)])
    values = scipy.linalg.eigvals(reduced, capacitance[np.ix_(dynamic, dynamic)])
    largest = np.max(np.abs(values))
    if not (math.isfinite(largest) and largest > 0):
        raise SolverError(f"the circuit has no finite time constant (largest |lambda| {largest!r})")
    return 1 / largest


def coarsest_step(fastest_s, segment_s):
    return min(fastest_s / STEPS_PER_TIME_CONSTANT, segment_s / STEPS_PER_SEGMENT)


def check_step(step_s, fastest_s, segment_s=math.inf):
    if isinstance(step_s, bool) or not (isinstance(step_s, (int, float)) and math.isfinite(step_s) and step_s > 0):
        raise SolverError(f"step {step_s!r} is not positive and finite")
    for label, span, count in (("the fastest time constant", fastest_s, STEPS_PER_TIME_CONSTANT),
                               ("the source's fastest segment", segment_s, STEPS_PER_SEGMENT)):
        held = span / step_s
        if held < count:
            raise SolverError(f"{label} {span:.4g} s holds {held:.4g} steps of {step_s:.4g} s, fewer than {count:g}")


def _factor(matrix, label):
    try:
        return scipy.sparse.linalg.splu(matrix.tocsc())
    except RuntimeError as error:
        raise SolverError(f"the {label} matrix does not factorise ({error})") from None


# integration

def simulate(subcircuit, drive, step_s=None):
    """Near and far waveforms from the DC point at the source's first value. Without a step, the
    coarsest one that the fastest time constant and the source's fastest segment allow."""
    netlist = parse_subcircuit(subcircuit)
    system = build(netlist, drive.resistance_ohm, drive.load_f)
    fastest = fastest_time_constant(system)
    segment = drive.fastest_segment_s
    if step_s is None:
        step_s = coarsest_step(fastest, segment)
    else:
        check_step(step_s, fastest, segment)
    steps = math.ceil(drive.stop_s / step_s - 1e-9)
    if steps > MAX_STEPS:
        raise SolverError(f"{steps} steps of {step_s:.4g} s to {drive.stop_s:.4g} s, more than {MAX_STEPS}")
    steps = max(steps, 2)

    grid = np.arange(steps + 1) * step_s
    source = drive.voltage(grid)
    near_v, far_v = np.empty(steps + 1), np.empty(steps + 1)
    conductance, capacitance = system.conductance, system.capacitance
    near, far, weight = system.near, system.far, system.drive[system.near]

    state = _factor(conductance, "DC").solve(system.drive * source[0])
    near_v[0], far_v[0] = state[near], state[far]

    # one backward-Euler step, then trapezoidal steps
    first = capacitance / step_s
    right = first @ state
    right[near] += weight * source[1]
    state = _factor(first + conductance, "backward-Euler").solve(right)
    near_v[1], far_v[1] = state[near], state[far]

    trapezoidal = _factor(2 * first + conductance, "trapezoidal")
    history = (2 * first - conductance).tocsr()
    forcing = weight * (source[1:-1] + source[2:])
    for n in range(1, steps):
        right = history @ state
        right[near] += forcing[n - 1]
        state = trapezoidal.solve(right)
        near_v[n + 1], far_v[n + 1] = state[near], state[far]
    return Transient(grid, source, near_v, far_v, step_s, fastest, segment)


# ngspice check

def elmore_delay(system):
    """First moment of the far end's impulse response, source resistance and load included."""
    dc = _factor(system.conductance, "DC")
    start = dc.solve(system.drive)
    return float(dc.solve(system.capacitance @ start)[system.far] / start[system.far])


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
    step_s: float
    steps: int
    fastest_s: float
    segment_s: float
    reference_points: int
    waveform_error_pct: float   # of the swing, worst over the run
    edges: tuple
    solver_s: float
    ngspice_s: float

    @property
    def within_bounds(self):
        return self.waveform_error_pct <= WAVEFORM_BOUND_PCT and all(edge.worst_pct_of_bound <= 100 for edge in self.edges)


def reference_deck(subcircuit, name, drive):
    number = spice.number
    source = " ".join(f"{number(at)} {number(value)}" for at, value in zip(drive.times_s, drive.volts))
    maxstep = drive.stop_s / REFERENCE_POINTS
    return spice.render("solver_check.sp", name=name, subcircuit=subcircuit.strip(), source=source,
                        resistance=number(drive.resistance_ohm), load=number(drive.load_f), reltol=f"{RELTOL:g}",
                        step=number(maxstep), stop=number(drive.stop_s), maxstep=number(maxstep))


def _edges(time_s, source, target, drive, label, check_settled):
    low = min(drive.volts)
    swing = max(drive.volts) - low
    found = []
    for start, stop, sense, level in edge_windows(drive):
        if check_settled:
            settled(time_s, target - low, swing, min(stop, time_s[-1]), level - low, f"{label} after the {sense} edge")
        found.append(measure_edge(time_s, source - low, target - low, swing, start, stop, sense, f"{label} {sense} edge"))
    return found


def compare_with_ngspice(subcircuit, drive, folder, step_s=None, label=None):
    """The solver against ngspice on the same netlist, source and load, each timed alone."""
    name = parse_subcircuit(subcircuit).name
    label = label or name

    start = time.perf_counter()
    found = simulate(subcircuit, drive, step_s)
    solver_s = time.perf_counter() - start

    deck = reference_deck(subcircuit, name, drive)
    # spice.run writes the deck and reads the raw file around the process; both take milliseconds
    start = time.perf_counter()
    vectors = spice.run(deck, folder, "solver_check")
    ngspice_s = time.perf_counter() - start

    reference_time = vectors["time"].real
    reference_far = vectors["v(far)"].real
    if not abs(reference_time[-1] - drive.stop_s) <= 1e-9 * drive.stop_s:
        raise SolverError(f"{label}: ngspice stops at {reference_time[-1]:.6g} s, not {drive.stop_s:.6g} s")

    # Compared at ngspice's own points, with the solver interpolated linearly. On the eight check
    # ladders at the accepted step, the other way round (ngspice interpolated onto the solver's
    # grid) moves the worst error by less than 0.002 % of the swing.
    swing = max(drive.volts) - min(drive.volts)
    difference = np.interp(reference_time, found.time_s, found.far_v) - reference_far
    waveform_pct = 100 * float(np.max(np.abs(difference))) / swing

    reference_edges = _edges(reference_time, vectors["v(in)"].real, reference_far, drive, f"{label} ngspice", True)
    solver_edges = _edges(found.time_s, found.source_v, found.far_v, drive, f"{label} solver", False)
    edges = tuple(EdgeCheck(reference.sense, reference.delay_s, reference.slew_s,
                            own.delay_s - reference.delay_s, own.slew_s - reference.slew_s)
                  for own, reference in zip(solver_edges, reference_edges))
    return Comparison(label, found.step_s, len(found.time_s) - 1, found.fastest_s, found.segment_s, len(reference_time),
                      waveform_pct, edges, solver_s, ngspice_s)
