"""SPEF of the RC parts behind our drivers, a Verilog top that places them, and their OpenSTA timing."""

import math
import re
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .. import __version__, cells, readers
from ..readers import ReaderError
from .rc import RcPart

REPOSITORY = Path(__file__).resolve().parent.parent.parent
STA_SCRIPT = REPOSITORY / "sta" / "spine_rc.tcl"
SENSES = ("rise", "fall")
RECEIVER_PIN = "A"

# the script's time unit
STA_TIME_S = 1e-12

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
_RESULT = re.compile(r"^agate_spine\t(.*)$", re.M)

# OpenSTA prints this when its dmp_ceff calculator gives up on a net and quietly falls back to
# the Elmore delay and the driver's slew; the script turns the message on to catch it.
DMP_FAILURE = "DMP failed"


class SpefError(Exception):
    """A net, SPEF text or OpenSTA run that gives no RC-only timing."""


def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


@dataclass(frozen=True)
class TimedNet:
    """Net spine_k: the RC part between drv_k and load_k, and the 20 % to 80 % slew at drv_k's
    input on a rising and on a falling input edge."""

    index: int
    part: RcPart
    driver: str
    receiver: str
    rise_transition_s: float
    fall_transition_s: float

    def __post_init__(self):
        if isinstance(self.index, bool) or not isinstance(self.index, int) or self.index < 0:
            raise SpefError(f"net index {self.index!r} is not a whole number of at least 0")
        if not isinstance(self.part, RcPart):
            raise SpefError(f"spine_{self.index}: {self.part!r} is not an RC part")
        for role in ("driver", "receiver"):
            name = getattr(self, role)
            if name not in cells.DRIVERS:
                raise SpefError(f"spine_{self.index}: {role} {name!r} is not one of {', '.join(cells.DRIVERS)}")
        for label in ("rise_transition_s", "fall_transition_s"):
            value = getattr(self, label)
            if not _positive(value):
                raise SpefError(f"spine_{self.index}: {label} {value!r} is not positive and finite")

    @property
    def net(self):
        return f"spine_{self.index}"

    @property
    def driver_input(self):
        [pin] = cells.input_pins(self.driver)
        return pin

    @property
    def driver_output(self):
        return cells.output_pin(self.driver)

    def input_sense(self, far_sense):
        """The edge at drv_k's input that makes the far end rise or fall."""
        if far_sense not in SENSES:
            raise SpefError(f"sense {far_sense!r} is neither rise nor fall")
        if cells.is_inverting(self.driver):
            return SENSES[1 - SENSES.index(far_sense)]
        return far_sense


@dataclass(frozen=True)
class SpineTiming:
    """One far-end edge of spine_k in OpenSTA: arrivals at drv_k's input and output and at
    load_k/A, the far-end slew (None if OpenSTA gives none) and OpenSTA's Elmore delay of the
    net from drv_k's output to load_k/A."""

    index: int
    sense: str
    input_sense: str
    input_arrival_s: float
    driver_arrival_s: float
    far_arrival_s: float
    far_slew_s: float | None
    elmore_s: float

    @property
    def delay_s(self):
        """50 % at drv_k's input to 50 % at load_k/A."""
        return self.far_arrival_s - self.input_arrival_s

    @property
    def wire_delay_s(self):
        return self.far_arrival_s - self.driver_arrival_s


def check_nets(nets):
    nets = list(nets)
    if not nets:
        raise SpefError("no net given")
    for net in nets:
        if not isinstance(net, TimedNet):
            raise SpefError(f"{net!r} is not a TimedNet")
    indices = [net.index for net in nets]
    repeated = sorted({index for index in indices if indices.count(index) > 1})
    if repeated:
        raise SpefError(f"net indices repeat: {', '.join(map(str, repeated))}")
    return nets


def check_name(name, label):
    if not isinstance(name, str) or not _NAME.match(name):
        raise SpefError(f"{label} {name!r} is not a plain identifier")
    return name


