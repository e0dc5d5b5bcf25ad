import numpy as np
import pytest

from agate_ladder.line import inductance
from agate_ladder.line.inductance import mean_log_distance, partial_inductance


def test_square_self_distance():
    # geometric mean distance of a square of side a is 0.44705 a
    assert np.exp(mean_log_distance([(0, 1, 0, 1)])[0, 0]) == pytest.approx(0.447049, rel=1e-6)


def test_near_pair_against_sampling():
    a, b = (0.0, 1.0, 0.0, 0.3), (1.2, 2.0, -0.5, 0.4)
    generator = np.random.default_rng(7)
    count = 400_000
    first = np.column_stack([generator.uniform(a[0], a[1], count), generator.uniform(a[2], a[3], count)])
    second = np.column_stack([generator.uniform(b[0], b[1], count), generator.uniform(b[2], b[3], count)])
    sampled = np.mean(np.log(np.hypot(*(first - second).T)))
    assert mean_log_distance([a, b])[0, 1] == pytest.approx(sampled, abs=3e-3)


@pytest.mark.parametrize("distance", [2.0, 3.0, 5.0, 10.0])
def test_closed_form_meets_quadrature(distance):
    a = tuple(np.array([value]) for value in (0.0, 1.0, 0.0, 0.5))
    b = tuple(np.array([value]) for value in (distance, distance + 0.7, 0.2, 1.0))
    assert inductance._mean_log_exact(a, b)[0] == pytest.approx(inductance._mean_log_quadrature(a, b)[0], abs=1e-8)


def test_far_small_pair_is_centre_distance():
    # the closed form would lose digits here; the far branch must take it
    matrix = mean_log_distance([(0, 0.1, 0, 0.1), (100, 100.1, 0, 0.1)])
    assert matrix[0, 1] == pytest.approx(np.log(100.0), abs=1e-6)


def test_matrix_of_a_cross_section_is_positive_definite(met5_wide):
    boxes = [filament.box for filament in met5_wide.filaments()]
    matrix = partial_inductance(boxes, met5_wide.reference_length_um())
    assert np.allclose(matrix, matrix.T)
    assert np.linalg.eigvalsh(matrix).min() > 0
    assert np.all(matrix > 0)
