import math
from types import SimpleNamespace

import numpy as np
import pytest

from agate_ladder import flow
from agate_ladder.kit import read_layers
from agate_ladder.line.crosssection import CrossSection
from agate_ladder.timing import solver
from agate_ladder.views import rc
from agate_ladder.views.ladder import LadderError
from agate_ladder.views.rc import RcError, RcPart


def data(capacitance_f_per_m):
    # loop R at 50 MHz far from w / sheet resistance, so that taking it by mistake shows
    return SimpleNamespace(capacitance=np.array([capacitance_f_per_m, 0.5 * capacitance_f_per_m]),
                           resistance=np.array([5e6, 9e6]))


def part(**changes):
    values = dict(line="met1_w0.14", layer="met1", width_um=0.14, length_um=8000.0, cells=32, corner="tt",
                  ohm_per_um=0.88, farad_per_um=0.2e-15)
    values.update(changes)
    return RcPart(**values)


# part from the kit

def test_rc_part_takes_sheet_resistance_over_width_and_c_at_50_mhz(nominal):
    record = nominal["met1"]
    found = rc.rc_part(CrossSection(record, 0.14), data(2e-10), 8000, 32, "tt")
    # 0.125 ohm/sq at 30 C taken to 25 C is 0.12301 ohm/sq, over 0.14 um 0.87867 ohm/um
    assert found.ohm_per_um == pytest.approx(record.wire_sheet_ohm / 0.14, rel=1e-15)
    assert found.ohm_per_um == pytest.approx(0.8786720848, rel=1e-9)
    assert found.farad_per_um == pytest.approx(0.2e-15, rel=1e-15)
    assert found.resistance_ohm == pytest.approx(7029.376679, rel=1e-9)
    assert found.capacitance_f == pytest.approx(1.6e-12, rel=1e-15)
    assert (found.line, found.layer, found.width_um, found.length_um, found.cells) == ("met1_w0.14", "met1", 0.14, 8000.0, 32)
    assert found.name == "agate_rc_met1_w0p14_l8000_n32_tt"


def test_rc_part_of_a_line_spec_follows_the_corner_temperature(nominal):
    hot = flow.LineSpec("met1", "min").section(read_layers("nominal", 100.0))
    cold = flow.LineSpec("met1", "min").section(nominal)
    assert rc.rc_part(hot, data(2e-10), 500.0, 2, "ss").ohm_per_um > rc.rc_part(cold, data(2e-10), 500.0, 2, "tt").ohm_per_um


@pytest.mark.parametrize("label", ["width_um", "length_um", "ohm_per_um", "farad_per_um"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, True, "1.0"])
def test_rc_part_refuses_a_value_that_is_not_positive_and_finite(label, value):
    with pytest.raises(RcError):
        part(**{label: value})


@pytest.mark.parametrize("cells", [0, -2, 2.5, True, None])
def test_rc_part_refuses_a_bad_cell_count(cells):
    with pytest.raises(LadderError):
        part(cells=cells)


def test_rc_part_with_garbled_data_fails(met1):
    with pytest.raises(RcError):
        rc.rc_part(met1, data(math.nan), 500.0, 2, "tt")
    with pytest.raises(RcError):
        rc.rc_part(met1, data(-2e-10), 500.0, 2, "tt")


# subcircuit

@pytest.mark.parametrize("cells", [1, 2, 32])
def test_subcircuit_is_n_pi_cells_with_half_cells_at_the_ends(cells):
    found = part(cells=cells)
    netlist = solver.parse_subcircuit(rc.subcircuit(found))
    assert netlist.name == found.name
    resistors = [element for element in netlist.elements if element.kind == "R"]
    capacitors = [element for element in netlist.elements if element.kind == "C"]
    assert (len(resistors), len(capacitors)) == (cells, cells + 1)
    assert sum(element.value for element in resistors) == pytest.approx(found.resistance_ohm, rel=1e-12)
    assert sum(element.value for element in capacitors) == pytest.approx(found.capacitance_f, rel=1e-12)
    by_node = {element.nodes[0]: element.value for element in capacitors}
    assert {element.nodes[1] for element in capacitors} == {"ref"}
    assert by_node["near"] == by_node["far"] == pytest.approx(found.cell_capacitance_f / 2, rel=1e-15)
    for k in range(1, cells):
        assert by_node[f"n{k}"] == pytest.approx(found.cell_capacitance_f, rel=1e-15)
    # the resistors chain near to far
    chain = ["near"] + [f"n{k}" for k in range(1, cells)] + ["far"]
    assert [element.nodes for element in resistors] == list(zip(chain, chain[1:]))


