"""Exact Foster forms of one segment's series filament network and shunt silicon mesh, and their truncation."""

import re
from dataclasses import dataclass
from typing import ClassVar

import numpy as np
import scipy.linalg as linalg
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from .. import spice
from .decks import SEGMENT_UM

BAND_HZ = np.geomspace(50e6, 40e9, 59)
POLE_LIMIT_RAD_S = 2 * np.pi * 100 * BAND_HZ[-1]
REDUCTION_BUDGET = 1e-5
TRUNCATION_LIMIT = 1e-4

# the two routes to L_inf and C_inf must meet this closely
ROUTE_AGREEMENT = 1e-9

_NAME = re.compile(r"[A-Za-z0-9_]+")
_NODE = re.compile(r"\S+")


class FosterError(Exception):
    """A network that gives no Foster form, a form with an unusable element, or a truncation past its limit."""


def _require_positive(line, kind, elements):
    for name, values in elements.items():
        values = np.atleast_1d(np.asarray(values, dtype=float))
        bad = np.flatnonzero(~(np.isfinite(values) & (values > 0)))
        if bad.size:
            raise FosterError(f"{line}: {kind} Foster element {name}[{bad[0]}] is {values[bad[0]]!r}, "
                              f"not positive and finite")


def _angular(frequencies):
    return 2j * np.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))


@dataclass(frozen=True)
class SeriesFoster:
    """Z(s) = R0 + s L_inf + sum of R_j parallel s L_j, per metre."""

    kind: ClassVar[str] = "series"

    line: str
    resistance: float                 # R0, ohm/m
    inductance: float                 # L_inf, H/m
    section_resistance: np.ndarray    # R_j, ohm/m
    section_inductance: np.ndarray    # L_j, H/m

    def __post_init__(self):
        resistance = np.atleast_1d(np.asarray(self.section_resistance, dtype=float))
        inductance = np.atleast_1d(np.asarray(self.section_inductance, dtype=float))
        if resistance.shape != inductance.shape or resistance.ndim != 1:
            raise FosterError(f"{self.line}: {len(resistance)} section resistances for {len(inductance)} inductances")
        object.__setattr__(self, "section_resistance", resistance)
        object.__setattr__(self, "section_inductance", inductance)
        _require_positive(self.line, self.kind, {"R0": self.resistance, "L_inf": self.inductance,
                                                 "R": resistance, "L": inductance})

    @property
    def branch_count(self):
        return len(self.section_resistance)

    @property
    def poles(self):
        """Each section's pole R_j / L_j in rad/s."""
        return self.section_resistance / self.section_inductance

    @staticmethod
    def responses(resistance, inductance, s):
        inductive = s[:, None] * inductance
        return resistance * inductive / (resistance + inductive)

    def branch_responses(self, s):
        return self.responses(self.section_resistance, self.section_inductance, s)

    def response(self, frequencies):
        s = _angular(frequencies)
        return self.resistance + s * self.inductance + self.branch_responses(s).sum(axis=1)

    impedance = response

    @property
    def slopes(self):
        """Each section's s-slope well below its pole."""
        return self.section_inductance

    def removals(self):
        """Each way to take a section out, as the constant and s-slope left in its place."""
        zero = np.zeros(self.branch_count)
        return [(zero, zero), (zero, self.slopes), (self.section_resistance, zero)]

    def merged(self, first, second):
        """One section with the two sections' summed R (high frequency) and summed L (low frequency)."""
        return (self.section_resistance[first] + self.section_resistance[second],
                self.section_inductance[first] + self.section_inductance[second])

    def reduced(self, kept, constant=0.0, slope=0.0, added=((), ())):
        return SeriesFoster(self.line, self.resistance + constant, self.inductance + slope,
                            np.concatenate([self.section_resistance[kept], added[0]]),
                            np.concatenate([self.section_inductance[kept], added[1]]))


