"""The solver bench that signoff runs: our own trapezoidal solver against ngspice on the written
ladders of the CI sample, both types, at 500 and 8000 um."""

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
    """Each ladder in the solver and in ngspice, side by side in a pool of workers."""
    def one(item):
        index, (label, text) = item
        return solver.compare_with_ngspice(text, solver.check_drive(text), Path(folder) / f"ladder{index}", label=label)

    with ThreadPoolExecutor(max_workers=workers or 1) as pool:
        return list(pool.map(one, enumerate(found)))


def notes(comparisons):
    lines = []
    for found in comparisons:
        edges = "; ".join(f"{edge.sense} delay {edge.delay_s * 1e12:.2f} ps {edge.delay_error_s * 1e12:+.4f}, "
                          f"slew {edge.slew_s * 1e12:.2f} ps {edge.slew_error_s * 1e12:+.4f}" for edge in found.edges)
        lines.append(f"{found.name}: step {found.step_s * 1e12:.4g} ps ({found.steps} steps, fastest time constant "
                     f"{found.fastest_s * 1e12:.4g} ps, fastest source segment {found.segment_s * 1e12:.4g} ps), "
                     f"waveform {found.waveform_error_pct:.4f} % of the swing; {edges}; "
                     f"solver {found.solver_s:.3f} s, ngspice {found.ngspice_s:.3f} s, "
                     f"ratio {found.solver_s / found.ngspice_s:.3g}")
    return lines
