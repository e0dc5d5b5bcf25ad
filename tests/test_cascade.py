import math

import numpy as np
import pytest

from agate_ladder.extract import cascade
from agate_ladder.extract.cascade import CascadeError, LineRule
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
            for n in (*cascade.COUNTS, 2 * cascade.LARGEST_COUNT)}


# the cascade rule of met1 at 0.14 um, with N from N_f (cells of 31.25 um) and N_t 2, 4, 4, 4 and 8
RULE = LineRule("met1", 0.14, "agate_inv_8", {500.0: 16, 1000.0: 32, 2000.0: 64, 4000.0: 128, 8000.0: 256},
                {500.0: 32, 1000.0: 64, 2000.0: 128, 4000.0: 256, 8000.0: 512},
                {500.0: 2, 1000.0: 4, 2000.0: 4, 4000.0: 4, 8000.0: 8})


def rule(counts, segments=None, time_counts=None, layer="met5", width=4.0):
    segments = segments or {length: 2 * count for length, count in counts.items()}
    time_counts = time_counts or {length: 1 for length in counts}
    return LineRule(layer, width, "agate_inv_8", counts, segments, time_counts)


@pytest.mark.parametrize("length, count", [
    (500.0, 16), (1000.0, 32), (8000.0, 256),              # studied lengths
    (700.0, 23), (1500.0, 48), (3000.0, 96), (6000.0, 192),    # the unseen lengths, 31.25 um cells
    (999.999, 32), (500.001, 17),
    (8000.001, 257), (12000.0, 384), (16000.0, 512),       # past the longest, at its cell length
    (499.999, 16), (1.0, 16),                              # below the shortest, the shortest's count
])
def test_rule_at_and_between_studied_lengths(length, count):
    assert RULE.cells(length) == count


@pytest.mark.parametrize("reverse", [False, True])
def test_rule_between_takes_the_shorter_cell_of_either_neighbour(reverse):
    # cells of 62.5 um at 500 um and 125 um at 8000 um, or 250 um and 31.25 um: 700 um takes the shorter
    counts = {500.0: 2, 8000.0: 256} if reverse else {500.0: 8, 8000.0: 64}
    assert rule(counts).cells(700.0) == (23 if reverse else 12)
    assert rule(counts).cells(7000.0) == (224 if reverse else 112)


@pytest.mark.parametrize("time_counts, count", [({500.0: 1, 8000.0: 8}, 8), ({500.0: 4, 8000.0: 1}, 6),
                                                 ({500.0: 4, 8000.0: 8}, 8), ({500.0: 1, 8000.0: 1}, 6)])
def test_rule_between_is_at_least_the_larger_time_count_of_the_neighbours(time_counts, count):
    # cells of 125 um give 6 at 700 um; only the longer neighbour's N_t can lie above that
    assert rule({500.0: 4, 8000.0: 64}, time_counts=time_counts).cells(700.0) == count


def test_rule_just_past_the_longest_takes_its_cell_length():
    found = rule({500.0: 4, 8000.0: 64}, time_counts={500.0: 1, 8000.0: 2})
    assert found.cells(8000.0) == 64 and found.cells(8000.001) == 65 and found.cells(8125.0) == 65
    assert found.cells(8125.001) == 66
    # 64 x 12000 / 8000 is whole but for rounding, and stays 96
    assert found.cells(12000.0) == 96


def test_rule_past_the_longest_never_drops_below_two():
    one = rule({500.0: 2})
    assert one.cells(500.0) == 2 and one.cells(501.0) == 3 and one.cells(1000.0) == 4
    assert one.cells(750.0) == 3


@pytest.mark.parametrize("length", [0.0, -700.0, math.nan, math.inf, "700", None])
def test_rule_refuses_a_length_that_is_not_positive_and_finite(length):
    with pytest.raises(CascadeError):
        RULE.cells(length)
    with pytest.raises(CascadeError):
        RULE.segments_at(length)


