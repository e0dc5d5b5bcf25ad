import numpy as np
import pytest

from agate_ladder.extract import cascade
from agate_ladder.extract.cascade import CascadeError
from agate_ladder.extract.lumped import LumpedCell
from agate_ladder.timing.waveform import Edge

FREQUENCY = np.geomspace(50e6, 40e9, 59)
# met5 at 4 um at tt, type I, rounded
CELL = LumpedCell("I", 12355.0, 4.25e-7, 69170.0, 4.9e-8, 1.87e-10, 4.2e-9, 0.6)


def edges(delay, slew):
    return [Edge("rise", delay, slew), Edge("fall", 1.1 * delay, 1.2 * slew)]


def converging(change_at_one, order=2):
    """Edges of N cells whose delay and slew fall off as 1/N^order towards 100 and 50 ps."""
    return {n: edges(100e-12 * (1 + change_at_one / n**order), 50e-12 * (1 + change_at_one / n**order))
            for n in (*cascade.COUNTS, 256)}


@pytest.mark.parametrize("length, cell, count", [(500, 500, 2), (8000, 500, 16), (8001, 500, 17), (100, 500, 2),
                                                 (8000, 8000 / 16, 16), (3000, 250, 12)])
def test_rule(length, cell, count):
    assert cascade.rule(length, cell) == count


@pytest.mark.parametrize("length, cell", [(0, 500), (8000, 0), (-1, 500), (float("nan"), 500), (8000, float("inf"))])
def test_rule_refuses_bad_lengths(length, cell):
    with pytest.raises(CascadeError):
        cascade.rule(length, cell)


@pytest.mark.parametrize("studied", [[(500, 1), (8000, 4)], [(8000, 4), (500, 1)]])
def test_cell_length_is_the_shortest_in_either_order(studied):
    assert cascade.cell_length(studied) == 500


def test_cell_length_skips_lengths_beyond_128_and_fails_on_none():
    assert cascade.cell_length([(500, None), (8000, 32)]) == 250
    with pytest.raises(CascadeError, match="128"):
        cascade.cell_length([(500, None)])


def test_time_count_picks_the_first_converged_pair():
    # with a change of 0.3 at N = 1: N = 4 against 8 differs by 0.3 (1/16 - 1/64) / 1.019 = 1.38 %,
    # N = 8 against 16 by 0.35 %
    assert cascade.time_count(converging(0.3)) == 8


@pytest.mark.parametrize("limit, count", [(0.0099, 8), (0.0101, 4)])
def test_time_count_limit(limit, count):
    # N = 4 against 8 differs by exactly 1 % in slew, as the edges are built
    runs = {n: edges(100e-12, 50e-12) for n in (*cascade.COUNTS, 256)}
    runs[4] = [Edge("rise", 100e-12, 50.5e-12), Edge("fall", 110e-12, 60e-12)]
    runs[2] = [Edge("rise", 130e-12, 50e-12), Edge("fall", 110e-12, 60e-12)]
    runs[1] = [Edge("rise", 160e-12, 50e-12), Edge("fall", 110e-12, 60e-12)]
    assert cascade.time_count(runs, limit) == count


def test_time_count_beyond_128_is_none():
    assert cascade.time_count(converging(5000.0, order=1)) is None


def test_time_count_needs_every_run():
    runs = converging(0.3)
    del runs[16]
    with pytest.raises(CascadeError, match="16"):
        cascade.time_count(runs)


@pytest.mark.parametrize("change, converged", [(0.999e-3, True), (1.001e-3, False)])
def test_fine_line_limit(change, converged):
    coarse, fine = edges(100e-12 * (1 + change), 50e-12), edges(100e-12, 50e-12)
    assert cascade.fine_converged(coarse, fine)[0] is converged
    assert cascade.fine_converged(coarse, fine)[1] == pytest.approx(change)


@pytest.mark.parametrize("swap", [False, True])
def test_s_difference_takes_the_larger_of_s11_and_s21(swap):
    first = np.zeros((3, 2, 2), dtype=complex)
    second = first.copy()
    second[1, 0, 0] = 0.02j
    second[2, 1, 0] = 0.05
    if swap:
        first, second = second, first
    assert cascade.s_difference(first, second) == pytest.approx(0.05)


def test_frequency_count_of_a_short_line_and_a_strict_limit():
    assert cascade.frequency_count(CELL, 500, FREQUENCY) in (1, 2, 4)
    assert cascade.frequency_count(CELL, 8000, FREQUENCY, limit=1e-12) is None


