"""The cascade study of one line at one corner: N_f, N_t, the cell length, M, and the model's own error."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .extract import cascade
from .extract.cascade import CascadeError, LengthStudy
from .line import fineline, foster
from .progress import Progress
from .timing import driven
from .timing.waveform import worst
from .views import ladder, readback

STUDY_DRIVER = "agate_buf_8"
PLAYBACK_FROM_HZ = 10e9
TIME_STAGES = ((1, 2, 4, 8, 16), (32, 64), (128, 2 * cascade.LARGEST_COUNT))
FORMS = ("pi", "paper")


@dataclass
class LineCascade:
    section: object
    corner: str
    data: object
    cells: dict                                    # topology to LumpedCell
    forms: tuple                                   # truncations of the series and shunt Foster forms
    lengths: dict = field(default_factory=dict)    # (length, topology) to LengthStudy
    cell_length_um: float | None = None
    beyond: list = field(default_factory=list)     # (length, topology) that need more than 128 cells

    @property
    def name(self):
        return self.section.name


def totals(data, length_um):
    return data.resistance[0] * length_um * 1e-6, data.capacitance[0] * length_um * 1e-6


def written_ladder(line, topology, length_um, cells, form="pi", limit=readback.LIMIT):
    """The ladder's subcircuit, read back against the line's cell and its totals R_l l and C_l l."""
    section = line.section
    return readback.write(line.cells[topology], length_um, cells, section.layer, section.width_um,
                          totals(line.data, length_um), form, limit)


def driven_ladder(written, driver=STUDY_DRIVER):
    return driven.DrivenLine(f"{written.name} behind {driver}", written.text, written.name, driver,
                             written.resistance_ohm, written.capacitance_f, written.error)


def ladder_line(line, topology, length_um, cells, form="pi", driver=STUDY_DRIVER):
    return driven_ladder(written_ladder(line, topology, length_um, cells, form), driver)


def fine_line(line, length_um, segments, driver=STUDY_DRIVER):
    fine = fineline.build(line.section, length_um, segments, line.forms)
    resistance, capacitance = totals(line.data, length_um)
    return driven.DrivenLine(f"{fine.subcircuit_name} behind {driver}", fine.subcircuit(), fine.subcircuit_name,
                             driver, resistance, capacitance)


def frequency_counts(line, lengths):
    for length in lengths:
        for topology, cell in line.cells.items():
            study = line.lengths.setdefault((length, topology), LengthStudy(length, topology))
            study.frequency_count = cascade.frequency_count(cell, length, line.data.frequency)
            study.paper_frequency_count = cascade.frequency_count(cell, length, line.data.frequency, "paper")


def counts_in_stages(line, length, corner, folder, cache=None):
    """Far-end edges of 1, 2, 4, ... cells of each type and form at one length, run in stages so
    that the large ladders run only for those whose small ones have not converged. Each stage is
    one deck, because loading the device models costs about 10 s a process. Returns, for each
    (topology, form), the edges by N and N_t (None past 128)."""
    edges = {(topology, form): {} for topology in line.cells for form in FORMS}
    found = {}
    for stage in TIME_STAGES:
        open_keys = [key for key in edges if key not in found]
        runs = [ladder_line(line, topology, length, cells, form) for topology, form in open_keys for cells in stage]
        title = f"cascade counts of {line.name} at {length:g} um, cells {stage[0]} to {stage[-1]}"
        where = Path(folder) / line.corner / line.name / f"counts_l{length:g}_n{stage[0]}"
        results = iter(driven.run(runs, corner, where, title, cache))
        for key in open_keys:
            edges[key].update((cells, next(results)) for cells in stage)
            count = cascade.converged_count(edges[key])
            if count is not None:
                found[key] = count
        if len(found) == len(edges):
            break
    return {key: (runs, found[key] if key in found else cascade.time_count(runs)) for key, runs in edges.items()}


def time_count_jobs(line, lengths, corner, folder, pool, cache=None):
    return {length: pool.submit(counts_in_stages, line, length, corner, folder, cache) for length in lengths}


def time_counts(line, jobs):
    for length, job in jobs.items():
        for (topology, form), (edges, count) in job.result().items():
            study = line.lengths[(length, topology)]
            if form == "pi":
                study.edges, study.time_count = edges, count
                if count is None:
                    line.beyond.append((length, topology))
            else:
                study.paper_edges, study.paper_time_count = edges, count


def written_counts(line, lengths):
    counts = [(length, study.time_count) for (length, _), study in line.lengths.items()]
    line.cell_length_um = cascade.cell_length(counts)
    for length in lengths:
        for topology in line.cells:
            line.lengths[(length, topology)].written = cascade.rule(length, line.cell_length_um)


def fine_segments(line, length, corner, folder, cache=None):
    """M from max(8 N, 8), doubled until M and 2M agree within 1e-3 in S11 and S21 and within 0.1 % in
    far-end delay and slew; then the written ladders against 2M."""
    written = max(line.lengths[(length, topology)].written for topology in line.cells)

    def fine_abcd(segments, frequencies):
        return fineline.build(line.section, length, segments, line.forms).abcd(frequencies)

    segments = cascade.fine_frequency_segments(fine_abcd, cascade.first_segments(written), line.data.frequency)
    while True:
        if 2 * segments > cascade.LARGEST_SEGMENTS:
            raise CascadeError(f"{line.name} at {length:g} um: the fine line did not converge within "
                               f"{cascade.LARGEST_SEGMENTS} segments")
        runs = [fine_line(line, length, segments), fine_line(line, length, 2 * segments)]
        runs += [ladder_line(line, topology, length, line.lengths[(length, topology)].written) for topology in line.cells]
        where = Path(folder) / line.corner / line.name / f"fine_l{length:g}_m{segments}"
        edges = driven.run(runs, corner, where, f"fine line of {line.name} at {length:g} um, M = {segments}", cache)
        converged, change = cascade.fine_converged(edges[0], edges[1])
        if converged:
            break
        segments *= 2

    fine = fineline.build(line.section, length, 2 * segments, line.forms)
    reference = ladder.abcd_to_s(fine.abcd(line.data.frequency))
    high = line.data.frequency >= PLAYBACK_FROM_HZ
    for k, topology in enumerate(line.cells):
        study = line.lengths[(length, topology)]
        study.segments, study.fine_change = segments, change
        study.delay_error, study.slew_error = worst(edges[2 + k], edges[1])
        model = cascade.s_parameters(line.cells[topology], length, study.written, line.data.frequency)
        study.s_error = cascade.s_difference(model, reference)
        study.playback_error = float(np.abs(model[high, 1, 0] - reference[high, 1, 0]).max())


def run(lines, lengths, corner, folder, workers, cache=None):
    """The whole study of each line at one corner; every ngspice deck runs in one pool of workers,
    and with a cache folder a deck that was run before is read back."""
    for line in lines:
        frequency_counts(line, lengths)
    with ThreadPoolExecutor(max_workers=workers) as pool, Progress("cascade study", 2 * len(lines) * len(lengths)) as shown:
        counts = [(line, time_count_jobs(line, lengths, corner, folder, pool, cache)) for line in lines]
        for line, jobs in counts:
            for length, job in jobs.items():
                shown.watch(job, f"cell counts of {line.name} at {length:g} um")
        for line, jobs in counts:
            time_counts(line, jobs)
            written_counts(line, lengths)
        fine = [shown.watch(pool.submit(fine_segments, line, length, corner, folder, cache),
                            f"fine line of {line.name} at {length:g} um")
                for line in lines for length in lengths]
        for job in fine:
            job.result()
    return lines


def prepare(section, corner_name, data, cells):
    return LineCascade(section, corner_name, data, dict(cells), tuple(t for t in foster.truncated_forms(section)))


def line_rule(line):
    """The cascade rule and fine-line M that the line's own study gives."""
    if line.cell_length_um is None:
        raise CascadeError(f"{line.name}: the study has no cell length yet")
    lengths = sorted({length for length, _ in line.lengths})
    segments = {length: line.lengths[(length, next(iter(line.cells)))].segments for length in lengths}
    if any(count is None for count in segments.values()):
        raise CascadeError(f"{line.name}: the study has no fine-line M at every length")
    return cascade.LineRule(line.section.layer, line.section.width_um, line.cell_length_um, segments)


def rule_text(lines, command, commit):
    """The cascade rule and fine-line M of each studied line, as the TOML that the ladder bench reads."""
    text = [f"# Cascade rule of the written ladders, generated by `{command}` at commit {commit},",
            "# by agate_ladder/study.py from the cascade study at the corner named below. Rerun the command to renew it.",
            "# N = max(2, ceil(length / cell_length_um)); segments is the fine line's M at each studied length.", ""]
    for line in lines:
        rule = line_rule(line)
        text += ["[[line]]", f'layer = "{rule.layer}"', f"width_um = {rule.width_um!r}",
                 f'corner = "{line.corner}"', f"cell_length_um = {rule.cell_length_um!r}",
                 f"lengths_um = [{', '.join(repr(float(length)) for length in rule.segments)}]",
                 f"segments = [{', '.join(str(count) for count in rule.segments.values())}]", ""]
    return "\n".join(text)