@pytest.mark.parametrize("length, segments", [
    (500.0, 32), (8000.0, 512),                 # studied
    (700.0, 45), (6000.0, 384), (16000.0, 1024),    # segments of 15.625 um at most
])
def test_segments_away_from_the_studied_lengths_are_no_longer_than_the_shortest(length, segments):
    assert RULE.segments_at(length) == segments


@pytest.mark.parametrize("counts, segments, time_counts, message", [
    ({}, {}, {}, "at least one"),
    ({500.0: 2}, {8000.0: 16}, {500.0: 1}, "same studied lengths"),
    ({500.0: 2}, {500.0: 16}, {8000.0: 1}, "same studied lengths"),
    ({8000.0: 8, 500.0: 2}, {8000.0: 512, 500.0: 32}, {8000.0: 1, 500.0: 1}, "do not rise"),
    ({500.0: 1, 8000.0: 8}, {500.0: 32, 8000.0: 512}, {500.0: 1, 8000.0: 1}, "below 2"),
    ({500.0: 2, 8000.0: 8}, {500.0: 32, 8000.0: 0}, {500.0: 1, 8000.0: 1}, "M below 1"),
    ({500.0: 2, 8000.0: 8}, {500.0: 32, 8000.0: 64}, {500.0: 0, 8000.0: 1}, "N_t below 1"),
    ({500.0: 2.5}, {500.0: 32}, {500.0: 1}, "whole"),
    ({500.0: 2}, {500.0: 32}, {500.0: 1.5}, "whole"),
    ({0.0: 2}, {0.0: 32}, {0.0: 1}, "positive and finite"),
    # N just below N_t at one length, and equal to it
    ({500.0: 4, 8000.0: 8}, {500.0: 32, 8000.0: 64}, {500.0: 4, 8000.0: 9}, "below N_t at 8000"),
])
def test_rule_refuses_bad_counts(counts, segments, time_counts, message):
    with pytest.raises(CascadeError, match=message):
        LineRule("met1", 0.14, "agate_inv_8", counts, segments, time_counts)


def test_rule_takes_n_equal_to_its_time_count():
    assert LineRule("met1", 0.14, "agate_inv_8", {500.0: 8}, {500.0: 16}, {500.0: 8}).cells(500.0) == 8


@pytest.mark.parametrize("time_counts, frequency_counts, written", [
    ((1, 1), (1, 1), 2), ((2, 2), (2, 2), 2), ((4, 8), (2, 2), 8), ((8, 4), (2, 2), 8),
    ((2, 2), (16, 32), 32), ((2, 2), (32, 16), 32), ((8, 1), (1, 4), 8), ((1, 4), (8, 1), 8), ((3,), (1,), 3)])
def test_written_count_is_the_largest_of_both_domains_and_types_and_at_least_two(time_counts, frequency_counts, written):
    assert cascade.written_count("met1 at 500 um", time_counts, frequency_counts) == written


@pytest.mark.parametrize("time_counts, frequency_counts, label", [
    ((None, 4), (4, 4), "N_t"), ((4, None), (4, 4), "N_t"), ((), (4,), "N_t"),
    ((4, 4), (None, 4), "N_f"), ((4, 4), (4, None), "N_f"), ((4,), (), "N_f")])
def test_written_count_fails_past_1024_and_without_a_count(time_counts, frequency_counts, label):
    with pytest.raises(CascadeError, match=f"met1 at 8000 um: (no )?{label}"):
        cascade.written_count("met1 at 8000 um", time_counts, frequency_counts)


@pytest.mark.parametrize("own, cells, segments", [(512, 256, 512), (256, 64, 256), (32, 32, 64), (16, 8, 16)])
def test_fine_count_is_its_own_convergence_and_at_least_2n(own, cells, segments):
    assert cascade.fine_count(own, cells) == segments


@pytest.mark.parametrize("cells, reference", [(2, 128), (63, 128), (64, 128), (65, 130), (256, 512)])
def test_reference_count_is_at_least_128_and_2n(cells, reference):
    assert cascade.reference_count(cells) == reference


def test_time_count_picks_the_first_converged_pair():
    # with a change of 0.3 at N = 1: N = 4 against 8 differs by 0.3 (1/16 - 1/64) / 1.019 = 1.38 %,
    # N = 8 against 16 by 0.35 %
    assert cascade.time_count(converging(0.3)) == 8


