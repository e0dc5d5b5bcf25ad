import re

import numpy as np
import pytest

from agate_ladder.extract import parameters
from agate_ladder.line import fineline, foster
from agate_ladder.line.fineline import FineLineError
from agate_ladder.views import ladder


@pytest.fixture(scope="module")
def met1_forms(met1):
    return foster.truncated_forms(met1)


@pytest.fixture(scope="module")
def met1_data(met1, tmp_path_factory):
    return parameters.measure(met1, tmp_path_factory.mktemp("met1_segment"))


def exact_line(impedance, admittance, length_m):
    """ABCD of a uniform line from its per-metre Z and Y."""
    characteristic = np.sqrt(impedance / admittance)
    electrical = np.sqrt(impedance * admittance) * length_m
    a = np.cosh(electrical)
    matrix = np.empty((len(a), 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = a
    matrix[:, 0, 1] = characteristic * np.sinh(electrical)
    matrix[:, 1, 0] = np.sinh(electrical) / characteristic
    return matrix


@pytest.mark.parametrize("length, segments", [(500.0, 32), (8000.0, 64)])
def test_ngspice_fine_line_meets_numpy_cascade(met1, met1_forms, length, segments, tmp_path):
    fine = fineline.build(met1, length, segments, met1_forms)
    frequencies, abcd = ladder.two_port(fine.subcircuit(), tmp_path)
    reference = fine.abcd(frequencies)
    assert np.max(np.abs(abcd - reference) / np.abs(reference)) < 1e-6


def test_open_and_short_check_at_500_um(met1, met1_forms, met1_data, tmp_path):
    # met1 at 500 um needs M of 32 or more for 0.5 %: at 8, 16, 32 and 64 the check reads
    # about 4.4, 1.1, 0.27 and 0.068 %, falling as 1/M^2
    fine = fineline.build(met1, 500.0, 32, met1_forms)
    _, abcd = ladder.two_port(fine.subcircuit(), tmp_path)
    assert fineline.twoport_error_percent(abcd, 500.0, met1_data) < 0.5
    coarse = fineline.build(met1, 500.0, 8, met1_forms)
    _, abcd = ladder.two_port(coarse.subcircuit(), tmp_path / "coarse")
    assert fineline.twoport_error_percent(abcd, 500.0, met1_data) > 0.5


def test_line_parameters_past_a_quarter_wave():
    # an RC line with gamma l = 3.2 (1 + j) at the top: beta l passes pi/2 and pi,
    # so the principal atanh alone would come back wrong
    frequencies = np.geomspace(50e6, 40e9, 59)
    omega = 2 * np.pi * frequencies
    impedance = np.full(59, 1.3e6 + 0j)
    admittance = 1j * omega * 2.5e-10
    found_z, found_y = fineline.line_parameters(exact_line(impedance, admittance, 500e-6), 500.0, frequencies)
    assert np.sqrt(impedance * admittance)[-1].imag * 500e-6 > np.pi
    assert np.max(np.abs(found_z - impedance) / np.abs(impedance)) < 1e-9
    assert np.max(np.abs(found_y - admittance) / np.abs(admittance)) < 1e-9


def test_check_refuses_other_lengths_and_repeated_frequencies(met1_data):
    abcd = np.tile(np.eye(2, dtype=complex), (59, 1, 1))
    with pytest.raises(FineLineError, match="500"):
        fineline.twoport_error_percent(abcd, 8000.0, met1_data)
    with pytest.raises(FineLineError, match="repeat"):
        fineline.line_parameters(abcd[:2], 500.0, np.array([1e9, 1e9]))


def test_subcircuit_counts(met1, met1_forms):
    fine = fineline.build(met1, 1000.0, 16, met1_forms)
    text = fine.subcircuit()
    assert len(re.findall(r"^Rz\d+_s0 ", text, re.M)) == 16
    assert len(re.findall(r"^Cy\d+_p0 ", text, re.M)) == 17
    assert text.count(".subckt") == 1 and text.rstrip().endswith(f".ends {fine.subcircuit_name}")


def test_totals_by_hand(met1, met1_forms):
    # R0 of the truncated form is the DC loop resistance: on met1 at 25 C the signal's 0.879 ohm/um
    # plus the returns' 0.439 in parallel with the slab's 5, 1.283 ohm/um
    fine = fineline.build(met1, 1000.0, 16, met1_forms)
    resistance, capacitance = fine.totals()
    assert resistance == pytest.approx(met1_forms[0].form.resistance * 1e-3, rel=1e-12)
    assert resistance == pytest.approx(1283, rel=0.02)
    assert capacitance == pytest.approx(met1_forms[1].form.capacitance * 1e-3 + met1_forms[1].form.branch_capacitance.sum() * 1e-3)


@pytest.mark.parametrize("segments, length", [(0, 500.0), (-2, 500.0), (2.5, 500.0), (4, 0.0), (4, float("nan"))])
def test_bad_segments_or_length_fail(met1, met1_forms, segments, length):
    with pytest.raises(FineLineError):
        fineline.build(met1, length, segments, met1_forms)
