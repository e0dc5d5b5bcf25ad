import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from agate_ladder import cells, spice
from agate_ladder.charact import __main__ as charact_main
from agate_ladder.charact import bench, grid, kitcells, logic, tables
from agate_ladder.charact import cache as charact_cache
from agate_ladder.charact.bench import Job, Point, collect, measure_point, simulate, window
from agate_ladder.charact.kitcells import KitCellError, kit_sample
from agate_ladder.charact.liberty import file_name, write_liberty
from agate_ladder.charact.logic import (CharacterisationError, area_um2, arcs, arcs_of, evaluate,
                                        leakage_states)
from agate_ladder.charact.tables import characterise, characterise_all, pin_capacitance
from agate_ladder.flow import Corner, read_corners
from agate_ladder.timing.waveform import WaveformError

# Level-1 stand-ins under the kit's device names, so that failure paths run in a fraction of a
# second instead of paying the kit's model load. They are no model of any process.
STAND_INS = (
    ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15",
    "M0 d g s b standin_n w={w*1e-6} l={l*1e-6}",
    ".model standin_n nmos level=1 vto=0.45 kp=200e-6 lambda=0.05 tox=4e-9 cgso=3e-10 cgdo=3e-10 cj=1e-3",
    ".ends",
    ".subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15",
    "M0 d g s b standin_p w={w*1e-6} l={l*1e-6}",
    ".model standin_p pmos level=1 vto=-0.5 kp=80e-6 lambda=0.05 tox=4e-9 cgso=3e-10 cgdo=3e-10 cj=1e-3",
    ".ends",
)
STAND_IN_CORNER = Corner("nominal", 25.0, "tt", 1.8)
ROOT = Path(__file__).resolve().parent.parent


# cell logic

def test_each_input_has_one_arc_with_the_other_input_letting_it_through():
    nand = arcs_of("!(A&B)", ("A", "B"), "Y", "nand")
    nor = arcs_of("!(A|B)", ("A", "B"), "Y", "nor")
    assert [(arc.pin, arc.sense, arc.side) for arc in nand] == [
        ("A", "negative_unate", (("B", 1),)), ("B", "negative_unate", (("A", 1),))]
    assert [(arc.pin, arc.sense, arc.side) for arc in nor] == [
        ("A", "negative_unate", (("B", 0),)), ("B", "negative_unate", (("A", 0),))]
    assert arcs("agate_buf_2")[0].sense == "positive_unate"
    assert arcs("agate_inv_2")[0].sense == "negative_unate"


def test_an_input_that_never_reaches_the_output_is_refused():
    with pytest.raises(CharacterisationError, match="pin A reaches Y in 0 side states"):
        arcs_of("B", ("A", "B"), "Y", "wire")


@pytest.mark.parametrize("expression", ["!(A&", "A B", "A^B", "!(A&C)"])
def test_a_function_that_does_not_parse_fails(expression):
    with pytest.raises(CharacterisationError):
        evaluate(expression, {"A": 1, "B": 0})


def test_leakage_states_and_area_rule():
    assert [state.when for state in leakage_states("agate_inv_1")] == ["!A", "A"]
    assert [state.when for state in leakage_states("agate_nand2_1")] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    site = 0.46 * 2.72
    assert area_um2("agate_inv_1") == pytest.approx(2 * site)
    assert area_um2("agate_buf_8") == pytest.approx(10 * site)
    assert area_um2("agate_nor2_1") == pytest.approx(3 * site)


# axes and lookup

def test_geometric_axis_reaches_both_ends():
    axis = grid.geometric_axis(0.01, 25.0, 7, "slew")
    assert len(axis) == 7 and axis[0] == 0.01 and axis[-1] == 25.0
    ratios = np.diff(np.log(axis))
    assert np.allclose(ratios, ratios[0], rtol=1e-4)
    for first, last in ((0.01, 0.01), (0.0, 1.0), (1.0, 0.5), (0.01, float("nan"))):
        with pytest.raises(CharacterisationError):
            grid.geometric_axis(first, last, 7, "slew")


SLEWS = (0.1, 0.2, 0.5)
LOADS = (0.01, 0.03, 0.1)
VALUES = np.array([[1.0, 2.0, 4.0],
                   [1.5, 3.5, 7.0],
                   [2.5, 6.0, 13.0]])


def test_lookup_is_bilinear_off_grid_in_both_axes():
    # first cell: corners 1.0, 2.0, 1.5, 3.5 at u = 0.5, v = 0.25
    expected = 0.5 * 0.75 * 1.0 + 0.5 * 0.75 * 1.5 + 0.5 * 0.25 * 2.0 + 0.5 * 0.25 * 3.5
    assert grid.lookup(SLEWS, LOADS, VALUES, 0.15, 0.015) == pytest.approx(expected, rel=1e-12)
    assert grid.lookup(SLEWS, LOADS, VALUES, 0.2, 0.03) == 3.5


def test_lookup_in_the_last_interval_of_both_axes():
    # corners 3.5, 7.0, 6.0, 13.0 at u = 0.8 (slew 0.44) and v = 0.5 (load 0.065)
    expected = 0.2 * 0.5 * 3.5 + 0.8 * 0.5 * 6.0 + 0.2 * 0.5 * 7.0 + 0.8 * 0.5 * 13.0
    assert grid.lookup(SLEWS, LOADS, VALUES, 0.44, 0.065) == pytest.approx(expected, rel=1e-12)


def test_lookup_extrapolates_from_the_end_intervals():
    # u = 1.5 past the last slew, v = -0.5 below the first load
    expected = (-0.5 * 1.5 * 1.5 + 1.5 * 1.5 * 2.5 + 1.5 * -0.5 * 6.0 + -0.5 * -0.5 * 3.5)
    assert grid.lookup(SLEWS, LOADS, VALUES, 0.65, 0.0) == pytest.approx(expected, rel=1e-12)


def test_lookup_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(CharacterisationError, match="shape"):
        grid.lookup(SLEWS, LOADS, VALUES.T[:2], 0.15, 0.015)


# midpoint refinement

class Synthetic:
    """Grid and test point results from a function of slew and load in the named tables, a plane in the rest."""

    def __init__(self, function, tables=grid.TIMING_TABLES):
        self.function = function
        self.tables = tables

    def results(self, slews, loads):
        points = [(s, l) for s in slews for l in loads] + grid.check_points(slews, loads)
        found = {}
        for slew, load in points:
            values = {name: self.function(slew, load) if name in self.tables else 1.0 + slew + load
                      for name in grid.TIMING_TABLES + grid.POWER_TABLES}
            found[("A", slew, load)] = bench.Measurement(**values, rise_capacitance=0.002, fall_capacitance=0.002)
        return found

    def refine(self, slews, loads):
        errors = grid.midpoint_errors(self.results(slews, loads), ["A"], slews, loads)
        return grid.refine(slews, loads, errors), errors


