import numpy as np
import pytest

from agate_ladder.extract import parameters
from agate_ladder.line import solve


@pytest.fixture(scope="module")
def met1_data(met1, tmp_path_factory):
    return parameters.measure(met1, tmp_path_factory.mktemp("met1"))


def test_band(met1_data):
    assert len(met1_data.frequency) == 59
    assert met1_data.frequency[0] == pytest.approx(50e6)
    assert met1_data.frequency[-1] == pytest.approx(40e9)


def test_series_deck_against_numpy(met1, met1_data):
    picked = [0, 29, 58]
    impedance = (met1_data.resistance + 1j * met1_data.omega * met1_data.inductance)[picked]
    direct = solve.loop_impedance(met1, met1_data.frequency[picked])
    assert np.max(np.abs(impedance - direct) / np.abs(direct)) < 1e-6


def test_shunt_deck_against_numpy(met1, met1_data):
    picked = [0, 29, 58]
    admittance = (met1_data.conductance + 1j * met1_data.omega * met1_data.capacitance)[picked]
    direct = solve.shunt_admittance(met1, met1_data.frequency[picked])
    assert np.max(np.abs(admittance - direct) / np.abs(direct)) < 1e-6
