import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from agate_ladder import flow
from agate_ladder.charact import grid, logic
from agate_ladder.charact.bench import Job, Point, deck, window
from agate_ladder.charact.liberty import family, file_name, liberty_text
from agate_ladder.charact.logic import CharacterisationError, arcs
from agate_ladder.charact.tables import CellResult, characterise
from agate_ladder.spines import macros
from agate_ladder.spines.macros import Macro, Spine, SpineError
from tests.test_charact import STAND_IN_CORNER, STAND_INS

BUFFER = "agate_spine_met5_w4_l8000_buf_8"
INVERTER = "agate_spine_met1_w0p14_l500_inv_2"


# names and logic

def test_a_macro_is_named_after_its_line_length_and_driver():
    assert macros.macro_name("met5", 4.0, 8000.0, "agate_buf_8") == BUFFER
    assert macros.macro_name("met1", 0.14, 500.0, "agate_inv_2") == INVERTER
    assert macros.macro_name("met5", 1.6, 2000.0, "agate_buf_32") == "agate_spine_met5_w1p6_l2000_buf_32"
    with pytest.raises(SpineError):
        macros.macro_name("met5", 1.6, 2000.0, "agate_inv_32")
    with pytest.raises(SpineError):
        macros.macro_name("met1", 0.14, 500.0, "agate_nand2_1")


def test_the_driver_comes_from_the_end_of_the_name():
    assert logic.spine_driver(BUFFER) == "agate_buf_8"
    assert logic.spine_driver(INVERTER) == "agate_inv_2"
    assert logic.spine_driver("agate_spine_met5_w1p6_l2000_buf_32") == "agate_buf_32"
    assert logic.drive("agate_spine_met5_w1p6_l2000_buf_16") == 16
    for name in ("agate_spine_met5_w4_l8000_buf_3", "agate_spine_met5_w4_l8000_inv_16", "agate_spine_met5_w4_buf_8", "agate_spine_met5_w4_l8000_nand2_1"):
        with pytest.raises(CharacterisationError, match="spine macro name"):
            logic.spine_driver(name)


def test_a_macro_has_its_drivers_input_and_logic_with_y_at_the_far_end():
    assert logic.pins(BUFFER) == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert logic.function(BUFFER) == "A" and logic.function(INVERTER) == "!A"
    assert arcs(BUFFER)[0].sense == "positive_unate" and arcs(INVERTER)[0].sense == "negative_unate"
    assert arcs(INVERTER)[0].output == "Y"
    assert logic.area_um2(BUFFER) == logic.area_um2("agate_buf_8")
    assert logic.drive(BUFFER) == 8
    with pytest.raises(CharacterisationError, match="comes with its job"):
        logic.netlist_lines(BUFFER)


def test_a_macro_goes_into_the_spines_library_alone():
    assert family([BUFFER, INVERTER]) == "agate_spines"
    assert file_name(STAND_IN_CORNER, family([BUFFER])) == "agate_spines__tt_025C_1v80.lib"
    with pytest.raises(CharacterisationError, match="mixes"):
        family([BUFFER, "agate_buf_8"])


# the sample

SAMPLE = """[spines]
ci = [{layer = "met5", width = 4.0, length = 8000.0, driver = "agate_buf_8"},
      {layer = "met1", width = "min", length = 500.0, driver = "agate_buf_2"}]
default = [{layer = "met5", width = 4.0, length = 8000.0, driver = "agate_buf_8"}]
with_driven = ["default"]
"""


def sample(tmp_path, text=SAMPLE):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path


def test_the_sampled_spines_and_whether_every_driven_point_is_built(tmp_path):
    found, driven = macros.read_spines("ci", sample(tmp_path))
    assert found == [Spine("met5", 4.0, 8000.0, "agate_buf_8"), Spine("met1", "min", 500.0, "agate_buf_2")]
    assert not driven
    assert macros.read_spines("default", sample(tmp_path))[1]


@pytest.mark.parametrize("old, new", [('driver = "agate_buf_2"', 'driver = "agate_nand2_1"'),
                                      ('length = 500.0', 'length = -500.0'),
                                      ('width = "min"', 'width = "narrow"'),
                                      ('width = "min", ', ''),
                                      ('length = 500.0', 'length = 500.0, type = "I"'),
                                      ('{layer = "met1", width = "min", length = 500.0, driver = "agate_buf_2"}',
                                       '{layer = "met5", width = 4.0, length = 8000.0, driver = "agate_buf_8"}'),
                                      ('with_driven = ["default"]', 'with_driven = "default"')])
def test_a_garbled_spine_list_fails(tmp_path, old, new):
    assert old in SAMPLE
    with pytest.raises(SpineError):
        macros.read_spines("ci", sample(tmp_path, SAMPLE.replace(old, new)))


def test_a_missing_spine_list_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no entry nokit"):
        macros.read_spines("nokit", sample(tmp_path))


