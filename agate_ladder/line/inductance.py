"""Per-unit-length partial inductance of parallel rectangular bars."""

import numpy as np

MU0 = 4e-7 * np.pi

# Gauss-Legendre nodes on [0, 1] for the far pairs
_GAUSS_POINTS = 4
_gauss_x, _gauss_w = np.polynomial.legendre.leggauss(_GAUSS_POINTS)
_GAUSS_X = 0.5 * (_gauss_x + 1.0)
_GAUSS_W = 0.5 * _gauss_w

# Beyond this ratio of centre distance to the larger half-diagonal the closed form
# loses digits to cancellation, and the quadrature is exact to well below 1e-9.
FAR_RATIO = 4.0


def _antiderivative(u, v):
    """F with d4F/du2dv2 = ln(sqrt(u^2 + v^2)); even in u and in v."""
    u = np.abs(u)
    v = np.abs(v)
    r2 = u * u + v * v
    with np.errstate(divide="ignore", invalid="ignore"):
        log_term = np.where(r2 > 0, np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
        atan_vu = np.where(u > 0, np.arctan(v / np.where(u > 0, u, 1.0)), np.pi / 2)
        atan_uv = np.where(v > 0, np.arctan(u / np.where(v > 0, v, 1.0)), np.pi / 2)
    return (u**3 * v * atan_vu / 6.0 + u * v**3 * atan_uv / 6.0 - 25.0 * u * u * v * v / 48.0
            - (u**4 - 6.0 * u * u * v * v + v**4) * log_term / 48.0)


def _mean_log_exact(a, b):
    """Mean of ln|r1 - r2| over two rectangles (x0, x1, y0, y1), by the closed form."""
    ax0, ax1, ay0, ay1 = a
    bx0, bx1, by0, by1 = b
    us = [(ax1 - bx1, -1.0), (ax0 - bx1, 1.0), (ax1 - bx0, 1.0), (ax0 - bx0, -1.0)]
    vs = [(ay1 - by1, -1.0), (ay0 - by1, 1.0), (ay1 - by0, 1.0), (ay0 - by0, -1.0)]
    total = 0.0
    for u, su in us:
        for v, sv in vs:
            total = total + su * sv * _antiderivative(u, v)
    areas = (ax1 - ax0) * (ay1 - ay0) * (bx1 - bx0) * (by1 - by0)
    return total / areas


def _mean_log_quadrature(a, b):
    ax0, ax1, ay0, ay1 = a
    bx0, bx1, by0, by1 = b
    xa = ax0[..., None] + (ax1 - ax0)[..., None] * _GAUSS_X
    ya = ay0[..., None] + (ay1 - ay0)[..., None] * _GAUSS_X
    xb = bx0[..., None] + (bx1 - bx0)[..., None] * _GAUSS_X
    yb = by0[..., None] + (by1 - by0)[..., None] * _GAUSS_X
    dx = xa[..., :, None] - xb[..., None, :]
    dy = ya[..., :, None] - yb[..., None, :]
    weights_x = _GAUSS_W[:, None] * _GAUSS_W[None, :]
    log_r2 = np.log(dx[..., :, :, None, None] ** 2 + dy[..., None, None, :, :] ** 2)
    weights = weights_x[:, :, None, None] * weights_x[None, None, :, :]
    return 0.5 * np.sum(log_r2 * weights, axis=(-4, -3, -2, -1))


def mean_log_distance(rectangles):
    """Matrix of mean ln|r1 - r2| (lengths in µm) over every pair of rectangles (x0, x1, y0, y1)."""
    boxes = np.asarray(rectangles, dtype=float)
    count = len(boxes)
    first, second = np.triu_indices(count)
    a = tuple(boxes[first, k] for k in range(4))
    b = tuple(boxes[second, k] for k in range(4))

    centre_distance = np.hypot(0.5 * (a[0] + a[1] - b[0] - b[1]), 0.5 * (a[2] + a[3] - b[2] - b[3]))
    reach = np.maximum(np.hypot(a[1] - a[0], a[3] - a[2]), np.hypot(b[1] - b[0], b[3] - b[2])) / 2
    far = centre_distance > FAR_RATIO * reach

    values = np.empty(len(first))
    near = ~far
    values[near] = _mean_log_exact(tuple(x[near] for x in a), tuple(x[near] for x in b))
    values[far] = _mean_log_quadrature(tuple(x[far] for x in a), tuple(x[far] for x in b))

    matrix = np.empty((count, count))
    matrix[first, second] = values
    matrix[second, first] = values
    return matrix


def partial_inductance(rectangles, reference_um):
    """Partial inductance matrix in H/m of parallel bars (lengths in µm).

    The reference length only adds a constant to every entry, which cancels in any
    loop whose currents sum to zero. It must exceed the size of the whole set so
    that the matrix stays positive definite.
    """
    return MU0 / (2 * np.pi) * (np.log(reference_um) - mean_log_distance(rectangles))
