import dataclasses
import re
import shutil
import subprocess

import numpy as np
import pytest

from agate_ladder import charact
from agate_ladder import library as libraries
from agate_ladder.charact import __main__ as charact_main
from agate_ladder.charact import grid
from agate_ladder.charact.liberty import condition_name, file_name, library_name, liberty_text, write_liberty
from agate_ladder.charact.logic import CharacterisationError, arcs
from agate_ladder.charact.tables import CellResult
from agate_ladder.flow import read_corners
from agate_ladder.provenance import Provenance

COMMIT = "0123abcd4567"
SLEWS = (0.01, 0.04, 0.2, 1.0)
LOADS = (0.0005, 0.004, 0.03, 0.2)


def made_up_tables(offset):
    """Smooth and bent tables whose corners all differ, each table shifted by its own amount."""
    tables = {}
    for k, name in enumerate(grid.TIMING_TABLES + grid.POWER_TABLES):
        tables[name] = np.array([[offset + 0.001 * (k + 1) + 0.3 * slew + 4.0 * load + 2.0 * slew * load
                                  + 0.05 * np.sqrt(slew) + 0.1 * np.sqrt(load) for load in LOADS] for slew in SLEWS])
    return tables


def made_up_result(cell, corner_name="tt", corner=None):
    corner = corner or read_corners()[corner_name]
    cell_arcs = arcs(cell)
    pins = [arc.pin for arc in cell_arcs]
    tables = {pin: made_up_tables(0.01 * (k + 1)) for k, pin in enumerate(pins)}
    capacitance = {pin: (0.0021 + 0.0003 * k, 0.0023 - 0.0003 * k) for k, pin in enumerate(pins)}
    leakage = (("!A", 0.0035), ("A", 0.006)) if len(pins) == 1 else (
        ("!A&!B", 0.001), ("!A&B", 0.002), ("A&!B", 0.003), ("A&B", 0.006))
    worst = grid.MidpointError(pins[0], "cell_rise", 0.1, 0.01, 0.1, 0.1001)
    function = {"agate_inv_1": "!A", "agate_buf_2": "A", "agate_nand2_1": "!(A&B)", "agate_nor2_1": "!(A|B)",
                "sky130_fd_sc_hd__inv_1": "!A", "sky130_fd_sc_hd__buf_8": "A"}[cell]
    return CellResult(cell=cell, corner_name=corner_name, corner=corner, function=function, arcs=cell_arcs,
                      slews=SLEWS, loads=LOADS, tables=tables, capacitance=capacitance, leakage=leakage, worst=worst,
                      past=(), rounds=0, run_seconds=(1.0, 1.0), seconds=2.0)


CELLS = ("agate_inv_1", "agate_buf_2", "agate_nand2_1", "agate_nor2_1")


@pytest.fixture()
def library(tmp_path):
    corner = read_corners()["tt"]
    results = [made_up_result(cell) for cell in CELLS]
    return results, write_liberty(results, "tt", corner, COMMIT, tmp_path)


def run_sta(script, folder):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = folder / "script.tcl"
    path.write_text(script)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


# names

def test_condition_and_file_names_follow_the_kit():
    corners = read_corners()
    assert condition_name(corners["tt"]) == "tt_025C_1v80"
    assert condition_name(corners["ss"]) == "ss_100C_1v60"
    assert condition_name(corners["ff"]) == "ff_n40C_1v95"
    assert file_name(corners["tt"]) == "agate_drivers__tt_025C_1v80.lib"


def test_write_liberty_names_the_file_by_corner(library):
    _, path = library
    assert path.name == "agate_drivers__tt_025C_1v80.lib"


def test_every_corner_of_each_library_has_its_own_name():
    corners = read_corners()
    names = {(family, name): library_name(corner, family)
             for name, corner in corners.items() for family in ("agate_drivers", "agate_kitcheck")}
    assert names[("agate_drivers", "ss")] == "agate_drivers__ss_100C_1v60"
    assert names[("agate_kitcheck", "ff")] == "agate_kitcheck__ff_n40C_1v95"
    assert len(set(names.values())) == len(names) == 6
    assert file_name(corners["tt"], "agate_kitcheck") == "agate_kitcheck__tt_025C_1v80.lib"


KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8")


