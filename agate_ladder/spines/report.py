"""What the spine stage prints, the figures of the timed-path bench, and the sections of doc/results.md."""

from . import macros, paths

FIGURES = {"macro": "timed_path_error_pct", "sdf": "timed_path_sdf_error_pct", "rc": "timed_path_rc_error_pct"}


def printed(built):
    lines = [f"spine macro axes behind {driver}: load to {ends.load_pf:g} pF, slew to {ends.slew_ns:g} ns "
             f"(set by {ends.driven_by})" for driver, ends in built.axes.items()]
    lines += [result.summary() for results in built.found.values() for result in results]
    lines += [f"left out of agate_spines: {result.cell} at {result.corner_name}: {reason}" for result, reason in built.left_out]
    lines += [f"wrote {path}" for path in built.files]
    return lines


def printed_paths(timed, untimed):
    lines = []
    for corner in timed:
        lines += [f"timed paths at {corner.corner}: {note}" for note in paths.notes(corner)]
        lines += [f"timed paths at {corner.corner}: {name} {value:.3g} %" for name, value in figures(corner.timings).items()]
    lines += [f"timed paths not timed at {reason}" for reason in untimed]
    return lines


def figures(timings):
    return {figure: paths.worst(timings, way).error_pct(way) for way, figure in FIGURES.items()}


def bench_figures(timed):
    return figures(timed.timings)


def bench_notes(timed):
    return paths.notes(timed) + ["timed_path_rc_error_pct is reported beside the two gates and gates nothing"]


def _ps(value_s):
    return f"{value_s * 1e12:.1f}"


def section(built, timed, untimed, command, commit):
    """The macros' grids and the timed paths at each corner, for doc/results.md."""
    lines = [
        "",
        "## Spine macros",
        "",
        f"From `{command}` at commit {commit}, by agate_ladder/spines/macros.py. Each macro of",
        "library agate_spines is one of our drivers and the written Type-I ladder of one line and length, with",
        "N and M of the committed cascade rule, characterised as one cell by the drivers' characteriser. Pin A",
        "is the driver's input, with the driver's capacitance, and Y the far end. The load axis reaches four pins",
        "of the receiver, and the slew axis the largest transition that any cell of the drivers' library gives",
        f"into pin A, each with {(macros.MARGIN - 1) * 100:g} % added. signoff/spines.toml holds the tables of the sampled macros to",
        "ngspice runs of the driver and the fine line (build/spines/CORNER/CELL.sp) on and off the grid.",
        "",
        "| Driver | Load end (pF) | Slew end (ns) | Slew end set by |",
        "|---|---|---|---|",
    ]
    for driver, ends in built.axes.items():
        lines.append(f"| {driver} | {ends.load_pf:g} | {ends.slew_ns:g} | {ends.driven_by} |")
    lines += ["", "| Corner | Macro | N | M | Grid | Rounds | Worst midpoint | Past the bound | Library |",
              "|---|---|---|---|---|---|---|---|---|"]
    left = {(result.cell, result.corner_name): reason for result, reason in built.left_out}
    for corner, results in built.found.items():
        by_name = {macro.name: macro for macro in built.macros[corner]}
        for result in results:
            macro = by_name[result.cell]
            written = "left out" if (result.cell, corner) in left else "written"
            lines.append(f"| {corner} | {result.cell} | {macro.rc.cells} | "
                         f"{macro.fine.segments} | {len(result.slews)} × {len(result.loads)} | {result.rounds} | "
                         f"{result.worst.describe()} | {len(result.past)} | {written} |")
    if built.left_out:
        lines += ["", "Left out of the library, with the reason:", ""]
        lines += [f"- {result.cell} at {result.corner_name}: {reason}" for result, reason in built.left_out]

    lines += [
        "",
        "## Timed paths",
        "",
        "From the same run, by agate_ladder/spines/paths.py. sta/spine_top.v holds a path for each sampled",
        f"macro: an input port with a transition of {paths.INPUT_SLEW_S * 1e12:g} ps, agate_buf_2, the macro, agate_inv_4 and an",
        f"output port with {paths.OUTPUT_LOAD_F * 1e15:g} fF. OpenSTA times it with the macros, with the SDF that this run wrote",
        "from the same Liberty tables, and with the driver and the RC-only SPEF of the same line (the kit's signal",
        "resistance and C at 50 MHz in the ladder's N cells). ngspice runs the same path at transistor level with",
        f"the driver and the fine line, from an ideal ramp of {paths.RAMP_S * 1e12:g} ps. Each delay runs from 50 % at the input",
        "to 50 % at the output, and the error is |OpenSTA − ngspice| / ngspice. The macro and SDF errors are accuracy",
        "gates at 10 %, and the RC-only error gates nothing.",
        "",
        "| Corner | Macro | Output edge | ngspice (ps) | Macro (ps) | Error (%) | SDF (ps) | Error (%) | RC-only (ps) | Error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in timed:
        for timing in corner.timings:
            lines.append(f"| {corner.corner} | {timing.macro} | {timing.sense} | {_ps(timing.spice_s)} | "
                         f"{_ps(timing.macro_s)} | {timing.error_pct('macro'):.3g} | {_ps(timing.sdf_s)} | "
                         f"{timing.error_pct('sdf'):.3g} | {_ps(timing.rc_s)} | {timing.error_pct('rc'):.3g} |")
    if timed:
        worst = {figure: max(figures(corner.timings)[figure] for corner in timed) for figure in FIGURES.values()}
        lines += ["", "Worst over the corners: " + ", ".join(f"{name} {value:.3g} %" for name, value in worst.items()) + "."]
    if untimed:
        lines += ["", "Not timed:", ""] + [f"- {reason}" for reason in untimed]
    return lines
