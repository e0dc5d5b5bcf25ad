import math

import numpy as np
import pytest

from agate_ladder import flow
from agate_ladder.extract import lumped, parameters
from agate_ladder.kit import read_kit
from agate_ladder.timing import solver
from agate_ladder.timing.solver import Drive, SolverError
from agate_ladder.views import ladder

VDD = 1.8
LOAD_F = 10e-15
EXTREMES = [(10.0, 10e-12), (2e3, 200e-12)]


def line_cell(tmp_path_factory, layer, width):
    records, _ = read_kit("nominal", 25.0)
    section = flow.LineSpec(layer, width).section(records)
    data = parameters.measure(section, tmp_path_factory.mktemp(f"{layer}_line"), layer)
    return section, lumped.extract_cell(data, "I", layer)


@pytest.fixture(scope="module")
def met1(tmp_path_factory):
    section, cell = line_cell(tmp_path_factory, "met1", "min")
    return lambda length, cells: ladder.ladder_subcircuit(cell, length, cells, section.layer, section.width_um)


@pytest.fixture(scope="module")
def met5_cell(tmp_path_factory):
    return line_cell(tmp_path_factory, "met5", 4.0)


@pytest.fixture(scope="module")
def met5(met5_cell):
    section, cell = met5_cell
    return lambda length, cells: ladder.ladder_subcircuit(cell, length, cells, section.layer, section.width_um)


def dense_at(text, drive, found):
    """The whole ladder's modal solution at the written points of another run."""
    whole = solver.modes(solver.build(solver.parse_subcircuit(text), drive.resistance_ohm, drive.load_f))
    corners = drive.pieces()[0]
    times = [found.time_s[(found.time_s > start) & (found.time_s <= end)] - start
             for start, end in zip(corners, corners[1:])]
    time_s, far, near = solver._values(whole, drive, solver._plan(whole, drive), times)
    assert np.array_equal(time_s, found.time_s)
    return far, near


def worst_difference(text, drive, found):
    far, near = dense_at(text, drive, found)
    return max(np.max(np.abs(found.far_v - far)), np.max(np.abs(found.near_v - near))) / drive.swing_v


def whole_figures(text, resistance_ohm, load_f):
    """DC gains of the far and near ends and the far end's first moment, by NumPy on the dense
    matrices of the whole ladder."""
    system = solver.build(solver.parse_subcircuit(text), resistance_ohm, load_f)
    steady = np.linalg.solve(system.conductance, system.drive)
    moment = np.linalg.solve(system.conductance, system.capacitance @ steady)
    return steady[system.far], steady[system.near], moment[system.far]


def reduced_figures(found):
    gains = (found.rows @ (-found.inputs / found.rates)).real + found.direct
    return gains[0], gains[1], (found.rows[0] @ (found.inputs / found.rates ** 2)).real


# which path

@pytest.mark.parametrize("cells, reduced", [(32, False), (33, True)])
def test_ladders_of_32_and_33_cells_take_their_own_path(met1, cells, reduced):
    text = met1(8000.0, cells)
    drive = solver.check_drive(text)
    prepared = solver.prepare(text, drive.fastest_segment_s)
    assert prepared.cells == cells
    assert (prepared.reduction is not None) == reduced
    found = prepared.simulate(drive)
    # 33 cells have 101 states, so orders 8, 16 and 32 are tried and 64 is past half of them
    assert [order for order, _ in found.orders] == ([8, 16, 32] if reduced else [])
    assert worst_difference(text, drive, found) < 1e-12


@pytest.mark.parametrize("cells", [1, 2, 32, 33])
def test_cells_of_written_ladders_are_counted_in_both_forms(met5_cell, cells):
    section, cell = met5_cell
    for write in (ladder.ladder_subcircuit, ladder.paper_subcircuit):
        netlist = solver.parse_subcircuit(write(cell, 2000.0, cells, section.layer, section.width_um))
        assert solver.cell_count(netlist) == cells
        reverse = solver.Netlist(netlist.name, netlist.elements[::-1])
        assert solver.cell_count(reverse) == cells


