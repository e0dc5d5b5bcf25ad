"""The shielded spine of one layer: signal, two VSS returns, oxide and lossy silicon."""

from dataclasses import dataclass, field

import numpy as np

from ..kit import LayerRecord
from .inductance import MU0, partial_inductance

EPS0 = 8.8541878128e-12

# paper, section II, Fig. 2
OXIDE_PERMITTIVITY = 4.1
SILICON_PERMITTIVITY = 11.9
SILICON_RESISTIVITY_OHM_M = 0.1

# slab size and meshing are ours
SILICON_WIDTH_UM = 200.0
SILICON_DEPTH_UM = 100.0
TOP_FREQUENCY_HZ = 40e9
FILAMENT_RATIO = 1.5
SILICON_FILAMENT_RATIO = 3.0
MESH_RATIO = 1.25
RETURN_SPACING_FACTOR = 2.0


def skin_depth_um(resistivity_ohm_m, frequency_hz=TOP_FREQUENCY_HZ):
    return np.sqrt(resistivity_ohm_m / (np.pi * frequency_hz * MU0)) * 1e6


def graded_sizes(length, first, ratio, largest=np.inf, both_ends=True, least=2):
    """Cell sizes over a length, at most `first` at the fine end(s), growing by at most `ratio`."""
    half = []
    size = first
    goal = length / 2 if both_ends else length
    while sum(half) < goal or len(half) * (2 if both_ends else 1) < least:
        half.append(min(size, largest))
        size *= ratio
    sizes = np.array(half + half[::-1] if both_ends else half)
    return sizes * (length / sizes.sum())


def graded_points(start, stop, first, ratio, largest=np.inf, both_ends=True, least=2):
    sizes = graded_sizes(stop - start, first, ratio, largest, both_ends, least)
    return start + np.concatenate([[0.0], np.cumsum(sizes)])


@dataclass(frozen=True)
class Filament:
    group: str            # "signal" or "return"
    part: str             # signal, return_left, return_right, silicon
    box: tuple            # x0, x1, z0, z1 in µm
    resistivity: float    # ohm m

    @property
    def area_m2(self):
        x0, x1, z0, z1 = self.box
        return (x1 - x0) * (z1 - z0) * 1e-12

    @property
    def resistance_per_m(self):
        return self.resistivity / self.area_m2


@dataclass
class ShuntMesh:
    """Finite-difference mesh of the silicon; node indices are row-major over (depth, x)."""

    x_um: np.ndarray            # node columns, ends are grounded sides
    z_um: np.ndarray            # node rows from the surface down, last is the grounded bottom
    branches: list = field(default_factory=list)      # (node_a, node_b or None for ground, conductance S/m, capacitance F/m)
    oxide: dict = field(default_factory=dict)         # surface node -> F/m from the signal
    sidewall_f_per_m: float = 0.0                     # both returns together

    def node(self, row, column):
        return row * (len(self.x_um) - 2) + (column - 1)

    @property
    def node_count(self):
        return (len(self.z_um) - 1) * (len(self.x_um) - 2)


