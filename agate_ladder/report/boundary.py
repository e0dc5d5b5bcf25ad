"""The departure boundary in the run's output, its heat maps and its section of doc/results.md."""

from pathlib import Path

import numpy as np

from .. import boundary
from ..provenance import save_figure

# the ramp of the tables in the report; the heat maps hold every ramp
TABLE_RAMP_S = 10e-12

# the point of the Ismail and Friedman comparison, and the frequency of its R, L and C
HAND_POINT = ("met5_w4", 4000.0, 20.0, 10e-12)


def _where(point):
    return f"{point.length_um:g} µm behind {point.source.label.replace('ohm', 'Ω')}"


def _speed(found, line):
    solver_s, ngspice_s = found.speed(line)
    ratio = ngspice_s / solver_s if np.isfinite(ngspice_s) else np.nan
    return solver_s, ngspice_s, ratio


def printed(found, strengths):
    """Lines for the main job's output."""
    lines = []
    for name in found.windows:
        mine = [point for point in found.points if point.line == name]
        solver_s, ngspice_s, ratio = _speed(found, name)
        lines.append(f"departure boundary: {name}: {len(mine)} points, RC-only departs at "
                     f"{sum(point.rc_departs for point in mine)}, inductance matters at "
                     f"{sum(point.inductance_matters for point in mine)}; the solver took {solver_s * 1e3:.4g} ms a "
                     f"run, ngspice {ngspice_s * 1e3:.4g} ms a ladder run ({ratio:.3g} times)")
    for item in strengths:
        lines.append(f"{'strong drive' if item.within else 'left out'}: {item.describe()}")
    misses = boundary.rule_misses(found.judged)
    lines.append(f"departure boundary: the rule misses {len(misses)} of {len(found.judged)} points")
    return lines


def heat_map_figure(found, line):
    """RC-only's delay departure and Elmore's, in percent of the lumped model, over source resistance
    and length, a panel for each ramp; boxed where the departure passes the bound."""
    from matplotlib.colors import Normalize
    from matplotlib.figure import Figure
    from matplotlib.patches import Rectangle

    mine = [point for point in found.points if point.line == line]
    ohms = sorted({point.source.ohm for point in mine})
    lengths = sorted({point.length_um for point in mine})
    ramps = sorted({point.source.ramp_s for point in mine})
    panels = (("RC-only", "rc_delay_pct", "rc_departs"), ("Elmore", "elmore_pct", "elmore_departs"))
    limit = max([1.0] + [abs(getattr(point, figure_of)) for point in mine for _, figure_of, _ in panels])
    scale = Normalize(-limit, limit)
    figure = Figure(figsize=(2.0 + len(ramps) * (1.2 + 0.5 * len(lengths)), 1.6 + len(panels) * (1.0 + 0.3 * len(ohms))),
                    layout="constrained")
    axes = figure.subplots(len(panels), len(ramps), sharex=True, sharey=True, squeeze=False)
    for panel_row, (title, figure_of, departs) in zip(axes, panels):
        for axis, ramp in zip(panel_row, ramps):
            values = np.full((len(ohms), len(lengths)), np.nan)
            for point in mine:
                if point.source.ramp_s != ramp:
                    continue
                i, j = ohms.index(point.source.ohm), lengths.index(point.length_um)
                values[i, j] = getattr(point, figure_of)
                if getattr(point, departs):
                    axis.add_patch(Rectangle((j - 0.5, i - 0.5), 1, 1, fill=False, edgecolor="black", linewidth=2))
                colour = "white" if abs(values[i, j]) > 0.6 * limit else "black"
                axis.text(j, i, f"{values[i, j]:+.0f}", ha="center", va="center", fontsize=6, color=colour)
            image = axis.imshow(values, cmap="coolwarm", norm=scale, aspect="auto")
            axis.set_title(f"{title}, ramp {ramp * 1e12:g} ps", fontsize=9)
            axis.set_xticks(range(len(lengths)), [f"{length:g}" for length in lengths], rotation=90)
            axis.set_yticks(range(len(ohms)), [f"{ohm:g}" for ohm in ohms])
    for axis in axes[-1]:
        axis.set_xlabel("length (µm)")
    for row in axes:
        row[0].set_ylabel("source (Ω)")
    figure.colorbar(image, ax=axes.ravel().tolist(), label="(X − lumped) / lumped, delay (%)")
    figure.suptitle(f"{line} at tt behind a Thevenin source into {found.load_f * 1e15:.3g} fF\n"
                    "boxed: past the larger of 5 % and 2 ps in delay (RC-only: or in slew)", fontsize=10)
    return figure