def test_netlist_without_a_series_path_counts_no_cell():
    text = ".subckt gap near far ref\nR1 near ref 100.0\nC1 near far 1e-15\nR2 far ref 100.0\n.ends gap\n"
    assert solver.cell_count(solver.parse_subcircuit(text)) == 0


# against the whole ladder

@pytest.mark.parametrize("resistance_ohm, ramp_s, orders", [(*EXTREMES[0], [[8, 16, 32]]),
                                                           (*EXTREMES[1], [[8, 16, 32], [8, 16, 32, 64]])])
def test_met5_at_8000_um_agrees_with_the_whole_ladder(met5, resistance_ohm, ramp_s, orders):
    # Behind 2 kohm the stop sits at a margin: the moves at 16 and 32 (4.4e-3 and 6.2e-4 on one
    # machine) predict an order of 256, and on another machine 128, which tries 64 first.
    # No reduced order up to half of the 258 states settles to 1e-5 of the swing (orders 64 and
    # 128 moved by 4.6e-2 and 1.1e-2 behind 10 ohm, 1.1e-4 and 5.0e-5 behind 2 kohm), and the
    # move falls by a factor of 4 to 9 a doubling, so the whole ladder is solved once the orders
    # tried show that it would need more than 129.
    text = met5(8000.0, 64)
    drive = solver.check_drive(text, resistance_ohm=resistance_ohm, ramp_s=ramp_s)
    found = solver.simulate(text, drive)
    assert found.states == 258 and not found.reduced
    assert [order for order, _ in found.orders] in orders
    assert worst_difference(text, drive, found) < 1e-5


@pytest.mark.xfail(strict=True, reason="listed miss: the reduced model of met5 at 4 um and 8000 um (64 cells) does "
                                      "not settle to 1e-5 of the swing within half its 258 states")
@pytest.mark.parametrize("resistance_ohm, ramp_s", EXTREMES)
def test_met5_at_8000_um_is_reduced(met5, resistance_ohm, ramp_s):
    text = met5(8000.0, 64)
    found = solver.simulate(text, solver.check_drive(text, resistance_ohm=resistance_ohm, ramp_s=ramp_s))
    assert found.reduced


@pytest.mark.parametrize("resistance_ohm, ramp_s", EXTREMES)
def test_met1_at_8000_um_reduced_agrees_with_the_whole_ladder(met1, resistance_ohm, ramp_s):
    # 1.2e-6 of the swing was measured behind 2 kohm and 5.9e-11 behind 10 ohm
    text = met1(8000.0, 256)
    drive = solver.check_drive(text, resistance_ohm=resistance_ohm, ramp_s=ramp_s)
    found = solver.simulate(text, drive)
    assert found.reduced and found.states == 770
    assert found.modes <= 128
    assert worst_difference(text, drive, found) < 1e-5


# one reduction for a sweep

def test_one_reduction_serves_both_extremes_in_either_order(met1):
    text = met1(8000.0, 48)
    drives = {key: solver.check_drive(text, resistance_ohm=key[0], ramp_s=key[1]) for key in EXTREMES}
    fastest = min(drive.fastest_segment_s for drive in drives.values())
    found = []
    for order in (EXTREMES, EXTREMES[::-1]):
        reduction = solver.Reduction(solver.parse_subcircuit(text), fastest)
        found.append({key: reduction.solve(drives[key]) for key in order})
    for key, drive in drives.items():
        first, second = found[0][key], found[1][key]
        assert first.reduced and first.orders == second.orders
        assert np.array_equal(first.far_v, second.far_v) and np.array_equal(first.near_v, second.near_v)
        assert worst_difference(text, drive, first) < 1e-5
    # each source sets its own order
    assert found[0][EXTREMES[0]].orders != found[0][EXTREMES[1]].orders