@dataclass(frozen=True)
class ShuntFoster:
    """Y(s) = s C_inf + sum of s C_k / (1 + s R_k C_k), per metre."""

    kind: ClassVar[str] = "shunt"

    line: str
    capacitance: float                # C_inf with the sidewall, F/m
    branch_resistance: np.ndarray     # R_k, ohm m
    branch_capacitance: np.ndarray    # C_k, F/m

    def __post_init__(self):
        resistance = np.atleast_1d(np.asarray(self.branch_resistance, dtype=float))
        capacitance = np.atleast_1d(np.asarray(self.branch_capacitance, dtype=float))
        if resistance.shape != capacitance.shape or resistance.ndim != 1:
            raise FosterError(f"{self.line}: {len(resistance)} branch resistances for {len(capacitance)} capacitances")
        object.__setattr__(self, "branch_resistance", resistance)
        object.__setattr__(self, "branch_capacitance", capacitance)
        _require_positive(self.line, self.kind, {"C_inf": self.capacitance, "R": resistance, "C": capacitance})

    @property
    def branch_count(self):
        return len(self.branch_resistance)

    @property
    def poles(self):
        """Each branch's pole 1 / (R_k C_k) in rad/s."""
        return 1 / (self.branch_resistance * self.branch_capacitance)

    @staticmethod
    def responses(resistance, capacitance, s):
        capacitive = s[:, None] * capacitance
        return capacitive / (1 + resistance * capacitive)

    def branch_responses(self, s):
        return self.responses(self.branch_resistance, self.branch_capacitance, s)

    def response(self, frequencies):
        s = _angular(frequencies)
        return s * self.capacitance + self.branch_responses(s).sum(axis=1)

    admittance = response

    @property
    def slopes(self):
        """Each branch's s-slope well below its pole."""
        return self.branch_capacitance

    def removals(self):
        zero = np.zeros(self.branch_count)
        return [(zero, zero), (zero, self.slopes)]

    def merged(self, first, second):
        """One branch with the two branches' summed C (low frequency) and summed 1/R (high frequency)."""
        resistance = self.branch_resistance[[first, second]]
        return (resistance.prod() / resistance.sum(),
                self.branch_capacitance[first] + self.branch_capacitance[second])

    def reduced(self, kept, constant=0.0, slope=0.0, added=((), ())):
        if constant != 0:
            raise FosterError(f"{self.line}: a shunt Foster form has no constant term to take {constant!r}")
        return ShuntFoster(self.line, self.capacitance + slope,
                           np.concatenate([self.branch_resistance[kept], added[0]]),
                           np.concatenate([self.branch_capacitance[kept], added[1]]))


# series form
def series_foster(section):
    filaments, inductance = section.series_network()
    return series_from_network(section.name, filaments, inductance)


def series_from_network(line, filaments, inductance):
    """The Foster form of the loop signal against all returns, from the filament matrices."""
    count = len(filaments)
    groups = [filament.group for filament in filaments]
    if set(groups) - {"signal", "return"}:
        raise FosterError(f"{line}: filament groups {sorted(set(groups) - {'signal', 'return'})} "
                          f"are neither signal nor return")
    signal = np.array([group == "signal" for group in groups])
    if signal.all() or not signal.any():
        raise FosterError(f"{line}: the loop needs signal and return filaments, got {signal.sum()} of {count} signal")
    resistance = np.array([filament.resistance_per_m for filament in filaments], dtype=float)
    if not np.all(np.isfinite(resistance) & (resistance > 0)):
        raise FosterError(f"{line}: a filament resistance is not positive and finite")
    inductance = np.asarray(inductance, dtype=float)
    if inductance.shape != (count, count):
        raise FosterError(f"{line}: inductance matrix of shape {inductance.shape} for {count} filaments")
    if not np.all(np.isfinite(inductance)):
        raise FosterError(f"{line}: the inductance matrix holds a value that is not finite")
    if not np.allclose(inductance, inductance.T, rtol=0, atol=1e-12 * np.abs(inductance).max()):
        raise FosterError(f"{line}: the inductance matrix is not symmetric")
    try:
        linalg.cholesky(inductance)
    except linalg.LinAlgError:
        raise FosterError(f"{line}: the inductance matrix is not positive definite") from None

    # DC current split as the driven part
    conductance = 1 / resistance
    driven = np.where(signal, conductance / conductance[signal].sum(), -conductance / conductance[~signal].sum())
    dc_resistance = 1 / conductance[signal].sum() + 1 / conductance[~signal].sum()
    dc_inductance = driven @ inductance @ driven

    # The driven part drops the same voltage on every filament of a group and the circulating
    # currents sum to zero in each group, so the resistive coupling between them vanishes.
    circulating = linalg.null_space(np.vstack([signal, ~signal]).astype(float))
    if circulating.shape[1] == 0:
        return SeriesFoster(line, dc_resistance, dc_inductance, [], [])
    resistive = circulating.T @ (resistance[:, None] * circulating)
    inductive = circulating.T @ inductance @ circulating
    coupling = circulating.T @ inductance @ driven

    # pure-L loop
    high_inductance = dc_inductance - coupling @ linalg.cho_solve(linalg.cho_factor(inductive), coupling)

    # modes with y^T (N^T R N) y = 1
    tau, modes = linalg.eigh(inductive, resistive)
    weight = modes.T @ coupling
    section_inductance = weight ** 2 / tau
    section_resistance = weight ** 2 / tau ** 2

    summed = dc_inductance - section_inductance.sum()
    if not abs(summed - high_inductance) <= ROUTE_AGREEMENT * abs(high_inductance):
        raise FosterError(f"{line}: L_inf is {high_inductance!r} from the pure-L loop and {summed!r} "
                          f"from the sections")

    # Modes that the loop current does not reach (odd ones by symmetry) carry only round-off.
    live = np.abs(section_inductance) > count * np.finfo(float).eps * dc_inductance
    return SeriesFoster(line, dc_resistance, high_inductance, section_resistance[live], section_inductance[live])


