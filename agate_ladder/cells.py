"""Our cells: their netlists in cells/, their logic, and the kit's device models they are simulated with."""

import re
from dataclasses import dataclass
from pathlib import Path

from .kit import KitError
from .kit.reader import kit_root
from .spice import SpiceError

CELL_FOLDER = Path(__file__).resolve().parent.parent / "cells"
DRIVES = (1, 2, 4, 8)
BUFFER_DRIVES = DRIVES + (16, 32)      # the clock-grade buffers
INVERTERS = tuple(f"agate_inv_{drive}" for drive in DRIVES)
BUFFERS = tuple(f"agate_buf_{drive}" for drive in BUFFER_DRIVES)
DRIVERS = INVERTERS + BUFFERS
GATES = ("agate_nand2_1", "agate_nor2_1")
CELLS = DRIVERS + GATES

# port order of the kit's hd cells
INVERTER_PINS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
BUFFER_PINS = ("A", "VGND", "VNB", "VPB", "VPWR", "X")
GATE_PINS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")

# Liberty function of each gate
GATE_FUNCTIONS = {"agate_nand2_1": "!(A&B)", "agate_nor2_1": "!(A|B)"}

DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
LENGTH_UM = 0.15

MODEL_LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
MODEL_SECTIONS = ("tt", "ss", "ff")

_NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
_DEVICE = re.compile(rf"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=({_NUMBER})\s+l=({_NUMBER})$", re.I)


class CellError(SpiceError):
    """A cell netlist that is missing, or that does not read as one subcircuit of ours."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    devices: tuple
    text: str


@dataclass(frozen=True)
class Logic:
    inputs: tuple
    output: str
    function: str


def pins(name):
    check_name(name)
    if name in INVERTERS:
        return INVERTER_PINS
    if name in BUFFERS:
        return BUFFER_PINS
    return GATE_PINS


def output_pin(name):
    return pins(name)[-1]


def output_width_um(name):
    """Width of the devices on the output pin, n and p together: the cell's drive strength."""
    output = output_pin(name)
    return sum(device.width_um for device in read_cell(name).devices if output in (device.drain, device.source))


def strongest_driver(names, strength=output_width_um):
    """The inverter or buffer among names with the widest output devices; a tie at the top fails."""
    names = list(names)
    if not names:
        raise CellError("no driver cell to choose the strongest from")
    if len(set(names)) != len(names):
        raise CellError(f"driver cells repeat: {', '.join(names)}")
    others = [name for name in names if name not in DRIVERS]
    if others:
        raise CellError(f"{', '.join(others)} is not an inverter or buffer of ours")
    widths = {name: strength(name) for name in names}
    first, *rest = sorted(names, key=widths.get, reverse=True)
    if rest and widths[rest[0]] >= widths[first] - 1e-9:
        raise CellError(f"{first} and {rest[0]} tie as the strongest driver, with {widths[first]:g} um of output devices")
    return first


def input_pins(name):
    return tuple(pin for pin in pins(name)[:-1] if pin not in SUPPLY_PINS)


def logic(name):
    """Inputs, output and the Liberty function of one cell."""
    if name in INVERTERS:
        function = "!A"
    elif name in BUFFERS:
        function = "A"
    else:
        check_name(name)
        function = GATE_FUNCTIONS[name]
    return Logic(input_pins(name), output_pin(name), function)


def is_inverting(name):
    """Whether a one-input cell inverts. A gate of two inputs is refused, since that depends on the other input."""
    check_name(name)
    if name in GATES:
        raise CellError(f"{name} has two inputs, so it is neither an inverter nor a buffer")
    return name in INVERTERS


def include_lines(names):
    """Deck lines that read the netlists of the named cells, each checked first."""
    for name in names:
        read_cell(name)
    return [f".include {netlist_path(name)}" for name in names]


def check_name(name):
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}', expected one of {', '.join(CELLS)}")


def netlist_path(name):
    check_name(name)
    return CELL_FOLDER / f"{name}.spice"