def test_ramps_behind_one_resistance_share_the_reduced_modes(met1, monkeypatch):
    text = met1(8000.0, 48)
    drives = [solver.check_drive(text, resistance_ohm=100.0, ramp_s=ramp) for ramp in (10e-12, 30e-12, 200e-12)]
    other = solver.check_drive(text, resistance_ohm=200.0, ramp_s=30e-12)
    fastest = min(drive.fastest_segment_s for drive in drives)
    fresh = [solver.Reduction(solver.parse_subcircuit(text), fastest).solve(drive) for drive in [*drives, other]]
    calls = []
    real = solver.modes
    monkeypatch.setattr(solver, "modes", lambda system: calls.append(system.conductance.shape[0]) or real(system))
    shared = solver.Reduction(solver.parse_subcircuit(text), fastest)
    found = [shared.solve(drive) for drive in [*drives, other]]
    for own, single in zip(found, fresh):
        assert own.orders == single.orders and np.array_equal(own.far_v, single.far_v)
    # each order is decomposed once for the three ramps, and again for the other resistance
    first = [order for order, _ in found[0].orders]
    assert calls[:len(first)] == first and len(calls) == len(set(order for item in found[:3] for order, _ in item.orders)) + len(found[3].orders)


def test_source_just_past_the_band_is_refused(met1):
    text = met1(8000.0, 48)
    drive = solver.check_drive(text, resistance_ohm=10.0, ramp_s=10e-12)
    netlist = solver.parse_subcircuit(text)
    assert solver.Reduction(netlist, drive.fastest_segment_s).solve(drive).reduced
    with pytest.raises(SolverError, match="past the band"):
        solver.Reduction(netlist, drive.fastest_segment_s * (1 + 1e-9)).solve(drive)


def test_reduction_for_a_slow_band_refuses_a_fast_source(met1):
    text = met1(8000.0, 48)
    slow = solver.check_drive(text, resistance_ohm=2e3, ramp_s=200e-12)
    reduction = solver.Reduction(solver.parse_subcircuit(text), slow.fastest_segment_s)
    assert reduction.solve(slow).reduced
    with pytest.raises(SolverError, match=r"fastest segment \(10 ps\) lies past the band"):
        reduction.solve(solver.check_drive(text, resistance_ohm=10.0, ramp_s=10e-12))


@pytest.mark.parametrize("fastest", [0.0, -1e-12, math.nan, math.inf, True, None])
def test_band_that_is_not_positive_fails(met1, fastest):
    with pytest.raises(SolverError, match="not positive"):
        solver.prepare(met1(8000.0, 48), fastest)


def test_sweep_shares_one_reduction_and_matches_single_runs(met1):
    text = met1(8000.0, 48)
    drives = [solver.check_drive(text, resistance_ohm=ohm, ramp_s=ramp) for ohm, ramp in EXTREMES]
    swept, seconds = solver.run_sweep(text, drives, runs=1)
    assert seconds > 0
    fastest = min(drive.fastest_segment_s for drive in drives)
    for drive, found in zip(drives, swept):
        single = solver.Reduction(solver.parse_subcircuit(text), fastest).solve(drive)
        assert found.orders == single.orders
        assert np.array_equal(found.far_v, single.far_v) and np.array_equal(found.near_v, single.near_v)
    with pytest.raises(SolverError, match="no source"):
        solver.run_sweep(text, [])


# the reduced model's own checks

@pytest.mark.parametrize("length, cells, orders", [(8000.0, 48, (8, 16, 32, 64)), (8000.0, 256, (8, 64, 128))])
def test_reduced_dc_gains_and_first_moment_equal_the_whole_ladder(met1, length, cells, orders):
    text = met1(length, cells)
    reduction = solver.Reduction(solver.parse_subcircuit(text), 10e-12)
    for resistance_ohm in (10.0, 2e3):
        whole = whole_figures(text, resistance_ohm, LOAD_F)
        for order in orders:
            found = solver.modes(reduction.system(order, resistance_ohm, LOAD_F))
            far, near, moment = reduced_figures(found)
            assert abs(far - whole[0]) <= 1e-9 and abs(near - whole[1]) <= 1e-9
            assert abs(moment / whole[2] - 1) <= 1e-9


