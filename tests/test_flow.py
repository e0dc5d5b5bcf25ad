import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from agate_ladder import flow
from agate_ladder.extract import closed_forms
from agate_ladder.flow import FlowError, LineSpec

ROOT = Path(__file__).resolve().parent.parent


BENCH_CORNER = {"SIGNOFF_RC": "hrhc", "SIGNOFF_TEMP": "100", "SIGNOFF_VDD": "1.6", "SIGNOFF_PROCESS": "ss"}


# the line bench needs the corner's RC and temperature, the benches with transistors also its supply and models
@pytest.mark.parametrize("command, missing", [("bench", "SIGNOFF_RC"), ("bench", "SIGNOFF_TEMP"),
                                              ("bench-driven", "SIGNOFF_VDD"), ("bench-driven", "SIGNOFF_PROCESS")])
def test_bench_stops_without_its_corner(command, missing):
    message = f"{missing} is not set"
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= BENCH_CORNER
    del environment[missing]
    done = subprocess.run([sys.executable, "-m", "agate_ladder", command, "--jobs", "2"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("value", ["", "typical", "nokit"])
def test_bench_refuses_other_rc_values(value):
    with pytest.raises(FlowError, match="SIGNOFF_RC"):
        flow.bench_corner(BENCH_CORNER | {"SIGNOFF_RC": value})


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD"])
@pytest.mark.parametrize("value", ["", "hot", "nan", "25C"])
def test_bench_refuses_a_garbled_number(name, value):
    with pytest.raises(FlowError, match=name):
        flow.bench_corner(BENCH_CORNER | {name: value})


def test_bench_corner_names_every_missing_and_garbled_variable_at_once():
    with pytest.raises(FlowError) as raised:
        flow.bench_corner({"SIGNOFF_RC": "typical", "SIGNOFF_VDD": "high"})
    assert str(raised.value).startswith(
        "the bench takes its corner from the environment, and SIGNOFF_TEMP and SIGNOFF_PROCESS are not set; "
        "SIGNOFF_RC is 'typical', not one of nominal, hrhc, lrlc; SIGNOFF_VDD is 'high', not a number. ")
    with pytest.raises(FlowError, match="and SIGNOFF_TEMP is not set. .* e.g. SIGNOFF_RC=nominal SIGNOFF_TEMP=25 for tt$"):
        flow.bench_corner({"SIGNOFF_RC": "hrhc"}, devices=False)


def test_bench_corner_reads_all():
    assert flow.bench_corner(BENCH_CORNER) == flow.Corner("hrhc", 100.0, "ss", 1.6)


def test_bench_corner_without_devices_needs_rc_and_temperature_only():
    wires = {"SIGNOFF_RC": "hrhc", "SIGNOFF_TEMP": "100"}
    assert flow.bench_corner(wires, devices=False) == flow.Corner("hrhc", 100.0, None, None)
    for name in wires:
        with pytest.raises(FlowError, match=f"{name} is not set"):
            flow.bench_corner({key: value for key, value in wires.items() if key != name}, devices=False)
    for name in ("SIGNOFF_VDD", "SIGNOFF_PROCESS"):
        with pytest.raises(FlowError, match=f"{name} is not set"):
            flow.bench_corner({key: value for key, value in BENCH_CORNER.items() if key != name})


def test_corners_follow_the_kit_extraction():
    # the corners stand in the locked limits that signoff/lines.toml includes
    assert flow.read_corners() == {"tt": flow.Corner("nominal", 25.0, "tt", 1.8), "ss": flow.Corner("hrhc", 100.0, "ss", 1.6),
                                   "ff": flow.Corner("lrlc", -40.0, "ff", 1.95)}


def test_corner_without_rc_or_temperature_fails(tmp_path):
    path = tmp_path / "lines.toml"
    head = '[[corner]]\nname = "tt"\nprocess = "tt"\n'
    path.write_text(head + 'vdd = 1.8\ntemp = 25\n')
    with pytest.raises(FlowError, match="params.rc"):
        flow.read_corners(path)
    path.write_text(head + 'vdd = 1.8\nparams = {rc = "nominal"}\n')
    with pytest.raises(FlowError, match="temp"):
        flow.read_corners(path)
    path.write_text(head + 'temp = 25\nparams = {rc = "nominal"}\n')
    with pytest.raises(FlowError, match="vdd"):
        flow.read_corners(path)
    path.write_text(head + 'vdd = 1.8\ntemp = "warm"\nparams = {rc = "nominal"}\n')
    with pytest.raises(FlowError, match="warm"):
        flow.read_corners(path)
    path.write_text(head + 'vdd = 1.8\ntemp = 25\nparams = {rc = "typical"}\n')
    with pytest.raises(FlowError, match="typical"):
        flow.read_corners(path)


def test_corners_through_an_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\nparams = {rc = "hrhc"}\n')
    path = tmp_path / "lines.toml"
    path.write_text('include = "limits.toml"\n')
    assert flow.read_corners(path, root=tmp_path) == {"ss": flow.Corner("hrhc", 100.0, "ss", 1.6)}
    path.write_text('include = "nosuch.toml"\n')
    with pytest.raises(FlowError, match="nosuch.toml"):
        flow.read_corners(path, root=tmp_path)
    path.write_text('name = "lines"\n')
    with pytest.raises(FlowError, match="no \\[\\[corner\\]\\]"):
        flow.read_corners(path, root=tmp_path)


def test_sample_files(tmp_path, nominal):
    assert [line.layer for line in flow.read_sample("ci")] == ["met1", "met5", "met5"]
    with pytest.raises(FlowError, match="nosuch"):
        flow.read_sample("nosuch")
    garbled = tmp_path / "sample.toml"
    garbled.write_text("[[ci]]\nlayer = met1\n")
    with pytest.raises(FlowError, match="the entry layer of \\[\\[ci\\]\\] number 1 does not parse"):
        flow.read_sample("ci", garbled)
    with pytest.raises(FlowError, match="at least 1.6"):
        LineSpec("met5", 1.5).section(nominal)
    assert LineSpec("met5", 1.6).section(nominal).width_um == 1.6


def test_a_figure_that_is_not_finite_fails(met1, monkeypatch, tmp_path):
    monkeypatch.setattr(closed_forms, "dc_resistance", lambda section: 0.0)
    with pytest.raises(FlowError, match="dc_resistance_error_pct"):
        flow.study(met1, "tt", "nominal", tmp_path)


def test_study_of_met1(met1, tmp_path):
    result = flow.study(met1, "tt", "nominal", tmp_path)
    assert result.cells["I"].flat and result.cells["II"].flat
    assert "loop_inductance_error_pct" not in result.figures
    assert any("loop inductance not held to the closed form" in note for note in result.notes)
    assert result.figures["dc_resistance_error_pct"] < 1
    assert "low_inductance_error_pct" in result.figures
    assert any(note.startswith("the silicon carries 8.08 % of the return current at 50 MHz, which moves L by -1.34 to 0 %")
               for note in result.notes)
    assert all(np.isfinite(value) for value in result.figures.values())


def test_a_record_without_a_closed_form_fails(met1, monkeypatch, tmp_path):
    def garbled(section):
        raise closed_forms.ClosedFormError("met1: thickness nan um is not a positive number")
    monkeypatch.setattr(closed_forms, "low_inductance", garbled)
    with pytest.raises(FlowError, match="met1_w0.14 at tt \\(nominal\\): met1: thickness nan um"):
        flow.study(met1, "tt", "nominal", tmp_path)


def test_lengths_and_cells_of_a_sample(tmp_path):
    assert flow.read_lengths("ci") == [500.0, 8000.0]
    assert flow.read_cells("ci")["receivers"] == ["agate_inv_4"]
    path = tmp_path / "sample.toml"
    path.write_text('[lengths]\nci = [500.0, -1.0]\n[cells.ci]\ndrivers = ["agate_buf_8"]\nlogic = ["agate_buf_8"]\n')
    with pytest.raises(FlowError, match="positive numbers"):
        flow.read_lengths("ci", path)
    with pytest.raises(FlowError, match="\\[cells.ci\\] logic names agate_buf_8 also among the drivers"):
        flow.read_cells("ci", path)
    with pytest.raises(FlowError, match="\\[lengths\\] has no entry default"):
        flow.read_lengths("default", path)
    path.write_text('[cells.ci]\nspares = ["agate_buf_8"]\n')
    with pytest.raises(FlowError, match="lists under"):
        flow.read_cells("ci", path)


# faults planted in a copy of the sample file, and the table and entry that the message must name
@pytest.mark.parametrize("old, new, place", [
    ("ci = [500.0, 8000.0]", "ci = [500.0, 8000.0,, ]", "the entry ci of [lengths]"),
    ("ci = [500.0, 8000.0]", "ci = [500.0, 8000.0", "the entry ci of [lengths]"),
    ("ci = [500.0, 8000.0]", "ci = [500.0, 8000.0]\nci = [1000.0]", "the entry ci of [lengths]"),
    ("default = [500.0, 8000.0]", "default = [500.0, 8000.0", "the entry default of [driven]"),
    ('[cells.ci]\ndrivers = ["agate_inv_1"', '[cells.ci]\ndrivers = [agate_inv_1', "the entry drivers of [cells.ci]"),
    ("[cells.ci]", "[cells.ci", "the table header [cells.ci"),
    ("width = 4.0\n\n# Lines of the main job", "width = 4.0.0\n\n# Lines of the main job", "the entry width of [[ci]] number 6"),
    ('"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"', '"sky130_fd_sc_hd__buf_1" "sky130_fd_sc_hd__buf_2"',
     "the entry default of [kitcheck]"),
    ('width = "min", lengths = [2000.0', 'width = "min" lengths = [2000.0', "the entry default of [clock]"),
])
def test_a_sample_file_that_does_not_parse_names_the_table_and_entry(tmp_path, old, new, place):
    text = flow.SAMPLE_FILE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sample.toml"
    path.write_text(text.replace(old, new))
    for reader in (flow.read_sample, flow.read_lengths, flow.read_driven, flow.read_cells, flow.read_clock):
        with pytest.raises(FlowError) as raised:
            reader("ci", path)
        assert str(raised.value).startswith(f"{path}: {place} does not parse (")
        assert "sample 'ci'" not in str(raised.value)


def test_a_byte_that_is_not_utf8_names_the_file_and_line(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_bytes(flow.SAMPLE_FILE.read_bytes().replace(b"[driven]", b"[driven]\n# caf\xe9"))
    line = path.read_bytes().split(b"\n").index(b"# caf\xe9") + 1
    for reader in (flow.read_sample, flow.read_lengths, flow.read_driven, flow.read_cells, flow.read_clock):
        with pytest.raises(FlowError, match=f"^{path}:{line}: byte 0xe9 is not UTF-8, so the sample file cannot be read$"):
            reader("ci", path)
    corners = tmp_path / "lines.toml"
    corners.write_bytes(b'name = "lines"\n\xff\n')
    with pytest.raises(FlowError, match=f"^{corners}:2: byte 0xff is not UTF-8, so the configuration cannot be read$"):
        flow.read_corners(corners)


# clock lines

def test_clock_lines_of_the_samples():
    assert flow.read_clock("ci") == []
    lengths, drivers = (2000.0, 4000.0, 8000.0), ("agate_buf_16", "agate_buf_32")
    assert flow.read_clock("default") == [flow.ClockLine("met5", "min", lengths, drivers),
                                          flow.ClockLine("met5", 4.0, lengths, drivers)]


def clock_sample(tmp_path, entries):
    """A copy of the sample file whose CI sample holds the given clock entries."""
    text = flow.SAMPLE_FILE.read_text()
    assert text.count("\nci = []\n") == 1
    path = tmp_path / "sample.toml"
    path.write_text(text.replace("\nci = []\n", f"\nci = [{entries}]\n"))
    return path


GOOD_CLOCK = '{layer = "met5", width = 4.0, lengths = [8000.0, 2000.0], drivers = ["agate_buf_32"]}'


def test_a_clock_line_reads_with_its_lengths_in_order(tmp_path):
    [line] = flow.read_clock("ci", clock_sample(tmp_path, GOOD_CLOCK))
    assert (line.layer, line.width, line.lengths, line.drivers) == ("met5", 4.0, (2000.0, 8000.0), ("agate_buf_32",))
    assert line.where.endswith("[clock] entry ci number 1")


@pytest.mark.parametrize("entries, message", [
    ('"met5"', "number 1 must hold exactly the keys layer, width, lengths, drivers"),
    (GOOD_CLOCK.replace(', drivers = ["agate_buf_32"]', ""), "must hold exactly the keys"),
    (GOOD_CLOCK.replace("}", ", corner = \"ss\"}"), "must hold exactly the keys"),
    (GOOD_CLOCK.replace('"met5"', '"met3"').replace("4.0", '"min"'), "met3 at width 'min', which is not a studied line of sample 'ci'"),
    (GOOD_CLOCK.replace("4.0", '"min"'), "met5 at width 'min', which is not a studied line"),
    (GOOD_CLOCK.replace("4.0", "2.0"), "met5 at width 2.0, which is not a studied line"),
    (GOOD_CLOCK.replace("4.0", "true"), "met5 at width True, which is not a studied line"),
    (GOOD_CLOCK.replace("[8000.0, 2000.0]", "[]"), "lengths must be a list of finite positive numbers"),
    (GOOD_CLOCK.replace("[8000.0, 2000.0]", "[8000.0, -2000.0]"), "lengths must be a list of finite positive numbers"),
    (GOOD_CLOCK.replace("[8000.0, 2000.0]", '"8000"'), "lengths must be a list of finite positive numbers"),
    (GOOD_CLOCK.replace("[8000.0, 2000.0]", "[8000.0, 8000]"), "lengths holds lengths that repeat"),
    (GOOD_CLOCK.replace('["agate_buf_32"]', "[]"), "drivers must be a list of cell names, not []"),
    (GOOD_CLOCK.replace('["agate_buf_32"]', '"agate_buf_32"'), "drivers must be a list of cell names"),
    (GOOD_CLOCK.replace('["agate_buf_32"]', '["agate_buf_32", "agate_buf_32"]'), "drivers repeat"),
    (GOOD_CLOCK.replace('["agate_buf_32"]', '["agate_buf_32", "agate_inv_4"]'),
     "agate_inv_4 is not among the drivers of [cells.ci]"),
    (GOOD_CLOCK.replace('["agate_buf_32"]', '["nokit_buf_32"]'), "nokit_buf_32 is not among the drivers"),
    (f"{GOOD_CLOCK}, {GOOD_CLOCK.replace('[8000.0, 2000.0]', '[4000.0]')}", "number 2 names met5 at width 4.0 again"),
])
def test_a_garbled_clock_line_fails(tmp_path, entries, message):
    path = clock_sample(tmp_path, entries)
    with pytest.raises(FlowError, match=re.escape(message)) as raised:
        flow.read_clock("ci", path)
    assert str(raised.value).startswith(f"{path}: [clock] entry ci ")


def test_a_missing_clock_table_or_entry_fails(tmp_path):
    text = flow.SAMPLE_FILE.read_text()
    path = tmp_path / "sample.toml"
    path.write_text(text.replace("\nci = []\n", "\n"))
    with pytest.raises(FlowError, match=re.escape("[clock] has no entry ci")):
        flow.read_clock("ci", path)
    path.write_text(text.replace("\nci = []\n", "\nci = 2000.0\n"))
    with pytest.raises(FlowError, match=re.escape("[clock] entry ci must be a list of lines, not 2000.0")):
        flow.read_clock("ci", path)
    path.write_text(text.replace("[clock]", "[clocks]"))
    with pytest.raises(FlowError, match=re.escape("there is no [clock] table")):
        flow.read_clock("ci", path)


def test_the_study_driver_names_the_file_and_table(tmp_path):
    assert flow.study_driver("ci") == flow.study_driver("default") == "agate_buf_32"
    path = tmp_path / "sample.toml"
    path.write_text('[cells.ci]\ndrivers = []\nlogic = ["agate_nand2_1"]\n')
    with pytest.raises(FlowError, match=f"^{path}: \\[cells.ci\\] drivers: no driver cell to choose the strongest from$"):
        flow.study_driver("ci", path)


def test_an_unknown_sample_lists_the_samples(tmp_path):
    with pytest.raises(FlowError, match="there is no sample 'nosuch' \\(samples: ci, default\\)$"):
        flow.read_sample("nosuch")
    path = tmp_path / "sample.toml"
    path.write_text("[lengths]\nci = [500.0]\n")
    with pytest.raises(FlowError, match="there is no sample 'ci' \\(samples: none\\)$"):
        flow.read_sample("ci", path)


def test_a_line_without_a_width_names_its_entry(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text('[[ci]]\nlayer = "met1"\nwidth = "min"\n\n[[ci]]\nlayer = "met5"\n')
    with pytest.raises(FlowError, match="\\[\\[ci\\]\\] number 2 needs a layer and a width"):
        flow.read_sample("ci", path)


def test_bad_lengths_name_their_table_and_entry(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text("[lengths]\nci = [500.0, 'far']\n")
    with pytest.raises(FlowError, match="\\[lengths\\] entry ci must be a list of finite positive numbers"):
        flow.read_lengths("ci", path)


def test_study_flag_of_a_sample(tmp_path):
    assert [line.study for line in flow.read_sample("ci")] == [True, False, True]
    path = tmp_path / "sample.toml"
    path.write_text('[[ci]]\nlayer = "met1"\nwidth = "min"\nstudy = "no"\n')
    with pytest.raises(FlowError, match="true or false"):
        flow.read_sample("ci", path)


def test_line_only_lines_go_to_the_line_bench_alone():
    assert [(line.layer, line.width) for line in flow.read_sample("ci")] == [("met1", "min"), ("met5", "min"), ("met5", 4.0)]
    found = flow.read_sample("ci", line_bench=True)
    assert [line.layer for line in found] == ["met1", "met2", "met3", "met4", "met5", "met5"]
    assert all(line.width == "min" for line in found[:5])
    assert [line.study for line in found] == [True, False, False, False, False, True]
    assert [line.layer for line in flow.read_sample("default", line_bench=True)] == [
        "met1", "met2", "met3", "met4", "met4", "met5", "met5"]


@pytest.mark.parametrize("value", ['"yes"', "1", "[true]"])
def test_a_line_only_key_that_is_not_true_or_false_fails(tmp_path, value):
    path = tmp_path / "sample.toml"
    path.write_text(f'[[ci]]\nlayer = "met1"\nwidth = "min"\n\n[[ci]]\nlayer = "met3"\nwidth = "min"\nline_only = {value}\n')
    for line_bench in (False, True):
        with pytest.raises(FlowError, match="\\[\\[ci\\]\\] number 2 has a line_only key that is not true or false"):
            flow.read_sample("ci", path, line_bench)


@pytest.mark.parametrize("study", ["true", "false"])
def test_a_line_only_line_with_a_study_key_fails(tmp_path, study):
    path = tmp_path / "sample.toml"
    path.write_text(f'[[ci]]\nlayer = "met3"\nwidth = "min"\nline_only = true\nstudy = {study}\n')
    with pytest.raises(FlowError, match="number 1 is for the line bench only.*leave out its study key"):
        flow.read_sample("ci", path, line_bench=True)
    path.write_text(f'[[ci]]\nlayer = "met3"\nwidth = "min"\nline_only = false\nstudy = {study}\n')
    assert flow.read_sample("ci", path)[0].study == (study == "true")


def test_driven_lengths_of_a_sample(tmp_path):
    assert flow.read_driven("ci") == [500.0]
    assert flow.read_driven("default") == [500.0, 8000.0]
    path = tmp_path / "sample.toml"
    path.write_text("[driven]\nci = []\ndefault = [8000, 500.0]\n")
    assert flow.read_driven("ci", path) == []
    assert flow.read_driven("default", path) == [500.0, 8000.0]


@pytest.mark.parametrize("entry, message", [
    ("", "there is no \\[driven\\] table"),
    ("[driven]\nother = [500.0]\n", "\\[driven\\] has no entry ci"),
    ("driven = [500.0]\n", "\\[driven\\] is not a table"),
    ("[driven]\nci = 500.0\n", "positive numbers"),
    ('[driven]\nci = ["500"]\n', "positive numbers"),
    ("[driven]\nci = [500.0, -8000.0]\n", "positive numbers"),
    ("[driven]\nci = [0.0]\n", "positive numbers"),
    ("[driven]\nci = [500.0, true]\n", "positive numbers"),
    ("[driven]\nci = [500.0, 8000.0, 500]\n", "repeat"),
])
def test_garbled_driven_lengths_fail(tmp_path, entry, message):
    path = tmp_path / "sample.toml"
    path.write_text(entry)
    with pytest.raises(FlowError, match=message):
        flow.read_driven("ci", path)


def test_infinite_driven_length_fails(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text("[driven]\nci = [500.0, inf]\n")
    with pytest.raises(FlowError):
        flow.read_driven("ci", path)


def test_missing_sample_file_fails_for_driven_lengths(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        flow.read_driven("ci", tmp_path / "absent.toml")
