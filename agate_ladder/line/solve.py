"""The series and shunt networks of one segment solved directly in NumPy."""

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg



def loop_impedance(section, frequencies):
    """R + jwL per metre of the filament network, signal against all returns."""
    filaments, inductance = section.series_network()
    resistance = np.diag([filament.resistance_per_m for filament in filaments])
    signal = np.array([filament.group == "signal" for filament in filaments], dtype=float)
    groups = np.column_stack([signal, 1 - signal])
    found = []
    for frequency in np.atleast_1d(frequencies):
        admittance = np.linalg.inv(resistance + 2j * np.pi * frequency * inductance)
        reduced = groups.T @ admittance @ groups
        voltages = np.linalg.solve(reduced, [1.0, -1.0])
        found.append(voltages[0] - voltages[1])
    return np.array(found)


def shunt_admittance(section, frequencies):
    """G + jwC per metre of the oxide, sidewall and silicon mesh, seen from the signal."""
    mesh = section.shunt_mesh()
    count = mesh.node_count
    found = []
    for frequency in np.atleast_1d(frequencies):
        omega = 2 * np.pi * frequency
        rows, columns, values = [], [], []

        def stamp(a, b, admittance):
            rows.append(a)
            columns.append(a)
            values.append(admittance)
            if b is not None:
                rows.extend([b, a, b])
                columns.extend([b, b, a])
                values.extend([admittance, -admittance, -admittance])

        for node_a, node_b, conductance, capacitance in mesh.branches:
            stamp(node_a, node_b, conductance + 1j * omega * capacitance)
        drive = np.zeros(count, dtype=complex)
        for node, capacitance in mesh.oxide.items():
            stamp(node, None, 1j * omega * capacitance)
            drive[node] += 1j * omega * capacitance
        matrix = sparse.csc_matrix((values, (rows, columns)), shape=(count, count))
        surface = sparse_linalg.spsolve(matrix, drive)

        oxide = sum(1j * omega * capacitance * (1 - surface[node]) for node, capacitance in mesh.oxide.items())
        found.append(oxide + 1j * omega * mesh.sidewall_f_per_m)
    return np.array(found)