def test_frequency_count_grows_with_length():
    short = cascade.frequency_count(CELL, 500, FREQUENCY)
    long = cascade.frequency_count(CELL, 8000, FREQUENCY)
    assert long is not None and long > short


def test_first_segments_is_eight_per_cell():
    assert cascade.first_segments(16) == 128
    assert cascade.first_segments(1) == 8


def test_converged_count_stops_at_the_first_missing_pair():
    runs = converging(0.3)
    partial = {n: runs[n] for n in (1, 2, 4, 8)}
    assert cascade.converged_count(partial) is None
    partial[16] = runs[16]
    assert cascade.converged_count(partial) == 8


def test_fine_frequency_segments_doubles_until_the_limit():
    # a made-up line whose S21 moves by 0.064 / M^2 between M and 2M: 1e-3 is first met at M = 8
    def fine_abcd(segments, frequencies):
        matrix = np.tile(np.eye(2, dtype=complex), (len(frequencies), 1, 1))
        matrix[:, 0, 1] = 50 * (1 + 0.128 / segments**2)
        return matrix

    found = cascade.fine_frequency_segments(fine_abcd, 2, FREQUENCY)
    differences = {m: cascade.s_difference(cascade.ladder.abcd_to_s(fine_abcd(m, FREQUENCY)),
                                           cascade.ladder.abcd_to_s(fine_abcd(2 * m, FREQUENCY))) for m in (4, 8)}
    assert differences[4] > 1e-3 >= differences[8]
    assert found == 8
    assert cascade.fine_frequency_segments(fine_abcd, 16, FREQUENCY) == 16
    with pytest.raises(CascadeError, match="1024"):
        cascade.fine_frequency_segments(fine_abcd, 2, FREQUENCY, limit=1e-12)


class FakeSection:
    layer, width_um, name = "met5", 4.0, "met5_w4"


def fake_line(segments=(16, 256)):
    from agate_ladder.study import LineCascade

    line = LineCascade(FakeSection(), "tt", None, {"I": CELL, "II": CELL}, ())
    line.cell_length_um = 500.0
    for length, count in zip((500.0, 8000.0), segments):
        for topology in ("I", "II"):
            line.lengths[(length, topology)] = cascade.LengthStudy(length, topology, segments=count)
    return line


def test_rule_file_round_trip(tmp_path):
    from agate_ladder.study import rule_text

    path = tmp_path / "cascade_rule.toml"
    path.write_text(rule_text([fake_line()], "python -m agate_ladder run", "0123abcd"))
    found = cascade.read_rules(path)[("met5", 4.0)]
    assert found.cell_length_um == 500.0
    assert found.cells(8000.0) == 16 and found.cells(700.0) == 2
    assert found.fine_segments(8000.0) == 256
    with pytest.raises(CascadeError, match="no M at 3000"):
        found.fine_segments(3000.0)


def test_rule_text_needs_a_finished_study():
    from agate_ladder.study import rule_text

    with pytest.raises(CascadeError, match="no fine-line M"):
        rule_text([fake_line(segments=(16, None))], "command", "commit")
    unfinished = fake_line()
    unfinished.cell_length_um = None
    with pytest.raises(CascadeError, match="no cell length"):
        rule_text([unfinished], "command", "commit")


@pytest.mark.parametrize("text", [
    "[[line]]\nlayer = \"met5\"\n",
    "[[line]]\nlayer = \"met5\"\nwidth_um = 4.0\ncell_length_um = 500.0\nlengths_um = [500.0, 8000.0]\nsegments = [16]\n",
    "[[line]]\nlayer = \"met5\"\nwidth_um = 4.0\ncell_length_um = -1.0\nlengths_um = [500.0]\nsegments = [16]\n",
    "[[line]]\nlayer = \"met5\"\nwidth_um = 4.0\ncell_length_um = 500.0\nlengths_um = [500.0]\nsegments = [0]\n",
    "not toml at all = = =\n",
])
def test_garbled_rule_file_fails(tmp_path, text):
    path = tmp_path / "cascade_rule.toml"
    path.write_text(text)
    with pytest.raises(CascadeError, match="garbled"):
        cascade.read_rules(path)


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(CascadeError, match="no cascade rule file"):
        cascade.read_rules(tmp_path / "cascade_rule.toml")
