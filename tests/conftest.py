import pytest

from agate_ladder.kit import read_layers
from agate_ladder.line.crosssection import CrossSection


@pytest.fixture(scope="session")
def nominal():
    return read_layers("nominal", 25.0)


@pytest.fixture(scope="session")
def met1(nominal):
    return CrossSection(nominal["met1"], nominal["met1"].min_width_um)


@pytest.fixture(scope="session")
def met5_wide(nominal):
    return CrossSection(nominal["met5"], 4.0)