# shunt form
def shunt_foster(section):
    return shunt_from_mesh(section.name, section.shunt_mesh())


def _silicon_time_constant(line, branches):
    if not branches:
        raise FosterError(f"{line}: the shunt mesh has no silicon branches")
    values = np.array([(conductance, capacitance) for _, _, conductance, capacitance in branches], dtype=float)
    if not np.all(np.isfinite(values) & (values > 0)):
        raise FosterError(f"{line}: a silicon branch conductance or capacitance is not positive and finite")
    ratios = values[:, 1] / values[:, 0]
    if np.ptp(ratios) > 1e-12 * ratios.max():
        raise FosterError(f"{line}: silicon branches have time constants from {ratios.min()!r} to "
                          f"{ratios.max()!r} s, not one ratio of epsilon to sigma")
    return float(np.median(ratios))


def shunt_from_mesh(line, mesh):
    """The Foster form of the oxide, sidewall and silicon mesh seen from the signal."""
    count = mesh.node_count
    if not mesh.oxide:
        raise FosterError(f"{line}: the shunt mesh has no oxide nodes")
    nodes = np.array(sorted(mesh.oxide))
    oxide = np.array([mesh.oxide[node] for node in nodes], dtype=float)
    if nodes.min() < 0 or nodes.max() >= count:
        raise FosterError(f"{line}: an oxide node lies outside the {count} mesh nodes")
    if not np.all(np.isfinite(oxide) & (oxide > 0)):
        raise FosterError(f"{line}: an oxide capacitance is not positive and finite")
    tau = _silicon_time_constant(line, mesh.branches)

    # mesh conductance matrix
    rows, columns, values = [], [], []
    for node_a, node_b, conductance, _ in mesh.branches:
        for node in (node_a, node_b):
            if node is not None and not 0 <= node < count:
                raise FosterError(f"{line}: silicon branch node {node} lies outside the {count} mesh nodes")
        rows.append(node_a)
        columns.append(node_a)
        values.append(conductance)
        if node_b is not None:
            rows.extend([node_b, node_a, node_b])
            columns.extend([node_b, node_b, node_a])
            values.extend([conductance, -conductance, -conductance])
    matrix = sparse.csc_matrix((values, (rows, columns)), shape=(count, count))

    # The oxide block of the mesh's DC resistance matrix is the inverse of the Schur complement
    # onto the oxide nodes, and it is scaled by the oxide's square root. Solving G_red x = mu D x
    # instead left 20 % error on met1, whose oxide shares span 1e-33 to 3e-12 F/m.
    try:
        factor = sparse_linalg.splu(matrix)
    except RuntimeError as failure:
        raise FosterError(f"{line}: the shunt mesh is singular ({failure})") from None
    selector = np.zeros((count, len(nodes)))
    selector[nodes, np.arange(len(nodes))] = 1.0
    resistive = factor.solve(selector)[nodes]
    if not np.all(np.isfinite(resistive)):
        raise FosterError(f"{line}: the shunt mesh is singular")
    root = np.sqrt(oxide)
    scaled = root[:, None] * (0.5 * (resistive + resistive.T)) * root[None, :]

    # residue a = h (u . sqrt(d))^2 / (tau + h) for each eigenpair (h, u), time constant tau + h
    spread, modes = linalg.eigh(scaled)
    weight = modes.T @ root
    time_constant = tau + spread
    residue = weight ** 2 * spread / time_constant

    total = oxide.sum()
    high = total - root @ scaled @ np.linalg.solve(tau * np.eye(len(nodes)) + scaled, root)
    summed = total - residue.sum()
    if not abs(summed - high) <= ROUTE_AGREEMENT * abs(high):
        raise FosterError(f"{line}: the oxide part of C_inf is {high!r} from the high-frequency mesh and "
                          f"{summed!r} from the branches")

    live = np.abs(residue) > len(nodes) * np.finfo(float).eps * total
    return ShuntFoster(line, high + mesh.sidewall_f_per_m, time_constant[live] / residue[live], residue[live])


