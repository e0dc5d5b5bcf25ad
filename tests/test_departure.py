import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from matplotlib.patches import Rectangle
from PIL import Image

from agate_ladder import flow
from agate_ladder.charact import grid, liberty
from agate_ladder.provenance import Provenance
from agate_ladder.report import departure
from agate_ladder.report.departure import DepartureError, Point, Target
from agate_ladder.timing.farend import Comparison
from agate_ladder.timing.handcheck import pin_capacitance_f
from agate_ladder.timing.waveform import Edge
from agate_ladder.views import rc
from agate_ladder.views.rc import RcPart

PS = 1e-12
LIBRARY_FOLDER = Path(__file__).resolve().parent.parent / "lib"
SOURCE = Provenance("python -m agate_ladder run --sample ci", "0123abcd4567", "ci")

# A driver table whose corners all differ and whose rows are not parallel, so that a lookup in the
# wrong interval or with the axes swapped shows. Rows by input slew (ns), columns by load (pF), in ns.
SLEWS_NS = (0.05, 0.2, 0.8)
LOADS_PF = (0.01, 0.05, 0.3)
RISE = np.array([[0.030, 0.060, 0.210],
                 [0.045, 0.078, 0.240],
                 [0.100, 0.140, 0.330]])
FALL = np.array([[0.025, 0.050, 0.180],
                 [0.040, 0.066, 0.205],
                 [0.090, 0.120, 0.290]])


def driver_result(cell="agate_buf_4", rise=RISE, fall=FALL):
    return SimpleNamespace(cell=cell, slews=SLEWS_NS, loads=LOADS_PF, tables={"A": {"cell_rise": rise, "cell_fall": fall}})


def receiver_result(pf=0.01):
    def input_capacitance(pin):
        assert pin == "A"
        return pf
    return SimpleNamespace(cell="agate_inv_4", input_capacitance=input_capacitance)


# the driver's delay from its Liberty table

def test_liberty_delay_against_a_hand_calculation_off_the_grid_in_the_last_interval():
    # slew 0.5 ns and load 0.21 pF lie off the grid, in the last interval of both axes:
    # u = (0.5 - 0.2) / (0.8 - 0.2) = 0.5, v = (0.21 - 0.05) / (0.3 - 0.05) = 0.64
    # rise: 0.18 x 0.078 + 0.18 x 0.140 + 0.32 x 0.240 + 0.32 x 0.330 = 0.22164 ns
    # fall: 0.18 x 0.066 + 0.18 x 0.120 + 0.32 x 0.205 + 0.32 x 0.290 = 0.19188 ns
    assert departure.liberty_delay_s(driver_result(), "rise", 0.5e-9, 0.21e-12) == pytest.approx(221.64 * PS, rel=1e-12)
    assert departure.liberty_delay_s(driver_result(), "fall", 0.5e-9, 0.21e-12) == pytest.approx(191.88 * PS, rel=1e-12)


def test_liberty_delay_extrapolates_from_the_end_intervals_as_opensta_does():
    # slew 0.02 ns lies below the axis and 0.5 pF above it, so the first slew interval and the
    # last load interval are extended: u = (0.02 - 0.05) / 0.15 = -0.2, v = (0.5 - 0.05) / 0.25 = 1.8
    # rise: 1.2 x (-0.8) x 0.060 + (-0.2) x (-0.8) x 0.078 + 1.2 x 1.8 x 0.210 + (-0.2) x 1.8 x 0.240
    #     = -0.0576 + 0.01248 + 0.4536 - 0.0864 = 0.32208 ns
    assert departure.liberty_delay_s(driver_result(), "rise", 0.02e-9, 0.5e-12) == pytest.approx(322.08 * PS, rel=1e-12)


@pytest.mark.parametrize("rise_pct, reads", [(2e-4, True), (0.5e-4, False), (0.0, False), (-10.0, False)])
def test_liberty_delay_refuses_a_table_that_does_not_grow_with_the_load(rise_pct, reads):
    # the last load column at or just above the middle one, in the interval the lookup uses
    flat = FALL.copy()
    flat[:, 2] = flat[:, 1] * (1 + rise_pct / 100)
    result = driver_result(fall=flat)
    if reads:
        assert departure.liberty_delay_s(result, "fall", 0.5e-9, 0.21e-12) > 0
    else:
        with pytest.raises(DepartureError, match="grow"):
            departure.liberty_delay_s(result, "fall", 0.5e-9, 0.21e-12)
    # the other sense, and the other load interval of the same table, still read
    assert departure.liberty_delay_s(result, "rise", 0.5e-9, 0.21e-12) == pytest.approx(221.64 * PS, rel=1e-12)
    assert departure.liberty_delay_s(result, "fall", 0.5e-9, 0.03e-12) > 0


