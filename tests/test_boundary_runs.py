import pytest

from agate_ladder import boundary, driven_bench, flow, spice, study
from agate_ladder.extract import cascade
from agate_ladder.kit import read_kit
from agate_ladder.views import rc

LOAD_F = 8e-15


@pytest.fixture(scope="module")
def met5(tmp_path_factory):
    """met5 at 4 um at tt, with its committed rule."""
    records, _ = read_kit("nominal", 25.0)
    section = flow.LineSpec("met5", 4.0).section(records)
    line = driven_bench.prepare(section, "tt", tmp_path_factory.mktemp("met5"))
    return line, cascade.read_rules(cascade.RULE_FILE)[("met5", 4.0)]


def ngspice_response(text, source, stop_s, folder):
    vectors = spice.run(boundary.reference_deck(text, source, LOAD_F, stop_s), folder, "thevenin")
    return boundary.far_response(vectors["time"].real, vectors["v(in)"].real, vectors["v(far)"].real)


@pytest.fixture(scope="module")
def hand_point(met5, tmp_path_factory):
    """The report's Ismail and Friedman point, in the solver and in ngspice."""
    line, rule = met5
    source = boundary.Source(20.0, 10e-12)
    ladders = boundary.LineLadders(line, 4000.0, source.full_ramp_s)
    found = boundary.sweep_point(ladders, source, LOAD_F, rule.cells(4000.0))
    written = study.written_ladder(line, "I", 4000.0, found.cells)
    folder = tmp_path_factory.mktemp("hand_point")
    lumped = ngspice_response(written.text, source, found.stop_s, folder / "ladder")
    part, _, _ = ladders.rc_parts(found.cells)
    rc_only = ngspice_response(rc.subcircuit(part), source, found.stop_s, folder / "rc")
    return found, lumped, rc_only


def test_a_sweep_point_against_ngspice_on_the_same_ladder_and_rc_part(hand_point):
    found, lumped, rc_only = hand_point
    for own, reference in ((found.lumped, lumped), (found.rc_only, rc_only)):
        assert own.delay_s == pytest.approx(reference.delay_s, rel=5e-3)
        assert own.slew_s == pytest.approx(reference.slew_s, rel=5e-3)
    # behind 20 ohm the line's inductance shows: RC-only reads the delay far too short
    assert found.rc_departs and found.rc_delay_pct < -20


def test_ismail_friedman_against_ngspice_at_one_point(met5, hand_point):
    # R, L and C at 50 MHz; the closed form is for a step and has no skin effect, and read 14 % long
    # here, so a quarter catches a factor of 2
    line, _ = met5
    _, reference, _ = hand_point
    data, length = line.data, 4000e-6
    closed, zeta = boundary.ismail_friedman_delay_s(data.resistance[0] * length, data.inductance[0] * length,
                                                    data.capacitance[0] * length, 20.0, LOAD_F)
    assert zeta < 1
    assert closed == pytest.approx(reference.delay_s, rel=0.25)


def test_too_few_cells_are_doubled_until_n_and_2n_agree(met5):
    line, rule = met5
    source = boundary.Source(10.0, 10e-12)
    ladders = boundary.LineLadders(line, 2000.0, source.full_ramp_s)
    count, _, _ = boundary.count_for(ladders, source, LOAD_F, 2, "met5 at 2000 um")
    assert count > 2 and count == boundary.count_for(ladders, source, LOAD_F, count, "again")[0]


def test_n_that_never_settles_fails(met5, monkeypatch):
    line, _ = met5
    source = boundary.Source(10.0, 10e-12)
    monkeypatch.setattr(boundary, "LARGEST_COUNT", 4)
    with pytest.raises(boundary.BoundaryError, match="still differ"):
        boundary.count_for(boundary.LineLadders(line, 2000.0, source.full_ramp_s), source, LOAD_F, 2, "met5")


def test_the_fine_line_against_the_ladder_behind_a_strong_source(met5, tmp_path):
    line, rule = met5
    source = boundary.Source(10.0, 10e-12)
    found = boundary.sweep_point(boundary.LineLadders(line, 500.0, source.full_ramp_s), source, LOAD_F,
                                 rule.cells(500.0))
    checked = boundary.strong_check(line, rule, found, tmp_path)
    assert checked.segments >= 2 * found.cells
    assert checked.ladder.delay_s == pytest.approx(found.lumped.delay_s, rel=5e-3)
    assert 0 < checked.worst_pct_of_bound < 100
    assert checked.ladder_ngspice_s > 0 and checked.fine_ngspice_s > 0
