import numpy as np
import pytest

from agate_ladder import flow, study
from agate_ladder.extract.cascade import CascadeError
from agate_ladder.timing import driven
from agate_ladder.timing.waveform import WaveformError

# a 2 mm RC line in 8 pi sections: 1 kohm and 400 fF in all
RC_LINE = """.subckt rc_line near far ref
R1 near n1 125
R2 n1 n2 125
R3 n2 n3 125
R4 n3 n4 125
R5 n4 n5 125
R6 n5 n6 125
R7 n6 n7 125
R8 n7 far 125
C0 near ref 25f
C1 n1 ref 50f
C2 n2 ref 50f
C3 n3 ref 50f
C4 n4 ref 50f
C5 n5 ref 50f
C6 n6 ref 50f
C7 n7 ref 50f
C8 far ref 25f
.ends rc_line
"""


def line(driver, name="rc_line", text=RC_LINE):
    return driven.DrivenLine(f"{name} behind {driver}", text.replace("rc_line", name), name, driver, 1000.0, 400e-15)


@pytest.fixture(scope="module")
def tt():
    return flow.read_corners()["tt"]


def test_window_holds_twelve_time_constants():
    # 10 kohm / 8 x (400 + 10) fF + 1 kohm x (200 + 10) fF = 722.5 ps, twelve of them
    found = line("agate_buf_8")
    assert driven.time_constant(found) == pytest.approx(722.5e-12)
    assert driven.half_window([found]) == pytest.approx(12 * 722.5e-12)
    short = driven.DrivenLine("short", RC_LINE, "rc_line", "agate_buf_8", 1.0, 1e-15)
    assert driven.half_window([short]) == driven.SHORTEST_HALF_S


def test_window_of_a_ladder_with_its_shunt_after_the_series_branch():
    # agate_buf_32 behind one paper-form cell: 10 kohm / 32 x 410 fF + 1 kohm x (400 + 10) fF = 538.125 ps
    pi, paper = (driven.DrivenLine("ladder", RC_LINE, "rc_line", "agate_buf_32", 1000.0, 400e-15, None,
                                   study.far_share(form, 1)) for form in ("pi", "paper"))
    assert driven.time_constant(paper) == pytest.approx(538.125e-12)
    assert driven.time_constant(pi) == pytest.approx(538.125e-12 - 200e-12)
    assert driven.time_constant(line("agate_buf_32")) == driven.time_constant(pi)


@pytest.mark.parametrize("form, cells, share", [("pi", 1, 0.5), ("pi", 64, 0.5), ("paper", 1, 1.0), ("paper", 2, 0.75),
                                               ("paper", 1024, 1025 / 2048)])
def test_far_share_of_each_form(form, cells, share):
    assert study.far_share(form, cells) == share


def test_far_share_of_no_cells_fails():
    with pytest.raises(CascadeError, match="a ladder of 0 cells"):
        study.far_share("paper", 0)


def test_deck_refuses_repeated_names_and_no_lines(tt):
    other = line("agate_inv_4", text=RC_LINE.replace("125", "126"))
    with pytest.raises(ValueError, match="repeat"):
        driven.deck([line("agate_buf_8"), other], tt, "twice")
    with pytest.raises(ValueError, match="no line"):
        driven.deck([], tt, "none")


def test_edges_follow_the_driver_function(tt, tmp_path):
    # a buffer's far end rises on the first edge, an inverter's falls
    found = driven.run([line("agate_buf_8", "rc_buf"), line("agate_inv_4", "rc_inv")], tt, tmp_path)
    (buffer_rise, buffer_fall), (inverter_fall, inverter_rise) = found
    assert (buffer_rise.sense, buffer_fall.sense) == ("rise", "fall")
    assert (inverter_fall.sense, inverter_rise.sense) == ("fall", "rise")
    for edge in (buffer_rise, buffer_fall, inverter_fall, inverter_rise):
        # the line alone gives 0.377 R C = 151 ps and its slew about 0.9 R C = 360 ps
        assert 100e-12 < edge.delay_s < 2e-9
        assert 200e-12 < edge.slew_s < 3e-9
    # the inverter of drive 4 is weaker than the buffer of drive 8
    assert inverter_fall.delay_s > buffer_fall.delay_s - 100e-12


