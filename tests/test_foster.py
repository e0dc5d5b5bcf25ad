import dataclasses

import numpy as np
import pytest

from agate_ladder import spice
from agate_ladder.kit import read_layers
from agate_ladder.line import decks, foster, solve
from agate_ladder.line.crosssection import EPS0, SILICON_PERMITTIVITY, SILICON_RESISTIVITY_OHM_M, CrossSection
from agate_ladder.line.crosssection import Filament, ShuntMesh
from agate_ladder.line.foster import FosterError, SeriesFoster, ShuntFoster

POINTS = 59
LIMIT = foster.POLE_LIMIT_RAD_S


def relative(found, expected):
    return np.abs(found - expected) / np.abs(expected)


@pytest.fixture(scope="session")
def met5_narrow(nominal):
    return CrossSection(nominal["met5"], 1.6)


@pytest.fixture(scope="session")
def met3_ss():
    record = read_layers("hrhc", 100.0)["met3"]
    return CrossSection(record, record.min_width_um)


@pytest.fixture(scope="module", params=["met1", "met5_wide", "met3_ss"])
def forms(request):
    section = request.getfixturevalue(request.param)
    series, shunt = foster.series_foster(section), foster.shunt_foster(section)
    return {"section": section, "series": series, "shunt": shunt,
            "series_cut": foster.truncate(series), "shunt_cut": foster.truncate(shunt)}


@pytest.fixture(scope="module")
def runs(forms, tmp_path_factory):
    section = forms["section"]
    folder = tmp_path_factory.mktemp(section.name)
    found = {}
    for name, deck in [("series", decks.series_deck(section)), ("shunt", decks.shunt_deck(section)),
                       ("series_foster", foster.series_deck(forms["series"])),
                       ("shunt_foster", foster.shunt_deck(forms["shunt"])),
                       ("series_cut", foster.series_deck(forms["series_cut"].form)),
                       ("shunt_cut", foster.shunt_deck(forms["shunt_cut"].form))]:
        vectors = spice.run(deck, folder, name, points=POINTS)
        found[name] = vectors["v(sig_in)"] if name.startswith("series") else -vectors["i(vdrive)"]
        found["frequency"] = vectors["frequency"].real
    return found


# exact forms against the direct NumPy solution
@pytest.mark.parametrize("name", ["met1", "met5_narrow", "met5_wide"])
def test_series_form_meets_numpy(name, request):
    section = request.getfixturevalue(name)
    form = foster.series_foster(section)
    direct = solve.loop_impedance(section, foster.BAND_HZ)
    assert np.max(relative(form.impedance(foster.BAND_HZ), direct)) < 1e-9


@pytest.mark.parametrize("name", ["met1", "met5_narrow", "met5_wide"])
def test_shunt_form_meets_numpy(name, request):
    section = request.getfixturevalue(name)
    form = foster.shunt_foster(section)
    direct = solve.shunt_admittance(section, foster.BAND_HZ)
    assert np.max(relative(form.admittance(foster.BAND_HZ), direct)) < 1e-9


def test_band_is_the_ngspice_sweep(runs):
    assert np.max(relative(foster.BAND_HZ, runs["frequency"])) < 1e-12


def test_series_limits_by_hand(met1):
    filaments, inductance = met1.series_network()
    form = foster.series_foster(met1)
    signal = np.array([f.group == "signal" for f in filaments])
    conductance = np.array([1 / f.resistance_per_m for f in filaments])
    assert form.resistance == pytest.approx(1 / conductance[signal].sum() + 1 / conductance[~signal].sum(), rel=1e-12)

    # pure-L loop through the inverse matrix, as solve.loop_impedance does with R = 0
    groups = np.column_stack([signal, ~signal]).astype(float)
    voltages = np.linalg.solve(groups.T @ np.linalg.inv(inductance) @ groups, [1.0, -1.0])
    assert form.inductance == pytest.approx(voltages[0] - voltages[1], rel=1e-9)


def test_shunt_limits_by_hand(met5_wide):
    form = foster.shunt_foster(met5_wide)
    low = form.capacitance + form.branch_capacitance.sum()
    assert low == pytest.approx(met5_wide.oxide_f_per_m + met5_wide.sidewall_f_per_m, rel=1e-9)
    silicon_pole = 1 / (EPS0 * SILICON_PERMITTIVITY * SILICON_RESISTIVITY_OHM_M)
    assert np.all(form.poles < silicon_pole)


