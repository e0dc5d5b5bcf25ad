"""Clock spines driven beside the sweep: the sample's clock lines at tt behind the clock buffers,
fine line against written ladder, as the driven-lines stage drives its own points."""

from .. import flow
from . import farend

CORNER = "tt"


class ClockError(farend.FarEndError):
    """A clock line that the main job cannot drive."""


def _matches(setup, line):
    return flow.is_line(setup.line.section, line.layer, line.width)


def jobs(setups_by_corner, lines, driven):
    """(setup, plan) of each clock line and length at tt, and the points left to the driven-lines
    stage. A driver that the driven comparisons already hold at a line, length and corner is not
    run a second time, so that the report and the departure table get each point once."""
    setups = setups_by_corner.get(CORNER, [])
    done = {(found.line, found.length_um, found.driver, found.corner) for found in driven}
    found, already = [], []
    for line in lines:
        matched = [setup for setup in setups if _matches(setup, line)]
        if len(matched) != 1:
            raise ClockError(f"{line.where}: {line.layer} at width {line.width!r} has {len(matched)} studied "
                             f"lines at {CORNER} to drive, not one")
        setup = matched[0]
        for length in line.lengths:
            drivers = tuple(driver for driver in line.drivers if (setup.name, length, driver, CORNER) not in done)
            already += [(setup.name, length, driver) for driver in line.drivers if driver not in drivers]
            if drivers:
                found.append((setup, farend.Plan(float(length), drivers, False)))
    return found, already


def run(setups_by_corner, lines, driven, folder, cache=None, workers=None):
    """Comparisons of the clock lines, the number of decks read from the cache, and the points that
    the driven-lines stage had already run."""
    planned, already = jobs(setups_by_corner, lines, driven)
    if not planned:
        return [], 0, already
    comparisons, cached = farend.run_jobs(planned, folder, cache, workers, stage="clock lines")
    return comparisons, cached, already


def describe(lines, already):
    """A sentence or two for the driven-lines report on the clock lines that the sample holds."""
    if not lines:
        return ""
    names = "; ".join(f"{line.layer} of {'minimum width' if line.width == 'min' else f'{line.width:g} µm width'} at "
                      f"{_listed([f'{length:g}' for length in line.lengths])} µm behind {_listed(line.drivers)}"
                      for line in lines)
    text = (f"The sample's clock lines are driven at {CORNER} alone beside the other points, fine line against "
            f"written ladder in the same way: {names}.")
    if already:
        text += (" Points that the studied lengths already drive behind the study's driver are run once, "
                 f"by that stage ({len(already)} here).")
    return text


def _listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