def read_cell(name, path=None):
    """The netlist of one cell, checked line by line against the form of cells/*.spice."""
    expected = pins(name)
    path = Path(path) if path is not None else netlist_path(name)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CellError(f"{path}: cannot read the netlist of {name} ({error})") from None

    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CellError(f"{path}:1: the netlist does not start with a title comment")

    found_pins = None
    ended = False
    devices = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        keyword = words[0].lower()

        if ended:
            raise CellError(f"{where}: '{line.strip()}' after .ends")
        if keyword == ".subckt":
            if found_pins is not None:
                raise CellError(f"{where}: a second .subckt; a cell file holds one")
            if len(words) < 2 or words[1] != name:
                raise CellError(f"{where}: .subckt {' '.join(words[1:2])} in the file of {name}")
            found_pins = tuple(words[2:])
            if found_pins != expected:
                raise CellError(f"{where}: {name} has pins {' '.join(found_pins)}, expected {' '.join(expected)}")
        elif keyword == ".ends":
            if found_pins is None:
                raise CellError(f"{where}: .ends before .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != name):
                raise CellError(f"{where}: '{line.strip()}' does not close {name}")
            ended = True
        elif found_pins is None:
            raise CellError(f"{where}: '{line.strip()}' before .subckt {name}")
        else:
            devices.append(read_device(line, where))

    if found_pins is None:
        raise CellError(f"{path}: no .subckt {name}")
    if not ended:
        raise CellError(f"{path}: no .ends after .subckt {name}")
    if not devices:
        raise CellError(f"{path}: {name} holds no devices")
    return Cell(name, found_pins, tuple(devices), text)


def read_device(line, where):
    match = _DEVICE.match(line.strip())
    if not match:
        raise CellError(f"{where}: '{line.strip()}' is not a device line 'Xname d g s b model w=um l=um'")
    name, drain, gate, source, body, model, width, length = match.groups()
    if model not in DEVICE_MODELS:
        raise CellError(f"{where}: device {name} is a {model}, expected one of {', '.join(DEVICE_MODELS)}")
    if float(length) != LENGTH_UM:
        raise CellError(f"{where}: device {name} has l={length}, expected {LENGTH_UM} um")
    return Device(name, drain, gate, source, body, model, float(width), float(length))


def model_library(pdk="sky130A", pdk_root=None):
    path = kit_root(pdk, pdk_root) / MODEL_LIBRARY
    if not path.is_file():
        raise KitError(f"{path}: the kit's combined SPICE model library not found")
    return path


def model_lines(section, pdk="sky130A", pdk_root=None):
    """Deck lines that load the kit's device models of one process corner: the cards of the library's
    section, written out with whole paths.

    ngspice reads every section of a library that a .lib line names, which costs about 10 s a
    process with sky130, while the cards of one section load in under half a second and give the
    same models. signoff loads its models in the same way.
    """
    if section not in MODEL_SECTIONS:
        raise KitError(f"unknown model corner '{section}', expected one of {', '.join(MODEL_SECTIONS)}")
    path = model_library(pdk, pdk_root)

    # The library sets scale=1.0u itself, so w and l in the cell netlists are in um.
    return [f"* models of section {section} of {path}", *section_cards(path, section)]


_SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.I)
_SECTION_END = re.compile(r"^\.endl\b", re.I)
_CALL = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I)
_INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(\S+)\s*$", re.I)


def section_cards(path, section, seen=()):
    """The .param and .include cards of one section of a model library, each include with its whole
    path, and any section that it calls written out in its place."""
    path = Path(path)
    if (path, section.lower()) in seen:
        raise KitError(f"{path}: section {section} calls itself")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read the model library ({error})") from None
    starts = [number for number, line in enumerate(lines)
              if (found := _SECTION.match(line.strip())) and found.group(1).lower() == section.lower()]
    if len(starts) != 1:
        raise KitError(f"{path}: no .lib {section} section" if not starts else
                       f"{path}: .lib {section} at lines {', '.join(str(number + 1) for number in starts)}")

    cards = []
    for number in range(starts[0] + 1, len(lines)):
        text = lines[number].strip()
        where = f"{path}:{number + 1}"
        if not text or text.startswith("*"):
            continue
        if _SECTION_END.match(text):
            return cards
        if include := _INCLUDE.match(text):
            cards.append(f".include {_whole(path, include.group(1))}")
        elif call := _CALL.match(text):
            cards += section_cards(_whole(path, call.group(1)), call.group(2), (*seen, (path, section.lower())))
        elif text.lower().startswith(".param "):
            cards.append(text)
        else:
            raise KitError(f"{where}: '{text}' in section {section} is not a .param, .include or .lib card")
    raise KitError(f"{path}: section {section} has no .endl")


def _whole(library, name):
    found = Path(name.strip("\"'"))
    return found if found.is_absolute() else library.parent / found