def test_two_filament_loop_by_hand():
    resistivity = 2e-8
    filaments = [Filament("signal", "signal", (0.0, 1.0, 0.0, 1.0), resistivity),
                 Filament("return", "return_left", (3.0, 4.0, 0.0, 1.0), resistivity)]
    inductance = np.array([[5e-7, 3e-7], [3e-7, 6e-7]])
    form = foster.series_from_network("pair", filaments, inductance)
    assert form.resistance == pytest.approx(2 * resistivity / 1e-12, rel=1e-12)
    assert form.inductance == pytest.approx(5e-7 + 6e-7 - 2 * 3e-7, rel=1e-12)
    assert form.branch_count == 0


def test_one_node_mesh_by_hand():
    conductance, tau, oxide, sidewall = 2.0, 1.05e-11, 3e-11, 4e-12
    mesh = ShuntMesh(x_um=np.array([-1.0, 0.0, 1.0]), z_um=np.array([0.0, 1.0]),
                     branches=[(0, None, conductance, tau * conductance)], oxide={0: oxide}, sidewall_f_per_m=sidewall)
    form = foster.shunt_from_mesh("one_node", mesh)
    silicon = tau * conductance
    assert form.capacitance == pytest.approx(sidewall + oxide * silicon / (silicon + oxide), rel=1e-12)
    assert form.branch_capacitance == pytest.approx([oxide ** 2 / (silicon + oxide)], rel=1e-12)
    assert form.branch_resistance == pytest.approx([(silicon + oxide) ** 2 / (conductance * oxide ** 2)], rel=1e-12)


# ngspice AC of the full networks against the Foster decks
def test_untruncated_series_deck_matches_full_network(runs):
    assert np.all(relative(runs["series_foster"], runs["series"]) < 1e-6)


def test_untruncated_shunt_deck_matches_full_mesh(runs):
    assert np.all(relative(runs["shunt_foster"], runs["shunt"]) < 1e-6)


@pytest.mark.parametrize("kind", ["series", "shunt"])
def test_truncated_deck_within_limit_and_error_figure(runs, forms, kind):
    figure = np.max(relative(runs[f"{kind}_cut"], runs[kind]))
    assert figure < foster.TRUNCATION_LIMIT
    assert forms[f"{kind}_cut"].error == pytest.approx(figure, abs=1e-9)
    assert forms[f"{kind}_cut"].branches_after < forms[f"{kind}_cut"].branches_before


def test_half_segments_from_element_lines(forms, tmp_path):
    series, shunt = forms["series_cut"].form, forms["shunt_cut"].form
    lines = ["* two half segments from element lines", "Idrive 0 near dc 0 ac 1", "Vdrive sig 0 dc 0 ac 1"]
    lines += foster.series_elements(series, "a", "near", "mid", 250.0)
    lines += foster.series_elements(series, "b", "mid", "0", 250.0)
    lines += foster.shunt_elements(shunt, "a", "sig", 250.0)
    lines += foster.shunt_elements(shunt, "b", "sig", 250.0)
    lines += [".control", "set filetype=binary", "ac dec 20 50meg 40g", "write $RAW v(near) i(vdrive)", ".endc", ".end"]
    vectors = spice.run("\n".join(lines) + "\n", tmp_path, "halves", points=POINTS)
    frequency = vectors["frequency"].real
    assert np.max(relative(vectors["v(near)"], series.impedance(frequency) * 500e-6)) < 1e-9
    assert np.max(relative(-vectors["i(vdrive)"], shunt.admittance(frequency) * 500e-6)) < 1e-9


# elements
@pytest.mark.parametrize("change", [{"resistance": -1.0}, {"inductance": float("nan")}, {"resistance": 0.0},
                                    {"section_resistance": [1e3, -1e3]}, {"section_inductance": [1e-9, np.inf]}])
def test_series_element_not_positive_fails(change):
    values = dict(line="synthetic_w1", resistance=1e4, inductance=3e-7,
                  section_resistance=[1e3, 2e3], section_inductance=[1e-9, 2e-9])
    with pytest.raises(FosterError, match="synthetic_w1.*not positive and finite"):
        SeriesFoster(**(values | change))


