import math
from pathlib import Path

import numpy as np
import pytest

from agate_ladder import flow
from agate_ladder.extract import cascade, lumped, parameters
from agate_ladder.kit import read_kit
from agate_ladder.timing import solver
from agate_ladder.timing.solver import Comparison, Drive, EdgeCheck, SolverError
from agate_ladder.timing.waveform import WaveformError
from agate_ladder.views import ladder

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RC = (CASES / "solver_rc.sp").read_text()
RLC = (CASES / "solver_rlc.sp").read_text()
VDD = 1.8
LOAD_F = 10e-15
# 1 / omega0 of the RLC section with its load, sqrt(1 nH x 1 pF)
RLC_TAU = math.sqrt(1e-9 * 1e-12)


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
    found = solver.simulate(RC, drive)
    assert found.modes == 1
    assert found.fastest_s == pytest.approx(tau, rel=1e-9)

    def step_integral(at):
        return VDD * (at - tau * (1 - np.exp(-at / tau)))

    far = ramp_response(step_integral, found.time_s, 100e-12, 50e-12)
    near = found.source_v - 900 * (found.source_v - far) / 1000
    # 3.7e-15 of the swing was measured at the written points
    assert np.max(np.abs(found.far_v - far)) < 1e-12 * VDD
    assert np.max(np.abs(found.near_v - near)) < 1e-12 * VDD


# R_t = 10 ohm source + 10 ohm R1, L1 = 1 nH, C_t = 990 fF + 10 fF load = 1 pF, so
# alpha = R_t / 2 L1 = 1e10 /s, omega0 = 1 / sqrt(L1 C_t) = 3.162e10 /s and the far end rings at
# omega_d = sqrt(omega0^2 - alpha^2) = 3e10 /s.
ALPHA = 1e10
OMEGA_D = math.sqrt(1 / RLC_TAU ** 2 - ALPHA ** 2)


def rlc_step(at):
    """s(t) = V (1 - exp(-alpha t) (cos omega_d t + alpha / omega_d sin omega_d t))"""
    return VDD * (1 - np.exp(-ALPHA * at) * (np.cos(OMEGA_D * at) + ALPHA / OMEGA_D * np.sin(OMEGA_D * at)))


def rlc_step_integral(at):
    """S(t) = V (t - (2 alpha + exp(-alpha t) ((omega_d - alpha^2 / omega_d) sin omega_d t
                                              - 2 alpha cos omega_d t)) / omega0^2)"""
    swing = (OMEGA_D - ALPHA ** 2 / OMEGA_D) * np.sin(OMEGA_D * at) - 2 * ALPHA * np.cos(OMEGA_D * at)
    return VDD * (at - (2 * ALPHA + np.exp(-ALPHA * at) * swing) * RLC_TAU ** 2)


def test_rlc_section_against_closed_form():
    found = solver.simulate(RLC, ramp(50e-12, 50e-12, 10.0, 1e-9))
    assert found.modes == 2
    assert found.fastest_s == pytest.approx(RLC_TAU, rel=1e-9)
    far = ramp_response(rlc_step_integral, found.time_s, 50e-12, 50e-12)
    assert far.max() > 1.3 * VDD
    # 2.6e-15 of the swing was measured
    assert np.max(np.abs(found.far_v - far)) < 1e-12 * VDD


def test_critically_damped_section_against_closed_form():
    # R_t = 2 sqrt(L1 / C_t), so both poles sit at -alpha = -omega0 = -3.162e10 /s and the pencil
    # is defective. Step response s(t) = V (1 - exp(-alpha t) (1 + alpha t)), and its integral
    #   S(t) = V (t - 2 / alpha (1 - exp(-alpha t)) + t exp(-alpha t)).
    alpha = 1 / RLC_TAU

    def step_integral(at):
        return VDD * (at - 2 / alpha * (1 - np.exp(-alpha * at)) + at * np.exp(-alpha * at))

    found = solver.simulate((CASES / "solver_rlc_critical.sp").read_text(), ramp(50e-12, 20e-12, 10.0, 1e-9))
    far = ramp_response(step_integral, found.time_s, 50e-12, 20e-12)
    # 1.2e-8 off in the modal checks, and 1.3e-8 of the swing off here
    assert np.max(np.abs(found.far_v - far)) < 1e-6 * VDD
    # no overshoot when critically damped
    assert found.far_v.max() <= VDD * (1 + 1e-6)


