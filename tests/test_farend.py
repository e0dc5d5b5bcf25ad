import math
from types import SimpleNamespace

import pytest

from agate_ladder import driven_bench, flow
from agate_ladder.extract import cascade
from agate_ladder.extract.cascade import CascadeError, LineRule
from agate_ladder.kit import read_kit
from agate_ladder.timing import farend
from agate_ladder.timing.farend import Comparison, FarEndError, Plan, Setup
from agate_ladder.timing.waveform import Edge

PS = 1e-12


# fine-line M away from the studied lengths

def test_segments_at_takes_the_densest_studied_length_when_it_is_the_longer():
    rule = LineRule("met1", 0.14, "agate_inv_8", {500.0: 2, 1000.0: 4}, {500.0: 16, 1000.0: 64}, {500.0: 1, 1000.0: 2})
    # the studied M stands even where the denser length would give more
    assert rule.segments_at(500.0) == 16
    assert rule.segments_at(1000.0) == 64
    # 64 segments a mm: 700 um gives 44.8, so 45, and 1500 um exactly 96
    assert rule.segments_at(700.0) == 45
    assert rule.segments_at(1500.0) == 96
    assert rule.segments_at(1500.1) == 97


def test_segments_at_takes_the_densest_studied_length_when_it_is_the_shorter():
    rule = LineRule("met1", 0.14, "agate_inv_8", {500.0: 2, 1000.0: 4}, {500.0: 64, 1000.0: 16}, {500.0: 1, 1000.0: 2})
    assert rule.segments_at(500.0) == 64 and rule.segments_at(1000.0) == 16
    # 128 segments a mm: 700 um gives 89.6, so 90
    assert rule.segments_at(700.0) == 90


@pytest.mark.parametrize("length", [0.0, -700.0, math.nan, math.inf])
def test_segments_at_refuses_a_length_that_is_not_positive_and_finite(length):
    with pytest.raises(CascadeError):
        LineRule("met1", 0.14, "agate_inv_8", {500.0: 2}, {500.0: 16}, {500.0: 1}).segments_at(length)


def test_rule_without_a_studied_length_fails():
    with pytest.raises(CascadeError):
        LineRule("met1", 0.14, "agate_inv_8", {}, {}, {})


def test_rule_file_with_a_zero_length_fails(tmp_path):
    path = tmp_path / "cascade_rule.toml"
    path.write_text('[[line]]\nlayer = "met1"\nwidth_um = 0.14\ndriver = "agate_inv_8"\n'
                    'lengths_um = [0.0, 1000.0]\ncells = [2, 4]\nsegments = [16, 64]\ntime_cells = [1, 1]\n')
    with pytest.raises(CascadeError):
        cascade.read_rules(path)


# bound and error

@pytest.mark.parametrize("fine, bound", [(39 * PS, 2 * PS), (40 * PS, 2 * PS), (41 * PS, 2.05 * PS), (100 * PS, 5 * PS)])
def test_bound_is_the_larger_of_five_percent_and_two_ps(fine, bound):
    assert farend.bound_s(fine) == pytest.approx(bound, rel=1e-12)


@pytest.mark.parametrize("fine", [100 * PS, 10 * PS])
def test_error_just_past_and_just_inside_the_bound(fine):
    bound = farend.bound_s(fine)
    for sign in (1, -1):
        assert farend.pct_of_bound(fine + sign * 1.001 * bound, fine) > 100
        assert farend.pct_of_bound(fine + sign * 0.999 * bound, fine) < 100
    assert farend.pct_of_bound(fine + 0.5 * bound, fine) == pytest.approx(50)
    assert farend.pct_of_bound(fine - 0.5 * bound, fine) == pytest.approx(50)


@pytest.mark.parametrize("fine", [0.0, -100 * PS, math.nan, math.inf])
def test_error_against_a_fine_value_that_is_not_positive_fails(fine):
    with pytest.raises(FarEndError):
        farend.pct_of_bound(100 * PS, fine)


def test_error_of_a_model_value_that_is_not_finite_fails():
    with pytest.raises(FarEndError):
        farend.pct_of_bound(math.nan, 100 * PS)


def comparison(delay_s, slew_s, line="met1_min", unseen=True):
    fine = Edge("rise", 100 * PS, 100 * PS)
    return Comparison(line, "met1", 0.14, 700.0, "agate_inv_2", "tt", "I", 0, unseen, 3, 45, fine,
                      Edge("rise", delay_s, slew_s))