@pytest.mark.parametrize("change", [{"capacitance": -1e-10}, {"branch_resistance": [float("nan"), 1e3]},
                                    {"branch_capacitance": [1e-15, 0.0]}])
def test_shunt_element_not_positive_fails(change):
    values = dict(line="synthetic_w1", capacitance=1e-10, branch_resistance=[1e2, 1e3],
                  branch_capacitance=[1e-11, 1e-15])
    with pytest.raises(FosterError, match="synthetic_w1.*not positive and finite"):
        ShuntFoster(**(values | change))


def test_unequal_element_counts_fail():
    with pytest.raises(FosterError, match="2 section resistances for 1 inductances"):
        SeriesFoster("synthetic_w1", 1e4, 3e-7, [1e3, 2e3], [1e-9])


def test_real_forms_have_positive_finite_elements(forms):
    for form in (forms["series"], forms["shunt"], forms["series_cut"].form, forms["shunt_cut"].form):
        values = [value for value in dataclasses.asdict(form).values() if not isinstance(value, str)]
        assert all(np.all(np.isfinite(value) & (np.asarray(value) > 0)) for value in values)


# truncation rule
@pytest.mark.parametrize("reverse", [False, True])
def test_series_pole_limit_just_inside_and_past(reverse):
    poles = [LIMIT * (1 - 1e-9), LIMIT * (1 + 1e-9)]
    inductance = [1e-9, 2e-9]
    if reverse:
        poles, inductance = poles[::-1], inductance[::-1]
    form = SeriesFoster("synthetic_w1", 1e4, 3e-7, np.multiply(poles, inductance), inductance)
    folded, _ = foster.fold_far_poles(form, form.impedance(foster.BAND_HZ), budget=np.inf)
    inside = int(np.argmin(poles))
    assert folded.branch_count == 1
    assert folded.section_inductance[0] == inductance[inside]
    assert folded.inductance == 3e-7 + inductance[1 - inside]
    assert folded.resistance == 1e4


@pytest.mark.parametrize("reverse", [False, True])
def test_shunt_pole_limit_just_inside_and_past(reverse):
    poles = [LIMIT * (1 - 1e-9), LIMIT * (1 + 1e-9)]
    capacitance = [1e-15, 2e-15]
    if reverse:
        poles, capacitance = poles[::-1], capacitance[::-1]
    form = ShuntFoster("synthetic_w1", 1e-10, 1 / np.multiply(poles, capacitance), capacitance)
    folded, _ = foster.fold_far_poles(form, form.admittance(foster.BAND_HZ), budget=np.inf)
    inside = int(np.argmin(poles))
    assert folded.branch_count == 1
    assert folded.branch_capacitance[0] == capacitance[inside]
    assert folded.capacitance == 1e-10 + capacitance[1 - inside]


def test_pole_rule_keeps_every_shunt_branch(forms):
    shunt = forms["shunt"]
    folded, spent = foster.fold_far_poles(shunt, shunt.admittance(foster.BAND_HZ), budget=np.inf)
    assert folded.branch_count == shunt.branch_count
    assert spent == 0.0


def shunt_branch_costs(form, index):
    s = 2j * np.pi * foster.BAND_HZ
    scale = np.abs(form.admittance(foster.BAND_HZ))
    branch = s * form.branch_capacitance[index] / (1 + s * form.branch_resistance[index] * form.branch_capacitance[index])
    drop = np.max(np.abs(branch) / scale)
    fold = np.max(np.abs(branch - s * form.branch_capacitance[index]) / scale)
    return drop, fold


def test_reduction_budget_just_inside_and_past():
    form = ShuntFoster("synthetic_w1", 1e-10, [1 / (2 * np.pi * 5e9 * 1e-14)], [1e-14])
    cost = min(shunt_branch_costs(form, 0))
    reference = form.admittance(foster.BAND_HZ)
    reduced, spent = foster.reduce_small(form, reference, budget=cost * (1 + 1e-9))
    assert reduced.branch_count == 0
    assert spent == pytest.approx(cost, rel=1e-12)
    reduced, spent = foster.reduce_small(form, reference, budget=cost * (1 - 1e-9))
    assert reduced.branch_count == 1
    assert spent == 0.0


