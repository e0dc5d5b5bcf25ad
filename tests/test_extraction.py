from pathlib import Path

import pytest

from agate_ladder import spice
from agate_ladder.extract import lumped, parameters, recovery

CASES = Path(__file__).parent / "cases"

# Element values of the networks in tests/cases, per 1 um segment. The band edges sit
# 28 times below and above each corner, so eq. 1 and 3 land within 1 % of them.
TYPE1 = {"r1": 20.0, "l1": 0.4e-9, "r2": 50.0, "l2": 7.9e-9}
TYPE2 = {"r1": 10.0, "l1": 1e-9, "r2": 35.4, "l2": 3e-9}
SHUNT = {"c1": 200e-15, "c2": 600e-15, "g2": 1 / 141.04}


def measured(series_case, folder):
    series = spice.run((CASES / series_case).read_text(), folder, "series", points=59)
    shunt = spice.run((CASES / "known_shunt.sp").read_text(), folder, "shunt", points=59)
    return parameters.from_vectors(series, shunt, 1.0, series_case)


def per_segment(cell):
    """Per metre back to the 1 um segment of the decks, impedance up and admittance down."""
    scale = {"r1": 1e-6, "l1": 1e-6, "r2": 1e-6, "l2": 1e-6, "c1": 1e-6, "c2": 1e-6, "g2": 1e-6}
    return {name: value * scale[name] for name, value in cell.elements().items()}


@pytest.mark.parametrize("case, topology, known", [("type1_series.sp", "I", TYPE1), ("type2_series.sp", "II", TYPE2)])
def test_elements_of_known_network(case, topology, known, tmp_path):
    cell = lumped.extract_cell(measured(case, tmp_path), topology, case)
    found = per_segment(cell)
    for name, value in (known | SHUNT).items():
        assert found[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("case, topology", [("type1_series.sp", "I"), ("type2_series.sp", "II")])
def test_network_recovers_its_own_data(case, topology, tmp_path):
    data = measured(case, tmp_path)
    errors = recovery.errors(lumped.extract_cell(data, topology, case), data)
    for name in ("resistance", "inductance", "conductance", "capacitance"):
        assert errors[name].max() < 0.01, name
