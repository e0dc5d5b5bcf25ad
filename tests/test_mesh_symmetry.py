import dataclasses

import numpy as np
import pytest
import scipy.sparse as sparse

RELATIVE = 1e-9


def mirror_nodes(mesh):
    columns = len(mesh.x_um)
    mirror = np.empty(mesh.node_count, dtype=int)
    for row in range(len(mesh.z_um) - 1):
        for column in range(1, columns - 1):
            mirror[mesh.node(row, column)] = mesh.node(row, columns - 1 - column)
    return mirror


def nodal_matrices(mesh):
    """Conductance and capacitance matrices of the branches, ground branches on the diagonal."""
    count = mesh.node_count
    rows, columns, conductances, capacitances = [], [], [], []

    def stamp(a, b, conductance, capacitance):
        pairs = [(a, a, 1.0)] if b is None else [(a, a, 1.0), (b, b, 1.0), (a, b, -1.0), (b, a, -1.0)]
        for row, column, sign in pairs:
            rows.append(row)
            columns.append(column)
            conductances.append(sign * conductance)
            capacitances.append(sign * capacitance)

    assert mesh.branches, "mesh has no branches"
    for node_a, node_b, conductance, capacitance in mesh.branches:
        for node in (node_a,) if node_b is None else (node_a, node_b):
            assert 0 <= node < count, f"branch node {node} outside 0..{count - 1}"
        assert np.isfinite(conductance) and np.isfinite(capacitance), f"branch at node {node_a} is not finite"
        stamp(node_a, node_b, conductance, capacitance)

    def build(values):
        return sparse.csr_matrix((values, (rows, columns)), shape=(count, count))

    return build(conductances), build(capacitances)


def assert_matrix_mirrored(matrix, mirror, name):
    largest = abs(matrix).max()
    assert largest > 0, f"{name} matrix is empty"
    difference = abs(matrix - matrix[mirror][:, mirror]).max()
    assert difference <= RELATIVE * largest, f"{name} matrix differs from its mirror by {difference / largest:.3g} of its largest entry"


def assert_grid_mirrored(mesh):
    x = np.asarray(mesh.x_um)
    difference = np.abs(x + x[::-1]).max()
    assert difference <= RELATIVE * np.abs(x).max(), f"x grid differs from its mirror by {difference:.3g} um"


def assert_oxide_mirrored(mesh):
    columns = len(mesh.x_um)
    surface = {mesh.node(0, column): column for column in range(1, columns - 1)}
    assert mesh.oxide, "mesh has no oxide nodes"
    largest = max(abs(weight) for weight in mesh.oxide.values())
    for node, weight in mesh.oxide.items():
        assert node in surface, f"oxide node {node} is not on the surface row"
        partner = mesh.node(0, columns - 1 - surface[node])
        assert partner in mesh.oxide, f"oxide node {node} has no mirror node {partner}"
        assert abs(weight - mesh.oxide[partner]) <= RELATIVE * largest, (
            f"oxide on node {node} is {weight:.6g} F/m against {mesh.oxide[partner]:.6g} F/m on its mirror"
        )


def assert_mesh_mirrored(mesh):
    assert_grid_mirrored(mesh)
    assert_oxide_mirrored(mesh)
    mirror = mirror_nodes(mesh)
    conductance, capacitance = nodal_matrices(mesh)
    assert_matrix_mirrored(conductance, mirror, "conductance")
    assert_matrix_mirrored(capacitance, mirror, "capacitance")


@pytest.fixture(params=["met1", "met5_wide"])
def mesh(request):
    return request.getfixturevalue(request.param).shunt_mesh()


def test_x_grid_is_mirrored(mesh):
    assert_grid_mirrored(mesh)


def test_oxide_weights_are_mirrored(mesh):
    assert_oxide_mirrored(mesh)


def test_nodal_matrices_are_mirrored(mesh):
    mirror = mirror_nodes(mesh)
    assert sorted(mirror) == list(range(mesh.node_count))
    conductance, capacitance = nodal_matrices(mesh)
    assert_matrix_mirrored(conductance, mirror, "conductance")
    assert_matrix_mirrored(capacitance, mirror, "capacitance")


# the check itself on meshes made unsymmetric by hand
def left_ground_branch(mesh):
    left = {mesh.node(row, 1) for row in range(len(mesh.z_um) - 1)}
    return next(k for k, (a, b, _, _) in enumerate(mesh.branches) if b is None and a in left)