def test_reduction_counts_what_was_spent_before():
    form = ShuntFoster("synthetic_w1", 1e-10, [1 / (2 * np.pi * 5e9 * 1e-14)], [1e-14])
    cost = min(shunt_branch_costs(form, 0))
    reference = form.admittance(foster.BAND_HZ)
    assert foster.reduce_small(form, reference, budget=2 * cost, spent=cost * (1 - 1e-9))[0].branch_count == 0
    assert foster.reduce_small(form, reference, budget=2 * cost, spent=cost * (1 + 1e-9))[0].branch_count == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_cheapest_change_first(reverse):
    # a small branch above the band and a large one below it, a thousandfold apart in pole
    resistance = [1 / (2 * np.pi * 1e12 * 1e-16), 1 / (2 * np.pi * 1e9 * 1e-13)]
    capacitance = [1e-16, 1e-13]
    if reverse:
        resistance, capacitance = resistance[::-1], capacitance[::-1]
    form = ShuntFoster("synthetic_w1", 1e-10, resistance, capacitance)
    small = int(np.argmin(capacitance))
    drop_small, fold_small = shunt_branch_costs(form, small)
    drop_large, fold_large = shunt_branch_costs(form, 1 - small)
    assert fold_small < min(drop_small, drop_large, fold_large)

    reduced, _ = foster.reduce_small(form, form.admittance(foster.BAND_HZ), budget=fold_small * (1 + 1e-9))
    assert reduced.branch_count == 1
    assert reduced.branch_capacitance[0] == capacitance[1 - small]
    assert reduced.capacitance == 1e-10 + capacitance[small]


@pytest.mark.parametrize("pole_hz, folds_into", [(1e6, "resistance"), (2e12, "inductance")])
def test_series_section_folds_into_the_cheaper_term(pole_hz, folds_into):
    form = SeriesFoster("synthetic_w1", 1e4, 3e-7, [2 * np.pi * pole_hz * 1e-9], [1e-9])
    reduced, _ = foster.reduce_small(form, form.impedance(foster.BAND_HZ), budget=1.0)
    assert reduced.branch_count == 0
    expected = {"resistance": (1e4 + form.section_resistance[0], 3e-7), "inductance": (1e4, 3e-7 + 1e-9)}[folds_into]
    assert (reduced.resistance, reduced.inductance) == pytest.approx(expected, rel=1e-15)


@pytest.mark.parametrize("pole_hz, dropped", [(1e6, True), (1e12, False)])
def test_shunt_branch_dropped_or_folded(pole_hz, dropped):
    form = ShuntFoster("synthetic_w1", 1e-10, [1 / (2 * np.pi * pole_hz * 1e-15)], [1e-15])
    reduced, _ = foster.reduce_small(form, form.admittance(foster.BAND_HZ), budget=1.0)
    assert reduced.branch_count == 0
    assert reduced.capacitance == pytest.approx(1e-10 if dropped else 1e-10 + 1e-15, rel=1e-15)


def test_error_limit_just_inside_and_past():
    form = SeriesFoster("synthetic_w1", 1e4, 3e-7, [], [])
    inside = foster.TRUNCATION_LIMIT * (1 - 1e-9)
    assert foster.require_within_limit(form, inside) == inside
    for past in (foster.TRUNCATION_LIMIT, foster.TRUNCATION_LIMIT * (1 + 1e-9), float("nan")):
        with pytest.raises(FosterError, match="synthetic_w1: the truncated series Foster form"):
            foster.require_within_limit(form, past)


def test_far_section_past_the_budget_is_kept():
    # the section just past the pole limit carries most of the loop inductance, so its fold
    # would cost about a hundredth of the response at the top of the band
    form = SeriesFoster("synthetic_w1", 1e3, 1e-9, [LIMIT * 1.001 * 1e-6], [1e-6])
    cut = foster.truncate(form)
    assert (cut.far, cut.folded, cut.branches_after) == (1, 0, 1)
    assert cut.spent == 0.0
    assert cut.error == 0.0


