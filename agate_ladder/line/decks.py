"""One-segment AC decks of the series and shunt branches."""

import numpy as np

from .. import spice

SEGMENT_UM = 1.0


def series_deck(section, length_um=SEGMENT_UM):
    filaments, per_metre = section.series_network()
    inductance = per_metre * length_um * 1e-6
    self_terms = np.diag(inductance)
    coupling = inductance / np.sqrt(np.outer(self_terms, self_terms))

    lines = []
    for k, filament in enumerate(filaments):
        start = "sig_in" if filament.group == "signal" else "0"
        resistance = filament.resistance_per_m * length_um * 1e-6
        lines.append(f"R{k} {start} f{k} {spice.number(resistance)}")
        lines.append(f"L{k} f{k} sig_out {spice.number(self_terms[k])}")
    couplings = [f"K{a}_{b} L{a} L{b} {spice.number(coupling[a, b])}"
                 for a in range(len(filaments)) for b in range(a + 1, len(filaments))]
    return spice.render("series_segment.sp", length_um=f"{length_um:g}", line=section.name,
                        filaments="\n".join(lines), couplings="\n".join(couplings))


def shunt_deck(section, length_um=SEGMENT_UM):
    mesh = section.shunt_mesh()
    scale = length_um * 1e-6
    oxide = [f"Cox{node} sig n{node} {spice.number(value * scale)}" for node, value in sorted(mesh.oxide.items())]
    silicon = []
    for k, (node_a, node_b, conductance, capacitance) in enumerate(mesh.branches):
        far = "0" if node_b is None else f"n{node_b}"
        silicon.append(f"Rsi{k} n{node_a} {far} {spice.number(1 / (conductance * scale))}")
        silicon.append(f"Csi{k} n{node_a} {far} {spice.number(capacitance * scale)}")
    return spice.render("shunt_segment.sp", length_um=f"{length_um:g}", line=section.name,
                        sidewall=spice.number(mesh.sidewall_f_per_m * scale),
                        oxide="\n".join(oxide), silicon="\n".join(silicon))
