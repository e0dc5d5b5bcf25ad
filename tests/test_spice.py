import pytest

from agate_ladder import spice
from agate_ladder.spice import SpiceError

DECK = """* divider
V1 in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 1k
.control
set filetype=binary
ac dec 10 1meg 10meg
write $RAW v(out)
.endc
.end
"""


def test_run_reads_every_digit(tmp_path):
    vectors = spice.run(DECK.replace("1k\nR2", "1.23456789012345k\nR2"), tmp_path, points=11)
    assert vectors["v(out)"][0].real == pytest.approx(1000 / 2234.56789012345, rel=1e-14)


def test_wrong_point_count_fails(tmp_path):
    with pytest.raises(SpiceError, match="not 59"):
        spice.run(DECK, tmp_path, points=59)


def test_deck_error_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.run(DECK.replace("R2 out 0 1k", "R2 out 0 1k\nQbad a b"), tmp_path)


def test_no_raw_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        spice.run(DECK.replace("write $RAW v(out)", ""), tmp_path)


def test_garbled_raw_fails(tmp_path):
    spice.run(DECK, tmp_path)
    raw = tmp_path / "deck.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:-8])
    with pytest.raises(SpiceError, match="holds"):
        spice.read_raw(raw)
    raw.write_bytes(b"Title: nothing\n")
    with pytest.raises(SpiceError, match="not a binary raw file"):
        spice.read_raw(raw)
    raw.write_bytes(data.replace(b"No. Points:", b"No. Pts:"))
    with pytest.raises(SpiceError, match="header"):
        spice.read_raw(raw)


def test_template_needs_every_value():
    with pytest.raises(SpiceError, match="needs the value"):
        spice.render("shunt_segment.sp", length_um="1", line="x")


def test_default_workers_follow_the_affinity(monkeypatch):
    # taskset -c 0,1 on an eight-core machine leaves two cores, and two workers
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.default_workers() == 2
