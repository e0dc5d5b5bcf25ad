"""The short results report of the line stages."""

import re
import subprocess
from dataclasses import dataclass, field

from ..extract.cascade import LARGEST_COUNT
from ..extract.recovery import PAPER_WORST_PCT, QUANTITIES
from ..kit import format_lef_differences
from ..study import line_rule
from ..timing import farend
from ..timing.farend import UNSEEN_LENGTHS_UM

TOPOLOGY_LABELS = {"I": "type1", "II": "type2"}
PAPER_COUNTS = {500.0: 4, 8000.0: 32}      # section III, Fig. 3


def source_commit(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return commit + (" with uncommitted changes" if dirty else "")


def _percent(value):
    return f"{value:.3g}" if value is not None else "n/a"


def _elements(cell):
    parts = [f"R1 {cell.r1 * 1e-3:.4g} Ω/mm", f"L1 {cell.l1 * 1e6:.4g} pH/µm"]
    if not cell.flat:
        parts += [f"R2 {cell.r2 * 1e-3:.4g} Ω/mm", f"L2 {cell.l2 * 1e6:.4g} pH/µm"]
    parts += [f"C1 {cell.c1 * 1e12:.4g} aF/µm", f"C2 {cell.c2 * 1e12:.4g} aF/µm", f"G2 {cell.g2 * 1e-6:.4g} S/µm"]
    return ", ".join(parts)


def _corner(study):
    return f"{study.corner} ({study.variant}, {study.section.record.temperature_c:g} °C)"


def _count(value):
    return f"> {LARGEST_COUNT}" if value is None else str(value)


def _cascade_section(cascades):
    corner = cascades[0].corner
    lines = [
        "",
        "## Cascade study",
        "",
        f"At {corner}, from the same run, with {cascades[0].driver} driving behind agate_buf_2 and agate_inv_4 loading,",
        "at transistor level. The driver is the strongest of the run's driver cells, the one with the widest",
        "output devices. N_f is the smallest N whose S11 and S21 (50 Ω ports) lie within 0.01 of 2N's at every",
        "band point, and N_t the smallest N whose far-end delay and slew lie within 1 % of 2N's, both for the",
        "symmetric π cell that the written ladders use and for the paper's series-then-shunt cell (section III",
        "gives 4 cells at 500 µm and 32 at 8000 µm), with N running up to 1024 cells. N is the written ladder's",
        "count, max(2, N_t, N_f) of the π cell over both types, so the ladder holds on the band as well as in",
        "time. M is the fine line's, the larger of 2N and its own count, the smallest from 8 up whose S11 and",
        "S21 lie within 1e-3 and whose delay and slew lie within 0.1 % of 2M's. The last four columns are the",
        "written ladder's own error against the fine line of 2M segments: the largest complex S11 or S21",
        "difference on the band, the largest S21 difference from 10 GHz, and the far-end delay and slew in",
        "percent. Type-I and Type-II have the same merged impedance, so their rows agree. Where a line passes",
        "almost nothing at the top of the band, S21 hardly moves with N and a cell that starts with its series",
        "branch keeps S11 near 1, so a small N_f of the paper's cell there says little.",
        "",
        "| Line | Length (µm) | Type | Paper's N | N_f π | N_f paper | N_t π | N_t paper | N | M | M to 2M (%) | S on the band | S21 from 10 GHz | Delay (%) | Slew (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for line in cascades:
        for (length, topology), found in sorted(line.lengths.items()):
            lines.append(
                f"| {line.name} | {length:g} | {topology} | {PAPER_COUNTS.get(length, '')} | {_count(found.frequency_count)} | "
                f"{_count(found.paper_frequency_count)} | "
                f"{_count(found.time_count)} | {_count(found.paper_time_count)} | {found.written} | {found.segments} | "
                f"{100 * found.fine_change:.2g} | {found.s_error:.3g} | {found.playback_error:.3g} | "
                f"{100 * found.delay_error:.3g} | {100 * found.slew_error:.3g} |")
    lines += [
        "",
        "The cascade rule writes N of the table above at a studied length. Between two studied lengths it divides",
        "the length by the shorter cell of the two neighbours, rounds up and takes at least their larger N_t. Past",
        "the longest it keeps the longest's cell length, and below the shortest it takes the shortest's count. At",
        "the lengths of the accuracy gate, which the rule never saw, it gives:",
        "",
        "| Line | " + " | ".join(f"N at {length:g} µm" for length in UNSEEN_LENGTHS_UM) + " |",
        "|---|" + "---|" * len(UNSEEN_LENGTHS_UM),
    ]
    for line in cascades:
        rule = line_rule(line)
        lines.append(f"| {line.name} | " + " | ".join(str(rule.cells(length)) for length in UNSEEN_LENGTHS_UM) + " |")
    beyond = [f"- {line.name} at {length:g} µm, Type-{topology}: N_t needs more than {LARGEST_COUNT} cells"
              for line in cascades for length, topology in line.beyond]
    beyond += [f"- {line.name} at {length:g} µm, Type-{topology}: N_f needs more than {LARGEST_COUNT} cells"
               for line in cascades for (length, topology), found in sorted(line.lengths.items()) if found.frequency_count is None]
    if beyond:
        lines += ["", f"Lengths that need more than {LARGEST_COUNT} cells, listed in signoff/pending:", "", *beyond]
    return lines


def _playback_section(played):
    lines = [
        "",
        "## Written ladders",
        "",
        "Every studied length of every line is written at every corner, with N of the cascade rule and both types,",
        "once its S21 from 10 GHz (50 Ω ports, complex) lies within the bound of ladder_playback against the fine",
        f"line of the rule's M. Both come from ngspice AC of their netlists. The bound is {played[0].bound:g}. A ladder",
        "that misses is not written and stands on the pending list as ladder:LINE:LENGTH:CORNER.",
        "",
        "| Line | Length (µm) | Corner | N | M | S21 from 10 GHz, worse type | Written |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in played:
        lines.append(f"| {item.line} | {item.length_um:g} | {item.corner} | {item.cells} | {item.segments} | "
                     f"{item.worst:.3g} | {'yes' if item.within else 'no, listed'} |")
    return lines


def _characterisation_section(ends, characterised):
    lines = [
        "",
        "## Drivers' Liberty",
        "",
        "Each cell is characterised on the axes of its role in signoff/sample.toml. A driver's load axis reaches the",
        "largest spine load of the sampled lines at any corner, the longest line's capacitance at 50 MHz plus 10 fF",
        "for the receiver, and its slew axis ends at 1.5 ns. A receiver's slew axis reaches the largest far-end",
        "slew, that of the written ladders at 8000 µm behind the study's driver and at 6000 µm behind agate_inv_2 and",
        "agate_buf_4, and its load axis ends at 0.5 pF. Logic cells and the kit's cells of the kit check end at",
        "1.5 ns and 0.5 pF. Each spine end has 5 % added and is rounded up to two digits.",
        "",
        "| Corner | Load end (pF) | Slew end (ns) | Slowest far end |",
        "|---|---|---|---|",
    ]
    for end in ends:
        lines.append(f"| {end.corner} | {end.load_pf:g} | {end.slew_ns:g} | {end.slowest} |")
    lines += [
        "",
        "Each (cell, corner) starts from a 7 × 7 geometric grid. The midpoints between grid points are simulated and",
        "compared with bilinear interpolation, and a midpoint past 5 % and 2 ps is added to its axis, round after",
        "round, until every midpoint meets the bound or the next round would give an axis more than 48 points.",
        "A (cell, corner) that still misses goes into no library and stands on the pending list as",
        "charact:CELL:CORNER. The table gives the worst midpoint left and the number of midpoint table entries",
        "still past the bound.",
        "",
        "| Corner | Cell | Grid | Rounds | Worst midpoint | Past the bound | Library |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, results in characterised.items():
        for result in results:
            lines.append(f"| {corner} | {result.cell} | {len(result.slews)} × {len(result.loads)} | {result.rounds} | "
                         f"{result.worst.describe()} | {len(result.past)} | {'written' if result.within else 'left out'} |")
    return lines


@dataclass
class Driven:
    """The driven points of the main job, the hand checks at one of them, and what made them."""

    comparisons: list
    hand_checks: list = field(default_factory=list)
    command: str = ""
    commit: str = ""
    departure: list = field(default_factory=list)   # lines of the departure section
    hand_left_out: str = ""     # why the run has no hand check, where it has none
    clock: str = ""             # the sample's clock lines, where it has any


def _ps(value_s):
    return f"{value_s * 1e12:.1f}"


def _driven_section(driven):
    unseen = [found for found in driven.comparisons if found.unseen]
    lines = [
        "",
        "## Driven lines",
        "",
        f"From `{driven.command}` at commit {driven.commit}, by agate_ladder/timing/farend.py. Each point is two",
        "transistor-level ngspice runs with one rising and one falling input edge: the fine line and the written",
        "ladder behind the same driver, fed by agate_buf_2 from an ideal ramp, with agate_inv_4's input at the far",
        "end, at the corner's process, supply, temperature and RC variant. Delay runs from 50 % at the driver's",
        "input to 50 % at the far end, and slew from 20 % to 80 % at the far end. The edge is the far end's, so",
        "an inverter's first edge falls. The ladders take N from the cascade rule of this run, and the fine line",
        "takes M from the committed rule, as signoff's benches do: the studied M at a studied length, and elsewhere",
        "the count whose segments are no longer than the rule's shortest. The error is the larger of the delay's and the slew's",
        "|ladder − fine line| over the bound, the larger of 5 % of the fine line's value and 2 ps, in percent, for",
        "the worse of the Type-I and Type-II ladders. Unseen points are those of the accuracy gate (700, 1500, 3000",
        "and 6000 µm, agate_inv_2 and agate_buf_4), which the cascade rule never saw.",
        "",
    ]
    if driven.clock:
        lines += [driven.clock, ""]
    if unseen:
        worst = farend.worst(unseen)
        lines += [f"Worst unseen point: {worst.worst_pct:.3g} % of the bound ({worst.line}, {worst.length_um:g} µm, "
                  f"{worst.driver}, {worst.corner}, type {worst.topology}), against a limit of 100.", ""]
    lines += ["| Line | Length (µm) | Driver | Corner | Edge | Unseen | N | M | Fine delay (ps) | Type-I delay | "
              "Type-II delay | Fine slew (ps) | Type-I slew | Type-II slew | Bound (ps) | Error (% of bound) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for found in driven.comparisons:
        groups.setdefault((found.line, found.length_um, found.driver, found.corner, found.edge), {})[found.topology] = found
    for (line, length, driver, corner, _), by_type in groups.items():
        first = next(iter(by_type.values()))
        fine = first.fine
        bound = min(farend.bound_s(fine.delay_s), farend.bound_s(fine.slew_s))
        delays = " | ".join(_ps(by_type[t].model.delay_s) if t in by_type else "" for t in ("I", "II"))
        slews = " | ".join(_ps(by_type[t].model.slew_s) if t in by_type else "" for t in ("I", "II"))
        worst = max(found.worst_pct for found in by_type.values())
        lines.append(f"| {line} | {length:g} | {driver} | {corner} | {fine.sense} | {'yes' if first.unseen else 'no'} | "
                     f"{first.cells} | {first.segments} | {_ps(fine.delay_s)} | {delays} | {_ps(fine.slew_s)} | {slews} | "
                     f"{_ps(bound)} | {worst:.3g} |")
    lines.append("")
    lines.append("The bound column gives the smaller of the delay's and the slew's bound.")
    if driven.hand_checks:
        lines += [
            "",
            "### Hand check of the far-end delay",
            "",
            "At one RC-dominated point the fine line's far-end delay is set beside the closed form for a driven",
            "distributed RC line, t = t0 + 0.377 R C + 0.693 (R_d (C + C_L) + R C_L). R and C are the line's at",
            f"50 MHz, C_L is agate_inv_4's pin capacitance from this run's {driven.hand_checks[0].liberty}, and R_d",
            "and t0 are the driver's own, fitted on each edge from its delay into 0.2 pF and 2 pF in the same ngspice set-up.",
            "The form sums its terms and so reads high where R_d and R are of one order.",
            "",
            "| Line | Edge | R (Ω) | C (pF) | R_d (Ω) | t0 (ps) | Closed form (ps) | Bench (ps) | Bench / form |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for check in driven.hand_checks:
            lines.append(f"| {check.line} 8000 µm, {check.driver}, tt | {check.sense} | {check.resistance_ohm:.0f} | "
                         f"{check.capacitance_f * 1e12:.3f} | {check.driver_ohm:.0f} | {_ps(check.intrinsic_s)} | "
                         f"{_ps(check.closed_form_s)} | {_ps(check.bench_s)} | {check.ratio:.3f} |")
    elif driven.hand_left_out:
        lines += ["", "### Hand check of the far-end delay", "", f"Not run: {driven.hand_left_out}."]
    return lines


def write(studies, differences, command, root, cascades=(), ends=(), characterised=None, driven=None, played=(),
          kit_check=None, spines=(), boundary=()):
    lines = [
        "# Line results",
        "",
        f"Generated by `{command}` at commit {source_commit(root)}, by agate_ladder/report/results.py.",
        "Rerun the command to renew it. The recovery errors, the hand-check differences and the lumped elements",
        "come from the one-segment ngspice AC decks of that run, on 59 points from 50 MHz to 40 GHz. The oxide",
        "heights, the wire temperature factors and the kit-file differences are computed from the kit's records",
        "alone, with no ngspice run.",
        "",
        "Each corner takes its RC variant of the Magic tech file, and the wire sheet resistance is taken to the",
        "corner's temperature by the kit's metal resistor models. The silicon keeps the paper's 10 Ω·cm and the",
        "oxide its εr of 4.1 at every corner.",
        "",
        "## Recovery error of eq. 2 and 4",
        "",
        "Worst relative error over the band, in percent. The paper's figures (section II) are for comparison only.",
        "Type-I and Type-II give the same merged impedance (section II.A), and both meet R and L at the two band",
        "edges, so their R and L recovery agree and only the element values differ. The shunt cell is the same",
        "for both types, so G and C agree between them too.",
        "",
        "| Line | Corner | Type | R | L | G | C |",
        "|---|---|---|---|---|---|---|",
    ]
    for study in studies:
        for topology, errors in study.errors.items():
            worst = [f"{100 * errors[name].max():.3g}" for name in QUANTITIES]
            lines.append(f"| {study.section.name} | {_corner(study)} | {topology} | " + " | ".join(worst) + " |")
    lines.append("| paper, section II | | | " + " | ".join(f"{PAPER_WORST_PCT[name]:g}" for name in QUANTITIES) + " |")

    lines += [
        "",
        "## Hand checks",
        "",
        "Each figure is the difference in percent from a closed form, and the bound is that of the row in signoff/lines.toml.",
        "R at 50 MHz is held to the signal plus both returns and the silicon in parallel (1 %), C at 50 MHz to the",
        "kit's oxide and sidewall capacitance (1 %), L at 50 MHz to the signal and both returns as bars with uniform",
        "current (1.4 %, which covers the silicon's share of the return current), L at 40 GHz to the coplanar loop inductance with surface",
        "inductance (20 %, only where the metal is thicker than two skin depths), and G at 40 GHz to the oxide",
        "in series with a strip on a grounded silicon slab (20 %). The R closed form applies the temperature",
        "coefficients with its own code, and the C closed form reads the layer record's fields, not the",
        "cross-section's sums.",
        "",
        "| Line | Corner | dc_resistance | low_capacitance | low_inductance | loop_inductance | silicon_conductance |",
        "|---|---|---|---|---|---|---|",
    ]
    for study in studies:
        figure = study.figures
        lines.append(f"| {study.section.name} | {_corner(study)} | {_percent(figure['dc_resistance_error_pct'])} | "
                     f"{_percent(figure['low_capacitance_error_pct'])} | {_percent(figure['low_inductance_error_pct'])} | "
                     f"{_percent(figure.get('loop_inductance_error_pct'))} | "
                     f"{_percent(figure['silicon_conductance_error_pct'])} |")

    lines += [
        "",
        "## Oxide height",
        "",
        "From the kit's records, with no ngspice run. h_eff is ε0 × 4.1 × w over the whole oxide capacitance (area",
        "and both perimeters). The area capacitance alone implies the second height, which is the one to set",
        "beside Magic's.",
        "",
        "| Line | Corner | h_eff (µm) | from area capacitance (µm) | Magic height (µm) |",
        "|---|---|---|---|---|",
    ]
    for study in studies:
        figure = study.figures
        lines.append(f"| {study.section.name} | {_corner(study)} | {figure['effective_oxide_height_um']:.3g} | "
                     f"{figure['area_oxide_height_um']:.3g} | {figure['magic_height_um']:.4g} |")

    lines += ["", "## Wire temperature", "",
              "From the kit's records. The variant's sheet resistance at room temperature, the factor",
              "1 + tc1 ΔT + tc2 ΔT² of the kit's metal resistor model with ΔT from its tnom, and the product that",
              "the series branch uses.", "",
              "| Line | Corner | Sheet resistance (mΩ) | tc1 (1/K) | tc2 (1/K²) | tnom (°C) | Factor | At the corner (mΩ) |",
              "|---|---|---|---|---|---|---|---|"]
    for study in studies:
        record = study.section.record
        lines.append(f"| {study.section.name} | {_corner(study)} | {record.sheet_ohm * 1e3:.4g} | {record.tc1:.4g} | "
                     f"{record.tc2:.4g} | {record.tnom_c:g} | {record.temperature_factor:.5f} | {record.wire_sheet_ohm * 1e3:.4g} |")

    lines += ["", "## Lumped elements", "", "| Line | Corner | Type | Elements |", "|---|---|---|---|"]
    for study in studies:
        for topology, cell in study.cells.items():
            lines.append(f"| {study.section.name} | {_corner(study)} | {topology} | {_elements(cell)} |")

    if cascades:
        lines += _cascade_section(cascades)
    if played:
        lines += _playback_section(played)
    if driven is not None and driven.comparisons:
        lines += _driven_section(driven)
        lines += driven.departure
    if characterised:
        lines += _characterisation_section(ends, characterised)
    lines += spines
    lines += boundary

    notes = [f"- {study.label}: {note}" for study in studies for note in study.notes]
    if notes:
        lines += ["", "## Notes", ""] + notes

    nominal = next((rows for rows in differences.values() if rows), [])
    if nominal:
        lines += ["", "## Kit files", "", "From the kit's records. The Magic tech file against the technology LEF at nominal,",
                  "in percent of the LEF value.", "", "```",
                  format_lef_differences(nominal).rstrip(), "```"]
    text = "\n".join(lines) + "\n"
    return replace_section(text, kit_check) if kit_check else text


KIT_CHECK_HEADING = "## Kit check"


def kit_check_section(report, report_path, commit):
    """The reference medians of signoff's kit check at each corner, from its report.json."""
    try:
        items = report["checks"]["reference"]["items"]
        figures = report["checks"]["reference"]["figures"]
        verdict = report["verdict"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{report_path}: no reference check in the report ({error})") from None
    if not items:
        raise ValueError(f"{report_path}: the reference check has no items")
    lines = [
        KIT_CHECK_HEADING,
        "",
        f"From `signoff run signoff/kitcheck.toml`, read from {report_path} at commit {commit} by",
        "`python -m agate_ladder kit-check`. Our characteriser ran on the kit's own hd inverters and buffers that",
        "signoff/kitcheck.toml names, from the kit's plain SPICE, and signoff compared the tables with the kit's at",
        "each corner. The bound on the",
        f"median is the specification's 25 % for plain netlists. The run's verdict: {verdict}.",
        "",
        "| Corner | Median error (%) | Check | Signoff's words |",
        "|---|---|---|---|",
    ]
    for item in items:
        corner, _, kind = item["name"].partition("/")
        figure = figures.get(f"kit_median_error_{corner}_{kind}_pct", {}).get("value")
        if figure is None:
            raise ValueError(f"{report_path}: no median figure for {item['name']}")
        lines.append(f"| {corner} | {figure:.3g} | {item['status']} | {item['text']} |")
    return "\n".join(lines) + "\n"


def _section_bounds(text):
    """Start and end of the kit check section, or None."""
    found = re.search(rf"^{re.escape(KIT_CHECK_HEADING)}[ \t]*$", text, re.M)
    if not found:
        return None
    following = re.compile(r"^## ", re.M).search(text, found.end())
    return found.start(), following.start() if following else len(text)


def replace_section(text, section):
    """The document with its kit check section replaced, or added at the end."""
    bounds = _section_bounds(text)
    if bounds is None:
        return text.rstrip("\n") + "\n\n" + section
    start, end = bounds
    rest = text[end:]
    return text[:start] + section + ("\n" + rest if rest else "")


# The main job does not run the kit check, so its report carries over the section that kit-check
# last wrote into the earlier report, or says that there is none.
NO_KIT_CHECK = ("No kit check was run for this report. `signoff run signoff/kitcheck.toml` judges our tables of the",
                "kit's cells against the kit's own, and `python -m agate_ladder kit-check` then writes its medians here.")
CARRIED = "The main job does not run the kit check, so this section is carried over from the earlier report at"
KIT_CHECK_SOURCE = "From `signoff run signoff/kitcheck.toml`, read from "


def no_kit_check_section():
    return "\n".join([KIT_CHECK_HEADING, "", *NO_KIT_CHECK]) + "\n"


def carried_kit_check(text, where):
    """The kit check section of an earlier report at where, for the report that replaces it: the
    medians as kit-check wrote them, with a line saying where they were carried from, or the note
    that no kit check was run. A section that is neither fails, because it cannot be told apart
    from figures of unknown origin."""
    bounds = _section_bounds(text)
    if bounds is None:
        return no_kit_check_section()
    start, end = bounds
    paragraphs = [part for part in re.split(r"\n\s*\n", text[start:end].strip()) if part.strip()][1:]
    if paragraphs and paragraphs[0].startswith(CARRIED):
        paragraphs = paragraphs[1:]
    if paragraphs and paragraphs[0].startswith(NO_KIT_CHECK[0]):
        return no_kit_check_section()
    table = paragraphs[1].splitlines() if len(paragraphs) > 1 else []
    if (not paragraphs or not paragraphs[0].startswith(KIT_CHECK_SOURCE) or " at commit " not in paragraphs[0]
            or len(table) < 3 or not table[0].startswith("| Corner | Median error (%) |")):
        raise ValueError(f"{where}: its {KIT_CHECK_HEADING[3:]} section is neither the medians that kit-check writes "
                         "nor the note that no kit check was run, so it cannot be carried over")
    return "\n\n".join([KIT_CHECK_HEADING, f"{CARRIED} {where}.", *paragraphs]) + "\n"
