import pytest

from agate_ladder import pending
from agate_ladder.pending import PendingError


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key", ["lines:spec:far_end_error_pct_of_bound", "kitcheck:reference:tt",
                                 "kitcheck:reference", "spines:spec:timed_path_error_pct"])
def test_accuracy_gate_fails(tmp_path, key):
    with pytest.raises(PendingError, match="accuracy gate"):
        pending.check(write(tmp_path, f"{key}  the figure is not met yet\n"))


def test_unbuilt_parts_and_other_rows_pass(tmp_path):
    rows = pending.check(write(tmp_path, "# open\nunbuilt:row:far_end_error_pct_of_bound  arrives with the driven lines\n"
                                         "lines:spec:loop_inductance  tool: a reason of some words\n"))
    assert len(rows) == 2


@pytest.mark.parametrize("text", ["lines:spec:x  too short\n", "nocolon  a reason of words\n",
                                  "unbuilt:a  a reason of words\nunbuilt:a  the same row again\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(PendingError):
        pending.read(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        pending.read(tmp_path / "pending")


def test_project_list_holds_no_accuracy_gate():
    assert pending.check("signoff/pending")