def test_too_short_a_window_fails(tt, tmp_path, monkeypatch):
    monkeypatch.setattr(driven, "TIME_CONSTANTS", 1)
    monkeypatch.setattr(driven, "SHORTEST_HALF_S", 0.2e-9)
    with pytest.raises(WaveformError):
        driven.run([line("agate_buf_8")], tt, tmp_path)


def test_one_subcircuit_behind_two_drivers_is_written_once(tt):
    text, _ = driven.deck([line("agate_buf_8"), line("agate_inv_4")], tt, "twice")
    assert text.count(".subckt rc_line ") == 1
    instances = [row for row in text.splitlines() if row.startswith("Xline")]
    assert len(instances) == 2 and all(row.endswith(" rc_line") for row in instances)


# slews at the drivers' inputs

def ramps(edges, stop=8e-9, points=8001):
    """v(drive0), v(drive1), ... as straight ramps through (start, duration, low, high) pairs of each line."""
    time = np.linspace(0.0, stop, points)
    vectors = {"time": time.astype(complex)}
    for k, pieces in enumerate(edges):
        times, volts = [0.0], [pieces[0][2]]
        for start, duration, low, high in pieces:
            times += [start, start + duration]
            volts += [low, high]
        vectors[f"v(drive{k})"] = np.interp(time, times + [stop], volts + [volts[-1]]).astype(complex)
    return vectors


# rising edge in (0.5, 4) ns, falling in (4, 8) ns
TIMES = (0.5e-9, 4e-9, 8e-9)


def test_input_slews_of_known_ramps(tt):
    # 20 % to 80 % of a straight ramp is 0.6 of its duration: 100 ps gives 60 ps, 200 ps 120 ps
    vectors = ramps([[(1e-9, 100e-12, 0.0, 1.8), (5e-9, 200e-12, 1.8, 0.0)],
                     [(1e-9, 250e-12, 0.0, 1.8), (5e-9, 50e-12, 1.8, 0.0)]])
    found = driven.input_slews(vectors, [line("agate_buf_8"), line("agate_inv_4")], tt, TIMES)
    assert found[0] == pytest.approx((60e-12, 120e-12), rel=1e-6)
    assert found[1] == pytest.approx((150e-12, 30e-12), rel=1e-6)


@pytest.mark.parametrize("edges", [
    # never falls
    [(1e-9, 100e-12, 0.0, 1.8)],
    # falls short of 20 %
    [(1e-9, 100e-12, 0.0, 1.8), (5e-9, 100e-12, 1.8, 0.5)],
    # rises only after the falling edge's window opens
    [(4.5e-9, 100e-12, 0.0, 1.8), (6e-9, 100e-12, 1.8, 0.0)],
])
def test_input_slews_without_a_crossing_fail(tt, edges):
    with pytest.raises(WaveformError):
        driven.input_slews(ramps([edges]), [line("agate_buf_8")], tt, TIMES)


@pytest.mark.parametrize("edges", [
    # a rising edge that dips back below 20 % before it reaches the rail
    [(1e-9, 50e-12, 0.0, 0.5), (1.1e-9, 20e-12, 0.5, 0.2), (1.2e-9, 100e-12, 0.2, 1.8), (5e-9, 100e-12, 1.8, 0.0)],
    # a falling edge that bounces back over 80 %
    [(1e-9, 100e-12, 0.0, 1.8), (5e-9, 50e-12, 1.8, 1.2), (5.1e-9, 20e-12, 1.2, 1.6), (5.2e-9, 100e-12, 1.6, 0.0)],
])
def test_input_slews_of_a_non_monotonic_input_fail(tt, edges):
    with pytest.raises(WaveformError, match="not monotonic"):
        driven.input_slews(ramps([edges]), [line("agate_buf_8")], tt, TIMES)


def test_input_slews_of_an_input_falling_first_fail(tt):
    vectors = ramps([[(0.0, 1e-12, 0.0, 1.8), (1e-9, 100e-12, 1.8, 0.0), (5e-9, 100e-12, 0.0, 1.8)]])
    with pytest.raises(WaveformError, match="sense"):
        driven.input_slews(vectors, [line("agate_buf_8")], tt, TIMES)


def test_input_slews_of_a_garbled_input_fail(tt):
    vectors = ramps([[(1e-9, 100e-12, 0.0, 1.8), (5e-9, 200e-12, 1.8, 0.0)]])
    vectors["v(drive0)"][3000] = np.nan
    with pytest.raises(WaveformError):
        driven.input_slews(vectors, [line("agate_buf_8")], tt, TIMES)