def bump(centre_error):
    """1 ns at the ends of the slew interval 1 to 3 ns, and a relative midpoint error as given."""
    height = centre_error / (1 - centre_error)
    return lambda slew, load: 1.0 + height * (slew - 1.0) * (3.0 - slew)


def test_a_table_just_past_the_bound_gains_the_slew_midpoint():
    (slews, loads), errors = Synthetic(bump(0.0502), ("fall_transition",)).refine((1.0, 3.0), (0.01, 0.02))
    assert slews == (1.0, 2.0, 3.0) and loads == (0.01, 0.02)
    assert grid.worst(errors).table == "fall_transition"
    assert grid.worst(errors).relative == pytest.approx(0.0502, rel=1e-9)


def test_a_table_just_inside_the_bound_gains_nothing():
    (slews, loads), errors = Synthetic(bump(0.0498)).refine((1.0, 3.0), (0.01, 0.02))
    assert (slews, loads) == ((1.0, 3.0), (0.01, 0.02))
    assert grid.worst(errors).excess == pytest.approx(0.0498 / 0.05, rel=1e-9)


def test_energy_tables_do_not_drive_refinement():
    (slews, loads), _ = Synthetic(bump(0.2), ("rise_power", "fall_power")).refine((1.0, 3.0), (0.01, 0.02))
    assert (slews, loads) == ((1.0, 3.0), (0.01, 0.02))


def test_small_values_are_held_to_two_picoseconds():
    # 20 ps at the grid points; the midpoint is 2.1 ps (9.5 %) or 1.9 ps (8.7 %) off the line
    def function(error_ps):
        return lambda slew, load: 0.02 + error_ps * 1e-3 * (load - 0.01) * (0.03 - load) / 1e-4
    (slews, loads), errors = Synthetic(function(2.1)).refine((0.1, 0.2), (0.01, 0.03))
    assert slews == (0.1, 0.2) and loads == (0.01, 0.02, 0.03)
    assert grid.worst(errors).excess == pytest.approx(2.1 / 2.0, rel=1e-6)
    (slews, loads), errors = Synthetic(function(1.9)).refine((0.1, 0.2), (0.01, 0.03))
    assert (slews, loads) == ((0.1, 0.2), (0.01, 0.03))
    assert grid.worst(errors).relative > 0.05


def test_a_bend_in_the_cell_middle_alone_gains_both_midpoints():
    def function(slew, load):
        along_slew = (slew - 1.0) * (3.0 - slew)
        along_load = (load - 0.01) * (0.03 - load) / 1e-4
        return 1.0 + 0.1 * along_slew * along_load
    (slews, loads), errors = Synthetic(function).refine((1.0, 3.0), (0.01, 0.03))
    assert slews == (1.0, 2.0, 3.0) and loads == (0.01, 0.02, 0.03)
    assert [(e.slew, e.load) for e in errors if e.excess > 1] == [(2.0, 0.02)] * 4


@pytest.mark.parametrize("slew_bend, load_bend, expected", [
    (0.1, 0.01, ((1.0, 2.0, 3.0), (0.01, 0.03))),
    (0.01, 0.1, ((1.0, 3.0), (0.01, 0.02, 0.03))),
])
def test_a_failing_cell_middle_gains_the_axis_that_bends(slew_bend, load_bend, expected):
    def function(slew, load):
        return 1.0 + slew_bend * (slew - 1.0) * (3.0 - slew) + load_bend * (load - 0.01) * (0.03 - load) / 1e-4
    refined, errors = Synthetic(function).refine((1.0, 3.0), (0.01, 0.03))
    assert refined == expected
    assert any(e.excess > 1 and e.slew == 2.0 and e.load == 0.02 for e in errors)


# worst-of choices

def test_worst_midpoint_error_in_both_orders():
    small = grid.MidpointError("A", "cell_rise", 0.1, 0.01, 1.0, 1.02)
    large = grid.MidpointError("A", "cell_fall", 0.2, 0.01, 0.02, 0.0215)
    assert large.excess > small.excess
    assert grid.worst([small, large]) is large
    assert grid.worst([large, small]) is large
    with pytest.raises(CharacterisationError):
        grid.worst([])


def test_pin_capacitance_is_the_larger_of_rise_and_fall_in_both_orders():
    assert pin_capacitance(0.0021, 0.0023) == 0.0023
    assert pin_capacitance(0.0023, 0.0021) == 0.0023


# one grid point from made-up waveforms

INV = Job("agate_inv_1", "tt", STAND_IN_CORNER, STAND_INS)
ARC = arcs("agate_inv_1")[0]
LEAKAGE = {(("A", 0),): 2e-12, (("A", 1),): 3e-12}


def waveforms(point, delay_s=40e-12, ramp_s=100e-12, input_capacitance=2e-15):
    """An inverter's edges as straight ramps, with the supply charging the load and the gate drawing charge."""
    vdd = INV.corner.vdd
    timing = window(INV.cell, point)
    time = np.linspace(0.0, timing.stop_s, 40001)

    def ramp(start, length):
        return np.clip((time - start) / length, 0.0, 1.0)

    source = vdd * (ramp(timing.rise_start_s, timing.ramp_s) - ramp(timing.fall_start_s, timing.ramp_s))
    rise_middle = timing.rise_start_s + timing.ramp_s / 2
    fall_middle = timing.fall_start_s + timing.ramp_s / 2
    target = vdd * (1 - ramp(rise_middle + delay_s - ramp_s / 2, ramp_s) + ramp(fall_middle + delay_s - ramp_s / 2, ramp_s))
    charging = np.clip(np.gradient(target, time), 0.0, None) * point.load * 1e-12
    return {"time": time, "v(a)": source, "v(y)": target, "i(vpwr)": -charging, "i(vpb)": np.zeros_like(time),
            "i(vin_a)": -input_capacitance * np.gradient(source, time)}


