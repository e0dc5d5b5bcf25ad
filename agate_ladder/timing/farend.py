"""Far-end delay and slew of the written ladders against the fine line, behind our own drivers."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import study
from ..progress import Progress
from ..views import readback
from . import driven
from .waveform import Edge, WaveformError

UNSEEN_LENGTHS_UM = (700.0, 1500.0, 3000.0, 6000.0)
UNSEEN_DRIVERS = ("agate_inv_2", "agate_buf_4")
BOUND_FRACTION = 0.05
BOUND_FLOOR_S = 2e-12
QUANTITIES = ("delay", "slew")


class FarEndError(Exception):
    """A driven point that cannot be set up or compared."""


@dataclass(frozen=True)
class Plan:
    """The lengths driven at one corner, each with its drivers, and whether the rule saw them."""

    length_um: float
    drivers: tuple
    unseen: bool


def plans(unseen_lengths=UNSEEN_LENGTHS_UM, studied_lengths=(), studied_drivers=()):
    """The unseen lengths behind the unseen drivers, and the studied lengths behind the study's drivers."""
    if studied_lengths and not studied_drivers:
        raise FarEndError(f"studied lengths {list(studied_lengths)} are given with no driver")
    found = [Plan(float(length), UNSEEN_DRIVERS, True) for length in unseen_lengths]
    found += [Plan(float(length), tuple(studied_drivers), False) for length in studied_lengths]
    lengths = [plan.length_um for plan in found]
    if not found or len(set(lengths)) != len(lengths):
        raise FarEndError(f"driven lengths must be given once each, not {lengths}")
    return found


@dataclass(frozen=True)
class Setup:
    """One line at one corner, ready to drive: the study's line (section, data, cells and Foster
    forms), the cascade rule that writes its ladders, and the corner's supply and models. The fine
    line's M follows fine_rule where one is given, so that a run with a rule of its own builds the
    same fine line as signoff's benches, which read the committed rule."""

    line: object        # study.LineCascade
    rule: object        # cascade.LineRule
    corner: object      # flow.Corner
    fine_rule: object = None

    @property
    def segments_rule(self):
        return self.rule if self.fine_rule is None else self.fine_rule

    @property
    def name(self):
        return self.line.name

    @property
    def corner_name(self):
        return self.line.corner


def bound_s(reference_s):
    """The specification's bound on one value: the larger of 5 % of the fine line's and 2 ps."""
    return max(BOUND_FRACTION * abs(reference_s), BOUND_FLOOR_S)


def pct_of_bound(value_s, reference_s):
    """|model - fine line| over the bound, in percent."""
    if not (math.isfinite(value_s) and math.isfinite(reference_s) and reference_s > 0):
        raise FarEndError(f"cannot compare {value_s!r} s with a fine-line value of {reference_s!r} s")
    return 100 * abs(value_s - reference_s) / bound_s(reference_s)


@dataclass(frozen=True)
class Comparison:
    line: str
    layer: str
    width_um: float
    length_um: float
    driver: str
    corner: str
    topology: str
    edge: int           # 0 for the first edge of the run, 1 for the second
    unseen: bool
    cells: int
    segments: int
    fine: Edge
    model: Edge
    input_slews_s: tuple = ()   # at the driver's input in the ladder's run, rising then falling input edge
    readback_error: float | None = None     # of the written ladder

    def pct(self, quantity):
        return pct_of_bound(getattr(self.model, f"{quantity}_s"), getattr(self.fine, f"{quantity}_s"))

    @property
    def worst_pct(self):
        return max(self.pct(quantity) for quantity in QUANTITIES)


def worst(comparisons):
    """The comparison with the largest error over its bound, in delay or slew."""
    comparisons = list(comparisons)
    if not comparisons:
        raise FarEndError("no driven point to judge")
    return max(comparisons, key=lambda found: found.worst_pct)


def _fine_runs(setups, plan):
    runs, segments = [], {}
    for setup in setups:
        segments[setup.name] = setup.segments_rule.segments_at(plan.length_um)
        for driver in plan.drivers:
            runs.append(study.fine_line(setup.line, plan.length_um, segments[setup.name], driver))
    return runs, segments


def _ladder_runs(setups, plan, limit):
    runs, cells = [], {}
    for setup in setups:
        cells[setup.name] = setup.rule.cells(plan.length_um)
        for topology in setup.line.cells:
            written = study.written_ladder(setup.line, topology, plan.length_um, cells[setup.name], limit=limit)
            runs += [study.driven_ladder(written, driver) for driver in plan.drivers]
    return runs, cells


def _deck_job(runs, corner, folder, title, cache):
    return driven.run_deck(runs, corner, folder, title, cache)


