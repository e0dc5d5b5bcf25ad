import math
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse.linalg

from agate_ladder import flow
from agate_ladder.extract import cascade, lumped, parameters
from agate_ladder.kit import read_kit
from agate_ladder.timing import solver
from agate_ladder.timing.solver import Comparison, Drive, EdgeCheck, SolverError
from agate_ladder.views import ladder

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RC = (CASES / "solver_rc.sp").read_text()
RLC = (CASES / "solver_rlc.sp").read_text()
VDD = 1.8
LOAD_F = 10e-15
# 1 / omega0 of the RLC section with its load, sqrt(1 nH x 1 pF)
RLC_TAU = math.sqrt(1e-9 * 1e-12)
# a ramp long enough that the section's time constant, not the source, sets the step
SLOW_RAMP_S = 2e-9


def ramp(start_s, duration_s, resistance_ohm, stop_s):
    return Drive((0.0, start_s, start_s + duration_s), (0.0, 0.0, VDD), resistance_ohm, LOAD_F, stop_s)


def ramp_response(step_integral, time_s, start_s, duration_s):
    """A ramp is a step of slope V / T at its start less one at its end."""
    def integral(at):
        return np.where(at > 0, step_integral(np.maximum(at, 0)), 0.0)
    return (integral(time_s - start_s) - integral(time_s - start_s - duration_s)) / duration_s


# closed forms

def test_rc_section_against_closed_form():
    # The source's 900 ohm and R1's 100 ohm charge C1 (190 fF) and the 10 fF load, so the far end
    # is one pole with tau = 1000 ohm x 200 fF = 200 ps. Its step response is V (1 - exp(-t / tau))
    # and the integral of that is S(t) = V (t - tau (1 - exp(-t / tau))). The near end divides the
    # source and the far end by the two resistances.
    tau = 1000 * 200e-15
    drive = ramp(100e-12, 50e-12, 900.0, 2e-9)
    found = solver.simulate(RC, drive, 1e-12)
    assert found.fastest_s == pytest.approx(tau, rel=1e-9)

    def step_integral(at):
        return VDD * (at - tau * (1 - np.exp(-at / tau)))

    far = ramp_response(step_integral, found.time_s, 100e-12, 50e-12)
    near = found.source_v - 900 * (found.source_v - far) / 1000
    # trapezoidal error is near (h / tau)^2 / 12 of the swing, 2e-6 here
    assert np.max(np.abs(found.far_v - far)) < 1e-5 * VDD
    assert np.max(np.abs(found.near_v - near)) < 1e-5 * VDD


def test_rlc_section_against_closed_form():
    # R_t = 10 ohm source + 10 ohm R1, L1 = 1 nH, C_t = 990 fF + 10 fF load = 1 pF, so
    # alpha = R_t / 2 L1 = 1e10 /s, omega0 = 1 / sqrt(L1 C_t) = 3.162e10 /s and the far end rings at
    # omega_d = sqrt(omega0^2 - alpha^2) = 3e10 /s. Step response:
    #   s(t) = V (1 - exp(-alpha t) (cos omega_d t + alpha / omega_d sin omega_d t))
    # and its integral:
    #   S(t) = V (t - (2 alpha + exp(-alpha t) ((omega_d - alpha^2 / omega_d) sin omega_d t
    #                                          - 2 alpha cos omega_d t)) / omega0^2)
    alpha, omega0 = 1e10, 1 / RLC_TAU
    omega_d = math.sqrt(omega0 ** 2 - alpha ** 2)
    drive = ramp(50e-12, 50e-12, 10.0, 1e-9)

    def step_integral(at):
        decay = np.exp(-alpha * at)
        swing = (omega_d - alpha ** 2 / omega_d) * np.sin(omega_d * at) - 2 * alpha * np.cos(omega_d * at)
        return VDD * (at - (2 * alpha + decay * swing) / omega0 ** 2)

    errors = []
    for step in (1e-12, 0.25e-12):
        found = solver.simulate(RLC, drive, step)
        assert found.fastest_s == pytest.approx(1 / omega0, rel=1e-9)
        far = ramp_response(step_integral, found.time_s, 50e-12, 50e-12)
        assert far.max() > 1.3 * VDD
        errors.append(np.max(np.abs(found.far_v - far)))
    # 5.1e-6 of the swing was measured at 0.25 ps, and a quarter of the step cuts the error
    # by 16 because the rule is second order
    assert errors[1] < 2e-5 * VDD
    assert 12 < errors[0] / errors[1] < 20


