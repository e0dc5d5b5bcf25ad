import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from agate_ladder import boundary, flow
from agate_ladder.boundary import BoundaryError, Response, Source

SWING = boundary.SWING_V


# sources and the sample's tables

@pytest.mark.parametrize("ohm, ramp", [(0.0, 10e-12), (-10.0, 10e-12), (10.0, 0.0), (math.nan, 10e-12),
                                       (10.0, math.inf), (True, 10e-12), ("10", 10e-12), (None, 10e-12)])
def test_a_garbled_source_fails(ohm, ramp):
    with pytest.raises(BoundaryError, match="not a positive finite number"):
        Source(ohm, ramp)


def test_a_ramp_spends_four_fifths_between_10_and_90_percent():
    drive = Source(50.0, 10e-12).drive(1e-15, 1e-9)
    assert drive.times_s == (0.0, boundary.FIRST_EDGE_S, boundary.FIRST_EDGE_S + 12.5e-12)
    assert drive.volts == (0.0, 0.0, SWING) and drive.resistance_ohm == 50.0


def test_the_sample_sweeps_every_length_behind_every_source():
    sweep = boundary.sample_sweep("default")
    assert sweep.lengths_um == (500.0, 1000.0, 2000.0, 4000.0, 8000.0)
    assert len(sweep.sources) == 32 and len(set(sweep.sources)) == 32
    assert {source.ohm for source in sweep.sources} == {10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0, 2000.0}
    assert {source.ramp_s for source in sweep.sources} == {10e-12, 30e-12, 100e-12, 200e-12}
    assert boundary.sample_sweep("ci") is None


@pytest.mark.parametrize("table, message", [
    ({"lengths": [500.0], "ohms": [10.0]}, "ramps_ps must be a list"),
    ({"lengths": [500.0], "ohms": [10.0], "ramps_ps": []}, "ramps_ps must be a list"),
    ({"lengths": [500.0], "ohms": [10.0, "ten"], "ramps_ps": [10.0]}, "an entry of ohms"),
    ({"lengths": [500.0, -1.0], "ohms": [10.0], "ramps_ps": [10.0]}, "an entry of lengths"),
    ({"lengths": [500.0], "ohms": [10.0, 10.0], "ramps_ps": [10.0]}, "ohms repeats"),
    ({"lengths": [500.0], "ohms": [10.0], "ramps_ps": [10.0], "ramp": 3}, "unknown keys ramp"),
    ([1, 2], "is not a table")])
def test_a_garbled_sweep_fails(table, message):
    with pytest.raises(BoundaryError, match=message):
        boundary.read_sweep(table)


def test_the_check_points_are_the_fixed_subset():
    points = boundary.sample_check_points()
    assert [(point.layer, point.width, point.length_um, point.source.ohm, point.source.ramp_s * 1e12)
            for point in points] == [("met1", "min", 500.0, 10.0, 10.0), ("met1", "min", 8000.0, 10.0, 10.0),
                                     ("met5", 4.0, 500.0, 10.0, 10.0), ("met5", 4.0, 8000.0, 10.0, 10.0),
                                     ("met5", 4.0, 8000.0, 50.0, 30.0)]


GOOD = {"layer": "met5", "width": 4.0, "length": 8000.0, "ohm": 10.0, "ramp_ps": 10.0}


@pytest.mark.parametrize("entries, message", [
    ([], "one or more points"), (None, "one or more points"),
    ([{**GOOD, "ohm": "ten"}], "ohm"), ([{**GOOD, "width": "wide"}], "width"), ([{**GOOD, "layer": 5}], "layer"),
    ([{key: value for key, value in GOOD.items() if key != "ramp_ps"}], "exactly"),
    ([{**GOOD, "corner": "tt"}], "exactly"), ([GOOD, dict(GOOD)], "repeats a point")])
def test_garbled_check_points_fail(entries, message):
    with pytest.raises(BoundaryError, match=message):
        boundary.read_check_points(entries)


