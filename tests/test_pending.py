import re

import pytest

from agate_ladder import cli, pending
from agate_ladder.pending import PendingError

LIMITS = '''kind = "models"
[[spec]]
name = "fine_line_twoport"
figure = "line.fine_line_twoport_pct"
max = 0.5
'''

CONFIGURATION = '''include = "signoff/lines.limits.toml"
[library]
cells = ["agate_inv_1"]
[[spec]]
name = "cascade_converged"
figure = "line.cascade_converged_pct"
max = 1
[[fault]]
name = "capacitance_off_by_1000"
patch = "tests/faults/capacitance_off_by_1000.patch"
fails = "spec:cascade_converged"
[[fault]]
patch = "tests/faults/too_few_cascade_cells.patch"
fails = "spec:cascade_converged"
'''


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def project(tmp_path, key, **files):
    folder = tmp_path / "signoff"
    folder.mkdir()
    for stem, text in files.items():
        (folder / f"{stem.replace('_', '.')}.toml").write_text(text)
    path = folder / "pending"
    path.write_text(f"{key}  a reason of some words\n")
    return path


@pytest.mark.parametrize("key", ["lines:spec:far_end_error_pct_of_bound", "kitcheck:reference:tt", "kitcheck:reference",
                                 "drivers:reference", "spines:spec:timed_path_error_pct", "drivers:arcs:agate_inv_1/tt",
                                 "drivers:arcs", "*:arcs:agate_inv_1/tt", "drivers:*", "lines:spec:*", "lines:spec:far*",
                                 "lines:goals:far_end_delay_ps", "spines:timed_path", "lines:spec:far_end_error_pct_of_bound/schematic",
                                 "lines:spec:strong_drive_error_pct_of_bound", "lines:spec:strong*"])
def test_accuracy_gate_fails(tmp_path, key):
    with pytest.raises(PendingError, match="accuracy gate"):
        pending.check(write(tmp_path, f"{key}  the figure is not met yet\n"))


@pytest.mark.parametrize("key", ["drivers:liberty:agate_inv_1/tt/present", "drivers:liberty:ss/present",
                                 "drivers:arcs_plot", "lines:spec:recovery_*", "lines:spec:near_end_error_pct",
                                 "lines:spec:loop_inductance", "strong_drive:met5_w4"])
def test_other_signoff_rows_pass(tmp_path, key):
    assert key in pending.check(write(tmp_path, f"{key}  the figure is not met yet\n"))


def test_unbuilt_parts_and_other_rows_pass(tmp_path):
    rows = pending.check(write(tmp_path, "# open\nunbuilt:row:near_end_error_pct  arrives with the driven lines\n"
                                         "lines:spec:loop_inductance  tool: a reason of some words\n"))
    assert len(rows) == 2


@pytest.mark.parametrize("key", ["unbuilt:row:fine_line_twoport", "unbuilt:row:cascade_converged", "unbuilt:config:lines",
                                 "unbuilt:lines", "unbuilt:fault:capacitance_off_by_1000", "unbuilt:fault:too_few_cascade_cells",
                                 "unbuilt:cell:agate_inv_1"])
def test_built_part_fails(tmp_path, key):
    path = project(tmp_path, key, lines=CONFIGURATION, lines_limits=LIMITS)
    with pytest.raises(PendingError, match="is built"):
        pending.check(path, path.parent)


@pytest.mark.parametrize("key", ["unbuilt:row:fine_line_twopor", "unbuilt:row:ladder_playback", "unbuilt:config:drivers",
                                 "unbuilt:drivers", "unbuilt:fine_line_twoport", "unbuilt:fault:swap_r1_r2",
                                 "unbuilt:cell:agate_inv_2"])
def test_part_not_built_passes(tmp_path, key):
    path = project(tmp_path, key, lines=CONFIGURATION, lines_limits=LIMITS)
    assert key in pending.check(path, path.parent)


def test_a_sample_row_on_a_judged_cell_is_refused(tmp_path):
    path = project(tmp_path, "sample:drivers:agate_inv_1", drivers=CONFIGURATION, lines_limits=LIMITS)
    with pytest.raises(PendingError, match="sample row names a cell that signoff judges .*agate_inv_1"):
        pending.check(path, path.parent)


def test_a_sample_row_on_a_cell_no_library_holds_passes(tmp_path):
    path = project(tmp_path, "sample:drivers:agate_inv_8", drivers=CONFIGURATION, lines_limits=LIMITS)
    assert "sample:drivers:agate_inv_8" in pending.check(path, path.parent)


def test_folder_is_a_parameter(tmp_path):
    path = write(tmp_path, "unbuilt:row:fine_line_twoport  waits for the fine line\n")
    project(tmp_path, "unbuilt:drivers", lines=LIMITS.replace("fine_line_twoport", "other_row"))
    assert pending.check(path, tmp_path / "signoff")
    (tmp_path / "signoff" / "lines.toml").write_text(LIMITS)
    with pytest.raises(PendingError, match="is built"):
        pending.check(path, tmp_path / "signoff")


