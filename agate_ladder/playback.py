"""The main job's written ladders: every studied length at every corner, held to ladder_playback's bound."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import flow, study
from .progress import Progress

ROW = "ladder_playback"
PENDING_NAME = "ladder"


class PlaybackError(Exception):
    """A playback bound or result that cannot be used."""


def bound(path=flow.CORNER_FILE, root=flow.ROOT):
    """The bound of the ladder_playback row, as the signoff configuration and its includes give it."""
    rows = [row for table in flow.configuration_tables(path, root) for row in table.get("spec", [])
            if isinstance(row, dict) and row.get("name") == ROW]
    if len(rows) != 1:
        raise PlaybackError(f"{path}: {len(rows)} [[spec]] rows named {ROW}, not one")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise PlaybackError(f"{path}: {ROW} has max {value!r}, not a positive number")
    return float(value)


@dataclass(frozen=True)
class WrittenLine:
    """The written ladders of one line, length and corner, with their S21 difference from 10 GHz
    against the fine line of M segments."""

    line: str
    length_um: float
    corner: str
    cells: int
    segments: int
    ladders: tuple          # (topology, written ladder, S21 difference)
    bound: float

    @property
    def worst(self):
        if not self.ladders:
            raise PlaybackError(f"{self.line} at {self.length_um:g} um, {self.corner}: no ladder was played back")
        return max(difference for _, _, difference in self.ladders)

    @property
    def within(self):
        return self.worst <= self.bound

    @property
    def pending_key(self):
        return f"{PENDING_NAME}:{self.line}:{self.length_um:g}:{self.corner}"

    def describe(self):
        return (f"{self.line} at {self.length_um:g} um, {self.corner}: N = {self.cells}, M = {self.segments}, "
                f"S21 from 10 GHz {self.worst:.4g} against {self.bound:g}")


def _one(setup, length, folder, cache, limit):
    cells, segments = setup.rule.cells(length), setup.rule.fine_segments(length)
    where = Path(folder) / setup.corner_name / setup.name
    _, found = study.playback(setup.line, length, cells, segments, where, cache)
    ladders = tuple((topology, written, difference) for topology, (written, difference) in found.items())
    return WrittenLine(setup.name, length, setup.corner_name, cells, segments, ladders, limit)


def check(setups_by_corner, lengths, folder, cache=None, workers=None, limit=None):
    """Every studied length of every line at every corner, in ngspice AC."""
    limit = bound() if limit is None else limit
    jobs = [(setup, length) for setups in setups_by_corner.values() for setup in setups for length in lengths]
    if not jobs:
        raise PlaybackError("no written ladder to play back")
    with ThreadPoolExecutor(max_workers=workers or 1) as pool, Progress("ladder playback", len(jobs)) as shown:
        futures = [shown.watch(pool.submit(_one, setup, length, folder, cache, limit),
                               f"{setup.name} at {length:g} um, {setup.corner_name}") for setup, length in jobs]
        return [future.result() for future in futures]


def write(found, folder):
    """The subcircuits of the ladders that meet the bound, a folder for each corner."""
    paths = []
    for item in found:
        if not item.within:
            continue
        for _, written, _ in item.ladders:
            path = Path(folder) / item.corner / f"{written.name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(written.text)
            paths.append(path)
    return paths


def pending_problems(found, rows):
    """A ladder left out without its row on the pending list, or a row on a ladder that meets the bound."""
    problems = []
    for item in found:
        listed = item.pending_key in rows
        if not item.within and not listed:
            problems.append(f"{item.describe()} is not written, and {item.pending_key} is not on the pending list")
        elif item.within and listed:
            problems.append(f"{item.pending_key} stands on the pending list, but {item.describe()}; the row must go")
    return problems
