"""Where Elmore and the RC-only result depart from the lumped model, at every driven point."""

import math
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells
from ..charact import grid, liberty
from ..timing import driven, farend
from ..views import rc, spef

RECEIVER = "agate_inv_4"


class DepartureError(Exception):
    """A driven point whose departure cannot be computed."""


@dataclass(frozen=True)
class LibertyDriver:
    """The driver's delay at zero load and its resistance, from its Liberty table at one input slew."""

    intrinsic_s: float
    resistance_ohm: float


def liberty_driver(result, sense, input_slew_s, load_f):
    """From the table of the output's sense: the delay extrapolated to zero load, and the resistance
    that the slope between zero and the given load implies (delay = t0 + ln 2 R C)."""
    if not (load_f > 0 and math.isfinite(load_f) and input_slew_s > 0 and math.isfinite(input_slew_s)):
        raise DepartureError(f"{result.cell}: load {load_f!r} F and input slew {input_slew_s!r} s must be positive")
    (pin,) = cells.input_pins(result.cell)
    table = result.tables[pin]["cell_rise" if sense == "rise" else "cell_fall"]
    slew_ns = input_slew_s * 1e9
    zero = grid.lookup(result.slews, result.loads, table, slew_ns, 0.0) * 1e-9
    loaded = grid.lookup(result.slews, result.loads, table, slew_ns, load_f * 1e12) * 1e-9
    resistance = (loaded - zero) / (math.log(2) * load_f)
    # a flat table leaves only rounding between the two lookups
    if not (resistance > 0 and loaded - zero > 1e-6 * max(abs(loaded), abs(zero))):
        raise DepartureError(f"{result.cell}: its {sense} delay does not grow with the load at {slew_ns:.4g} ns")
    return LibertyDriver(zero, resistance)


@dataclass(frozen=True)
class Point:
    line: str
    length_um: float
    driver: str
    corner: str
    edge: int
    sense: str
    unseen: bool
    fine_s: float
    lumped_s: float
    elmore_s: float
    rc_sta_s: float
    rc_spice_s: float

    def departure_pct(self, value_s):
        return 100 * (value_s - self.lumped_s) / self.lumped_s

    @property
    def elmore_pct(self):
        return self.departure_pct(self.elmore_s)

    @property
    def rc_sta_pct(self):
        return self.departure_pct(self.rc_sta_s)

    @property
    def rc_spice_pct(self):
        return self.departure_pct(self.rc_spice_s)

    @property
    def lumped_holds(self):
        """Whether the fine line agrees with the lumped model within the specification's bound."""
        return farend.pct_of_bound(self.lumped_s, self.fine_s) <= 100

    def rc_misses(self):
        """The RC-only results that the fine line does not agree with, by the same bound."""
        return [name for name, value in (("ngspice", self.rc_spice_s), ("OpenSTA", self.rc_sta_s))
                if farend.pct_of_bound(value, self.fine_s) > 100]

    @property
    def marked(self):
        return self.lumped_holds and bool(self.rc_misses())


@dataclass(frozen=True)
class Target:
    """One driven point (a line at one length behind one driver at one corner) and its RC part."""

    part: object            # views.rc.RcPart
    driver: str
    corner: str
    comparisons: tuple      # the Type-I comparisons of its two edges


def targets(comparisons, parts):
    """The driven points, each with its Type-I edges and the RC part of its line, length and corner."""
    found = defaultdict(list)
    for comparison in comparisons:
        if comparison.topology == "I":
            found[(comparison.line, comparison.length_um, comparison.driver, comparison.corner)].append(comparison)
    result = []
    for (line, length, driver, corner), edges in found.items():
        if (line, length, corner) not in parts:
            raise DepartureError(f"no RC part of {line} at {length:g} um and {corner}")
        edges = tuple(sorted(edges, key=lambda item: item.edge))
        if [edge.edge for edge in edges] != [0, 1]:
            raise DepartureError(f"{line} at {length:g} um behind {driver} at {corner} lacks an edge")
        result.append(Target(parts[(line, length, corner)], driver, corner, edges))
    return result


