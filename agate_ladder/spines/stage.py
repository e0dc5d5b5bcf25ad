"""The main job's spine stage: the macros, their library and reference netlists, the SDF and the timed paths."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import charact, spice
from ..progress import Progress
from ..charact import kitcells
from ..extract import cascade
from . import macros, paths


@dataclass
class Built:
    sampled: list           # the sampled spines, in path order
    macros: dict            # corner: [Macro]
    axes: dict              # driver: macros.Axes
    found: dict             # corner: [CellResult]
    written: dict           # corner: [CellResult] in the library
    left_out: list          # (CellResult, reason)
    drivers: dict = field(default_factory=dict)     # corner: the cells in the drivers' library
    files: list = field(default_factory=list)
    problems: list = field(default_factory=list)


def spines_of(sample, lines, driven_lengths, driver):
    """The sampled spines, and the whole list that the sample builds."""
    sampled, with_driven = macros.read_spines(sample)
    every = list(sampled)
    if with_driven:
        every += [spine for spine in macros.driven_spines(lines, driven_lengths, driver) if spine not in every]
    return sampled, every


def build(sample, lines, studies, corners, roles, driven_lengths, driver, library, commit, lib_folder, folder, rows,
          workers=None, netlists=macros.NETLISTS):
    """Every macro of the sample at every corner, characterised and written where it meets the bound.
    library maps a corner to the results of the drivers' library that were written."""
    sampled, every = spines_of(sample, lines, driven_lengths, driver)
    found_macros = macros.macros(every, studies, corners, cascade.read_rules(cascade.RULE_FILE))
    ours = {name: [result for result in results if not kitcells.is_kit_cell(result.cell)]
            for name, results in library.items()}
    axes = {spine.driver: macros.axes(spine.driver, roles["receivers"], ours) for spine in every}
    found = macros.characterise_all(found_macros, axes, Path(folder) / "charact", workers)
    written, left_out = macros.chosen(found, ours, rows)
    built = Built(sampled, found_macros, axes, found, written, left_out,
                  drivers={name: {result.cell for result in results} for name, results in ours.items()})
    built.files += macros.write_libraries(written, corners, commit, lib_folder)
    built.files += macros.write_references(found_macros, netlists)
    built.problems += charact.pending_problems(found, rows)
    return built


def sampled_macros(built, corner_name):
    """The sampled macros of one corner in path order, or None when one of them is not in the library."""
    names = {result.cell for result in built.written.get(corner_name, [])}
    chosen = []
    for spine in built.sampled:
        [macro] = [macro for macro in built.macros[corner_name] if macro.spine == spine]
        if macro.name not in names:
            return None
        chosen.append(macro)
    return chosen


def time_paths(built, corners, lib_folder, folder, workers=None, netlists=macros.NETLISTS):
    """The SDF of spine_top and the timed paths at each corner whose library holds both sampled macros,
    a corner a job; returns the timings and the corners left untimed with the reason."""
    jobs, untimed = [], []
    for corner_name, corner in corners.items():
        chosen = sampled_macros(built, corner_name)
        absent = [cell for cell in (paths.PRE_DRIVER, paths.RECEIVER) if cell not in built.drivers.get(corner_name, ())]
        if chosen is None or absent:
            untimed.append(f"{corner_name}: " + (f"{' and '.join(absent)} is not in the drivers' library" if absent
                                                 else "a sampled macro is left out of the library"))
            continue
        written = paths.write_sdf(chosen, corner, paths.liberty_paths(lib_folder, corner), paths.sdf_path(netlists, corner))
        built.files.append(written)
        jobs.append((chosen, corner_name, corner, lib_folder, written, Path(folder) / "paths" / corner_name))
    with (ThreadPoolExecutor(max_workers=workers or spice.default_workers()) as pool,
          Progress("timed paths", len(jobs)) as shown):
        futures = [shown.watch(pool.submit(paths.time_corner, *job), f"spine_top at {job[1]}") for job in jobs]
        return [future.result() for future in futures], untimed
