import math
import re
from types import SimpleNamespace

import pytest

from agate_ladder import driven_bench, flow, study
from agate_ladder.extract import cascade
from agate_ladder.kit import read_kit
from agate_ladder.timing import driven, handcheck
from agate_ladder.timing.waveform import WaveformError


def test_distributed_delay_by_hand():
    # R = 10 kohm, C = 2 pF, R_d = 1 kohm, C_L = 10 fF, t0 = 100 ps:
    # 0.377 R C = 7540 ps, ln 2 (R_d (C + C_L) + R C_L) = 0.6931 x (2010 + 100) ps = 1462.5 ps,
    # so 100 + 7540 + 1462.5 = 9102.5 ps
    assert handcheck.distributed_delay(10e3, 2e-12, 1e3, 10e-15, 100e-12) == pytest.approx(9102.5e-12, rel=1e-5)
    # with no driver and no load only the line's own 0.377 R C is left
    assert handcheck.distributed_delay(10e3, 2e-12, 0.0, 0.0) == pytest.approx(7540e-12, rel=1e-12)


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("value", [-1e-15, math.nan, math.inf])
def test_distributed_delay_refuses_negative_and_not_finite_input(position, value):
    values = [10e3, 2e-12, 1e3, 10e-15]
    values[position] = value
    with pytest.raises(ValueError):
        handcheck.distributed_delay(*values, 100e-12)


def test_distributed_delay_refuses_an_intrinsic_delay_that_is_not_finite():
    with pytest.raises(ValueError):
        handcheck.distributed_delay(10e3, 2e-12, 1e3, 10e-15, math.nan)


def test_pin_capacitance_of_the_receiver():
    found = handcheck.pin_capacitance_f("agate_inv_4", handcheck.TT_LIBRARY)
    assert 1e-15 < found < 50e-15
    assert found == pytest.approx(0.008225609e-12, rel=1e-12)


def garbled(tmp_path, old, new, count=1):
    """The committed Liberty sample with one change inside agate_inv_4."""
    text = handcheck.TT_LIBRARY.read_text()
    start = text.index("cell (agate_inv_4)")
    changed, made = re.subn(old, new, text[start:], count=count, flags=re.M)
    assert made == count
    path = tmp_path / "agate_drivers.lib"
    path.write_text(text[:start] + changed)
    return path


@pytest.mark.parametrize("old, new, message", [
    (r"^(\s*)capacitance : 0\.008225609 ;", r"\1capacitance : 0.0082.25609 ;", "not a number"),
    (r"^(\s*)capacitance : 0\.008225609 ;", r"\1capacitance : small ;", "no capacitance"),
    (r"^(\s*)capacitance : 0\.008225609 ;", r"\1capacitance : 0 ;", "is 0"),
    (r"cell \(agate_inv_4\)", "cell (agate_inv_3)", "no capacitance"),
])
def test_garbled_pin_capacitance_fails(tmp_path, old, new, message):
    with pytest.raises(WaveformError, match=message):
        handcheck.pin_capacitance_f("agate_inv_4", path=garbled(tmp_path, old, new))


@pytest.mark.parametrize("unit", ["(1, ff)", "(1000, ff)", "(10, pf)"])
def test_capacitance_unit_other_than_one_pf_fails(tmp_path, unit):
    path = tmp_path / "agate_drivers.lib"
    path.write_text(handcheck.TT_LIBRARY.read_text().replace("capacitive_load_unit (1, pf)", f"capacitive_load_unit {unit}"))
    with pytest.raises(WaveformError, match="unit"):
        handcheck.pin_capacitance_f("agate_inv_4", path=path)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        handcheck.pin_capacitance_f("agate_inv_4", path=tmp_path / "absent.lib")


def test_the_hand_check_reads_the_receiver_from_the_liberty_it_is_given(tmp_path, monkeypatch):
    # the run's own library, in which agate_inv_4's pin holds 0.02 pF in place of the committed sample's
    own = garbled(tmp_path, r"^(\s*)capacitance : 0\.008225609 ;", r"\1capacitance : 0.02 ;")
    seen = []

    def fit(driver, corner, folder, receiver_f):
        seen.append(receiver_f)
        return [handcheck.DriverFit("rise", 1000.0, 10e-12), handcheck.DriverFit("fall", 900.0, 12e-12)]
    monkeypatch.setattr(handcheck, "fit_driver", fit)
    monkeypatch.setattr(study, "totals", lambda data, length: (7000.0, 1.6e-12))
    setup = SimpleNamespace(name="met1_w0.14", corner=None, line=SimpleNamespace(data=None))
    edges = [SimpleNamespace(sense="rise", delay_s=5e-9), SimpleNamespace(sense="fall", delay_s=5.2e-9)]
    checks = driven_bench.hand_checks(setup, edges, "agate_inv_8", tmp_path, own)
    assert seen == [pytest.approx(0.02e-12, rel=1e-12)]
    assert [(check.receiver_f, check.liberty) for check in checks] == [(seen[0], own.name)] * 2
    assert checks[0].closed_form_s == pytest.approx(
        handcheck.distributed_delay(7000.0, 1.6e-12, 1000.0, 0.02e-12, 10e-12), rel=1e-12)


@pytest.mark.parametrize("loads", [(2e-12, 0.2e-12), (0.2e-12, 0.2e-12), (0.0, 2e-12)])
def test_fit_refuses_loads_that_do_not_rise(tmp_path, loads):
    corner = flow.read_corners()["tt"]
    with pytest.raises(ValueError, match="rising"):
        handcheck.fit_driver("agate_buf_8", corner, tmp_path, 8e-15, loads)


# ngspice runs of the hand check's point

def test_ngspice_far_end_delay_meets_the_closed_form(tmp_path):
    records, _ = read_kit("nominal", 25.0)
    section = flow.LineSpec("met1", "min").section(records)
    corner = flow.read_corners()["tt"]
    line = driven_bench.prepare(section, "tt", tmp_path)
    rule = cascade.read_rules(cascade.RULE_FILE)[(section.layer, section.width_um)]
    ladder = study.ladder_line(line, "I", 8000.0, rule.cells(8000.0), driver="agate_buf_8")
    edges = driven.run([ladder], corner, tmp_path / "ladder")[0]

    # no characterisation runs here, so the receiver's pin capacitance comes from the committed sample
    receiver = handcheck.pin_capacitance_f("agate_inv_4", handcheck.TT_LIBRARY)
    fits = handcheck.fit_driver("agate_buf_8", corner, tmp_path / "fit", receiver)
    assert sorted(fit.sense for fit in fits) == sorted(edge.sense for edge in edges) == ["fall", "rise"]
    resistance, capacitance = study.totals(line.data, 8000.0)

    # the sum of the terms reads high when R_d and R are of one order, so the bench sits below 1
    by_sense = {edge.sense: edge for edge in edges}
    for fit in fits:
        bench = by_sense[fit.sense].delay_s
        closed = handcheck.distributed_delay(resistance, capacitance, fit.resistance_ohm, receiver, fit.intrinsic_s)
        assert 0.85 < bench / closed < 1.05, fit.sense
        doubled = handcheck.distributed_delay(resistance, 2 * capacitance, fit.resistance_ohm, receiver, fit.intrinsic_s)
        assert not 0.85 < bench / doubled < 1.05, fit.sense