def test_run_deck_holds_the_input_slews_and_reads_the_cache_again(tt, tmp_path):
    lines = [line("agate_buf_8", "rc_buf"), line("agate_inv_4", "rc_inv")]
    first = driven.run_deck(lines, tt, tmp_path / "run", cache=tmp_path / "cache")
    again = driven.run_deck(lines, tt, tmp_path / "again", cache=tmp_path / "cache")
    assert (first.cached, again.cached) == (False, True)
    assert again.edges == first.edges and again.inputs == first.inputs
    assert len(first.inputs) == len(first.edges) == 2
    for rising, falling in first.inputs:
        # agate_buf_2 into one driver's input takes tens of ps
        assert 5e-12 < rising < 500e-12 and 5e-12 < falling < 500e-12
    # each line keeps its own: agate_inv_4's input loads agate_buf_2 more than agate_buf_8's (55 against 18 ps rising)
    assert first.inputs[1][0] > first.inputs[0][0] and first.inputs[1][1] > first.inputs[0][1]


def _fails_with_three_lines(monkeypatch, error=None):
    real = driven.spice.run
    decks = []

    def run(text, folder, name="deck", points=None):
        decks.append(text)
        if "Xline2 " in text:
            raise error or driven.spice.TimestepError(f"ngspice printed 'Timestep too small' on {folder}")
        return real(text, folder, name, points)

    monkeypatch.setattr(driven.spice, "run", run)
    return decks


def test_a_deck_that_stops_on_its_time_step_runs_again_in_halves(tt, tmp_path, monkeypatch):
    lines = [line("agate_buf_8", "rc_a"), line("agate_inv_4", "rc_b"), line("agate_inv_8", "rc_c")]
    alone = [driven.run_deck([item], tt, tmp_path / item.name).edges[0] for item in lines]
    decks = _fails_with_three_lines(monkeypatch)
    found = driven.run_deck(lines, tt, tmp_path / "whole", "three lines")
    assert len(decks) == 3 and "three lines, part 2 of 2" in decks[2]
    assert (tmp_path / "whole" / "part1" / "driven.sp").is_file() and (tmp_path / "whole" / "part2" / "driven.sp").is_file()
    assert len(found.edges) == len(found.inputs) == 3 and not found.cached
    # each line keeps its place; the halves have windows of their own, so the edges agree closely, not exactly
    for own, single in zip(found.edges, alone):
        for edge, reference in zip(own, single):
            assert edge.sense == reference.sense
            assert edge.delay_s == pytest.approx(reference.delay_s, rel=1e-3)


def test_a_single_line_that_stops_on_its_time_step_fails(tt, tmp_path, monkeypatch):
    _fails_with_three_lines(monkeypatch)
    monkeypatch.setattr(driven.spice, "run", lambda *args, **kwargs: (_ for _ in ()).throw(
        driven.spice.TimestepError("ngspice printed 'Timestep too small'")))
    with pytest.raises(driven.spice.TimestepError):
        driven.run_deck([line("agate_buf_8")], tt, tmp_path)


def test_a_deck_that_fails_otherwise_is_not_split(tt, tmp_path, monkeypatch):
    lines = [line("agate_buf_8", "rc_a"), line("agate_inv_4", "rc_b"), line("agate_inv_8", "rc_c")]
    decks = _fails_with_three_lines(monkeypatch, driven.spice.SpiceError("ngspice exited with 1"))
    with pytest.raises(driven.spice.SpiceError, match="exited with 1"):
        driven.run_deck(lines, tt, tmp_path)
    assert len(decks) == 1


def test_the_largest_step_moves_no_edge_by_more_than_a_quarter_of_a_percent(tt, tmp_path, monkeypatch):
    # Against a 16000th of the half window, this RC line read at most 0.19 % off at a 500th and
    # 0.23 % at the 1000th used before, both in a slew.
    lines = [line("agate_buf_8", "rc_buf"), line("agate_inv_1", "rc_inv")]
    found = driven.run(lines, tt, tmp_path / "used")
    monkeypatch.setattr(driven, "POINTS_PER_HALF", 8 * driven.POINTS_PER_HALF)
    finer = driven.run(lines, tt, tmp_path / "finer")
    for own, reference in zip(found, finer):
        for edge, fine in zip(own, reference):
            assert edge.delay_s == pytest.approx(fine.delay_s, rel=2.5e-3)
            assert edge.slew_s == pytest.approx(fine.slew_s, rel=2.5e-3)