def with_branch_changed(mesh, index, conductance=lambda value: value, capacitance=lambda value: value):
    branches = list(mesh.branches)
    a, b, branch_conductance, branch_capacitance = branches[index]
    branches[index] = (a, b, conductance(branch_conductance), capacitance(branch_capacitance))
    return dataclasses.replace(mesh, branches=branches)


def largest_entries(mesh):
    conductance, capacitance = nodal_matrices(mesh)
    return {"conductance": abs(conductance).max(), "capacitance": abs(capacitance).max()}


def test_check_catches_scaled_left_ground_branch(met1):
    mesh = met1.shunt_mesh()
    double = lambda value: 2 * value
    changed = with_branch_changed(mesh, left_ground_branch(mesh), conductance=double, capacitance=double)
    with pytest.raises(AssertionError, match="conductance matrix differs"):
        assert_mesh_mirrored(changed)


@pytest.mark.parametrize("part", ["conductance", "capacitance"])
def test_check_limit_on_one_ground_branch(met1, part):
    mesh = met1.shunt_mesh()
    index = left_ground_branch(mesh)
    largest = largest_entries(mesh)[part]

    inside = with_branch_changed(mesh, index, **{part: lambda value: value + 0.5 * RELATIVE * largest})
    assert_mesh_mirrored(inside)

    past = with_branch_changed(mesh, index, **{part: lambda value: value + 2 * RELATIVE * largest})
    with pytest.raises(AssertionError, match=f"{part} matrix differs"):
        assert_mesh_mirrored(past)


def test_check_catches_oxide_node_without_mirror(met5_wide):
    mesh = met5_wide.shunt_mesh()
    leftmost = min(mesh.oxide)
    oxide = {node: weight for node, weight in mesh.oxide.items() if node != leftmost}
    with pytest.raises(AssertionError, match="has no mirror node"):
        assert_oxide_mirrored(dataclasses.replace(mesh, oxide=oxide))


def test_check_limit_on_oxide_pair_in_both_orders(met5_wide):
    mesh = met5_wide.shunt_mesh()
    columns = len(mesh.x_um)
    left, right = mesh.node(0, 1), mesh.node(0, columns - 2)
    largest = max(mesh.oxide.values())
    for node in (left, right):
        inside = dict(mesh.oxide)
        inside[node] += 0.5 * RELATIVE * largest
        assert_oxide_mirrored(dataclasses.replace(mesh, oxide=inside))

        past = dict(mesh.oxide)
        past[node] += 2 * RELATIVE * largest
        with pytest.raises(AssertionError, match=f"oxide on node {left} is"):
            assert_oxide_mirrored(dataclasses.replace(mesh, oxide=past))


def test_check_catches_oxide_node_below_surface(met5_wide):
    mesh = met5_wide.shunt_mesh()
    oxide = dict(mesh.oxide)
    oxide[mesh.node(1, 1)] = oxide[mesh.node(0, 1)]
    with pytest.raises(AssertionError, match="not on the surface row"):
        assert_oxide_mirrored(dataclasses.replace(mesh, oxide=oxide))


def test_check_limit_on_x_grid(met5_wide):
    mesh = met5_wide.shunt_mesh()
    largest = np.abs(mesh.x_um).max()

    inside = mesh.x_um.copy()
    inside[0] -= 0.5 * RELATIVE * largest
    assert_grid_mirrored(dataclasses.replace(mesh, x_um=inside))

    past = mesh.x_um.copy()
    past[0] -= 2 * RELATIVE * largest
    with pytest.raises(AssertionError, match="x grid differs"):
        assert_grid_mirrored(dataclasses.replace(mesh, x_um=past))


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda branches: [], "no branches"),
        (lambda branches: [(-1, None, 1.0, 1.0)] + branches, "outside"),
        (lambda branches: [(0, 10**9, 1.0, 1.0)] + branches, "outside"),
        (lambda branches: [(0, None, float("nan"), 1.0)] + branches, "not finite"),
    ],
)
def test_check_fails_on_garbled_branches(met5_wide, garble, message):
    mesh = met5_wide.shunt_mesh()
    with pytest.raises(AssertionError, match=message):
        nodal_matrices(dataclasses.replace(mesh, branches=garble(list(mesh.branches))))


def test_check_fails_on_empty_oxide(met5_wide):
    mesh = met5_wide.shunt_mesh()
    with pytest.raises(AssertionError, match="no oxide nodes"):
        assert_oxide_mirrored(dataclasses.replace(mesh, oxide={}))
