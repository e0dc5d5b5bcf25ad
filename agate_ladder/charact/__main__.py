"""Characterise our driver cells, or the kit cells of the kit check, at some corners and write one Liberty file per corner."""

import argparse
import shlex
import subprocess
import sys
from pathlib import Path

from .. import pending, spice
from ..flow import FlowError, read_corners
from ..kit import KitError
from ..provenance import Provenance
from ..spice import SpiceError, leaving, stopped_by_signals
from . import kitcells
from .liberty import family, write_liberty
from .tables import GRID_POINTS, MAX_AXIS_POINTS, characterise_all, kept, left_out, pending_problems
from .logic import CharacterisationError, cell_logic

ROOT = Path(__file__).resolve().parent.parent.parent


def current_commit():
    done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise CharacterisationError("cannot read the commit with git; pass --commit")
    return done.stdout.strip()


def parser():
    found = argparse.ArgumentParser(prog="python -m agate_ladder.charact", description=__doc__)
    found.add_argument("cells", nargs="*", help="cell names, e.g. agate_inv_1 or sky130_fd_sc_hd__inv_1")
    found.add_argument("--kit-sample", choices=("ci", "default"), help="the kit cells of a sample, for the kit check")
    found.add_argument("--corner", action="append", required=True, help="corner name from the signoff configuration")
    found.add_argument("--out", type=Path, required=True, help="folder for the Liberty files")
    found.add_argument("--max-load", type=float,
                       help=f"end of the load axis, pF (kit cells: {kitcells.MAX_LOAD_PF:g} unless given)")
    found.add_argument("--max-slew", type=float,
                       help=f"end of the transition axis, ns (kit cells: {kitcells.MAX_SLEW_NS:g} unless given)")
    found.add_argument("--points", type=int, default=GRID_POINTS, help="points of each starting axis")
    found.add_argument("--workers", type=int, help="(cell, corner) jobs at once, one ngspice each (default: one a core)")
    found.add_argument("--work", type=Path, help="folder for decks and logs (default: OUT/work)")
    found.add_argument("--commit", help="revision named in the file header (default: git HEAD)")
    found.add_argument("--cache", type=Path, default=spice.CHARACT_CACHE,
                       help="folder of finished (cell, corner) results, read back when nothing they depend on changed")
    found.add_argument("--pending", type=Path, default=pending.PENDING_FILE,
                       help="pending list whose charact:CELL:CORNER rows name the results left out")
    return found


def chosen_cells(options):
    names = list(options.cells)
    if options.kit_sample:
        names += [name for name in kitcells.kit_sample(options.kit_sample) if name not in names]
    if not names:
        raise CharacterisationError("no cells given: name them, or pass --kit-sample")

    # unknown names and a mixed set fail before any run
    for name in names:
        cell_logic(name)
    family(names)
    return names


def axis_ends(options, names):
    """The given axis ends, or for kit cells alone our own kit axes."""
    kit = all(kitcells.is_kit_cell(name) for name in names)
    load = options.max_load if options.max_load is not None else (kitcells.MAX_LOAD_PF if kit else None)
    slew = options.max_slew if options.max_slew is not None else (kitcells.MAX_SLEW_NS if kit else None)
    if load is None or slew is None:
        raise CharacterisationError("--max-load and --max-slew are needed for our cells: their axes reach the "
                                    "sample's largest spine load and far-end slew")
    return load, slew


def main(argv=None):
    """Exit status 0 when every result left out stands on the pending list, 2 when the list and the
    results disagree, and 1 on an error; the main job follows the same rule."""
    words = sys.argv[1:] if argv is None else list(argv)
    options = parser().parse_args(words)
    try:
        names = chosen_cells(options)
        max_load, max_slew = axis_ends(options, names)
        if not 2 <= options.points <= MAX_AXIS_POINTS:
            raise CharacterisationError(f"--points {options.points}: expected 2 to {MAX_AXIS_POINTS}")
        commit = options.commit or current_commit()
        source = Provenance("python -m agate_ladder.charact " + " ".join(shlex.quote(word) for word in words), commit,
                            None if options.cells else options.kit_sample)
        rows = pending.read(options.pending)
        known = read_corners()
        unknown = [name for name in options.corner if name not in known]
        if unknown:
            raise CharacterisationError(f"unknown corner {', '.join(unknown)}, expected one of {', '.join(known)}")
        corners = {name: known[name] for name in dict.fromkeys(options.corner)}
        found = characterise_all(names, corners, max_load, max_slew,
                                 options.work or options.out / "work", workers=options.workers,
                                 points=options.points, cache=options.cache)
        for results in found.values():
            for result in results:
                print(result.summary())
        for name, results in kept(found).items():
            if results:
                print(f"wrote {write_liberty(results, name, corners[name], commit, options.out, source)}")
    except (CharacterisationError, FlowError, KitError, SpiceError, pending.PendingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in left_out(found):
        print(f"left out: {result.miss()}; pending row {result.pending_key}")
    problems = pending_problems(found, rows)
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 2 if problems else 0


if __name__ == "__main__":
    with stopped_by_signals(leaving("python -m agate_ladder.charact")):
        status = main()
    sys.exit(status)
