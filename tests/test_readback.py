import math
import re
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from agate_ladder import driven_bench, ladder_bench, study
from agate_ladder.extract.lumped import LumpedCell
from agate_ladder.timing import farend
from agate_ladder.timing.farend import Comparison, FarEndError, Plan
from agate_ladder.views import ladder, readback
from agate_ladder.views.readback import ReadbackError

# Elements of met5 at 4 um, tt, rounded to five digits, as in the writer's tests.
TYPE_I = LumpedCell("I", 18042.0, 4.2481e-7, 26186.0, 2.4019e-7, 1.8676e-10, 5.5197e-10, 36.035)
TYPE_II = LumpedCell("II", 10682.0, 4.6478e-7, 9.9520e5, 4.9399e-6, 1.8676e-10, 5.5197e-10, 36.035)
FLAT = LumpedCell("I", 10682.0, 4.2481e-7, None, None, 1.8676e-10, 5.5197e-10, 36.035, flat=True)
CELLS = {"type1": TYPE_I, "type2": TYPE_II, "flat": FLAT}
LENGTH_UM = 500.0
COUNT = 4


def dc_per_metre(cell):
    """R_l of the cell: R1 || R2 for Type-I (inductors shorted), R1 otherwise."""
    if cell.topology == "I" and not cell.flat:
        return cell.r1 * cell.r2 / (cell.r1 + cell.r2)
    return cell.r1


def totals(cell, length_um=LENGTH_UM):
    return dc_per_metre(cell) * length_um * 1e-6, cell.c1 * length_um * 1e-6


def written(cell=TYPE_I, cells=COUNT, form="pi", length_um=LENGTH_UM):
    writer = ladder.ladder_subcircuit if form == "pi" else ladder.paper_subcircuit
    return writer(cell, length_um, cells, "met5", 4.0)


def compare(text, cell=TYPE_I, cells=COUNT, form="pi", length_um=LENGTH_UM, line_totals=None):
    return readback.compare(text, cell, "met5", 4.0, length_um, cells, line_totals or totals(cell, length_um), form)


def element_value(text, name):
    (found,) = re.findall(rf"^{name} \S+ \S+ (\S+)$", text, re.M)
    return float(found)


def with_value(text, name, number):
    return with_token(text, name, repr(number))


def with_token(text, name, token):
    found, count = re.subn(rf"^({name} \S+ \S+) \S+$", lambda match: f"{match.group(1)} {token}", text, flags=re.M)
    assert count == 1
    return found


def scaled(text, name, factor):
    return with_value(text, name, element_value(text, name) * factor)


def swapped(text, first, second):
    one, other = element_value(text, first), element_value(text, second)
    return with_value(with_value(text, first, other), second, one)


