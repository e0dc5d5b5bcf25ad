"""The cascade study of one line at one corner: N_f, N_t, the written N, M, and the model's own error."""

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

PLAYBACK_FROM_HZ = 10e9
TIME_STAGES = ((1, 2, 4, 8, 16), (32, 64), (128, 256), (512, 1024), (2 * cascade.LARGEST_COUNT,))
FORMS = ("pi", "paper")


@dataclass
class LineCascade:
    section: object
    corner: str
    data: object
    cells: dict                                    # topology to LumpedCell
    forms: tuple                                   # truncations of the series and shunt Foster forms
    driver: str | None = None                      # the study's driver, the strongest of the library
    lengths: dict = field(default_factory=dict)    # (length, topology) to LengthStudy
    beyond: list = field(default_factory=list)     # (length, topology) whose N_t needs more than 1024 cells

    @property
    def name(self):
        return self.section.name


def totals(data, length_um):
    return data.resistance[0] * length_um * 1e-6, data.capacitance[0] * length_um * 1e-6


def study_driver(line, driver=None):
    if driver is None and line.driver is None:
        raise CascadeError(f"{line.name}: no driver is named for the run")
    return driver or line.driver


def written_ladder(line, topology, length_um, cells, form="pi", limit=readback.LIMIT):
    """The ladder's subcircuit, read back against the line's cell and its totals R_l l and C_l l."""
    section = line.section
    return readback.write(line.cells[topology], length_um, cells, section.layer, section.width_um,
                          totals(line.data, length_um), form, limit)


def driven_ladder(written, driver, far_share=0.5):
    return driven.DrivenLine(f"{written.name} behind {driver}", written.text, written.name, driver,
                             written.resistance_ohm, written.capacitance_f, written.error, far_share)


def far_share(form, cells):
    """The share of a ladder's C that its whole R charges in the far end's Elmore delay: a half for
    π cells, and (N + 1) / 2N for N cells of the paper's form, whose shunt follows the series branch."""
    if cells < 1:
        raise CascadeError(f"a ladder of {cells} cells")
    return 0.5 if form == "pi" else (cells + 1) / (2 * cells)


def ladder_line(line, topology, length_um, cells, form="pi", driver=None):
    """A written ladder behind the given driver, by default the study's. The window of a ladder of
    the paper's form counts its own Elmore share, because one such cell behind agate_buf_32 holds
    the whole C at the far end and does not settle within twelve distributed time constants."""
    written = written_ladder(line, topology, length_um, cells, form)
    return driven_ladder(written, study_driver(line, driver), far_share(form, cells))


def playback(line, length_um, cells, segments, folder, cache=None, limit=readback.LIMIT):
    """The fine line's ABCD and, for each type, the written ladder and its largest complex S21
    difference from 10 GHz against the fine line, both from ngspice AC of their netlists."""
    folder = Path(folder)
    fine = fineline.build(line.section, length_um, segments, line.forms)
    _, reference = ladder.two_port(fine.subcircuit(), folder / f"fine_l{length_um:g}", cache=cache)
    target = ladder.abcd_to_s(reference)
    found = {}
    for topology in line.cells:
        written = written_ladder(line, topology, length_um, cells, limit=limit)
        frequencies, abcd = ladder.two_port(written.text, folder / f"ladder_l{length_um:g}_{topology}", cache=cache)
        high = frequencies >= PLAYBACK_FROM_HZ
        found[topology] = (written, float(np.abs(ladder.abcd_to_s(abcd)[high, 1, 0] - target[high, 1, 0]).max()))
    return reference, found


