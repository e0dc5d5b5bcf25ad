import numpy as np
import pytest

from agate_ladder.timing.waveform import Edge, WaveformError, measure_edge, settled, worst

VDD = 1.8
TIME = np.linspace(0, 10e-9, 10001)


def ramp(start, duration, rising=True):
    """A linear edge from one rail to the other."""
    share = np.clip((TIME - start) / duration, 0, 1)
    return VDD * (share if rising else 1 - share)


def test_linear_ramps_by_hand():
    # source crosses 50 % at 1 + 0.05 = 1.05 ns, target at 2 + 0.5 = 2.5 ns;
    # the target's 20 % to 80 % slew is 0.6 x 1 ns
    edge = measure_edge(TIME, ramp(1e-9, 0.1e-9), ramp(2e-9, 1e-9, rising=False), VDD, 0.5e-9, 9e-9, "fall", "case")
    assert edge.delay_s == pytest.approx(1.45e-9, rel=1e-9)
    assert edge.slew_s == pytest.approx(0.6e-9, rel=1e-9)
    assert edge.sense == "fall"


def test_wrong_sense_fails():
    with pytest.raises(WaveformError, match="wrong sense"):
        measure_edge(TIME, ramp(1e-9, 0.1e-9), ramp(2e-9, 1e-9), VDD, 0.5e-9, 9e-9, "fall", "case")


def test_missing_crossing_fails():
    flat = np.full_like(TIME, 0.3 * VDD)
    with pytest.raises(WaveformError, match="no crossing"):
        measure_edge(TIME, ramp(1e-9, 0.1e-9), flat, VDD, 0.5e-9, 9e-9, "rise", "case")


def test_edge_outside_window_fails():
    with pytest.raises(WaveformError, match="no crossing"):
        measure_edge(TIME, ramp(1e-9, 0.1e-9), ramp(2e-9, 1e-9), VDD, 0.5e-9, 2.2e-9, "rise", "case")


def test_non_monotonic_edge_fails():
    ringing = ramp(2e-9, 1e-9) - 0.7 * VDD * np.exp(-((TIME - 3.2e-9) / 0.1e-9) ** 2)
    with pytest.raises(WaveformError, match="not monotonic"):
        measure_edge(TIME, ramp(1e-9, 0.1e-9), ringing, VDD, 0.5e-9, 9e-9, "rise", "case")


@pytest.mark.parametrize("garble", ["nan", "length", "time", "short"])
def test_garbled_waveform_fails(garble):
    time, source, target = TIME.copy(), ramp(1e-9, 0.1e-9), ramp(2e-9, 1e-9)
    if garble == "nan":
        target[5000] = np.nan
    elif garble == "length":
        target = target[:-1]
    elif garble == "time":
        time[100] = time[99]
    else:
        time, source, target = time[:2], source[:2], target[:2]
    with pytest.raises(WaveformError):
        measure_edge(time, source, target, VDD, 0.5e-9, 9e-9, "rise", "case")


@pytest.mark.parametrize("vdd", [0.0, -VDD, np.nan])
def test_supply_that_is_not_positive_fails(vdd):
    # With a supply of 0 V every threshold is 0 V, and a later check would fail for another reason,
    # so the message is matched.
    with pytest.raises(WaveformError, match=f"supply {vdd!r} is not positive"):
        measure_edge(TIME, ramp(1e-9, 0.1e-9), ramp(2e-9, 1e-9), vdd, 0.5e-9, 9e-9, "rise", "case")


def test_source_must_cross_once():
    with pytest.raises(WaveformError, match="0 times"):
        measure_edge(TIME, np.zeros_like(TIME), ramp(2e-9, 1e-9), VDD, 0.5e-9, 9e-9, "rise", "case")


@pytest.mark.parametrize("offset, passes", [(0.999e-3, True), (1.001e-3, False), (-1.001e-3, False)])
def test_settled_limit(offset, passes):
    values = np.full_like(TIME, VDD * (1 + offset))
    if passes:
        assert settled(TIME, values, VDD, 5e-9, VDD, "far end") == pytest.approx(VDD * (1 + offset))
    else:
        with pytest.raises(WaveformError, match="0.1 %"):
            settled(TIME, values, VDD, 5e-9, VDD, "far end")


def test_settled_outside_run_fails():
    with pytest.raises(WaveformError, match="outside the run"):
        settled(TIME, np.zeros_like(TIME), VDD, 11e-9, 0.0, "far end")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_the_largest_in_either_order(order):
    reference = [Edge("rise", 100e-12, 50e-12), Edge("fall", 200e-12, 80e-12)]
    edges = [Edge("rise", 103e-12, 50.5e-12), Edge("fall", 202e-12, 84e-12)]
    if order:
        reference, edges = reference[::-1], edges[::-1]
    delay, slew = worst(edges, reference)
    assert delay == pytest.approx(0.03)
    assert slew == pytest.approx(0.05)


def test_worst_refuses_mismatched_edges():
    with pytest.raises(WaveformError, match="compared"):
        worst([Edge("rise", 1, 1)], [Edge("fall", 1, 1)])
    with pytest.raises(WaveformError, match="edges against"):
        worst([], [])