# truncation
@dataclass(frozen=True)
class Truncation:
    full: object
    form: object
    error: float        # largest |truncated - full| / |full| on the band
    spent: float        # summed cost of every fold, drop and merge, within REDUCTION_BUDGET
    far: int            # branches with poles from POLE_LIMIT_RAD_S up
    folded: int         # of those, folded into L_inf or C_inf

    @property
    def branches_before(self):
        return self.full.branch_count

    @property
    def branches_after(self):
        return self.form.branch_count

    def summary(self):
        return (f"{self.full.line} {self.full.kind} Foster form has {self.branches_before} branches, "
                f"{self.branches_after} after truncation ({self.folded} of {self.far} far poles folded), "
                f"summed cost {self.spent:.2e} of the {REDUCTION_BUDGET:g} budget, "
                f"off by {self.error:.2e} over the band")


def truncation_error(full, truncated, frequencies=BAND_HZ):
    reference = full.response(frequencies)
    return float(np.max(np.abs(truncated.response(frequencies) - reference) / np.abs(reference)))


def require_within_limit(form, error):
    if not error < TRUNCATION_LIMIT:
        raise FosterError(f"{form.line}: the truncated {form.kind} Foster form is off by {error!r} over the band, "
                          f"not below {TRUNCATION_LIMIT:g}")
    return error


def _require_finite(form, costs):
    if not np.all(np.isfinite(costs)):
        raise FosterError(f"{form.line}: a {form.kind} branch change has a cost that is not finite")


def fold_far_poles(form, reference, frequencies=BAND_HZ, budget=REDUCTION_BUDGET, spent=0.0):
    """Fold branches whose poles lie at or above 100 times the top of the band into L_inf or C_inf,
    the cheapest first, while the summed cost stays within the budget. Returns the form and the sum.

    A fold costs its largest |change in response| / |reference| over the band, as in reduce_small.
    A far branch that the budget cannot pay for is kept.
    """
    s = _angular(frequencies)
    far = np.flatnonzero(form.poles >= POLE_LIMIT_RAD_S)
    branches = form.branch_responses(s)[:, far]
    costs = np.max(np.abs(branches - s[:, None] * form.slopes[far]) / np.abs(reference)[:, None], axis=0)
    _require_finite(form, costs)

    folded = []
    for k in np.argsort(costs, kind="stable"):
        if spent + costs[k] > budget:
            break
        spent += costs[k]
        folded.append(far[k])
    kept = ~np.isin(np.arange(form.branch_count), folded)
    return form.reduced(kept, slope=form.slopes[folded].sum()), spent


def _changes(form, s, scale):
    """Each way to take one branch out of the form, by dropping it, folding it into the constant
    or s-slope term, or merging it with its neighbour in pole order, with its cost over the band."""
    branches = form.branch_responses(s)
    found = []
    for constant, slope in form.removals():
        for k in range(form.branch_count):
            cost = np.max(np.abs(branches[:, k] - (constant[k] + s * slope[k])) / scale)
            kept = np.arange(form.branch_count) != k
            found.append((cost, form.reduced, (kept, constant[k], slope[k])))

    order = np.argsort(form.poles, kind="stable")
    for first, second in zip(order[:-1], order[1:]):
        merged = form.merged(first, second)
        response = form.responses(np.array([merged[0]]), np.array([merged[1]]), s)[:, 0]
        cost = np.max(np.abs(branches[:, first] + branches[:, second] - response) / scale)
        kept = ~np.isin(np.arange(form.branch_count), [first, second])
        found.append((cost, form.reduced, (kept, 0.0, 0.0, ([merged[0]], [merged[1]]))))
    return found


