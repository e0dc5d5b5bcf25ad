"""Chains the line stages over a sample of lines and RC corners."""

import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cell_names, spice, textfile
from . import study as study_module
from .progress import Progress
from .extract import closed_forms, lumped, parameters, recovery
from .kit import LAYERS, VARIANTS, read_kit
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
    where: str = field(default="", compare=False)   # file and entry, for messages

    def section(self, records):
        where = f"{self.where}: " if self.where else ""
        if self.layer not in records:
            raise FlowError(f"{where}layer {self.layer} is not in the kit records")
        record = records[self.layer]
        if self.width == "min":
            return CrossSection(record, record.min_width_um)
        if not _is_number(self.width) or self.width < record.min_width_um:
            raise FlowError(f"{where}{self.layer} width {self.width!r} is neither 'min' nor a number of at least "
                            f"{record.min_width_um} um")
        return CrossSection(record, float(self.width))


def is_line(section, layer, width):
    """Whether a cross-section is the sample's line of this layer and width, "min" or a width in um."""
    wanted = section.record.min_width_um if width == "min" else float(width)
    return section.layer == layer and abs(section.width_um - wanted) <= 1e-9


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_text(path, kind):
    return textfile.read_text(path, kind, FlowError)


# a TOML table header, [name] or [[name]], and the key that opens an entry
_HEADER = re.compile(r"^\s*(\[\[?)\s*([^\]]*?)\s*\]")
_KEY = re.compile(r"^\s*([A-Za-z0-9_-]+|\"[^\"]*\"|'[^']*')\s*=")


def read_sample_file(path=None):
    """The sample file's tables; a file that does not parse is reported with the table and entry of the fault."""
    path = Path(path or SAMPLE_FILE)
    try:
        text = read_text(path, "sample file")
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
    path = path or SAMPLE_FILE
    found = read_sample_file(path)
    for depth, key in enumerate(keys):
        where = f"[{'.'.join(keys[:depth])}]"
        if not isinstance(found, dict):
            raise FlowError(f"{path}: {where} is not a table")
        if key not in found:
            raise FlowError(f"{path}: {where} has no entry {key}" if depth else f"{path}: there is no [{key}] table")
        found = found[key]
    return found


def read_sample(name, path=None, line_bench=False):
    """The lines of a sample. A line with line_only = true is read by the line bench alone, so it
    comes back only for line_bench."""
    path = path or SAMPLE_FILE
    tables = read_sample_file(path)
    samples = [key for key, value in tables.items() if isinstance(value, list)]
    if name not in samples:
        raise FlowError(f"{path}: there is no sample {name!r} (samples: {', '.join(samples) or 'none'})")
    found = []
    for number, entry in enumerate(tables[name], 1):
        where = f"{path}: [[{name}]] number {number}"
        if not isinstance(entry, dict) or "layer" not in entry or "width" not in entry:
            raise FlowError(f"{where} needs a layer and a width")
        layer, width = entry["layer"], entry["width"]
        line_only = entry.get("line_only", False)
        if not isinstance(line_only, bool):
            raise FlowError(f"{where} has a line_only key that is not true or false")
        if line_only and "study" in entry:
            raise FlowError(f"{where} is for the line bench only, so the cascade study never takes it; "
                            f"leave out its study key")
        study = entry.get("study", not line_only)
        if layer not in LAYERS:
            raise FlowError(f"{where} has layer {layer!r}, not one of {', '.join(LAYERS)}")
        if width != "min" and not (_is_number(width) and 0 < width < float("inf")):
            raise FlowError(f"{where} has width {width!r}, neither 'min' nor a positive number of um")
        if not isinstance(study, bool):
            raise FlowError(f"{where} has a study key that is not true or false")
        if line_bench or not line_only:
            found.append(LineSpec(layer, width, study, where))
    return found


def _lengths(path, keys, empty=False):
    path = path or SAMPLE_FILE
    return _length_list(sample_entry(path, keys), path, f"[{keys[0]}] entry {keys[1]}", empty)


def _length_list(lengths, path, what, empty=False):
    if not isinstance(lengths, list) or not (lengths or empty) or not all(
            isinstance(length, (int, float)) and not isinstance(length, bool) and 0 < length < float("inf")
            for length in lengths):
        raise FlowError(f"{path}: {what} must be a list of finite positive numbers, not {lengths!r}")
    if len(set(lengths)) != len(lengths):
        raise FlowError(f"{path}: {what} holds lengths that repeat")
    return sorted(float(length) for length in lengths)


def read_lengths(name, path=None):
    """The studied lengths of a sample, in um."""
    return _lengths(path, ["lengths", name])


def read_driven(name, path=None):
    """The studied lengths that the main job drives beside the unseen ones, in um; may be none."""
    return _lengths(path, ["driven", name], empty=True)


@dataclass(frozen=True)
class ClockLine:
    """A line of the sample that the main job also drives at tt behind clock buffers."""

    layer: str
    width: object
    lengths: tuple
    drivers: tuple
    where: str = field(default="", compare=False)


CLOCK_KEYS = ("layer", "width", "lengths", "drivers")