@dataclass(frozen=True)
class CrossSection:
    record: LayerRecord
    width_um: float

    @property
    def layer(self):
        return self.record.layer

    @property
    def name(self):
        return f"{self.record.layer}_w{self.width_um:g}"

    @property
    def spacing_um(self):
        return RETURN_SPACING_FACTOR * self.record.min_spacing_um

    @property
    def bottom_um(self):
        return self.record.height_um

    @property
    def top_um(self):
        return self.record.height_um + self.record.thickness_um

    def conductor_boxes(self):
        half = self.width_um / 2
        pitch = self.width_um + self.spacing_um
        z0, z1 = self.bottom_um, self.top_um
        return {
            "signal": (-half, half, z0, z1),
            "return_left": (-half - pitch, half - pitch, z0, z1),
            "return_right": (-half + pitch, half + pitch, z0, z1),
        }

    # shunt quantities per unit length
    @property
    def oxide_area_f_per_m(self):
        return self.record.area_cap_af_per_um2 * self.width_um * 1e-12

    @property
    def oxide_perimeter_f_per_m(self):
        """One edge."""
        return self.record.perimeter_cap_af_per_um * 1e-12

    @property
    def oxide_f_per_m(self):
        return self.oxide_area_f_per_m + 2 * self.oxide_perimeter_f_per_m

    @property
    def sidewall_f_per_m(self):
        """Both returns."""
        return 2 * self.record.sidewall_af_per_um(self.spacing_um) * 1e-12

    @property
    def effective_oxide_height_um(self):
        return EPS0 * OXIDE_PERMITTIVITY * self.width_um * 1e-6 / self.oxide_f_per_m * 1e6

    @property
    def area_oxide_height_um(self):
        """The oxide height that the area capacitance alone implies."""
        return EPS0 * OXIDE_PERMITTIVITY / (self.record.area_cap_af_per_um2 * 1e-6) * 1e6

    # series branch
    def filaments(self, ratio=FILAMENT_RATIO):
        delta = skin_depth_um(self.record.resistivity_ohm_m)
        found = []
        for part, (x0, x1, z0, z1) in self.conductor_boxes().items():
            xs = graded_points(x0, x1, delta / 2, ratio, least=3)
            zs = graded_points(z0, z1, delta / 2, ratio, least=3)
            group = "signal" if part == "signal" else "return"
            for i in range(len(xs) - 1):
                for k in range(len(zs) - 1):
                    found.append(Filament(group, part, (xs[i], xs[i + 1], zs[k], zs[k + 1]), self.record.resistivity_ohm_m))
        return found + self.silicon_filaments()

    def silicon_filaments(self, ratio=SILICON_FILAMENT_RATIO):
        # the silicon carries little of the loop current, so coarse cells do
        first = max(self.width_um, self.bottom_um)
        outer = graded_points(0.0, SILICON_WIDTH_UM / 2, first, ratio, both_ends=False)
        xs = np.concatenate([-outer[::-1], outer[1:]])
        zs = -graded_points(0.0, SILICON_DEPTH_UM, first, ratio, both_ends=False)
        found = []
        for i in range(len(xs) - 1):
            for k in range(len(zs) - 1):
                found.append(Filament("return", "silicon", (xs[i], xs[i + 1], zs[k + 1], zs[k]), SILICON_RESISTIVITY_OHM_M))
        return found

    def reference_length_um(self):
        """Larger than the whole cross-section, so the partial inductance matrix is positive definite."""
        return 10 * np.hypot(SILICON_WIDTH_UM, SILICON_DEPTH_UM + self.top_um)

    def series_network(self):
        """The filaments and their partial inductance matrix in H/m."""
        filaments = self.filaments()
        return filaments, partial_inductance([filament.box for filament in filaments], self.reference_length_um())

    # shunt branch
    def shunt_mesh(self, ratio=MESH_RATIO):
        half = self.width_um / 2
        first = min(self.width_um, self.bottom_um) / 8
        inner = graded_points(0.0, half, first, ratio)
        outer = graded_points(half, SILICON_WIDTH_UM / 2, first, ratio, both_ends=False)
        right = np.concatenate([inner, outer[1:]])
        x = np.concatenate([-right[::-1], right[1:]])
        z = graded_points(0.0, SILICON_DEPTH_UM, first, ratio, both_ends=False)
        mesh = ShuntMesh(x_um=x, z_um=z)

        sigma = 1 / SILICON_RESISTIVITY_OHM_M
        epsilon = EPS0 * SILICON_PERMITTIVITY
        columns, rows = len(x), len(z)
        dx, dz = np.diff(x), np.diff(z)

        def dual_width(column):
            return 0.5 * (dx[column - 1] + dx[column])

        def dual_height(row):
            return 0.5 * dz[0] if row == 0 else 0.5 * (dz[row - 1] + dz[row])

        def inside(row, column):
            return row < rows - 1 and 0 < column < columns - 1

        for row in range(rows - 1):
            for column in range(1, columns - 1):
                here = mesh.node(row, column)
                # lateral branch to the right
                shape = dual_height(row) / dx[column]
                right_node = mesh.node(row, column + 1) if inside(row, column + 1) else None
                mesh.branches.append((here, right_node, sigma * shape, epsilon * shape))
                if column == 1:
                    shape = dual_height(row) / dx[0]
                    mesh.branches.append((here, None, sigma * shape, epsilon * shape))
                # vertical branch downward
                shape = dual_width(column) / dz[row]
                below = mesh.node(row + 1, column) if inside(row + 1, column) else None
                mesh.branches.append((here, below, sigma * shape, epsilon * shape))

        weights = self._oxide_weights(x)
        for column in range(1, columns - 1):
            if weights[column] > 0:
                mesh.oxide[mesh.node(0, column)] = weights[column]
        mesh.sidewall_f_per_m = self.sidewall_f_per_m
        return mesh

    def _oxide_weights(self, x):
        """Oxide capacitance on each surface node, F/m: the area part under the signal and each
        perimeter part decaying from its edge over one layer height."""
        half = self.width_um / 2
        decay = self.bottom_um
        lower = np.concatenate([[x[0]], 0.5 * (x[:-1] + x[1:])])
        upper = np.concatenate([0.5 * (x[:-1] + x[1:]), [x[-1]]])

        under = np.clip(np.minimum(upper, half) - np.maximum(lower, -half), 0.0, None)
        weights = self.oxide_area_f_per_m * under / self.width_um

        def fringe(distance_from, distance_to):
            return np.exp(-distance_from / decay) - np.exp(-distance_to / decay)

        right_lo = np.clip(lower - half, 0.0, None)
        right_hi = np.clip(upper - half, 0.0, None)
        left_lo = np.clip(-half - upper, 0.0, None)
        left_hi = np.clip(-half - lower, 0.0, None)
        shares = fringe(right_lo, right_hi) + fringe(left_lo, left_hi)
        weights = weights + self.oxide_perimeter_f_per_m * shares

        # end nodes are grounded sides; fold their small tail into the outermost free nodes
        weights[1] += weights[0]
        weights[-2] += weights[-1]
        weights[0] = weights[-1] = 0.0
        return weights * (self.oxide_f_per_m / weights.sum())
