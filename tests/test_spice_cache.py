import numpy as np
import pytest

from agate_ladder import spice
from agate_ladder.spice import SpiceError

# an RC step, 1 kohm into the included 1 pF, 5 ns of it
DECK = """* rc step
.include {include}
V1 in 0 pwl(0 0 0.1n 0 0.2n 1)
R1 in out 1k
Xload out load
.control
set filetype=binary
tran 50p 5n
write $RAW v(out)
.endc
.end
"""
LOAD = ".subckt load a\nC1 a 0 1p\n.ends load\n"


def include(folder, text=LOAD, name="load.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def deck(path):
    return DECK.format(include=path)


def test_key_follows_the_included_content_not_its_path(tmp_path):
    first = include(tmp_path / "one")
    second = include(tmp_path / "two")
    assert spice.deck_key(deck(first)) == spice.deck_key(deck(second))

    changed = include(tmp_path / "three", LOAD.replace("1p", "2p"))
    assert spice.deck_key(deck(changed)) != spice.deck_key(deck(first))
    assert spice.deck_key(deck(first).replace("1k", "2k")) != spice.deck_key(deck(first))


def test_key_of_a_missing_include_fails(tmp_path):
    with pytest.raises(SpiceError, match="not a file"):
        spice.deck_key(deck(tmp_path / "absent.sp"))


def test_key_follows_a_nested_include(tmp_path):
    inner = include(tmp_path, LOAD, "inner.sp")
    outer = include(tmp_path, f".include {inner}\n", "outer.sp")
    before = spice.deck_key(deck(outer))
    include(tmp_path, LOAD.replace("1p", "2p"), "inner.sp")
    assert spice.deck_key(deck(outer)) != before


def test_cached_run_runs_ngspice_once(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    text = deck(include(tmp_path / "one"))
    first, cached = spice.cached_run(text, tmp_path / "first", "rc", cache)
    assert not cached
    assert (cache / f"{spice.deck_key(text)}.npz").is_file()
    # 1 ns of RC, and the ramp's middle 4.85 ns before the end: 1 - exp(-4.85) = 0.9922
    assert first["v(out)"][-1].real == pytest.approx(0.9922, abs=1e-3)

    def refuse(*arguments, **keywords):
        raise AssertionError("ngspice ran a deck that the cache holds")

    monkeypatch.setattr(spice, "run", refuse)
    moved = deck(include(tmp_path / "two"))
    second, cached = spice.cached_run(moved, tmp_path / "second", "rc", cache)
    assert cached
    assert second.keys() == first.keys()
    assert all(np.array_equal(second[name], first[name]) for name in first)


@pytest.fixture
def cache_file(tmp_path):
    text = deck(include(tmp_path))
    path = tmp_path / "cache" / f"{spice.deck_key(text)}.npz"
    path.parent.mkdir()
    return text, path


def test_garbled_cache_file_fails(tmp_path, cache_file, monkeypatch):
    text, path = cache_file
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: pytest.fail("ngspice ran past a garbled cache"))
    path.write_bytes(b"\x00\x13junk, not an npz archive\xff" * 8)
    with pytest.raises(SpiceError, match="does not read"):
        spice.cached_run(text, tmp_path / "run", "rc", path.parent)


def test_cache_file_of_unequal_vectors_fails(tmp_path, cache_file):
    text, path = cache_file
    np.savez(path, time=np.arange(4.0), out=np.arange(3.0))
    with pytest.raises(SpiceError, match="one length"):
        spice.cached_run(text, tmp_path / "run", "rc", path.parent)
    np.savez(path)
    with pytest.raises(SpiceError, match="one length"):
        spice.cached_run(text, tmp_path / "run", "rc", path.parent)


def test_truncated_cache_file_fails(tmp_path, cache_file):
    text, path = cache_file
    np.savez(path, time=np.arange(100.0), out=np.arange(100.0))
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(SpiceError):
        spice.cached_run(text, tmp_path / "run", "rc", path.parent)
