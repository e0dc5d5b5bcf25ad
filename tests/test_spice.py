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


# the kit's start-up commands

PFET_DECK = """* one pfet of agate_inv_2's pull-up at ff
{models}
.temp -40
Vd d 0 0
Vg g 0 0
Vs s 0 1.95
X1 d g s s sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.control
set filetype=binary
op
write $RAW i(vd)
.endc
.end
"""


@pytest.fixture(scope="module")
def pfet_deck():
    from agate_ladder import cells
    return PFET_DECK.format(models="\n".join(cells.model_lines("ff")))


def drain_current(deck, folder):
    return float(spice.run(deck, folder)["i(vd)"][0].real)


def test_every_run_starts_up_as_the_kit_asks(tmp_path):
    spice.run(DECK, tmp_path)
    assert (tmp_path / ".spiceinit").read_text().split("\n")[:2] == ["set ngbehavior=hsa", "set ng_nomodcheck"]
    assert "Compatibility modes selected: hs a" in (tmp_path / "deck.log").read_text()


def test_a_start_up_file_of_the_caller_changes_nothing(tmp_path, monkeypatch, pfet_deck):
    ours = drain_current(pfet_deck, tmp_path / "ours")
    # a start-up file such as signoff's, another in HOME, and one in the run folder's parent
    for where in ("init", "home"):
        (tmp_path / where).mkdir()
        (tmp_path / where / ".spiceinit").write_text("set ngbehavior=ltps\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    assert drain_current(pfet_deck, tmp_path / "theirs") == ours


def test_the_kit_mode_moves_the_transistor_current(tmp_path, monkeypatch, pfet_deck):
    ours = drain_current(pfet_deck, tmp_path / "ours")
    monkeypatch.setattr(spice, "start_up", lambda: ("set ng_nomodcheck",))
    without = drain_current(pfet_deck, tmp_path / "without")
    assert abs(without / ours - 1) > 1e-3


def test_the_start_up_commands_enter_the_deck_key(monkeypatch):
    key = spice.deck_key(DECK)
    monkeypatch.setattr(spice, "start_up", lambda: ("set ngbehavior=hs",))
    assert spice.deck_key(DECK) != key


def test_a_kit_without_its_start_up_file_fails(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(SpiceError, match="start-up file cannot be read"):
        spice.start_up("nokit", str(tmp_path))


@pytest.mark.parametrize("text", ["", "* only a comment\n", "set ngbehavior=hsa\nsource other.cir\n"])
def test_a_garbled_start_up_file_fails(tmp_path, text):
    path = tmp_path / "nokit" / spice.START_UP
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(SpiceError, match="start-up file holds no commands"):
        spice.start_up("nokit", str(tmp_path))