def check_line(line, label):
    if not isinstance(line, str) or "\n" in line or "\r" in line:
        raise SpefError(f"{label} {line!r} is not one line of text")
    return line


# writing

def spef_number(value):
    return repr(float(value))


def node_names(net):
    """SPEF names of nodes 0 (drv_k's output pin) to N (load_k/A)."""
    names = [f"drv_{net.index}:{net.driver_output}"]
    names += [f"{net.net}:{k}" for k in range(1, net.part.cells)]
    names.append(f"load_{net.index}:{RECEIVER_PIN}")
    return names


def spef_text(nets, design, corner_name, header_lines):
    """IEEE 1481 SPEF with one *D_NET spine_k a net, in ns, pF and ohm."""
    nets = check_nets(nets)
    check_name(design, "design")
    check_line(corner_name, "corner")
    header_lines = [check_line(line, "header line") for line in header_lines]
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")

    lines = ['*SPEF "IEEE 1481-1998"',
             f'*DESIGN "{design}"',
             f'*DATE "{stamp}"',
             '*VENDOR "agate-ladder"',
             '*PROGRAM "agate_ladder.views.spef"',
             f'*VERSION "{__version__}"',
             '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
             "*DIVIDER /",
             "*DELIMITER :",
             "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS",
             "*C_UNIT 1 PF",
             "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY",
             "",
             f"// RC parts of the ladders at corner {corner_name}. *DATE is the time this file was written.",
             "// The net capacitances leave out the pins of drv_k and load_k, which come from Liberty."]
    lines += [f"// {line}" for line in header_lines]

    for net in nets:
        part = net.part
        names = node_names(net)
        capacitances = [value * 1e12 for value in part.node_capacitances()]
        lines += ["",
                  f"// {part.name}: {part.layer} at {part.width_um:g} um, {part.length_um:g} um, {part.cells} pi cells",
                  f"*D_NET {net.net} {spef_number(math.fsum(capacitances))}",
                  "*CONN",
                  f"*I {names[0]} O *D {net.driver}",
                  f"*I {names[-1]} I *D {net.receiver}",
                  "*CAP"]
        lines += [f"{k} {name} {spef_number(value)}" for k, (name, value) in enumerate(zip(names, capacitances), 1)]
        lines.append("*RES")
        lines += [f"{k} {names[k - 1]} {names[k]} {spef_number(part.cell_resistance_ohm)}" for k in range(1, part.cells + 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def verilog_text(nets, module):
    """A top with ports in_k and out_k, drv_k driving wire spine_k and load_k on it; no power pins."""
    nets = check_nets(nets)
    check_name(module, "module")
    ports = [name for net in nets for name in (f"in_{net.index}", f"out_{net.index}")]
    lines = ["// written by agate_ladder.views.spef", f"module {module} ({', '.join(ports)});"]
    for net in nets:
        lines += [f"  input in_{net.index};", f"  output out_{net.index};", f"  wire {net.net};"]
    lines.append("")
    for net in nets:
        output = cells.output_pin(net.receiver)
        lines += [f"  {net.driver} drv_{net.index} (.{net.driver_input}(in_{net.index}), .{net.driver_output}({net.net}));",
                  f"  {net.receiver} load_{net.index} (.{RECEIVER_PIN}({net.net}), .{output}(out_{net.index}));"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# timing

def time_nets(nets, liberty_paths, folder, corner_name, design="spine_rc", source=None):
    """Each net's RC-only timing in OpenSTA with the corner's Liberty files, as
    {(index, far-end sense): SpineTiming}. The SPEF and the Verilog are left in folder, the SPEF
    naming the run that made it where a source (Provenance) is given."""
    nets = check_nets(nets)
    check_name(design, "design")
    try:
        liberty = [str(path) for path in readers.existing_files(liberty_paths)]
    except ReaderError as error:
        raise SpefError(str(error)) from None
    if any(":" in path for path in liberty):
        raise SpefError(f"a Liberty path holds ':', which separates the files for {STA_SCRIPT.name}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef_path = folder / f"{design}.spef"
    verilog_path = folder / f"{design}.v"
    made = [f"Made by {source.text()}"] if source is not None else []
    spef_path.write_text(spef_text(nets, design, corner_name, made + [f"Liberty: {', '.join(liberty)}"]))
    verilog_path.write_text(verilog_text(nets, design))

    words = []
    for net in nets:
        words += [str(net.index), net.driver_input, net.driver_output,
                  spef_number(net.rise_transition_s / STA_TIME_S), spef_number(net.fall_transition_s / STA_TIME_S)]
    environment = readers.tool_environment(AGATE_LIBERTY=":".join(liberty), AGATE_VERILOG=str(verilog_path),
                                           AGATE_TOP=design, AGATE_SPEF=str(spef_path), AGATE_NETS=" ".join(words))
    command = ("sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT))
    try:
        output, _ = readers.run("sta", command, environment, str(spef_path))
    except ReaderError as error:
        raise SpefError(str(error)) from None
    return read_results(output, nets)


def read_time(text, label):
    if re.fullmatch(r"[-+]?INF", text):
        raise SpefError(f"{label}: OpenSTA gives no arrival ({text})")
    if not re.fullmatch(_NUMBER, text):
        raise SpefError(f"{label}: OpenSTA printed {text!r} where a time belongs")
    return float(text) * STA_TIME_S


def read_results(output, nets):
    """The script's lines, one per net and far-end sense, checked against the nets."""
    failures = [line for line in output.splitlines() if DMP_FAILURE in line]
    if failures:
        raise SpefError("sta: the delay calculator fell back to the Elmore delay\n" + "\n".join(failures[:10]))
    found = {}
    for line in _RESULT.findall(output):
        words = line.split("\t")
        if len(words) != 8:
            raise SpefError(f"sta printed 'agate_spine\t{line}', which does not read as a result line")
        index, sense, input_sense, *times, elmore = words
        if not index.isdigit() or sense not in SENSES or input_sense not in SENSES:
            raise SpefError(f"sta printed 'agate_spine\t{line}', which does not read as a result line")
        key = (int(index), sense)
        if key in found:
            raise SpefError(f"sta printed spine_{index} {sense} twice")
        label = f"spine_{index} {sense}"
        input_arrival, driver_arrival, far_arrival, far_slew = (read_time(text, label) for text in times)
        if not re.fullmatch(_NUMBER, elmore) or not float(elmore) > 0:
            raise SpefError(f"{label}: OpenSTA gives an Elmore delay of {elmore!r}, so it holds no parasitics for the net")
        found[key] = SpineTiming(key[0], sense, input_sense, input_arrival, driver_arrival, far_arrival,
                                 far_slew if far_slew > 0 else None, float(elmore))

    results = {}
    for net in nets:
        for sense in SENSES:
            key = (net.index, sense)
            if key not in found:
                raise SpefError(f"sta printed no result for {net.net} {sense}")
            timing = found.pop(key)
            if timing.input_sense != net.input_sense(sense):
                raise SpefError(f"{net.net}: the Liberty arc of {net.driver} gives a {timing.input_sense} input edge "
                                f"for a {sense} far end, expected {net.input_sense(sense)}")
            if not timing.far_arrival_s >= timing.driver_arrival_s >= timing.input_arrival_s:
                raise SpefError(f"{net.net} {sense}: arrivals {timing.input_arrival_s!r}, {timing.driver_arrival_s!r} "
                                f"and {timing.far_arrival_s!r} s do not follow the path")
            results[key] = timing
    if found:
        raise SpefError(f"sta printed results for nets not given: {', '.join(f'spine_{i} {s}' for i, s in sorted(found))}")
    return results


# reading back

def code_lines(spef_text):
    if not isinstance(spef_text, str):
        raise SpefError("SPEF text is not a string")
    return [line.split("//", 1)[0].strip() for line in spef_text.splitlines()]


def read_unit(lines, keyword, scales):
    """The size of one file unit in SI, from a line such as '*C_UNIT 1 PF'."""
    found = [(number, line.split()) for number, line in enumerate(lines, 1) if line.split()[:1] == [keyword]]
    if len(found) != 1:
        raise SpefError(f"SPEF holds {len(found)} {keyword} lines, expected 1")
    number, words = found[0]
    if len(words) != 3 or words[2].upper() not in scales:
        raise SpefError(f"line {number}: '{' '.join(words)}' is not '{keyword} value {'|'.join(scales)}'")
    return read_value(words[1], f"line {number}") * scales[words[2].upper()]


def net_block(lines, net):
    """Line number and lines of one *D_NET, from its header to its *END."""
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == ["*D_NET", net]]
    if len(starts) != 1:
        raise SpefError(f"SPEF holds {len(starts)} *D_NET {net}, expected 1")
    start = starts[0]
    for stop in range(start + 1, len(lines)):
        if lines[stop] == "*END":
            return start + 1, lines[start:stop + 1]
        if lines[stop].startswith("*D_NET"):
            break
    raise SpefError(f"*D_NET {net} has no *END")


def read_value(text, where):
    if not re.fullmatch(_NUMBER, text):
        raise SpefError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise SpefError(f"{where}: {text} is not positive and finite")
    return value


def net_sections(block, first, net):
    """Entries of *CONN, *CAP and *RES, each as (line number, words)."""
    sections = {}
    section = None
    for number, line in enumerate(block[1:-1], first + 1):
        if not line:
            continue
        words = line.split()
        if section == "*CONN" and words[0] in ("*I", "*P"):
            sections[section].append((number, words))
        elif words[0] in ("*CONN", "*CAP", "*RES") and len(words) == 1:
            section = words[0]
            if section in sections:
                raise SpefError(f"line {number}: a second {section} in *D_NET {net}")
            sections[section] = []
        elif section in ("*CAP", "*RES") and not line.startswith("*"):
            sections[section].append((number, words))
        else:
            raise SpefError(f"line {number}: unexpected '{line}' in *D_NET {net}")
    for section in ("*CONN", "*CAP", "*RES"):
        if not sections.get(section):
            raise SpefError(f"*D_NET {net} has no {section} entries")
    return sections


def total_resistance_and_capacitance(spef_text, net):
    """Total R (ohm, the sum of *RES) and C (farad, the sum of *CAP) of one net. The *D_NET
    total must agree with the sum of *CAP within 1e-9."""
    lines = code_lines(spef_text)
    farad = read_unit(lines, "*C_UNIT", {"PF": 1e-12, "FF": 1e-15})
    ohm = read_unit(lines, "*R_UNIT", {"OHM": 1.0, "KOHM": 1e3})
    first, block = net_block(lines, net)
    header = block[0].split()
    if len(header) != 3:
        raise SpefError(f"line {first}: '{block[0]}' is not '*D_NET {net} total'")
    total = read_value(header[2], f"line {first}")
    sections = net_sections(block, first, net)

    capacitances = []
    for number, words in sections["*CAP"]:
        if len(words) != 3:
            raise SpefError(f"line {number}: '{' '.join(words)}' is not 'id node capacitance'")
        capacitances.append(read_value(words[2], f"line {number}"))
    resistances = []
    for number, words in sections["*RES"]:
        if len(words) != 4:
            raise SpefError(f"line {number}: '{' '.join(words)}' is not 'id node node resistance'")
        resistances.append(read_value(words[3], f"line {number}"))

    capacitance = math.fsum(capacitances)
    if not math.isclose(total, capacitance, rel_tol=1e-9):
        raise SpefError(f"*D_NET {net} gives a total of {header[2]}, but its *CAP entries sum to {capacitance!r}")
    return math.fsum(resistances) * ohm, capacitance * farad
