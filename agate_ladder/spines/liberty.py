"""Cells of our own Liberty files read back: pin capacitances and the delay and transition tables of each arc."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..charact import grid

SENSES = ("rise", "fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
UNITS = {"time_unit": '"1ns"', "capacitive_load_unit": ("1", "pf")}
VARIABLES = ("input_net_transition", "total_output_net_capacitance")

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class LibertyError(Exception):
    """A Liberty file that is not in the form that the characteriser writes, or a lookup outside a table."""


@dataclass
class Group:
    kind: str
    names: tuple
    simple: dict            # name: value text
    complex: dict           # name: [argument tuples]
    groups: list

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return _TOKEN.findall(text)


def parse(text, label="Liberty"):
    """The file's one top-level group."""
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError(f"{label}: the text ends inside a group")
        word = words[position]
        if expected is not None and word != expected:
            raise LibertyError(f"{label}: {word!r} where {expected!r} belongs")
        position += 1
        return word

    def arguments():
        found, current = [], []
        while (word := take()) != ")":
            if word == ",":
                found.append(" ".join(current))
                current = []
            elif word in "(){};:":
                raise LibertyError(f"{label}: {word!r} inside an argument list")
            else:
                current.append(word)
        if current:
            found.append(" ".join(current))
        return tuple(value.strip('"') for value in found)

    def group(kind, names):
        found = Group(kind, names, {}, {}, [])
        while (word := take()) != "}":
            following = take()
            if following == ":":
                value = take()
                take(";")
                found.simple[word] = value
            elif following == "(":
                values = arguments()
                if position < len(words) and words[position] == "{":
                    take("{")
                    found.groups.append(group(word, values))
                else:
                    take(";")
                    found.complex.setdefault(word, []).append(values)
            else:
                raise LibertyError(f"{label}: {following!r} after {word!r}")
        return found

    kind = take()
    take("(")
    names = arguments()
    take("{")
    top = group(kind, names)
    if position != len(words):
        raise LibertyError(f"{label}: text follows the library group")
    return top


def numbers(text, label):
    try:
        values = tuple(float(word) for word in text.replace(",", " ").split())
    except ValueError:
        raise LibertyError(f"{label}: {text!r} is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{label}: {text!r} is not a list of finite numbers")
    return values


@dataclass(frozen=True)
class Table:
    slews: tuple            # ns
    loads: tuple            # pF
    values: np.ndarray      # ns, rows by slew

    def lookup(self, slew_ns, load_pf, label):
        """OpenSTA's bilinear lookup, refused outside the axes."""
        if not (self.slews[0] <= slew_ns <= self.slews[-1] and self.loads[0] <= load_pf <= self.loads[-1]):
            raise LibertyError(f"{label}: slew {slew_ns:.6g} ns and load {load_pf:.6g} pF lie outside the table's axes "
                               f"({self.slews[0]:g} to {self.slews[-1]:g} ns, {self.loads[0]:g} to {self.loads[-1]:g} pF)")
        return grid.lookup(self.slews, self.loads, self.values, slew_ns, load_pf)


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str              # positive_unate or negative_unate
    tables: dict            # name: Table

    def output_sense(self, input_sense):
        if self.sense == "positive_unate":
            return input_sense
        return SENSES[1 - SENSES.index(input_sense)]


@dataclass(frozen=True)
class Cell:
    name: str
    capacitance: dict       # input pin: {"rise": pF, "fall": pF}
    arcs: tuple

    def arc(self, pin, output):
        found = [arc for arc in self.arcs if (arc.pin, arc.output) == (pin, output)]
        if len(found) != 1:
            raise LibertyError(f"{self.name} has {len(found)} arcs from {pin} to {output}, not one")
        return found[0]


