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


def test_inductance_form_holds_met5_only_as_the_locked_row_names(tmp_path):
    from agate_ladder.kit import read_kit

    # met3 and met4 pass two skin depths at ff alone, where the coplanar form reads 23.6 % off
    cold, _ = read_kit("lrlc", -40.0)
    for layer in ("met3", "met4"):
        record = cold[layer]
        assert record.thickness_um >= 2 * skin_depth_um(record.resistivity_ohm_m)
        assert not inductance_applies(CrossSection(record, record.min_width_um))
    assert inductance_applies(CrossSection(cold["met5"], cold["met5"].min_width_um))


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


# low-frequency loop inductance of the bars
ROW_BOUND_PCT = 1.4      # the row low_inductance


def test_low_inductance_of_met1_spine_by_hand(met1):
    # bars of 0.14 x 0.36 um at a pitch of 0.42 um: the bar's own GMD is 0.11182 um (ln -2.19085),
    # signal to return 0.44020 um (ln -0.82052) and return to return 0.85069 um (ln -0.16171), so
    # L = 2e-7 x (2 x -0.82052 - 1.5 x -2.19085 - 0.5 x -0.16171) = 2e-7 x 1.72608 H/m
    assert closed_forms.bar_self_log_distance(0.14, 0.36) == pytest.approx(-2.19085, abs=1e-5)
    assert closed_forms.low_inductance(met1) == pytest.approx(0.345217e-6, rel=1e-5)


def test_square_bar_geometric_mean_distance():
    assert np.exp(closed_forms.bar_self_log_distance(1.0, 1.0)) == pytest.approx(0.447049, rel=1e-6)
    assert closed_forms.bar_log_distance((0, 1, 0, 1), (0, 1, 0, 1)) == pytest.approx(
        closed_forms.bar_self_log_distance(1.0, 1.0), abs=1e-12)


@pytest.mark.parametrize("width, height", [(0.14, 0.36), (4.0, 1.26), (200.0, 100.0)])
def test_self_distance_by_two_routes(width, height):
    # Grover's formula against the corner sum of two coincident bars
    bar = (-width / 2, width / 2, 0.0, height)
    assert closed_forms.bar_self_log_distance(width, height) == pytest.approx(
        closed_forms.bar_log_distance(bar, bar), abs=1e-9)


@pytest.mark.parametrize("pitch", [0.42, 0.84, 3.0])
def test_bar_distance_against_quadrature(pitch):
    # two 0.14 x 0.36 um bars side by side: the offsets between their points have triangular densities
    from scipy import integrate

    width, height = 0.14, 0.36

    def integrand(v, u):
        return ((width - abs(u - pitch)) / width**2) * ((height - abs(v)) / height**2) * 0.5 * np.log(u * u + v * v)

    expected, _ = integrate.dblquad(integrand, pitch - width, pitch + width, -height, height, epsabs=1e-12)
    found = closed_forms.bar_log_distance((-width / 2, width / 2, 0, height), (pitch - width / 2, pitch + width / 2, 0, height))
    assert found == pytest.approx(expected, abs=1e-9)


def test_bar_to_slab_against_quadrature():
    # met1's signal over the slab: the bar's points are taken at a 4 x 4 Gauss-Legendre grid, which
    # is exact to well below 1e-9 at this distance, and the slab's integral in x and z is done by quad
    from scipy import integrate

    bar, slab = (-0.07, 0.07, 0.1, 0.46), (-100.0, 100.0, -100.0, 0.0)
    nodes, weights = np.polynomial.legendre.leggauss(4)
    expected = 0.0
    for xi, wx in zip(nodes, weights):
        for zi, wz in zip(nodes, weights):
            x, z = 0.07 * xi, 0.28 + 0.18 * zi
            inner, _ = integrate.dblquad(lambda v, u: 0.5 * np.log((x - u) ** 2 + (z - v) ** 2),
                                         -100, 100, -100, 0, epsabs=1e-10)
            expected += wx * wz / 4 * inner / 20000
    assert closed_forms.bar_log_distance(bar, slab) == pytest.approx(expected, abs=1e-7)


def test_low_inductance_does_not_call_the_model(met1, monkeypatch):
    from agate_ladder.line import inductance

    def refuse(*arguments):
        raise AssertionError("the closed form called the model's partial inductance")
    monkeypatch.setattr(inductance, "partial_inductance", refuse)
    monkeypatch.setattr(inductance, "mean_log_distance", refuse)
    monkeypatch.setattr(inductance, "MU0", 2e-7 * np.pi)
    assert closed_forms.low_inductance(met1) == pytest.approx(0.345217e-6, rel=1e-5)