def fine_line(line, length_um, segments, driver=None):
    driver = study_driver(line, driver)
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
    one deck for each form, because loading the device models costs about 10 s a process. Returns,
    for each (topology, form), the edges by N and N_t (None past 1024)."""
    edges = {(topology, form): {} for topology in line.cells for form in FORMS}
    found = {}
    for stage in TIME_STAGES:
        # The two forms run in decks of their own: with both in one deck, met1 at 4000 um behind
        # agate_inv_8 stops on a time step too small at the first edge, and each form alone runs.
        for form in FORMS:
            open_keys = [key for key in edges if key not in found and key[1] == form]
            if not open_keys:
                continue
            runs = [ladder_line(line, topology, length, cells, form) for topology, _ in open_keys for cells in stage]
            title = f"cascade counts of {line.name} at {length:g} um, {form} cells {stage[0]} to {stage[-1]}"
            where = Path(folder) / line.corner / line.name / f"counts_l{length:g}_{form}_n{stage[0]}"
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
    """N at each studied length, max(2, N_t, N_f) over both types, so that one N serves either type."""
    for length in lengths:
        studies = [line.lengths[(length, topology)] for topology in line.cells]
        count = cascade.written_count(f"{line.name} at {length:g} um", [study.time_count for study in studies],
                                      [study.frequency_count for study in studies])
        for topology in line.cells:
            line.lengths[(length, topology)].written = count


def fine_segments(line, length, corner, folder, cache=None):
    """M, the larger of the fine line's own convergence and 2N. Its own count starts at 8 segments and
    is doubled until M and 2M agree within 1e-3 in S11 and S21 and within 0.1 % in far-end delay and
    slew. The written ladders are then held against 2M."""
    written = max(line.lengths[(length, topology)].written for topology in line.cells)

    def fine_abcd(segments, frequencies):
        return fineline.build(line.section, length, segments, line.forms).abcd(frequencies)

    def converge(segments):
        if 2 * segments > cascade.LARGEST_SEGMENTS:
            raise CascadeError(f"{line.name} at {length:g} um: the fine line did not converge within "
                               f"{cascade.LARGEST_SEGMENTS} segments")
        # The two fine lines and the written ladders run in decks of their own, because the
        # largest deck sets the cost of every step of a deck that holds them all.
        where = Path(folder) / line.corner / line.name
        edges = []
        for count in (segments, 2 * segments):
            edges += driven.run([fine_line(line, length, count)], corner, where / f"fine_l{length:g}_m{count}",
                                f"fine line of {line.name} at {length:g} um, M = {count}", cache)
        ladders = [ladder_line(line, topology, length, line.lengths[(length, topology)].written) for topology in line.cells]
        edges += driven.run(ladders, corner, where / f"written_l{length:g}",
                            f"written ladders of {line.name} at {length:g} um", cache)
        converged, change = cascade.fine_converged(edges[0], edges[1])
        return converged, change, edges

    own = cascade.fine_frequency_segments(fine_abcd, cascade.FIRST_SEGMENTS, line.data.frequency)
    while True:
        converged, change, edges = converge(own)
        if converged:
            break
        own *= 2
    segments = cascade.fine_count(own, written)
    if segments != own:
        converged, change, edges = converge(segments)
        if not converged:
            raise CascadeError(f"{line.name} at {length:g} um: the fine line at 2N = {segments} segments moves by "
                               f"{100 * change:.3g} % against {2 * segments}, past the 0.1 % that {own} met")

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


def prepare(section, corner_name, data, cells, driver=None):
    return LineCascade(section, corner_name, data, dict(cells), tuple(t for t in foster.truncated_forms(section)), driver)


def line_rule(line):
    """The cascade rule and fine-line M that the line's own study gives."""
    if line.driver is None:
        raise CascadeError(f"{line.name}: the study names no driver")
    lengths = sorted({length for length, _ in line.lengths})
    first = next(iter(line.cells))
    counts = {float(length): line.lengths[(length, first)].written for length in lengths}
    segments = {float(length): line.lengths[(length, first)].segments for length in lengths}
    time_counts = {}
    for length in lengths:
        found = [line.lengths[(length, topology)].time_count for topology in line.cells]
        time_counts[float(length)] = None if None in found else max(found)
    for label, values in (("written N", counts), ("fine-line M", segments), ("N_t", time_counts)):
        if any(count is None for count in values.values()):
            raise CascadeError(f"{line.name}: the study has no {label} at every length")
    return cascade.LineRule(line.section.layer, line.section.width_um, line.driver, counts, segments, time_counts)


def rule_text(lines, command, commit):
    """The cascade rule and fine-line M of each studied line, as the TOML that the benches read."""
    text = [f"# Cascade rule of the written ladders, generated by `{command}` at commit {commit},",
            "# by agate_ladder/study.py from the cascade study at the corner and behind the driver named below.",
            "# Rerun the command to renew it. cells is the written N at each studied length, max(2, N_t, N_f)",
            "# over Type-I and Type-II, and time_cells the larger N_t of the two. Between two studied lengths N is",
            "# the length over the shorter cell of the two, rounded up, and at least their larger N_t; past the",
            "# longest the longest's cell length is used, and below the shortest its count. segments is the fine",
            "# line's M at each studied length, the larger of its own convergence and 2N, and at other lengths",
            "# the fine line takes segments no longer than the shortest of these.", ""]
    for line in lines:
        rule = line_rule(line)
        text += ["[[line]]", f'layer = "{rule.layer}"', f"width_um = {rule.width_um!r}",
                 f'corner = "{line.corner}"', f'driver = "{rule.driver}"',
                 f"lengths_um = [{', '.join(repr(length) for length in rule.counts)}]",
                 f"cells = [{', '.join(str(count) for count in rule.counts.values())}]",
                 f"time_cells = [{', '.join(str(count) for count in rule.time_counts.values())}]",
                 f"segments = [{', '.join(str(count) for count in rule.segments.values())}]", ""]
    return "\n".join(text)


def summary(line):
    """One printed line for each studied length: the counts of both types, N and M."""
    def counts(values):
        return " / ".join(f"> {cascade.LARGEST_COUNT}" if value is None else str(value) for value in values)

    found = []
    for length in sorted({length for length, _ in line.lengths}):
        studies = [line.lengths[(length, topology)] for topology in line.cells]
        found.append(f"{line.name} at {length:g} um behind {line.driver}, {' / '.join(f'Type-{t}' for t in line.cells)}: "
                     f"N_f pi {counts(s.frequency_count for s in studies)}, "
                     f"paper {counts(s.paper_frequency_count for s in studies)}; "
                     f"N_t pi {counts(s.time_count for s in studies)}, paper {counts(s.paper_time_count for s in studies)}; "
                     f"written N {studies[0].written}, M {studies[0].segments}")
    return found