def reduce_small(form, reference, frequencies=BAND_HZ, budget=REDUCTION_BUDGET, spent=0.0):
    """Take branches out one at a time, the cheapest change first, while the summed cost stays within
    the budget, counting from what was spent before. Returns the form and the sum.

    A change costs its largest |change in response| / |reference| over the band, so the changes
    taken together move the response by at most the budget.
    """
    s = _angular(frequencies)
    scale = np.abs(reference)
    while form.branch_count:
        changes = _changes(form, s, scale)
        costs = np.array([change[0] for change in changes])
        _require_finite(form, costs)
        cost, apply, arguments = changes[int(np.argmin(costs))]
        if spent + cost > budget:
            break
        spent += cost
        form = apply(*arguments)
    return form, spent


def truncate(form, frequencies=BAND_HZ, budget=REDUCTION_BUDGET):
    """The far-pole fold and then the small branches' removal, all within one budget."""
    reference = form.response(frequencies)
    folded, spent = fold_far_poles(form, reference, frequencies, budget)
    truncated, spent = reduce_small(folded, reference, frequencies, budget, spent)
    error = require_within_limit(form, truncation_error(form, truncated, frequencies))
    far = int(np.count_nonzero(form.poles >= POLE_LIMIT_RAD_S))
    return Truncation(form, truncated, error, spent, far, form.branch_count - folded.branch_count)


def truncated_forms(section):
    """Truncations of the series and shunt Foster forms of one cross-section."""
    return truncate(series_foster(section)), truncate(shunt_foster(section))


# SPICE elements and decks
def _metres(length_um):
    if not (np.isfinite(length_um) and length_um > 0):
        raise FosterError(f"segment length {length_um!r} um is not positive and finite")
    return length_um * 1e-6


def _check_names(prefix, *nodes):
    if not isinstance(prefix, str) or not _NAME.fullmatch(prefix):
        raise FosterError(f"element prefix {prefix!r} is not letters, digits and underscores")
    for node in nodes:
        if not isinstance(node, str) or not _NODE.fullmatch(node):
            raise FosterError(f"node name {node!r} is empty or holds a space")


def series_elements(form, prefix, node_in, node_out, length_um):
    """R0, L_inf and the parallel R-L sections of one segment in a chain from node_in to node_out.

    Multi-segment decks take truncated forms. An untruncated met5 form holds sections of 1e-13 ohm,
    and two such half segments with neither end at ground came out of ngspice 3.5e-5 off, where
    the truncated form stayed within 1e-13.
    """
    _check_names(prefix, node_in, node_out)
    metres = _metres(length_um)
    inner = [f"{prefix}_s{k}" for k in range(form.branch_count + 1)]
    nodes = [node_in, *inner, node_out]
    lines = [f"R{prefix}_s0 {nodes[0]} {nodes[1]} {spice.number(form.resistance * metres)}",
             f"L{prefix}_s0 {nodes[1]} {nodes[2]} {spice.number(form.inductance * metres)}"]
    # Sections go in falling resistance, so the smallest sit next to node_out. In the other
    # order ngspice's sparse LU lost up to 1.5e-6 of a met5 loop impedance, in this one 1e-12.
    order = np.argsort(-form.section_resistance, kind="stable")
    sections = zip(form.section_resistance[order], form.section_inductance[order])
    for j, (resistance, inductance) in enumerate(sections, start=1):
        a, b = nodes[j + 1], nodes[j + 2]
        lines.append(f"R{prefix}_s{j} {a} {b} {spice.number(resistance * metres)}")
        lines.append(f"L{prefix}_s{j} {a} {b} {spice.number(inductance * metres)}")
    return lines


def shunt_elements(form, prefix, node, length_um, ground="0"):
    """C_inf and the series R-C branches of a shunt of the given length from node to ground."""
    _check_names(prefix, node, ground)
    metres = _metres(length_um)
    lines = [f"C{prefix}_p0 {node} {ground} {spice.number(form.capacitance * metres)}"]
    for k, (resistance, capacitance) in enumerate(zip(form.branch_resistance, form.branch_capacitance), start=1):
        middle = f"{prefix}_p{k}"
        lines.append(f"R{prefix}_p{k} {node} {middle} {spice.number(resistance / metres)}")
        lines.append(f"C{prefix}_p{k} {middle} {ground} {spice.number(capacitance * metres)}")
    return lines


def series_deck(form, length_um=SEGMENT_UM):
    return spice.render("series_foster.sp", length_um=f"{length_um:g}", line=form.line,
                        elements="\n".join(series_elements(form, "f", "sig_in", "0", length_um)))


def shunt_deck(form, length_um=SEGMENT_UM):
    return spice.render("shunt_foster.sp", length_um=f"{length_um:g}", line=form.line,
                        elements="\n".join(shunt_elements(form, "f", "sig", length_um)))