def with_line(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


# the written ladders read back

@pytest.mark.parametrize("form", ["pi", "paper"])
@pytest.mark.parametrize("cells", [1, 2, 7, 32])
@pytest.mark.parametrize("kind", CELLS)
def test_every_written_ladder_reads_back(kind, cells, form):
    cell = CELLS[kind]
    for length_um in (500.0, 700.5, 8000.0):
        found = compare(written(cell, cells, form, length_um), cell, cells, form, length_um)
        series = 2 if cell.flat else 4
        shunts = cells + 1 if form == "pi" else cells
        assert found.elements == series * cells + 3 * shunts
        assert found.worst < 1e-14
        assert found.resistance < 1e-14 and found.capacitance < 1e-14


def test_write_returns_the_writer_text_and_its_read_back():
    found = readback.write(TYPE_II, LENGTH_UM, COUNT, "met5", 4.0, totals(TYPE_II))
    assert found.text == written(TYPE_II)
    assert found.name == ladder.subcircuit_name("met5", 4.0, LENGTH_UM, "II", COUNT)
    assert (found.resistance_ohm, found.capacitance_f) == totals(TYPE_II)
    assert found.error == found.readback.worst < 1e-14
    assert found.readback.summary() == f"{found.name} read back, 31 elements: every value exact, DC resistance 0, C1 total 0"
    moved = readback.write(TYPE_II, LENGTH_UM, COUNT, "met5", 4.0, (totals(TYPE_II)[0] * (1 + 1e-6), totals(TYPE_II)[1]),
                           limit=None)
    assert moved.readback.summary().startswith(f"{found.name} read back, 31 elements: worst 1e-06 at the DC resistance, "
                                               "DC resistance 1e-06, C1 total 0")


def test_values_with_spice_suffixes_read_the_same():
    text = written(TYPE_I)
    for name, scale in (("R1_2", "k"), ("L1_2", "p"), ("C2_1", "f"), ("RG2_0", "meg"), ("C1_4", "n")):
        token = np.format_float_positional(element_value(text, name) / readback.SCALES[scale])
        text = with_token(text, name, f"{token}{scale.upper()}")
    assert "K\n" in text and "MEG\n" in text
    assert compare(text).worst < 1e-14


@pytest.mark.parametrize("text, number", [("1.5p", 1.5e-12), ("2meg", 2e6), ("2MEG", 2e6), ("3m", 3e-3),
                                          ("4k", 4e3), (".5u", 0.5e-6), ("1e3", 1e3), ("7.25E-2n", 7.25e-11),
                                          ("1mil", 25.4e-6), ("2g", 2e9), ("3t", 3e12), ("+6f", 6e-15)])
def test_value_reads_spice_numbers(text, number):
    assert readback.value(text) == pytest.approx(number, rel=1e-15)


@pytest.mark.parametrize("text", ["1pF", "1.2.3", "abc", "1e", "", "0", "-5", "nan", "inf", "1e400", "5 ", "1,5",
                                  "2megk"])
def test_value_refuses_garbled_numbers(text):
    with pytest.raises(ReadbackError):
        readback.value(text)


# just past and just inside the limit

@pytest.mark.parametrize("name", ["R1_2", "L2_3", "C2_0", "RG2_4"])
def test_one_element_just_past_and_just_inside_the_limit(name):
    text = written(TYPE_I)
    past = compare(scaled(text, name, 1 + 1.01e-9))
    assert past.worst > readback.LIMIT and past.worst_at == name
    inside = compare(scaled(text, name, 1 + 0.99e-9))
    assert inside.worst <= readback.LIMIT


def test_worst_by_hand():
    # C2_1 written 3e-9 high and L1_3 written 5e-9 low: the worst is L1_3's 5e-9
    text = scaled(scaled(written(TYPE_II), "C2_1", 1 + 3e-9), "L1_3", 1 - 5e-9)
    found = compare(text, TYPE_II)
    assert found.worst == pytest.approx(5e-9, rel=1e-6) and found.worst_at == "L1_3"
    # an inner C1 of N = 4 is a quarter of the C1 total, so 1e-6 on it is 2.5e-7 on the total
    found = compare(scaled(written(TYPE_II), "C1_2", 1 + 1e-6), TYPE_II)
    assert found.capacitance == pytest.approx(2.5e-7, rel=1e-6)
    assert found.worst == pytest.approx(1e-6, rel=1e-6) and found.worst_at == "C1_2"


@pytest.mark.parametrize("larger, smaller", [("R2_1", "C1_3"), ("C1_3", "R2_1")])
def test_worst_picks_the_larger_difference_in_either_order(larger, smaller):
    text = scaled(scaled(written(TYPE_I), larger, 1 + 4e-9), smaller, 1 + 2e-9)
    found = compare(text)
    assert found.worst_at == larger and found.worst == pytest.approx(4e-9, rel=1e-6)


def test_write_raises_just_past_the_limit_and_passes_just_inside():
    resistance, capacitance = totals(TYPE_I)
    with pytest.raises(ReadbackError, match="past 1e-09"):
        readback.write(TYPE_I, LENGTH_UM, COUNT, "met5", 4.0, (resistance * (1 + 1.01e-9), capacitance))
    with pytest.raises(ReadbackError, match="past 1e-09"):
        readback.write(TYPE_I, LENGTH_UM, COUNT, "met5", 4.0, (resistance, capacitance * (1 - 1.01e-9)))
    found = readback.write(TYPE_I, LENGTH_UM, COUNT, "met5", 4.0, (resistance * (1 + 0.99e-9), capacitance))
    assert found.error <= readback.LIMIT and found.readback.worst_at == "the DC resistance"
    # with no limit the caller gets the figure
    found = readback.write(TYPE_I, LENGTH_UM, COUNT, "met5", 4.0, (resistance * 1.5, capacitance), limit=None)
    assert found.error == pytest.approx(1 / 3, rel=1e-12)


# DC totals

def test_dc_totals_of_a_type_one_ladder_are_r1_parallel_r2():
    # 18042 * 26186 / 44228 = 10682.009... ohm/m, so 5.341 ohm over 500 um; R1 alone would read 1.69 times that
    assert dc_per_metre(TYPE_I) == pytest.approx(10682.0, rel=1e-5)
    found = compare(written(TYPE_I), line_totals=(10682.0 * 500e-6, TYPE_I.c1 * 500e-6))
    assert found.resistance < 1e-5
    found = compare(written(TYPE_I), line_totals=(TYPE_I.r1 * 500e-6, TYPE_I.c1 * 500e-6))
    assert found.resistance == pytest.approx(1 - dc_per_metre(TYPE_I) / TYPE_I.r1, rel=1e-12)


def test_a_cell_that_does_not_give_the_line_totals_fails_them():
    # each element equals the cell, but the cell's R1 || R2 and C1 are not the line's R_l and C_l
    moved = replace(TYPE_I, r2=TYPE_I.r2 * 1.01, c1=TYPE_I.c1 * 0.99)
    found = compare(written(moved), moved, line_totals=totals(TYPE_I))
    assert found.resistance > 1e-3 and found.capacitance == pytest.approx(0.01, rel=1e-9)
    assert found.worst_at == "the C1 total"


# swapped values

@pytest.mark.parametrize("first, second", [("R1_1", "C2_1"), ("R1_2", "R2_2"), ("C1_1", "C2_1"), ("L1_3", "L2_3"),
                                           ("C2_0", "C2_1")])
def test_two_values_swapped_in_one_cell_are_seen(first, second):
    text = written(TYPE_I)
    found = compare(swapped(text, first, second))
    assert found.worst > 1e-3 and found.worst_at in (first, second)


def test_the_reviewed_swap_on_met1_is_seen():
    # R1 and C2 of one cell of a Type-I ladder of met1 at 500 um, N = 2, the swap that met every accuracy row
    cell = LumpedCell("I", 2.2e6, 8.1e-7, 1.2e10, 3.0e-3, 4.0e-11, 6.1e-10, 9.0)
    text = ladder.ladder_subcircuit(cell, 500.0, 2, "met1", 0.14)
    found = readback.compare(swapped(text, "R1_1", "C2_1"), cell, "met1", 0.14, 500.0, 2,
                             (dc_per_metre(cell) * 500e-6, cell.c1 * 500e-6))
    assert found.worst > 1e10


# missing, extra and misplaced elements

@pytest.mark.parametrize("kind", CELLS)
@pytest.mark.parametrize("name", ["R1_2", "L1_1", "C1_0", "C2_4", "RG2_2"])
def test_a_missing_element_fails(kind, name):
    text = written(CELLS[kind])
    line = re.search(rf"^{name} .*\n", text, re.M).group(0)
    with pytest.raises(ReadbackError, match="has no"):
        compare(text.replace(line, ""), CELLS[kind])


@pytest.mark.parametrize("name", ["R2_3", "L2_1"])
def test_a_missing_second_branch_element_fails(name):
    text = written(TYPE_II)
    line = re.search(rf"^{name} .*\n", text, re.M).group(0)
    with pytest.raises(ReadbackError, match=f"has no {name[:2]}"):
        compare(text.replace(line, ""), TYPE_II)


@pytest.mark.parametrize("extra, message", [
    ("C3_1 c1 ref 1e-15", "beside C2_1"),
    ("L3_1 c1 ref 1e-12", "not an element of shunt 1"),
    ("R9_1 s1 n1 5.0", "beside R1_1"),
    ("R9 n1 n2 5.0", "no cell or shunt"),
    ("R9 s1 c2 5.0", "series 1 and shunt 2"),
    ("L9 s5 far 1e-12", "series 5"),
    ("C9 c5 ref 1e-15", "shunt 5"),
    ("C9 x5 ref 1e-15", "node x5"),
    ("R9 n7 ref 5.0", "past the 4 cells"),
])
def test_an_extra_element_fails(extra, message):
    text = with_line(written(TYPE_I), ".ends", f"{extra}\n.ends")
    with pytest.raises(ReadbackError, match=message):
        compare(text)


def test_an_element_on_the_wrong_node_fails():
    text = written(TYPE_I)
    value = element_value(text, "L2_1")
    with pytest.raises(ReadbackError, match="series 1 has no L2"):
        compare(with_line(text, f"L2_1 t1 n1 {value!r}", f"L2_1 t1 n2 {value!r}"))
    value = element_value(text, "C2_3")
    with pytest.raises(ReadbackError, match="shunt 3 has no C2"):
        compare(with_line(text, f"C2_3 c3 ref {value!r}", f"C2_3 c3 n2 {value!r}"))
    # an R1 and an R2 that trade places trade names too, which the reader refuses
    r1, r2 = element_value(text, "R1_2"), element_value(text, "R2_2")
    text = with_line(text, f"R1_2 s2 n2 {r1!r}", f"R1_2 s2 t2 {r2!r}")
    with pytest.raises(ReadbackError, match="R2_2 stands where R1_2"):
        compare(with_line(text, f"R2_2 s2 t2 {r2!r}", f"R2_2 s2 n2 {r1!r}"))


@pytest.mark.parametrize("node", ["gnd", "0", "GND"])
def test_an_element_on_the_global_ground_fails(node):
    text = with_line(written(TYPE_I), "C2_2 c2 ref", f"C2_2 c2 {node}")
    with pytest.raises(ReadbackError, match="global node 0"):
        compare(text)


def test_the_other_topology_or_the_flat_branch_does_not_read_back():
    with pytest.raises(ReadbackError):
        compare(written(TYPE_I), replace(TYPE_I, topology="II"))
    with pytest.raises(ReadbackError, match="has no L1"):
        compare(written(TYPE_II).replace("type2", "type1"), TYPE_I)
    with pytest.raises(ReadbackError, match="has no L1"):
        compare(written(FLAT), TYPE_I)
    with pytest.raises(ReadbackError, match="series 1 has no R2"):
        compare(written(replace(FLAT, topology="II")), TYPE_II)
    with pytest.raises(ReadbackError, match="series 1 has no R1"):
        compare(written(TYPE_I), replace(TYPE_I, r2=None, l2=None, flat=True))
    # a Type-II ladder holds the flat branch's R1 and L1 and two elements more
    flat = replace(TYPE_II, r2=None, l2=None, flat=True)
    with pytest.raises(ReadbackError, match="R2_1 on s1 t1 is not an element of series 1"):
        compare(written(TYPE_II), flat)


def test_a_pi_ladder_is_not_a_paper_ladder():
    with pytest.raises(ReadbackError, match="names"):
        compare(written(TYPE_I), form="paper")
    with pytest.raises(ReadbackError, match="shunt 0"):
        compare(written(TYPE_I).replace("_n4 ", "_n4_paper ").replace("_n4\n", "_n4_paper\n"), form="paper")


# the name must claim the ladder that was asked for

@pytest.mark.parametrize("arguments", [dict(cells=8), dict(length_um=700.0), dict(cell=TYPE_II)])
def test_a_ladder_of_another_count_length_or_type_fails(arguments):
    with pytest.raises(ReadbackError, match="names"):
        compare(written(TYPE_I), **arguments)


def test_another_layer_or_width_fails():
    text = written(TYPE_I)
    with pytest.raises(ReadbackError, match="names"):
        readback.compare(text, TYPE_I, "met4", 4.0, LENGTH_UM, COUNT, totals(TYPE_I))
    with pytest.raises(ReadbackError, match="names"):
        readback.compare(text, TYPE_I, "met5", 1.6, LENGTH_UM, COUNT, totals(TYPE_I))
    with pytest.raises(ReadbackError, match="not the name of a written ladder"):
        compare(text.replace("agate_ladder_met5", "spine_met5"))


# garbled text

@pytest.mark.parametrize("old, new, message", [
    ("R1_2 s2 n2 ", "R1_2 s2 n2 1.2.3 ", "is not an R, L or C element"),
    ("C1_1 n1 c1 ", "C1_1 n1 c1 x", "not a SPICE number"),
    ("L1_3 n2 s3 ", "L1_3 n2 ", "is not an R, L or C element"),
    ("RG2_0 c0 ref ", "RG2_0 c0 ref -", "not positive"),
    ("C2_4 c4 ref ", "K2_4 c4 ref ", "is not an R, L or C element"),
    ("R2_1 s1 t1 ", "R2_1 s1 s1 ", "both ends"),
    (".ends", "+ 5\n.ends", "is not an R, L or C element"),
    (".ends", ".param x=1\n.ends", "is not an R, L or C element"),
    (".ends", "X1 near far ref other\n.ends", "is not an R, L or C element"),
    (".ends", "R1_2 s2 n2 5.0\n.ends", "named twice"),
    (".subckt agate_ladder_met5_w4_l500_type1_n4 near far ref", ".subckt agate_ladder_met5_w4_l500_type1_n4 near far",
     "is not '.subckt"),
    (".subckt agate_ladder_met5_w4_l500_type1_n4 near far ref", ".subckt agate_ladder_met5_w4_l500_type1_n4 near far gnd",
     "three separate local nodes"),
])
def test_a_garbled_line_fails(old, new, message):
    with pytest.raises(ReadbackError, match=message):
        compare(with_line(written(TYPE_I), old, new))


def test_a_text_that_is_not_one_whole_subcircuit_fails():
    text = written(TYPE_I)
    for broken, message in ((text.replace(".ends agate_ladder_met5_w4_l500_type1_n4\n", ""), "no complete"),
                            (text + "R1 a b 1\n", "follows .ends"),
                            (text + text, "follows .ends"),
                            (text.replace(".ends agate_ladder_met5_w4_l500_type1_n4", ".ends other"), "does not close"),
                            ("R1_1 near s1 5\n" + text, "outside the .subckt"),
                            ("", "no complete"),
                            ("* only a title\n", "no complete")):
        with pytest.raises(ReadbackError, match=message):
            compare(broken)
    header = text.split(".subckt")[0]
    with pytest.raises(ReadbackError, match="no element"):
        compare(header + ".subckt agate_ladder_met5_w4_l500_type1_n4 near far ref\n.ends\n")


def test_the_header_values_are_not_read():
    # the writer's own per-metre list in the header is a comment, so changing it changes nothing
    text = written(TYPE_I)
    assert compare(re.sub(r"^\* r1 \S+", "* r1 1", text, flags=re.M)).worst < 1e-14


@pytest.mark.parametrize("arguments, message", [
    (dict(cells=0), "cell count"), (dict(cells=2.0), "cell count"), (dict(cells=True), "cell count"),
    (dict(form="tee"), "form"), (dict(length_um=math.nan), "length_um"),
    (dict(line_totals=(math.inf, 1e-13)), "DC resistance"), (dict(line_totals=(5.0, 0.0)), "total capacitance"),
    (dict(cell=replace(TYPE_I, g2=0.0)), "g2"), (dict(cell=replace(TYPE_I, topology="III")), "topology"),
    (dict(cell=replace(FLAT, r2=5.0)), "flat"),
])
def test_bad_arguments_fail(arguments, message):
    with pytest.raises(ReadbackError, match=message):
        compare(written(TYPE_I), **arguments)


# callers

def line_of(cell_by_topology, data_scale=1.0):
    section = SimpleNamespace(layer="met5", width_um=4.0, name="met5_w4")
    data = SimpleNamespace(resistance=np.array([dc_per_metre(TYPE_I) * data_scale, 2e4]),
                           capacitance=np.array([TYPE_I.c1, 1.5e-10]))
    return SimpleNamespace(section=section, data=data, cells=cell_by_topology)


def test_study_writes_ladders_read_back_and_refuses_past_the_limit():
    line = line_of({"I": TYPE_I})
    run = study.ladder_line(line, "I", LENGTH_UM, COUNT, driver="agate_buf_4")
    assert run.subckt == written(TYPE_I) and run.readback_error < 1e-14
    assert (run.resistance_ohm, run.capacitance_f) == pytest.approx(totals(TYPE_I), rel=1e-15)
    paper = study.written_ladder(line, "I", LENGTH_UM, COUNT, form="paper")
    assert paper.text == written(TYPE_I, form="paper")

    # R_l 2e-9 off the cell's R1 || R2
    far = line_of({"I": TYPE_I}, 1 + 2e-9)
    with pytest.raises(ReadbackError, match="DC resistance"):
        study.ladder_line(far, "I", LENGTH_UM, COUNT)
    assert study.written_ladder(far, "I", LENGTH_UM, COUNT, limit=None).error == pytest.approx(2e-9, rel=1e-6)


def comparison(error):
    return Comparison("met5_w4", "met5", 4.0, 700.0, "agate_inv_2", "tt", "I", 0, True, 2, 16, None, None, (),
                      error)


@pytest.mark.parametrize("errors", [(3e-16, 2e-9), (2e-9, 3e-16)])
def test_driven_note_gives_the_worst_read_back_in_either_order(errors):
    note = driven_bench.readback_note([comparison(error) for error in errors])
    assert "worst relative difference of 2e-09" in note


def test_driven_note_refuses_a_ladder_that_was_not_read_back():
    with pytest.raises(FarEndError):
        driven_bench.readback_note([comparison(1e-16), comparison(None)])
    with pytest.raises(FarEndError):
        driven_bench.readback_note([])


def written_with(error, name):
    found = readback.Readback(name, 13, error, "R1_1", error, 0.0)
    return readback.WrittenLadder(name, "", 1.0, 1e-13, found)


@pytest.mark.parametrize("errors", [(2e-16, 3e-9), (3e-9, 2e-16)])
def test_ladder_bench_row_is_the_worst_in_either_order(errors):
    worst, notes = ladder_bench.readback_rows([written_with(error, f"ladder{k}") for k, error in enumerate(errors)])
    assert worst == 3e-9
    assert [note.split()[0] for note in notes] == ["ladder0", "ladder1"]
    assert "worst 3e-09 at R1_1" in notes[errors.index(3e-9)]


def test_ladder_bench_row_without_a_ladder_fails():
    with pytest.raises(ReadbackError):
        ladder_bench.readback_rows([])


def test_driven_ladders_carry_their_read_back_and_stop_past_the_limit_unless_told():
    # the line's R_l is Type-I's R1 || R2, 10682.009 ohm/m, and Type-II's R1 is 10682.0, 8.6e-7 below it
    setup = SimpleNamespace(name="met5_w4", line=line_of({"I": TYPE_I, "II": TYPE_II}),
                            rule=SimpleNamespace(cells=lambda length: COUNT))
    plan = Plan(700.0, ("agate_inv_2", "agate_buf_4"), True)
    with pytest.raises(ReadbackError, match="type2_n4 does not read back"):
        farend._ladder_runs([setup], plan, readback.LIMIT)
    runs, cells = farend._ladder_runs([setup], plan, None)
    assert cells == {"met5_w4": COUNT}
    assert [run.driver for run in runs] == ["agate_inv_2", "agate_buf_4"] * 2
    assert all(run.readback_error < 1e-14 for run in runs[:2])
    expected = 1 - TYPE_II.r1 / dc_per_metre(TYPE_I)
    assert all(run.readback_error == pytest.approx(expected, rel=1e-6) for run in runs[2:])