def test_a_sample_file_without_the_table_fails(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text("[lengths]\nci = [500.0]\n")
    with pytest.raises(BoundaryError, match=r"no \[thevenin\] table"):
        boundary.sample_sweep("default", path)


# the far end's edge

def ramp_wave(delay_s, slew_s, ring=0.0):
    """A source ramp at 0.1 ns and a far end of a given 50 % delay and 20-80 slew, with a ring."""
    time_s = np.linspace(0, 2e-9, 20001)
    source = np.clip((time_s - 0.1e-9) / 12.5e-12, 0, 1) * SWING
    middle = 0.1e-9 + 6.25e-12 + delay_s
    far = np.clip(0.5 + (time_s - middle) / (slew_s / 0.6), 0, 1)
    far = far + ring * np.sin(2 * np.pi * (time_s - middle) / 100e-12) * (time_s > middle + slew_s)
    return time_s, source, far * SWING


def test_the_edge_of_a_known_wave():
    found = boundary.far_response(*ramp_wave(40e-12, 30e-12))
    assert found.delay_s == pytest.approx(40e-12, abs=0.2e-12)
    assert found.slew_s == pytest.approx(30e-12, abs=0.2e-12)
    assert not found.rings


def test_a_far_end_that_rings_back_through_half_counts_from_its_first_arrival():
    found = boundary.far_response(*ramp_wave(40e-12, 30e-12, ring=0.7))
    assert found.rings and found.delay_s == pytest.approx(40e-12, abs=0.2e-12)


def test_a_far_end_that_never_arrives_fails():
    time_s, source, far = ramp_wave(40e-12, 30e-12)
    with pytest.raises(BoundaryError, match="never reaches"):
        boundary.far_response(time_s, source, 0.3 * far)


def test_a_garbled_wave_fails():
    time_s, source, far = ramp_wave(40e-12, 30e-12)
    far[100] = np.nan
    with pytest.raises(Exception, match="not finite"):
        boundary.far_response(time_s, source, far)
    with pytest.raises(BoundaryError, match="crosses"):
        boundary.far_response(time_s, np.zeros_like(source), ramp_wave(40e-12, 30e-12)[2])


# departure

@pytest.mark.parametrize("value, reference, expected", [
    (104.99e-12, 100e-12, False), (105.01e-12, 100e-12, True), (94.99e-12, 100e-12, True), (95.01e-12, 100e-12, False),
    (11.99e-12, 10e-12, False), (12.01e-12, 10e-12, True), (7.99e-12, 10e-12, True), (8.01e-12, 10e-12, False)])
def test_departure_just_past_five_percent_or_two_ps(value, reference, expected):
    assert boundary.departs(value, reference) == expected


def point(rc=(100e-12, 200e-12), loop=(100e-12, 200e-12), lumped=(100e-12, 200e-12), elmore=100e-12):
    return boundary.SweepPoint("met1_w0.14", 500.0, Source(10.0, 10e-12), 1e-15, 16, Response(*lumped),
                               Response(*rc), Response(*loop), elmore, 1e-9)


def test_rc_only_departs_on_either_delay_or_slew():
    assert not point().rc_departs
    assert point(rc=(105.5e-12, 200e-12)).rc_departs
    assert point(rc=(100e-12, 189e-12)).rc_departs
    assert not point(rc=(100e-12, 191e-12)).rc_departs


def test_the_shares_add_up_to_rc_only():
    found = point(rc=(70e-12, 200e-12), loop=(95.5e-12, 200e-12))
    assert found.rc_delay_pct == pytest.approx(-30)
    assert found.returns_delay_pct == pytest.approx(25.5)
    assert found.inductance_delay_pct == pytest.approx(4.5)
    assert found.returns_delay_pct + found.inductance_delay_pct == pytest.approx(-found.rc_delay_pct)
    assert not found.inductance_matters and point(loop=(94e-12, 200e-12)).inductance_matters


def test_n_and_2n_agree_within_one_percent_of_2n():
    assert boundary.converged(Response(101e-12, 200e-12), Response(100e-12, 200e-12))
    assert not boundary.converged(Response(101.01e-12, 200e-12), Response(100e-12, 200e-12))
    assert not boundary.converged(Response(100e-12, 202.1e-12), Response(100e-12, 200e-12))


# closed forms

def test_a_fast_ramp_into_one_pole_takes_ln_2_tau():
    assert boundary.single_pole_delay_s(1e3, 1e-12, 1e-15) == pytest.approx(math.log(2) * 1e-9, rel=1e-6)


def test_a_slow_ramp_into_one_pole_lags_by_tau():
    # far beyond the pole, the output follows the ramp tau later
    assert boundary.single_pole_delay_s(100.0, 1e-13, 1e-9) == pytest.approx(1e-11, rel=1e-4)


def test_a_ramp_as_long_as_the_pole_by_hand():
    # T = tau = 1 ns: at t = T the output is 1/e = 0.368, and after it 1 - (e - 1) e^(-t/tau), which
    # passes 0.5 at t = tau ln(2 (e - 1)) = 1.2345 ns, so the delay is 1.2345 - 0.5 = 0.7345 ns
    expected = math.log(2 * (math.e - 1)) * 1e-9 - 0.5e-9
    assert boundary.single_pole_delay_s(1e3, 1e-12, 1e-9) == pytest.approx(expected, rel=1e-9)


def test_ismail_friedman_at_its_rc_limit():
    # with no inductance to speak of the delay is 0.37 R C for the line alone
    delay, zeta = boundary.ismail_friedman_delay_s(1e3, 1e-15, 1e-12, 1e-6, 0.0)
    assert zeta > 100 and delay == pytest.approx(0.37 * 1e-9, rel=0.01)


def test_ismail_friedman_behind_a_large_source_is_that_of_one_lump():
    delay, _ = boundary.ismail_friedman_delay_s(1.0, 1e-12, 1e-12, 1e4, 1e-12)
    assert delay == pytest.approx(0.74 * 1e4 * 2e-12, rel=0.01)


def test_ismail_friedman_of_a_lossless_line_is_its_time_of_flight():
    delay, zeta = boundary.ismail_friedman_delay_s(1e-6, 1e-9, 1e-12, 1e-9, 0.0)
    assert zeta < 1e-6 and delay == pytest.approx(math.sqrt(1e-9 * 1e-12), rel=1e-3)


@pytest.mark.parametrize("values", [(0.0, 1e-9, 1e-12, 10.0, 0.0), (1.0, 1e-9, 1e-12, 10.0, -1e-15),
                                    (1.0, 1e-9, math.nan, 10.0, 0.0), (1.0, 1e-9, 1e-12, 0.0, 0.0)])
def test_ismail_friedman_refuses_what_is_not_a_line(values):
    with pytest.raises(BoundaryError):
        boundary.ismail_friedman_delay_s(*values)


def band(resistance=(1.0, 2.0, 4.0), inductance=(4e-7, 3e-7, 2e-7), capacitance=(2e-10, 2e-10, 1e-10)):
    return SimpleNamespace(frequency=np.array([50e6, 1e9, 20e9]), resistance=np.array(resistance),
                           inductance=np.array(inductance), capacitance=np.array(capacitance), label="band")


def test_line_values_between_band_points_follow_log_frequency():
    # 10 GHz lies log(10) / log(20) = 0.769 of the way from 1 to 20 GHz, and every value differs
    share = math.log(10) / math.log(20)
    found = boundary.at_frequency(band(), 10e9)
    assert found == pytest.approx((2 + 2 * share, 3e-7 - 1e-7 * share, 2e-10 - 1e-10 * share))
    # and in the first interval
    share = math.log(2) / math.log(20)
    assert boundary.at_frequency(band(), 100e6)[0] == pytest.approx(1 + share)


@pytest.mark.parametrize("frequency", [49e6, 21e9])
def test_a_frequency_outside_the_band_fails(frequency):
    with pytest.raises(BoundaryError, match="outside the band"):
        boundary.at_frequency(band(), frequency)


def test_the_window_of_the_figures_of_merit_by_hand():
    # a ramp of 35 ps has its bandwidth at 10 GHz, where R = 3.54 ohm/m, L = 2.23e-7 H/m and C = 1.23e-10 F/m
    r, l, c = boundary.at_frequency(band(), 10e9)
    window = boundary.merit_window(band(), 35e-12)
    assert window.frequency_hz == pytest.approx(10e9)
    assert window.shortest_um == pytest.approx(35e-12 / (2 * math.sqrt(l * c)) * 1e6)
    assert window.longest_um == pytest.approx(2 / r * math.sqrt(l / c) * 1e6)
    assert window.holds(window.shortest_um * 1.01) and not window.holds(window.shortest_um * 0.99)


def test_the_loop_resistance_is_taken_at_50_mhz():
    assert boundary.loop_ohm_per_um(band()) == pytest.approx(1e-6)
    shifted = band()
    shifted.frequency = np.array([60e6, 1e9, 20e9])
    with pytest.raises(BoundaryError, match="not 50 MHz"):
        boundary.loop_ohm_per_um(shifted)


# the worst check and the pending list

def check(line, worst_delay_ps):
    found = point()
    found = replace(found, line=line)
    return boundary.StrongCheck(found, 32, Response(100e-12, 200e-12), Response(100e-12 + worst_delay_ps * 1e-12, 200e-12),
                                0.1, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_check_is_picked_in_either_order(order):
    checks = [check("a", 1.0), check("b", 6.0), check("c", 2.0)][::order]
    assert boundary.worst_check(checks).point.line == "b"
    assert boundary.worst_check(checks).worst_pct_of_bound == pytest.approx(120)


def test_no_checked_point_fails():
    with pytest.raises(BoundaryError, match="no point"):
        boundary.worst_check([])
    with pytest.raises(BoundaryError, match="no point"):
        boundary.bench_figure([boundary.BenchPoint(point())])


def test_a_line_just_past_the_bound_must_be_listed():
    missing = boundary.by_line([check("met5_w4", 5.01), check("met5_w4", 1.0), check("met1_w0.14", 5.0)])
    assert [(item.line, item.within) for item in missing] == [("met5_w4", False), ("met1_w0.14", True)]
    problems = boundary.pending_problems(missing, {})
    assert len(problems) == 1 and "strong_drive:met5_w4 is not on the pending list" in problems[0]
    assert boundary.pending_problems(missing, {"strong_drive:met5_w4": "listed"}) == []
    problems = boundary.pending_problems(missing, {"strong_drive:met5_w4": "x", "strong_drive:met1_w0.14": "y"})
    assert len(problems) == 1 and "the row must go" in problems[0]


# the designer's rule

def terms(returns_s=0.0, zeta=10.0, flight_s=1e-12, estimate_s=100e-12):
    return boundary.RuleTerms(estimate_s, returns_s, zeta, flight_s)


def test_the_rule_reads_the_returns_just_past_the_bound():
    assert not boundary.rule_says(terms(returns_s=5e-12), 200e-12)
    assert boundary.rule_says(terms(returns_s=5.01e-12), 200e-12)
    assert boundary.rule_says(terms(returns_s=-5.01e-12), 200e-12)


def test_the_rule_reads_inductance_where_damping_is_low_and_the_ramp_short():
    assert boundary.rule_says(terms(zeta=0.99, flight_s=10e-12), 19.9e-12)
    assert not boundary.rule_says(terms(zeta=1.0, flight_s=10e-12), 19.9e-12)
    assert not boundary.rule_says(terms(zeta=0.99, flight_s=10e-12), 20e-12)


def test_the_best_limits_have_the_fewest_misses_and_the_first_on_a_tie():
    departing = replace(point(), rc_only=Response(50e-12, 200e-12))
    quiet = point()
    judged = [(departing, terms(zeta=1.2, flight_s=10e-12)), (quiet, terms(zeta=2.5, flight_s=10e-12))]
    assert boundary.best_limits(judged) == (1.5, 2.0)
    assert boundary.rule_misses(judged) == [departing]
    assert boundary.best_limits(judged[::-1]) == (1.5, 2.0)
    with pytest.raises(BoundaryError):
        boundary.best_limits([])


def test_rule_terms_of_a_line_by_hand():
    section = SimpleNamespace(record=SimpleNamespace(wire_sheet_ohm=0.5), width_um=1.0)
    found = boundary.rule_terms(section, band(), 1000.0, Source(100.0, 35e-12), 1e-15)
    # R_loop 1 ohm/m against the signal's 0.5e6 ohm/m is made up, and shows the sign: the loop is lower
    length, capacitance = 1e-3, 2e-10 * 1e-3
    wire = 0.38 * capacitance + 0.69e-15
    assert found.estimate_s == pytest.approx(0.69 * 100 * (capacitance + 1e-15) + 1.0 * length * wire)
    assert found.returns_s == pytest.approx((1.0 - 0.5e6) * length * wire)
    _, l, c = boundary.at_frequency(band(), 10e9)
    assert found.flight_s == pytest.approx(length * math.sqrt(l * c))


def test_the_setup_of_a_sample_line():
    records = SimpleNamespace(min_width_um=0.14)
    setups = [SimpleNamespace(line=SimpleNamespace(section=SimpleNamespace(layer="met1", width_um=0.14, record=records))),
              SimpleNamespace(line=SimpleNamespace(section=SimpleNamespace(layer="met5", width_um=4.0, record=records)))]
    assert boundary.setup_of(setups, "met1", "min") is setups[0]
    assert boundary.setup_of(setups, "met5", 4.0) is setups[1]
    with pytest.raises(BoundaryError, match="no studied line met5 at width 1.6"):
        boundary.setup_of(setups, "met5", 1.6)


def test_the_receiver_load_is_agate_inv_4_of_the_committed_tt_sample():
    load, library = boundary.receiver_load_f()
    assert library.name == "agate_drivers__tt_025C_1v80.lib" and library.parent.name == "lib"
    assert 1e-15 < load < 50e-15


def test_a_committed_sample_without_the_receiver_fails(tmp_path, monkeypatch):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "agate_drivers__tt_025C_1v80.lib").write_text("library (x) { capacitive_load_unit (1, pf); }\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "CORNER_FILE", flow.CORNER_FILE)
    with pytest.raises(Exception, match="no capacitance of pin A of agate_inv_4"):
        boundary.receiver_load_f()


def test_a_line_is_named_by_layer_and_min_or_its_width():
    section = SimpleNamespace(layer="met5", width_um=1.6, record=SimpleNamespace(min_width_um=1.6))
    assert flow.is_line(section, "met5", "min") and flow.is_line(section, "met5", 1.6)
    assert not flow.is_line(section, "met5", 4.0) and not flow.is_line(section, "met4", "min")