def test_near_end_without_capacitance_follows_its_divider():
    # near is a node without capacitance in solver_rlc.sp, so it is folded into the state and
    # written as the source less the drop across the source: u - 10 ohm x i_L, where i_L charges
    # the 1 pF at the far end, C_t dv/dt, and dv/dt of a ramp response is a difference of steps.
    found = solver.simulate(RLC, ramp(50e-12, 50e-12, 10.0, 1e-9))
    slope = ramp_response(lambda at: rlc_step(at) * 50e-12, found.time_s, 50e-12, 50e-12) / 50e-12
    expected = found.source_v - 10.0 * 1e-12 * slope
    assert np.max(np.abs(found.near_v - expected)) < 1e-12 * VDD


def test_elmore_delay_and_check_window():
    system = solver.build(solver.parse_subcircuit(RC), 900.0, LOAD_F)
    assert solver.elmore_delay(system) == pytest.approx(200e-12, rel=1e-9)
    drive = solver.check_drive(RC, resistance_ohm=900.0)
    half = solver.RAMP_S + solver.TIME_CONSTANTS * 200e-12
    assert drive.times_s[3] - drive.times_s[1] == pytest.approx(half, rel=1e-9)
    assert drive.stop_s - drive.times_s[3] == pytest.approx(half, rel=1e-9)


def test_the_sparse_elmore_delay_is_the_dense_one():
    # the RC case by hand is 200 ps behind 900 ohm; the RLC case has a DC gain below one
    for text, ohm in ((RC, 900.0), (RC, 10.0), (RLC, 50.0)):
        netlist = solver.parse_subcircuit(text)
        dense = solver.elmore_delay(solver.build(netlist, ohm, LOAD_F))
        assert solver.far_elmore_delay(netlist, ohm, LOAD_F) == pytest.approx(dense, rel=1e-12)
    assert solver.far_elmore_delay(solver.parse_subcircuit(RC), 900.0, LOAD_F) == pytest.approx(200e-12, rel=1e-9)


@pytest.mark.parametrize("case, fastest", [("solver_rlc_fast_side.sp", 1e-12), ("solver_rlc_slow_side.sp", RLC_TAU)])
@pytest.mark.parametrize("reverse", [False, True])
def test_fastest_time_constant_is_the_least_in_either_order(case, fastest, reverse):
    lines = (CASES / case).read_text().splitlines()
    body = [line for line in lines if line[:1] in ("R", "L", "C")]
    if reverse:
        body.reverse()
    text = "\n".join([*lines[:3], *body, lines[-1]]) + "\n"
    system = solver.build(solver.parse_subcircuit(text), 10.0, LOAD_F)
    assert solver.modes(system).fastest_s == pytest.approx(fastest, rel=1e-9)


# written points

def midpoint_error(found, exact):
    middle = (found.time_s[1:] + found.time_s[:-1]) / 2
    return np.max(np.abs((found.far_v[1:] + found.far_v[:-1]) / 2 - exact(middle)))


@pytest.mark.parametrize("fraction", [solver.INTERPOLATION_FRACTION, 1e-2])
def test_straight_lines_between_points_stay_within_the_fraction(monkeypatch, fraction):
    # The spacing comes from a bound on the curvature, so the worst midpoint must lie within the
    # fraction and not far inside it (0.96 of it was measured at 1e-4).
    monkeypatch.setattr(solver, "INTERPOLATION_FRACTION", fraction)
    found = solver.simulate(RLC, ramp(50e-12, 50e-12, 10.0, 1e-9))
    worst = midpoint_error(found, lambda at: ramp_response(rlc_step_integral, at, 50e-12, 50e-12))
    assert 0.5 * fraction * VDD < worst <= fraction * VDD


def test_points_follow_the_fraction_as_its_square_root(monkeypatch):
    counts = []
    for fraction in (1e-4, 1e-6):
        monkeypatch.setattr(solver, "INTERPOLATION_FRACTION", fraction)
        counts.append(solver.simulate(RLC, ramp(50e-12, 50e-12, 10.0, 1e-9)).time_s.size)
    assert 8 < counts[1] / counts[0] < 12