# a copy of the list is judged against the project's signoff/, wherever it lies
@pytest.mark.parametrize("key", ["unbuilt:config:lines", "unbuilt:row:fine_line_twoport", "unbuilt:fault:swap_r1_r2",
                                 "unbuilt:cell:agate_inv_4", "sample:drivers:agate_inv_8"])
def test_a_copy_outside_signoff_is_refused_what_the_list_is_refused(tmp_path, key):
    copy = write(tmp_path, pending.PENDING_FILE.read_text() + f"{key}  a reason of some words\n")
    with pytest.raises(PendingError, match=f"in {pending.SIGNOFF_FOLDER}: {key} "):
        pending.check(copy)


def test_the_command_names_the_folder_it_judged_against(tmp_path, capsys):
    copy = write(tmp_path, "unbuilt:config:lines  a reason of some words\n")
    assert cli.main(["pending", str(copy)]) == 1
    line = capsys.readouterr().err.strip()
    assert line.startswith(f"agate-ladder: error: {copy}: an unbuilt row names a part that is built in "
                           f"{pending.SIGNOFF_FOLDER}: unbuilt:config:lines (lines.toml)")
    assert cli.main(["pending", str(copy), "--signoff", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip().endswith(f"on a part that {tmp_path} holds")
    assert cli.main(["pending"]) == 0
    assert f"on a part that {pending.SIGNOFF_FOLDER} holds" in capsys.readouterr().out


@pytest.mark.parametrize("files", [{"lines": CONFIGURATION + "[[spec]\n", "lines_limits": LIMITS},
                                   {"lines": CONFIGURATION, "lines_limits": LIMITS + "max = 2\n"},
                                   {"lines": CONFIGURATION, "lines_limits": "[spec]\nname = 'fine_line_twoport'\n"},
                                   {"lines": CONFIGURATION, "lines_limits": "[[spec]]\nfigure = 'line.x'\n"},
                                   {"lines": CONFIGURATION},
                                   {"lines": CONFIGURATION.replace("signoff/lines", "../shared/lock/signoff/lines"),
                                    "lines_limits": LIMITS}])
def test_garbled_or_unread_signoff_folder_fails(tmp_path, files):
    path = project(tmp_path, "unbuilt:row:ladder_playback", **files)
    with pytest.raises(PendingError):
        pending.check(path, path.parent)


def test_missing_signoff_folder_fails(tmp_path):
    with pytest.raises(PendingError, match="no signoff folder"):
        pending.check(write(tmp_path, "unbuilt:fine_line  a reason of some words\n"), tmp_path / "signoff")


@pytest.mark.parametrize("text", ["lines:spec:x  too short\n", "nocolon  a reason of words\n",
                                  "unbuilt:a  a reason of words\nunbuilt:a  the same row again\n",
                                  "unbuilt:layers:met2  a reason of words\n", "unbuilt:row:*  a reason of words\n",
                                  "unbuilt:row:a:b  a reason of words\n", "unbuilt:  a reason of words\n",
                                  "lines::x  a reason of words\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(PendingError):
        pending.read(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        pending.read(tmp_path / "pending")


def test_project_list_holds_no_accuracy_gate():
    assert pending.check("signoff/pending")


# a byte that is not UTF-8, and a long row quoted only in part

def test_a_byte_that_is_not_utf8_names_the_list_and_line(tmp_path, capsys):
    text = pending.PENDING_FILE.read_bytes()
    lines = text.split(b"\n")
    lines[2] = lines[2][:20] + b"\xff" + lines[2][20:]
    copy = tmp_path / "pending"
    copy.write_bytes(b"\n".join(lines))
    with pytest.raises(PendingError, match=f"^{copy}:3: byte 0xff is not UTF-8, so the pending list cannot be read$"):
        pending.read(copy)
    assert cli.main(["pending", str(copy)]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"agate-ladder: error: {copy}:3: byte 0xff is not UTF-8, so the pending list cannot be read\n"
    assert captured.out == ""


def test_a_byte_that_is_not_utf8_in_a_signoff_file_names_it(tmp_path):
    path = project(tmp_path, "unbuilt:row:ladder_playback", lines=CONFIGURATION, lines_limits=LIMITS)
    limits = path.parent / "lines.limits.toml"
    limits.write_bytes(limits.read_bytes().replace(b"models", b"mod\xffels"))
    with pytest.raises(PendingError, match=f"{limits}:1: byte 0xff is not UTF-8, so the configuration cannot be read"):
        pending.check(path, path.parent)


@pytest.mark.parametrize("row", ["lines:spec:" + "z" * 400 + "  too short", "nocolon" + " a reason of words" * 30,
                                 "unbuilt:layers:met2" + "_more" * 100 + "  a reason of words",
                                 "lines::x" + "y" * 300 + "  a reason of words"])
def test_a_bad_row_is_quoted_in_part(tmp_path, row):
    with pytest.raises(PendingError) as raised:
        pending.read(write(tmp_path, f"# open\n{row}\n"))
    message = str(raised.value)
    assert message.startswith(f"{tmp_path / 'pending'}:2: ")
    quoted = re.search(r"'([^']*)'", message).group(1)
    assert row.startswith(quoted.removesuffix("...")) and len(quoted) == pending.QUOTE_LIMIT + 3
    assert len(message) < len(str(tmp_path)) + 260