def test_met5_reduced_dc_gains_and_first_moment_equal_the_whole_ladder(met5):
    text = met5(8000.0, 64)
    reduction = solver.Reduction(solver.parse_subcircuit(text), 10e-12)
    whole = whole_figures(text, 10.0, LOAD_F)
    for order in (8, 32, 128):
        far, near, moment = reduced_figures(solver.modes(reduction.system(order, 10.0, LOAD_F)))
        assert abs(far - whole[0]) <= 1e-9 and abs(near - whole[1]) <= 1e-9
        assert abs(moment / whole[2] - 1) <= 1e-9


def test_reduced_error_just_inside_the_tolerance_runs_and_just_past_fails(met1, monkeypatch):
    text = met1(8000.0, 48)
    drive = solver.check_drive(text)
    reduction = solver.Reduction(solver.parse_subcircuit(text), drive.fastest_segment_s)
    found = solver.modes(reduction.system(64, drive.resistance_ohm, drive.load_f))
    error = reduction.check(found, drive.resistance_ohm, drive.load_f)
    assert 0 < error < solver.REDUCED_TOLERANCE
    monkeypatch.setattr(solver, "REDUCED_TOLERANCE", error)
    assert reduction.check(found, drive.resistance_ohm, drive.load_f) == error
    assert solver.simulate(text, drive).reduced
    monkeypatch.setattr(solver, "REDUCED_TOLERANCE", error * (1 - 1e-6))
    with pytest.raises(SolverError, match="off the whole ladder"):
        reduction.check(found, drive.resistance_ohm, drive.load_f)


@pytest.mark.parametrize("line, cells", [("met1", 256), ("met5", 64)])
def test_basis_is_real_and_orthonormal_and_the_reduced_model_passive(met1, met5, line, cells):
    text = {"met1": met1, "met5": met5}[line](8000.0, cells)
    reduction = solver.Reduction(solver.parse_subcircuit(text), 10e-12)
    vectors = reduction.basis(128)
    assert vectors.shape[1] == 128 and np.isrealobj(vectors)
    assert np.max(np.abs(vectors.T @ vectors - np.eye(128))) < 1e-12
    system = reduction.system(128, 10.0, LOAD_F)
    capacitance, conductance = system.capacitance, system.conductance
    assert np.max(np.abs(capacitance - capacitance.T)) <= 1e-12 * np.max(np.abs(capacitance))
    assert np.min(np.linalg.eigvalsh(capacitance)) > 0
    symmetric = (conductance + conductance.T) / 2
    assert np.min(np.linalg.eigvalsh(symmetric)) >= -1e-12 * np.max(np.abs(symmetric))


# limits

def test_order_criterion_just_past_falls_back_and_just_inside_settles(met1, monkeypatch):
    # 48 cells have 146 states, so 64 is the last order within half of them
    text = met1(8000.0, 48)
    drive = solver.check_drive(text)
    found = solver.simulate(text, drive)
    order, movement = found.orders[-1]
    assert found.reduced and order == 64 and movement < solver.ORDER_TOLERANCE
    monkeypatch.setattr(solver, "ORDER_TOLERANCE", movement * (1 + 1e-9))
    assert solver.simulate(text, drive).orders[-1] == (64, movement)
    monkeypatch.setattr(solver, "ORDER_TOLERANCE", movement)
    whole = solver.simulate(text, drive)
    assert not whole.reduced and whole.modes == 146
    assert [order for order, _ in whole.orders] == [8, 16, 32, 64]


@pytest.mark.parametrize("cells, states, reduced", [(42, 128, True), (41, 125, False)])
def test_order_at_half_the_states_runs_and_just_past_falls_back(met1, cells, states, reduced):
    text = met1(8000.0, cells)
    drive = solver.check_drive(text)
    found = solver.simulate(text, drive)
    assert found.states == states and found.reduced == reduced
    assert [order for order, _ in found.orders] == ([8, 16, 32, 64] if reduced else [8, 16, 32])
    assert worst_difference(text, drive, found) < 1e-5


