import os
import re
from pathlib import Path

import pytest

from agate_ladder import cells, readers
from agate_ladder.readers import ReaderError

EXAMPLE = Path(__file__).resolve().parent / "cases" / "agate_drivers_example.lib"


def garbled(tmp_path, old, new, name="garbled.lib", text=None):
    """A copy of the example with the first OLD replaced, which must be there."""
    text = text if text is not None else EXAMPLE.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def without_cells(text, names):
    for name in names:
        start = text.index(f"  cell ({name}) {{")
        stop = text.index("\n  }\n", start) + len("\n  }\n")
        text = text[:start] + text[stop:]
    return text


# problem lines

@pytest.mark.parametrize("line", [
    "Warning 1245: g.lib line 79, unknown timing_sense negative_unat.",
    "Error: 1291 g.lib line 55, unknown pg_type.",
    "ABC: Warning: Templates are not defined.",
    "ERROR: ABC script did not complete successfully",
    "** cmd error: aborting 'source abc.script'",
    "Warnings: 1 unique messages, 1 total",
    "Segmentation fault (core dumped)",
    "FATAL: out of memory",
])
def test_problem_lines_flag_tool_messages(line):
    assert readers.problem_lines(f"first\n{line}\nlast\n") == [line]


@pytest.mark.parametrize("line", [
    "Parsing Verilog input from `/tmp/pytest-of-ci/pytest-1/test_yosys_fails_on_warning0/design.v' to AST representation.",
    "Found and reported 0 problems.",
    "ABC RESULTS:     agate_nand2_1 cells:        5",
    "agate_library\tagate_drivers_example\t10\ttests/cases/agate_drivers_example.lib",
])
def test_problem_lines_pass_clean_lines(line):
    assert readers.problem_lines(line) == []


def test_run_fails_on_missing_tool_and_time_out(monkeypatch):
    with pytest.raises(ReaderError, match="agate_no_such_tool is not on PATH"):
        readers.run("agate_no_such_tool", ("agate_no_such_tool",), dict(os.environ), "nothing")
    monkeypatch.setattr(readers, "TIMEOUT_S", 0.2)
    with pytest.raises(ReaderError, match=r"did not finish in 0.2 s"):
        readers.run("sleep", ("sleep", "5"), dict(os.environ), "nothing")


def test_run_fails_on_exit_code_alone():
    with pytest.raises(ReaderError, match="exit code 3, 0 warning or error lines\nlast words"):
        readers.run("sh", ("sh", "-c", "echo last words; exit 3"), dict(os.environ), "nothing")


# OpenSTA

def test_sta_reads_example():
    read = readers.read_with_sta([EXAMPLE])
    print(f"sta: {' '.join(read.command)} in {read.seconds:.2f} s")
    assert read.libraries == {str(EXAMPLE): ("agate_drivers_example", len(cells.CELLS))}


def test_sta_reads_corner_files_in_one_run(tmp_path):
    slow = garbled(tmp_path, "library (agate_drivers_example)", "library (agate_drivers_example_ss)", "ss.lib")
    read = readers.read_with_sta([EXAMPLE, slow])
    count = len(cells.CELLS)
    assert read.libraries == {str(EXAMPLE): ("agate_drivers_example", count), str(slow): ("agate_drivers_example_ss", count)}


