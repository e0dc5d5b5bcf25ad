import dataclasses

import numpy as np
import pytest

from agate_ladder.extract import closed_forms
from agate_ladder.flow import inductance_applies
from agate_ladder.line.crosssection import CrossSection, skin_depth_um


def test_modulus_ratio_at_the_symmetric_modulus():
    assert closed_forms._modulus_ratio(1 / np.sqrt(2)) == pytest.approx(1.0)


def test_dc_resistance_of_met5_spine_by_hand(met5_wide):
    # at 25 C the wire factor is 1 - 3.5e-3 x 5 - 7.5e-7 x 25 = 0.98248125, so the signal is
    # 0.029 x 0.98248125 / 4 um = 7122.99 ohm/m, returns 3561.49, silicon 0.1 / (200 um x 100 um) = 5e6
    signal = 0.029 * 0.98248125 / 4e-6
    assert closed_forms.dc_resistance(met5_wide) == pytest.approx(signal + 1 / (2 / signal + 1 / 5e6), rel=1e-12)


def test_low_capacitance_of_met5_spine_by_hand(met5_wide):
    # 6.32 x 4 + 2 x 38.85 + 2 x 155 / (3.2 + 0.5) = 186.86 aF/um
    assert closed_forms.low_capacitance(met5_wide) == pytest.approx(186.86e-12, rel=1e-4)


def test_low_capacitance_does_not_read_the_cross_section(met5_wide, monkeypatch):
    # the row must hold even when the cross-section's own oxide sum is wrong
    from agate_ladder.line import crosssection
    monkeypatch.setattr(crosssection.CrossSection, "oxide_f_per_m", property(lambda self: 0.0))
    monkeypatch.setattr(crosssection.CrossSection, "sidewall_f_per_m", property(lambda self: 0.0))
    assert closed_forms.low_capacitance(met5_wide) == pytest.approx(186.86e-12, rel=1e-4)


def test_external_inductance_of_met5_spine_by_hand(met5_wide):
    # k = (2/5.2) sqrt((1 - (5.2/9.2)^2) / (1 - (2/9.2)^2)) = 0.3251, K(k) = 1.6155 and
    # K(k') = 2.550 from their series, so C_air / eps0 = 4 x 0.6335 + 2 x 1.26 / 3.2 = 3.322
    assert closed_forms.external_inductance(met5_wide) == pytest.approx(4e-7 * np.pi / 3.322, rel=3e-3)


def test_internal_inductance_by_hand(met5_wide):
    # R_s = sqrt(w mu0 rho / 2) over w, for a perimeter of 2 x (4 + 1.26) um, returns in parallel,
    # with rho at 25 C
    omega = 2 * np.pi * 40e9
    rho = 0.029 * 0.98248125 * 1.26e-6
    surface = np.sqrt(omega * 4e-7 * np.pi * rho / 2)
    expected = surface / omega * 1.5 / 10.52e-6
    assert closed_forms.internal_inductance(met5_wide, 40e9) == pytest.approx(expected, rel=1e-9)


def test_wide_strip_tends_to_parallel_plates():
    # 2 K(k)/K(k') -> W/H + (4/pi) ln 2 for a strip much wider than the slab is deep
    assert closed_forms.strip_shape(500.0, 100.0) == pytest.approx(5 + 4 / np.pi * np.log(2), rel=1e-6)


@pytest.mark.parametrize("name, factor", [("SILICON_RESISTIVITY_OHM_M", 0.5), ("SILICON_RESISTIVITY_OHM_M", 2.0),
                                          ("SILICON_PERMITTIVITY", 2.0), ("SILICON_PERMITTIVITY", 0.5)])
def test_conductance_row_sees_a_factor_of_two(met5_wide, monkeypatch, name, factor):
    base = closed_forms.silicon_conductance(met5_wide, 40e9)
    monkeypatch.setattr(closed_forms, name, getattr(closed_forms, name) * factor)
    moved = closed_forms.silicon_conductance(met5_wide, 40e9)
    assert closed_forms.percent_error(moved, base) > 20


def test_percent_error_is_a_magnitude_in_either_order():
    assert closed_forms.percent_error(0.9, 1.0) == pytest.approx(10.0)
    assert closed_forms.percent_error(1.1, 1.0) == pytest.approx(10.0)


def test_inductance_form_applies_from_two_skin_depths(nominal):
    record = nominal["met5"]
    depth = skin_depth_um(record.resistivity_ohm_m)

    def section(thickness):
        # keep the resistivity while changing the thickness, so the skin depth stays put
        sheet = record.resistivity_ohm_m / (thickness * 1e-6) / record.temperature_factor
        changed = dataclasses.replace(record, thickness_um=thickness, sheet_ohm=sheet)
        return CrossSection(changed, 4.0)

    assert inductance_applies(section(2 * depth * 1.0001))
    assert not inductance_applies(section(2 * depth * 0.9999))
    assert not inductance_applies(CrossSection(nominal["met1"], 0.14))


def test_silicon_conductance_of_met5_spine_by_hand(met5_wide):
    # strip 4 + 2 x 5.3711 = 14.7422 um on 100 um of silicon, k = tanh(pi x 14.7422 / 400) = 0.11527,
    # K(k) = 1.57605 and K(k') = 3.55529, so the shape is 2 x 1.57605 / 3.55529 = 0.88660.
    # C_ox = 6.32 x 4 + 2 x 38.85 = 102.98 aF/um. At 40 GHz the silicon is 0.8866 x (10 + j 26.48)
    # = 8.866 + j 23.478 S/m and the oxide j 25.882 S/m, and their series combination gives G = 2.3614 S/m
    from scipy.special import ellipk

    # ellipk takes m = k^2
    omega = 2 * np.pi * 40e9
    k = np.tanh(np.pi * (4 + 2 * 5.3711) / (4 * 100))
    shape = 2 * ellipk(k**2) / ellipk(1 - k**2)
    silicon = shape * (1 / 0.1 + 1j * omega * 8.8541878128e-12 * 11.9)
    oxide = 1j * omega * (6.32 * 4 + 2 * 38.85) * 1e-12
    expected = (oxide * silicon / (oxide + silicon)).real
    assert expected == pytest.approx(2.3614, rel=1e-4)
    assert closed_forms.silicon_conductance(met5_wide, 40e9) == pytest.approx(expected, rel=1e-3)