def test_silicon_share_of_met1_by_hand(met1):
    # returns 0.125 x 0.98 / 0.14 um / 2 against the slab's 0.1 / (200 um x 100 um) = 5e6 ohm/m
    returns = met1.record.sheet_ohm * met1.record.temperature_factor / 0.14e-6 / 2
    assert closed_forms.silicon_share(met1) == pytest.approx(returns / (returns + 5e6), rel=1e-12)
    assert 0.08 < closed_forms.silicon_share(met1) < 0.082


def test_silicon_shift_meets_the_filament_model(met1):
    # the model at 50 MHz, with the slab among its return filaments, against the bars
    from agate_ladder.line import solve

    model = solve.loop_impedance(met1, [50e6])[0].imag / (2 * np.pi * 50e6)
    shift = closed_forms.silicon_inductance_shift(met1, closed_forms.silicon_share(met1))
    assert model / closed_forms.low_inductance(met1) - 1 == pytest.approx(shift, abs=2e-5)
    assert shift == pytest.approx(-0.012584, abs=1e-5)


@pytest.mark.parametrize("times, least, greatest", [(0.5, "end", "none"), (1.5, "vertex", "none"),
                                                    (3.0, "vertex", "end")])
def test_silicon_range_picks_its_ends_and_vertex(met1, monkeypatch, times, least, greatest):
    slope, curvature = closed_forms._shift_terms(met1)
    vertex = -slope / (2 * curvature)
    share = times * vertex
    monkeypatch.setattr(closed_forms, "silicon_share", lambda section: share)
    values = {"end": slope * share + curvature * share**2, "vertex": -slope**2 / (4 * curvature), "none": 0.0}
    found = closed_forms.silicon_inductance_range(met1)
    assert found == pytest.approx((values[least], values[greatest]), abs=1e-15)
    assert found[0] <= found[1]


def test_silicon_range_of_every_layer_within_the_row():
    from agate_ladder.kit import read_layers

    worst, shares = {}, {}
    for variant, temperature in (("nominal", 25.0), ("hrhc", 100.0), ("lrlc", -40.0)):
        records = read_layers(variant, temperature)
        sections = [CrossSection(record, record.min_width_um) for record in records.values()]
        sections += [CrossSection(records["met4"], 2.0), CrossSection(records["met5"], 4.0)]
        for section in sections:
            least, greatest = closed_forms.silicon_inductance_range(section)
            assert greatest == 0.0
            worst[(section.name, variant)] = least
            shares[(section.name, variant)] = closed_forms.silicon_share(section)
    assert len(worst) == 21
    name = min(worst, key=worst.get)
    assert name == ("met1_w0.14", "nominal")
    assert 100 * worst[name] == pytest.approx(-1.338, abs=1e-3)
    assert -100 * worst[name] < ROW_BOUND_PCT
    most = max(shares, key=shares.get)
    assert most == ("met1_w0.14", "hrhc")
    assert 100 * shares[most] == pytest.approx(11.25, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_low_inductance_figure_just_inside_and_past_the_row(met1, sign):
    low = closed_forms.low_inductance(met1)
    inside = low * (1 + sign * ROW_BOUND_PCT / 100 * (1 - 1e-6))
    past = low * (1 + sign * ROW_BOUND_PCT / 100 * (1 + 1e-6))
    assert closed_forms.percent_error(inside, low) < ROW_BOUND_PCT < closed_forms.percent_error(past, low)


@pytest.mark.parametrize("field, value", [("thickness_um", float("nan")), ("thickness_um", 0.0),
                                          ("height_um", -1.0), ("min_spacing_um", None), ("min_spacing_um", "0.14")])
def test_low_inductance_of_a_garbled_record_fails(met1, field, value):
    garbled = CrossSection(dataclasses.replace(met1.record, **{field: value}), 0.14)
    with pytest.raises(closed_forms.ClosedFormError, match="met1: .* is not a positive number"):
        closed_forms.low_inductance(garbled)
    with pytest.raises(closed_forms.ClosedFormError):
        closed_forms.silicon_inductance_range(garbled)


@pytest.mark.parametrize("sheet", [float("nan"), -0.125])
def test_silicon_range_of_a_garbled_sheet_resistance_fails(met1, sheet):
    garbled = CrossSection(dataclasses.replace(met1.record, sheet_ohm=sheet), 0.14)
    with pytest.raises(closed_forms.ClosedFormError, match="met1_w0.14: the silicon's share"):
        closed_forms.silicon_inductance_range(garbled)