def test_sta_fails_on_two_libraries_of_one_name(tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text(EXAMPLE.read_text())
    with pytest.raises(ReaderError, match="Warning 1140: .* library agate_drivers_example already exists"):
        readers.read_with_sta([EXAMPLE, copy])


STA_GARBLES = [
    ("timing_sense : negative_unate", "timing_sense : negative_unat", "Warning 1245: .* unknown timing_sense"),
    ('time_unit : "1ns"', 'time_unit : "1xs"', "Warning 1151: .* unknown unit scale x"),
    ("direction : input", "direction : inptu", "Warning 1240: .* unknown port direction"),
    ("values ( \\", 'values ( "0.1", \\', "Warning 1259: .* cell_rise row has 1 columns but axis has 3"),
    ("pg_type : pwell", "pg_type : pwel", "Error: 1291 .* unknown pg_type"),
    # OpenSTA 3.1.0 warns and then crashes on these two
    ('function : "!A"', 'function : "!Q"', "Warning 1130: .* function references unknown port Q"),
    ("library (agate", "librar (agate", "exit code -11"),
]


@pytest.mark.parametrize("old, new, message", STA_GARBLES)
def test_sta_fails_on_garbled_liberty(tmp_path, old, new, message):
    with pytest.raises(ReaderError, match=message):
        readers.read_with_sta([garbled(tmp_path, old, new)])


def test_sta_fails_on_missing_or_no_file(tmp_path):
    with pytest.raises(ReaderError, match=re.escape(f"Liberty file not found: {tmp_path / 'tt.lib'}")):
        readers.read_with_sta([EXAMPLE, tmp_path / "tt.lib"])
    with pytest.raises(ReaderError, match="no Liberty file given"):
        readers.read_with_sta([])


def test_sta_fails_on_library_without_cells(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text(without_cells(EXAMPLE.read_text(), cells.CELLS))
    assert "cell (" not in path.read_text()
    with pytest.raises(ReaderError, match="sta found no cell in"):
        readers.read_with_sta([path])


def test_sta_script_fails_without_file_list_or_file(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "AGATE_LIBERTY"}
    command = ("sta", "-no_init", "-no_splash", "-exit", str(readers.STA_SCRIPT))
    with pytest.raises(ReaderError, match="AGATE_LIBERTY names no Liberty file"):
        readers.run("sta", command, environment, "no file")
    environment["AGATE_LIBERTY"] = f"{EXAMPLE}:{tmp_path / 'ss.lib'}"
    with pytest.raises(ReaderError, match="ss.lib is not a file"):
        readers.run("sta", command, environment, "a missing file")


def test_yosys_script_fails_without_its_inputs():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("AGATE_")}
    with pytest.raises(ReaderError, match="AGATE_LIBERTY is not set"):
        readers.run("yosys", ("yosys", "-c", str(readers.YOSYS_SCRIPT)), environment, "no inputs")


# Yosys

def test_yosys_maps_example_onto_inv_nand2_nor2():
    mapping = readers.map_with_yosys(EXAMPLE)
    print(f"yosys: {' '.join(mapping.command)} in {mapping.seconds:.2f} s, {dict(mapping.cells)}")
    assert {"agate_nand2_1", "agate_nor2_1"} <= set(mapping.cells)
    assert set(mapping.cells) & set(cells.INVERTERS)
    assert set(mapping.cells) <= set(cells.CELLS)


def test_yosys_fails_without_nand2_and_nor2(tmp_path):
    path = tmp_path / "drivers_only.lib"
    path.write_text(without_cells(EXAMPLE.read_text(), cells.GATES))
    readers.read_with_sta([path])
    with pytest.raises(ReaderError, match="ABC script did not complete successfully"):
        readers.map_with_yosys(path)


def test_yosys_fails_on_unmapped_flop(tmp_path):
    design = tmp_path / "flop.v"
    design.write_text("module spine_logic (input wire clock, input wire a, input wire b, output reg y);\n"
                      "    always @(posedge clock) y <= !(a & b);\nendmodule\n")
    with pytest.raises(ReaderError, match=r"unmapped cells left in spine_logic: \$_DFF_P_"):
        readers.map_with_yosys(EXAMPLE, design)


def test_yosys_fails_on_warning(tmp_path):
    design = tmp_path / "undriven.v"
    design.write_text("module spine_logic (input wire a, input wire b, output wire y, output wire idle);\n"
                      "    assign y = !(a & b);\nendmodule\n")
    with pytest.raises(ReaderError, match=r"Warning: Wire spine_logic.\\idle is used but has no driver"):
        readers.map_with_yosys(EXAMPLE, design)


def test_yosys_fails_on_foreign_cells(tmp_path):
    path = tmp_path / "foreign.lib"
    path.write_text(EXAMPLE.read_text().replace("agate_nand2_1", "spare_nand2_1"))
    with pytest.raises(ReaderError, match="uses cells that are not ours: spare_nand2_1"):
        readers.map_with_yosys(path)


@pytest.mark.parametrize("old, new, message", [
    ("direction : input", "direction : inptu", "Missing or invalid direction for pin A on cell agate_inv_1"),
    ('function : "!(A&B)"', 'function : "!(A&B"', "ABC script did not complete successfully"),
    ("cell (agate_buf_8)", "cell (agate_buf_4)", "ABC failed with status"),
])
def test_yosys_fails_on_garbled_liberty(tmp_path, old, new, message):
    with pytest.raises(ReaderError, match=message):
        readers.map_with_yosys(garbled(tmp_path, old, new))


def test_yosys_fails_on_missing_inputs_and_wrong_top(tmp_path):
    with pytest.raises(ReaderError, match="Liberty file not found"):
        readers.map_with_yosys(tmp_path / "tt.lib")
    with pytest.raises(ReaderError, match="design not found"):
        readers.map_with_yosys(EXAMPLE, tmp_path / "spine_logic.v")
    with pytest.raises(ReaderError, match="exit code 1"):
        readers.map_with_yosys(EXAMPLE, top="spine_top")


# command line

def test_main_passes_example_and_fails_missing_file(tmp_path, capsys):
    assert readers.main([str(EXAMPLE)]) == 0
    assert "yosys mapped spine_logic onto" in capsys.readouterr().out
    assert readers.main([str(EXAMPLE), str(tmp_path / "ss.lib")]) == 1
    assert "Liberty file not found" in capsys.readouterr().err