def test_points_land_on_the_source_corners_and_the_stop():
    drive = Drive((20e-12, 70e-12, 90e-12, 400e-12, 2e-9), (0.0, VDD, VDD, 0.0, 0.0), 10.0, LOAD_F, 1e-9)
    found = solver.simulate(RLC, drive)
    for corner in (0.0, 20e-12, 70e-12, 90e-12, 400e-12, 1e-9):
        assert corner in found.time_s
    assert found.time_s[-1] == 1e-9
    assert np.all(np.diff(found.time_s) > 0)
    assert np.array_equal(found.source_v, drive.voltage(found.time_s))


def test_pieces_end_at_the_stop_and_hold_before_the_first_corner():
    drive = Drive((100e-12, 150e-12, 2e-9, 2.001e-9), (0.0, VDD, VDD, 0.0), 900.0, LOAD_F, 1e-9)
    corners, lengths, levels, slopes = drive.pieces()
    assert list(corners) == [0.0, 100e-12, 150e-12, 1e-9]
    assert list(levels) == [0.0, 0.0, VDD]
    assert slopes == pytest.approx([0.0, VDD / 50e-12, 0.0])
    assert lengths == pytest.approx([100e-12, 50e-12, 850e-12])


def test_source_that_never_moves_stays_at_its_level():
    drive = Drive((0.0, 1e-10), (VDD, VDD), 10.0, LOAD_F, 0.5e-9)
    found = solver.simulate(RLC, drive)
    assert np.allclose(found.far_v, VDD, rtol=0, atol=1e-12)
    assert np.allclose(found.near_v, VDD, rtol=0, atol=1e-12)
    assert found.time_s.size < 10


def test_blocks_of_points_give_the_same_waveforms(monkeypatch):
    drive = ramp(50e-12, 50e-12, 10.0, 1e-9)
    whole = solver.simulate(RLC, drive)
    # two modes, so blocks of three points
    monkeypatch.setattr(solver, "BLOCK_VALUES", 7)
    split = solver.simulate(RLC, drive)
    assert np.array_equal(split.time_s, whole.time_s)
    assert np.allclose(split.far_v, whole.far_v, rtol=0, atol=1e-15)
    assert np.allclose(split.near_v, whole.near_v, rtol=0, atol=1e-15)


def test_run_of_max_points_runs_and_one_fewer_fails(monkeypatch):
    drive = ramp(50e-12, 50e-12, 10.0, 1e-9)
    count = solver.simulate(RLC, drive).time_s.size
    monkeypatch.setattr(solver, "MAX_POINTS", count)
    assert solver.simulate(RLC, drive).time_s.size == count
    monkeypatch.setattr(solver, "MAX_POINTS", count - 1)
    with pytest.raises(SolverError, match=f"more than {count - 1} points"):
        solver.simulate(RLC, drive)


def test_piece_that_needs_only_its_end_point_fails_with_no_point_left():
    # a mode whose curvature allows one straight line over the whole piece
    decays, weights = np.array([1e10]), np.array([1.0])
    assert list(solver._piece_times(1e-9, decays, weights, 1e-4, 1)) == [1e-9]
    with pytest.raises(SolverError, match="more than"):
        solver._piece_times(1e-9, decays, weights, 1e-4, 0)


# modal checks

def critical_modes():
    return solver.modes(solver.build(solver.parse_subcircuit((CASES / "solver_rlc_critical.sp").read_text()), 10.0, LOAD_F))


def test_modal_error_just_inside_the_tolerance_runs_and_just_past_fails(monkeypatch):
    committed = solver.MODAL_TOLERANCE
    error = critical_modes().error
    # 1.2e-8 was measured, and the ladders give 1e-11 or less
    assert 1e-12 < error < committed
    monkeypatch.setattr(solver, "MODAL_TOLERANCE", error)
    assert critical_modes().error == error
    monkeypatch.setattr(solver, "MODAL_TOLERANCE", error * (1 - 1e-6))
    with pytest.raises(SolverError, match="off the matrices"):
        critical_modes()


def test_ladder_modes_are_far_inside_the_tolerance():
    # the RLC section's poles are well apart, and its modal error is rounding
    system = solver.build(solver.parse_subcircuit(RLC), 10.0, LOAD_F)
    assert solver.modes(system).error < 1e-12