def test_truncation_past_limit_names_the_line():
    form = SeriesFoster("synthetic_w1", 1e3, 1e-9, [LIMIT * 1.001 * 1e-6], [1e-6])
    with pytest.raises(FosterError, match="synthetic_w1: the truncated series Foster form is off by"):
        foster.truncate(form, budget=1.0)


def far_fold_costs(form):
    """Each section's cost of folding into L_inf, worked from R L s / (R + s L) - s L = -s^2 L^2 / (R + s L)."""
    s = 2j * np.pi * foster.BAND_HZ[:, None]
    resistance, inductance = form.section_resistance, form.section_inductance
    change = -(s * inductance) ** 2 / (resistance + s * inductance)
    return np.max(np.abs(change) / np.abs(form.impedance(foster.BAND_HZ))[:, None], axis=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_far_fold_budget_just_inside_and_past(reverse):
    # two sections above the pole limit, the second with ten times the first's inductance
    poles = np.array([2.0, 3.0]) * LIMIT
    inductance = np.array([1e-12, 1e-11])
    if reverse:
        poles, inductance = poles[::-1], inductance[::-1]
    form = SeriesFoster("synthetic_w1", 1e4, 3e-7, poles * inductance, inductance)
    reference = form.impedance(foster.BAND_HZ)
    costs = far_fold_costs(form)
    cheap = int(np.argmin(costs))
    assert costs[1 - cheap] > 2 * costs[cheap]

    folded, spent = foster.fold_far_poles(form, reference, budget=costs[cheap] * (1 + 1e-9))
    assert folded.branch_count == 1
    assert folded.section_inductance[0] == inductance[1 - cheap]
    assert folded.inductance == 3e-7 + inductance[cheap]
    assert spent == pytest.approx(costs[cheap], rel=1e-9)

    folded, spent = foster.fold_far_poles(form, reference, budget=costs[cheap] * (1 - 1e-9))
    assert folded.branch_count == 2
    assert spent == 0.0

    folded, spent = foster.fold_far_poles(form, reference, budget=costs.sum() * (1 + 1e-9))
    assert folded.branch_count == 0
    assert folded.inductance == pytest.approx(3e-7 + inductance.sum(), rel=1e-15)
    assert spent == pytest.approx(costs.sum(), rel=1e-9)

    folded, _ = foster.fold_far_poles(form, reference, budget=costs.sum() * (1 - 1e-9))
    assert folded.branch_count == 1
    assert folded.section_inductance[0] == inductance[1 - cheap]


def test_far_fold_counts_what_was_spent_before():
    form = SeriesFoster("synthetic_w1", 1e4, 3e-7, [2 * LIMIT * 1e-12], [1e-12])
    reference = form.impedance(foster.BAND_HZ)
    cost = far_fold_costs(form)[0]
    assert foster.fold_far_poles(form, reference, budget=2 * cost, spent=cost * (1 - 1e-9))[0].branch_count == 0
    assert foster.fold_far_poles(form, reference, budget=2 * cost, spent=cost * (1 + 1e-9))[0].branch_count == 1


def test_met3_at_ss_folds_within_the_budget(met3_ss):
    form = foster.series_foster(met3_ss)
    reference = form.impedance(foster.BAND_HZ)

    # every far pole folded, as the fold did before it was counted, costs 1.145e-4 alone
    everything, _ = foster.fold_far_poles(form, reference, budget=np.inf)
    assert foster.truncation_error(form, everything) == pytest.approx(1.145e-4, rel=1e-3)

    cut = foster.truncate(form)
    assert 0 < cut.folded < cut.far
    assert cut.error <= cut.spent <= foster.REDUCTION_BUDGET
    assert cut.error < foster.TRUNCATION_LIMIT
    assert f"summed cost {cut.spent:.2e} of the 1e-05 budget" in cut.summary()


@pytest.mark.parametrize("change, worst", [({"resistance": 1.01e4}, 0), ({"inductance": 3.03e-7}, -1)])
def test_truncation_error_is_the_band_maximum(change, worst):
    full = SeriesFoster("synthetic_w1", 1e4, 3e-7, [], [])
    other = dataclasses.replace(full, **change)
    errors = relative(other.impedance(foster.BAND_HZ), full.impedance(foster.BAND_HZ))
    assert int(np.argmax(errors)) == worst % POINTS
    assert foster.truncation_error(full, other) == errors.max()


def test_summary_names_counts_and_error(forms):
    cut = forms["series_cut"]
    text = cut.summary()
    assert forms["section"].name in text
    assert f"{cut.branches_before} branches, {cut.branches_after} after truncation" in text
    assert f"({cut.folded} of {cut.far} far poles folded)" in text
    assert f"summed cost {cut.spent:.2e} of the 1e-05 budget" in text
    assert f"off by {cut.error:.2e} over the band" in text


def test_summed_cost_bounds_the_error(forms):
    for kind in ("series_cut", "shunt_cut"):
        cut = forms[kind]
        assert cut.error <= cut.spent * (1 + 1e-9) <= foster.REDUCTION_BUDGET * (1 + 1e-9)


# garbled inputs
def test_indefinite_inductance_matrix_fails(met1):
    filaments, inductance = met1.series_network()
    garbled = inductance.copy()
    garbled[0, 0] = -garbled[0, 0]
    with pytest.raises(FosterError, match="not positive definite"):
        foster.series_from_network("met1_w0.14", filaments, garbled)


def test_asymmetric_inductance_matrix_fails(met1):
    filaments, inductance = met1.series_network()
    garbled = inductance.copy()
    garbled[0, 1] *= 1.001
    with pytest.raises(FosterError, match="not symmetric"):
        foster.series_from_network("met1_w0.14", filaments, garbled)


def test_inductance_matrix_with_nan_or_wrong_shape_fails(met1):
    filaments, inductance = met1.series_network()
    garbled = inductance.copy()
    garbled[3, 3] = np.nan
    with pytest.raises(FosterError, match="not finite"):
        foster.series_from_network("met1_w0.14", filaments, garbled)
    with pytest.raises(FosterError, match="shape"):
        foster.series_from_network("met1_w0.14", filaments[:-1], inductance)


def test_loop_without_return_or_with_unknown_group_fails(met1):
    filaments, inductance = met1.series_network()
    signal_only = [dataclasses.replace(f, group="signal") for f in filaments]
    with pytest.raises(FosterError, match="needs signal and return"):
        foster.series_from_network("met1_w0.14", signal_only, inductance)
    renamed = [dataclasses.replace(filaments[0], group="vss")] + filaments[1:]
    with pytest.raises(FosterError, match="neither signal nor return"):
        foster.series_from_network("met1_w0.14", renamed, inductance)


def test_empty_oxide_map_fails(met1):
    mesh = met1.shunt_mesh()
    mesh.oxide = {}
    with pytest.raises(FosterError, match="no oxide nodes"):
        foster.shunt_from_mesh("met1_w0.14", mesh)


def test_oxide_node_outside_the_mesh_fails(met1):
    mesh = met1.shunt_mesh()
    mesh.oxide[mesh.node_count] = 1e-15
    with pytest.raises(FosterError, match="outside"):
        foster.shunt_from_mesh("met1_w0.14", mesh)


@pytest.mark.parametrize("outside", [-1, 2])
def test_silicon_branch_node_outside_the_mesh_fails(outside):
    # two mesh nodes, so node 2 is the first index past the end
    mesh = ShuntMesh(x_um=np.array([-1.0, 0.0, 1.0, 2.0]), z_um=np.array([0.0, 1.0]),
                     branches=[(0, None, 2.0, 2.1e-11), (0, 1, 2.0, 2.1e-11), (1, outside, 2.0, 2.1e-11)],
                     oxide={0: 3e-11})
    assert mesh.node_count == 2
    with pytest.raises(FosterError, match="silicon branch node .* outside the 2 mesh nodes"):
        foster.shunt_from_mesh("two_nodes", mesh)
    mesh.branches[-1] = (1, None, 2.0, 2.1e-11)
    assert foster.shunt_from_mesh("two_nodes", mesh).capacitance > 0


def test_silicon_branch_with_another_time_constant_fails(met1):
    mesh = met1.shunt_mesh()
    node_a, node_b, conductance, capacitance = mesh.branches[5]
    mesh.branches[5] = (node_a, node_b, conductance, capacitance * 1.01)
    with pytest.raises(FosterError, match="not one ratio"):
        foster.shunt_from_mesh("met1_w0.14", mesh)


def test_mesh_without_ground_or_branches_fails():
    floating = ShuntMesh(x_um=np.array([-1.0, 0.0, 1.0, 2.0]), z_um=np.array([0.0, 1.0]),
                         branches=[(0, 1, 2.0, 2.1e-11)], oxide={0: 3e-11})
    with pytest.raises(FosterError, match="singular"):
        foster.shunt_from_mesh("floating", floating)
    floating.branches = []
    with pytest.raises(FosterError, match="no silicon branches"):
        foster.shunt_from_mesh("floating", floating)


# writers
def values_by_name(lines):
    return {line.split()[0]: float(line.split()[-1]) for line in lines}


def test_element_values_scale_with_length():
    series = SeriesFoster("synthetic_w1", 1e4, 3e-7, [1e3, 2e3], [1e-9, 3e-9])
    shunt = ShuntFoster("synthetic_w1", 1e-10, [1e2, 1e3], [1e-11, 1e-15])
    found = values_by_name(foster.series_elements(series, "x", "a", "b", 250.0))
    assert found["Rx_s0"] == pytest.approx(1e4 * 250e-6, rel=1e-15)
    assert found["Lx_s0"] == pytest.approx(3e-7 * 250e-6, rel=1e-15)
    # sections in falling resistance
    assert found["Rx_s1"] == pytest.approx(2e3 * 250e-6, rel=1e-15)
    assert found["Lx_s2"] == pytest.approx(1e-9 * 250e-6, rel=1e-15)
    found = values_by_name(foster.shunt_elements(shunt, "x", "a", 125.0))
    assert found["Cx_p0"] == pytest.approx(1e-10 * 125e-6, rel=1e-15)
    assert found["Rx_p2"] == pytest.approx(1e3 / 125e-6, rel=1e-15)
    assert found["Cx_p2"] == pytest.approx(1e-15 * 125e-6, rel=1e-15)


def test_element_names_and_inner_nodes_are_unique(forms):
    series, shunt = forms["series"], forms["shunt"]
    lines = (foster.series_elements(series, "g1", "n0", "n1", 10.0) + foster.shunt_elements(shunt, "g1", "n1", 5.0)
             + foster.shunt_elements(shunt, "g2", "n1", 5.0) + foster.series_elements(series, "g2", "n1", "n2", 10.0))
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names)) == 2 * (2 * series.branch_count + 2) + 2 * (2 * shunt.branch_count + 1)
    inner = {node for line in lines for node in line.split()[1:3] if node not in ("n0", "n1", "n2", "0")}
    assert all(node.startswith(("g1_", "g2_")) for node in inner)


