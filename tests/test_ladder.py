import math
import re
from dataclasses import replace

import numpy as np
import pytest

from agate_ladder import spice
from agate_ladder.extract import recovery
from agate_ladder.extract.lumped import LumpedCell
from agate_ladder.spice import SpiceError
from agate_ladder.views import ladder
from agate_ladder.views.ladder import LadderError

# Elements of met5 at 4 um, tt, from flow.study, rounded to five digits.
TYPE_I = LumpedCell("I", 18042.0, 4.2481e-7, 26186.0, 2.4019e-7, 1.8676e-10, 5.5197e-10, 36.035)
TYPE_II = LumpedCell("II", 10682.0, 4.6478e-7, 9.9520e5, 4.9399e-6, 1.8676e-10, 5.5197e-10, 36.035)
# Made up from the same line: R_l and L_h on a flat series branch.
FLAT = LumpedCell("I", 10682.0, 4.2481e-7, None, None, 1.8676e-10, 5.5197e-10, 36.035, flat=True)
CELLS = {"type1": TYPE_I, "type2": TYPE_II, "flat": FLAT}
BAND = np.logspace(np.log10(50e6), np.log10(40e9), 59)


def relative_error(found, expected):
    return np.max(np.abs(found - expected) / np.abs(expected))


def element_lines(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*."]


# ngspice against NumPy

@pytest.mark.parametrize("cells, length_um", [(4, 500), (4, 8000), (32, 500), (32, 8000)])
@pytest.mark.parametrize("kind", CELLS)
def test_ngspice_ladder_matches_numpy_cascade(tmp_path, kind, cells, length_um):
    cell = CELLS[kind]
    text = ladder.ladder_subcircuit(cell, length_um, cells, "met5", 4.0)
    frequencies, found = ladder.two_port(text, tmp_path)
    assert frequencies[0] == pytest.approx(50e6) and frequencies[-1] == pytest.approx(40e9)
    expected = ladder.ladder_abcd(cell, length_um, cells, frequencies)
    assert relative_error(found, expected) <= 1e-6


@pytest.mark.parametrize("cells, length_um", [(4, 500), (32, 8000)])
@pytest.mark.parametrize("kind", CELLS)
def test_ngspice_paper_ladder_matches_numpy_cascade(tmp_path, kind, cells, length_um):
    cell = CELLS[kind]
    text = ladder.paper_subcircuit(cell, length_um, cells, "met5", 4.0)
    frequencies, found = ladder.two_port(text, tmp_path)
    expected = ladder.ladder_abcd(cell, length_um, cells, frequencies, form="paper")
    assert relative_error(found, expected) <= 1e-6
    symmetric = ladder.ladder_abcd(cell, length_um, cells, frequencies)
    assert relative_error(found, symmetric) > 1e-6


def test_reference_pin_is_not_node_0(tmp_path):
    text = ladder.ladder_subcircuit(TYPE_I, 500, 4, "met5", 4.0)
    name = ladder.subcircuit_name("met5", 4.0, 500, "I", 4)
    deck = f"* all pins lifted together\n{text}X1 lift lift lift {name}\nVlift lift 0 dc 0 ac 1\n" \
           ".control\nset filetype=binary\nac dec 20 50meg 40g\nwrite $RAW i(vlift)\n.endc\n.end\n"
    lifted = spice.run(deck, tmp_path, "lifted", points=59)
    assert np.all(np.abs(lifted["i(vlift)"]) < 1e-12)

    # ngspice joins a node named gnd to node 0, so the same ladder then draws current
    renamed = spice.run(re.sub(r"\bref\b", "gnd", deck), tmp_path, "renamed", points=59)
    assert np.all(np.abs(renamed["i(vlift)"]) > 1e-9)


def test_two_port_refuses_text_without_subcircuit(tmp_path):
    with pytest.raises(LadderError, match="no .subckt"):
        ladder.two_port("* nothing here\n", tmp_path)
    text = ladder.ladder_subcircuit(TYPE_I, 500, 4, "met5", 4.0)
    with pytest.raises(LadderError, match="no .subckt"):
        ladder.two_port(text.replace(" ref\n", "\n"), tmp_path)


def test_two_port_fails_on_garbled_subcircuit(tmp_path):
    text = ladder.ladder_subcircuit(TYPE_I, 500, 4, "met5", 4.0)
    with pytest.raises(SpiceError):
        ladder.two_port(text.replace("C1_2 n2 c2", "Qbad n2 c2"), tmp_path)


# NumPy cell and cascade

def test_pi_cell_by_hand():
    # Type-I cell of 125 um (500 um, N = 4) at 1 GHz, w = 6.2832e9 rad/s
    # R1 2.2553, L1 5.3101e-11, R2 3.2733, L2 3.0024e-11 (ohm, H)
    # C1 2.3345e-14, C2 6.8996e-14 F, G2 4.5044e-3 S
    # R2 + jwL2 = 3.2733 + 0.18864j, in parallel with R1 = 1.3363 + 0.031356j
    # Z = jwL1 + that = 0.33364j + 1.3363 + 0.031356j = 1.3363 + 0.36500j
    # jwC1 = 1.4668e-4j, G2 + jwC2 = 4.5044e-3 + 4.3352e-4j
    # Y = product / sum = 4.6986e-6 + 1.4608e-4j
    # ZY = -4.7039e-5 + 1.9692e-4j
    # A = 1 + ZY/2 = 0.99997648 + 9.8460e-5j
    # B = Z = 1.3363 + 0.36500j
    # C = Y (1 + ZY/4) = 4.6913e-6 + 1.4607e-4j
    cell_m = 125e-6
    impedance = ladder.series_impedance(TYPE_I, 1e9)[0] * cell_m
    admittance = ladder.shunt_admittance(TYPE_I, 1e9)[0] * cell_m
    assert impedance == pytest.approx(1.3363 + 0.36500j, rel=1e-4)
    assert admittance == pytest.approx(4.6986e-6 + 1.4608e-4j, rel=1e-4)

    found = ladder.ladder_abcd(TYPE_I, 500, 4, [1e9])[0]
    single = ladder.pi_abcd(impedance, admittance)[0]
    assert np.allclose(np.linalg.matrix_power(single, 4), found, rtol=1e-12, atol=0)
    assert single[0, 0].real == pytest.approx(0.99997648, abs=1e-8)
    assert single[0, 0].imag == pytest.approx(9.8460e-5, rel=1e-4)
    assert single[0, 1] == pytest.approx(1.3363 + 0.36500j, rel=1e-4)
    assert single[1, 0] == pytest.approx(4.6913e-6 + 1.4607e-4j, rel=1e-4)
    assert single[1, 1] == single[0, 0]


@pytest.mark.parametrize("kind", CELLS)
def test_per_metre_forms_match_merged_recovery(kind):
    cell = CELLS[kind]
    omega = 2 * np.pi * BAND
    resistance, inductance = recovery.series(cell, omega)
    conductance, capacitance = recovery.shunt(cell, omega)
    assert relative_error(ladder.series_impedance(cell, BAND), resistance + 1j * omega * inductance) < 1e-12
    assert relative_error(ladder.shunt_admittance(cell, BAND), conductance + 1j * omega * capacitance) < 1e-12


def rc_line_errors(form, length_um, counts):
    """Worst element error of N cells of a pure RC line against the exact line, over the band."""
    resistance, capacitance = 18042.0, 1.8676e-10
    length = length_um * 1e-6
    impedance = np.full(BAND.shape, resistance, dtype=complex)
    admittance = 2j * np.pi * BAND * capacitance
    gamma = np.sqrt(impedance * admittance)
    characteristic = np.sqrt(impedance / admittance)
    exact = np.empty((BAND.size, 2, 2), dtype=complex)
    exact[:, 0, 0] = exact[:, 1, 1] = np.cosh(gamma * length)
    exact[:, 0, 1] = characteristic * np.sinh(gamma * length)
    exact[:, 1, 0] = np.sinh(gamma * length) / characteristic
    single = ladder.pi_abcd if form == "pi" else ladder.paper_abcd
    return {count: relative_error(ladder.cascade(single(impedance * length / count, admittance * length / count), count), exact)
            for count in counts}


@pytest.mark.parametrize("length_um", [500, 2000])
@pytest.mark.parametrize("form, low, high", [("pi", 3.5, 4.5), ("paper", 1.75, 2.25)])
def test_rc_line_convergence_order(form, low, high, length_um):
    errors = rc_line_errors(form, length_um, (8, 16, 32, 64))
    for count in (8, 16, 32):
        assert low <= errors[count] / errors[2 * count] <= high


def test_abcd_to_s_with_50_ohm_ports():
    # series 50 ohm then shunt 20 mS: S11 = 1/5, S22 = -1/5, S21 = S12 = 2/5
    s = ladder.abcd_to_s(ladder.paper_abcd([50.0], [0.02]))[0]
    assert np.allclose(s, [[0.2, 0.4], [0.4, -0.2]], rtol=0, atol=1e-15)
    s = ladder.abcd_to_s(np.array([[[1, 50], [0, 1]]]))[0]
    assert np.allclose(s, [[1 / 3, 2 / 3], [2 / 3, 1 / 3]], rtol=0, atol=1e-15)


def test_abcd_to_s_refuses_wrong_shape_and_port():
    with pytest.raises(LadderError, match="shape"):
        ladder.abcd_to_s(np.eye(2))
    with pytest.raises(LadderError):
        ladder.abcd_to_s(np.array([np.eye(2)]), port_ohm=0)


# subcircuit text

@pytest.mark.parametrize("cells", [1, 4, 32])
@pytest.mark.parametrize("kind", CELLS)
def test_branch_and_node_counts(kind, cells):
    cell = CELLS[kind]
    lines = element_lines(ladder.ladder_subcircuit(cell, 8000, cells, "met5", 4.0))
    series = {line[0].split("_")[1] for line in lines if line[0][:2] in ("R1", "L1", "R2", "L2")}
    assert len(series) == cells
    shunt_nodes = [line[1] for line in lines if line[0].startswith("C1_")]
    assert len(shunt_nodes) == len(set(shunt_nodes)) == cells + 1
    assert set(shunt_nodes) == {"near", "far", *(f"n{k}" for k in range(1, cells))}
    assert len(lines) == (2 if cell.flat else 4) * cells + 3 * (cells + 1)

    paper = element_lines(ladder.paper_subcircuit(cell, 8000, cells, "met5", 4.0))
    assert len([line for line in paper if line[0].startswith("C1_")]) == cells
    assert "near" not in [line[1] for line in paper if line[0].startswith("C1_")]


def test_element_totals_and_merged_shunts():
    cells, length_um = 8, 2000
    lines = element_lines(ladder.ladder_subcircuit(TYPE_II, length_um, cells, "met5", 4.0))
    values = {line[0]: float(line[3]) for line in lines}
    cell_m = length_um * 1e-6 / cells
    assert sum(values[f"R1_{k}"] for k in range(1, cells + 1)) == pytest.approx(TYPE_II.r1 * length_um * 1e-6, rel=1e-14)
    assert values["L2_3"] == pytest.approx(TYPE_II.l2 * cell_m, rel=1e-15)
    assert values["C1_0"] == values["C1_8"] == pytest.approx(TYPE_II.c1 * cell_m / 2, rel=1e-15)
    assert values["C2_4"] == pytest.approx(TYPE_II.c2 * cell_m, rel=1e-15)
    assert values["RG2_4"] == pytest.approx(1 / (TYPE_II.g2 * cell_m), rel=1e-15)
    assert values["RG2_0"] == pytest.approx(2 * values["RG2_4"], rel=1e-15)


def test_name_and_header():
    assert ladder.subcircuit_name("met5", 4.0, 8000, "I", 32) == "agate_ladder_met5_w4_l8000_type1_n32"
    assert ladder.subcircuit_name("met1", 0.14, 500, "II", 4) == "agate_ladder_met1_w0p14_l500_type2_n4"
    assert ladder.subcircuit_name("met5", 4, 700.5, "I", 2, form="paper") == "agate_ladder_met5_w4_l700p5_type1_n2_paper"

    text = ladder.ladder_subcircuit(TYPE_I, 8000, 32, "met5", 4.0)
    lines = text.splitlines()
    body = lines.index(".subckt agate_ladder_met5_w4_l8000_type1_n32 near far ref")
    assert body >= 3 and all(line.startswith("*") for line in lines[:body])
    header = "\n".join(lines[:body])
    assert "Generated by agate_ladder.views.ladder" in header
    for value in (TYPE_I.r1, TYPE_I.l1, TYPE_I.r2, TYPE_I.l2, TYPE_I.c1, TYPE_I.c2, TYPE_I.g2):
        assert spice.number(value) in header
    assert lines[-1] == ".ends agate_ladder_met5_w4_l8000_type1_n32"


# refused input

@pytest.mark.parametrize("cells", [0, -4, 2.5, True, None])
def test_bad_cell_count_fails(cells):
    with pytest.raises(LadderError, match="cell count"):
        ladder.ladder_subcircuit(TYPE_I, 500, cells, "met5", 4.0)
    with pytest.raises(LadderError, match="cell count"):
        ladder.ladder_abcd(TYPE_I, 500, cells, BAND)


@pytest.mark.parametrize("length_um", [0, -500, math.nan, math.inf, "500"])
def test_bad_length_fails(length_um):
    with pytest.raises(LadderError, match="length_um"):
        ladder.ladder_subcircuit(TYPE_I, length_um, 4, "met5", 4.0)
    with pytest.raises(LadderError, match="length_um"):
        ladder.ladder_abcd(TYPE_I, length_um, 4, BAND)


def test_limits():
    assert ladder.ladder_subcircuit(TYPE_I, 1e-3, 1, "met5", 4.0).count("C1_") == 2

    # positive per metre, zero once scaled to half a cell
    tiny = replace(TYPE_I, g2=5e-324)
    with pytest.raises(LadderError, match="shunt at node 0"):
        ladder.ladder_subcircuit(tiny, 500, 4, "met5", 4.0)


@pytest.mark.parametrize("name, value", [("c1", math.nan), ("g2", 0.0), ("r2", -26186.0), ("l1", math.inf),
                                         ("l2", None), ("c2", "5e-10")])
def test_bad_element_fails(name, value):
    cell = replace(TYPE_I, **{name: value})
    with pytest.raises(LadderError, match=f"cell {name}"):
        ladder.ladder_subcircuit(cell, 500, 4, "met5", 4.0)
    with pytest.raises(LadderError, match=f"cell {name}"):
        ladder.ladder_abcd(cell, 500, 4, BAND)


def test_flat_cell_with_second_branch_fails():
    with pytest.raises(LadderError, match="flat cell carries r2"):
        ladder.ladder_subcircuit(replace(FLAT, r2=26186.0), 500, 4, "met5", 4.0)


@pytest.mark.parametrize("layer, width_um, topology", [("met 5", 4.0, "I"), ("", 4.0, "I"), ("met5", 0, "I"),
                                                       ("met5", math.nan, "I"), ("met5", 4.0, "III")])
def test_bad_name_parts_fail(layer, width_um, topology):
    with pytest.raises(LadderError):
        ladder.ladder_subcircuit(replace(TYPE_I, topology=topology), 500, 4, layer, width_um)


@pytest.mark.parametrize("frequencies", [[], [0.0], [-1e9], [math.nan]])
def test_bad_frequencies_fail(frequencies):
    with pytest.raises(LadderError, match="frequencies"):
        ladder.ladder_abcd(TYPE_I, 500, 4, frequencies)
