"""The ladder and band benches that signoff runs at each corner: the fine line's two-port, the
written ladder's convergence in time and on the band, its AC playback against the fine line, and
the read-back of every ladder that the ladder bench writes."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


from . import driven_bench, spice, study
from .flow import TOPOLOGIES
from .extract import cascade, lumped, parameters
from .line import fineline
from .timing import driven
from .timing.waveform import worst
from .views import ladder, readback

CONVERGED_LENGTH_UM = 8000.0
PLAYBACK_LENGTHS_UM = (fineline.TWOPORT_CHECK_UM, CONVERGED_LENGTH_UM)
BAND_LENGTHS_UM = PLAYBACK_LENGTHS_UM
AC_CACHE = spice.AC_CACHE
DRIVEN_CACHE = spice.DRIVEN_CACHE


def prepared_line(section, corner_name, rule, folder):
    where = f"{section.name} at {corner_name}"
    data = parameters.measure(section, Path(folder) / "segment", where, AC_CACHE)
    cells = {topology: lumped.extract_cell(data, topology, where) for topology in TOPOLOGIES}
    return study.prepare(section, corner_name, data, cells, rule.driver)


def line_figures(section, corner_name, corner, rule, folder):
    """Figures of one line at one corner, with notes on the counts used."""
    folder = Path(folder)
    line = prepared_line(section, corner_name, rule, folder)
    data, cells = line.data, line.cells
    notes = [f"{form.summary()}" for form in line.forms]

    # Every ladder is written with no read-back limit, so that a ladder past it still gives
    # each row its figure, and the read-back row judges the worst.
    written = {}

    def write(topology, length, count):
        if (topology, length, count) not in written:
            written[(topology, length, count)] = study.written_ladder(line, topology, length, count, limit=None)
        return written[(topology, length, count)]

    # written ladders against the fine line, S21 from 10 GHz
    references, playback = {}, []
    for length in PLAYBACK_LENGTHS_UM:
        count, segments = rule.cells(length), rule.fine_segments(length)
        references[length], found = study.playback(line, length, count, segments, folder, AC_CACHE, limit=None)
        notes.append(f"fine line at {length:g} um: M = {segments}")
        for topology, (ladder_found, difference) in found.items():
            written[(topology, length, count)] = ladder_found
            playback.append(difference)
            notes.append(f"written ladder at {length:g} um, type {topology}: N = {count}, S21 from 10 GHz {difference:.4g}")
    twoport = fineline.twoport_error_percent(references[fineline.TWOPORT_CHECK_UM], fineline.TWOPORT_CHECK_UM, data)

    # written ladder against max(128, 2N) cells at 8000 um, behind the study's driver
    count = rule.cells(CONVERGED_LENGTH_UM)
    reference = cascade.reference_count(count)
    runs = [study.driven_ladder(write(topology, CONVERGED_LENGTH_UM, cells_used), rule.driver)
            for topology in cells for cells_used in (count, reference)]
    edges = driven.run(runs, corner, folder / "converged", f"cascade_converged of {section.name} at {corner_name}",
                       DRIVEN_CACHE)
    converged = [change for k in range(0, len(runs), 2) for change in worst(edges[k], edges[k + 1])]
    notes.append(f"cascade_converged at {CONVERGED_LENGTH_UM:g} um: N = {count} against {reference} behind {rule.driver}")

    worst_readback, readback_notes = readback_rows(written.values())
    notes += readback_notes
    figures = {"fine_line_twoport_error_pct": twoport, "ladder_playback_s21": worst_of(playback, "playback"),
               "cascade_converged_error_pct": 100 * worst_of(converged, "cascade_converged"),
               "ladder_readback_error": worst_readback}
    return figures, notes


def worst_of(values, row):
    """The largest of a row's figures; a row with no figure, or one that is not finite, fails."""
    values = list(values)
    if not values:
        raise cascade.CascadeError(f"the {row} row has no figure")
    if not all(math.isfinite(value) for value in values):
        raise cascade.CascadeError(f"the {row} row has a figure that is not finite: {values}")
    return max(values)


def readback_rows(written):
    """The worst read-back difference of the written ladders, and a note on each."""
    written = list(written)
    if not written:
        raise readback.ReadbackError("no written ladder was read back")
    return max(found.error for found in written), [found.readback.summary() for found in written]


def band_figures(section, corner_name, corner, rule, folder):
    """The band row of one line at one corner: the written ladder against 2N cells of the same cell,
    S11 and S21 on the band, both from ngspice AC. It is a bench of its own, because it needs AC
    runs alone, so that a planted fault of the count reruns no transient. Every ladder reads back
    within the limit, or the bench stops."""
    folder = Path(folder)
    line = prepared_line(section, corner_name, rule, folder)
    band, notes = [], []
    for length in BAND_LENGTHS_UM:
        count = rule.cells(length)
        for topology in line.cells:
            found = [ladder.abcd_to_s(ladder.two_port(study.written_ladder(line, topology, length, cells_used).text,
                                                      folder / f"band_l{length:g}_{topology}_n{cells_used}",
                                                      cache=AC_CACHE)[1])
                     for cells_used in (count, 2 * count)]
            difference = cascade.s_difference(*found)
            band.append(difference)
            notes.append(f"band at {length:g} um, type {topology}: N = {count} against {2 * count}, S11 and S21 {difference:.4g}")
    return {"cascade_band_converged_s": worst_of(band, "band")}, notes


def run(sample, sections, corner_name, corner, folder, rule_file=cascade.RULE_FILE, workers=None, figures=line_figures):
    """Every line of the sample at one corner; the lines run side by side."""
    rules = driven_bench.sample_rules(sample, sections, rule_file)
    jobs = [(section, rules[(section.layer, section.width_um)]) for section in sections]
    with ThreadPoolExecutor(max_workers=workers or len(jobs)) as pool:
        found = [pool.submit(figures, section, corner_name, corner, rule, Path(folder) / section.name)
                 for section, rule in jobs]
        return [(section, *job.result()) for (section, _), job in zip(jobs, found)]