def test_elmore_delay_and_check_window():
    system = solver.build(solver.parse_subcircuit(RC), 900.0, LOAD_F)
    assert solver.elmore_delay(system) == pytest.approx(200e-12, rel=1e-9)
    drive = solver.check_drive(RC, resistance_ohm=900.0)
    half = solver.RAMP_S + solver.TIME_CONSTANTS * 200e-12
    assert drive.times_s[3] - drive.times_s[1] == pytest.approx(half, rel=1e-9)
    assert drive.stop_s - drive.times_s[3] == pytest.approx(half, rel=1e-9)


def test_each_matrix_is_factorised_once(monkeypatch):
    factorised = []
    original = scipy.sparse.linalg.splu

    def counted(matrix, *args, **kwargs):
        factorised.append(matrix.shape)
        return original(matrix, *args, **kwargs)

    monkeypatch.setattr(scipy.sparse.linalg, "splu", counted)
    found = solver.simulate(RLC, ramp(50e-12, 100e-12, 10.0, 0.2e-9), 1e-12)
    assert len(found.time_s) == 201
    # DC point, backward Euler, trapezoidal
    assert len(factorised) == 3


@pytest.mark.parametrize("case, fastest", [("solver_rlc_fast_side.sp", 1e-12), ("solver_rlc_slow_side.sp", RLC_TAU)])
@pytest.mark.parametrize("reverse", [False, True])
def test_fastest_time_constant_is_the_least_in_either_order(case, fastest, reverse):
    lines = (CASES / case).read_text().splitlines()
    body = [line for line in lines if line[:1] in ("R", "L", "C")]
    if reverse:
        body.reverse()
    text = "\n".join([*lines[:3], *body, lines[-1]]) + "\n"
    system = solver.build(solver.parse_subcircuit(text), 10.0, LOAD_F)
    assert solver.fastest_time_constant(system) == pytest.approx(fastest, rel=1e-9)


# step limits

def test_step_just_inside_the_time_constant_count_runs():
    step = RLC_TAU / solver.STEPS_PER_TIME_CONSTANT * (1 - 1e-6)
    found = solver.simulate(RLC, ramp(50e-12, SLOW_RAMP_S, 10.0, 20 * step), step)
    assert found.step_s == step


def test_step_just_past_the_time_constant_count_fails():
    step = RLC_TAU / solver.STEPS_PER_TIME_CONSTANT * (1 + 1e-6)
    with pytest.raises(SolverError, match="fastest time constant .* fewer than"):
        solver.simulate(RLC, ramp(50e-12, SLOW_RAMP_S, 10.0, 20 * step), step)


def test_step_just_inside_the_segment_count_runs():
    step = 10e-12 / solver.STEPS_PER_SEGMENT * (1 - 1e-6)
    found = solver.simulate(RLC, ramp(50e-12, 10e-12, 10.0, 0.1e-9), step)
    assert found.step_s == step
    assert found.segment_s == pytest.approx(10e-12)


def test_step_just_past_the_segment_count_fails():
    step = 10e-12 / solver.STEPS_PER_SEGMENT * (1 + 1e-6)
    assert step < RLC_TAU / solver.STEPS_PER_TIME_CONSTANT
    with pytest.raises(SolverError, match="source's fastest segment .* fewer than"):
        solver.simulate(RLC, ramp(50e-12, 10e-12, 10.0, 0.1e-9), step)


