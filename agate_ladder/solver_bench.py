"""The solver bench that signoff runs: our own solver against ngspice on the written ladders of
the CI sample, both types, at 500 and 8000 um."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import study
from .driven_bench import bench_setups
from .timing import solver

LENGTHS_UM = (500.0, 8000.0)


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


def compare(found, folder, workers=None):
    """Each ladder in the solver and in ngspice. The solver runs one ladder at a time in this
    thread, so that no other thread of the bench takes its time, and the ngspice processes then
    run side by side in a pool of workers."""
    drives = [solver.check_drive(text) for _, text in found]
    solved = [solver.run_solver(text, drive) for (_, text), drive in zip(found, drives)]

    def one(item):
        index, ((_, text), drive) = item
        return solver.run_ngspice(text, drive, Path(folder) / f"ladder{index}")

    with ThreadPoolExecutor(max_workers=workers or 1) as pool:
        references = list(pool.map(one, enumerate(zip(found, drives))))
    return [solver.compare(label, drive, result, solver_s, vectors, ngspice_s)
            for (label, _), drive, (result, solver_s), (vectors, ngspice_s) in zip(found, drives, solved, references)]


def notes(comparisons):
    lines = []
    for found in comparisons:
        edges = "; ".join(f"{edge.sense} delay {edge.delay_s * 1e12:.2f} ps {edge.delay_error_s * 1e12:+.4f}, "
                          f"slew {edge.slew_s * 1e12:.2f} ps {edge.slew_error_s * 1e12:+.4f}" for edge in found.edges)
        lines.append(f"{found.name}: {found.modes} modes (fastest time constant {found.fastest_s * 1e12:.4g} ps), "
                     f"{found.points} points written, waveform {found.waveform_error_pct:.4f} % of the swing; {edges}; "
                     f"solver {found.solver_s * 1e3:.2f} ms, ngspice {found.ngspice_s * 1e3:.1f} ms, "
                     f"{found.speedup:.3g} times faster")
    return lines


def least_speedup(comparisons):
    """The note on the ladder on which the solver gains least over ngspice."""
    if not comparisons:
        raise solver.SolverError("no ladder was compared")
    worst = min(comparisons, key=lambda found: found.speedup)
    return f"least gain over ngspice: {worst.speedup:.3g} times on {worst.name}"