def test_clean_waveforms_measure_as_drawn():
    point = Point(ARC, 0.05, 0.01)
    found = measure_point(waveforms(point), point, INV, LEAKAGE)
    assert found.cell_fall == pytest.approx(0.040, abs=2e-5)
    assert found.cell_rise == pytest.approx(0.040, abs=2e-5)
    assert found.fall_transition == pytest.approx(0.060, abs=2e-5)
    assert found.rise_transition == pytest.approx(0.060, abs=2e-5)
    assert found.rise_capacitance == pytest.approx(0.002, rel=1e-3)
    assert found.fall_capacitance == pytest.approx(0.002, rel=1e-3)

    # the supply only charges the load, so after its C V^2 and leakage no energy is left
    load_energy_pj = 0.01 * 1.8 ** 2
    assert abs(found.rise_power) < 1e-3 * load_energy_pj
    assert abs(found.fall_power) < 1e-3 * load_energy_pj


def garble(kind, vectors):
    if kind == "no crossing":
        vectors["v(y)"] = np.full_like(vectors["v(y)"], 1.8)
    elif kind == "nan":
        vectors["v(y)"][len(vectors["v(y)"]) // 3] = np.nan
    elif kind == "glitch":
        time = vectors["time"]
        bump = (time > 0.1e-9) & (time < 0.105e-9)
        vectors["v(y)"] = np.where(bump, 0.5, vectors["v(y)"])
    elif kind == "missing vector":
        del vectors["i(vpb)"]
    elif kind == "short run":
        keep = len(vectors["time"]) // 2
        vectors = {name: values[:keep] for name, values in vectors.items()}
    elif kind == "wrong sense":
        vectors["v(y)"] = 1.8 - vectors["v(y)"]
    elif kind == "unequal vectors":
        vectors["i(vpwr)"] = vectors["i(vpwr)"][:-1]
    return vectors


@pytest.mark.parametrize("kind, message", [
    ("no crossing", "no crossing of 0.9 V"),
    ("nan", r"vector v\(y\) holds values that are not finite"),
    ("glitch", "not monotonic"),
    ("missing vector", r"no vector i\(vpb\)"),
    ("short run", "the run covers"),
    ("wrong sense", "wrong sense"),
    ("unequal vectors", r"vector i\(vpwr\) holds 40000 values, not 40001"),
])
def test_garbled_waveforms_fail(kind, message):
    point = Point(ARC, 0.05, 0.01)
    with pytest.raises((WaveformError, CharacterisationError), match=message):
        measure_point(garble(kind, waveforms(point)), point, INV, LEAKAGE)


# ngspice runs with the stand-ins

STAND_IN_POINTS = (Point(ARC, 0.01, 0.001), Point(ARC, 0.1, 0.01))


@pytest.fixture()
def stand_in_run(tmp_path):
    folder = tmp_path / "run"
    spice.run(bench.deck(INV, STAND_IN_POINTS, "stand-in"), folder, "deck")
    return folder


def test_stand_in_run_measures_every_point(stand_in_run):
    measured, leakage = collect(INV, STAND_IN_POINTS, stand_in_run)
    assert set(measured) == set(STAND_IN_POINTS)
    assert set(leakage) == {(("A", 0),), (("A", 1),)}
    slow = measured[STAND_IN_POINTS[1]]
    fast = measured[STAND_IN_POINTS[0]]
    assert slow.cell_fall > fast.cell_fall > 0 and slow.rise_transition > fast.rise_transition > 0


def test_a_missing_point_result_names_the_point(stand_in_run):
    (stand_in_run / "point_1.raw").unlink()
    with pytest.raises(CharacterisationError, match=r"agate_inv_1 at corner tt, grid point pin A, "
                                                    r"input slew 0\.1 ns, load 0\.01 pF"):
        collect(INV, STAND_IN_POINTS, stand_in_run)


def test_a_truncated_point_result_names_the_point(stand_in_run):
    path = stand_in_run / "point_0.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(CharacterisationError, match=r"input slew 0\.01 ns, load 0\.001 pF"):
        collect(INV, STAND_IN_POINTS, stand_in_run)


def write_raw(path, vectors):
    names = list(vectors)
    count, points = len(names), len(vectors["time"])
    lines = ["Title: garbled", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    body = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names]).tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def test_a_nan_in_a_point_result_names_the_point(stand_in_run):
    vectors = spice.read_raw(stand_in_run / "point_1.raw")
    vectors["v(y)"][len(vectors["v(y)"]) // 2] = np.nan
    write_raw(stand_in_run / "point_1.raw", vectors)
    with pytest.raises(CharacterisationError, match=r"input slew 0\.1 ns, load 0\.01 pF: vector v\(y\) holds "
                                                    r"values that are not finite"):
        collect(INV, STAND_IN_POINTS, stand_in_run)


def test_a_run_that_ngspice_aborts_names_the_point(tmp_path):
    # a negative load makes the transient of the middle point fail with a timestep too small, twice
    points = (Point(ARC, 0.01, 0.001), Point(ARC, 0.1, -0.01), Point(ARC, 1.0, 0.01))
    with pytest.raises(CharacterisationError, match=r"grid point pin A, input slew 0\.1 ns, load -0\.01 pF: "
                                                    r"the run covers .*Timestep too small.*; again at a finer "
                                                    r"step, .*load -0\.01 pF: the run covers"):
        simulate(INV, points, tmp_path, "abort")
    assert "again at a finer step" in (tmp_path / "again" / "deck.sp").read_text()


def test_a_time_step_too_small_is_an_error_of_its_own(tmp_path):
    with pytest.raises(spice.TimestepError, match="Timestep too small"):
        spice.run(bench.deck(INV, (Point(ARC, 0.1, -0.01),), "abort"), tmp_path, "deck")


def test_a_point_that_ngspice_aborts_once_is_run_again_at_a_finer_step(tmp_path, monkeypatch):
    # the first deck gives the second point a negative load, which ngspice cannot run
    clean, _, none = simulate(INV, STAND_IN_POINTS, tmp_path / "clean", "clean")
    written = bench.deck

    def first_run_fails(job, points, title, steps_per_window=bench.STEPS_PER_WINDOW):
        text = written(job, points, title, steps_per_window)
        if steps_per_window == bench.STEPS_PER_WINDOW:
            text = text.replace("alter cload = 1e-14", "alter cload = -1e-14")
        return text

    monkeypatch.setattr(bench, "deck", first_run_fails)
    measured, leakage, retried = simulate(INV, STAND_IN_POINTS, tmp_path / "failed", "failed")
    assert none == () and retried == (STAND_IN_POINTS[1],)
    assert set(measured) == set(STAND_IN_POINTS) and len(leakage) == 2
    for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
        again, first = getattr(measured[STAND_IN_POINTS[1]], name), getattr(clean[STAND_IN_POINTS[1]], name)
        assert again == pytest.approx(first, rel=5e-3), name
    step = window(INV.cell, STAND_IN_POINTS[1]).half_s / bench.RETRY_STEPS_PER_WINDOW
    stop = window(INV.cell, STAND_IN_POINTS[1]).stop_s
    assert bench.RETRY_STEPS_PER_WINDOW > bench.STEPS_PER_WINDOW
    assert (f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"
            in (tmp_path / "failed" / "again" / "deck.sp").read_text())


def test_stand_in_characterisation_refines_and_reports(tmp_path):
    found = characterise_all(["agate_inv_1", "agate_nand2_1"], {"tt": STAND_IN_CORNER}, 0.1, 1.0, tmp_path,
                             workers=2, points=3, rounds=1, models=STAND_INS)
    inv, nand = found["tt"]
    for result in (inv, nand):
        assert result.slews[0] == 0.01 and result.slews[-1] == 1.0
        assert result.loads[0] == 0.0005 and result.loads[-1] == 0.1
        assert result.rounds <= 1 and result.processes == 2 + result.rounds
        for tables in result.tables.values():
            for values in tables.values():
                assert values.shape == (len(result.slews), len(result.loads)) and np.all(np.isfinite(values))
    assert len(inv.slews) > 3 or len(inv.loads) > 3
    assert set(nand.tables) == {"A", "B"} and len(nand.leakage) == 4


def test_bad_rounds_points_and_workers_are_refused(tmp_path):
    for rounds in (-1, 1.5, True):
        with pytest.raises(CharacterisationError, match="rounds, expected none or a count"):
            characterise("agate_inv_1", "tt", STAND_IN_CORNER, 0.1, 1.0, tmp_path, rounds=rounds, models=STAND_INS)
    with pytest.raises(CharacterisationError, match="49 starting points on an axis of at most 48"):
        characterise("agate_inv_1", "tt", STAND_IN_CORNER, 0.1, 1.0, tmp_path, points=49, models=STAND_INS)
    for workers in (0, -1, 1.5):
        with pytest.raises(CharacterisationError, match="workers"):
            characterise_all(["agate_inv_1"], {"tt": STAND_IN_CORNER}, 0.1, 1.0, tmp_path, workers=workers)


def test_workers_default_to_one_a_core_the_process_may_use(tmp_path, monkeypatch):
    sizes = []

    class Pool:
        def __init__(self, max_workers):
            sizes.append(max_workers)
            raise RuntimeError("pool size taken")

    monkeypatch.setattr(tables.spice.os, "sched_getaffinity", lambda pid: set(range(11)))
    monkeypatch.setattr(tables, "ThreadPoolExecutor", Pool)
    with pytest.raises(RuntimeError, match="pool size taken"):
        characterise_all(["agate_inv_1"], {"tt": STAND_IN_CORNER}, 0.1, 1.0, tmp_path)
    assert sizes == [11]


# rounds until the bound or the axis limit, on made-up simulations

class Simulated:
    """Stands in for bench.simulate: every table of every point from a function of slew and load."""

    def __init__(self, function):
        self.function = function
        self.points = []

    def __call__(self, job, points, folder, title):
        self.points += points
        measured = {}
        for point in points:
            value = self.function(point.slew, point.load)
            measured[point] = bench.Measurement(value, value, value, value, 0.001, 0.001, 0.002, 0.002)
        return measured, {state.levels: 1e-12 for state in leakage_states(job.cell)}, ()


def run_made_up(monkeypatch, tmp_path, function, **options):
    made_up = Simulated(function)
    monkeypatch.setattr(tables, "simulate", made_up)
    options = {"points": 3, "models": STAND_INS} | options
    return characterise("agate_inv_1", "tt", STAND_IN_CORNER, 0.1, 1.0, tmp_path / "runs", **options), made_up


def steep(slew, load):
    # a bend of 0.2 ns over about 0.05 ns of slew, which six rounds resolve to 2 ps
    return 0.3 + 0.1 * np.tanh((slew - 0.5) / 0.02)


def step(slew, load):
    # a jump of 0.1 ns at 0.3 ns: the interval that holds it never meets the bound
    return 0.2 + 0.1 * (slew > 0.3) + load


def test_rounds_go_on_past_two_until_every_midpoint_meets_the_bound(monkeypatch, tmp_path):
    result, _ = run_made_up(monkeypatch, tmp_path, steep)
    assert result.within and result.rounds > 2 and result.limited == ""
    assert not result.past and result.worst.excess <= 1
    assert len(result.loads) == 3 and len(result.slews) <= tables.MAX_AXIS_POINTS

    # one round fewer leaves a midpoint past the bound
    capped, _ = run_made_up(monkeypatch, tmp_path / "capped", steep, rounds=result.rounds - 1)
    assert not capped.within and capped.limited == f"stopped after {result.rounds - 1} round(s)"


@pytest.mark.parametrize("limit", [5, 6])
def test_refinement_stops_when_the_next_round_would_pass_the_axis_limit(monkeypatch, tmp_path, limit):
    # each round splits the one slew interval that holds the jump
    result, made_up = run_made_up(monkeypatch, tmp_path, step, max_points=limit)
    assert (len(result.slews), len(result.loads)) == (limit, 3) and result.rounds == limit - 3
    assert result.limited == f"the next round needs {limit + 1} x 3 points, past {limit} on an axis"
    assert not result.within and result.past and result.worst.excess > 1
    assert max(point.slew for point in made_up.points) == 1.0
    assert f"refinement stopped short of the bound: the next round needs {limit + 1} x 3" in result.summary()
    assert result.miss().startswith(f"agate_inv_1 at tt is left out of the libraries: 20 midpoint table entries past "
                                    f"the bound on a {limit} x 3 grid after {limit - 3} round(s), the next round needs")
    assert result.pending_key == "charact:agate_inv_1:tt"


def test_the_axis_limit_is_48_points_and_a_split_past_six_digits_stops_too(monkeypatch, tmp_path):
    assert tables.MAX_AXIS_POINTS == 48
    result, _ = run_made_up(monkeypatch, tmp_path, step)
    assert (len(result.slews), len(result.loads)) == (21, 3) and result.rounds == 18
    assert result.limited == "the next round would split the interval 0.299998 to 0.299999, too narrow at 6 digits"
    assert not result.within


# the cache of finished results

def test_a_finished_result_is_read_back_from_the_cache(monkeypatch, tmp_path):
    first, made_up = run_made_up(monkeypatch, tmp_path, steep, cache=tmp_path / "cache")
    assert not first.cached and made_up.points
    entries = list((tmp_path / "cache").iterdir())
    assert len(entries) == 1 and entries[0].suffix == ".json"

    again, rerun = run_made_up(monkeypatch, tmp_path / "again", steep, cache=tmp_path / "cache")
    assert again.cached and rerun.points == []
    assert "(read back from the cache)" in again.summary()
    for name in ("slews", "loads", "capacitance", "leakage", "worst", "past", "rounds", "limited", "run_seconds"):
        assert getattr(again, name) == getattr(first, name), name
    for name, values in first.tables["A"].items():
        assert np.array_equal(again.tables["A"][name], values), name
    assert again.arcs == first.arcs and again.corner == first.corner


@pytest.mark.parametrize("change", [
    {"points": 4},
    {"rounds": 3},
    {"max_points": 40},
    {"models": STAND_INS[:2] + (STAND_INS[2].replace("vto=0.45", "vto=0.46"),) + STAND_INS[3:]},
])
def test_a_changed_input_misses_the_cache(monkeypatch, tmp_path, change):
    run_made_up(monkeypatch, tmp_path, steep, cache=tmp_path / "cache")
    result, rerun = run_made_up(monkeypatch, tmp_path / "again", steep, cache=tmp_path / "cache", **change)
    assert not result.cached and rerun.points
    assert len(list((tmp_path / "cache").iterdir())) == 2


def test_a_changed_axis_end_or_corner_misses_the_cache(monkeypatch, tmp_path):
    made_up = Simulated(steep)
    monkeypatch.setattr(tables, "simulate", made_up)
    for load, corner in ((0.1, STAND_IN_CORNER), (0.2, STAND_IN_CORNER), (0.1, Corner("nominal", 25.0, "tt", 1.7))):
        result = characterise("agate_inv_1", "tt", corner, load, 1.0, tmp_path / "runs", points=3, models=STAND_INS,
                              cache=tmp_path / "cache")
        assert not result.cached
    assert len(list((tmp_path / "cache").iterdir())) == 3


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "Unterminated string|Expecting"),
    (lambda text: "", "Expecting value"),
    (lambda text: text.replace('"rounds": ', '"rounds": 1', 1), "digest does not match"),
    (lambda text: text.replace('"format": 1', '"format": 2'), "format or key"),
])
def test_a_garbled_cache_entry_fails_and_is_never_read_as_a_result(monkeypatch, tmp_path, garble, message):
    run_made_up(monkeypatch, tmp_path, steep, cache=tmp_path / "cache")
    entry = next((tmp_path / "cache").iterdir())
    entry.write_text(garble(entry.read_text()))
    with pytest.raises(CharacterisationError, match=rf"{entry.name}: cached result of agate_inv_1 at corner tt "
                                                    rf"does not read \(.*{message}.*delete it"):
        run_made_up(monkeypatch, tmp_path / "again", steep, cache=tmp_path / "cache")