@pytest.mark.parametrize("slew, load", [(0.3e-9, 0.0), (0.3e-9, -1e-15), (0.3e-9, math.nan), (0.3e-9, math.inf),
                                        (math.nan, 0.5e-12), (0.0, 0.5e-12), (-1e-12, 0.5e-12), (math.inf, 0.5e-12)])
def test_liberty_delay_refuses_a_load_or_slew_that_is_not_positive(slew, load):
    with pytest.raises(DepartureError, match="positive"):
        departure.liberty_delay_s(driver_result(), "rise", slew, load)


@pytest.mark.parametrize("sense", ["Rise", "high", ""])
def test_liberty_delay_refuses_an_unknown_sense(sense):
    with pytest.raises(DepartureError, match="sense"):
        departure.liberty_delay_s(driver_result(), sense, 0.5e-9, 0.21e-12)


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

def rc_part(length=2000.0, corner="tt", cells=8, ohm_per_um=1.0):
    return RcPart("met1_w0.14", "met1", 0.14, length, cells, corner, ohm_per_um, 0.2e-15)


def comparison(edge, topology="I", driver="agate_buf_4", corner="tt", length=2000.0, fine=None, model=None,
               slews=(0.08e-9, 0.12e-9), sense=None):
    sense = sense or ("rise" if edge == 0 else "fall")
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


def heat_points():
    # met1 at 2000 um behind agate_buf_4 is marked on its rise: ngspice misses, OpenSTA holds
    found = [point(corner=corner, length=length, driver=driver, edge=edge, elmore=(90 + 10 * edge) * PS)
             for corner in ("tt", "ss") for length in (700.0, 2000.0) for driver in ("agate_buf_4", "agate_inv_2")
             for edge in (0, 1)]
    marked = point(corner="tt", length=2000.0, edge=0, lumped=103 * PS, spice=110 * PS, sta=101 * PS, elmore=180 * PS)
    return [marked if (item.corner, item.length_um, item.driver, item.edge) == ("tt", 2000.0, "agate_buf_4", 0) else item
            for item in found]


