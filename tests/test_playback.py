import math
from types import SimpleNamespace

import pytest

from agate_ladder import flow, ladder_bench, playback
from agate_ladder.extract.cascade import CascadeError
from agate_ladder.playback import PlaybackError, WrittenLine


def written(name):
    return SimpleNamespace(name=name, text=f".subckt {name} near far ref\n.ends {name}\n")


def line(differences, length=8000.0, corner="ff", bound=0.3):
    ladders = tuple((topology, written(f"ladder_{topology}_{length:g}"), difference)
                    for topology, difference in zip(("I", "II"), differences))
    return WrittenLine("met5_w4", length, corner, 64, 256, ladders, bound)


# the bound from the configuration

def test_bound_is_the_locked_rows():
    assert playback.bound() == 0.3


@pytest.mark.parametrize("rows, message", [
    ("", r"0 \[\[spec\]\] rows"),
    ('[[spec]]\nname = "ladder_playback"\nmax = 0.3\n[[spec]]\nname = "ladder_playback"\nmax = 0.3\n', r"2 \[\[spec\]\] rows"),
    ('[[spec]]\nname = "ladder_playback"\nmax = "0.3"\n', "not a positive number"),
    ('[[spec]]\nname = "ladder_playback"\nmax = 0\n', "not a positive number"),
    ('[[spec]]\nname = "ladder_playback"\n', "not a positive number"),
])
def test_bound_from_a_garbled_configuration_fails(tmp_path, rows, message):
    path = tmp_path / "lines.toml"
    path.write_text(rows)
    with pytest.raises(PlaybackError, match=message):
        playback.bound(path, tmp_path)


def test_bound_from_a_missing_configuration_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not found"):
        playback.bound(tmp_path / "lines.toml", tmp_path)


# one line, length and corner

@pytest.mark.parametrize("differences, within", [((0.3, 0.1), True), ((0.1, 0.3), True), ((0.30001, 0.1), False),
                                                 ((0.1, 0.30001), False), ((0.29999, 0.29999), True)])
def test_ladders_just_past_the_bound_are_not_within_in_either_type(differences, within):
    assert line(differences).within is within
    assert line(differences).worst == max(differences)


def test_no_ladder_fails():
    with pytest.raises(PlaybackError, match="no ladder"):
        line(()).worst


def test_pending_key_names_line_length_and_corner():
    assert line((0.4, 0.4)).pending_key == "ladder:met5_w4:8000:ff"
    assert line((0.1, 0.1), length=700.0, corner="tt").pending_key == "ladder:met5_w4:700:tt"


def test_only_ladders_within_the_bound_are_written(tmp_path):
    paths = playback.write([line((0.1, 0.2), length=500.0), line((0.1, 0.31))], tmp_path)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in paths) == [
        "ff/ladder_II_500.spice", "ff/ladder_I_500.spice"]
    assert (tmp_path / "ff" / "ladder_I_500.spice").read_text().startswith(".subckt ladder_I_500")


def test_pending_problems_both_ways():
    missed, met = line((0.31, 0.1)), line((0.1, 0.1), length=500.0)
    assert playback.pending_problems([missed, met], {missed.pending_key: "why"}) == []
    (problem,) = playback.pending_problems([missed, met], {})
    assert "ladder:met5_w4:8000:ff is not on the pending list" in problem and "0.31" in problem
    (problem,) = playback.pending_problems([missed, met], {missed.pending_key: "why", met.pending_key: "why"})
    assert "ladder:met5_w4:500:ff stands on the pending list" in problem


def test_check_of_nothing_fails():
    with pytest.raises(PlaybackError, match="no written ladder"):
        playback.check({}, [500.0], "unused", limit=0.3)


# the ladder bench's worst of each row

@pytest.mark.parametrize("values", [[0.004, 0.011, 0.002], [0.002, 0.011, 0.004], [0.011, 0.004, 0.002]])
def test_ladder_bench_row_is_the_largest_in_any_order(values):
    assert ladder_bench.worst_of(values, "band") == 0.011


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [math.inf]])
def test_ladder_bench_row_with_no_figure_or_one_not_finite_fails(values):
    with pytest.raises(CascadeError, match="band row"):
        ladder_bench.worst_of(values, "band")


# the ngspice figures against the same cascades in NumPy, at one point

@pytest.fixture(scope="module")
def met5_line(tmp_path_factory):
    from agate_ladder import driven_bench
    from agate_ladder.kit import read_kit

    records, _ = read_kit("nominal", 25.0)
    section = flow.LineSpec("met5", 4.0).section(records)
    return driven_bench.prepare(section, "tt", tmp_path_factory.mktemp("met5"))


def test_playback_and_band_figures_agree_with_numpy_cascades(met5_line, tmp_path):
    import numpy as np

    from agate_ladder import study
    from agate_ladder.extract import cascade
    from agate_ladder.line import fineline
    from agate_ladder.views import ladder

    length, cells, segments = 500.0, 4, 16
    frequencies = met5_line.data.frequency
    high = frequencies >= study.PLAYBACK_FROM_HZ
    reference, found = study.playback(met5_line, length, cells, segments, tmp_path)
    fine = fineline.build(met5_line.section, length, segments, met5_line.forms).abcd(frequencies)
    assert np.abs(reference - fine).max() <= 1e-6 * np.abs(fine).max()
    target = ladder.abcd_to_s(fine)
    for topology, (written, difference) in found.items():
        model = cascade.s_parameters(met5_line.cells[topology], length, cells, frequencies)
        assert difference == pytest.approx(np.abs(model[high, 1, 0] - target[high, 1, 0]).max(), rel=1e-4)
        assert 0.001 < difference < 0.3

        ngspice = [ladder.abcd_to_s(ladder.two_port(study.written_ladder(met5_line, topology, length, count).text,
                                                    tmp_path / f"band_{topology}_{count}")[1])
                   for count in (cells, 2 * cells)]
        numpy = [cascade.s_parameters(met5_line.cells[topology], length, count, frequencies) for count in (cells, 2 * cells)]
        assert cascade.s_difference(*ngspice) == pytest.approx(cascade.s_difference(*numpy), rel=1e-4)
