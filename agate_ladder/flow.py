"""Chains the line stages over a sample of lines and RC corners."""

import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
from . import study as study_module
from .extract import closed_forms, lumped, parameters, recovery
from .kit import VARIANTS, read_kit
from .line.crosssection import CrossSection, skin_depth_um

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_FILE = ROOT / "signoff" / "sample.toml"
CORNER_FILE = ROOT / "signoff" / "lines.toml"

TOPOLOGIES = ("I", "II")
STUDY_CORNER = "tt"
SHORT_NAMES = {"resistance": "r", "inductance": "l", "conductance": "g", "capacitance": "c"}


class FlowError(Exception):
    """A sample, corner or figure that the flow cannot use."""


@dataclass(frozen=True)
class LineSpec:
    layer: str
    width: object
    study: bool = True      # whether the cascade study takes the line too

    def section(self, records):
        if self.layer not in records:
            raise FlowError(f"layer {self.layer} is not in the kit records")
        record = records[self.layer]
        if self.width == "min":
            return CrossSection(record, record.min_width_um)
        if not isinstance(self.width, (int, float)) or self.width < record.min_width_um:
            raise FlowError(f"{self.layer}: width {self.width!r} is neither 'min' nor a number of at least {record.min_width_um} um")
        return CrossSection(record, float(self.width))


def sample_entry(path, keys, what):
    """One entry of the sample file, by its keys."""
    try:
        found = tomllib.loads(Path(path).read_text())
        for key in keys:
            found = found[key]
    except FileNotFoundError:
        raise FlowError(f"{path}: sample file not found") from None
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise FlowError(f"{path}: {what} is missing or malformed ({error})") from None
    return found


def read_sample(name, path=SAMPLE_FILE):
    entries = sample_entry(path, [name], f"sample {name!r}")
    try:
        found = [LineSpec(entry["layer"], entry["width"], entry.get("study", True)) for entry in entries]
    except (KeyError, TypeError, AttributeError) as error:
        raise FlowError(f"{path}: sample {name!r} is missing or malformed ({error})") from None
    if not all(isinstance(line.study, bool) for line in found):
        raise FlowError(f"{path}: sample {name!r} has a study key that is not true or false")
    return found


def _lengths(path, keys, what, empty=False):
    lengths = sample_entry(path, keys, what)
    if not isinstance(lengths, list) or not (lengths or empty) or not all(
            isinstance(length, (int, float)) and not isinstance(length, bool) and 0 < length < float("inf")
            for length in lengths):
        raise FlowError(f"{path}: {what} must be a list of finite positive numbers")
    if len(set(lengths)) != len(lengths):
        raise FlowError(f"{path}: {what} repeat")
    return sorted(float(length) for length in lengths)


def read_lengths(name, path=SAMPLE_FILE):
    """The studied lengths of a sample, in um."""
    return _lengths(path, ["lengths", name], f"lengths of sample {name!r}")


def read_driven(name, path=SAMPLE_FILE):
    """The studied lengths that the main job drives beside the unseen ones, in um; may be none."""
    return _lengths(path, ["driven", name], f"driven studied lengths of sample {name!r}", empty=True)


def read_cells(name, path=SAMPLE_FILE):
    """The cells of a sample by role: drivers, receivers and logic."""
    found = sample_entry(path, ["cells", name], f"cells of sample {name!r}")
    roles = ("drivers", "receivers", "logic")
    if not isinstance(found, dict) or set(found) - set(roles) or not found:
        raise FlowError(f"{path}: cells of sample {name!r} must be lists under {', '.join(roles)}")
    names = [cell for role in roles for cell in found.get(role, [])]
    if not all(isinstance(cell, str) for cell in names) or len(set(names)) != len(names):
        raise FlowError(f"{path}: cells of sample {name!r} must be names, each in one role")
    return {role: list(found.get(role, [])) for role in roles}


@dataclass(frozen=True)
class Corner:
    variant: str
    temperature_c: float
    process: str
    vdd: float


