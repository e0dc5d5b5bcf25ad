import os

# one thread for NumPy's linear algebra, as the command line sets it, before NumPy is imported
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import pytest  # noqa: E402

from agate_ladder.kit import read_layers  # noqa: E402
from agate_ladder.line.crosssection import CrossSection  # noqa: E402


@pytest.fixture(scope="session")
def nominal():
    return read_layers("nominal", 25.0)


@pytest.fixture(scope="session")
def met1(nominal):
    return CrossSection(nominal["met1"], nominal["met1"].min_width_um)


@pytest.fixture(scope="session")
def met5_wide(nominal):
    return CrossSection(nominal["met5"], 4.0)
