"""NLDM tables of one cell at one corner: a geometric grid, then midpoint rounds that add points where needed."""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells, spice
from ..progress import Progress
from . import grid
from .bench import Job, Point, simulate
from .logic import CharacterisationError, arcs, function, leakage_states, output_pin

FIRST_SLEW_NS = 0.01
FIRST_LOAD_PF = 0.0005
GRID_POINTS = 7
ROUNDS = 2


@dataclass
class CellResult:
    cell: str
    corner_name: str
    corner: object
    function: str
    arcs: tuple
    slews: tuple                # ns
    loads: tuple                # pF
    tables: dict                # pin -> table name -> rows by slew, columns by load
    capacitance: dict           # pin -> (rise, fall) in pF
    leakage: tuple              # (when, nW) of every input state
    worst: grid.MidpointError
    past: tuple                 # midpoint errors of the final table past the bound
    rounds: int                 # rounds that added points
    run_seconds: tuple          # of each run, with its measurements and any second process
    seconds: float
    retried: tuple = ()         # (run, point) of each point that a failed run missed, run again at a finer step

    @property
    def processes(self):
        return len(self.run_seconds) + len({run for run, _ in self.retried})

    @property
    def output(self):
        return output_pin(self.cell)

    @property
    def within(self):
        return self.worst.excess <= 1

    def input_capacitance(self, pin):
        return pin_capacitance(*self.capacitance[pin])

    def cell_leakage_nw(self):
        """Mean over the input states, each taken as equally likely."""
        return sum(value for _, value in self.leakage) / len(self.leakage)

    def summary(self):
        runs = ", ".join(f"{seconds:.1f}" for seconds in self.run_seconds)
        return "\n".join([
            f"{self.cell} at {self.corner_name}: {len(self.slews)} x {len(self.loads)} grid after {self.rounds} "
            f"round(s) that added points, {self.processes} ngspice runs ({runs} s), {self.seconds:.1f} s in all",
            f"  input_net_transition {self.slews[0]:g} to {self.slews[-1]:g} ns: {', '.join(f'{v:g}' for v in self.slews)}",
            f"  total_output_net_capacitance {self.loads[0]:g} to {self.loads[-1]:g} pF: "
            f"{', '.join(f'{v:g}' for v in self.loads)}",
            f"  {self.past_summary()}; worst midpoint: {self.worst.describe()}"]
            + [f"  run {run} again at a finer step: {point.describe()}" for run, point in self.retried])

    def past_summary(self):
        if not self.past:
            return "no test point past the bound"
        slews = sorted({error.slew for error in self.past})
        loads = sorted({error.load for error in self.past})
        tables = sorted({error.table for error in self.past})
        return (f"{len(self.past)} table entries at test points past the bound ({', '.join(tables)}), "
                f"at slews {slews[0]:g} to {slews[-1]:g} ns and loads {loads[0]:g} to {loads[-1]:g} pF")


def pin_capacitance(a, b):
    """The larger of rise and fall, so that a load sized on it errs slow."""
    return max(a, b)


def characterise(cell, corner_name, corner, max_load_pf, max_slew_ns, folder, points=GRID_POINTS, rounds=ROUNDS,
                 first_slew_ns=FIRST_SLEW_NS, first_load_pf=FIRST_LOAD_PF, models=None):
    """Tables of one cell at one corner, whose axes reach the given largest slew and load."""
    if not 0 <= rounds <= ROUNDS:
        raise CharacterisationError(f"{cell} at corner {corner_name}: {rounds} rounds, expected 0 to {ROUNDS}")
    start = time.monotonic()
    models = tuple(models) if models is not None else tuple(cells.model_lines(corner.process))
    job = Job(cell, corner_name, corner, models)
    cell_arcs = arcs(cell)
    pins = [arc.pin for arc in cell_arcs]
    slews = grid.geometric_axis(first_slew_ns, max_slew_ns, points, f"{cell} at {corner_name}: slew")
    loads = grid.geometric_axis(first_load_pf, max_load_pf, points, f"{cell} at {corner_name}: load")
    folder = Path(folder)
    results = {}
    run_seconds = []
    retried = []

    def run(wanted, title):
        missing = [Point(arc, slew, load) for arc in cell_arcs for slew, load in wanted
                   if (arc.pin, slew, load) not in results]
        if not missing:
            return None
        began = time.monotonic()
        measured, leakage, again = simulate(job, missing, folder / f"run_{len(run_seconds)}", title)
        retried.extend((len(run_seconds), point) for point in again)
        run_seconds.append(time.monotonic() - began)
        results.update({(point.arc.pin, point.slew, point.load): value for point, value in measured.items()})
        return leakage

    leakage = run([(slew, load) for slew in slews for load in loads], "grid")
    first = {pin: results[(pin, slews[0], loads[0])] for pin in pins}

    # midpoint rounds
    added = 0
    while True:
        run(grid.check_points(slews, loads), f"midpoints after {added} round(s)")
        errors = grid.midpoint_errors(results, pins, slews, loads)
        if all(error.excess <= 1 for error in errors) or added == rounds:
            break
        slews, loads = grid.refine(slews, loads, errors)
        added += 1

    tables = {pin: {name: grid.table(results, pin, name, slews, loads)
                    for name in grid.TIMING_TABLES + grid.POWER_TABLES} for pin in pins}
    states = leakage_states(cell)
    return CellResult(
        cell=cell, corner_name=corner_name, corner=corner, function=function(cell), arcs=cell_arcs,
        slews=slews, loads=loads, tables=tables,
        capacitance={pin: (first[pin].rise_capacitance, first[pin].fall_capacitance) for pin in pins},
        leakage=tuple((state.when, leakage[state.levels] * 1e9) for state in states),
        worst=grid.worst(errors), past=tuple(error for error in errors if error.excess > 1), rounds=added,
        run_seconds=tuple(run_seconds), seconds=time.monotonic() - start, retried=tuple(retried))


def characterise_all(cell_names, corners, max_load_pf, max_slew_ns, folder, workers=None, **options):
    """Every (cell, corner) as one job, one ngspice process a worker and a worker a core by default.

    Results come by corner name, with the cells in the given order.
    """
    workers = workers if workers is not None else spice.default_workers()
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise CharacterisationError(f"{workers!r} workers, expected a whole number of at least 1")
    jobs = [(cell, name) for name in corners for cell in cell_names]
    with ThreadPoolExecutor(max_workers=workers) as pool, Progress("characterisation", len(jobs)) as shown:
        futures = {job: shown.watch(pool.submit(characterise, job[0], job[1], corners[job[1]], max_load_pf,
                                                max_slew_ns, Path(folder) / job[0] / job[1], **options),
                                    f"{job[0]} at {job[1]}") for job in jobs}
        try:
            found = {job: future.result() for job, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    return {name: [found[(cell, name)] for cell in cell_names] for name in corners}
