from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from agate_ladder import flow, solver_bench
from agate_ladder.extract import cascade
from agate_ladder.extract.cascade import CascadeError
from agate_ladder.timing import solver
from agate_ladder.timing.solver import Comparison, EdgeCheck, Transient
from agate_ladder.views import ladder

PS = 1e-12
RULE = cascade.RULE_FILE
# N = max(2, N_t, N_f) of the committed rule at the studied 500 and 8000 um
EXPECTED = {("met1_w0.14", 500.0): 16, ("met1_w0.14", 8000.0): 256, ("met5_w4", 500.0): 4, ("met5_w4", 8000.0): 64}


@pytest.fixture(scope="module")
def tt():
    return flow.read_corners()["tt"]


@pytest.fixture(scope="module")
def ci_ladders(tt, tmp_path_factory):
    return solver_bench.ladders("ci", "tt", tt, RULE, tmp_path_factory.mktemp("solver_bench"), workers=2)


# notes

def comparison(name="met1_w0.14 500 um type I, N = 2", solver_s=0.004, ngspice_s=0.1, **path):
    edges = (EdgeCheck("rise", 12.34 * PS, 30.1 * PS, 0.0012 * PS, -0.0034 * PS),
             EdgeCheck("fall", 13.5 * PS, 31.25 * PS, -0.002 * PS, 0.0005 * PS))
    return Comparison(name, 486, 8, 0.2734 * PS, 8001, 0.0123, edges, solver_s, ngspice_s, **path)


def transient(modes=8, states=8, reduced=False, orders=()):
    empty = np.zeros(1)
    return Transient(empty, empty, empty, empty, modes, 0.2734 * PS, states, reduced, orders)


def bench(name="met1_w0.14 500 um type I, N = 2", solver_s=0.004, ngspice_s=0.1, sweep_solver_s=0.002,
          sweep_ngspice_s=0.09, waveforms=(0.011, 0.013), check=None):
    first, last = (solver_bench.SweepPoint(ohm, ramp, transient(), waveform, sweep_ngspice_s)
                   for (ohm, ramp), waveform in zip((solver_bench.SWEEP[0], solver_bench.SWEEP[-1]), waveforms))
    return solver_bench.LadderBench(check or comparison(name, solver_s, ngspice_s), (first, last),
                                    sweep_solver_s, sweep_ngspice_s)


def test_notes_give_path_points_edges_and_times_of_each_ladder():
    lines = solver_bench.notes([bench()])
    assert lines == [
        "met1_w0.14 500 um type I, N = 2: 8 modes, solved whole, fastest time constant 0.2734 ps, 486 points written, "
        "waveform 0.0123 % of the swing; rise delay 12.34 ps +0.0012, slew 30.10 ps -0.0034; "
        "fall delay 13.50 ps -0.0020, slew 31.25 ps +0.0005; solver 4.00 ms, ngspice 100.0 ms, 25 times faster",
        "met1_w0.14 500 um type I, N = 2, sweep of 2 sources from 10 ohm 10 ps to 2000 ohm 200 ps: 8 modes, solved "
        "whole at the first, 8 modes, solved whole at the last; worst waveform 0.0130 % of the swing; solver 2.00 ms "
        "a point, the whole sweep over its points, ngspice 90.0 ms a point (mean of the points, one run each), "
        "45 times faster"]


def test_path_notes_tell_whole_reduced_and_fallen_back_runs():
    assert solver_bench.path_note(comparison()) == "8 modes, solved whole"
    steps = ((8, float("nan")), (16, 0.11), (32, 3.5e-3), (64, 3.6e-5), (128, 1.9e-6))
    reduced = comparison(states=770, reduced=True, orders=steps)
    assert solver_bench.path_note(reduced) == "reduced to order 128 of 770 states (orders 8, 16, 32, 64, 128)"
    whole = transient(258, 258, False, steps[:4])
    assert solver_bench.path_note(whole) == ("258 modes, solved whole after orders 8, 16, 32, 64 "
                                             "(last move 3.6e-05 of the swing)")


def test_notes_keep_the_order_of_the_ladders():
    found = solver_bench.notes([bench("second", 0.002, 0.05), bench("first", 0.05, 0.002)])
    assert [line.split(":")[0] for line in found] == ["second", "second, sweep of 2 sources from 10 ohm 10 ps to "
                                                      "2000 ohm 200 ps", "first", "first, sweep of 2 sources from "
                                                      "10 ohm 10 ps to 2000 ohm 200 ps"]
    assert found[0].endswith("25 times faster") and found[2].endswith("0.04 times faster")
    assert solver_bench.notes([]) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_least_speedup_names_the_slower_ladder_of_each_kind_in_either_order(reverse):
    found = [bench("quick", 0.004, 0.16, 0.01, 0.09), bench("slow", 0.01, 0.12, 0.002, 0.1)]
    if reverse:
        found.reverse()
    assert solver_bench.least_speedup(found) == ["least gain over ngspice in a single run: 12 times on slow",
                                                 "least gain over ngspice a point of a sweep: 9 times on quick"]


