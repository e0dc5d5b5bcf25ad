"""The drivers' Liberty of the main job: each cell characterised on the axes of its role."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .charact import kitcells
from .charact.liberty import write_liberty
from .charact.tables import characterise, kept
from .progress import Progress

ROLES = ("drivers", "receivers", "logic", "kit")

# Ordinary logic ends: ours, for cells that drive and are driven by gates, not spines.
LOGIC_SLEW_NS = 1.5
LOGIC_LOAD_PF = 0.5


@dataclass(frozen=True)
class Axes:
    load_pf: float
    slew_ns: float


def role_axes(spine_load_pf, far_end_slew_ns):
    """A driver's load axis reaches the spine, and a receiver's slew axis the spine's far-end slew."""
    return {"drivers": Axes(spine_load_pf, LOGIC_SLEW_NS),
            "receivers": Axes(LOGIC_LOAD_PF, far_end_slew_ns),
            "logic": Axes(LOGIC_LOAD_PF, LOGIC_SLEW_NS),
            "kit": Axes(kitcells.MAX_LOAD_PF, kitcells.MAX_SLEW_NS)}


def characterise_roles(roles, corners, axes, folder, workers=None, cache=spice.CHARACT_CACHE):
    """Every (cell, corner) as one job in one pool; results by corner, cells in role order."""
    cells = [(cell, role) for role in ROLES for cell in roles.get(role, [])]

    # A receiver takes several times as long as any other cell, so the receivers start first and
    # no worker is left with one at the end.
    order = sorted(((name, cell, role) for name in corners for cell, role in cells),
                   key=lambda job: job[2] != "receivers")
    with (ThreadPoolExecutor(max_workers=workers or spice.default_workers()) as pool,
          Progress("characterisation", len(order)) as shown):
        jobs = {(cell, name): shown.watch(pool.submit(characterise, cell, name, corners[name], axes[role].load_pf,
                                                      axes[role].slew_ns, Path(folder) / cell / name, cache=cache),
                                          f"{cell} at {name}")
                for name, cell, role in order}
        found = {key: job.result() for key, job in jobs.items()}
    return {name: [found[(cell, name)] for cell, _ in cells] for name in corners}


def write_libraries(found, corners, commit, folder, source=None):
    """The drivers' library and the kit check's library of each corner, of the results that meet the bound."""
    written = []
    for name, results in kept(found).items():
        ours = [result for result in results if not kitcells.is_kit_cell(result.cell)]
        kit = [result for result in results if kitcells.is_kit_cell(result.cell)]
        written += [write_liberty(part, name, corners[name], commit, folder, source) for part in (ours, kit) if part]
    return written