def test_kit_cells_go_to_the_kit_check_library_with_the_kit_area(tmp_path):
    corner = read_corners()["ss"]
    path = write_liberty([made_up_result(cell, "ss") for cell in KIT_CELLS], "ss", corner, COMMIT, tmp_path)
    text = path.read_text()
    assert path.name == "agate_kitcheck__ss_100C_1v60.lib"
    assert "library (agate_kitcheck__ss_100C_1v60) {" in text
    head = text.split("*/", 1)[0]
    assert "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in head
    assert "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef" in head and "site" not in head
    assert f"area : {1.38 * 2.72:.4f} ;" in cell_text(text, "sky130_fd_sc_hd__inv_1")
    assert f"area : {5.52 * 2.72:.4f} ;" in cell_text(text, "sky130_fd_sc_hd__buf_8")
    assert 'function : "A" ;' in cell_text(text, "sky130_fd_sc_hd__buf_8")


def test_kit_cells_and_ours_never_share_a_library():
    corner = read_corners()["tt"]
    for cells in (("agate_inv_1", "sky130_fd_sc_hd__inv_1"), ("sky130_fd_sc_hd__inv_1", "agate_inv_1")):
        with pytest.raises(CharacterisationError, match="mixes kit cells with ours"):
            liberty_text([made_up_result(cell) for cell in cells], "tt", corner, COMMIT)


def test_opensta_reads_every_corner_of_both_libraries_at_once(tmp_path):
    paths = []
    for name, corner in read_corners().items():
        for cells in (CELLS, KIT_CELLS):
            results = [made_up_result(cell, name) for cell in cells]
            paths.append(write_liberty(results, name, corner, COMMIT, tmp_path))
    assert len({path.name for path in paths}) == 6
    script = "".join(f"read_liberty {path}\n" for path in paths)
    script += 'foreach library [get_libs *] { puts "library [get_name $library]" }\n'
    output = run_sta(script, tmp_path)
    assert not re.search(r"warning|error", output, re.I), output
    assert sorted(re.findall(r"^library (\S+)$", output, re.M)) == sorted(path.stem for path in paths)


# text

def test_header_says_what_made_the_file(library):
    _, path = library
    head = path.read_text().split("*/", 1)[0]
    assert "generated by agate_ladder.charact.liberty" in head
    assert f"at commit {COMMIT}" in head
    assert "ngspice" in head and "0.46 x 2.72 um" in head


def test_library_attributes_are_liberty_names(library):
    _, path = library
    text = path.read_text()
    for line in ("library (agate_drivers__tt_025C_1v80) {", "technology (cmos) ;", "delay_model : table_lookup ;",
                 'time_unit : "1ns" ;', 'voltage_unit : "1V" ;', 'current_unit : "1mA" ;',
                 'leakage_power_unit : "1nW" ;', 'pulling_resistance_unit : "1kohm" ;',
                 "capacitive_load_unit (1, pf) ;", "slew_lower_threshold_pct_rise : 20 ;",
                 "slew_upper_threshold_pct_fall : 80 ;", "input_threshold_pct_rise : 50 ;",
                 "output_threshold_pct_fall : 50 ;", "nom_voltage : 1.8 ;", "nom_temperature : 25 ;",
                 "operating_conditions (tt_025C_1v80) {", "default_operating_conditions : tt_025C_1v80 ;",
                 "voltage_map (VPWR, 1.8) ;", "voltage_map (VNB, 0) ;",
                 "variable_1 : input_net_transition ;", "variable_2 : total_output_net_capacitance ;",
                 "power_lut_template (agate_energy_4x4) {"):
        assert line in text, line


