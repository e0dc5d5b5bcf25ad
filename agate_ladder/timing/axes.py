"""Ends of the characterisation axes: the largest spine load and the largest far-end slew."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..views import readback
from . import driven, farend

LONGEST_UM = 8000.0
LONGEST_UNSEEN_UM = max(farend.UNSEEN_LENGTHS_UM)
UNSEEN_DRIVERS = farend.UNSEEN_DRIVERS

# the receiver's input capacitance is not known before characterisation; a drive-4 inverter's
# gate is below 10 fF at every corner, so this much is added to the line
RECEIVER_ALLOWANCE_F = 10e-15
MARGIN = 1.05


@dataclass(frozen=True)
class AxisEnds:
    corner: str
    load_pf: float
    slew_ns: float
    slowest: str


def round_up(value, digits=2):
    """Up to the given significant digits, so an axis end reads plainly and still reaches the value."""
    if not (value > 0 and math.isfinite(value)):
        raise ValueError(f"axis end {value!r} is not positive and finite")
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.ceil(value / scale - 1e-9) * scale


def spine_runs(studies, rules):
    """The written Type-I ladders of each studied line at 8000 um behind the study's driver and at
    6000 um behind agate_inv_2 and agate_buf_4, the extremes of the sampled lines, by line; rules
    maps a line's name to its cascade rule."""
    runs = {}
    for study in studies:
        if study.section.name not in rules:
            continue
        section, cell, rule = study.section, study.cells["I"], rules[study.section.name]
        for length, drivers in ((LONGEST_UM, (rule.driver,)), (LONGEST_UNSEEN_UM, UNSEEN_DRIVERS)):
            count = rule.cells(length)
            resistance = study.data.resistance[0] * length * 1e-6
            capacitance = study.data.capacitance[0] * length * 1e-6
            written = readback.write(cell, length, count, section.layer, section.width_um, (resistance, capacitance))
            name = written.name
            for driver in drivers:
                runs.setdefault(section.name, []).append(
                    driven.DrivenLine(f"{name} behind {driver}", written.text.replace(name, f"{name}_{driver}"),
                                      f"{name}_{driver}", driver, resistance, capacitance, written.error))
    return runs


def axis_ends(studies, corner_name, corner, rules, folder, cache=None):
    """Load and slew ends at one corner, from that corner's line studies. Each line runs in a deck
    of its own, so that its window is its own."""
    studies = [study for study in studies if study.corner == corner_name]
    if not studies:
        raise ValueError(f"no line was studied at {corner_name}")
    load = max(study.data.capacitance[0] * LONGEST_UM * 1e-6 for study in studies) + RECEIVER_ALLOWANCE_F
    slews = []
    for name, runs in spine_runs(studies, rules).items():
        edges = driven.run(runs, corner, Path(folder) / corner_name / name, f"far-end slews of {name} at {corner_name}",
                           cache)
        slews += [(run.label, max(edge.slew_s for edge in found)) for run, found in zip(runs, edges)]
    if not slews:
        raise ValueError(f"no studied line has a cascade rule at {corner_name}")
    slowest, slew = max(slews, key=lambda item: item[1])
    return AxisEnds(corner_name, round_up(MARGIN * load * 1e12), round_up(MARGIN * slew * 1e9), slowest)
