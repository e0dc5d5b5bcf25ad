import math
from types import SimpleNamespace

import numpy as np
import pytest

from agate_ladder.report import departure
from agate_ladder.report.departure import DepartureError, Point, Target
from agate_ladder.timing.farend import Comparison
from agate_ladder.timing.waveform import Edge
from agate_ladder.views import rc
from agate_ladder.views.rc import RcPart

PS = 1e-12
LN2 = math.log(2)
SLEWS_NS = (0.01, 0.1, 0.5, 1.5)
LOADS_PF = (0.001, 0.01, 0.1, 1.0)
# delay = t0 + ln 2 R C with t0 = a + b x slew, a different driver on each sense
RISE = dict(a_ns=0.02, b=0.3, ohm=1800.0)
FALL = dict(a_ns=0.025, b=0.25, ohm=1500.0)


def table(a_ns, b, ohm, sign=1.0):
    return np.array([[a_ns + b * slew + sign * LN2 * ohm * load * 1e-3 for load in LOADS_PF] for slew in SLEWS_NS])


def driver_result(cell="agate_buf_4", rise=None, fall=None):
    tables = {"cell_rise": table(**RISE) if rise is None else rise, "cell_fall": table(**FALL) if fall is None else fall}
    return SimpleNamespace(cell=cell, slews=SLEWS_NS, loads=LOADS_PF, tables={"A": tables})


def receiver_result(pf=0.0082):
    def input_capacitance(pin):
        assert pin == "A"
        return pf
    return SimpleNamespace(cell="agate_inv_4", input_capacitance=input_capacitance)


# driver from its Liberty table

@pytest.mark.parametrize("sense, expected", [("rise", RISE), ("fall", FALL)])
def test_liberty_driver_recovers_intrinsic_delay_and_resistance(sense, expected):
    # 0.3 ns lies between slew points, 0.5 pF in the last load interval
    found = departure.liberty_driver(driver_result(), sense, 0.3e-9, 0.5e-12)
    assert found.intrinsic_s == pytest.approx((expected["a_ns"] + expected["b"] * 0.3) * 1e-9, rel=1e-9)
    assert found.resistance_ohm == pytest.approx(expected["ohm"], rel=1e-9)


def test_liberty_driver_extrapolates_past_the_grid():
    found = departure.liberty_driver(driver_result(), "rise", 2.0e-9, 2e-12)
    assert found.intrinsic_s == pytest.approx((0.02 + 0.3 * 2.0) * 1e-9, rel=1e-9)
    assert found.resistance_ohm == pytest.approx(1800.0, rel=1e-9)


@pytest.mark.parametrize("sign", [-1.0, 0.0])
def test_liberty_driver_whose_delay_does_not_grow_with_load_fails(sign):
    with pytest.raises(DepartureError, match="grow"):
        departure.liberty_driver(driver_result(fall=table(**FALL, sign=sign)), "fall", 0.3e-9, 0.5e-12)
    # the other sense still reads
    assert departure.liberty_driver(driver_result(fall=table(**FALL, sign=sign)), "rise", 0.3e-9, 0.5e-12)


@pytest.mark.parametrize("slew, load", [(0.3e-9, 0.0), (0.3e-9, -1e-15), (0.3e-9, math.nan), (0.3e-9, math.inf),
                                        (math.nan, 0.5e-12), (0.0, 0.5e-12), (math.inf, 0.5e-12)])
def test_liberty_driver_refuses_a_load_or_slew_that_is_not_positive(slew, load):
    with pytest.raises(DepartureError):
        departure.liberty_driver(driver_result(), "rise", slew, load)


# one point's figures

def point(fine=100 * PS, lumped=100 * PS, elmore=100 * PS, sta=100 * PS, spice=100 * PS, corner="tt", length=2000.0,
          driver="agate_buf_4", edge=0):
    return Point("met1_w0.14", length, driver, corner, edge, "rise" if edge == 0 else "fall", True,
                 fine, lumped, elmore, sta, spice)


def test_departure_signs_follow_elmore_above_and_below_lumped():
    above = point(elmore=110 * PS, sta=95 * PS, spice=120 * PS)
    assert above.elmore_pct == pytest.approx(10.0)
    assert above.rc_sta_pct == pytest.approx(-5.0)
    assert above.rc_spice_pct == pytest.approx(20.0)
    below = point(elmore=90 * PS)
    assert below.elmore_pct == pytest.approx(-10.0)