@pytest.mark.parametrize("spoil", [
    lambda table: table.pop(),
    lambda table: table[0].__setitem__(0, float("nan")),
])
def test_a_cache_entry_with_a_good_digest_but_a_bad_table_fails(monkeypatch, tmp_path, spoil):
    run_made_up(monkeypatch, tmp_path, steep, cache=tmp_path / "cache")
    entry = next((tmp_path / "cache").iterdir())
    stored = json.loads(entry.read_text())
    spoil(stored["result"]["tables"]["A"]["cell_fall"])
    stored["digest"] = charact_cache._digest(stored["result"])
    entry.write_text(json.dumps(stored))
    with pytest.raises(CharacterisationError, match=r"does not read \(cell_fall of pin A is not a finite table of"):
        run_made_up(monkeypatch, tmp_path / "again", steep, cache=tmp_path / "cache")


# agate_inv_1 at tt with the kit's models, against a hand calculation and a second deck

TEST_LOAD_PF = 0.5
TEST_SLEW_NS = 1.0


@pytest.fixture(scope="module")
def corner_tt():
    return read_corners()["tt"]


@pytest.fixture(scope="module")
def inv_tt(tmp_path_factory, corner_tt):
    return characterise("agate_inv_1", "tt", corner_tt, TEST_LOAD_PF, TEST_SLEW_NS,
                        tmp_path_factory.mktemp("inv_tt"), points=3, rounds=0)


