"""The solver bench that signoff runs: our own solver against ngspice on the written ladders of
the CI sample, both types, at 500 and 8000 um."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import study
from .driven_bench import bench_setups
from .timing import solver

LENGTHS_UM = (500.0, 8000.0)

# Thevenin sources of the sweep, (ohm, ramp), each into the check's load
SWEEP = ((10.0, 10e-12), (20.0, 15e-12), (50.0, 25e-12), (100.0, 35e-12),
         (200.0, 55e-12), (500.0, 85e-12), (1000.0, 130e-12), (2000.0, 200e-12))

# the solver's purpose: ten times ngspice or more a point of a sweep
SPEED_GOAL = 10.0

# Each side of a sweep runs once, and a point's time is the mean over the eight sources; the
# check's single run keeps the least of solver.TIMING_RUNS. Three runs of every point cost CI
# about a minute on the ngspice side of met1 at 8000 um alone.
SWEEP_RUNS = 1


@dataclass(frozen=True)
class SweepPoint:
    """A point of the sweep. Its far end is compared with ngspice's, and its edges are not,
    because behind a few ohms the far end of a short line rings through the edge thresholds."""

    ohm: float
    ramp_s: float
    solved: solver.Transient
    waveform_error_pct: float
    ngspice_s: float


@dataclass(frozen=True)
class LadderBench:
    check: solver.Comparison    # the check's source, one run
    sweep: tuple                # SweepPoint of each source of the sweep
    sweep_solver_s: float       # the reduction and every solve of the sweep, over the points
    sweep_ngspice_s: float      # the mean over the points of each point's time

    @property
    def name(self):
        return self.check.name

    @property
    def sweep_speedup(self):
        return self.sweep_ngspice_s / self.sweep_solver_s


def ladders(sample, corner_name, corner, rule_file, folder, workers=None):
    """(label, subcircuit) of each written ladder of the sample's studied lines, each read back
    within the limit."""
    found = []
    for setup in bench_setups(sample, corner_name, corner, rule_file, folder, workers):
        section, rule = setup.line.section, setup.rule
        for length in LENGTHS_UM:
            for topology in setup.line.cells:
                count = rule.cells(length)
                written = study.written_ladder(setup.line, topology, length, count)
                found.append((f"{section.name} {length:g} um type {topology}, N = {count}", written.text))
    return found


def sweep_drives(subcircuit):
    return [solver.check_drive(subcircuit, resistance_ohm=ohm, ramp_s=ramp) for ohm, ramp in SWEEP]


def compare(found, folder, workers=None):
    """Each ladder in the solver and in ngspice, once with the check's source and once for each
    source of the sweep. The solver runs one ladder at a time in this thread, so that no other
    thread of the bench takes its time, and the ngspice processes then run side by side in a
    pool of workers, one run folder each."""
    prepared = []
    for label, text in found:
        check, sweep = solver.check_drive(text), sweep_drives(text)
        prepared.append((label, text, check, sweep, solver.run_solver(text, check),
                         solver.run_sweep(text, sweep, SWEEP_RUNS)))

    jobs = [(text, drive, Path(folder) / f"ladder{index}" / name, runs)
            for index, (_, text, check, sweep, _, _) in enumerate(prepared)
            for name, drive, runs in [("check", check, solver.TIMING_RUNS),
                                      *((f"point{k}", drive, SWEEP_RUNS) for k, drive in enumerate(sweep))]]
    with ThreadPoolExecutor(max_workers=workers or 1) as pool:
        references = list(pool.map(lambda job: solver.run_ngspice(*job), jobs))

    results, size = [], 1 + len(SWEEP)
    for index, (label, _, check, sweep, (solved, solver_s), (swept, sweep_s)) in enumerate(prepared):
        (vectors, ngspice_s), *others = references[index * size:(index + 1) * size]
        share = sweep_s / len(sweep)
        points = tuple(SweepPoint(ohm, ramp, result, solver.waveform_error_pct(f"{label} at {point_label(ohm, ramp)}",
                                                                               drive, result, vectors), seconds)
                       for (ohm, ramp), drive, result, (vectors, seconds) in zip(SWEEP, sweep, swept, others))
        mean = sum(point.ngspice_s for point in points) / len(points)
        results.append(LadderBench(solver.compare(label, check, solved, solver_s, vectors, ngspice_s), points,
                                   share, mean))
    return results


def point_label(ohm, ramp_s):
    return f"{ohm:g} ohm {ramp_s * 1e12:g} ps"


def path_note(found):
    """How the solver ran: whole, reduced, or whole after the reduced orders it tried."""
    tried = ", ".join(str(order) for order, _ in found.orders)
    if found.reduced:
        return f"reduced to order {found.orders[-1][0]} of {found.states} states (orders {tried})"
    if found.orders:
        return (f"{found.modes} modes, solved whole after orders {tried} "
                f"(last move {found.orders[-1][1]:.2g} of the swing)")
    return f"{found.modes} modes, solved whole"


def worst_waveform_pct(results):
    return max(item.waveform_error_pct for result in results for item in (result.check, *result.sweep))


def worst_edge_pct(results):
    return max(edge.worst_pct_of_bound for result in results for edge in result.check.edges)


def notes(results):
    lines = []
    for result in results:
        found = result.check
        edges = "; ".join(f"{edge.sense} delay {edge.delay_s * 1e12:.2f} ps {edge.delay_error_s * 1e12:+.4f}, "
                          f"slew {edge.slew_s * 1e12:.2f} ps {edge.slew_error_s * 1e12:+.4f}" for edge in found.edges)
        lines.append(f"{found.name}: {path_note(found)}, fastest time constant {found.fastest_s * 1e12:.4g} ps, "
                     f"{found.points} points written, waveform {found.waveform_error_pct:.4f} % of the swing; {edges}; "
                     f"solver {found.solver_s * 1e3:.2f} ms, ngspice {found.ngspice_s * 1e3:.1f} ms, "
                     f"{found.speedup:.3g} times faster")
        first, last = result.sweep[0], result.sweep[-1]
        waveform = max(point.waveform_error_pct for point in result.sweep)
        lines.append(f"{found.name}, sweep of {len(result.sweep)} sources from {point_label(first.ohm, first.ramp_s)} "
                     f"to {point_label(last.ohm, last.ramp_s)}: {path_note(first.solved)} at the first, "
                     f"{path_note(last.solved)} at the last; worst waveform {waveform:.4f} % of the swing; "
                     f"solver {result.sweep_solver_s * 1e3:.2f} ms a point, the whole sweep over its points, "
                     f"ngspice {result.sweep_ngspice_s * 1e3:.1f} ms a point (mean of the points, one run each), "
                     f"{result.sweep_speedup:.3g} times faster")
    return lines


def least_speedup(results):
    """The notes on the ladders on which the solver gains least over ngspice, in a single run and
    a point of a sweep."""
    if not results:
        raise solver.SolverError("no ladder was compared")
    single = min(results, key=lambda result: result.check.speedup)
    swept = min(results, key=lambda result: result.sweep_speedup)
    return [f"least gain over ngspice in a single run: {single.check.speedup:.3g} times on {single.name}",
            f"least gain over ngspice a point of a sweep: {swept.sweep_speedup:.3g} times on {swept.name}"]


def slow_ladders(results):
    """The note that names every ladder whose point of a sweep gains less than SPEED_GOAL."""
    if not results:
        raise solver.SolverError("no ladder was compared")
    slow = [f"{result.name} ({result.sweep_speedup:.3g})" for result in results if result.sweep_speedup < SPEED_GOAL]
    if not slow:
        return f"every ladder's point of a sweep runs at least {SPEED_GOAL:g} times faster than ngspice"
    return f"a point of a sweep runs less than {SPEED_GOAL:g} times faster than ngspice on: {'; '.join(slow)}"