@pytest.mark.parametrize("fine, lumped, holds", [
    # 5 % of 100 ps is 5 ps
    (100 * PS, 104.99 * PS, True), (100 * PS, 105.01 * PS, False),
    (100 * PS, 95.01 * PS, True), (100 * PS, 94.99 * PS, False),
    # 5 % of 20 ps is 1 ps, so the 2 ps floor holds
    (20 * PS, 21.99 * PS, True), (20 * PS, 22.01 * PS, False), (20 * PS, 18.01 * PS, True), (20 * PS, 17.99 * PS, False),
])
def test_lumped_holds_just_inside_and_not_just_past_the_bound(fine, lumped, holds):
    assert point(fine=fine, lumped=lumped).lumped_holds is holds


@pytest.mark.parametrize("spice, sta, misses", [
    (110 * PS, 101 * PS, ["ngspice"]),
    (101 * PS, 110 * PS, ["OpenSTA"]),
    (90 * PS, 110 * PS, ["ngspice", "OpenSTA"]),
    (110 * PS, 90 * PS, ["ngspice", "OpenSTA"]),
    (104.99 * PS, 95.01 * PS, []),
    (95.01 * PS, 104.99 * PS, []),
])
def test_rc_misses_and_marks_when_the_lumped_model_holds(spice, sta, misses):
    found = point(lumped=103 * PS, spice=spice, sta=sta)
    assert found.rc_misses() == misses
    assert found.marked is bool(misses)


def test_no_mark_where_the_lumped_model_misses_too():
    found = point(lumped=106 * PS, spice=110 * PS, sta=90 * PS)
    assert found.rc_misses() == ["ngspice", "OpenSTA"]
    assert not found.marked


# targets

def rc_part(length=2000.0, corner="tt", cells=8):
    return RcPart("met1_w0.14", "met1", 0.14, length, cells, corner, 1.0, 0.2e-15)


def comparison(edge, topology="I", driver="agate_buf_4", corner="tt", length=2000.0, fine=None, model=None,
               slews=(0.08e-9, 0.12e-9)):
    sense = "rise" if edge == 0 else "fall"
    fine = fine or Edge(sense, 1000 * PS, 900 * PS)
    model = model or Edge(sense, 1010 * PS, 910 * PS)
    return Comparison("met1_w0.14", "met1", 0.14, length, driver, corner, topology, edge, True, 8, 64, fine, model, slews)


def test_targets_keep_the_type_i_edges_in_order():
    parts = {("met1_w0.14", 2000.0, "tt"): rc_part()}
    found = departure.targets([comparison(1), comparison(0, "II"), comparison(0), comparison(1, "II")], parts)
    (target,) = found
    assert target.part is parts[("met1_w0.14", 2000.0, "tt")]
    assert (target.driver, target.corner) == ("agate_buf_4", "tt")
    assert [(item.topology, item.edge) for item in target.comparisons] == [("I", 0), ("I", 1)]


def test_targets_split_by_driver_and_length():
    parts = {("met1_w0.14", 2000.0, "tt"): rc_part(), ("met1_w0.14", 700.0, "tt"): rc_part(700.0)}
    found = departure.targets([comparison(edge, driver=driver, length=length) for edge in (0, 1)
                               for driver in ("agate_buf_4", "agate_inv_2") for length in (2000.0, 700.0)], parts)
    assert sorted((target.part.length_um, target.driver) for target in found) == [
        (700.0, "agate_buf_4"), (700.0, "agate_inv_2"), (2000.0, "agate_buf_4"), (2000.0, "agate_inv_2")]


@pytest.mark.parametrize("edges", [(0,), (1,), (0, 0, 1)])
def test_targets_refuse_a_point_without_its_two_edges(edges):
    parts = {("met1_w0.14", 2000.0, "tt"): rc_part()}
    # the Type-II run holds both, which does not stand in for the Type-I one
    found = [comparison(edge) for edge in edges] + [comparison(0, "II"), comparison(1, "II")]
    with pytest.raises(DepartureError, match="edge"):
        departure.targets(found, parts)


def test_targets_refuse_a_point_without_its_rc_part():
    parts = {("met1_w0.14", 2000.0, "ss"): rc_part(corner="ss"), ("met1_w0.14", 700.0, "tt"): rc_part(700.0)}
    with pytest.raises(DepartureError, match="no RC part"):
        departure.targets([comparison(0), comparison(1)], parts)


# section and heat maps

def test_section_has_one_row_a_point_and_the_left_out_list():
    found = [point(lumped=103 * PS, spice=110 * PS, sta=101 * PS),
             point(edge=1, lumped=103 * PS, spice=101 * PS, sta=101 * PS),
             point(length=700.0, lumped=110 * PS, spice=120 * PS, sta=120 * PS)]
    left = ["met5_w4 at 500 µm behind agate_inv_2 at ss: agate_inv_2 not characterised by this run"]
    lines = departure.section(found, left, "python -m agate_ladder run", "abc123")
    rows = [line for line in lines if line.startswith("| met1")]
    assert len(rows) == 3
    assert rows[0].endswith("| ngspice |")
    assert rows[1].endswith("|  |") and rows[2].endswith("|  |")
    assert "| 2000 | agate_buf_4 | tt | rise | 103.0 | 100.0 | -2.9 | -1.9 | +6.8 |" in rows[0]
    assert lines[-1] == f"- {left[0]}"
    assert "Left out, with the reason:" in lines
    assert "Left out, with the reason:" not in departure.section(found, [], "command", "abc123")


