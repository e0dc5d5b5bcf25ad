import numpy as np
import pytest

from agate_ladder.charact import grid
from agate_ladder.spines import liberty
from agate_ladder.spines.liberty import LibertyError

CHAIN = "tests/cases/spine_chain.lib"
EXAMPLE = "tests/cases/agate_drivers_example.lib"


def test_cells_pins_and_tables_of_our_form():
    cells = liberty.read(CHAIN)
    assert sorted(cells) == ["agate_buf_2", "agate_inv_4"]
    inverter = cells["agate_inv_4"]
    assert inverter.capacitance == {"A": {"rise": 0.004, "fall": 0.0036}}
    arc = inverter.arc("A", "Y")
    assert arc.sense == "negative_unate" and arc.output_sense("rise") == "fall"
    table = arc.tables["cell_fall"]
    assert table.slews == (0.02, 0.22) and table.loads == (0.001, 0.021)
    assert np.array_equal(table.values, [[0.04, 0.07], [0.08, 0.13]])
    assert cells["agate_buf_2"].arc("A", "X").output_sense("fall") == "fall"


def test_a_pin_with_one_capacitance_takes_it_for_both_edges():
    cells = liberty.read(EXAMPLE)
    assert cells["agate_inv_1"].capacitance == {"A": {"rise": 0.0024, "fall": 0.0024}}
    assert len(cells["agate_nand2_1"].arcs) == 2


def test_lookup_is_the_characterisers_inside_the_axes():
    table = liberty.read(CHAIN)["agate_buf_2"].arc("A", "X").tables["cell_rise"]
    for slew, load in ((0.03, 0.004), (0.1, 0.011), (0.02, 0.001), (0.09, 0.0105)):
        assert table.lookup(slew, load, "x") == grid.lookup(table.slews, table.loads, table.values, slew, load)


@pytest.mark.parametrize("slew, load", [(0.1001, 0.005), (0.0199, 0.005), (0.05, 0.0111), (0.05, 0.00099)])
def test_a_lookup_just_past_either_end_of_either_axis_fails(slew, load):
    table = liberty.read(CHAIN)["agate_buf_2"].arc("A", "X").tables["cell_rise"]
    with pytest.raises(LibertyError, match="outside the table's axes"):
        table.lookup(slew, load, "pre_0")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read(tmp_path / "none.lib")


GARBLES = {
    "cut short": (lambda text: text[:len(text) // 2], "ends inside a group"),
    "time in ps": (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "not in ns"),
    "a row short": (lambda text: text.replace('"0.1, 0.2"', '"0.1"', 1), "not a table of 2 x 2"),
    "a word for a number": (lambda text: text.replace('"0.14, 0.26"', '"0.14, fast"', 1), "not a list of numbers"),
    "axes swapped": (lambda text: text.replace("variable_1 : input_net_transition", "variable_1 : swapped", 1),
                     "variables"),
    "no index": (lambda text: text.replace('index_1 ("0.02, 0.1") ;', "", 1), "needs one index_1"),
    "falling axis": (lambda text: text.replace('"0.02, 0.1"', '"0.1, 0.02"', 1), "does not rise"),
    "no capacitance": (lambda text: text.replace("rise_capacitance : 0.002 ;", "", 1).replace(
        "capacitance : 0.0022 ;", "", 1), "needs its capacitance"),
    "non-unate arc": (lambda text: text.replace("timing_sense : positive_unate", "timing_sense : non_unate"),
                      "unate sense"),
    "a table missing": (lambda text: text.replace("rise_transition (agate_delay_buf)", "rise_power (agate_delay_buf)"),
                        "0 rise_transition tables"),
}


@pytest.mark.parametrize("name", GARBLES)
def test_a_garbled_file_fails(tmp_path, name):
    garble, message = GARBLES[name]
    text = open(CHAIN).read()
    changed = garble(text)
    assert changed != text
    path = tmp_path / "garbled.lib"
    path.write_text(changed)
    with pytest.raises(LibertyError, match=message):
        liberty.read(path)


def test_a_cell_in_two_files_is_refused():
    with pytest.raises(LibertyError, match=r"cell agate_\w+ is in another file"):
        liberty.read_all([CHAIN, EXAMPLE])