def configuration_tables(path, root=ROOT, seen=()):
    """A signoff configuration and every file it includes, in order."""
    path = Path(path)
    if path in seen:
        raise FlowError(f"{path}: included twice")
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: configuration file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: does not parse ({error})") from None
    included = table.get("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += configuration_tables(Path(root) / name, root, (*seen, path))
    return tables + [table]


def read_corners(path=CORNER_FILE, root=ROOT):
    """Corner name to RC variant and temperature, from the signoff configuration and its includes."""
    corners = [corner for table in configuration_tables(path, root) for corner in table.get("corner", [])]
    if not corners:
        raise FlowError(f"{path}: no [[corner]] in the configuration or the files it includes")
    found = {}
    for corner in corners:
        try:
            name, variant, temperature = corner["name"], corner["params"]["rc"], corner["temp"]
            process, vdd = corner["process"], corner["vdd"]
        except (KeyError, TypeError) as error:
            raise FlowError(f"{path}: every [[corner]] needs a name, process, vdd, temp and params.rc ({error})") from None
        if variant not in VARIANTS:
            raise FlowError(f"{path}: corner {name} names RC variant {variant!r}, not one of {', '.join(VARIANTS)}")
        for label, value in (("temp", temperature), ("vdd", vdd)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise FlowError(f"{path}: corner {name} has {label} {value!r}, not a number")
        found[name] = Corner(variant, float(temperature), process, float(vdd))
    return found


@dataclass
class LineStudy:
    section: CrossSection
    corner: str
    variant: str
    data: parameters.LineParameters
    cells: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    studied: bool = True

    @property
    def label(self):
        return f"{self.section.name} {self.corner}"


def inductance_applies(section):
    """The surface-inductance closed form needs conductors thicker than two skin depths."""
    return section.record.thickness_um >= 2 * skin_depth_um(section.record.resistivity_ohm_m)


def study(section, corner, variant, folder, cache=None):
    where = f"{section.name} at {corner} ({variant})"
    data = parameters.measure(section, folder, where, cache)
    result = LineStudy(section, corner, variant, data)

    for topology in TOPOLOGIES:
        cell = lumped.extract_cell(data, topology, where)
        result.cells[topology] = cell
        result.errors[topology] = recovery.errors(cell, data)
    if result.cells["I"].flat:
        result.notes.append("series branch frequency-flat: R1 = R_l and L1 = L_h only")

    top = data.frequency[-1]
    figures = result.figures
    figures["dc_resistance_error_pct"] = closed_forms.percent_error(data.resistance[0], closed_forms.dc_resistance(section))
    figures["low_capacitance_error_pct"] = closed_forms.percent_error(data.capacitance[0], closed_forms.low_capacitance(section))
    figures["silicon_conductance_error_pct"] = closed_forms.percent_error(data.conductance[-1], closed_forms.silicon_conductance(section, top))
    if inductance_applies(section):
        figures["loop_inductance_error_pct"] = closed_forms.percent_error(data.inductance[-1], closed_forms.loop_inductance(section, top))
    else:
        result.notes.append("loop inductance not held to the closed form: conductor thinner than two skin depths at 40 GHz")
    for topology, label in zip(TOPOLOGIES, ("type1", "type2")):
        for quantity, worst in recovery.worst_percent(result.errors[topology]).items():
            figures[f"recovery_{SHORT_NAMES[quantity]}_{label}_pct"] = worst
    figures["effective_oxide_height_um"] = section.effective_oxide_height_um
    figures["area_oxide_height_um"] = section.area_oxide_height_um
    figures["magic_height_um"] = section.record.height_um

    for name, value in figures.items():
        if not np.isfinite(value):
            raise FlowError(f"{where}: figure {name} is {value}")
    return result


def cascade_study(studies, corner_name, corner, lengths, folder, driver, workers=None):
    """The cascade study of every line at one corner behind the given driver, from that corner's line studies."""
    lines = [study_module.prepare(found.section, corner_name, found.data, found.cells, driver)
             for found in studies if found.corner == corner_name and found.studied]
    if not lines:
        raise FlowError(f"the cascade study runs at {corner_name}, and no line was studied there")
    return study_module.run(lines, lengths, corner, folder, workers or spice.default_workers(), spice.DRIVEN_CACHE)


def run(lines, corners, folder, workers=None, cache=spice.AC_CACHE):
    """Every line at every corner, one ngspice run folder for each; corners maps name to Corner.
    The segment decks are kept in the cache, so that signoff's benches read the main job's runs back."""
    folder = Path(folder)
    jobs = []
    differences = {}
    for name, corner in corners.items():
        records, differences[name] = read_kit(corner.variant, corner.temperature_c)
        for line in lines:
            section = line.section(records)
            jobs.append((line.study, (section, name, corner.variant, folder / name / section.name, cache)))

    workers = workers or spice.default_workers()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        studies = list(pool.map(lambda job: study(*job[1]), jobs))
    for (studied, _), found in zip(jobs, studies):
        found.studied = studied
    return studies, differences


def bench_corner(environment=os.environ):
    """The corner that signoff hands to a bench, from SIGNOFF_RC and SIGNOFF_TEMP."""
    variant = environment.get("SIGNOFF_RC")
    if not variant:
        raise FlowError("SIGNOFF_RC is not set: every [[corner]] must give params = {rc = \"...\"}")
    if variant not in VARIANTS:
        raise FlowError(f"SIGNOFF_RC is {variant!r}, not one of {', '.join(VARIANTS)}")
    temperature = _number(environment, "SIGNOFF_TEMP", "the wire resistance needs the corner's temperature")
    vdd = _number(environment, "SIGNOFF_VDD", "the driven benches need the corner's supply")
    process = environment.get("SIGNOFF_PROCESS")
    if not process:
        raise FlowError("SIGNOFF_PROCESS is not set: the driven benches need the corner's device models")
    return Corner(variant, temperature, process, vdd)


def _number(environment, name, why):
    text = environment.get(name)
    if not text:
        raise FlowError(f"{name} is not set: {why}")
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} is {text!r}, not a number") from None
    if not np.isfinite(value):
        raise FlowError(f"{name} is {text!r}, not a number")
    return value