def check_setups(setups):
    """The setups of one corner: one corner, and each line once."""
    setups = list(setups)
    if not setups:
        raise FarEndError("no line to drive")
    if len({setup.corner_name for setup in setups}) != 1 or len({setup.corner for setup in setups}) != 1:
        raise FarEndError("the lines of one driven deck must share one corner")
    names = [setup.name for setup in setups]
    if len(set(names)) != len(names):
        raise FarEndError(f"lines repeat: {', '.join(names)}")
    return setups


def submit(setups, plan, folder, cache, pool, readback_limit=readback.LIMIT):
    """Two decks for one length at one corner, the fine lines and the written ladders, which
    hold the same drivers, loads, lines' R and C, and so the same window. A written ladder that
    reads back past the limit stops the run, unless the limit is None."""
    setups = check_setups(setups)
    corner_name, corner = setups[0].corner_name, setups[0].corner
    where = Path(folder) / corner_name / f"l{plan.length_um:g}"
    if len(setups) == 1:
        where = where / setups[0].name
    fine, segments = _fine_runs(setups, plan)
    model, cells = _ladder_runs(setups, plan, readback_limit)
    lines = "lines" if len(setups) > 1 else setups[0].name
    fine_job = pool.submit(_deck_job, fine, corner, where / "fine",
                           f"fine {lines} at {plan.length_um:g} um, {corner_name}", cache)
    model_job = pool.submit(_deck_job, model, corner, where / "ladders",
                            f"written ladders of {lines} at {plan.length_um:g} um, {corner_name}", cache)
    return setups, plan, segments, cells, model, fine_job, model_job


def collect(submitted):
    """Comparisons of one submitted length, and how many of its two decks came from the cache."""
    setups, plan, segments, cells, ladders, fine_job, model_job = submitted
    fine_run, model_run = fine_job.result(), model_job.result()
    fine_edges, model_edges = fine_run.edges, model_run.edges
    fine_by_key, k = {}, 0
    for setup in setups:
        for driver in plan.drivers:
            fine_by_key[(setup.name, driver)] = fine_edges[k]
            k += 1
    found, k = [], 0
    for setup in setups:
        section = setup.line.section
        for topology in setup.line.cells:
            for driver in plan.drivers:
                for edge, (fine, model) in enumerate(zip(fine_by_key[(setup.name, driver)], model_edges[k], strict=True)):
                    if fine.sense != model.sense:
                        raise WaveformError(f"{setup.name} at {plan.length_um:g} um behind {driver}: the ladder's "
                                            f"{model.sense} edge meets the fine line's {fine.sense} edge")
                    found.append(Comparison(setup.name, section.layer, section.width_um, plan.length_um, driver,
                                            setup.corner_name, topology, edge, plan.unseen, cells[setup.name],
                                            segments[setup.name], fine, model, model_run.inputs[k],
                                            ladders[k].readback_error))
                k += 1
    return found, int(fine_run.cached) + int(model_run.cached)


def run(setups_by_corner, length_plans, folder, cache=None, workers=None, readback_limit=readback.LIMIT):
    """Every plan at every corner. Each line has decks of its own, so that a slow line does not set
    the window and the steps of a fast one: met1 at 6000 um and met5 at 4 um took 81 s together in
    one deck and 29 s and 27 s apart, with met5's window still the slow line's. Each deck is one
    ngspice process, and the decks run side by side. Returns the comparisons and the number of
    decks that came from the cache."""
    jobs = [(setup, plan) for setups in setups_by_corner.values() for setup in check_setups(setups)
            for plan in length_plans]
    return run_jobs(jobs, folder, cache, workers, readback_limit)


def run_jobs(jobs, folder, cache=None, workers=None, readback_limit=readback.LIMIT, stage="driven lines"):
    """Each (setup, plan) of jobs as two decks of its own, all side by side; returns the comparisons
    and the number of decks that came from the cache."""
    jobs = [([setup], plan) for setup, plan in jobs]
    with ThreadPoolExecutor(max_workers=workers or 1) as pool, Progress(stage, 2 * len(jobs)) as shown:
        submitted = [submit(setups, plan, folder, cache, pool, readback_limit) for setups, plan in jobs]
        for setups, plan, *_, fine_job, model_job in submitted:
            where = f"of {setups[0].name} at {plan.length_um:g} um, {setups[0].corner_name}"
            shown.watch(fine_job, f"fine line {where}")
            shown.watch(model_job, f"written ladders {where}")
        results = [collect(item) for item in submitted]
    return [comparison for found, _ in results for comparison in found], sum(hits for _, hits in results)