def test_every_driven_point_of_a_studied_line():
    lines = [flow.LineSpec("met1", "min"), flow.LineSpec("met5", "min", study=False)]
    found = macros.driven_spines(lines, [500.0], "agate_inv_8")
    assert Spine("met1", "min", 700.0, "agate_inv_2") in found and Spine("met1", "min", 6000.0, "agate_buf_4") in found
    assert Spine("met1", "min", 500.0, "agate_inv_8") in found
    assert len(found) == 9 and all(spine.layer == "met1" for spine in found)


def test_a_spine_holds_the_minimum_width_or_its_own():
    record = SimpleNamespace(min_width_um=0.14)
    narrow = SimpleNamespace(layer="met1", width_um=0.14, record=record)
    wide = SimpleNamespace(layer="met1", width_um=4.0, record=record)
    assert Spine("met1", "min", 500.0, "agate_buf_2").holds(narrow)
    assert not Spine("met1", "min", 500.0, "agate_buf_2").holds(wide)
    assert Spine("met1", 4.0, 500.0, "agate_buf_2").holds(wide)
    assert not Spine("met5", 4.0, 500.0, "agate_buf_2").holds(wide)


# the macro's netlists and window

LADDER = SimpleNamespace(name="agate_ladder_test", resistance_ohm=800.0, capacitance_f=400e-15, text="\n".join(
    [".subckt agate_ladder_test near far ref"]
    + [f"R{k} {'near' if k == 0 else f'n{k}'} {'far' if k == 3 else f'n{k + 1}'} 200" for k in range(4)]
    + [f"C{k} {'far' if k == 3 else f'n{k + 1}'} ref 100f" for k in range(4)] + [".ends agate_ladder_test"]) + "\n")
FINE = SimpleNamespace(subcircuit_name="agate_fine_test",
                       subcircuit=lambda: ".subckt agate_fine_test near far ref\nR1 near far 800\nC1 far ref 400f\n.ends\n")


def macro(name="agate_spine_test_w1_l1_buf_2", driver="agate_buf_2"):
    return Macro(name, Spine("met1", "min", 1.0, driver), "tt", STAND_IN_CORNER, LADDER, FINE, None)


def test_the_macro_wraps_the_driver_and_the_ladder_for_the_characteriser():
    lines = macro().netlist_lines()
    assert any(line.startswith(".include ") and line.endswith("cells/agate_buf_2.spice") for line in lines)
    assert ".subckt agate_spine_test_w1_l1_buf_2 A VGND VNB VPB VPWR Y" in lines
    assert "Xdriver A VGND VNB VPB VPWR near agate_buf_2" in lines
    assert "Xline near Y VGND agate_ladder_test" in lines
    assert macro().line == (800.0, 400e-15)


def test_signoffs_netlist_holds_the_driver_by_include_and_the_fine_line():
    text = macro().reference_text()
    assert ".subckt agate_fine_test near far ref" in text and "Xline near Y VGND agate_fine_test" in text
    assert "agate_ladder_test" not in text
    assert any(line.startswith(".include ") for line in text.splitlines())


def test_the_window_holds_the_lines_elmore_time_constant():
    point = Point(arcs("agate_buf_8")[0], 0.06, 0.01)
    # 20 kohm / 8 into 10 fF, 8 x 2 fF of its own and 1 pF of line, and 100 ohm into 0.5 pF and 10 fF:
    # 2500 x 1.026e-12 + 100 x 0.51e-12 = 2.616e-9 s, twelve times over after the ramp of 0.1 ns
    found = window("agate_buf_8", point, (100.0, 1e-12))
    assert found.ramp_s == pytest.approx(0.1e-9)
    assert found.half_s == pytest.approx(0.1e-9 + 12 * 2.616e-9)
    assert window("agate_buf_8", point) == window("agate_buf_8", point, ())
    assert window("agate_buf_8", point).half_s == pytest.approx(0.1e-9 + max(0.5e-9, 12 * 2500 * 26e-15))


def test_the_macro_deck_holds_its_own_netlist():
    job = Job(macro().name, "tt", STAND_IN_CORNER, STAND_INS, macro().netlist_lines(), macro().line)
    text = deck(job, [Point(arcs(job.cell)[0], 0.05, 0.001)], "test")
    assert "Xcell a vgnd vnb vpb vpwr y agate_spine_test_w1_l1_buf_2" in text
    assert "Xline near Y VGND agate_ladder_test" in text


def test_a_macro_is_slower_than_its_driver_alone(tmp_path):
    found = macro()
    common = dict(points=2, rounds=0, models=STAND_INS)
    alone = characterise("agate_buf_2", "tt", STAND_IN_CORNER, 0.02, 0.5, tmp_path / "alone", **common)
    spine = characterise(found.name, "tt", STAND_IN_CORNER, 0.02, 0.5, tmp_path / "spine", netlist=found.netlist_lines(),
                         line=found.line, **common)
    assert spine.output == "Y" and spine.arcs[0].sense == "positive_unate"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert np.all(spine.tables["A"][name] > alone.tables["A"][name] + 0.05), name