def _table(group, templates, label):
    if len(group.names) != 1 or group.names[0] not in templates:
        raise LibertyError(f"{label}: template {' '.join(group.names)!r} is not one of the library's")
    if templates[group.names[0]] != VARIABLES:
        raise LibertyError(f"{label}: the template's variables are {templates[group.names[0]]}, not {VARIABLES}")
    try:
        [[slews]], [[loads]], rows = group.complex["index_1"], group.complex["index_2"], group.complex["values"]
    except (KeyError, ValueError):
        raise LibertyError(f"{label}: a table needs one index_1, one index_2 and values") from None
    slews, loads = numbers(slews, f"{label} index_1"), numbers(loads, f"{label} index_2")
    for axis, name in ((slews, "index_1"), (loads, "index_2")):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise LibertyError(f"{label}: {name} does not rise through two values or more")
    found = [numbers(row, f"{label} values") for row in rows[0]] if len(rows) == 1 else []
    if len(found) != len(slews) or any(len(row) != len(loads) for row in found):
        raise LibertyError(f"{label}: values are not a table of {len(slews)} x {len(loads)}")
    return Table(slews, loads, np.array(found, dtype=float))


def _cell(group, templates, label):
    name = group.names[0] if len(group.names) == 1 else None
    if not name:
        raise LibertyError(f"{label}: a cell group without one name")
    capacitance, arcs = {}, []
    for pin in group.all("pin"):
        where = f"{label}, {name}/{' '.join(pin.names)}"
        direction = pin.simple.get("direction")
        if direction == "input":
            # each edge's own capacitance where the pin gives one, as OpenSTA takes it
            found = {sense: pin.simple.get(f"{sense}_capacitance", pin.simple.get("capacitance")) for sense in SENSES}
            if None in found.values():
                raise LibertyError(f"{where}: an input pin needs its capacitance")
            capacitance[pin.names[0]] = {sense: numbers(text, where)[0] for sense, text in found.items()}
        elif direction == "output":
            for timing in pin.all("timing"):
                related = timing.simple.get("related_pin", "").strip('"')
                sense = timing.simple.get("timing_sense")
                if sense not in ("positive_unate", "negative_unate") or not related:
                    raise LibertyError(f"{where}: a timing group needs a related pin and a unate sense")
                tables = {}
                for table_name in TABLES:
                    found = timing.all(table_name)
                    if len(found) != 1:
                        raise LibertyError(f"{where}: {len(found)} {table_name} tables from {related}, not one")
                    tables[table_name] = _table(found[0], templates, f"{where} {table_name}")
                arcs.append(Arc(related, pin.names[0], sense, tables))
        else:
            raise LibertyError(f"{where}: direction {direction!r}")
    for arc in arcs:
        if arc.pin not in capacitance:
            raise LibertyError(f"{label}: {name} times {arc.pin}, which is no input pin")
    return Cell(name, capacitance, tuple(arcs))


def read(path):
    """{cell name: Cell} of one of our Liberty files, in ns and pF."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read the Liberty file ({error})") from None
    top = parse(text, str(path))
    if top.kind != "library":
        raise LibertyError(f"{path}: the file holds no library group")
    if top.simple.get("time_unit") != UNITS["time_unit"] or top.complex.get("capacitive_load_unit") != [UNITS["capacitive_load_unit"]]:
        raise LibertyError(f"{path}: time is not in ns or capacitance not in pF")
    templates = {}
    for template in top.all("lu_table_template"):
        templates[template.names[0]] = tuple(template.simple.get(f"variable_{k}") for k in (1, 2))
    cells = {}
    for group in top.all("cell"):
        cell = _cell(group, templates, str(path))
        if cell.name in cells:
            raise LibertyError(f"{path}: cell {cell.name} twice")
        cells[cell.name] = cell
    if not cells:
        raise LibertyError(f"{path}: no cell")
    return cells


def read_all(paths):
    """The cells of several files; a cell in two of them is refused."""
    found = {}
    for path in paths:
        for name, cell in read(path).items():
            if name in found:
                raise LibertyError(f"{path}: cell {name} is in another file too")
            found[name] = cell
    return found
