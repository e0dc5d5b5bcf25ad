from pathlib import Path

import pytest

from agate_ladder import flow, solver_bench
from agate_ladder.extract import cascade
from agate_ladder.extract.cascade import CascadeError
from agate_ladder.timing import solver
from agate_ladder.timing.solver import Comparison, EdgeCheck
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

def comparison(name="met1_w0.14 500 um type I, N = 2", solver_s=0.004, ngspice_s=0.1):
    edges = (EdgeCheck("rise", 12.34 * PS, 30.1 * PS, 0.0012 * PS, -0.0034 * PS),
             EdgeCheck("fall", 13.5 * PS, 31.25 * PS, -0.002 * PS, 0.0005 * PS))
    return Comparison(name, 486, 8, 0.2734 * PS, 8001, 0.0123, edges, solver_s, ngspice_s)


def test_notes_give_modes_points_edges_and_times_of_each_ladder():
    (line,) = solver_bench.notes([comparison()])
    assert line == ("met1_w0.14 500 um type I, N = 2: 8 modes (fastest time constant 0.2734 ps), 486 points written, "
                    "waveform 0.0123 % of the swing; rise delay 12.34 ps +0.0012, slew 30.10 ps -0.0034; "
                    "fall delay 13.50 ps -0.0020, slew 31.25 ps +0.0005; solver 4.00 ms, ngspice 100.0 ms, "
                    "25 times faster")


def test_notes_keep_the_order_of_the_comparisons():
    found = solver_bench.notes([comparison("second", 0.002, 0.05), comparison("first", 0.05, 0.002)])
    assert [line.split(":")[0] for line in found] == ["second", "first"]
    assert found[0].endswith("25 times faster") and found[1].endswith("0.04 times faster")
    assert solver_bench.notes([]) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_least_speedup_names_the_slower_ladder_in_either_order(reverse):
    found = [comparison("quick", 0.004, 0.16), comparison("slow", 0.01, 0.12)]
    if reverse:
        found.reverse()
    assert solver_bench.least_speedup(found) == "least gain over ngspice: 12 times on slow"


def test_least_speedup_of_no_ladder_fails():
    with pytest.raises(solver.SolverError, match="no ladder"):
        solver_bench.least_speedup([])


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
    (found,) = solver_bench.compare([(label, text)], tmp_path, workers=1)
    assert found.name == label
    assert [edge.sense for edge in found.edges] == ["rise", "fall"]
    assert found.within_bounds
    assert found.solver_s > 0 and found.ngspice_s > 0
    # a frequency-flat met1 cell: N + 1 ladder nodes, N + 1 shunt nodes and N inductors
    assert solver_bench.notes([found])[0].startswith(f"{label}: 50 modes ")


def test_rule_without_a_studied_line_fails(tt, tmp_path):
    # the committed rule with both met5 lines taken out
    text = RULE.read_text()
    blocks = text.split("[[line]]")
    kept = [blocks[0]] + [block for block in blocks[1:] if 'layer = "met5"' not in block]
    assert len(kept) == 2
    path = tmp_path / "cascade_rule.toml"
    path.write_text("[[line]]".join(kept))
    with pytest.raises(CascadeError, match="met5_w4"):
        solver_bench.ladders("ci", "tt", tt, path, tmp_path / "run", workers=2)


def test_missing_rule_file_fails(tt, tmp_path):
    with pytest.raises(CascadeError):
        solver_bench.ladders("ci", "tt", tt, Path(tmp_path) / "nothing.toml", tmp_path / "run", workers=2)
