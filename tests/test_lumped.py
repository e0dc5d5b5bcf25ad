import numpy as np
import pytest

from agate_ladder.extract import lumped, recovery
from agate_ladder.extract.lumped import ExtractionError, LumpedCell, extract_cell
from agate_ladder.extract.parameters import LineParameters

FREQUENCY = np.geomspace(50e6, 40e9, 59)
OMEGA = 2 * np.pi * FREQUENCY
SHUNT = dict(c1=2e-10, c2=6e-10, g2=40.0)


def line(resistance, inductance, conductance=None, capacitance=None):
    if conductance is None:
        conductance, capacitance = recovery.shunt(LumpedCell("I", 1, 1, None, None, flat=True, **SHUNT), OMEGA)
    return LineParameters(FREQUENCY, np.asarray(resistance, float), np.asarray(inductance, float),
                          np.asarray(conductance, float), np.asarray(capacitance, float), "test")


def ramp(start, change):
    return start * (1 + change * np.linspace(0, 1, len(FREQUENCY)))


def test_flat_line_keeps_r1_and_l1():
    cell = extract_cell(line(np.full(59, 1.3e6), np.full(59, 3.4e-7)), "I", "met1 tt")
    assert cell.flat and cell.r2 is None and cell.l2 is None
    assert cell.r1 == 1.3e6 and cell.l1 == 3.4e-7


def test_just_inside_the_flat_limit():
    cell = extract_cell(line(ramp(1.3e6, 0.999e-3), ramp(3.4e-7, -0.999e-3)), "I", "met1 tt")
    assert cell.flat
    assert cell.l1 == pytest.approx(3.4e-7 * (1 - 0.999e-3))


@pytest.mark.parametrize("topology", ["I", "II"])
def test_just_past_the_flat_limit(topology):
    # R moves just past 1e-3, L only 1e-5: not flat, and every element must still be finite
    cell = extract_cell(line(ramp(1.3e6, 1.001e-3), ramp(3.4e-7, -1e-5)), topology, "met1 tt")
    assert not cell.flat
    assert all(0 < value < np.inf for value in cell.elements().values())


@pytest.mark.parametrize("topology", ["I", "II"])
@pytest.mark.parametrize("r_change, l_change", [(1e-5, -1.001e-3), (1.001e-3, -1e-5)])
def test_flat_needs_both_r_and_l(topology, r_change, l_change):
    # the flat one still moves a little the right way, so R2 and L2 stay finite
    cell = extract_cell(line(ramp(1.3e6, r_change), ramp(3.4e-7, l_change)), topology, "met1 tt")
    assert not cell.flat
    assert cell.r2 is not None and cell.l2 is not None
    assert all(0 < value < np.inf for value in cell.elements().values())


def test_inductance_just_inside_the_flat_limit():
    cell = extract_cell(line(ramp(1.3e6, 1e-5), ramp(3.4e-7, -0.999e-3)), "I", "met1 tt")
    assert cell.flat and cell.r2 is None and cell.l2 is None
    assert cell.r1 == pytest.approx(1.3e6)


@pytest.mark.parametrize("topology", ["I", "II"])
def test_cell_limits_are_the_band_edges(topology):
    # eq. 1 and 3 put the cell's low and high limits at the band-edge values
    data = line(ramp(1e4, 0.7), ramp(4.6e-7, -0.09))
    cell = extract_cell(data, topology, "met5 tt")
    found = recovery.recovered(cell, np.array([1e-3, 1e18]))
    for name in ("resistance", "inductance", "capacitance"):
        assert found[name] == pytest.approx(getattr(data, name)[[0, -1]], rel=1e-9), name
    assert found["conductance"][1] == pytest.approx(data.conductance[-1], rel=1e-9)


