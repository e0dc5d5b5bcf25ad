"""The ladder bench that signoff runs at each corner: the fine line's two-port, the written
ladder's convergence, its AC playback against the fine line, and the read-back of every ladder
that it writes."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import driven_bench, spice, study
from .flow import TOPOLOGIES
from .extract import cascade, lumped, parameters
from .line import fineline
from .timing import driven
from .timing.waveform import worst
from .views import ladder, readback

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

    # Every ladder is written with no read-back limit, so that a ladder past it still gives
    # each row its figure, and the read-back row judges the worst. The playback ladder at
    # 8000 um is also the converged one, and is written once.
    written = {}

    def write(topology, length, count):
        if (topology, length, count) not in written:
            written[(topology, length, count)] = study.written_ladder(line, topology, length, count, limit=None)
        return written[(topology, length, count)]

    # written ladders against the fine line, S21 from 10 GHz
    playback = 0.0
    for length in PLAYBACK_LENGTHS_UM:
        reference = ladder.abcd_to_s(references[length])
        for topology in cells:
            count = rule.cells(length)
            text = write(topology, length, count).text
            frequencies, abcd = ladder.two_port(text, folder / f"ladder_l{length:g}_{topology}", cache=AC_CACHE)
            high = frequencies >= study.PLAYBACK_FROM_HZ
            difference = np.abs(ladder.abcd_to_s(abcd)[high, 1, 0] - reference[high, 1, 0]).max()
            playback = max(playback, float(difference))
            notes.append(f"written ladder at {length:g} um, type {topology}: N = {count}")

    # written ladder against 128 cells at 8000 um, behind the study's driver
    count = rule.cells(CONVERGED_LENGTH_UM)
    runs = [study.driven_ladder(write(topology, CONVERGED_LENGTH_UM, cells_used), rule.driver)
            for topology in cells for cells_used in (count, REFERENCE_CELLS)]
    edges = driven.run(runs, corner, folder / "converged", f"cascade_converged of {section.name} at {corner_name}")
    converged = 0.0
    for k in range(0, len(runs), 2):
        converged = max(converged, *worst(edges[k], edges[k + 1]))
    notes.append(f"cascade_converged at {CONVERGED_LENGTH_UM:g} um: N = {count} against {REFERENCE_CELLS} behind {rule.driver}")

    worst_readback, readback_notes = readback_rows(written.values())
    notes += readback_notes
    figures = {"fine_line_twoport_error_pct": twoport, "ladder_playback_s21": playback,
               "cascade_converged_error_pct": 100 * converged, "ladder_readback_error": worst_readback}
    return figures, notes


def readback_rows(written):
    """The worst read-back difference of the written ladders, and a note on each."""
    written = list(written)
    if not written:
        raise readback.ReadbackError("no written ladder was read back")
    return max(found.error for found in written), [found.readback.summary() for found in written]


def run(sample, sections, corner_name, corner, folder, rule_file=cascade.RULE_FILE, workers=None):
    """Every line of the sample at one corner; the lines run side by side."""
    rules = driven_bench.sample_rules(sample, sections, rule_file)
    jobs = [(section, rules[(section.layer, section.width_um)]) for section in sections]
    with ThreadPoolExecutor(max_workers=workers or len(jobs)) as pool:
        found = [pool.submit(line_figures, section, corner_name, corner, rule, Path(folder) / section.name)
                 for section, rule in jobs]
        return [(section, *job.result()) for (section, _), job in zip(jobs, found)]