def read_clock(name, path=None):
    """The clock lines of a sample, which may be none. Each must be a studied line of the sample,
    given once, with lengths in um and drivers among the sample's own."""
    path = path or SAMPLE_FILE
    entries = sample_entry(path, ["clock", name])
    if not isinstance(entries, list):
        raise FlowError(f"{path}: [clock] entry {name} must be a list of lines, not {entries!r}")
    studied = [(line.layer, line.width) for line in read_sample(name, path) if line.study]
    drivers = read_cells(name, path)["drivers"]
    found = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: [clock] entry {name} number {number}"
        if not isinstance(entry, dict) or sorted(entry) != sorted(CLOCK_KEYS):
            raise FlowError(f"{where} must hold exactly the keys {', '.join(CLOCK_KEYS)}")
        layer, width, listed = entry["layer"], entry["width"], entry["drivers"]
        if isinstance(width, bool) or (layer, width) not in studied:
            raise FlowError(f"{where} names {layer} at width {width!r}, which is not a studied line of sample {name!r}")
        lengths = _length_list(entry["lengths"], path, f"[clock] entry {name} number {number}: lengths")
        if not isinstance(listed, list) or not listed or not all(isinstance(cell, str) for cell in listed):
            raise FlowError(f"{where}: drivers must be a list of cell names, not {listed!r}")
        if len(set(listed)) != len(listed):
            raise FlowError(f"{where}: drivers repeat")
        others = [cell for cell in listed if cell not in drivers]
        if others:
            raise FlowError(f"{where}: {', '.join(others)} is not among the drivers of [cells.{name}]")
        if any((line.layer, line.width) == (layer, width) for line in found):
            raise FlowError(f"{where} names {layer} at width {width!r} again")
        found.append(ClockLine(layer, width, tuple(lengths), tuple(listed), where))
    return found


def read_cells(name, path=None):
    """The cells of a sample by role: drivers, receivers and logic. Every name must be a cell of ours,
    and a driver an inverter or buffer, so that a slip is found before the first stage."""
    path = path or SAMPLE_FILE
    found = sample_entry(path, ["cells", name])
    roles = ("drivers", "receivers", "logic")
    if not isinstance(found, dict) or set(found) - set(roles) or not found:
        raise FlowError(f"{path}: [cells.{name}] must hold lists under {', '.join(roles)}")
    seen = {}
    for role in roles:
        listed = found.get(role, [])
        where = f"{path}: [cells.{name}] {role}"
        if not isinstance(listed, list) or not all(isinstance(cell, str) for cell in listed):
            raise FlowError(f"{where} must be a list of cell names")
        known = cell_names.DRIVERS if role == "drivers" else cell_names.CELLS
        for cell in listed:
            if cell not in known:
                kind = "an inverter or buffer" if role == "drivers" else "a cell"
                raise FlowError(f"{where} names {cell!r}, which is not {kind} of ours ({', '.join(known)})")
            if cell in seen:
                other = "again" if seen[cell] == role else f"also among the {seen[cell]}"
                raise FlowError(f"{where} names {cell} {other}, and each cell takes one role")
            seen[cell] = role
    return {role: list(found.get(role, [])) for role in roles}


def study_driver(name, path=None):
    """The cascade study's driver: the strongest of the sample's drivers."""
    path = path or SAMPLE_FILE
    try:
        return cell_names.strongest_driver(read_cells(name, path)["drivers"])
    except cell_names.CellError as error:
        raise FlowError(f"{path}: [cells.{name}] drivers: {error}") from None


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
        table = tomllib.loads(read_text(path, "configuration"))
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
    process and vdd are None. Every variable that is missing or garbled is named in one message."""
    names = BENCH_VARIABLES if devices else BENCH_VARIABLES[:2]
    missing = [name for name in names if not environment.get(name)]
    garbled = []
    variant = environment.get("SIGNOFF_RC")
    if variant and variant not in VARIANTS:
        garbled.append(f"SIGNOFF_RC is {variant!r}, not one of {', '.join(VARIANTS)}")
    values = {}
    for name in (name for name in names if name in ("SIGNOFF_TEMP", "SIGNOFF_VDD")):
        text = environment.get(name)
        if text:
            try:
                values[name] = float(text)
            except ValueError:
                values[name] = math.nan
            if not np.isfinite(values[name]):
                garbled.append(f"{name} is {text!r}, not a number")
    if missing or garbled:
        raise FlowError(_corner_problem(missing, garbled, names))
    if not devices:
        return Corner(variant, values["SIGNOFF_TEMP"], None, None)
    return Corner(variant, values["SIGNOFF_TEMP"], environment["SIGNOFF_PROCESS"], values["SIGNOFF_VDD"])


# the variables of a bench's corner, and the key of a [[corner]] that signoff sets each from
BENCH_VARIABLES = ("SIGNOFF_RC", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
CORNER_KEYS = {"SIGNOFF_RC": "params.rc", "SIGNOFF_TEMP": "temp", "SIGNOFF_VDD": "vdd", "SIGNOFF_PROCESS": "process"}


def _corner_problem(missing, garbled, names):
    """One message for a bench run by signoff or by hand: what is wrong, where signoff takes each
    variable from, and the study corner's values as an example."""
    parts = []
    if missing:
        listed = missing[0] if len(missing) == 1 else ", ".join(missing[:-1]) + " and " + missing[-1]
        parts.append(f"{listed} {'is' if len(missing) == 1 else 'are'} not set")
    parts += garbled
    keys = ", ".join(f"{name} from {CORNER_KEYS[name]}" for name in names)
    text = (f"the bench takes its corner from the environment, and {'; '.join(parts)}. signoff sets these "
            f"variables from the [[corner]] that it runs ({keys})")
    try:
        corner = read_corners()[STUDY_CORNER]
    except FlowError:
        return text + "; to run the bench by hand, set them in the environment"
    example = {"SIGNOFF_RC": corner.variant, "SIGNOFF_TEMP": f"{corner.temperature_c:g}",
               "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_PROCESS": corner.process}
    return (text + "; to run the bench by hand, set them in the environment, e.g. "
            + " ".join(f"{name}={example[name]}" for name in names) + f" for {STUDY_CORNER}")