@pytest.mark.parametrize("delay, slew, pct", [(102, 104, 80), (104, 102, 80), (97, 101, 60)])
def test_worst_pct_is_the_larger_of_delay_and_slew(delay, slew, pct):
    assert comparison(delay * PS, slew * PS).worst_pct == pytest.approx(pct)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_largest_error_in_either_order(reverse):
    found = [comparison(101 * PS, 100 * PS, "a"), comparison(100 * PS, 96 * PS, "b"), comparison(103 * PS, 100 * PS, "c")]
    if reverse:
        found.reverse()
    assert farend.worst(found).line == "b"
    assert farend.worst(iter(found)).line == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(FarEndError):
        farend.worst([])
    with pytest.raises(FarEndError):
        farend.worst(found for found in [comparison(101 * PS, 100 * PS)] if not found.unseen)


# plans and set-ups

def test_plans_mark_unseen_and_studied_lengths():
    found = farend.plans(studied_lengths=[500.0, 8000.0], studied_drivers=("agate_inv_8",))
    assert [plan.length_um for plan in found] == [*farend.UNSEEN_LENGTHS_UM, 500.0, 8000.0]
    for plan in found:
        assert plan.unseen == (plan.length_um in farend.UNSEEN_LENGTHS_UM)
        assert plan.drivers == (farend.UNSEEN_DRIVERS if plan.unseen else ("agate_inv_8",))
    assert farend.plans() == [Plan(length, farend.UNSEEN_DRIVERS, True) for length in farend.UNSEEN_LENGTHS_UM]


def test_plans_refuse_studied_lengths_without_a_driver():
    with pytest.raises(FarEndError, match="no driver"):
        farend.plans(studied_lengths=[500.0])


@pytest.mark.parametrize("unseen, studied", [((700.0, 700.0), ()), ((700.0,), (700.0,)), ((700.0,), (500.0, 500)),
                                             ((), ())])
def test_plans_refuse_repeated_lengths_and_no_length(unseen, studied):
    with pytest.raises(FarEndError):
        farend.plans(unseen, studied, ("agate_inv_8",))


def stand_in(name, corner_name, corner):
    return Setup(SimpleNamespace(name=name, corner=corner_name), None, corner)


def test_check_setups_refuses_two_corners_and_a_repeated_line():
    corners = flow.read_corners()
    tt, ss = corners["tt"], corners["ss"]
    assert len(farend.check_setups([stand_in("met1_min", "tt", tt), stand_in("met5_min", "tt", tt)])) == 2
    with pytest.raises(FarEndError, match="one corner"):
        farend.check_setups([stand_in("met1_min", "tt", tt), stand_in("met5_min", "ss", ss)])
    with pytest.raises(FarEndError, match="one corner"):
        farend.check_setups([stand_in("met1_min", "tt", tt), stand_in("met5_min", "tt", ss)])
    with pytest.raises(FarEndError, match="repeat"):
        farend.check_setups([stand_in("met1_min", "tt", tt), stand_in("met1_min", "tt", tt)])
    with pytest.raises(FarEndError, match="no line"):
        farend.check_setups([])


# ngspice runs of one unseen point

def test_ngspice_unseen_point_of_met1_behind_an_inverter(tmp_path):
    records, _ = read_kit("nominal", 25.0)
    section = flow.LineSpec("met1", "min").section(records)
    line = driven_bench.prepare(section, "tt", tmp_path)
    rule = cascade.read_rules(cascade.RULE_FILE)[(section.layer, section.width_um)]
    setup = Setup(line, rule, flow.read_corners()["tt"])
    plan = Plan(700.0, ("agate_inv_2",), True)

    found, cached = farend.run({"tt": [setup]}, [plan], tmp_path / "first", cache=tmp_path / "cache", workers=2)
    assert cached == 0
    assert len(found) == 4
    assert sorted((comparison.topology, comparison.edge) for comparison in found) == [("I", 0), ("I", 1), ("II", 0),
                                                                                       ("II", 1)]
    for comparison in found:
        assert (comparison.fine.sense, comparison.model.sense) == (("fall",) * 2 if comparison.edge == 0 else ("rise",) * 2)
        assert comparison.unseen and comparison.driver == "agate_inv_2"
        assert comparison.cells == rule.cells(700.0) and comparison.segments == rule.segments_at(700.0)
        assert comparison.worst_pct < 100

    again, cached = farend.run({"tt": [setup]}, [plan], tmp_path / "second", cache=tmp_path / "cache", workers=2)
    assert cached == 2
    assert again == found


