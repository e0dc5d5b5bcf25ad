"""The driven-line bench that signoff runs at each corner, and the driven points of the main job:
the written ladders against the fine line behind our drivers, loaded by agate_inv_4."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import flow, spice, study
from .cells import output_width_um
from .extract import cascade, lumped, parameters
from .kit import read_kit
from .timing import driven, farend, handcheck

CACHE = spice.DRIVEN_CACHE
AC_CACHE = spice.AC_CACHE

# the hand check's point: RC-dominated, so the closed form for a distributed RC line applies
HAND_LINE = ("met1", "min")
HAND_LENGTH_UM = 8000.0
HAND_CORNER = "tt"
RECEIVER = driven.LOAD


def prepare(section, corner_name, folder):
    where = f"{section.name} at {corner_name}"
    data = parameters.measure(section, Path(folder) / section.name / "segment", where, AC_CACHE)
    cells = {topology: lumped.extract_cell(data, topology, where) for topology in flow.TOPOLOGIES}
    return study.prepare(section, corner_name, data, cells)


def bench_setups(sample, corner_name, corner, rule_file, folder, workers=None):
    """Each studied line of the sample at the bench's corner, with the committed cascade rule."""
    records, _ = read_kit(corner.variant, corner.temperature_c)
    sections = [line.section(records) for line in flow.read_sample(sample) if line.study]
    rules = sample_rules(sample, sections, rule_file)
    with ThreadPoolExecutor(max_workers=workers or len(sections)) as pool:
        lines = list(pool.map(lambda section: prepare(section, corner_name, folder), sections))
    return [farend.Setup(line, rules[(line.section.layer, line.section.width_um)], corner) for line in lines]


def sample_rules(sample, sections, rule_file):
    """The committed rule of each section, which must hold every one and have been studied behind a
    driver at least as strong as the strongest of the sample's drivers."""
    rules = cascade.read_rules(rule_file)
    missing = [section.name for section in sections if (section.layer, section.width_um) not in rules]
    if missing:
        raise cascade.CascadeError(f"{rule_file}: no cascade rule for {', '.join(missing)}")
    strongest = flow.study_driver(sample)
    for section in sections:
        rule = rules[(section.layer, section.width_um)]
        if output_width_um(strongest) > output_width_um(rule.driver) + 1e-9:
            raise cascade.CascadeError(f"{rule_file}: {section.name} was studied behind {rule.driver}, and sample "
                                       f"{sample!r} holds the stronger {strongest}, so the study must be rerun")
    return rules


def main_job_setups(studies, cascades, corners, committed=None):
    """Every studied line at every corner, from the main job's line studies and its own cascade rule.
    With the committed rules (by layer and width), the fine lines take their M from those."""
    rules = {line.name: study.line_rule(line) for line in cascades}
    found = {}
    for found_study in studies:
        if not found_study.studied or found_study.corner not in corners:
            continue
        name = found_study.section.name
        if name not in rules:
            raise flow.FlowError(f"{name} was studied at {found_study.corner} but has no cascade rule")
        fine_rule = None
        if committed is not None:
            key = (found_study.section.layer, found_study.section.width_um)
            if key not in committed:
                raise flow.FlowError(f"the committed cascade rule holds no {name}, so its fine lines have no M; "
                                     f"renew it with --rule {cascade.RULE_FILE.relative_to(flow.ROOT)}")
            fine_rule = committed[key]
        line = study.prepare(found_study.section, found_study.corner, found_study.data, found_study.cells,
                             rules[name].driver)
        found.setdefault(found_study.corner, []).append(farend.Setup(line, rules[name], corners[found_study.corner],
                                                                     fine_rule))
    return found


@dataclass(frozen=True)
class HandCheck:
    line: str
    driver: str
    sense: str
    driver_ohm: float
    intrinsic_s: float
    resistance_ohm: float
    capacitance_f: float
    receiver_f: float
    closed_form_s: float
    bench_s: float
    liberty: str = ""       # the Liberty file that gave the receiver's pin capacitance

    @property
    def ratio(self):
        return self.bench_s / self.closed_form_s


def hand_checks(setup, edges, driver, folder, liberty):
    """The closed form of a driven distributed RC line against the bench's far-end delays at one point,
    with the driver's resistance fitted on each edge from its own delay into two lumped loads, and the
    receiver's pin capacitance from the given Liberty file."""
    receiver = handcheck.pin_capacitance_f(RECEIVER, liberty)
    fits = handcheck.fit_driver(driver, setup.corner, Path(folder) / "driver_fit", receiver)
    resistance, capacitance = study.totals(setup.line.data, HAND_LENGTH_UM)
    found = []
    for fit, edge in zip(fits, edges, strict=True):
        if fit.sense != edge.sense:
            raise farend.FarEndError(f"the driver's {fit.sense} fit is paired with a {edge.sense} far-end edge")
        closed = handcheck.distributed_delay(resistance, capacitance, fit.resistance_ohm, receiver, fit.intrinsic_s)
        found.append(HandCheck(setup.name, driver, edge.sense, fit.resistance_ohm, fit.intrinsic_s, resistance, capacitance,
                               receiver, closed, edge.delay_s, Path(liberty).name))
    return found


def hand_point(setups_by_corner, comparisons, driver):
    """The setup and the fine line's far-end edges behind the given driver at the hand check's point,
    or None when the main job did not drive it."""
    layer, _ = HAND_LINE
    setups = [setup for setup in setups_by_corner.get(HAND_CORNER, [])
              if setup.line.section.layer == layer and setup.line.section.width_um == setup.line.section.record.min_width_um]
    for setup in setups:
        edges = sorted((found.edge, found.fine) for found in comparisons
                       if found.line == setup.name and found.corner == HAND_CORNER and found.length_um == HAND_LENGTH_UM
                       and found.driver == driver and found.topology == "I")
        if edges:
            return setup, [edge for _, edge in edges]
    return None


def point_notes(comparisons):
    notes = []
    for found in comparisons:
        edge = "first" if found.edge == 0 else "second"
        notes.append(f"{found.line} {found.length_um:g} um behind {found.driver}, type {found.topology}, N = {found.cells}, "
                     f"M = {found.segments}, {edge} edge ({found.fine.sense}): delay {found.fine.delay_s * 1e12:.2f} ps "
                     f"fine, {found.model.delay_s * 1e12:.2f} ps ladder; slew {found.fine.slew_s * 1e12:.2f} ps fine, "
                     f"{found.model.slew_s * 1e12:.2f} ps ladder; {found.worst_pct:.3g} % of the bound")
    return notes


def readback_note(comparisons):
    """The worst read-back difference of the written ladders behind the driven points."""
    errors = {found.readback_error for found in comparisons}
    if not errors or None in errors:
        raise farend.FarEndError("a driven ladder was not read back")
    return f"written ladders read back to a worst relative difference of {max(errors):.3g}, not judged by this bench"