# first moment of the wire

def test_first_moment_of_a_uniform_line_matches_the_closed_form(nominal):
    # met1 at 0.14 um, 8000 um, 32 cells, C 0.2 fF/um, C_L 8.2 fF:
    # R = 0.878672 ohm/um x 8000 = 7029.377 ohm, C = 1.6 pF
    # R C / 2 = 7029.377 x 0.8 pF = 5623.501 ps
    # R C_L   = 7029.377 x 8.2 fF = 57.641 ps, so 5681.142 ps in all.
    # The ladder is exact, not a limit: sum k (R/N) c_k = (R C / N^2) (N (N - 1) / 2 + N / 2) = R C / 2.
    found = rc.rc_part(CrossSection(nominal["met1"], 0.14), data(2e-10), 8000.0, 32, "tt")
    resistance, capacitance = found.resistance_ohm, found.capacitance_f
    closed = resistance * capacitance / 2 + resistance * 8.2e-15
    assert closed == pytest.approx(5681.142e-12, rel=1e-6)
    assert rc.first_moment_s(found, 8.2e-15) == pytest.approx(closed, rel=1e-9)


def test_first_moment_of_two_cells_against_a_hand_calculation():
    # 1000 um at 0.5 ohm/um and 0.2 fF/um in 2 cells: 250 ohm a cell, nodes of 50, 100 and 50 fF,
    # and 10 fF of receiver at the far end.
    # cell 1 sees 100 + 50 + 10 = 160 fF downstream, 250 x 160 fF = 40 ps
    # cell 2 sees 50 + 10 = 60 fF, 250 x 60 fF = 15 ps, so 55 ps in all
    found = part(length_um=1000.0, cells=2, ohm_per_um=0.5)
    assert rc.first_moment_s(found, 10e-15) == pytest.approx(55e-12, rel=1e-12)


@pytest.mark.parametrize("cells", [1, 2, 7, 128])
def test_first_moment_does_not_depend_on_the_cell_count(cells):
    found = part(cells=cells)
    closed = found.resistance_ohm * (found.capacitance_f / 2 + 5e-15)
    assert rc.first_moment_s(found, 5e-15) == pytest.approx(closed, rel=1e-9)


def test_first_moment_matches_the_solver_on_the_written_subcircuit():
    # the solver's first moment holds the source resistance too, R_s (C + C_L)
    found = part(cells=8, length_um=2000.0)
    system = solver.build(solver.parse_subcircuit(rc.subcircuit(found)), 1670.0, 8.2e-15)
    source = 1670.0 * (found.capacitance_f + 8.2e-15)
    assert rc.first_moment_s(found, 8.2e-15) + source == pytest.approx(solver.elmore_delay(system), rel=1e-9)


def test_first_moment_without_a_receiver_is_half_rc():
    found = part()
    assert rc.first_moment_s(found, 0.0) == pytest.approx(found.resistance_ohm * found.capacitance_f / 2, rel=1e-12)
    assert rc.first_moment_s(found, 0) == rc.first_moment_s(found, np.float32(0.0)) == rc.first_moment_s(found, 0.0)


@pytest.mark.parametrize("receiver", [-1e-18, -8.2e-15, math.nan, math.inf, -math.inf, None, "8.2e-15", True])
def test_first_moment_refuses_a_negative_or_missing_receiver(receiver):
    with pytest.raises(RcError, match="receiver"):
        rc.first_moment_s(part(), receiver)