@pytest.mark.parametrize("limit, count", [(0.0099, 8), (0.0101, 4)])
def test_time_count_limit(limit, count):
    # N = 4 against 8 differs by exactly 1 % in slew, as the edges are built
    runs = {n: edges(100e-12, 50e-12) for n in (*cascade.COUNTS, 2 * cascade.LARGEST_COUNT)}
    runs[4] = [Edge("rise", 100e-12, 50.5e-12), Edge("fall", 110e-12, 60e-12)]
    runs[2] = [Edge("rise", 130e-12, 50e-12), Edge("fall", 110e-12, 60e-12)]
    runs[1] = [Edge("rise", 160e-12, 50e-12), Edge("fall", 110e-12, 60e-12)]
    assert cascade.time_count(runs, limit) == count


def test_time_count_beyond_1024_is_none():
    # a change of 25 at N = 1 falling as 1/N leaves 1024 against 2048 at 1.2 %, and 512 against 1024 at 2.4 %
    assert cascade.time_count(converging(25.0, order=1)) is None
    assert cascade.time_count(converging(19.0, order=1)) == 1024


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


def fake_line(written=(4, 64), segments=(16, 256), time_counts=((1, 1), (1, 2)), driver="agate_inv_8"):
    from agate_ladder.study import LineCascade

    line = LineCascade(FakeSection(), "tt", None, {"I": CELL, "II": CELL}, (), driver)
    for length, count, fine, times in zip((500.0, 8000.0), written, segments, time_counts):
        for topology, time_count in zip(("I", "II"), times):
            line.lengths[(length, topology)] = cascade.LengthStudy(length, topology, written=count, segments=fine,
                                                                   time_count=time_count)
    return line


def test_rule_file_round_trip(tmp_path):
    from agate_ladder.study import rule_text

    path = tmp_path / "cascade_rule.toml"
    path.write_text(rule_text([fake_line()], "python -m agate_ladder study", "0123abcd"))
    found = cascade.read_rules(path)[("met5", 4.0)]
    assert found.driver == "agate_inv_8"
    assert found.counts == {500.0: 4, 8000.0: 64} and found.time_counts == {500.0: 1, 8000.0: 2}
    assert found.cells(8000.0) == 64 and found.cells(700.0) == 6 and found.cells(16000.0) == 128
    assert found.fine_segments(8000.0) == 256
    with pytest.raises(CascadeError, match="no M at 3000"):
        found.fine_segments(3000.0)


def test_written_counts_take_the_larger_type_and_domain():
    from agate_ladder.study import written_counts

    line = fake_line(written=(None, None))
    for (length, topology), found in line.lengths.items():
        found.time_count = {(500.0, "I"): 1, (500.0, "II"): 1, (8000.0, "I"): 4, (8000.0, "II"): 8}[(length, topology)]
        found.frequency_count = {(500.0, "I"): 4, (500.0, "II"): 4, (8000.0, "I"): 64, (8000.0, "II"): 2}[(length, topology)]
    written_counts(line, (500.0, 8000.0))
    assert {key: found.written for key, found in line.lengths.items()} == {
        (500.0, "I"): 4, (500.0, "II"): 4, (8000.0, "I"): 64, (8000.0, "II"): 64}
    line.lengths[(8000.0, "II")].frequency_count = None
    with pytest.raises(CascadeError, match="N_f needs more than 1024"):
        written_counts(line, (500.0, 8000.0))
    line.lengths[(8000.0, "II")].frequency_count = 2
    line.lengths[(8000.0, "II")].time_count = None
    with pytest.raises(CascadeError, match="N_t needs more than 1024"):
        written_counts(line, (500.0, 8000.0))