REFERENCE = """* reference runs of agate_inv_1 at tt
{models}
{cells}
.temp {temperature}
.option reltol=1e-6 num_threads=1
* one grid point, with a plain piecewise-linear input and its own supplies
Vpwr1 vpwr1 0 {vdd}
Vpb1 vpb1 0 {vdd}
Vin a 0 pwl(0 0 {rise} 0 {rise_end} {vdd} {fall} {vdd} {fall_end} 0)
X1 a 0 0 vpb1 vpwr1 y agate_inv_1
C1 y 0 {load}
* output forced for the DC current
Vpwr vpwr 0 {vdd}
Vdrive g2 0 {vdd}
Vforce y2 0 0
X2 g2 0 0 vpwr vpwr y2 agate_inv_1
* inputs charged and discharged by 1 uA
Iup 0 a3 pwl(0 0 10p 1u)
Rup a3 0 1e12
X3 a3 0 0 vpwr vpwr y3 agate_inv_1
C3 y3 0 0.5f
Idown a4 0 pwl(0 0 10p 1u)
Rdown a4 vpwr 1e12
X4 a4 0 0 vpwr vpwr y4 agate_inv_1
C4 y4 0 0.5f
.control
set filetype=binary
op
print i(vpwr1) i(vpb1)
tran 0.2p {stop} 0 0.2p
meas tran delay_fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
meas tran delay_rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
meas tran slew_fall trig v(y) val={high} fall=1 targ v(y) val={low} fall=1
meas tran slew_rise trig v(y) val={low} rise=1 targ v(y) val={high} rise=1
meas tran supply_fall integ i(vpwr1) from=0 to={fall}
meas tran well_fall integ i(vpb1) from=0 to={fall}
meas tran supply_rise integ i(vpwr1) from={fall} to={stop}
meas tran well_rise integ i(vpb1) from={fall} to={stop}
meas tran charged when v(a3)={vdd} rise=1
meas tran discharged when v(a4)=0 fall=1
dc vforce 0 {vdd} 0.001
write nfet.raw v(y2) i(vforce)
alter vdrive dc = 0
dc vforce 0 {vdd} 0.001
write $RAW v(y2) i(vforce)
.endc
.end
"""

PLAIN_SLEW_NS = 0.1