# axes

def driver_result(cell, transition, capacitance, corner_name="tt"):
    slews, loads = (0.01, 0.1, 1.0), (0.0005, 0.01, 0.1)
    tables = {name: np.full((3, 3), 0.1) for name in grid.TIMING_TABLES + grid.POWER_TABLES}
    tables["rise_transition"] = np.array([[transition * (1 + slew + load) for load in loads] for slew in slews])
    found = arcs(cell)
    return CellResult(cell=cell, corner_name=corner_name, corner=STAND_IN_CORNER, function=logic.function(cell),
                      arcs=found, slews=slews, loads=loads, tables={arc.pin: tables for arc in found},
                      capacitance={arc.pin: (capacitance, capacitance * 0.9) for arc in found},
                      leakage=(("!A", 0.01), ("A", 0.02)), worst=grid.MidpointError(found[0].pin, "cell_rise", 0.1, 0.01, 0.1, 0.1),
                      past=(), rounds=0, run_seconds=(), seconds=0.0)


def test_the_axes_reach_the_largest_transition_and_four_receiver_pins_in_any_order():
    slow = driver_result("agate_inv_1", 0.5, 0.002)
    fast = driver_result("agate_buf_8", 0.1, 0.004)
    receiver = driver_result("agate_inv_4", 0.2, 0.008)
    for results in ([slow, fast, receiver], [receiver, fast, slow]):
        found = macros.axes("agate_buf_8", ["agate_inv_4"], {"tt": results})
        # 0.5 x (1 + 1.0 + 0.004) ns at the end of agate_inv_1's slew axis into agate_buf_8's pin
        assert found.slew_ns == pytest.approx(1.1) and found.driven_by == "agate_inv_1 at tt"
        assert found.load_pf == pytest.approx(0.034)
    other = driver_result("agate_inv_4", 0.2, 0.0095, "ss")
    assert macros.axes("agate_buf_8", ["agate_inv_4"], {"tt": [slow, fast, receiver], "ss": [fast, other]}).load_pf \
        == pytest.approx(0.04)
    # a corner whose library lacks the driver is passed over
    assert macros.axes("agate_buf_8", ["agate_inv_4"], {"tt": [slow, fast, receiver], "ss": [other]}).load_pf \
        == pytest.approx(0.034)


def test_axes_without_the_driver_or_past_a_cells_loads_fail():
    with pytest.raises(SpineError, match="agate_buf_8 at tt is not in it"):
        macros.axes("agate_buf_8", ["agate_inv_4"], {"tt": [driver_result("agate_inv_4", 0.2, 0.008)]})
    with pytest.raises(SpineError, match="outside its load axis"):
        macros.largest_transition_ns(driver_result("agate_inv_1", 0.5, 0.002), 0.2)


# the library

def macro_result(name, past=()):
    result = driver_result(name, 1.0, 0.003)
    return dataclasses.replace(result, past=past)


def test_pin_a_takes_its_drivers_capacitances():
    driver = driver_result("agate_buf_8", 0.1, 0.004)
    found = macros.library_result(macro_result(BUFFER), driver)
    assert found.capacitance == driver.capacitance and found.cell == BUFFER
    with pytest.raises(SpineError, match="not the driver"):
        macros.library_result(macro_result(BUFFER), driver_result("agate_buf_2", 0.1, 0.004))
    assert "capacitance : 0.004 ;" in liberty_text([found], "tt", STAND_IN_CORNER, "0123abcd")


def test_a_macro_past_the_bound_listed_or_without_its_driver_is_left_out():
    missed = grid.MidpointError("A", "cell_rise", 0.1, 0.01, 1.0, 1.2)
    found = {"tt": [macro_result(BUFFER), macro_result("agate_spine_met5_w4_l500_buf_8", past=(missed,)),
                    macro_result("agate_spine_met5_w4_l700_buf_8"), macro_result(INVERTER)]}
    library = {"tt": [driver_result("agate_buf_8", 0.1, 0.004)]}
    rows = {"spines:liberty:agate_spine_met5_w4_l700_buf_8/tt/present": "a reason of words"}
    written, left_out = macros.chosen(found, library, rows)
    assert [result.cell for result in written["tt"]] == [BUFFER]
    reasons = {result.cell: reason for result, reason in left_out}
    assert "charact:agate_spine_met5_w4_l500_buf_8:tt" in reasons["agate_spine_met5_w4_l500_buf_8"]
    assert "stands on the pending list" in reasons["agate_spine_met5_w4_l700_buf_8"]
    assert "agate_inv_2 is not in the drivers' library" in reasons[INVERTER]