def test_rule_text_needs_a_finished_study():
    from agate_ladder.study import rule_text

    with pytest.raises(CascadeError, match="no fine-line M"):
        rule_text([fake_line(segments=(16, None))], "command", "commit")
    with pytest.raises(CascadeError, match="no written N"):
        rule_text([fake_line(written=(2, None))], "command", "commit")
    with pytest.raises(CascadeError, match="no N_t"):
        rule_text([fake_line(time_counts=((1, 1), (1, None)))], "command", "commit")
    with pytest.raises(CascadeError, match="names no driver"):
        rule_text([fake_line(driver=None)], "command", "commit")


GOOD = 'layer = "met5"\nwidth_um = 4.0\ncorner = "tt"\ndriver = "agate_inv_8"\n'
TIMES = "time_cells = [1, 2]\n"
TIME = "time_cells = [1]\n"


@pytest.mark.parametrize("text", [
    "[[line]]\nlayer = \"met5\"\n",
    "not toml at all = = =\n",
    # a missing length, count or M
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [2]\nsegments = [16, 256]\n" + TIMES,
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [2, 4]\nsegments = [16]\n" + TIME,
    "[[line]]\n" + GOOD + "lengths_um = [500.0]\ncells = [2, 4]\nsegments = [16, 256]\n" + TIMES,
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\nsegments = [16, 256]\n" + TIMES,
    # lengths that do not rise, or repeat
    "[[line]]\n" + GOOD + "lengths_um = [8000.0, 500.0]\ncells = [4, 2]\nsegments = [256, 16]\n" + TIMES,
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 500.0]\ncells = [2, 2]\nsegments = [16, 16]\n" + TIMES,
    # a count below 2, an M of 0, a count that is not whole, a length that is not positive
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [1, 4]\nsegments = [16, 256]\n" + TIMES,
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [2, 4]\nsegments = [0, 256]\n" + TIMES,
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [2, 4.5]\nsegments = [16, 256]\n" + TIMES,
    "[[line]]\n" + GOOD + "lengths_um = [0.0, 8000.0]\ncells = [2, 4]\nsegments = [16, 256]\n" + TIMES,
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [true, 4]\nsegments = [16, 256]\n" + TIMES,
    # no N_t, one too few, one above its N, one that is not whole
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [2, 4]\nsegments = [16, 256]\n",
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [2, 4]\nsegments = [16, 256]\n" + TIME,
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [2, 4]\nsegments = [16, 256]\ntime_cells = [1, 5]\n",
    "[[line]]\n" + GOOD + "lengths_um = [500.0, 8000.0]\ncells = [2, 4]\nsegments = [16, 256]\ntime_cells = [1, 2.0]\n",
    # no driver, or an empty one
    "[[line]]\n" + GOOD.replace('driver = "agate_inv_8"\n', "") + "lengths_um = [500.0]\ncells = [2]\nsegments = [16]\n" + TIME,
    "[[line]]\n" + GOOD.replace('"agate_inv_8"', '""') + "lengths_um = [500.0]\ncells = [2]\nsegments = [16]\n" + TIME,
    "[[line]]\n" + GOOD.replace('"agate_inv_8"', '"nokit_buf_8"') + "lengths_um = [500.0]\ncells = [2]\nsegments = [16]\n" + TIME,
    "[[line]]\n" + GOOD.replace('"agate_inv_8"', '"agate_nand2_1"') + "lengths_um = [500.0]\ncells = [2]\nsegments = [16]\n" + TIME,
])
def test_garbled_rule_file_fails(tmp_path, text):
    path = tmp_path / "cascade_rule.toml"
    path.write_text(text)
    with pytest.raises(CascadeError, match="garbled"):
        cascade.read_rules(path)


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(CascadeError, match="no cascade rule file"):
        cascade.read_rules(tmp_path / "cascade_rule.toml")


def test_good_rule_file_reads(tmp_path):
    path = tmp_path / "cascade_rule.toml"
    path.write_text("[[line]]\n" + GOOD + "lengths_um = [500, 8000.0]\ncells = [2, 4]\nsegments = [16, 256]\n" + TIMES)
    assert cascade.read_rules(path)[("met5", 4.0)].cells(8000.0) == 4


def test_committed_rule_file_reads():
    rules = cascade.read_rules(cascade.RULE_FILE)
    assert rules and all(rule.cells(500.0) >= 2 for rule in rules.values())
