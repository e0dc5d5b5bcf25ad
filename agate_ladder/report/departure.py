"""Where Elmore and the RC-only result depart from the lumped model, at every driven point."""

import math
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cells
from ..charact import grid, liberty
from ..provenance import save_figure
from ..timing import driven, farend
from ..views import rc, spef

RECEIVER = driven.LOAD


class DepartureError(Exception):
    """A driven point whose departure cannot be computed."""


DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}


def liberty_delay_s(result, sense, input_slew_s, load_f):
    """The driver's delay from the table of the output's sense, looked up as OpenSTA does (bilinear,
    extrapolated from the end intervals) at one input slew and total load."""
    if not (load_f > 0 and math.isfinite(load_f) and input_slew_s > 0 and math.isfinite(input_slew_s)):
        raise DepartureError(f"{result.cell}: load {load_f!r} F and input slew {input_slew_s!r} s must be positive")
    if sense not in DELAY_TABLES:
        raise DepartureError(f"{result.cell}: no delay table for sense {sense!r}")
    (pin,) = cells.input_pins(result.cell)
    table = result.tables[pin][DELAY_TABLES[sense]]
    slew_ns, load_pf = input_slew_s * 1e9, load_f * 1e12

    # The load interval that the lookup uses must grow with the load. A flat table differs only by
    # rounding, so a rise below 1e-6 of the delay counts as flat.
    j = grid.interval(result.loads, load_pf)
    low, high = (grid.lookup(result.slews, result.loads, table, slew_ns, result.loads[k]) for k in (j, j + 1))
    if not high - low > 1e-6 * max(abs(high), abs(low)):
        raise DepartureError(f"{result.cell}: its {sense} delay does not grow with the load between "
                             f"{result.loads[j]:g} and {result.loads[j + 1]:g} pF at {slew_ns:.4g} ns")
    return grid.lookup(result.slews, result.loads, table, slew_ns, load_pf) * 1e-9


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
        if not (math.isfinite(receiver) and receiver > 0):
            raise DepartureError(f"{RECEIVER} at {corner_name}: pin capacitance {receiver!r} F is not positive")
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
                elmore = (liberty_delay_s(results[target.driver], sense, input_slew, part.capacitance_f + receiver)
                          + rc.first_moment_s(part, receiver))
                found.append(Point(part.line, part.length_um, target.driver, corner_name, comparison.edge, sense,
                                   comparison.unseen, comparison.fine.delay_s, comparison.model.delay_s, elmore,
                                   sta_delays[(*key, sense)], spice_edge.delay_s))
    return found


PANELS = (("Elmore", "elmore_pct", None), ("RC-only, OpenSTA", "rc_sta_pct", "OpenSTA"),
          ("RC-only, ngspice", "rc_spice_pct", "ngspice"))
FAR_END = {"rise": "far end rising", "fall": "far end falling"}
MARK = ("boxed: the fine line agrees with the lumped model within the larger of 5 % and 2 ps,\n"
        "and this RC-only result does not")


def heat_map_figure(found, corner):
    """The departures of one corner in percent: a row of panels for each far-end edge, a panel for
    Elmore and each RC-only result, and in each panel a row for each line and driver and a column
    for each length, all on one colour scale."""
    from matplotlib.colors import Normalize
    from matplotlib.figure import Figure
    from matplotlib.patches import Rectangle

    mine = [point for point in found if point.corner == corner]
    rows = sorted({(point.line, point.driver) for point in mine})
    lengths = sorted({point.length_um for point in mine})
    limit = max([1.0] + [abs(getattr(point, figure_of)) for point in mine for _, figure_of, _ in PANELS])
    scale = Normalize(-limit, limit)
    figure = Figure(figsize=(3.2 + len(PANELS) * (1.6 + 0.45 * len(lengths)), 1.8 + len(FAR_END) * (1.0 + 0.32 * len(rows))),
                    layout="constrained")
    axes = figure.subplots(len(FAR_END), len(PANELS), sharex=True, sharey=True, squeeze=False)
    for panel_row, sense in zip(axes, FAR_END):
        for axis, (title, figure_of, tool) in zip(panel_row, PANELS):
            values = np.full((len(rows), len(lengths)), np.nan)
            for point in mine:
                if point.sense != sense:
                    continue
                i, j = rows.index((point.line, point.driver)), lengths.index(point.length_um)
                if not np.isnan(values[i, j]):
                    raise DepartureError(f"{point.line} at {point.length_um:g} um behind {point.driver} at {corner} "
                                         f"has two {sense} points")
                values[i, j] = getattr(point, figure_of)
                if point.marked and tool in point.rc_misses():
                    axis.add_patch(Rectangle((j - 0.5, i - 0.5), 1, 1, fill=False, edgecolor="black", linewidth=2.5,
                                           clip_on=False))
                colour = "white" if abs(values[i, j]) > 0.6 * limit else "black"
                axis.text(j, i, f"{values[i, j]:+.1f}", ha="center", va="center", fontsize=7, color=colour)
            image = axis.imshow(values, cmap="coolwarm", norm=scale, aspect="auto")
            axis.set_title(f"{title}\n{FAR_END[sense]}", fontsize=9)
            axis.set_xticks(range(len(lengths)), [f"{length:g}" for length in lengths], rotation=90)
            axis.set_yticks(range(len(rows)), [f"{line} / {driver}" for line, driver in rows])
    for axis in axes[-1]:
        axis.set_xlabel("length (µm)")
    figure.colorbar(image, ax=axes.ravel().tolist(), label="(X − lumped) / lumped (%)")
    figure.suptitle(f"Departure from the lumped model at {corner}\n{MARK}", fontsize=10)
    return figure


def heat_maps(found, folder, *, source):
    """One PNG a corner, departure_CORNER.png, from heat_map_figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in sorted({point.corner for point in found}):
        path = folder / f"departure_{corner}.png"
        save_figure(heat_map_figure(found, corner), path, 110, source)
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
        "RC-only (ngspice) is the same RC part behind the same transistor driver and load. Elmore is what an",
        "RC-only flow with Elmore wire delay gives: the driver's Liberty delay at the total load (line and",
        "receiver pin) and the input slew of the transistor run, plus the first moment of the RC part, the sum",
        "of R_k C_k over its cells with C_k the capacitance downstream of cell k, receiver pin included. The",
        "departures are (X − lumped) / lumped in percent. A point is marked where the fine line agrees with the",
        "lumped model within the larger of 5 % and 2 ps and an RC-only result does not. Heat maps of the same",
        "figures, a row of panels for each far-end edge with the marked results boxed, are written to the run's",
        "plots folder.",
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


def run(studies, comparisons, characterised, corners, liberty_folder, folder, cache=None, workers=None, *, source):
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
        timing = spef.time_nets(nets, [library], Path(folder) / "sta" / corner_name, corner_name, source=source)
        for k, target in enumerate(group):
            for sense in spef.SENSES:
                sta[(target.part.line, target.part.length_um, target.driver, corner_name, sense)] = timing[(k, sense)].delay_s
    return points(by_corner, characterised, sta, spice_edges), left_out