# the committed rule against the sample's drivers

def rule_file(tmp_path, driver):
    path = tmp_path / "cascade_rule.toml"
    path.write_text(f'[[line]]\nlayer = "met1"\nwidth_um = 0.14\ndriver = "{driver}"\n'
                    'lengths_um = [500.0, 8000.0]\ncells = [2, 8]\nsegments = [32, 512]\ntime_cells = [1, 2]\n')
    return path


MET1 = SimpleNamespace(layer="met1", width_um=0.14, name="met1_w0.14")


@pytest.mark.parametrize("sample", ["ci", "default"])
@pytest.mark.parametrize("weaker", ["agate_inv_8", "agate_buf_16"])
def test_rule_studied_behind_a_weaker_driver_than_the_sample_holds_fails(tmp_path, sample, weaker):
    # both samples hold agate_buf_32, whose output devices are wider than those of any other cell
    with pytest.raises(CascadeError, match=f"{weaker}.*stronger agate_buf_32"):
        driven_bench.sample_rules(sample, [MET1], rule_file(tmp_path, weaker))


@pytest.mark.parametrize("sample, driver", [("ci", "agate_buf_32"), ("default", "agate_buf_32")])
def test_rule_studied_behind_the_strongest_or_a_stronger_driver_reads(tmp_path, sample, driver):
    rules = driven_bench.sample_rules(sample, [MET1], rule_file(tmp_path, driver))
    assert rules[("met1", 0.14)].driver == driver


def test_rule_without_the_sample_line_fails(tmp_path):
    met5 = SimpleNamespace(layer="met5", width_um=4.0, name="met5_w4")
    with pytest.raises(CascadeError, match="no cascade rule for met5_w4"):
        driven_bench.sample_rules("ci", [MET1, met5], rule_file(tmp_path, "agate_inv_8"))


# the fine line's M in the main job

OWN_RULE = LineRule("met1", 0.14, "agate_inv_8", {500.0: 16, 8000.0: 256}, {500.0: 64, 8000.0: 512},
                    {500.0: 2, 8000.0: 8})
COMMITTED_RULE = LineRule("met1", 0.14, "agate_inv_8", {500.0: 16, 1000.0: 32, 8000.0: 256},
                          {500.0: 32, 1000.0: 64, 8000.0: 512}, {500.0: 2, 1000.0: 4, 8000.0: 8})


@pytest.mark.parametrize("length", [700.0, 500.0, 3000.0])
def test_fine_lines_take_m_from_the_committed_rule_whatever_the_run_gives(monkeypatch, length):
    monkeypatch.setattr(farend.study, "fine_line", lambda line, length_um, segments, driver: (length_um, segments, driver))
    corner = flow.read_corners()["tt"]
    line = SimpleNamespace(name="met1_w0.14", corner="tt")
    plan = Plan(length, ("agate_inv_2", "agate_buf_4"), True)

    runs, segments = farend._fine_runs([Setup(line, OWN_RULE, corner, COMMITTED_RULE)], plan)
    assert segments == {"met1_w0.14": COMMITTED_RULE.segments_at(length)}
    assert runs == [(length, COMMITTED_RULE.segments_at(length), driver) for driver in plan.drivers]
    if length == 700.0:
        assert OWN_RULE.segments_at(700.0) == 90 and COMMITTED_RULE.segments_at(700.0) == 45

    _, own = farend._fine_runs([Setup(line, OWN_RULE, corner)], plan)
    assert own == {"met1_w0.14": OWN_RULE.segments_at(length)}


def test_main_job_setups_refuse_a_line_that_the_committed_rule_lacks():
    from agate_ladder.study import LineCascade

    section = SimpleNamespace(name="met1_w0.14", layer="met1", width_um=0.14)
    line = LineCascade(section, "tt", None, {"I": None}, (), "agate_inv_8")
    for length in (500.0, 8000.0):
        line.lengths[(length, "I")] = cascade.LengthStudy(length, "I", time_count=2, written=16, segments=32)
    studies = [SimpleNamespace(studied=True, corner="tt", section=section, data=None, cells={})]
    with pytest.raises(flow.FlowError, match="committed cascade rule holds no met1_w0.14"):
        driven_bench.main_job_setups(studies, [line], flow.read_corners(), {("met5", 4.0): COMMITTED_RULE})