@pytest.mark.parametrize("prefix, node, length_um", [("a b", "n", 1.0), ("", "n", 1.0), ("x-1", "n", 1.0),
                                                     ("x", "", 1.0), ("x", "n 1", 1.0), ("x", "n", 0.0),
                                                     ("x", "n", -5.0), ("x", "n", float("nan"))])
def test_bad_prefix_node_or_length_fails(prefix, node, length_um):
    series = SeriesFoster("synthetic_w1", 1e4, 3e-7, [], [])
    shunt = ShuntFoster("synthetic_w1", 1e-10, [], [])
    with pytest.raises(FosterError):
        foster.series_elements(series, prefix, node, "0", length_um)
    with pytest.raises(FosterError):
        foster.shunt_elements(shunt, prefix, node, length_um)


def test_decks_scale_by_segment_length(met1):
    form = foster.truncate(foster.series_foster(met1)).form
    deck = foster.series_deck(form, 40.0)
    assert "40 um segment in Foster form, met1_w0.14" in deck
    assert values_by_name(deck.splitlines()[3:4]) == pytest.approx({"Rf_s0": form.resistance * 40e-6}, rel=1e-15)
    assert deck.splitlines()[3].split()[1:3] == ["sig_in", "f_s0"]
    shunt = foster.shunt_foster(met1)
    line = foster.shunt_deck(shunt, 40.0).splitlines()[4]
    assert line.split()[:3] == ["Cf_p0", "sig", "0"]
    assert float(line.split()[3]) == pytest.approx(shunt.capacitance * 40e-6, rel=1e-15)
