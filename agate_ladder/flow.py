"""Chains the line stages over a sample of lines and RC corners."""

import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
from . import study as study_module
from .progress import Progress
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


# a TOML table header, [name] or [[name]], and the key that opens an entry
_HEADER = re.compile(r"^\s*(\[\[?)\s*([^\]]*?)\s*\]")
_KEY = re.compile(r"^\s*([A-Za-z0-9_-]+|\"[^\"]*\"|'[^']*')\s*=")


def read_sample_file(path=SAMPLE_FILE):
    """The sample file's tables; a file that does not parse is reported with the table and entry of the fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: sample file not found") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: {fault_place(text, error)} does not parse ({error})") from None


def fault_place(text, error):
    """The entry and table of a TOML fault, e.g. "the entry ci of [lengths]". tomllib names a line, and
    for an unclosed array the line after it, so the entry is the first of that table, up to that line,
    that does not parse alone, or else the one on the line."""
    lines = text.splitlines()
    found = re.search(r"at line (\d+)", str(error))
    last = min(int(found.group(1)), len(lines)) if found else len(lines)
    if last < 1:
        return "the file"
    if _opens_table(lines[last - 1]):
        if not _parses(lines[last - 1]):
            return f"the table header {lines[last - 1].strip()}"
        last -= 1       # a sound header after an unclosed array
    table, first, counts = "the top level", 0, {}
    for number, line in enumerate(lines[:last]):
        header = _HEADER.match(line)
        if header and not _KEY.match(line):
            name = header.group(2)
            if header.group(1) == "[[":
                counts[name] = counts.get(name, 0) + 1
                table = f"[[{name}]] number {counts[name]}"
            else:
                table = f"[{name}]"
            first = number + 1

    # each entry runs to the next entry or table header
    bounds = [number for number in range(first, last) if _KEY.match(lines[number]) or _opens_table(lines[number])]
    starts = [number for number in bounds if _KEY.match(lines[number])]
    faulty = None
    for start in starts:
        end = next((number for number in bounds if number > start), last)
        if not _parses("\n".join(lines[start:end])):
            faulty = start
            break
    if faulty is None and starts and starts[-1] == last - 1:
        faulty = starts[-1]
    if faulty is None:
        return table
    key = _KEY.match(lines[faulty]).group(1).strip("\"'")
    return f"the entry {key} of {table}"


def _parses(text):
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError:
        return False
    return True


def _opens_table(line):
    return line.lstrip().startswith("[") and not _KEY.match(line)


def sample_entry(path, keys):
    """One entry of the sample file, by its keys, e.g. ["lengths", "ci"]."""
    found = read_sample_file(path)
    for depth, key in enumerate(keys):
        where = f"[{'.'.join(keys[:depth])}]"
        if not isinstance(found, dict):
            raise FlowError(f"{path}: {where} is not a table")
        if key not in found:
            raise FlowError(f"{path}: {where} has no entry {key}" if depth else f"{path}: there is no [{key}] table")
        found = found[key]
    return found


def read_sample(name, path=SAMPLE_FILE, line_bench=False):
    """The lines of a sample. A line with line_only = true is read by the line bench alone, so it
    comes back only for line_bench."""
    tables = read_sample_file(path)
    samples = [key for key, value in tables.items() if isinstance(value, list)]
    if name not in samples:
        raise FlowError(f"{path}: there is no sample {name!r} (samples: {', '.join(samples) or 'none'})")
    found = []
    for number, entry in enumerate(tables[name], 1):
        where = f"{path}: [[{name}]] number {number}"
        if not isinstance(entry, dict) or "layer" not in entry or "width" not in entry:
            raise FlowError(f"{where} needs a layer and a width")
        line_only = entry.get("line_only", False)
        if not isinstance(line_only, bool):
            raise FlowError(f"{where} has a line_only key that is not true or false")
        if line_only and "study" in entry:
            raise FlowError(f"{where} is for the line bench only, so the cascade study never takes it; "
                            f"leave out its study key")
        spec = LineSpec(entry["layer"], entry["width"], entry.get("study", not line_only))
        if not isinstance(spec.study, bool):
            raise FlowError(f"{where} has a study key that is not true or false")
        if line_bench or not line_only:
            found.append(spec)
    return found


def _lengths(path, keys, empty=False):
    lengths = sample_entry(path, keys)
    what = f"[{keys[0]}] entry {keys[1]}"
    if not isinstance(lengths, list) or not (lengths or empty) or not all(
            isinstance(length, (int, float)) and not isinstance(length, bool) and 0 < length < float("inf")
            for length in lengths):
        raise FlowError(f"{path}: {what} must be a list of finite positive numbers, not {lengths!r}")
    if len(set(lengths)) != len(lengths):
        raise FlowError(f"{path}: {what} holds lengths that repeat")
    return sorted(float(length) for length in lengths)


def read_lengths(name, path=SAMPLE_FILE):
    """The studied lengths of a sample, in um."""
    return _lengths(path, ["lengths", name])


def read_driven(name, path=SAMPLE_FILE):
    """The studied lengths that the main job drives beside the unseen ones, in um; may be none."""
    return _lengths(path, ["driven", name], empty=True)


def read_cells(name, path=SAMPLE_FILE):
    """The cells of a sample by role: drivers, receivers and logic."""
    found = sample_entry(path, ["cells", name])
    roles = ("drivers", "receivers", "logic")
    if not isinstance(found, dict) or set(found) - set(roles) or not found:
        raise FlowError(f"{path}: [cells.{name}] must hold lists under {', '.join(roles)}")
    names = [cell for role in roles for cell in found.get(role, [])]
    if not all(isinstance(cell, str) for cell in names) or len(set(names)) != len(names):
        raise FlowError(f"{path}: [cells.{name}] must hold names, each in one role")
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


# The locked loop_inductance row names met5. met3 and met4 are 0.845 um thick, which passes two
# skin depths only at ff (0.784 um at -40 C), and there the coplanar form reads 23.6 % off, since it
# holds only for metal well past two skin depths; low_inductance holds every layer instead.
LOOP_INDUCTANCE_LAYERS = ("met5",)


def inductance_applies(section):
    """The surface-inductance closed form needs conductors thicker than two skin depths, on the
    layers that the loop_inductance row names."""
    return (section.layer in LOOP_INDUCTANCE_LAYERS
            and section.record.thickness_um >= 2 * skin_depth_um(section.record.resistivity_ohm_m))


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
    try:
        low_inductance = closed_forms.low_inductance(section)
        least, greatest = closed_forms.silicon_inductance_range(section)
    except closed_forms.ClosedFormError as error:
        raise FlowError(f"{where}: {error}") from None
    figures["low_inductance_error_pct"] = closed_forms.percent_error(data.inductance[0], low_inductance)
    result.notes.append(f"the silicon carries {100 * closed_forms.silicon_share(section):.3g} % of the return current "
                        f"at 50 MHz, which moves L by {100 * least:.3g} to {100 * greatest:.3g} % from the bars' value")
    figures["silicon_conductance_error_pct"] = closed_forms.percent_error(data.conductance[-1], closed_forms.silicon_conductance(section, top))
    if inductance_applies(section):
        figures["loop_inductance_error_pct"] = closed_forms.percent_error(data.inductance[-1], closed_forms.loop_inductance(section, top))
    else:
        result.notes.append(f"loop inductance not held to the closed form: the row holds {', '.join(LOOP_INDUCTANCE_LAYERS)} "
                            "thicker than two skin depths at 40 GHz, and low_inductance holds this line")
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
    with ThreadPoolExecutor(max_workers=workers) as pool, Progress("line parameters", len(jobs)) as shown:
        futures = [shown.watch(pool.submit(study, *arguments), f"{arguments[0].name} at {arguments[1]}")
                   for _, arguments in jobs]
        studies = [future.result() for future in futures]
    for (studied, _), found in zip(jobs, studies):
        found.studied = studied
    return studies, differences


def bench_corner(environment=os.environ, devices=True):
    """The corner that signoff hands to a bench, from SIGNOFF_RC and SIGNOFF_TEMP, and for a bench
    that runs transistors (devices) also SIGNOFF_VDD and SIGNOFF_PROCESS; without devices the corner's
    process and vdd are None."""
    variant = environment.get("SIGNOFF_RC")
    if not variant:
        raise FlowError("SIGNOFF_RC is not set: every [[corner]] must give params = {rc = \"...\"}")
    if variant not in VARIANTS:
        raise FlowError(f"SIGNOFF_RC is {variant!r}, not one of {', '.join(VARIANTS)}")
    temperature = _number(environment, "SIGNOFF_TEMP", "the wire resistance needs the corner's temperature")
    if not devices:
        return Corner(variant, temperature, None, None)
    vdd = _number(environment, "SIGNOFF_VDD", "the benches that drive lines with transistors need the corner's supply")
    process = environment.get("SIGNOFF_PROCESS")
    if not process:
        raise FlowError("SIGNOFF_PROCESS is not set: the benches that drive lines with transistors need the "
                        "corner's device models")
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