@pytest.fixture(scope="module")
def reference(tmp_path_factory, corner_tt, inv_tt):
    vdd = corner_tt.vdd
    load = inv_tt.loads[1]
    ramp = PLAIN_SLEW_NS * 1e-9 / 0.6
    rise, fall, stop = 0.1e-9, 2.5e-9, 6e-9
    values = dict(models="\n".join(cells.model_lines("tt")), cells="\n".join(cells.include_lines(["agate_inv_1"])),
                  temperature=f"{corner_tt.temperature_c:g}", vdd=vdd, rise=rise, rise_end=rise + ramp, fall=fall,
                  fall_end=fall + ramp, load=load * 1e-12, stop=stop, half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd)
    folder = tmp_path_factory.mktemp("reference")
    pfet = spice.run(REFERENCE.format(**values), folder, "reference")
    nfet = spice.read_raw(folder / "nfet.raw")
    log = (folder / "reference.log").read_text()
    measured = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    return dict(vdd=vdd, load_pf=load, rise=rise, fall=fall, stop=stop, ramp=ramp, log=log, measured=measured,
                nfet=nfet, pfet=pfet)


def dc_time(sweep, vdd, capacitance, start, stop):
    """Time for a capacitance to move from start to stop volts on the DC current of the pull network."""
    voltage = sweep["v(y2)"]
    current = np.abs(sweep["i(vforce)"])
    low, high = sorted((start, stop))
    inside = np.linspace(low, high, 4001)
    return capacitance * np.trapezoid(1 / np.interp(inside, voltage, current), inside)


def test_rc_dominated_edges_match_the_dc_pull_current(inv_tt, reference):
    vdd = reference["vdd"]
    tables = inv_tt.tables["A"]
    load = inv_tt.loads[-1] * 1e-12
    assert inv_tt.slews[0] == 0.01 and inv_tt.loads[-1] == TEST_LOAD_PF

    expected = {
        "fall_transition": dc_time(reference["nfet"], vdd, load, 0.8 * vdd, 0.2 * vdd),
        "rise_transition": dc_time(reference["pfet"], vdd, load, 0.2 * vdd, 0.8 * vdd),
        "cell_fall": dc_time(reference["nfet"], vdd, load, vdd, 0.5 * vdd),
        "cell_rise": dc_time(reference["pfet"], vdd, load, 0.0, 0.5 * vdd),
    }
    # the pull-up and pull-down differ enough that a swapped edge fails
    assert expected["rise_transition"] > 1.3 * expected["fall_transition"]
    for name, seconds in expected.items():
        assert tables[name][0, -1] == pytest.approx(seconds * 1e9, rel=0.02), name


def test_grid_point_matches_a_plain_deck_with_meas(inv_tt, reference):
    # the middle grid point run again with a piecewise-linear input, ngspice's .meas and a 0.2 ps step
    assert PLAIN_SLEW_NS in inv_tt.slews
    tables = inv_tt.tables["A"]
    row, column = inv_tt.slews.index(PLAIN_SLEW_NS), 1
    measured = reference["measured"]
    for name, key in (("cell_fall", "delay_fall"), ("cell_rise", "delay_rise"),
                      ("fall_transition", "slew_fall"), ("rise_transition", "slew_rise")):
        theirs = measured[key] * 1e9
        assert abs(tables[name][row, column] - theirs) <= max(0.01 * abs(theirs), 0.0005), name

    vdd = reference["vdd"]
    load_energy = reference["load_pf"] * 1e-12 * vdd ** 2
    supply_fall = -vdd * (measured["supply_fall"] + measured["well_fall"])
    supply_rise = -vdd * (measured["supply_rise"] + measured["well_rise"]) - load_energy
    assert tables["fall_power"][row, column] == pytest.approx(supply_fall * 1e12, rel=0.03, abs=2e-5)
    assert tables["rise_power"][row, column] == pytest.approx(supply_rise * 1e12, rel=0.03, abs=2e-5)


def test_pin_capacitance_matches_a_current_driven_input(inv_tt, reference):
    # 1 uA after a 10 ps ramp, so 5 ps of it is missing from the charge
    vdd = reference["vdd"]
    measured = reference["measured"]
    rise = 1e-6 * (measured["charged"] - 5e-12) / vdd * 1e12
    fall = 1e-6 * (measured["discharged"] - 5e-12) / vdd * 1e12
    ours_rise, ours_fall = inv_tt.capacitance["A"]
    assert ours_rise == pytest.approx(rise, rel=0.02)
    assert ours_fall == pytest.approx(fall, rel=0.02)


def test_leakage_matches_a_second_operating_point(inv_tt, reference):
    found = re.search(r"i\(vpwr1\)\s*=\s*([-+0-9.eE]+).*?i\(vpb1\)\s*=\s*([-+0-9.eE]+)", reference["log"], re.S)
    assert found, "the reference run printed no supply currents"
    theirs = -reference["vdd"] * (float(found.group(1)) + float(found.group(2))) * 1e9
    assert dict(inv_tt.leakage)["!A"] == pytest.approx(theirs, rel=0.01)
    assert dict(inv_tt.leakage)["A"] > 0


def test_kit_grid_reaches_the_given_ends_and_reports_its_worst_midpoint(inv_tt):
    assert inv_tt.slews == (0.01, 0.1, 1.0)
    assert inv_tt.loads[0] == 0.0005 and inv_tt.loads[-1] == TEST_LOAD_PF
    assert inv_tt.processes == 2 and inv_tt.rounds == 0
    assert inv_tt.worst.excess > 0 and np.isfinite(inv_tt.worst.excess)


def test_the_writer_refuses_the_coarse_grid(inv_tt, corner_tt, tmp_path):
    assert not inv_tt.within and inv_tt.limited == "stopped after 0 round(s)"
    with pytest.raises(CharacterisationError, match=r"agate_inv_1 at tt is not written: \d+ midpoint table entries"):
        write_liberty([inv_tt], "tt", corner_tt, "0123abcd4567", tmp_path)
    assert not list(tmp_path.iterdir())


@pytest.fixture(scope="module")
def inv_fast_tt(tmp_path_factory, corner_tt):
    # axes narrow enough that a round or two meets the bound
    return characterise("agate_inv_1", "tt", corner_tt, 0.004, 0.04, tmp_path_factory.mktemp("inv_fast_tt"), points=3)