def test_heat_maps_write_one_png_a_corner(tmp_path):
    written = departure.heat_maps(heat_points(), tmp_path / "plots", source=SOURCE)
    assert sorted(path.name for path in written) == ["departure_ss.png", "departure_tt.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        with Image.open(path) as image:
            assert image.text["Description"] == f"Made by {SOURCE.text()}"


def test_heat_map_says_the_edge_keeps_one_scale_and_boxes_the_marked_result():
    figure = departure.heat_map_figure(heat_points(), "tt")
    panels = [axis for axis in figure.axes if axis.images]
    assert [axis.get_title() for axis in panels] == [
        "Elmore\nfar end rising", "RC-only, OpenSTA\nfar end rising", "RC-only, ngspice\nfar end rising",
        "Elmore\nfar end falling", "RC-only, OpenSTA\nfar end falling", "RC-only, ngspice\nfar end falling"]

    # one colour scale, from the largest departure of the corner (Elmore, 77 / 103 = +74.76 %), and one labelled bar
    scales = {(axis.images[0].norm.vmin, axis.images[0].norm.vmax) for axis in panels}
    assert len(scales) == 1
    assert next(iter(scales)) == pytest.approx((-100 * 77 / 103, 100 * 77 / 103), rel=1e-12)
    (bar,) = [axis for axis in figure.axes if not axis.images]
    assert bar.get_ylabel() == "(X − lumped) / lumped (%)"

    # lengths stand on end, so that they do not run together
    labels = panels[-1].get_xticklabels()
    assert [label.get_text() for label in labels] == ["700", "2000"]
    assert {label.get_rotation() for label in labels} == {90.0}
    assert panels[-1].get_xlabel() == "length (µm)"
    assert [label.get_text() for label in panels[0].get_yticklabels()] == ["met1_w0.14 / agate_buf_4",
                                                                           "met1_w0.14 / agate_inv_2"]

    # the one box is in the ngspice panel of the rise, at 2000 um behind agate_buf_4
    boxes = [(k, patch.get_xy()) for k, axis in enumerate(panels) for patch in axis.patches if isinstance(patch, Rectangle)]
    assert boxes == [(2, (0.5, -0.5))]
    assert "boxed" in figure.get_suptitle()
    assert "+74.8" in [text.get_text() for text in panels[0].texts]


def test_heat_map_refuses_two_points_in_one_cell():
    found = heat_points() + [point(corner="tt", length=700.0, edge=1)]
    with pytest.raises(DepartureError, match="two fall points"):
        departure.heat_map_figure(found, "tt")


def test_heat_maps_of_no_point_write_nothing(tmp_path):
    assert departure.heat_maps([], tmp_path, source=SOURCE) == []


# points, end to end

KEY = ("met1_w0.14", 2000.0, "agate_buf_4", "tt")


def end_to_end(spice_senses=None, slews=(0.08e-9, 0.12e-9), part=None, driver="agate_buf_4",
               senses=("rise", "fall"), receiver_pf=0.01):
    part = part or rc_part()
    spice_senses = spice_senses or senses
    key = (part.line, part.length_um, driver, "tt")
    target = Target(part, driver, "tt", tuple(comparison(edge, driver=driver, length=part.length_um, slews=slews,
                                                         sense=sense) for edge, sense in enumerate(senses)))
    sta = {(*key, "rise"): 1200 * PS, (*key, "fall"): 1050 * PS}
    spice = {key: [Edge(spice_senses[0], 1180 * PS, 800 * PS), Edge(spice_senses[1], 1070 * PS, 700 * PS)]}
    return departure.points({"tt": [target]}, {"tt": [receiver_result(receiver_pf), driver_result(driver)]}, sta, spice)


def test_points_elmore_figure_against_a_hand_calculation():
    # 1000 um at 0.5 ohm/um and 0.2 fF/um in 2 cells behind agate_buf_4, 10 fF of receiver:
    # wire: 250 ohm x (100 + 50 + 10) fF + 250 ohm x (50 + 10) fF = 40 + 15 = 55 ps
    # total load 200 + 10 fF = 0.21 pF, v = (0.21 - 0.05) / 0.25 = 0.64 in the last load interval
    # rise, input slew 0.5 ns: u = 0.5,
    #   0.18 x 0.078 + 0.18 x 0.140 + 0.32 x 0.240 + 0.32 x 0.330 = 0.22164 ns, Elmore 276.64 ps
    # fall, input slew 0.35 ns: u = 0.25,
    #   0.27 x 0.066 + 0.09 x 0.120 + 0.48 x 0.205 + 0.16 x 0.290 = 0.17342 ns, Elmore 228.42 ps
    part = RcPart("met1_w0.14", "met1", 0.14, 1000.0, 2, "tt", 0.5, 0.2e-15)
    rise, fall = end_to_end(part=part, slews=(0.5e-9, 0.35e-9))
    assert rise.elmore_s == pytest.approx(276.64 * PS, rel=1e-12)
    assert fall.elmore_s == pytest.approx(228.42 * PS, rel=1e-12)
    assert [(found.edge, found.sense) for found in (rise, fall)] == [(0, "rise"), (1, "fall")]
    assert (rise.fine_s, rise.lumped_s, rise.rc_sta_s, rise.rc_spice_s) == (1000 * PS, 1010 * PS, 1200 * PS, 1180 * PS)
    assert (fall.rc_sta_s, fall.rc_spice_s) == (1050 * PS, 1070 * PS)


@pytest.mark.parametrize("driver, senses", [("agate_buf_4", ("rise", "fall")), ("agate_inv_2", ("fall", "rise"))])
@pytest.mark.parametrize("length", [100.0, 1000.0, 3000.0])
def test_elmore_without_wire_resistance_is_the_liberty_lookup_at_the_total_load(driver, senses, length):
    # The part refuses a resistance of zero, so 1e-12 ohm/um stands for none: its first moment is
    # below 1e-21 s. The loads (30, 210 and 610 fF) fall in the first and last intervals and past
    # the axis, and each edge takes the table of its far-end sense at its own input slew.
    part = rc_part(length=length, cells=4, ohm_per_um=1e-12)
    slews = (0.5e-9, 0.35e-9)
    found = end_to_end(part=part, driver=driver, senses=senses, slews=slews)
    load_pf = part.capacitance_f * 1e12 + 0.01
    for point_found, slew, sense in zip(found, slews, senses):
        table = RISE if sense == "rise" else FALL
        assert point_found.sense == sense
        assert point_found.elmore_s == pytest.approx(grid.lookup(SLEWS_NS, LOADS_PF, table, slew * 1e9, load_pf) * 1e-9,
                                                     rel=1e-9)
    rise_lookup = grid.lookup(SLEWS_NS, LOADS_PF, RISE, 0.5, load_pf)
    assert abs(rise_lookup - grid.lookup(SLEWS_NS, LOADS_PF, FALL, 0.5, load_pf)) > 0.01 * rise_lookup


@pytest.mark.parametrize("receiver_pf", [0.0, -1e-6, math.nan, math.inf])
def test_points_refuse_a_receiver_pin_that_is_not_positive(receiver_pf):
    with pytest.raises(DepartureError, match="agate_inv_4 at tt: pin capacitance"):
        end_to_end(receiver_pf=receiver_pf)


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


# departure.run on one short line, with ngspice and OpenSTA

def committed_result(cell, corner_name="tt"):
    """The delay tables and pin capacitance of one cell of the committed tt Liberty sample, in the
    form of a characterisation result."""
    text = (LIBRARY_FOLDER / "agate_drivers__tt_025C_1v80.lib").read_text()
    body = re.search(rf"\n  cell \({cell}\) {{(.*?)\n  }}", text, re.S).group(1)
    tables, axes = {}, set()
    for name in ("cell_rise", "cell_fall"):
        block = re.search(rf"{name} \(\w+\) {{(.*?)}}", body, re.S).group(1)
        numbers = [[float(value) for value in group.split(",")] for group in re.findall(r'"([^"]*)"', block)]
        axes.add((tuple(numbers[0]), tuple(numbers[1])))
        tables[name] = np.array(numbers[2:])
    ((slews, loads),) = axes
    capacitance = pin_capacitance_f(cell, LIBRARY_FOLDER / "agate_drivers__tt_025C_1v80.lib") * 1e12
    return SimpleNamespace(cell=cell, corner_name=corner_name, slews=slews, loads=loads, tables={"A": tables},
                           input_capacitance=lambda pin: capacitance)


def test_run_times_one_short_line_and_keeps_its_ngspice_run_in_the_cache(met5_wide, tmp_path):
    # met5 at 4 um and 500 um behind agate_buf_8 at tt, with the committed tt Liberty sample. The
    # wire holds 3.6 ohm and 93.5 fF, so its first moment is 0.2 ps, and Elmore is nearly the driver's
    # Liberty delay at the total load. OpenSTA then has little to reduce, and its delay must agree.
    corners = flow.read_corners()
    assert liberty.file_name(corners["tt"]) == "agate_drivers__tt_025C_1v80.lib"
    study = SimpleNamespace(section=met5_wide, corner="tt", data=SimpleNamespace(capacitance=np.array([1.87e-10])),
                            studied=True)
    slews = (40 * PS, 45 * PS)
    found_edges = [Comparison(met5_wide.name, "met5", 4.0, 500.0, "agate_buf_8", "tt", "I", edge, False, 2, 16,
                              Edge(sense, 226 * PS, 60 * PS), Edge(sense, 226.5 * PS, 60 * PS), slews)
                   for edge, sense in enumerate(("rise", "fall"))]
    driver, receiver = committed_result("agate_buf_8"), committed_result("agate_inv_4")
    cache = tmp_path / "cache"

    found, left_out = departure.run([study], found_edges, {"tt": [driver, receiver]}, corners, LIBRARY_FOLDER,
                                    tmp_path / "first", cache, 1, source=SOURCE)
    assert left_out == []
    assert [(item.line, item.length_um, item.driver, item.sense) for item in found] == [
        ("met5_w4", 500.0, "agate_buf_8", "rise"), ("met5_w4", 500.0, "agate_buf_8", "fall")]
    assert len(list(cache.glob("*.npz"))) == 1
    assert (tmp_path / "first" / "rc" / "tt" / "l500").is_dir()
    assert f"// Made by {SOURCE.text()}\n" in (tmp_path / "first" / "sta" / "tt" / "spine_rc.spef").read_text()

    part = rc.rc_part(met5_wide, study.data, 500.0, 2, "tt")
    load_f = part.capacitance_f + receiver.input_capacitance("A") * 1e-12
    assert rc.first_moment_s(part, load_f - part.capacitance_f) == pytest.approx(0.196 * PS, rel=1e-2)
    for item, slew in zip(found, slews):
        lookup = departure.liberty_delay_s(driver, item.sense, slew, load_f)
        assert item.elmore_s == pytest.approx(lookup + rc.first_moment_s(part, load_f - part.capacitance_f), rel=1e-12)
        assert item.elmore_s == pytest.approx(item.rc_sta_s, rel=2e-3)
        assert item.rc_spice_s == pytest.approx(item.rc_sta_s, rel=0.05)
    # the two edges differ by more than the tolerances above, so a swapped edge shows
    assert found[1].rc_sta_s > 1.1 * found[0].rc_sta_s

    # a second run reads the ngspice run back from the cache and runs no deck
    again, _ = departure.run([study], found_edges, {"tt": [driver, receiver]}, corners, LIBRARY_FOLDER,
                             tmp_path / "second", cache, 1, source=SOURCE)
    assert [item.rc_spice_s for item in again] == [item.rc_spice_s for item in found]
    assert not (tmp_path / "second" / "rc").exists()