@pytest.mark.parametrize("change, quantity", [
    (dict(resistance=ramp(1e4, -0.01)), "resistance"),
    (dict(inductance=ramp(4.6e-7, 0.01)), "inductance"),
])
def test_series_errors_name_quantity(change, quantity):
    values = dict(resistance=ramp(1e4, 0.5), inductance=ramp(4.6e-7, -0.05)) | change
    with pytest.raises(ExtractionError, match=f"met5 ss: {quantity}"):
        extract_cell(line(values["resistance"], values["inductance"]), "I", "met5 ss")


def test_capacitance_must_fall():
    capacitance = ramp(1.8e-10, 0.01)
    with pytest.raises(ExtractionError, match="met5 ff: capacitance"):
        extract_cell(line(ramp(1e4, 0.5), ramp(4.6e-7, -0.05), np.full(59, 1.0), capacitance), "II", "met5 ff")


def test_conductance_must_be_positive():
    conductance = np.linspace(1e-3, 0.0, 59)
    with pytest.raises(ExtractionError, match="met5 tt: conductance"):
        extract_cell(line(ramp(1e4, 0.5), ramp(4.6e-7, -0.05), conductance, ramp(1.8e-10, -0.2)), "I", "met5 tt")


def test_missing_or_garbled_data_fails():
    resistance = ramp(1e4, 0.5)
    resistance[10] = np.nan
    with pytest.raises(ExtractionError, match="resistance is missing or not finite"):
        extract_cell(line(resistance, ramp(4.6e-7, -0.05)), "I", "met5 tt")
    with pytest.raises(ExtractionError, match="missing"):
        extract_cell(line([], []), "I", "met5 tt")
    with pytest.raises(ExtractionError, match="topology"):
        extract_cell(line(ramp(1e4, 0.5), ramp(4.6e-7, -0.05)), "III", "met5 tt")


def test_type1_recovery_at_the_corner_by_hand():
    # R1 2, R2 3, and w L2 = R1 + R2: R' = (2*3*5 + 2*25) / (2*25) = 1.6, L' = L1 + 4 L2 / 50
    omega = np.array([1e9])
    cell = LumpedCell("I", 2.0, 1e-9, 3.0, 5e-9, **SHUNT)
    resistance, inductance = recovery.series(cell, omega)
    assert resistance[0] == pytest.approx(1.6)
    assert inductance[0] == pytest.approx(1e-9 + 4 * 5e-9 / 50)


def test_type2_recovery_at_the_corner_by_hand():
    # w (L1 + L2) = R2: R' = R1 + w^2 L1^2 / (2 R2)
    omega = np.array([1e9])
    cell = LumpedCell("II", 2.0, 1e-9, 4.0, 3e-9, **SHUNT)
    resistance, _ = recovery.series(cell, omega)
    assert resistance[0] == pytest.approx(2.0 + 1e18 * 1e-18 / 8)


def test_shunt_recovery_at_the_corner_by_hand():
    # w (C1 + C2) = G2: G' = w^2 G2 C1^2 / (2 G2^2), C' = (C1 + C1 C2 (C1 + C2) w^2 / G2^2) / 2
    omega = np.array([1e9])
    cell = LumpedCell("I", 1.0, 1e-9, None, None, c1=2e-10, c2=6e-10, g2=0.8, flat=True)
    conductance, capacitance = recovery.shunt(cell, omega)
    assert conductance[0] == pytest.approx(1e18 * 0.8 * 4e-20 / (2 * 0.64))
    assert capacitance[0] == pytest.approx((2e-10 + 2e-10 * 6e-10 * 8e-10 * 1e18 / 0.64) / 2)


@pytest.mark.parametrize("values", [[0.05, 0.01, 0.02], [0.01, 0.02, 0.05]])
def test_worst_is_the_largest_in_either_order(values):
    assert recovery.worst_percent({"resistance": np.array(values)})["resistance"] == pytest.approx(5.0)


def test_relative_change_picks_the_span_in_either_order():
    assert lumped.relative_change(np.array([1.0, 1.002, 1.001])) == pytest.approx(0.002)
    assert lumped.relative_change(np.array([1.002, 1.0, 1.001])) == pytest.approx(0.002 / 1.002)