def test_least_speedup_of_no_ladder_fails():
    with pytest.raises(solver.SolverError, match="no ladder"):
        solver_bench.least_speedup([])
    with pytest.raises(solver.SolverError, match="no ladder"):
        solver_bench.slow_ladders([])


@pytest.mark.parametrize("reverse", [False, True])
def test_slow_ladders_name_each_sweep_point_just_under_the_goal(reverse):
    at_goal = bench("at the goal", sweep_solver_s=0.01, sweep_ngspice_s=0.1)
    under = bench("under", sweep_solver_s=0.01, sweep_ngspice_s=0.1 * (1 - 1e-9))
    far_under = bench("far under", sweep_solver_s=0.1, sweep_ngspice_s=0.2)
    found = [at_goal, under, far_under]
    if reverse:
        found.reverse()
    note = solver_bench.slow_ladders(found)
    assert note.startswith("a point of a sweep runs less than 10 times faster than ngspice on: ")
    assert "under (10)" in note and "far under (2)" in note and "at the goal" not in note
    assert solver_bench.slow_ladders([at_goal]) == ("every ladder's point of a sweep runs at least 10 times faster "
                                                    "than ngspice")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_figures_take_the_larger_in_either_order(reverse):
    check = replace(comparison(), waveform_error_pct=0.02,
                    edges=(EdgeCheck("rise", 100 * PS, 50 * PS, 0.4 * PS, 0.0),))
    found = [bench("check", check=check), bench("sweep", waveforms=(0.03, 0.001))]
    if reverse:
        found.reverse()
    assert solver_bench.worst_waveform_pct(found) == pytest.approx(0.03)
    assert solver_bench.worst_edge_pct(found) == pytest.approx(80.0)


def test_sweep_spreads_from_the_fastest_to_the_slowest_source(ci_ladders):
    ohms, ramps = zip(*solver_bench.SWEEP)
    assert len(solver_bench.SWEEP) == 8
    assert (ohms[0], ramps[0], ohms[-1], ramps[-1]) == (10.0, 10e-12, 2000.0, 200e-12)
    assert list(ohms) == sorted(ohms) and list(ramps) == sorted(ramps)
    _, text = ci_ladders[0]
    drives = solver_bench.sweep_drives(text)
    assert [(drive.resistance_ohm, drive.load_f) for drive in drives] == [(ohm, solver.LOAD_F) for ohm in ohms]
    assert [drive.fastest_segment_s for drive in drives] == pytest.approx(list(ramps), rel=1e-9)


# ladders of the CI sample

def test_ladders_of_the_ci_sample_follow_the_committed_rule(ci_ladders):
    assert len(ci_ladders) == 8
    seen = set()
    for label, text in ci_ladders:
        name, length, _, _, topology, _, _, count = label.split()
        length, topology, count = float(length), topology.rstrip(","), int(count)
        assert count == EXPECTED[(name, length)]
        layer, width = name.split("_w")
        assert solver.parse_subcircuit(text).name == ladder.subcircuit_name(layer, float(width), length, topology, count)
        seen.add((name, length, topology))
    assert len(seen) == 8


def test_one_short_ladder_against_ngspice(ci_ladders, tmp_path):
    (label, text), = [item for item in ci_ladders if item[0].startswith("met1_w0.14 500 um type I,")]
    (result,) = solver_bench.compare([(label, text)], tmp_path, workers=2)
    found = result.check
    assert found.name == result.name == label
    assert [edge.sense for edge in found.edges] == ["rise", "fall"]
    assert found.within_bounds
    assert found.solver_s > 0 and found.ngspice_s > 0
    assert [(point.ohm, point.ramp_s) for point in result.sweep] == list(solver_bench.SWEEP)
    for point in result.sweep:
        assert point.waveform_error_pct <= solver.WAVEFORM_BOUND_PCT and point.ngspice_s > 0
    assert result.sweep_ngspice_s == pytest.approx(sum(point.ngspice_s for point in result.sweep) / 8)
    assert result.sweep_solver_s > 0
    assert sorted(path.name for path in (tmp_path / "ladder0").iterdir()) == ["check", *(f"point{k}" for k in range(8))]
    # a frequency-flat met1 cell: N + 1 ladder nodes, N + 1 shunt nodes and N inductors
    assert solver_bench.notes([result])[0].startswith(f"{label}: 50 modes, solved whole, ")


def test_rule_without_a_studied_line_fails(tt, tmp_path):
    # the committed rule with both met5 lines taken out
    text = RULE.read_text()
    blocks = text.split("[[line]]")
    kept = [blocks[0]] + [block for block in blocks[1:] if 'layer = "met5"' not in block]
    assert len(kept) == len(blocks) - 2
    path = tmp_path / "cascade_rule.toml"
    path.write_text("[[line]]".join(kept))
    with pytest.raises(CascadeError, match="met5_w4"):
        solver_bench.ladders("ci", "tt", tt, path, tmp_path / "run", workers=2)


def test_missing_rule_file_fails(tt, tmp_path):
    with pytest.raises(CascadeError):
        solver_bench.ladders("ci", "tt", tt, Path(tmp_path) / "nothing.toml", tmp_path / "run", workers=2)