def rc_spice(targets_by_corner, corners, folder, cache, workers):
    """The RC parts behind the same transistor drivers in ngspice, one deck a corner and length.
    Returns the far-end edges by (line, length, driver, corner)."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers or 1) as pool:
        for corner_name, found in targets_by_corner.items():
            by_length = defaultdict(list)
            for target in found:
                by_length[target.part.length_um].append(target)
            for length, group in by_length.items():
                runs = [driven.DrivenLine(f"{target.part.name} behind {target.driver}", rc.subcircuit(target.part),
                                          target.part.name, target.driver, target.part.resistance_ohm,
                                          target.part.capacitance_f) for target in group]
                job = pool.submit(driven.run_deck, runs, corners[corner_name], Path(folder) / corner_name / f"l{length:g}",
                                  f"RC parts at {length:g} um, {corner_name}", cache)
                jobs[job] = group
        found = {}
        for job, group in jobs.items():
            for target, edges in zip(group, job.result().edges, strict=True):
                found[(target.part.line, target.part.length_um, target.driver, target.corner)] = edges
    return found


def points(targets_by_corner, results_by_corner, sta_delays, spice_edges):
    """Departure points from the driven runs, the drivers' Liberty, OpenSTA and the RC parts in ngspice.
    sta_delays maps (line, length, driver, corner, sense) to OpenSTA's delay in seconds."""
    found = []
    for corner_name, group in targets_by_corner.items():
        results = {result.cell: result for result in results_by_corner.get(corner_name, [])}
        if RECEIVER not in results:
            raise DepartureError(f"{RECEIVER} was not characterised at {corner_name}")
        receiver = results[RECEIVER].input_capacitance("A") * 1e-12
        for target in group:
            part = target.part
            key = (part.line, part.length_um, target.driver, corner_name)
            if key not in spice_edges or len(spice_edges[key]) != len(target.comparisons):
                raise DepartureError(f"{key}: the RC part's ngspice run gives no edge for each of the ladder's")
            missing = [sense for sense in ("rise", "fall") if (*key, sense) not in sta_delays]
            if missing:
                raise DepartureError(f"{key}: OpenSTA gives no {' or '.join(missing)} delay")
            if target.driver not in results:
                raise DepartureError(f"{key}: {target.driver} was not characterised at {corner_name}")
            for comparison, spice_edge in zip(target.comparisons, spice_edges[key]):
                sense = comparison.model.sense
                if spice_edge.sense != sense:
                    raise DepartureError(f"{key}: the RC part's {spice_edge.sense} edge meets the ladder's {sense} edge")
                if len(comparison.input_slews_s) != 2:
                    raise DepartureError(f"{key}: the driven run holds no slew at the driver's input")
                # the driver's input rises on the run's first edge and falls on its second
                input_slew = comparison.input_slews_s[comparison.edge]
                model = liberty_driver(results[target.driver], sense, input_slew, part.capacitance_f + receiver)
                elmore = model.intrinsic_s + rc.elmore_s(part, model.resistance_ohm, receiver)
                found.append(Point(part.line, part.length_um, target.driver, corner_name, comparison.edge, sense,
                                   comparison.unseen, comparison.fine.delay_s, comparison.model.delay_s, elmore,
                                   sta_delays[(*key, sense)], spice_edge.delay_s))
    return found