def test_mode_that_never_decays_fails():
    with pytest.raises(SolverError, match="does not decay"):
        solver.simulate((CASES / "solver_undamped_tank.sp").read_text(), ramp(100e-12, 50e-12, 100.0, 1e-9))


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
    assert not Comparison("case", 100, 4, 1e-12, 10, 0.1, edges, 0.1, 0.1).within_bounds
    assert Comparison("case", 100, 4, 1e-12, 10, 0.1, (inside, inside), 0.1, 0.1).within_bounds
    assert not Comparison("case", 100, 4, 1e-12, 10, 0.6, (inside, inside), 0.1, 0.1).within_bounds


def test_speedup_is_ngspice_over_the_solver():
    assert Comparison("case", 100, 4, 1e-12, 10, 0.1, (), 0.004, 0.12).speedup == pytest.approx(30)
    assert Comparison("case", 100, 4, 1e-12, 10, 0.1, (), 0.12, 0.004).speedup == pytest.approx(1 / 30)


@pytest.mark.parametrize("runs", [0, -1, 1.5, True, None])
def test_timing_runs_that_are_not_a_count_fail(runs):
    with pytest.raises(SolverError, match="timing runs"):
        solver.run_solver(RC, ramp(100e-12, 50e-12, 900.0, 1e-9), runs)


@pytest.mark.parametrize("durations", [(0.5, 0.2, 0.9), (0.2, 0.9, 0.5), (0.9, 0.5, 0.2)])
def test_timing_takes_the_least_of_the_runs_in_any_order(monkeypatch, durations):
    marks = np.concatenate([[start, start + duration] for start, duration in zip((0.0, 1.0, 2.0), durations)])
    clock = iter(marks)
    monkeypatch.setattr(solver.time, "perf_counter", lambda: next(clock))
    found, seconds = solver.run_solver(RC, ramp(100e-12, 50e-12, 900.0, 1e-9), 3)
    assert seconds == pytest.approx(0.2)
    assert found.modes == 1


# ngspice

def line_ladders(tmp_path_factory, layer, width, counts=None):
    """Type-I ladders at 500 and 8000 um, with the committed rule's N unless counts gives it by length."""
    records, _ = read_kit("nominal", 25.0)
    section = flow.LineSpec(layer, width).section(records)
    data = parameters.measure(section, tmp_path_factory.mktemp(f"{layer}_line"), layer)
    cell = lumped.extract_cell(data, "I", layer)
    rule = cascade.read_rules(ROOT / "agate_ladder" / "data" / "cascade_rule.toml")[(section.layer, section.width_um)]
    counts = counts or {length: rule.cells(length) for length in (500.0, 8000.0)}
    return {length: ladder.ladder_subcircuit(cell, length, count, section.layer, section.width_um)
            for length, count in counts.items()}


# The cases below were set on the ladders of the former rule, max(2, N_t), and keep its counts.
FORMER_COUNTS = {"met1": {500.0: 2, 8000.0: 8}, "met5": {500.0: 2, 8000.0: 2}}


@pytest.fixture(scope="module")
def met1_ladders(tmp_path_factory):
    return line_ladders(tmp_path_factory, "met1", "min", FORMER_COUNTS["met1"])


@pytest.fixture(scope="module")
def met1_written(tmp_path_factory):
    return line_ladders(tmp_path_factory, "met1", "min")


def test_met1_ladder_matches_ngspice(met1_ladders, tmp_path):
    found = solver.compare_with_ngspice(met1_ladders[500.0], solver.check_drive(met1_ladders[500.0]), tmp_path)
    assert [edge.sense for edge in found.edges] == ["rise", "fall"]
    assert found.waveform_error_pct <= solver.WAVEFORM_BOUND_PCT
    for edge in found.edges:
        assert abs(edge.delay_error_s) <= edge.delay_bound_s
        assert abs(edge.slew_error_s) <= edge.slew_bound_s
    assert found.within_bounds
    # a frequency-flat met1 cell: N + 1 ladder nodes, N + 1 shunt nodes and N inductors
    assert found.modes == 8 and found.points > 100
    assert found.solver_s > 0 and found.ngspice_s > 0


