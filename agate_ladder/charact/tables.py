"""NLDM tables of one cell at one corner: a geometric grid, then midpoint rounds that add points where needed."""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells, spice
from ..progress import Progress
from . import cache as stored
from . import grid
from .bench import Job, Point, simulate
from .logic import CharacterisationError, arcs, function, leakage_states, output_pin

FIRST_SLEW_NS = 0.01
FIRST_LOAD_PF = 0.0005
GRID_POINTS = 7

# Refinement goes on until every midpoint meets the bound, or until the next round would give an axis
# more than this many points; a result that still misses is not written into any library.
MAX_AXIS_POINTS = 48

# own key of the pending list for a (cell, corner) left out: charact:CELL:CORNER
PENDING_NAME = "charact"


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
    limited: str = ""           # why refinement stopped while a midpoint missed
    cached: bool = False        # read back from the cache of finished results

    @property
    def processes(self):
        return len(self.run_seconds) + len({run for run, _ in self.retried})

    @property
    def output(self):
        return output_pin(self.cell)

    @property
    def within(self):
        """Whether every midpoint meets the bound, which a library needs."""
        return not self.past and self.worst.excess <= 1

    @property
    def pending_key(self):
        """The row that lists a result left out of the libraries on the pending list."""
        return f"{PENDING_NAME}:{self.cell}:{self.corner_name}"

    def miss(self):
        """One line on a result left out of the libraries."""
        return (f"{self.cell} at {self.corner_name} is left out of the libraries: {len(self.past)} midpoint table "
                f"entries past the bound on a {len(self.slews)} x {len(self.loads)} grid after {self.rounds} round(s), "
                f"{self.limited or 'refinement stopped'}; worst midpoint {self.worst.describe()}")

    def input_capacitance(self, pin):
        return pin_capacitance(*self.capacitance[pin])

    def cell_leakage_nw(self):
        """Mean over the input states, each taken as equally likely."""
        return sum(value for _, value in self.leakage) / len(self.leakage)

    def summary(self):
        runs = ", ".join(f"{seconds:.1f}" for seconds in self.run_seconds)
        source = " (read back from the cache)" if self.cached else ""
        return "\n".join([
            f"{self.cell} at {self.corner_name}: {len(self.slews)} x {len(self.loads)} grid after {self.rounds} "
            f"round(s) that added points, {self.processes} ngspice runs ({runs} s), {self.seconds:.1f} s in all{source}",
            f"  input_net_transition {self.slews[0]:g} to {self.slews[-1]:g} ns: {', '.join(f'{v:g}' for v in self.slews)}",
            f"  total_output_net_capacitance {self.loads[0]:g} to {self.loads[-1]:g} pF: "
            f"{', '.join(f'{v:g}' for v in self.loads)}",
            f"  {self.past_summary()}; worst midpoint: {self.worst.describe()}"]
            + ([f"  refinement stopped short of the bound: {self.limited}"] if self.limited else [])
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


def characterise(cell, corner_name, corner, max_load_pf, max_slew_ns, folder, points=GRID_POINTS, rounds=None,
                 first_slew_ns=FIRST_SLEW_NS, first_load_pf=FIRST_LOAD_PF, models=None, max_points=MAX_AXIS_POINTS,
                 cache=None, netlist=(), line=()):
    """Tables of one cell at one corner, whose axes reach the given largest slew and load.

    Tests may cap the rounds to save time; the libraries take only results that meet the bound.
    With a cache folder, a finished result is kept there and read back when everything it depends
    on is the same. A spine macro gives its netlist lines and its line's R and C (see bench.Job).
    """
    if rounds is not None and (isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 0):
        raise CharacterisationError(f"{cell} at corner {corner_name}: {rounds!r} rounds, expected none or a count of 0 or more")
    if not points <= max_points:
        raise CharacterisationError(f"{cell} at corner {corner_name}: {points} starting points on an axis of at most "
                                    f"{max_points}")
    start = time.monotonic()
    models = tuple(models) if models is not None else tuple(cells.model_lines(corner.process))
    job = Job(cell, corner_name, corner, models, tuple(netlist), tuple(line))
    cell_arcs = arcs(cell)
    pins = [arc.pin for arc in cell_arcs]
    slews = grid.geometric_axis(first_slew_ns, max_slew_ns, points, f"{cell} at {corner_name}: slew")
    loads = grid.geometric_axis(first_load_pf, max_load_pf, points, f"{cell} at {corner_name}: load")
    if cache is not None:
        entry = stored.key(job, cell_arcs, slews, loads, {"rounds": rounds, "max_points": max_points})
        finished = stored.read(cache, entry, job, cell_arcs, slews, loads, CellResult)
        if finished is not None:
            return finished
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
    limited = ""
    while True:
        run(grid.check_points(slews, loads), f"midpoints after {added} round(s)")
        errors = grid.midpoint_errors(results, pins, slews, loads)
        if all(error.excess <= 1 for error in errors):
            break
        if added == rounds:
            limited = f"stopped after {rounds} round(s)"
            break
        finer = grid.refine(slews, loads, errors)
        if max(len(axis) for axis in finer) > max_points:
            limited = f"the next round needs {len(finer[0])} x {len(finer[1])} points, past {max_points} on an axis"
            break
        narrow = grid.too_narrow(finer[0]) or grid.too_narrow(finer[1])
        if narrow:
            limited = (f"the next round would split the interval {narrow[0]:g} to {narrow[1]:g}, too narrow at "
                       f"{grid.SIGNIFICANT_DIGITS} digits")
            break
        slews, loads = finer
        added += 1

    tables = {pin: {name: grid.table(results, pin, name, slews, loads)
                    for name in grid.TIMING_TABLES + grid.POWER_TABLES} for pin in pins}
    states = leakage_states(cell)
    result = CellResult(
        cell=cell, corner_name=corner_name, corner=corner, function=function(cell), arcs=cell_arcs,
        slews=slews, loads=loads, tables=tables,
        capacitance={pin: (first[pin].rise_capacitance, first[pin].fall_capacitance) for pin in pins},
        leakage=tuple((state.when, leakage[state.levels] * 1e9) for state in states),
        worst=grid.worst(errors), past=tuple(error for error in errors if error.excess > 1), rounds=added,
        limited=limited,
        run_seconds=tuple(run_seconds), seconds=time.monotonic() - start, retried=tuple(retried))
    if cache is not None:
        stored.write(cache, entry, result)
    return result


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


def kept(found):
    """The results of each corner that meet the bound, the only ones a library takes."""
    return {name: [result for result in results if result.within] for name, results in found.items()}


def left_out(found):
    return [result for results in found.values() for result in results if not result.within]


def pending_problems(found, rows):
    """What the pending list's rows get wrong about these results: a result left out without its row,
    or a row on a result that meets the bound."""
    problems = []
    for results in found.values():
        for result in results:
            listed = result.pending_key in rows
            if not result.within and not listed:
                problems.append(f"{result.cell} at {result.corner_name} is left out of the libraries, and "
                                f"{result.pending_key} is not on the pending list")
            elif result.within and listed:
                problems.append(f"{result.pending_key} stands on the pending list, but {result.cell} at "
                                f"{result.corner_name} meets the bound; the row must go")
    return problems