def heat_maps(found, folder):
    """One PNG a corner: (Elmore - lumped) / lumped and (RC-only - lumped) / lumped in percent, a row
    for each line and driver and a column for each length, the larger departure of the two edges."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in sorted({point.corner for point in found}):
        mine = [point for point in found if point.corner == corner]
        rows = sorted({(point.line, point.driver) for point in mine})
        lengths = sorted({point.length_um for point in mine})
        figure, axes = plt.subplots(1, 3, figsize=(15, 1.2 + 0.45 * len(rows)), squeeze=False)
        for axis, (title, figure_of) in zip(axes[0], (("Elmore", "elmore_pct"), ("RC-only, OpenSTA", "rc_sta_pct"),
                                                     ("RC-only, ngspice", "rc_spice_pct"))):
            values = [[math.nan] * len(lengths) for _ in rows]
            for point in mine:
                i, j = rows.index((point.line, point.driver)), lengths.index(point.length_um)
                value = getattr(point, figure_of)
                if math.isnan(values[i][j]) or abs(value) > abs(values[i][j]):
                    values[i][j] = value
            limit = max(1.0, max(abs(value) for row in values for value in row if not math.isnan(value)))
            image = axis.imshow(values, cmap="coolwarm", vmin=-limit, vmax=limit, aspect="auto")
            axis.set_xticks(range(len(lengths)), [f"{length:g}" for length in lengths])
            axis.set_yticks(range(len(rows)), [f"{line} / {driver}" for line, driver in rows])
            axis.set_xlabel("length (µm)")
            axis.set_title(f"{title} against lumped, {corner} (%)")
            for i, row in enumerate(values):
                for j, value in enumerate(row):
                    if not math.isnan(value):
                        axis.text(j, i, f"{value:.1f}", ha="center", va="center", fontsize=7)
            figure.colorbar(image, ax=axis)
        figure.tight_layout()
        path = folder / f"departure_{corner}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written


def section(found, left_out, command, commit):
    """The departure table of doc/results.md."""
    lines = [
        "",
        "## Elmore and RC-only against the lumped model",
        "",
        f"From `{command}` at commit {commit}, by agate_ladder/report/departure.py. Every delay runs from 50 % at",
        "the driver's input to 50 % at the far end. The lumped and fine-line delays are those of the driven-line",
        "runs (Type-I ladder). The RC part keeps the kit's signal resistance (sheet resistance over w at the",
        "corner's temperature) and C at 50 MHz in the ladder's N cells. RC-only (OpenSTA) is OpenSTA on the SPEF",
        "of that RC part with the drivers' Liberty of this run, at the driver's input slew of the transistor run;",
        "RC-only (ngspice) is the same RC part behind the same transistor driver and load. Elmore is the first",
        "moment of the RC tree with the driver's resistance, from the slope of its Liberty delay between zero",
        "load and the line's total load, plus the driver's Liberty delay extrapolated to zero load at the same",
        "input slew. The departures are (X − lumped) / lumped in percent. A point is marked where the fine line",
        "agrees with the lumped model within the larger of 5 % and 2 ps and an RC-only result does not.",
        "Heat maps of the same figures are written to the run's plots folder.",
        "",
        "| Line | Length (µm) | Driver | Corner | Edge | Lumped (ps) | Fine (ps) | Elmore (%) | RC-only, OpenSTA (%) | "
        "RC-only, ngspice (%) | Marked |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in found:
        mark = ", ".join(point.rc_misses()) if point.marked else ""
        lines.append(f"| {point.line} | {point.length_um:g} | {point.driver} | {point.corner} | {point.sense} | "
                     f"{point.lumped_s * 1e12:.1f} | {point.fine_s * 1e12:.1f} | {point.elmore_pct:+.1f} | "
                     f"{point.rc_sta_pct:+.1f} | {point.rc_spice_pct:+.1f} | {mark} |")
    if left_out:
        lines += ["", "Left out, with the reason:", ""] + [f"- {item}" for item in left_out]
    return lines


def run(studies, comparisons, characterised, corners, liberty_folder, folder, cache=None, workers=None):
    """Departure points of every driven point whose driver and receiver this run characterised at
    that corner, and the points left out with the reason."""
    studied = {(study.section.name, study.corner): study for study in studies if study.studied}
    parts = {}
    for comparison in comparisons:
        key = (comparison.line, comparison.length_um, comparison.corner)
        if key not in parts:
            study = studied.get((comparison.line, comparison.corner))
            if study is None:
                raise DepartureError(f"{comparison.line} was driven at {comparison.corner} but not studied there")
            parts[key] = rc.rc_part(study.section, study.data, comparison.length_um, comparison.cells, comparison.corner)

    by_corner, left_out = defaultdict(list), []
    for target in targets(comparisons, parts):
        have = {result.cell for result in characterised.get(target.corner, [])}
        missing = [cell for cell in (target.driver, RECEIVER) if cell not in have]
        if missing:
            left_out.append(f"{target.part.line} at {target.part.length_um:g} µm behind {target.driver} at {target.corner}: "
                            f"{' and '.join(missing)} not in this run's library (not characterised, or its tables miss "
                            "the midpoint bound), so there is no table")
            continue
        by_corner[target.corner].append(target)

    spice_edges = rc_spice(by_corner, corners, Path(folder) / "rc", cache, workers)
    sta = {}
    for corner_name, group in by_corner.items():
        nets = [spef.TimedNet(k, target.part, target.driver, RECEIVER, *target.comparisons[0].input_slews_s)
                for k, target in enumerate(group)]
        library = Path(liberty_folder) / liberty.file_name(corners[corner_name])
        timing = spef.time_nets(nets, [library], Path(folder) / "sta" / corner_name, corner_name)
        for k, target in enumerate(group):
            for sense in spef.SENSES:
                sta[(target.part.line, target.part.length_um, target.driver, corner_name, sense)] = timing[(k, sense)].delay_s
    return points(by_corner, characterised, sta, spice_edges), left_out