def test_order_that_never_settles_falls_back_to_the_whole_ladder(met5, monkeypatch):
    monkeypatch.setattr(solver, "ORDER_TOLERANCE", 0.0)
    text = met5(8000.0, 64)
    drive = solver.check_drive(text)
    found = solver.simulate(text, drive)
    assert not found.reduced and found.modes == 258
    assert [order for order, _ in found.orders] == [8, 16, 32]
    whole = solver.response(solver.modes(solver.build(solver.parse_subcircuit(text), drive.resistance_ohm,
                                                      drive.load_f)), drive)
    assert np.array_equal(found.far_v, whole.far_v) and np.array_equal(found.near_v, whole.near_v)


@pytest.mark.parametrize("order, earlier, latest, settles", [
    (32, 1e-3, 1e-4, 64),           # one doubling at a tenth a doubling reaches 1e-5
    (32, 1e-3, 1.0001e-4, 128),     # just past it needs a second
    (32, 1e-3, 0.9999e-5, 32),      # already settled
    (32, 1e-3, 1e-3, math.inf),     # no fall
    (32, 1e-3, 2e-3, math.inf),     # a rise
    (32, 3.25e-3 / 0.158, 3.25e-3, 512),    # met5 at 8000 um behind 1 kohm, after order 32
])
def test_settling_order_extrapolates_the_fall_a_doubling(order, earlier, latest, settles):
    assert solver.settling_order(order, earlier, latest) == settles


@pytest.mark.parametrize("earlier, latest", [(math.nan, 1e-4), (1e-3, math.nan), (0.0, 1e-4), (1e-3, -1e-4),
                                             (math.inf, 1e-4)])
def test_settling_order_of_garbled_moves_fails(earlier, latest):
    with pytest.raises(SolverError):
        solver.settling_order(32, earlier, latest)


@pytest.mark.parametrize("reverse", [False, True])
def test_movement_is_the_larger_of_the_two_ends_in_either_order(reverse):
    still, moved = np.zeros(3), np.array([0.0, 3.6e-5, -1e-6])
    ends = (still, moved) if not reverse else (moved, still)
    assert solver._movement(*ends, np.zeros(3), np.zeros(3), 1.8) == pytest.approx(2e-5)


@pytest.mark.parametrize("times, fastest", [
    ((0.0, 1e-10, 1.1e-10, 5e-10, 5.5e-10), 1e-11),
    ((0.0, 1e-10, 1.5e-10, 5e-10, 5.1e-10), 1e-11),
])
def test_fastest_segment_is_the_shortest_moving_piece_in_either_order(times, fastest):
    drive = Drive(times, (0.0, 0.0, VDD, VDD, 0.0), 10.0, LOAD_F, 1e-9)
    assert drive.fastest_segment_s == pytest.approx(fastest, rel=1e-9)


def test_fastest_segment_of_a_source_at_rest_or_cut_by_the_stop():
    assert Drive((0.0, 1e-10), (VDD, VDD), 10.0, LOAD_F, 0.5e-9).fastest_segment_s == 0.5e-9
    cut = Drive((0.0, 1e-10, 2e-10), (0.0, 0.0, VDD), 10.0, LOAD_F, 1.2e-10)
    assert cut.fastest_segment_s == pytest.approx(2e-11, rel=1e-9)


# garbled input

def test_empty_ladder_fails():
    with pytest.raises(SolverError, match="no complete .subckt"):
        solver.prepare("", 10e-12)


def test_long_ladder_with_a_garbled_line_fails(met1):
    lines = met1(8000.0, 40).splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("L1_20 "))
    lines[index] = lines[index].rsplit(" ", 1)[0]
    with pytest.raises(SolverError, match="not 'name node node value'"):
        solver.simulate("\n".join(lines), solver.check_drive(met1(8000.0, 40)))


def test_long_ladder_with_a_floating_node_fails(met1):
    text = met1(8000.0, 40)
    drive = solver.check_drive(text)
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("R1_20 ", "L1_20 ")))
    with pytest.raises(SolverError, match="no DC path"):
        solver.simulate(cut, drive)
