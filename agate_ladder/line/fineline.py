"""The fine reference line: M symmetric segments of the truncated Foster forms."""

from dataclasses import dataclass

import numpy as np

from .. import spice
from ..views import ladder
from . import foster

# an open and short check needs beta l below pi/2, which holds at 500 um and not beyond
TWOPORT_CHECK_UM = 500.0


class FineLineError(Exception):
    """A fine line that cannot be built or whose check cannot be made."""


@dataclass(frozen=True)
class FineLine:
    name: str          # of the cross-section, e.g. met5_w4
    length_um: float
    segments: int
    series: foster.SeriesFoster
    shunt: foster.ShuntFoster

    def __post_init__(self):
        if isinstance(self.segments, bool) or not isinstance(self.segments, (int, np.integer)) or self.segments < 1:
            raise FineLineError(f"{self.name}: segment count {self.segments!r} is not a positive whole number")
        if not (np.isfinite(self.length_um) and self.length_um > 0):
            raise FineLineError(f"{self.name}: length {self.length_um!r} um is not positive and finite")

    @property
    def subcircuit_name(self):
        return f"agate_fine_{self.name}_l{self.length_um:g}_m{self.segments}".replace(".", "p")

    def subcircuit(self):
        """Pins near, far and ref; half shunts at both ends and full shunts at the inner nodes."""
        segment = self.length_um / self.segments
        nodes = ["near", *(f"n{k}" for k in range(1, self.segments)), "far"]
        series, shunts = [], []
        for k in range(self.segments):
            series += foster.series_elements(self.series, f"z{k}", nodes[k], nodes[k + 1], segment)
        for k, node in enumerate(nodes):
            share = 0.5 if k in (0, self.segments) else 1.0
            shunts += foster.shunt_elements(self.shunt, f"y{k}", node, share * segment, ground="ref")
        return spice.render("fine_line.sp", name=self.subcircuit_name, line=self.name, length_um=f"{self.length_um:g}",
                            segments=self.segments, series="\n".join(series), shunts="\n".join(shunts))

    def abcd(self, frequencies):
        """The same cascade in NumPy, from the forms' impedance and admittance."""
        segment_m = self.length_um * 1e-6 / self.segments
        impedance = self.series.response(frequencies) * segment_m
        admittance = self.shunt.response(frequencies) * segment_m
        return ladder.cascade(ladder.pi_abcd(impedance, admittance), self.segments)

    def totals(self):
        """Low-frequency R and C of the whole line, for the transient window. The parallel R-L
        sections are shorted at DC, so R0 alone is the low-frequency resistance."""
        resistance = self.series.resistance
        capacitance = self.shunt.capacitance + self.shunt.branch_capacitance.sum()
        return resistance * self.length_um * 1e-6, capacitance * self.length_um * 1e-6


def build(section, length_um, segments, forms=None):
    series, shunt = forms if forms is not None else foster.truncated_forms(section)
    return FineLine(section.name, float(length_um), segments, series.form, shunt.form)


def line_parameters(abcd, length_um, frequencies):
    """Per-metre Z and Y of a symmetric line from its open and shorted input impedances."""
    abcd = np.asarray(abcd, dtype=complex)
    order = np.argsort(frequencies)
    if not np.all(np.diff(np.asarray(frequencies, dtype=float)[order]) > 0):
        raise FineLineError("frequencies of the open and short check repeat")
    open_circuit = abcd[:, 0, 0] / abcd[:, 1, 0]
    short_circuit = abcd[:, 0, 1] / abcd[:, 1, 1]
    characteristic = np.sqrt(open_circuit * short_circuit)
    characteristic = np.where(characteristic.real < 0, -characteristic, characteristic)

    # On an RC line beta equals alpha, so beta l passes pi/2 below 40 GHz on met1 at 500 um.
    # atanh repeats every j pi, so its branch is carried up from the lowest frequency.
    principal = np.arctanh(short_circuit / characteristic)
    electrical = np.empty_like(principal)
    previous = 0.0
    for k in order:
        turns = np.round((previous - principal[k].imag) / np.pi)
        electrical[k] = principal[k] + 1j * np.pi * turns
        previous = electrical[k].imag
    propagation = electrical / (length_um * 1e-6)
    if not (np.all(np.isfinite(characteristic)) and np.all(np.isfinite(propagation))):
        raise FineLineError("open and short impedances give no finite line parameters")
    return propagation * characteristic, propagation / characteristic


def twoport_error_percent(abcd, length_um, data):
    """Worst complex difference of the line's Z and Y from the segment's, in percent of |Z| and |Y|."""
    if abs(length_um - TWOPORT_CHECK_UM) > 1e-9:
        raise FineLineError(f"the open and short check runs at {TWOPORT_CHECK_UM:g} um, not {length_um:g}")
    impedance, admittance = line_parameters(abcd, length_um, data.frequency)
    segment_z = data.resistance + 1j * data.omega * data.inductance
    segment_y = data.conductance + 1j * data.omega * data.capacitance
    z_error = np.abs(impedance - segment_z) / np.abs(segment_z)
    y_error = np.abs(admittance - segment_y) / np.abs(segment_y)
    return 100 * float(max(z_error.max(), y_error.max()))