@pytest.mark.parametrize("duration, expected", [(SLOW_RAMP_S, RLC_TAU / solver.STEPS_PER_TIME_CONSTANT),
                                                (10e-12, 10e-12 / solver.STEPS_PER_SEGMENT)])
def test_default_step_is_the_coarsest_that_both_counts_allow(duration, expected):
    found = solver.simulate(RLC, ramp(50e-12, duration, 10.0, 0.5e-9))
    assert found.step_s == pytest.approx(expected, rel=1e-9)
    assert found.fastest_s == pytest.approx(RLC_TAU, rel=1e-9)
    assert found.segment_s == pytest.approx(duration, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_fastest_segment_is_the_shortest_moving_one_in_either_order(reverse):
    # a 40 ps rise, a 5 ps hold, a 20 ps fall, a 1 ps hold and a 30 ps rise
    spans = [40e-12, 5e-12, 20e-12, 1e-12, 30e-12]
    levels = [0.0, VDD, VDD, 0.5, 0.5, VDD]
    if reverse:
        spans, levels = spans[::-1], levels[::-1]
    times = np.concatenate([[10e-12], 10e-12 + np.cumsum(spans)])
    drive = Drive(tuple(times), tuple(levels), 900.0, LOAD_F, 1e-9)
    assert drive.fastest_segment_s == pytest.approx(20e-12, rel=1e-9)


def test_segment_after_the_stop_sets_no_step():
    drive = Drive((0.0, 100e-12, 150e-12, 2e-9, 2.001e-9), (0.0, 0.0, VDD, VDD, 0.0), 900.0, LOAD_F, 1e-9)
    assert drive.fastest_segment_s == pytest.approx(50e-12, rel=1e-9)


def test_source_that_never_moves_leaves_the_step_to_the_circuit():
    drive = Drive((0.0, 1e-10), (VDD, VDD), 10.0, LOAD_F, 0.5e-9)
    assert drive.fastest_segment_s == math.inf
    found = solver.simulate(RLC, drive)
    assert found.step_s == pytest.approx(RLC_TAU / solver.STEPS_PER_TIME_CONSTANT, rel=1e-9)
    assert np.allclose(found.far_v, VDD)


@pytest.mark.parametrize("step", [0.0, -1e-12, math.nan, math.inf])
def test_step_that_is_no_step_fails(step):
    with pytest.raises(SolverError, match="step"):
        solver.simulate(RC, ramp(100e-12, 50e-12, 900.0, 1e-9), step)


def test_run_of_max_steps_runs_and_one_more_fails(monkeypatch):
    monkeypatch.setattr(solver, "MAX_STEPS", 100)
    found = solver.simulate(RC, ramp(10e-12, 60e-12, 900.0, 100e-12), 1e-12)
    assert len(found.time_s) == 101
    with pytest.raises(SolverError, match="more than 100"):
        solver.simulate(RC, ramp(10e-12, 60e-12, 900.0, 101e-12), 1e-12)


# garbled input

@pytest.mark.parametrize("case, message", [
    ("solver_unknown_element.sp", "not an R, L or C element"),
    ("solver_missing_pin.sp", "pins near far"),
    ("solver_unconnected_pin.sp", "no element reaches pin far"),
    ("solver_nan_value.sp", "not a plain number"),
    ("solver_negative_value.sp", "not positive"),
    ("solver_repeated_name.sp", "named twice"),
    ("solver_garbled_line.sp", "not 'name node node value'"),
    ("solver_unit_suffix.sp", "not a plain number"),
    ("solver_floating_node.sp", "no DC path"),
    ("solver_no_ends.sp", "no complete .subckt"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(SolverError, match=message):
        solver.simulate((CASES / case).read_text(), ramp(100e-12, 50e-12, 900.0, 1e-9))


@pytest.mark.parametrize("times, message", [
    ((0.0, 1e-10, 1e-10), "do not rise"),
    ((0.0, 2e-10, 1e-10), "do not rise"),
    ((-1e-12, 1e-10, 2e-10), "do not rise"),
    ((0.0, math.nan, 2e-10), "not finite"),
    ((0.0, 1e-10, math.inf), "not finite"),
])
def test_source_times_that_do_not_rise_fail(times, message):
    with pytest.raises(SolverError, match=message):
        Drive(times, (0.0, 0.0, VDD), 900.0, LOAD_F, 1e-9)


@pytest.mark.parametrize("times, volts, message", [
    ((0.0, 1e-10, 2e-10), (0.0, math.nan, VDD), "not finite"),
    ((0.0, 1e-10, 2e-10), (0.0, 0.0, -math.inf), "not finite"),
    ((0.0, 1e-10, 2e-10), (0.0, VDD), "equal lists"),
    ((0.0,), (0.0,), "two or more"),
])
def test_garbled_source_voltages_fail(times, volts, message):
    with pytest.raises(SolverError, match=message):
        Drive(times, volts, 900.0, LOAD_F, 1e-9)


@pytest.mark.parametrize("field", ["resistance_ohm", "load_f", "stop_s"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_source_values_that_are_not_positive_fail(field, value):
    values = {"resistance_ohm": 900.0, "load_f": LOAD_F, "stop_s": 1e-9, field: value}
    with pytest.raises(SolverError, match="not positive"):
        Drive((0.0, 1e-10, 2e-10), (0.0, 0.0, VDD), **values)


def test_edge_windows_join_a_kinked_ramp():
    drive = Drive((0, 1e-10, 2e-10, 3e-10, 1e-9, 1.1e-9), (0, 0, 1.0, VDD, VDD, 0), 900.0, LOAD_F, 2e-9)
    assert solver.edge_windows(drive) == [(1e-10, 1e-9, "rise", VDD), (1e-9, 2e-9, "fall", 0)]


# bounds

def test_edge_bound_is_the_larger_of_fraction_and_floor():
    assert EdgeCheck.bound(10e-12) == pytest.approx(0.1e-12)
    assert EdgeCheck.bound(100e-12) == pytest.approx(0.5e-12)
    assert EdgeCheck.bound(-100e-12) == pytest.approx(0.5e-12)


@pytest.mark.parametrize("delay_error, slew_error, expected", [(0.4e-12, 0.1e-12, 80.0), (0.2e-12, 0.8e-12, 320.0)])
def test_edge_takes_the_worse_of_delay_and_slew(delay_error, slew_error, expected):
    edge = EdgeCheck("rise", 100e-12, 50e-12, delay_error, slew_error)
    assert edge.worst_pct_of_bound == pytest.approx(expected)


@pytest.mark.parametrize("order", [0, 1])
def test_one_edge_out_of_bounds_fails_the_comparison(order):
    inside = EdgeCheck("rise", 100e-12, 50e-12, 0.1e-12, 0.05e-12)
    outside = EdgeCheck("fall", 100e-12, 50e-12, -0.6e-12, 0.0)
    edges = (inside, outside) if order == 0 else (outside, inside)
    assert not Comparison("case", 1e-12, 10, 1e-12, 50e-12, 10, 0.1, edges, 0.1, 0.1).within_bounds
    assert Comparison("case", 1e-12, 10, 1e-12, 50e-12, 10, 0.1, (inside, inside), 0.1, 0.1).within_bounds
    assert not Comparison("case", 1e-12, 10, 1e-12, 50e-12, 10, 0.6, (inside, inside), 0.1, 0.1).within_bounds


# ngspice

@pytest.fixture(scope="module")
def met1_ladder(tmp_path_factory):
    records, _ = read_kit("nominal", 25.0)
    section = flow.LineSpec("met1", "min").section(records)
    data = parameters.measure(section, tmp_path_factory.mktemp("met1_line"), "met1")
    cell = lumped.extract_cell(data, "I", "met1")
    rules = cascade.read_rules(ROOT / "agate_ladder" / "data" / "cascade_rule.toml")
    cells = rules[(section.layer, section.width_um)].cells(500.0)
    return ladder.ladder_subcircuit(cell, 500.0, cells, section.layer, section.width_um)


def test_met1_ladder_matches_ngspice(met1_ladder, tmp_path):
    found = solver.compare_with_ngspice(met1_ladder, solver.check_drive(met1_ladder), tmp_path)
    assert [edge.sense for edge in found.edges] == ["rise", "fall"]
    assert found.waveform_error_pct <= solver.WAVEFORM_BOUND_PCT
    for edge in found.edges:
        assert abs(edge.delay_error_s) <= edge.delay_bound_s
        assert abs(edge.slew_error_s) <= edge.slew_bound_s
    assert found.within_bounds
    assert found.step_s == pytest.approx(found.fastest_s / solver.STEPS_PER_TIME_CONSTANT)
    assert found.segment_s == pytest.approx(solver.RAMP_S)
    assert found.solver_s > 0 and found.ngspice_s > 0


# met5 at 4 um behind 100 ohm, where fast ramps excite the line's fastest modes

@pytest.fixture(scope="module")
def met5_ladders(tmp_path_factory):
    records, _ = read_kit("nominal", 25.0)
    section = flow.LineSpec("met5", 4.0).section(records)
    data = parameters.measure(section, tmp_path_factory.mktemp("met5_line"), "met5")
    cell = lumped.extract_cell(data, "I", "met5")
    rule = cascade.read_rules(ROOT / "agate_ladder" / "data" / "cascade_rule.toml")[(section.layer, section.width_um)]
    return {length: ladder.ladder_subcircuit(cell, length, rule.cells(length), section.layer, section.width_um)
            for length in (500.0, 8000.0)}


def test_met5_at_8000_um_behind_100_ohm_follows_a_1_ps_ramp(met5_ladders, tmp_path):
    # 1.65 % of the swing off ngspice at one step a time constant (1.94 ps) before the source set the step
    text = met5_ladders[8000.0]
    found = solver.compare_with_ngspice(text, solver.check_drive(text, resistance_ohm=100.0, ramp_s=1e-12), tmp_path)
    assert found.segment_s == pytest.approx(1e-12)
    assert found.step_s == pytest.approx(1e-12 / solver.STEPS_PER_SEGMENT)
    assert found.waveform_error_pct <= solver.WAVEFORM_BOUND_PCT
    assert found.within_bounds


@pytest.mark.parametrize("count, within", [(solver.STEPS_PER_SEGMENT, True), (16, False)])
def test_met5_at_500_um_behind_100_ohm_needs_the_segment_count(met5_ladders, tmp_path, monkeypatch, count, within):
    # A 14 ps ramp gives a far-end slew of 13.4 ps, whose bound is the 0.1 ps floor. The slew was
    # 0.036 ps off at 48 steps a segment and 0.28 ps off at 16, a step still finer than the 1.06 ps
    # time constant.
    text = met5_ladders[500.0]
    drive = solver.check_drive(text, resistance_ohm=100.0, ramp_s=14e-12)
    step = 14e-12 / count
    if count < solver.STEPS_PER_SEGMENT:
        with pytest.raises(SolverError, match="source's fastest segment"):
            solver.simulate(text, drive, step)
    monkeypatch.setattr(solver, "STEPS_PER_SEGMENT", count)
    found = solver.compare_with_ngspice(text, drive, tmp_path)
    assert found.step_s == pytest.approx(step) and step < found.fastest_s
    assert found.waveform_error_pct <= solver.WAVEFORM_BOUND_PCT
    assert found.within_bounds == within
