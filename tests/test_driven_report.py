import pytest

from agate_ladder.report import results
from agate_ladder.timing.farend import Comparison
from agate_ladder.timing.waveform import Edge

PS = 1e-12


def comparison(line, length, topology, edge, delay_ps, slew_ps, unseen=True):
    sense = ("rise", "fall")[edge]
    fine = Edge(sense, 200 * PS, 300 * PS)
    return Comparison(line, line.split("_")[0], 0.14, length, "agate_buf_4", "tt", topology, edge, unseen, 3, 45,
                      fine, Edge(sense, delay_ps * PS, slew_ps * PS))


def sample():
    # met5 at 1500 um, Type II, falling edge is the worst: its slew is 12 ps off a 15 ps bound, 80 %
    return [
        comparison("met1_min", 700.0, "I", 0, 202, 301),
        comparison("met1_min", 700.0, "II", 0, 203, 302),
        comparison("met1_min", 700.0, "I", 1, 201, 305),
        comparison("met1_min", 700.0, "II", 1, 204, 300),
        comparison("met5_min", 1500.0, "I", 0, 205, 303),
        comparison("met5_min", 1500.0, "II", 0, 200, 299),
        comparison("met5_min", 1500.0, "I", 1, 206, 306),
        comparison("met5_min", 1500.0, "II", 1, 199, 312),
        comparison("met5_min", 8000.0, "I", 0, 260, 300, unseen=False),
        comparison("met5_min", 8000.0, "II", 0, 270, 300, unseen=False),
    ]


def rows(lines):
    table = [line for line in lines if line.startswith("| ") and not line.startswith("| Line")]
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in table]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_unseen_point_names_the_worse_line(reverse):
    found = sample()
    if reverse:
        found.reverse()
    lines = results._driven_section(results.Driven(found, command="command", commit="commit"))
    worst, = [line for line in lines if line.startswith("Worst unseen point")]
    # the studied point at 8000 um is off by 70 ps and must not be named
    assert worst.startswith("Worst unseen point: 80 % of the bound (met5_min, 1500 µm, agate_buf_4, tt, type II)")


@pytest.mark.parametrize("reverse", [False, True])
def test_one_row_holds_both_ladders(reverse):
    found = sample()
    if reverse:
        found.reverse()
    table = rows(results._driven_section(results.Driven(found)))
    assert len(table) == 5
    by_point = {(row[0], row[1], row[2], row[3], row[4]): row for row in table}
    assert len(by_point) == 5
    for item in found:
        row = by_point[(item.line, f"{item.length_um:g}", item.driver, item.corner, item.fine.sense)]
        column = {"I": 0, "II": 1}[item.topology]
        assert row[9 + column] == f"{item.model.delay_s / PS:.1f}"
        assert row[12 + column] == f"{item.model.slew_s / PS:.1f}"
        assert row[5] == ("yes" if item.unseen else "no")
    # error column: the worse ladder of the row (met1 rising: Type II is 3 ps off a 10 ps delay bound)
    assert by_point[("met1_min", "700", "agate_buf_4", "tt", "rise")][15] == "30"
    assert by_point[("met5_min", "1500", "agate_buf_4", "tt", "fall")][15] == "80"


def test_no_unseen_point_gives_no_worst_line():
    lines = results._driven_section(results.Driven([item for item in sample() if not item.unseen]))
    assert not any(line.startswith("Worst unseen point") for line in lines)
    assert len(rows(lines)) == 1


def test_hand_check_row_names_its_driver():
    from agate_ladder.driven_bench import HandCheck

    check = HandCheck("met1_w0.14", "agate_inv_8", "fall", 1500.0, 20 * PS, 7000.0, 1.9e-12, 8e-15, 9000 * PS, 8500 * PS,
                      "agate_drivers__tt_025C_1v80.lib")
    lines = results._driven_section(results.Driven(sample(), [check]))
    row, = [line for line in lines if line.startswith("| met1_w0.14 8000 µm")]
    assert row.startswith("| met1_w0.14 8000 µm, agate_inv_8, tt | fall | 7000 |")
    assert any("pin capacitance from this run's agate_drivers__tt_025C_1v80.lib" in line for line in lines)


def test_a_hand_check_left_out_says_why():
    lines = results._driven_section(results.Driven(sample(), hand_left_out="agate_inv_4 at tt is not in this run's library"))
    assert lines[-3:] == ["### Hand check of the far-end delay", "",
                          "Not run: agate_inv_4 at tt is not in this run's library."]


def test_cascade_section_gives_the_rule_at_the_unseen_lengths():
    from tests.test_cascade import fake_line

    line = fake_line(written=(4, 64), time_counts=((4, 4), (4, 4)))
    for found in line.lengths.values():
        found.fine_change, found.s_error, found.playback_error, found.delay_error, found.slew_error = (1e-4,) * 5
        found.frequency_count = found.written
    lines = results._cascade_section([line])
    assert any("with agate_inv_8 driving" in text for text in lines)
    # 700, 1500, 3000 and 6000 um lie between the studied 500 and 8000 um, in cells of 125 um
    assert "| met5_w4 | 6 | 12 | 24 | 48 |" in lines
    # the paper's counts of section III beside the studied 500 and 8000 um
    assert any(text.startswith("| met5_w4 | 500 | I | 4 | 4 |") for text in lines)
    assert any(text.startswith("| met5_w4 | 8000 | II | 32 | 64 |") for text in lines)
    assert not any("more than" in text for text in lines)

    line.lengths[(8000.0, "II")].frequency_count = None
    listed = [text for text in results._cascade_section([line]) if "more than" in text]
    assert listed == ["Lengths that need more than 1024 cells, listed in signoff/pending:",
                      "- met5_w4 at 8000 µm, Type-II: N_f needs more than 1024 cells"]