def test_kit_result_liberty_reads_in_opensta_without_warnings(inv_fast_tt, corner_tt, tmp_path):
    assert inv_fast_tt.within and inv_fast_tt.limited == ""
    path = write_liberty([inv_fast_tt], "tt", corner_tt, "0123abcd4567", tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells agate_drivers__tt_025C_1v80/*]]\"\n")
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "cells 1" in output, output
    assert not re.search(r"warning|error", output, re.I), output


# kit cells, with a made-up kit folder

KIT_INV = "sky130_fd_sc_hd__inv_1"
KIT_BUF = "sky130_fd_sc_hd__buf_2"

# Kit-style blocks around the stand-ins. These take w and l in um, which is what the kit's 650000u reads as
# when no scale is set.
# inv_12 comes first so that a name that only starts like inv_1 must be passed over.
KIT_INV_BLOCK = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends"""
KIT_BUF_BLOCK = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends"""
OTHER_BLOCK = """.subckt sky130_fd_sc_hd__inv_12 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends"""
KIT_SPICE = "\n".join(["* made-up kit SPICE for tests", OTHER_BLOCK, KIT_INV_BLOCK, KIT_BUF_BLOCK, ""])
KIT_LEF = """MACRO sky130_fd_sc_hd__inv_12
  SIZE 6.440 BY 2.720 ;
END sky130_fd_sc_hd__inv_12
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__buf_2
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__buf_2
"""


def made_up_kit(root, spice_text=KIT_SPICE, lef_text=KIT_LEF):
    library = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    for relative, text in (("spice/sky130_fd_sc_hd.spice", spice_text), ("lef/sky130_fd_sc_hd.lef", lef_text)):
        if text is not None:
            (library / relative).parent.mkdir(parents=True, exist_ok=True)
            (library / relative).write_text(text)
    return library


@pytest.fixture()
def kit_root(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    made_up_kit(root)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_kit_samples_name_kit_cells():
    assert kit_sample("ci") == ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_2",
                                "sky130_fd_sc_hd__buf_8")
    assert len(kit_sample("default")) == 8 and set(kit_sample("ci")) < set(kit_sample("default"))
    with pytest.raises(KitCellError, match="unknown or garbled kit sample 'nokit'"):
        kit_sample("nokit")


def test_kit_check_configuration_names_the_ci_sample_and_our_libraries():
    configuration = tomllib.loads((ROOT / "signoff" / "kitcheck.toml").read_text())
    assert configuration["kind"] == "models" and configuration["name"] == "kitcheck"
    assert tuple(configuration["library"]["cells"]) == kit_sample("ci")
    assert not {"netlist", "schematic", "parasitics"} & set(configuration["library"])
    corners = read_corners()
    assert [corner["name"] for corner in configuration["corner"]] == list(corners)
    for corner in configuration["corner"]:
        ours = corners[corner["name"]]
        assert (corner["process"], corner["vdd"], corner["temp"]) == (ours.process, ours.vdd, ours.temperature_c)
        assert corner["lib"] == [f"build/lib/{file_name(ours, 'agate_kitcheck')}"]


def test_kit_cells_have_the_kit_pins_and_functions():
    assert kitcells.pins(KIT_INV) == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert kitcells.pins(KIT_BUF) == ("A", "VGND", "VNB", "VPB", "VPWR", "X")
    assert [(arc.pin, arc.output, arc.sense) for arc in arcs(KIT_INV)] == [("A", "Y", "negative_unate")]
    assert [(arc.pin, arc.output, arc.sense) for arc in arcs(KIT_BUF)] == [("A", "X", "positive_unate")]
    assert logic.drive("sky130_fd_sc_hd__buf_8") == 8
    with pytest.raises(KitCellError, match="unknown kit cell 'sky130_fd_sc_hd__inv_3'"):
        kitcells.subcircuit("sky130_fd_sc_hd__inv_3")


def test_kit_subcircuit_is_taken_line_for_line(kit_root):
    assert kitcells.subcircuit(KIT_INV) == KIT_INV_BLOCK
    assert kitcells.subcircuit(KIT_BUF) == KIT_BUF_BLOCK


def test_kit_deck_defines_the_kit_cell_from_the_kit_file(kit_root):
    text = bench.deck(Job(KIT_INV, "tt", STAND_IN_CORNER, STAND_INS), STAND_IN_POINTS, "kit")
    assert KIT_INV_BLOCK in text and OTHER_BLOCK not in text
    assert "Xcell a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1" in text
    assert ".include" not in text


def test_kit_subcircuit_from_the_kit_on_this_machine():
    text = kitcells.subcircuit(KIT_INV)
    path = kitcells.kit_file(kitcells.SPICE)
    whole = path.read_text()
    start = whole.index(".subckt sky130_fd_sc_hd__inv_1 ")
    assert whole[start:whole.index(".ends", start) + len(".ends")] == text
    assert "sky130_fd_pr__nfet_01v8 w=650000u l=150000u" in text
    assert kitcells.netlist_lines(KIT_INV) == [f"* {KIT_INV} from {path}", text]


@pytest.mark.parametrize("spice_text, message", [
    (None, r"sky130_fd_sc_hd\.spice: the kit's SPICE of sky130_fd_sc_hd not found"),
    ("\n".join([OTHER_BLOCK, KIT_BUF_BLOCK]), r"no \.subckt sky130_fd_sc_hd__inv_1$"),
    (KIT_INV_BLOCK.replace("VPWR Y", "VPWR Z", 1), "has ports A VGND VNB VPB VPWR Z, expected A VGND VNB VPB VPWR Y"),
    (KIT_INV_BLOCK.replace(".ends", ""), r"\.subckt sky130_fd_sc_hd__inv_1 has no \.ends"),
    ("\n".join([KIT_INV_BLOCK, KIT_INV_BLOCK]), r"\.subckt sky130_fd_sc_hd__inv_1 at lines 1, 5"),
    (KIT_INV_BLOCK.replace("nfet_01v8 w", "nfet_01v8_lvt w"), "is not a device line"),
    (KIT_INV_BLOCK.replace(" l=150000u", "", 1), "is not a device line"),
    (KIT_INV_BLOCK.replace(".ends", ".subckt sky130_fd_sc_hd__inv_2 A Y\n.ends"), "inside the .subckt"),
    (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n* empty\n.ends", "holds no devices"),
])
def test_a_missing_or_garbled_kit_netlist_fails(tmp_path, monkeypatch, spice_text, message):
    made_up_kit(tmp_path, spice_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitCellError, match=message):
        kitcells.netlist_lines(KIT_INV)


def test_kit_area_is_the_macro_size_in_the_lef(kit_root):
    assert area_um2(KIT_INV) == pytest.approx(1.38 * 2.72, rel=1e-12)
    assert area_um2(KIT_BUF) == pytest.approx(1.84 * 2.72, rel=1e-12)


def test_kit_area_from_the_kit_on_this_machine():
    assert area_um2(KIT_INV) == pytest.approx(1.38 * 2.72, rel=1e-12)
    assert area_um2("sky130_fd_sc_hd__buf_8") == pytest.approx(5.52 * 2.72, rel=1e-12)


@pytest.mark.parametrize("lef_text, message", [
    (None, r"sky130_fd_sc_hd\.lef: the kit's LEF of sky130_fd_sc_hd not found"),
    (KIT_LEF.replace("MACRO sky130_fd_sc_hd__inv_1\n", "MACRO sky130_fd_sc_hd__inv_2\n"), "no MACRO sky130_fd_sc_hd__inv_1$"),
    (KIT_LEF.replace("  SIZE 1.380 BY 2.720 ;\n", ""), "MACRO sky130_fd_sc_hd__inv_1 has no SIZE"),
    (KIT_LEF.replace("SIZE 1.380 BY", "SIZE 1.380"), "is not 'SIZE width BY height ;'"),
    (KIT_LEF.replace("SIZE 1.380 BY", "SIZE 0 BY"), "has size 0 by 2.72 um"),
])
def test_a_missing_or_garbled_kit_lef_fails(tmp_path, monkeypatch, lef_text, message):
    made_up_kit(tmp_path, KIT_SPICE, lef_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitCellError, match=message):
        area_um2(KIT_INV)


def test_stand_in_characterisation_of_kit_cells(kit_root, tmp_path):
    found = characterise_all([KIT_INV, KIT_BUF], {"tt": STAND_IN_CORNER}, 0.1, 1.0, tmp_path / "runs",
                             workers=2, points=3, models=STAND_INS)
    inv, buf = found["tt"]
    assert (inv.function, inv.output, buf.function, buf.output) == ("!A", "Y", "A", "X")
    assert inv.within and buf.within
    for result in (inv, buf):
        assert result.slews[::len(result.slews) - 1] == (0.01, 1.0) and result.loads[-1] == 0.1
        for values in result.tables["A"].values():
            assert np.all(np.isfinite(values))
    assert inv.tables["A"]["cell_fall"][0, 0] > 0 and buf.tables["A"]["cell_rise"][0, 0] > 0
    assert KIT_BUF_BLOCK in (tmp_path / "runs" / KIT_BUF / "tt" / "run_0" / "deck.sp").read_text()

    path = write_liberty([inv, buf], "tt", STAND_IN_CORNER, "0123abcd4567", tmp_path / "lib")
    text = path.read_text()
    assert path.name == "agate_kitcheck__tt_025C_1v80.lib"
    assert "library (agate_kitcheck__tt_025C_1v80) {" in text
    assert f"area : {1.38 * 2.72:.4f} ;" in text and f"area : {1.84 * 2.72:.4f} ;" in text


def test_a_missing_kit_file_fails_the_job(tmp_path, monkeypatch):
    made_up_kit(tmp_path / "pdk", None, KIT_LEF)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitCellError, match="not found"):
        characterise(KIT_INV, "tt", STAND_IN_CORNER, 0.1, 1.0, tmp_path / "runs", points=3, rounds=0,
                     models=STAND_INS)


# command line

def options(*argv):
    return charact_main.parser().parse_args(["--corner", "tt", "--out", "lib", *argv])


def test_kit_sample_on_the_command_line_takes_our_kit_axes():
    chosen = options("--kit-sample", "ci")
    names = charact_main.chosen_cells(chosen)
    assert names == list(kit_sample("ci"))
    assert charact_main.axis_ends(chosen, names) == (0.5, 1.5)
    assert charact_main.axis_ends(options("--kit-sample", "ci", "--max-load", "0.2"), names) == (0.2, 1.5)


def test_our_cells_need_both_axis_ends():
    chosen = options("agate_inv_1", "--max-slew", "20")
    with pytest.raises(CharacterisationError, match="--max-load and --max-slew are needed"):
        charact_main.axis_ends(chosen, charact_main.chosen_cells(chosen))


@pytest.mark.parametrize("argv, error, message", [
    (("agate_inv_1", "--kit-sample", "ci"), CharacterisationError, "mixes kit cells with ours"),
    (("sky130_fd_sc_hd__inv_3",), KitCellError, "unknown kit cell 'sky130_fd_sc_hd__inv_3'"),
    (("agate_inv_3",), cells.CellError, "unknown cell 'agate_inv_3'"),
    ((), CharacterisationError, "no cells given"),
])
def test_bad_cell_sets_fail_before_any_run(argv, error, message):
    with pytest.raises(error, match=message):
        charact_main.chosen_cells(options(*argv))


def test_command_line_reports_a_missing_kit_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "pending").write_text("")
    code = charact_main.main([KIT_INV, "--corner", "tt", "--out", str(tmp_path / "lib"), "--commit", "abc123",
                              "--points", "2", "--workers", "1", "--pending", str(tmp_path / "pending")])
    assert code == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# the kit's inv_1 against agate_inv_1, which is made of the same two devices

@pytest.fixture(scope="module")
def same_devices_tt(tmp_path_factory, corner_tt):
    # The kit's netlist names drain and source the other way round, so ngspice chooses other steps
    # for it. Both run at a hundredth of the characteriser's truncation-error tolerance, so that the
    # steps leave the tables within 1e-3 of each other and what remains is the netlists.
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bench, "TRTOL", bench.TRTOL / 100)
        return {cell: characterise(cell, "tt", corner_tt, TEST_LOAD_PF, TEST_SLEW_NS,
                                   tmp_path_factory.mktemp(cell), points=3, rounds=0)
                for cell in (KIT_INV, "agate_inv_1")}


def test_kit_inverter_matches_our_inverter_of_the_same_devices(same_devices_tt):
    kits, ours = same_devices_tt[KIT_INV], same_devices_tt["agate_inv_1"]
    assert kits.slews == ours.slews and kits.loads == ours.loads
    for name in grid.TIMING_TABLES + grid.POWER_TABLES:
        assert np.allclose(kits.tables["A"][name], ours.tables["A"][name], rtol=1e-3, atol=1e-5), name
    assert kits.capacitance["A"] == pytest.approx(ours.capacitance["A"], rel=1e-3)


def test_a_kit_sample_of_other_cells_fails(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text('[kitcheck]\nci = ["sky130_fd_sc_hd__nand2_1"]\n')
    with pytest.raises(KitCellError, match=r"\[kitcheck\] entry ci names 'sky130_fd_sc_hd__nand2_1'"):
        kit_sample("ci", path)
