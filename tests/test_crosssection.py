import re

import numpy as np
import pytest

from agate_ladder.line import crosssection, decks
from agate_ladder.line.crosssection import EPS0, CrossSection, graded_sizes, skin_depth_um


def test_graded_sizes_keep_first_and_ratio():
    sizes = graded_sizes(4.0, 0.24, 1.5)
    assert sizes.sum() == pytest.approx(4.0)
    assert sizes[0] <= 0.24 and sizes[-1] <= 0.24
    assert np.all(sizes[1:] / sizes[:-1] <= 1.5 + 1e-12)
    assert len(graded_sizes(0.14, 0.27, 1.5, least=3)) >= 3


def test_filaments_tile_each_conductor(met5_wide):
    filaments = met5_wide.filaments()
    for part, (x0, x1, z0, z1) in met5_wide.conductor_boxes().items():
        area = sum(f.area_m2 for f in filaments if f.part == part)
        assert area == pytest.approx((x1 - x0) * (z1 - z0) * 1e-12, rel=1e-12)
    silicon = sum(f.area_m2 for f in filaments if f.part == "silicon")
    assert silicon == pytest.approx(crosssection.SILICON_WIDTH_UM * crosssection.SILICON_DEPTH_UM * 1e-12, rel=1e-12)


def test_surface_filaments_within_half_skin_depth(met5_wide):
    half_depth = skin_depth_um(met5_wide.record.resistivity_ohm_m) / 2
    signal = [f.box for f in met5_wide.filaments() if f.part == "signal"]
    left = min(box[0] for box in signal)
    edge_cells = [box for box in signal if box[0] == left]
    assert all(box[1] - box[0] <= half_depth + 1e-12 for box in edge_cells)


def test_returns_at_twice_minimum_spacing(met5_wide):
    boxes = met5_wide.conductor_boxes()
    gap = boxes["signal"][0] - boxes["return_left"][1]
    assert gap == pytest.approx(2 * 1.6)


def test_oxide_weights_sum_to_oxide_capacitance(met1, met5_wide):
    for section in (met1, met5_wide):
        mesh = section.shunt_mesh()
        assert sum(mesh.oxide.values()) == pytest.approx(section.oxide_f_per_m, rel=1e-12)


def test_met5_spine_capacitance_by_hand(met5_wide):
    # 6.32 x 4 + 2 x 38.85 + 2 x 155 / (3.2 + 0.5) aF/um
    expected = (6.32 * 4 + 2 * 38.85 + 2 * 155 / 3.7) * 1e-12
    assert met5_wide.oxide_f_per_m + met5_wide.sidewall_f_per_m == pytest.approx(expected, rel=1e-12)


def test_effective_oxide_height_by_hand(met5_wide):
    # eps0 x 4.1 x 4 um over 102.98 aF/um
    assert met5_wide.effective_oxide_height_um == pytest.approx(8.8541878128e-12 * 4.1 * 4e-6 / 102.98e-12 * 1e6, rel=1e-6)
    assert met5_wide.area_oxide_height_um == pytest.approx(8.8541878128e-12 * 4.1 / 6.32e-6 * 1e6, rel=1e-6)


def test_silicon_branch_time_constant_in_the_deck(met1):
    # one mesh branch as written: R x C must be the silicon's eps / sigma (11.9 eps0 x 0.1 ohm m)
    deck = decks.shunt_deck(met1)
    resistance = float(re.search(r"^Rsi0 \S+ \S+ (\S+)$", deck, re.M).group(1))
    capacitance = float(re.search(r"^Csi0 \S+ \S+ (\S+)$", deck, re.M).group(1))
    assert resistance * capacitance == pytest.approx(11.9 * EPS0 * 0.1, rel=1e-9)


def test_sidewall_follows_magic_offset(nominal):
    section = CrossSection(nominal["met1"], 0.14)
    assert section.sidewall_f_per_m == pytest.approx(2 * 44 / (0.28 + 0.25) * 1e-12)
