import pytest

from agate_ladder import pending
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
                                 "lines:goals:far_end_delay_ps", "spines:timed_path", "lines:spec:far_end_error_pct_of_bound/schematic"])
def test_accuracy_gate_fails(tmp_path, key):
    with pytest.raises(PendingError, match="accuracy gate"):
        pending.check(write(tmp_path, f"{key}  the figure is not met yet\n"))


@pytest.mark.parametrize("key", ["drivers:liberty:agate_inv_1/tt/present", "drivers:liberty:ss/present",
                                 "drivers:arcs_plot", "lines:spec:recovery_*", "lines:spec:near_end_error_pct",
                                 "lines:spec:loop_inductance"])
def test_other_signoff_rows_pass(tmp_path, key):
    assert key in pending.check(write(tmp_path, f"{key}  the figure is not met yet\n"))


def test_unbuilt_parts_and_other_rows_pass(tmp_path):
    rows = pending.check(write(tmp_path, "# open\nunbuilt:row:far_end_error_pct_of_bound  arrives with the driven lines\n"
                                         "lines:spec:loop_inductance  tool: a reason of some words\n"))
    assert len(rows) == 2


@pytest.mark.parametrize("key", ["unbuilt:row:fine_line_twoport", "unbuilt:row:cascade_converged", "unbuilt:config:lines",
                                 "unbuilt:lines", "unbuilt:fault:capacitance_off_by_1000", "unbuilt:fault:too_few_cascade_cells",
                                 "unbuilt:cell:agate_inv_1"])
def test_built_part_fails(tmp_path, key):
    path = project(tmp_path, key, lines=CONFIGURATION, lines_limits=LIMITS)
    with pytest.raises(PendingError, match="is built"):
        pending.check(path)


@pytest.mark.parametrize("key", ["unbuilt:row:fine_line_twopor", "unbuilt:row:ladder_playback", "unbuilt:config:drivers",
                                 "unbuilt:drivers", "unbuilt:fine_line_twoport", "unbuilt:fault:swap_r1_r2",
                                 "unbuilt:cell:agate_inv_2"])
def test_part_not_built_passes(tmp_path, key):
    assert key in pending.check(project(tmp_path, key, lines=CONFIGURATION, lines_limits=LIMITS))


def test_a_sample_row_on_a_judged_cell_is_refused(tmp_path):
    path = project(tmp_path, "sample:drivers:agate_inv_1", drivers=CONFIGURATION, lines_limits=LIMITS)
    with pytest.raises(PendingError, match="sample row names a cell that signoff judges .*agate_inv_1"):
        pending.check(path)


def test_a_sample_row_on_a_cell_no_library_holds_passes(tmp_path):
    path = project(tmp_path, "sample:drivers:agate_inv_8", drivers=CONFIGURATION, lines_limits=LIMITS)
    assert "sample:drivers:agate_inv_8" in pending.check(path)


def test_folder_is_a_parameter(tmp_path):
    path = write(tmp_path, "unbuilt:row:fine_line_twoport  waits for the fine line\n")
    assert pending.check(path)
    project(tmp_path, "unbuilt:drivers", lines=CONFIGURATION, lines_limits=LIMITS)
    with pytest.raises(PendingError, match="is built"):
        pending.check(path, tmp_path / "signoff")


@pytest.mark.parametrize("files", [{"lines": CONFIGURATION + "[[spec]\n", "lines_limits": LIMITS},
                                   {"lines": CONFIGURATION, "lines_limits": LIMITS + "max = 2\n"},
                                   {"lines": CONFIGURATION, "lines_limits": "[spec]\nname = 'fine_line_twoport'\n"},
                                   {"lines": CONFIGURATION, "lines_limits": "[[spec]]\nfigure = 'line.x'\n"},
                                   {"lines": CONFIGURATION},
                                   {"lines": CONFIGURATION.replace("signoff/lines", "../shared/lock/signoff/lines"),
                                    "lines_limits": LIMITS}])
def test_garbled_or_unread_signoff_folder_fails(tmp_path, files):
    with pytest.raises(PendingError):
        pending.check(project(tmp_path, "unbuilt:row:ladder_playback", **files))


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
