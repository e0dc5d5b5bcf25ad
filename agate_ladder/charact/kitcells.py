"""The kit's hd inverters and buffers as the characteriser runs them, for the reference check against the kit's tables."""

import re
from pathlib import Path

from .. import cells, flow
from ..kit import KitError
from ..kit.reader import CELL_LIBRARY, kit_root

PDK = "sky130A"
PREFIX = f"{CELL_LIBRARY}__"
DRIVES = (1, 2, 4, 8)
INVERTERS = tuple(f"{PREFIX}inv_{drive}" for drive in DRIVES)
BUFFERS = tuple(f"{PREFIX}buf_{drive}" for drive in DRIVES)
KIT_CELLS = INVERTERS + BUFFERS

SPICE = Path("libs.ref") / CELL_LIBRARY / "spice" / f"{CELL_LIBRARY}.spice"
LEF = Path("libs.ref") / CELL_LIBRARY / "lef" / f"{CELL_LIBRARY}.lef"

# Our own axes for cells that drive ordinary logic. They are not read from the kit's Liberty.
MAX_SLEW_NS = 1.5
MAX_LOAD_PF = 0.5

_DEVICE = re.compile(r"^X\S+(?:\s+\S+){4}\s+(\S+)\s+w=\S+\s+l=\S+$", re.I)
_SIZE = re.compile(r"^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")


class KitCellError(KitError):
    """A kit cell that is unknown, or that the kit's SPICE or LEF does not hold in the expected form."""


def kit_sample(name, path=None):
    """Kit cells that a sample characterises, from signoff/sample.toml: CI takes four, the main job all eight."""
    path = path or flow.SAMPLE_FILE
    try:
        found = flow.sample_entry(path, ["kitcheck", name])
    except flow.FlowError as error:
        raise KitCellError(f"unknown or garbled kit sample {name!r} ({error})") from None
    if not isinstance(found, list) or not found:
        raise KitCellError(f"{path}: [kitcheck] entry {name} must list cells of {', '.join(KIT_CELLS)}")
    for cell in found:
        if not is_kit_cell(cell):
            raise KitCellError(f"{path}: [kitcheck] entry {name} names {cell!r}, which is not one of {', '.join(KIT_CELLS)}")
    if len(set(found)) != len(found):
        raise KitCellError(f"{path}: [kitcheck] entry {name} names a cell twice")
    return tuple(found)


def is_kit_cell(name):
    return name in KIT_CELLS


def is_kit_name(name):
    """A name in the kit's form, known or not, so that a mistyped kit cell is reported against the kit's list."""
    return name.startswith(PREFIX)


def check_name(name):
    if not is_kit_cell(name):
        raise KitCellError(f"unknown kit cell '{name}', expected one of {', '.join(KIT_CELLS)}")


def pins(name):
    check_name(name)
    return cells.INVERTER_PINS if name in INVERTERS else cells.BUFFER_PINS


def logic(name):
    check_name(name)
    inputs = tuple(pin for pin in pins(name)[:-1] if pin not in cells.SUPPLY_PINS)
    return cells.Logic(inputs, pins(name)[-1], "!A" if name in INVERTERS else "A")


def kit_file(relative, pdk_root=None):
    path = kit_root(PDK, pdk_root) / relative
    if not path.is_file():
        raise KitCellError(f"{path}: the kit's {relative.suffix[1:].upper()} of {CELL_LIBRARY} not found")
    return path


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitCellError(f"{path}: cannot read ({error})") from None


def subcircuit(name, path=None):
    """The kit's .subckt of one cell, line for line as the kit's SPICE writes it."""
    check_name(name)
    path = Path(path) if path is not None else kit_file(SPICE)
    found = []
    block = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if block is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                block = [line]
                start = number
            continue
        block.append(line)
        if keyword == ".subckt":
            raise KitCellError(f"{path}:{number}: .subckt inside the .subckt {name} of line {start}")
        if keyword == ".ends":
            found.append((start, block))
            block = None

    if block is not None:
        raise KitCellError(f"{path}:{start}: .subckt {name} has no .ends")
    if not found:
        raise KitCellError(f"{path}: no .subckt {name}")
    if len(found) > 1:
        raise KitCellError(f"{path}: .subckt {name} at lines {', '.join(str(start) for start, _ in found)}")
    start, block = found[0]

    ports = tuple(block[0].split()[2:])
    if ports != pins(name):
        raise KitCellError(f"{path}:{start}: {name} has ports {' '.join(ports)}, expected {' '.join(pins(name))}")
    devices = 0
    for offset, line in enumerate(block[1:-1], 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = _DEVICE.match(text)
        if not match or match.group(1) not in cells.DEVICE_MODELS:
            raise KitCellError(f"{path}:{start + offset}: '{text}' is not a device line of "
                               f"{' or '.join(cells.DEVICE_MODELS)}")
        devices += 1
    if not devices:
        raise KitCellError(f"{path}:{start}: {name} holds no devices")
    return "\n".join(block)


def netlist_lines(name, path=None):
    """Deck lines that define one kit cell: its .subckt taken from the kit's SPICE for this run."""
    path = Path(path) if path is not None else kit_file(SPICE)
    return [f"* {name} from {path}", subcircuit(name, path)]


def area_um2(name, path=None):
    """Width times height of the cell's macro in the kit's LEF."""
    check_name(name)
    path = Path(path) if path is not None else kit_file(LEF)
    inside = False
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:2] == ["END", name]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = _SIZE.match(line.strip())
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise KitCellError(f"{path}:{number}: '{line.strip()}' is not 'SIZE width BY height ;'") from None
            if not (width > 0 and height > 0):
                raise KitCellError(f"{path}:{number}: {name} has size {width:g} by {height:g} um")
            return width * height
    if inside:
        raise KitCellError(f"{path}: MACRO {name} has no SIZE")
    raise KitCellError(f"{path}: no MACRO {name}")
