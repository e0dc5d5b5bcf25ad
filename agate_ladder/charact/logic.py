"""Logic of the characterised cells, ours and the kit's: pins, functions, arcs, leakage states, netlist and area."""

import itertools
import re
from dataclasses import dataclass

from .. import cells
from . import kitcells

# hd placement site, in um
SITE_WIDTH_UM = 0.46
SITE_HEIGHT_UM = 2.72

_DRIVE = re.compile(r"_(\d+)$")

# A spine macro is one of our drivers and a written ladder, pin A at the driver's input and Y at the far
# end, named after its parts: agate_spine_met5_w4_l8000_buf_8 holds agate_buf_8.
SPINE_PREFIX = "agate_spine_"
SPINE_OUTPUT = "Y"
_SPINE = re.compile(r"^agate_spine_[a-z0-9]+_w[0-9p]+_l[0-9p]+_((?:inv|buf)_[0-9]+)$")
_TOKENS = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])")


class CharacterisationError(Exception):
    """A cell, corner, grid point or result that the characteriser cannot use."""


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str          # positive_unate or negative_unate
    side: tuple         # (pin, level) of every other input, held still


@dataclass(frozen=True)
class LeakageState:
    levels: tuple       # (pin, level) of every input
    when: str


def is_spine(cell):
    return cell.startswith(SPINE_PREFIX)


def spine_driver(cell):
    """The driver cell of a spine macro, from the end of its name."""
    found = _SPINE.match(cell)
    driver = f"agate_{found.group(1)}" if found else None
    if driver not in cells.DRIVERS:
        raise CharacterisationError(f"{cell} is not a spine macro name agate_spine_LAYER_wWIDTH_lLENGTH_DRIVER "
                                    f"with one of our inverters or buffers")
    return driver


def drive(cell):
    if is_spine(cell):
        return drive(spine_driver(cell))
    if kitcells.is_kit_name(cell):
        kitcells.check_name(cell)
    else:
        cells.check_name(cell)
    match = _DRIVE.search(cell)
    if not match:
        raise CharacterisationError(f"{cell}: the name ends in no drive strength")
    return int(match.group(1))


def pins(cell):
    if is_spine(cell):
        return cells.pins(spine_driver(cell))[:-1] + (SPINE_OUTPUT,)
    return kitcells.pins(cell) if kitcells.is_kit_name(cell) else cells.pins(cell)


def cell_logic(cell):
    if is_spine(cell):
        found = cells.logic(spine_driver(cell))
        return cells.Logic(found.inputs, SPINE_OUTPUT, found.function)
    return kitcells.logic(cell) if kitcells.is_kit_name(cell) else cells.logic(cell)


def function(cell):
    return cell_logic(cell).function


def input_pins(cell):
    return cell_logic(cell).inputs


def output_pin(cell):
    return cell_logic(cell).output


def netlist_lines(cell):
    """Deck lines that define the cell: our netlist in cells/, or the kit's own subcircuit. A spine
    macro's netlist depends on the corner, so its job carries it."""
    if is_spine(cell):
        raise CharacterisationError(f"{cell} is a spine macro, whose netlist comes with its job")
    return kitcells.netlist_lines(cell) if kitcells.is_kit_name(cell) else cells.include_lines([cell])


def evaluate(expression, levels):
    """Value (0 or 1) of a Liberty function of ! & | and parentheses for the given input levels."""
    tokens = _TOKENS.findall(expression)
    if "".join(tokens) != re.sub(r"\s+", "", expression):
        raise CharacterisationError(f"function '{expression}' holds characters other than pins, ! & | ( )")
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens) or (expected is not None and tokens[position] != expected):
            raise CharacterisationError(f"function '{expression}' does not parse")
        position += 1
        return tokens[position - 1]

    def peek():
        return tokens[position] if position < len(tokens) else None

    def disjunction():
        value = conjunction()
        while peek() == "|":
            take("|")
            value = conjunction() | value
        return value

    def conjunction():
        value = factor()
        while peek() == "&":
            take("&")
            value = factor() & value
        return value

    def factor():
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = disjunction()
            take(")")
            return value
        if token not in levels:
            raise CharacterisationError(f"function '{expression}' names pin {token}, which has no level")
        return int(levels[token])

    value = disjunction()
    if position != len(tokens):
        raise CharacterisationError(f"function '{expression}' does not parse")
    return value


def arcs(cell):
    return arcs_of(function(cell), input_pins(cell), output_pin(cell), cell)


def arcs_of(expression, inputs, output, label):
    """One arc from each input, with every other input at the level that lets it through."""
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        senses = []
        for side_levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, side_levels))
            low = evaluate(expression, {**side, pin: 0})
            high = evaluate(expression, {**side, pin: 1})
            if low != high:
                senses.append(("positive_unate" if high else "negative_unate", tuple(side.items())))
        if len(senses) != 1:
            raise CharacterisationError(f"{label}: pin {pin} reaches {output} in {len(senses)} side states; "
                                        "the characteriser handles exactly one")
        sense, side = senses[0]
        found.append(Arc(pin, output, sense, side))
    return tuple(found)


def leakage_states(cell):
    inputs = input_pins(cell)
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        when = "&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))
        states.append(LeakageState(tuple(zip(inputs, levels)), when))
    return tuple(states)


def area_sites(cell):
    """Our own area rule: one site per n and p finger pair, plus one site for taps and spacing."""
    devices = cells.read_cell(cell).devices
    nfets = sum(1 for device in devices if "nfet" in device.model)
    pfets = sum(1 for device in devices if "pfet" in device.model)
    return max(nfets, pfets) + 1


def area_um2(cell):
    """A kit cell's area from the kit's LEF, ours from our site rule, and a spine macro's that of its driver,
    since the line runs over other cells."""
    if is_spine(cell):
        return area_um2(spine_driver(cell))
    if kitcells.is_kit_name(cell):
        return kitcells.area_um2(cell)
    return area_sites(cell) * SITE_WIDTH_UM * SITE_HEIGHT_UM