def cell_text(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def test_cells_carry_function_area_pins_and_leakage(library):
    _, path = library
    text = path.read_text()
    site = 0.46 * 2.72
    inv = cell_text(text, "agate_inv_1")
    assert f"area : {2 * site:.4f} ;" in inv
    assert 'function : "!A" ;' in inv and "timing_sense : negative_unate ;" in inv
    assert "max_capacitance : 0.2 ;" in inv and "max_transition : 1 ;" in inv
    assert re.search(r"capacitance : 0\.0023 ;\s+rise_capacitance : 0\.0021 ;\s+fall_capacitance : 0\.0023 ;", inv)
    assert 'when : "!A" ;' in inv and "cell_leakage_power : 0.00475 ;" in inv
    for supply, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        assert re.search(rf"pg_pin \({supply}\) {{\s+pg_type : {kind} ;", inv)
    assert 'function : "A" ;' in cell_text(text, "agate_buf_2")
    nand = cell_text(text, "agate_nand2_1")
    assert 'function : "!(A&B)" ;' in nand and nand.count("timing () {") == 2
    assert re.search(r"pin \(B\) {\s+direction : input ;\s+capacitance : 0\.0024 ;\s+rise_capacitance : 0\.0024 ;"
                     r"\s+fall_capacitance : 0\.002 ;", nand)
    assert nand.count("internal_power () {") == 2 and nand.count("leakage_power () {") == 4
    assert 'function : "!(A|B)" ;' in cell_text(text, "agate_nor2_1")


def test_mixed_corners_repeats_and_bad_commits_are_refused():
    corners = read_corners()
    tt, ss = made_up_result("agate_inv_1"), made_up_result("agate_buf_2", "ss")
    with pytest.raises(CharacterisationError, match="characterised at ss"):
        liberty_text([tt, ss], "tt", corners["tt"], COMMIT)
    with pytest.raises(CharacterisationError, match="repeat"):
        liberty_text([tt, tt], "tt", corners["tt"], COMMIT)
    for commit in ("", "two words"):
        with pytest.raises(CharacterisationError, match="commit"):
            liberty_text([tt], "tt", corners["tt"], commit)
    with pytest.raises(CharacterisationError, match="no cell"):
        liberty_text([], "tt", corners["tt"], COMMIT)


# results past the midpoint bound

def with_worst(result, excess, past=None):
    """The result with a worst midpoint of the given excess: 2 ps is the allowance of a 20 ps value."""
    worst = grid.MidpointError(result.arcs[0].pin, "cell_fall", 0.1, 0.01, 0.02, 0.02 + 0.002 * excess)
    return dataclasses.replace(result, worst=worst, past=(worst,) if past is None and excess > 1 else past or ())


def test_summary_gives_both_ends_of_each_axis():
    lines = made_up_result("agate_inv_1").summary().splitlines()
    assert lines[1] == "  input_net_transition 0.01 to 1 ns: 0.01, 0.04, 0.2, 1"
    assert lines[2] == "  total_output_net_capacitance 0.0005 to 0.2 pF: 0.0005, 0.004, 0.03, 0.2"
    assert lines[0].startswith("agate_inv_1 at tt: 4 x 4 grid after 0 round(s) that added points, 2 ngspice runs")


@pytest.mark.parametrize("excess, within", [(0.9999, True), (1.0, True), (1.0001, False), (1.5, False), (2.0, False)])
def test_a_worst_midpoint_just_past_the_bound_is_not_within(excess, within):
    result = with_worst(made_up_result("agate_inv_1"), excess, past=())
    assert result.worst.excess == pytest.approx(excess, rel=1e-9)
    assert result.within is within


def test_a_result_with_a_midpoint_listed_past_the_bound_is_not_within():
    result = with_worst(made_up_result("agate_inv_1"), 0.5, past=(grid.MidpointError("A", "cell_rise", 0.1, 0.01,
                                                                                     0.02, 0.0221),))
    assert not result.within


@pytest.mark.parametrize("excess", [1.0001, 1.5])
def test_the_library_writer_refuses_a_result_past_the_bound(tmp_path, excess):
    corner = read_corners()["tt"]
    results = [made_up_result("agate_inv_1"), with_worst(made_up_result("agate_buf_2"), excess)]
    with pytest.raises(CharacterisationError, match=r"agate_buf_2 at tt is not written: 1 midpoint table entries past "
                                                    r"the bound, worst cell_fall from A at 0\.1 ns"):
        write_liberty(results, "tt", corner, COMMIT, tmp_path)
    assert not list(tmp_path.iterdir())


def test_libraries_leave_out_a_result_past_the_bound_and_keep_the_rest(tmp_path):
    corners = read_corners()
    missed = with_worst(made_up_result("agate_buf_2"), 1.5)
    found = {"tt": [made_up_result("agate_inv_1"), missed, made_up_result("sky130_fd_sc_hd__inv_1")],
             "ss": [with_worst(made_up_result("sky130_fd_sc_hd__buf_8", "ss"), 3.0)]}
    paths = libraries.write_libraries(found, corners, COMMIT, tmp_path)
    assert [path.name for path in paths] == ["agate_drivers__tt_025C_1v80.lib", "agate_kitcheck__tt_025C_1v80.lib"]
    assert "cell (agate_inv_1)" in paths[0].read_text() and "agate_buf_2" not in paths[0].read_text()
    assert charact.left_out(found) == [missed, found["ss"][0]]
    assert charact.kept(found) == {"tt": [found["tt"][0], found["tt"][2]], "ss": []}


def test_the_main_job_names_its_command_and_sample_in_every_library(tmp_path):
    # the CI and default samples write files of the same name, so only the header tells them apart
    corners = read_corners()
    found = {"tt": [made_up_result("agate_inv_1"), made_up_result("sky130_fd_sc_hd__inv_1")]}
    source = Provenance("python -m agate_ladder run --sample ci --jobs 3", COMMIT + " with uncommitted changes", "ci")
    for path in libraries.write_libraries(found, corners, COMMIT + "+changes", tmp_path, source):
        first, second = path.read_text().splitlines()[:2]
        assert first.endswith(f"generated by agate_ladder.charact.liberty at commit {COMMIT}+changes.")
        assert second == "   Made by `python -m agate_ladder run --sample ci --jobs 3`, sample ci."


def test_a_command_that_would_close_the_header_comment_is_broken_up(tmp_path):
    source = Provenance("python -m agate_ladder run --out 'build/*/x'", COMMIT, "default")
    text = liberty_text([made_up_result("agate_inv_1")], "tt", read_corners()["tt"], COMMIT, source)
    assert text.index("*/") == text.index("of 5 % and 2 ps. */") + len("of 5 % and 2 ps. ")
    assert "--out 'build/* /x'`, sample default." in text


def test_pending_rows_must_match_the_results_left_out():
    kept, missed = made_up_result("agate_inv_1"), with_worst(made_up_result("agate_buf_2", "ss"), 1.5)
    found = {"tt": [kept], "ss": [missed]}
    assert missed.pending_key == "charact:agate_buf_2:ss"
    assert charact.pending_problems(found, {"charact:agate_buf_2:ss": "reason"}) == []
    assert charact.pending_problems(found, {"charact:agate_buf_2:tt": "reason"}) == [
        "agate_buf_2 at ss is left out of the libraries, and charact:agate_buf_2:ss is not on the pending list"]
    assert charact.pending_problems(found, {"charact:agate_buf_2:ss": "reason", "charact:agate_inv_1:tt": "reason"}) == [
        "charact:agate_inv_1:tt stands on the pending list, but agate_inv_1 at tt meets the bound; the row must go"]


def test_results_table_says_which_results_went_into_a_library():
    from agate_ladder.report import results
    found = {"tt": [made_up_result("agate_inv_1"), with_worst(made_up_result("agate_buf_2"), 1.5)]}
    rows = [line for line in results._characterisation_section([], found) if line.startswith("| tt |")]
    assert rows[0].startswith("| tt | agate_inv_1 | 4 × 4 | 0 | cell_rise from A") and rows[0].endswith("| 0 | written |")
    assert rows[1].startswith("| tt | agate_buf_2 | 4 × 4 | 0 | cell_fall from A") and rows[1].endswith("| 1 | left out |")


def test_receivers_start_first_and_results_come_back_in_role_order(tmp_path, monkeypatch):
    started = []

    def made_up(cell, corner_name, corner, load, slew, folder, cache=None):
        started.append((cell, corner_name, load, slew))
        return (cell, corner_name)

    monkeypatch.setattr(libraries, "characterise", made_up)
    corners = {name: read_corners()[name] for name in ("tt", "ss")}
    roles = {"drivers": ["agate_buf_8", "agate_inv_8"], "receivers": ["agate_inv_4"], "logic": ["agate_nand2_1"]}
    axes = libraries.role_axes(2.4, 23.0)
    found = libraries.characterise_roles(roles, corners, axes, tmp_path, workers=1, cache=None)
    assert started == [("agate_inv_4", "tt", 0.5, 23.0), ("agate_inv_4", "ss", 0.5, 23.0),
                       ("agate_buf_8", "tt", 2.4, 1.5), ("agate_inv_8", "tt", 2.4, 1.5), ("agate_nand2_1", "tt", 0.5, 1.5),
                       ("agate_buf_8", "ss", 2.4, 1.5), ("agate_inv_8", "ss", 2.4, 1.5), ("agate_nand2_1", "ss", 0.5, 1.5)]
    assert found == {name: [("agate_buf_8", name), ("agate_inv_8", name), ("agate_inv_4", name), ("agate_nand2_1", name)]
                     for name in ("tt", "ss")}


PENDING_ROW = "charact:agate_buf_2:tt  Left out: a midpoint is past the bound at the fastest slews.\n"


@pytest.mark.parametrize("pending_text, code", [("", 2), (PENDING_ROW, 0)])
def test_the_characteriser_writes_what_meets_the_bound_and_tells_by_its_exit_status(
        tmp_path, monkeypatch, capsys, pending_text, code):
    corner = read_corners()["tt"]
    found = {"tt": [made_up_result("agate_inv_1"), with_worst(made_up_result("agate_buf_2"), 1.5)]}
    monkeypatch.setattr(charact_main, "characterise_all", lambda *arguments, **options: found)
    (tmp_path / "pending").write_text("# open rows\n" + pending_text)
    status = charact_main.main(["agate_inv_1", "agate_buf_2", "--corner", "tt", "--out", str(tmp_path / "lib"),
                                "--max-load", "0.2", "--max-slew", "1", "--commit", COMMIT,
                                "--pending", str(tmp_path / "pending")])
    out, err = capsys.readouterr()
    assert status == code
    text = (tmp_path / "lib" / file_name(corner)).read_text()
    assert "cell (agate_inv_1)" in text and "cell (agate_buf_2)" not in text
    assert (f"   Made by `python -m agate_ladder.charact agate_inv_1 agate_buf_2 --corner tt --out {tmp_path / 'lib'} "
            "--max-load 0.2") in text
    assert text.splitlines()[1].endswith("`, cells named on the command line.")
    assert ("left out: agate_buf_2 at tt is left out of the libraries: 1 midpoint table entries past the bound on a "
            "4 x 4 grid after 0 round(s)") in out
    assert "pending row charact:agate_buf_2:tt" in out
    assert ("charact:agate_buf_2:tt is not on the pending list" in err) is (code == 2)


def test_the_characteriser_fails_on_a_garbled_pending_list(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(charact_main, "characterise_all", lambda *arguments, **options: pytest.fail("ran"))
    (tmp_path / "pending").write_text("charact:agate_buf_2:tt\n")
    status = charact_main.main(["agate_inv_1", "--corner", "tt", "--out", str(tmp_path / "lib"), "--max-load", "0.2",
                                "--max-slew", "1", "--commit", COMMIT, "--pending", str(tmp_path / "pending")])
    assert status == 1 and "needs KEY:CHECK and a reason" in capsys.readouterr().err


# readers

def test_opensta_reads_the_library_without_warnings(library, tmp_path):
    _, path = library
    output = run_sta(f"read_liberty {path}\nputs \"read [llength [get_lib_cells agate_drivers__tt_025C_1v80/*]] cells\"\n",
                     tmp_path)
    assert not re.search(r"warning|error", output, re.I), output
    assert f"read {len(CELLS)} cells" in output


def test_yosys_reads_the_library(library):
    _, path = library
    assert shutil.which("yosys"), "Yosys is not on PATH"
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"Imported {len(CELLS)} cell types from liberty file." in done.stdout
    assert not re.search(r"warning|error", done.stdout + done.stderr, re.I)


NETLIST = """module top (in, side, inv_out, nand_out);
  input in, side;
  output inv_out, nand_out;
  agate_inv_1 u1 (.A(in), .Y(inv_out));
  agate_nand2_1 u2 (.A(side), .B(in), .Y(nand_out));
endmodule
"""

# off the grid in both axes, in the last interval of both, and past the end of both
LOOKUPS = ((0.02, 0.001), (0.5, 0.1), (1.3, 0.25))


def test_opensta_table_lookup_matches_ours(library, tmp_path):
    results, path = library
    (tmp_path / "top.v").write_text(NETLIST)
    script = [f"read_liberty {path}", "read_verilog top.v", "link_design top",
              "set_input_transition 0.1 [get_ports side]"]
    for slew, load in LOOKUPS:
        script += [f"set_input_transition {slew} [get_ports in]", f"set_load {load} [get_ports inv_out]",
                   f"set_load {load} [get_ports nand_out]",
                   "report_dcalc -from u1/A -to u1/Y -digits 8", "report_dcalc -from u2/B -to u2/Y -digits 8"]
    output = run_sta("\n".join(script) + "\n", tmp_path)
    found = [float(value) for value in re.findall(r"Table value = ([-+0-9.eE]+)", output)]

    # each report: input rise (cell_fall, fall_transition), then input fall (cell_rise, rise_transition)
    inv, nand = results[0].tables["A"], results[2].tables["B"]
    expected = []
    for slew, load in LOOKUPS:
        for tables in (inv, nand):
            for name in ("cell_fall", "fall_transition", "cell_rise", "rise_transition"):
                expected.append(grid.lookup(SLEWS, LOADS, tables[name], slew, load))
    assert len(found) == len(expected), output
    assert np.allclose(found, expected, rtol=1e-6, atol=1e-8)
    assert len(set(np.round(expected, 9))) == len(expected)