def heat_maps(found, folder, *, source):
    """One PNG a line, boundary_LINE.png."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for line in found.windows:
        path = folder / f"boundary_{line}.png"
        save_figure(heat_map_figure(found, line), path, 110, source)
        written.append(path)
    return written


def _measured_span(found, line, ramp):
    """The lengths at which inductance moves delay or slew behind the strongest source, and the
    largest source resistance at which it does at any length."""
    mine = [point for point in found.points if point.line == line and point.source.ramp_s == ramp]
    strongest = min(point.source.ohm for point in mine)
    lengths = sorted(point.length_um for point in mine if point.source.ohm == strongest and point.inductance_matters)
    ohms = [point.source.ohm for point in mine if point.inductance_matters]
    return strongest, lengths, (max(ohms) if ohms else None)


def _hand_point(found, checks):
    line, length, ohm, ramp = HAND_POINT
    for point in found.points:
        if (point.line, point.length_um, point.source.ohm, point.source.ramp_s) == (line, length, ohm, ramp):
            return point, next((check for check in checks if check.point is point), None)
    return None, None


def section(found, strengths, lines_by_name, command, commit):
    """The departure boundary's section of doc/results.md."""
    sweep_ohms = sorted({point.source.ohm for point in found.points})
    sweep_ramps = sorted({point.source.ramp_s for point in found.points})
    sweep_lengths = sorted({point.length_um for point in found.points})
    text = [
        "",
        "## Where inductance matters: the departure boundary",
        "",
        f"From `{command}` at commit {commit}, by agate_ladder/boundary.py and agate_ladder/report/boundary.py. An ideal",
        f"ramp ({', '.join(f'{ramp * 1e12:g}' for ramp in sweep_ramps)} ps from 10 % to 90 %) behind a source resistance "
        f"({', '.join(f'{ohm:g}' for ohm in sweep_ohms)} Ω)",
        f"drives each line of the sample at {', '.join(f'{length:g}' for length in sweep_lengths)} µm into agate_inv_4's "
        f"pin ({found.load_f * 1e15:.4g} fF from the committed tt",
        "Liberty sample), at tt, in our own solver. At each point N is found by N against 2N from the written",
        "count, as the cascade study finds N_t (delay and slew within 1 %). RC-only is the RC part of that ladder",
        "with the kit's signal resistance and C at 50 MHz. RC with the loop resistance keeps the loop resistance",
        "at 50 MHz instead, so that the returns' share (RC with the loop resistance against RC-only) and the rest",
        "(lumped model against RC with the loop resistance: the inductance, and R rising and L falling with",
        "frequency) are told apart. Elmore is the source's 50 % delay into the line's and the pin's capacitance as",
        "one lump, plus the RC part's first moment, as the departure table forms it with the driver's Liberty",
        "delay. Delays run from 50 % of the source to the far end's first 50 % crossing, and slews from its first",
        "20 % to its first 80 % crossing, so that a far end that rings counts from its first arrival. A value",
        "departs where it lies past the larger of 5 % and 2 ps of the lumped model's. At every point where",
        "RC-only departs in delay or slew, ngspice runs the fine line (M at least 2N) and the written ladder behind",
        "the same source, and the ladder's error against the fine line is given over the same bound.",
        "",
        "| Line | Points | RC-only departs | Elmore departs | Inductance matters | Checked in ngspice | "
        "Worst ladder error (% of bound) | Where | Solver (ms a run) | ngspice (ms a ladder run) | Ratio |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    by_line = {item.line: item for item in strengths}
    for name in found.windows:
        mine = [point for point in found.points if point.line == name]
        solver_s, ngspice_s, ratio = _speed(found, name)
        strength = by_line.get(name)
        worst = strength.worst if strength else None
        text.append(f"| {name} | {len(mine)} | {sum(p.rc_departs for p in mine)} | {sum(p.elmore_departs for p in mine)} | "
                    f"{sum(p.inductance_matters for p in mine)} | {len(strength.checks) if strength else 0} | "
                    f"{worst.worst_pct_of_bound:.3g} | {_where(worst.point) if worst else ''} | "
                    f"{solver_s * 1e3:.4g} | {ngspice_s * 1e3:.4g} | {ratio:.3g} |" if worst else
                    f"| {name} | {len(mine)} | 0 | {sum(p.elmore_departs for p in mine)} | "
                    f"{sum(p.inductance_matters for p in mine)} | 0 | | | {solver_s * 1e3:.4g} | | |")
    missed = [item for item in strengths if not item.within]
    text += ["", "The solver's time a run is the wall time of a line and length in its process, ladders prepared and",
             "reduced included, over its runs: the ladder at N, 2N and more where needed, both RC parts, and each",
             "window that was doubled. The RC parts cost less than the ladders, so this favours the solver a little.",
             "ngspice's is the mean wall time of the written ladder's own process at the checked points, start-up",
             "included. Both ran beside other processes of the stage."]
    if missed:
        text += ["", "Left out of the written ladders, with their rows on the pending list:", ""]
        text += [f"- {item.describe()} (`{item.pending_key}`)" for item in missed]

    # figures of merit
    text += ["", "### Figures of merit", "",
             "Ismail, Friedman and Neves, \"Figures of merit to characterize the importance of on-chip inductance\":",
             "inductance matters for t_r / (2 √(LC)) < ℓ < (2 / R) √(L / C). R, L and C per unit length are taken from",
             "the line's own ngspice AC run at the ramp's bandwidth, 0.35 / t_r, with t_r the 10 % to 90 % time. The",
             "measured columns give the lengths at which the lumped model departs from RC with the loop resistance",
             "behind the strongest source, and the largest source resistance at which it does at any length.",
             "", "| Line | Ramp (ps) | At (GHz) | Window (µm) | Measured behind the strongest source (µm) | "
             "Largest source where it matters (Ω) |", "|---|---|---|---|---|---|"]
    for name, windows in found.windows.items():
        for window in windows:
            strongest, lengths, largest = _measured_span(found, name, window.ramp_s)
            span = (f"{window.shortest_um:.0f} to {window.longest_um:.0f}" if window.shortest_um < window.longest_um
                    else f"none ({window.shortest_um:.0f} > {window.longest_um:.0f})")
            text.append(f"| {name} | {window.ramp_s * 1e12:g} | {window.frequency_hz / 1e9:.3g} | {span} | "
                        f"{', '.join(f'{length:g}' for length in lengths) or 'none'} (at {strongest:g} Ω) | "
                        f"{'none' if largest is None else f'{largest:g}'} |")

    # one point by hand
    point, check = _hand_point(found, found.checks)
    line, length, ohm, ramp = HAND_POINT
    text += ["", f"One point is set beside Ismail and Friedman, \"Effects of inductance on the propagation delay and "
             "repeater insertion in VLSI circuits\",", "whose 50 % delay of a driven RLC line for a step is "
             "(e^(−2.9 ζ^1.35) + 1.48 ζ) / ω_n, with R, L and C at 50 MHz."]
    if point is None or line not in lines_by_name:
        text.append(f"This run holds no {line} at {length:g} µm behind {ohm:g} Ω and {ramp * 1e12:g} ps, so the "
                    "comparison was not made.")
    else:
        data = lines_by_name[line].data
        scale = length * 1e-6
        closed, zeta = boundary.ismail_friedman_delay_s(data.resistance[0] * scale, data.inductance[0] * scale,
                                                        data.capacitance[0] * scale, ohm, point.load_f)
        ngspice = f"{check.ladder.delay_s * 1e12:.4g} ps" if check else "not run (RC-only does not depart there)"
        text.append(f"For {line} at {_where(point)} (ζ = {zeta:.3g}) it gives {closed * 1e12:.4g} ps, against "
                    f"{point.lumped.delay_s * 1e12:.4g} ps from our solver and {ngspice} from ngspice on the same ladder "
                    f"of {point.cells} cells; the closed form is for a step and a line with no skin effect.")

    # the rule
    judged = found.judged
    misses = boundary.rule_misses(judged)
    best = boundary.best_limits(judged)
    best_misses = boundary.rule_misses(judged, *best)
    text += ["", "### A rule for designers", "",
             "RC-only with the kit's signal resistance departs from the lumped model where either of two terms",
             "passes the larger of 5 % and 2 ps.",
             "",
             "- The returns: (R_loop − R_signal) ℓ (0.38 C ℓ + 0.69 C_L), against the Elmore estimate",
             "  0.69 R_s (C ℓ + C_L) + R_loop ℓ (0.38 C ℓ + 0.69 C_L), with R_loop and C at 50 MHz from the line's AC",
             "  run (or a field solver) and R_signal the sheet resistance over the width.",
             f"- The inductance: the damping factor ζ of Ismail and Friedman below {boundary.ZETA_LIMIT:g}, with R_t = "
             "R_loop ℓ, L_t and C_t at 0.35 / t_r, R_tr = R_s and the load C_L, and a ramp t_r",
             f"  shorter than {boundary.FLIGHT_FACTOR:g} times of flight ℓ √(LC), the lower bound of the figures of merit.",
             "",
             f"Over the {len(judged)} points of the sweep this rule is wrong at {len(misses)} "
             f"({sum(point.rc_departs for point in misses)} where RC-only departs and the rule says it does not). "
             f"Of the scanned limits (ζ below {', '.join(f'{value:g}' for value in boundary.ZETA_LIMITS)}; ramp "
             f"shorter than {', '.join(f'{value:g}' for value in boundary.FLIGHT_FACTORS)} times of flight), "
             f"ζ below {best[0]:g} with {best[1]:g} times of flight misses fewest on this sweep, {len(best_misses)} "
             "points; those limits were chosen on this sweep, so that count is not a test of them.",
             "", "Points where the rule as stated is wrong:", "",
             "| Line | Length (µm) | Source | ζ | t_r / time of flight | Returns' term (% of the estimate) | "
             "RC-only, delay (%) | RC-only, slew (%) |", "|---|---|---|---|---|---|---|---|"]
    terms = {id(point): item for point, item in judged}
    for point in misses:
        item = terms[id(point)]
        text.append(f"| {point.line} | {point.length_um:g} | {point.source.label.replace('ohm', 'Ω')} | {item.zeta:.3g} | "
                    f"{point.source.ramp_s / item.flight_s:.3g} | {100 * item.returns_s / item.estimate_s:+.3g} | "
                    f"{point.rc_delay_pct:+.3g} | {point.rc_slew_pct:+.3g} |")

    # the map at one ramp
    text += ["", f"### Departure at {TABLE_RAMP_S * 1e12:g} ps", "",
             "RC-only's and Elmore's delay departure from the lumped model in percent, RC-only / Elmore, marked * where",
             "RC-only departs in delay or slew. The run's plots folder holds a heat map of every ramp for each line",
             "(boundary_LINE.png).", ""]
    for name in found.windows:
        mine = {(point.source.ohm, point.length_um): point for point in found.points
                if point.line == name and point.source.ramp_s == TABLE_RAMP_S}
        if not mine:
            continue
        lengths = sorted({length for _, length in mine})
        text += [f"{name}:", "", "| Source (Ω) | " + " | ".join(f"{length:g} µm" for length in lengths) + " |",
                 "|---|" + "---|" * len(lengths)]
        for ohm in sorted({ohm for ohm, _ in mine}):
            cells = []
            for length in lengths:
                point = mine[(ohm, length)]
                cells.append(f"{point.rc_delay_pct:+.1f} / {point.elmore_pct:+.1f}{' *' if point.rc_departs else ''}")
            text.append(f"| {ohm:g} | " + " | ".join(cells) + " |")
        text.append("")
    return text