def test_written_met1_ladder_at_500_um_matches_ngspice(met1_written, tmp_path):
    text = met1_written[500.0]
    cells = int(solver.parse_subcircuit(text).name.rsplit("_n", 1)[1])
    found = solver.compare_with_ngspice(text, solver.check_drive(text), tmp_path, runs=1)
    assert found.within_bounds
    assert cells >= 16 and found.modes == 3 * cells + 2


def test_met1_at_8000_um_behind_100_ohm_follows_a_1_ps_ramp(met1_ladders, tmp_path):
    # The far end does not see L1 / R1 of a cell (0.27 ps), so it sets no points. 1094 points were
    # written, with the waveform within 0.0095 % of the swing and the edges within 0.2 % of their
    # bound.
    text = met1_ladders[8000.0]
    found = solver.compare_with_ngspice(text, solver.check_drive(text, resistance_ohm=100.0, ramp_s=1e-12), tmp_path)
    assert found.modes == 26 and found.points < 5000
    assert found.waveform_error_pct <= solver.WAVEFORM_BOUND_PCT
    assert found.within_bounds


# met5 at 4 um behind 100 ohm, where fast ramps excite the line's fastest modes

@pytest.fixture(scope="module")
def met5_ladders(tmp_path_factory):
    return line_ladders(tmp_path_factory, "met5", 4.0, FORMER_COUNTS["met5"])


@pytest.fixture(scope="module")
def met5_written(tmp_path_factory):
    return line_ladders(tmp_path_factory, "met5", 4.0)


def test_met5_at_8000_um_behind_100_ohm_follows_a_1_ps_ramp(met5_ladders, tmp_path):
    # 1.65 % of the swing off ngspice when one trapezoidal step a time constant (1.94 ps) set the
    # step, and 0.0092 % here
    text = met5_ladders[8000.0]
    found = solver.compare_with_ngspice(text, solver.check_drive(text, resistance_ohm=100.0, ramp_s=1e-12), tmp_path)
    assert found.waveform_error_pct <= solver.WAVEFORM_BOUND_PCT
    assert found.within_bounds


def test_written_met5_ladder_at_8000_um_behind_100_ohm_follows_a_1_ps_ramp(met5_written, tmp_path):
    # The written ladder of 64 cells rings at its far end behind 100 ohm, so the far end crosses
    # 20 % of the swing more than once and its edges are not measured; the waveform is compared.
    text = met5_written[8000.0]
    drive = solver.check_drive(text, resistance_ohm=100.0, ramp_s=1e-12)
    solved, _ = solver.run_solver(text, drive, runs=1)
    vectors, _ = solver.run_ngspice(text, drive, tmp_path, runs=1)
    reference_time = vectors["time"].real
    difference = np.interp(reference_time, solved.time_s, solved.far_v) - vectors["v(far)"].real
    assert 100 * np.max(np.abs(difference)) / solver.SWING_V <= solver.WAVEFORM_BOUND_PCT
    with pytest.raises(WaveformError, match="not monotonic"):
        solver.compare("met5 at 8000 um", drive, solved, 1.0, vectors, 1.0)


@pytest.mark.parametrize("fraction, within", [(solver.INTERPOLATION_FRACTION, True), (4e-3, False)])
def test_met5_at_500_um_needs_the_interpolation_fraction(met5_ladders, tmp_path, monkeypatch, fraction, within):
    # A 50 ps ramp behind 1 kohm into 100 fF gives a far-end delay of 134 ps and a slew of 272 ps.
    # The worst edge was 6.1 % of its bound at the committed 1e-4 (502 points), 37 % at 1e-3, 99 %
    # at 2e-3 and 230 % at 4e-3 (84 points), with the waveform within 0.33 % of the swing throughout.
    text = met5_ladders[500.0]
    drive = solver.check_drive(text, resistance_ohm=1e3, load_f=100e-15, ramp_s=50e-12)
    monkeypatch.setattr(solver, "INTERPOLATION_FRACTION", fraction)
    found = solver.compare_with_ngspice(text, drive, tmp_path, runs=1)
    assert found.within_bounds == within
    assert (max(edge.worst_pct_of_bound for edge in found.edges) > 100) != within
