"""The ladder bench that signoff runs at each corner: the fine line's two-port, the written
ladder's convergence and its AC playback against the fine line."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import driven_bench, spice, study
from .flow import TOPOLOGIES
from .extract import cascade, lumped, parameters
from .line import fineline
from .timing import driven
from .timing.waveform import worst
from .views import ladder

CONVERGED_LENGTH_UM = 8000.0
REFERENCE_CELLS = 128
PLAYBACK_LENGTHS_UM = (fineline.TWOPORT_CHECK_UM, CONVERGED_LENGTH_UM)
AC_CACHE = spice.AC_CACHE


def line_figures(section, corner_name, corner, rule, folder):
    """Figures of one line at one corner, with notes on the counts used."""
    folder = Path(folder)
    where = f"{section.name} at {corner_name}"
    data = parameters.measure(section, folder / "segment", where, AC_CACHE)
    cells = {topology: lumped.extract_cell(data, topology, where) for topology in TOPOLOGIES}
    line = study.prepare(section, corner_name, data, cells, rule.driver)
    notes = [f"{form.summary()}" for form in line.forms]

    # fine line at each playback length, in ngspice
    references = {}
    for length in PLAYBACK_LENGTHS_UM:
        fine = fineline.build(section, length, rule.fine_segments(length), line.forms)
        _, abcd = ladder.two_port(fine.subcircuit(), folder / f"fine_l{length:g}", cache=AC_CACHE)
        references[length] = abcd
        notes.append(f"fine line at {length:g} um: M = {fine.segments}")
    twoport = fineline.twoport_error_percent(references[fineline.TWOPORT_CHECK_UM], fineline.TWOPORT_CHECK_UM, data)

    # written ladders against the fine line, S21 from 10 GHz
    playback = 0.0
    for length in PLAYBACK_LENGTHS_UM:
        reference = ladder.abcd_to_s(references[length])
        for topology, cell in cells.items():
            count = rule.cells(length)
            text = ladder.ladder_subcircuit(cell, length, count, section.layer, section.width_um)
            frequencies, abcd = ladder.two_port(text, folder / f"ladder_l{length:g}_{topology}", cache=AC_CACHE)
            high = frequencies >= study.PLAYBACK_FROM_HZ
            difference = np.abs(ladder.abcd_to_s(abcd)[high, 1, 0] - reference[high, 1, 0]).max()
            playback = max(playback, float(difference))
            notes.append(f"written ladder at {length:g} um, type {topology}: N = {count}")

    # written ladder against 128 cells at 8000 um, behind the study's driver
    count = rule.cells(CONVERGED_LENGTH_UM)
    runs = [study.ladder_line(line, topology, CONVERGED_LENGTH_UM, cells_used)
            for topology in cells for cells_used in (count, REFERENCE_CELLS)]
    edges = driven.run(runs, corner, folder / "converged", f"cascade_converged of {section.name} at {corner_name}")
    converged = 0.0
    for k in range(0, len(runs), 2):
        converged = max(converged, *worst(edges[k], edges[k + 1]))
    notes.append(f"cascade_converged at {CONVERGED_LENGTH_UM:g} um: N = {count} against {REFERENCE_CELLS} behind {rule.driver}")

    figures = {"fine_line_twoport_error_pct": twoport, "ladder_playback_s21": playback,
               "cascade_converged_error_pct": 100 * converged}
    return figures, notes


def run(sample, sections, corner_name, corner, folder, rule_file=cascade.RULE_FILE, workers=None):
    """Every line of the sample at one corner; the lines run side by side."""
    rules = driven_bench.sample_rules(sample, sections, rule_file)
    jobs = [(section, rules[(section.layer, section.width_um)]) for section in sections]
    with ThreadPoolExecutor(max_workers=workers or len(jobs)) as pool:
        found = [pool.submit(line_figures, section, corner_name, corner, rule, Path(folder) / section.name)
                 for section, rule in jobs]
        return [(section, *job.result()) for (section, _), job in zip(jobs, found)]