def test_heat_maps_write_one_png_a_corner(tmp_path):
    found = [point(corner=corner, length=length, driver=driver, edge=edge, elmore=(90 + 10 * edge) * PS)
             for corner in ("tt", "ss") for length in (700.0, 2000.0) for driver in ("agate_buf_4", "agate_inv_2")
             for edge in (0, 1)]
    written = departure.heat_maps(found, tmp_path / "plots")
    assert sorted(path.name for path in written) == ["departure_ss.png", "departure_tt.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_heat_maps_of_no_point_write_nothing(tmp_path):
    assert departure.heat_maps([], tmp_path) == []


# points, end to end

KEY = ("met1_w0.14", 2000.0, "agate_buf_4", "tt")


def end_to_end(spice_senses=("rise", "fall"), slews=(0.08e-9, 0.12e-9)):
    target = Target(rc_part(), "agate_buf_4", "tt", (comparison(0, slews=slews), comparison(1, slews=slews)))
    sta = {(*KEY, "rise"): 1200 * PS, (*KEY, "fall"): 1050 * PS}
    spice = {KEY: [Edge(spice_senses[0], 1180 * PS, 800 * PS), Edge(spice_senses[1], 1070 * PS, 700 * PS)]}
    return departure.points({"tt": [target]}, {"tt": [receiver_result(), driver_result()]}, sta, spice)


def test_points_take_elmore_from_the_drivers_liberty():
    # The part is 2000 ohm and 0.4 pF, the receiver 8.2 fF.
    # rise, input slew 0.08 ns: t0 = 0.02 + 0.3 x 0.08 = 0.044 ns, R_d = 1800 ohm,
    #   1800 x 0.4082 pF + 2000 x 0.2 pF + 2000 x 8.2 fF = 734.76 + 400 + 16.4 = 1151.16 ps, 1195.16 ps with t0
    # fall, input slew 0.12 ns: t0 = 0.025 + 0.25 x 0.12 = 0.055 ns, R_d = 1500 ohm,
    #   1500 x 0.4082 pF + 400 + 16.4 = 1028.7 ps, 1083.7 ps with t0
    rise, fall = end_to_end()
    assert rise.elmore_s == pytest.approx(1195.16 * PS, rel=1e-9)
    assert fall.elmore_s == pytest.approx(1083.7 * PS, rel=1e-9)
    assert rise.elmore_s == pytest.approx(44 * PS + rc.elmore_s(rc_part(), 1800.0, 8.2e-15), rel=1e-9)
    assert [(found.edge, found.sense) for found in (rise, fall)] == [(0, "rise"), (1, "fall")]
    assert (rise.fine_s, rise.lumped_s, rise.rc_sta_s, rise.rc_spice_s) == (1000 * PS, 1010 * PS, 1200 * PS, 1180 * PS)
    assert (fall.rc_sta_s, fall.rc_spice_s) == (1050 * PS, 1070 * PS)


@pytest.mark.parametrize("senses", [("fall", "rise"), ("rise", "rise")])
def test_points_refuse_an_rc_edge_whose_sense_disagrees_with_the_ladder(senses):
    with pytest.raises(DepartureError, match="edge"):
        end_to_end(spice_senses=senses)


def test_points_without_the_driver_input_slews_fail():
    with pytest.raises(DepartureError, match="slew"):
        end_to_end(slews=())


@pytest.mark.parametrize("lose", ["sta rise", "sta fall", "spice", "spice edge", "driver", "receiver"])
def test_points_with_a_missing_input_fail(lose):
    target = Target(rc_part(), "agate_buf_4", "tt", (comparison(0), comparison(1)))
    sta = {(*KEY, "rise"): 1200 * PS, (*KEY, "fall"): 1050 * PS}
    spice = {KEY: [Edge("rise", 1180 * PS, 800 * PS), Edge("fall", 1070 * PS, 700 * PS)]}
    results = [receiver_result(), driver_result()]
    if lose.startswith("sta"):
        del sta[(*KEY, lose.split()[1])]
    elif lose == "spice":
        del spice[KEY]
    elif lose == "spice edge":
        spice[KEY] = spice[KEY][:1]
    else:
        results = [results[0]] if lose == "driver" else [results[1]]
    with pytest.raises(DepartureError):
        departure.points({"tt": [target]}, {"tt": results}, sta, spice)
