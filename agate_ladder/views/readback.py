"""Written ladder subcircuits read back from their text, cell by cell, against the extracted cell."""

import math
import numbers
import re
from dataclasses import dataclass

from . import ladder

# worst relative difference of any element or DC total
LIMIT = 1e-9

FORMS = ("pi", "paper")
TOPOLOGY_TAGS = {"I": "type1", "II": "type2"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}

_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)
_NAME = re.compile(r"agate_ladder_([a-z0-9]+)_w([0-9p]+)_l([0-9p]+)_(type1|type2)_n([0-9]+)(_paper)?", re.I)
_INNER = re.compile(r"([nstc])([0-9]+)")
# ngspice ties these to node 0 even inside a subcircuit
_GLOBAL_GROUND = ("0", "gnd")


class ReadbackError(Exception):
    """A written ladder that cannot be read back as the ladder that it should hold."""


@dataclass(frozen=True)
class Element:
    name: str
    kind: str           # R, L or C
    nodes: frozenset
    value: float
    line: int


@dataclass(frozen=True)
class Netlist:
    name: str
    pins: tuple         # near end, far end, reference
    elements: tuple


@dataclass(frozen=True)
class Readback:
    """Relative differences of one written ladder from the cell and totals that it should hold."""

    name: str
    elements: int
    worst: float
    worst_at: str
    resistance: float   # series DC resistance against R_l l
    capacitance: float  # sum of C1 against C_l l

    def summary(self):
        worst = f"worst {self.worst:.3g} at {self.worst_at}" if self.worst > 0 else "every value exact"
        return (f"{self.name} read back, {self.elements} elements: {worst}, "
                f"DC resistance {self.resistance:.3g}, C1 total {self.capacitance:.3g}")


def value(text, where=""):
    """A SPICE number with an optional scale suffix, and nothing after it."""
    found = _VALUE.fullmatch(text)
    if not found:
        raise ReadbackError(f"{where}value {text!r} is not a SPICE number")
    number = float(found.group(1))
    if found.group(2):
        number *= SCALES[found.group(2).lower()]
    if not (math.isfinite(number) and number > 0):
        raise ReadbackError(f"{where}value {text!r} is not positive and finite")
    return number


def read(text):
    """The one .subckt of a written ladder: its name, three pins and two-terminal R, L and C elements."""
    name, pins, elements, names, closed = None, None, [], set(), False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        where = f"line {number}: "
        words = line.split()
        keyword = words[0].lower()
        if closed:
            raise ReadbackError(f"{where}{line!r} follows .ends")

        if keyword == ".subckt":
            if name is not None:
                raise ReadbackError(f"{where}a second .subckt")
            if len(words) != 5:
                raise ReadbackError(f"{where}{line!r} is not '.subckt name near far ref'")
            name, pins = words[1], tuple(word.lower() for word in words[2:])
            if len(set(pins)) != 3 or set(pins) & set(_GLOBAL_GROUND):
                raise ReadbackError(f"{where}pins {' '.join(pins)} are not three separate local nodes")
            continue
        if keyword == ".ends":
            if name is None or len(words) > 2 or (len(words) == 2 and words[1].lower() != name.lower()):
                raise ReadbackError(f"{where}{line!r} does not close a .subckt")
            closed = True
            continue
        if name is None:
            raise ReadbackError(f"{where}{line!r} stands outside the .subckt")

        kind = keyword[0].upper()
        if kind not in "RLC" or len(words) != 4:
            raise ReadbackError(f"{where}{line!r} is not an R, L or C element 'name node node value'")
        if keyword in names:
            raise ReadbackError(f"{where}element {words[0]} is named twice")
        names.add(keyword)
        nodes = frozenset(node.lower() for node in words[1:3])
        if len(nodes) != 2:
            raise ReadbackError(f"{where}{words[0]} has both ends on node {words[1]}")
        if nodes & set(_GLOBAL_GROUND):
            raise ReadbackError(f"{where}{words[0]} reaches the global node 0")
        elements.append(Element(words[0], kind, nodes, value(words[3], f"{where}{words[0]} "), number))

    if name is None or not closed:
        raise ReadbackError("the text holds no complete .subckt ... .ends")
    if not elements:
        raise ReadbackError(f"{name} holds no element")
    return Netlist(name, pins, tuple(elements))


# the ladder that the text should hold

@dataclass(frozen=True)
class _Expected:
    role: str           # R1, L1, R2, L2, C1, C2 or RG2
    index: int
    kind: str
    nodes: frozenset
    value: float        # ohm, H, F; siemens for RG2, which is compared as a conductance


def _positive(number):
    return (not isinstance(number, bool) and isinstance(number, numbers.Real)
            and math.isfinite(number) and number > 0)


def _per_metre(cell):
    names = ("r1", "l1", "c1", "c2", "g2") if cell.flat else ("r1", "l1", "r2", "l2", "c1", "c2", "g2")
    found = {}
    for key in names:
        number = getattr(cell, key, None)
        if not _positive(number):
            raise ReadbackError(f"the extracted cell's {key} is {number!r}, not positive and finite")
        found[key] = float(number)
    if cell.flat and (cell.r2 is not None or cell.l2 is not None):
        raise ReadbackError("a frequency-flat cell carries R2 or L2")
    return found


def _expected(cell, length_um, cells, form, pins):
    """Every element by group: ('series', k) for cell k, ('shunt', j) for the shunt at junction j.
    Junction 0 is the near pin, junction N the far pin, and n1 to n(N-1) lie between cells."""
    per_metre = _per_metre(cell)
    cell_m = length_um * 1e-6 / cells
    near, far, ref = pins

    def junction(j):
        return near if j == 0 else far if j == cells else f"n{j}"

    groups = {}
    for k in range(1, cells + 1):
        start, end, middle, tail = junction(k - 1), junction(k), f"s{k}", f"t{k}"
        if cell.flat:
            layout = [("R1", "R", start, middle), ("L1", "L", middle, end)]
        elif cell.topology == "I":
            layout = [("L1", "L", start, middle), ("R1", "R", middle, end),
                      ("R2", "R", middle, tail), ("L2", "L", tail, end)]
        else:
            layout = [("R1", "R", start, middle), ("L1", "L", middle, end),
                      ("R2", "R", middle, tail), ("L2", "L", tail, end)]
        groups[("series", k)] = [_Expected(role, k, kind, frozenset((a, b)), per_metre[role.lower()] * cell_m)
                                 for role, kind, a, b in layout]

    # pi cells put half a shunt at each end, and two halves meet at every inner junction
    if form == "pi":
        shares = {j: 0.5 if j in (0, cells) else 1.0 for j in range(cells + 1)}
    else:
        shares = {j: 1.0 for j in range(1, cells + 1)}
    for j, share in shares.items():
        node, inner = junction(j), f"c{j}"
        shunt_m = share * cell_m
        groups[("shunt", j)] = [_Expected("C1", j, "C", frozenset((node, inner)), per_metre["c1"] * shunt_m),
                                _Expected("C2", j, "C", frozenset((inner, ref)), per_metre["c2"] * shunt_m),
                                _Expected("RG2", j, "R", frozenset((inner, ref)), per_metre["g2"] * shunt_m)]
    return groups


def _group(element, cells, pins):
    """The cell or shunt that an element belongs to, from the names of its inner nodes."""
    owners = set()
    for node in element.nodes:
        if node in pins:
            continue
        found = _INNER.fullmatch(node)
        if not found:
            raise ReadbackError(f"line {element.line}: {element.name} reaches node {node}, which no ladder has")
        letter, index = found.group(1), int(found.group(2))
        if letter == "n":
            if not 0 < index < cells:
                raise ReadbackError(f"line {element.line}: {element.name} reaches n{index}, past the {cells} cells")
            continue
        if letter in "st":
            owners.add(("series", index))
        else:
            owners.add(("shunt", index))
    if len(owners) != 1:
        joined = " and ".join(f"{kind} {index}" for kind, index in sorted(owners)) or "no cell or shunt"
        raise ReadbackError(f"line {element.line}: {element.name} on {' '.join(sorted(element.nodes))} "
                            f"belongs to {joined}")
    return owners.pop()


def _check_name(netlist, layer, width_um, length_um, cells, topology, form):
    found = _NAME.fullmatch(netlist.name)
    if not found:
        raise ReadbackError(f"{netlist.name} is not the name of a written ladder")
    words = (found.group(1).lower(), float(found.group(2).replace("p", ".")), float(found.group(3).replace("p", ".")),
             found.group(4).lower(), int(found.group(5)), "paper" if found.group(6) else "pi")
    wanted = (layer.lower(), float(width_um), float(length_um), TOPOLOGY_TAGS[topology], cells, form)
    if words != wanted:
        raise ReadbackError(f"{netlist.name} names {words}, not the ladder {wanted}")


def _relative(found, expected):
    return abs(found - expected) / abs(expected)


def compare(text, cell, layer, width_um, length_um, cells, totals, form="pi"):
    """Read a written ladder back and return its worst relative difference from the extracted cell
    scaled to l/N, element by element, and from the DC totals (R_l l, C_l l). A missing, extra,
    misplaced or misnamed element, or a line that does not read, raises ReadbackError."""
    if form not in FORMS:
        raise ReadbackError(f"form {form!r} is neither pi nor paper")
    if getattr(cell, "topology", None) not in TOPOLOGY_TAGS:
        raise ReadbackError(f"topology {getattr(cell, 'topology', None)!r} is neither I nor II")
    if isinstance(cells, bool) or not isinstance(cells, numbers.Integral) or cells < 1:
        raise ReadbackError(f"cell count {cells!r} is not a positive whole number")
    cells = int(cells)
    if len(totals) != 2:
        raise ReadbackError(f"totals {totals!r} are not (R_l l, C_l l)")
    for label, number in (("length_um", length_um), ("DC resistance", totals[0]), ("total capacitance", totals[1])):
        if not _positive(number):
            raise ReadbackError(f"{label} {number!r} is not positive and finite")

    netlist = read(text)
    _check_name(netlist, layer, width_um, length_um, cells, cell.topology, form)
    groups = _expected(cell, length_um, cells, form, netlist.pins)

    # elements into their cells and shunts by node names
    held = {}
    for element in netlist.elements:
        key = _group(element, cells, netlist.pins)
        if key not in groups:
            raise ReadbackError(f"line {element.line}: {element.name} belongs to {key[0]} {key[1]}, "
                                f"which a ladder of {cells} {form} cells does not have")
        held.setdefault(key, []).append(element)

    errors, values = [], {}
    for key, expected in groups.items():
        by_place = {}
        for element in held.get(key, []):
            place = (element.kind, element.nodes)
            if place in by_place:
                raise ReadbackError(f"line {element.line}: {element.name} lies beside {by_place[place].name} "
                                    f"on the same nodes")
            by_place[place] = element
        for wanted in expected:
            place = (wanted.kind, wanted.nodes)
            element = by_place.pop(place, None)
            if element is None:
                raise ReadbackError(f"{netlist.name}: {key[0]} {key[1]} has no {wanted.role} "
                                    f"({wanted.kind} between {' and '.join(sorted(wanted.nodes))})")
            if element.name.lower() != f"{wanted.role}_{wanted.index}".lower():
                raise ReadbackError(f"line {element.line}: {element.name} stands where {wanted.role}_{wanted.index} should")
            found = 1 / element.value if wanted.role == "RG2" else element.value
            errors.append((_relative(found, wanted.value), element.name))
            values[(wanted.role, wanted.index)] = element.value
        for element in by_place.values():
            raise ReadbackError(f"line {element.line}: {element.name} on {' '.join(sorted(element.nodes))} "
                                f"is not an element of {key[0]} {key[1]}")

    # DC totals: inductors shorted, so R1 || R2 in a Type-I cell and R1 alone otherwise
    resistance = 0.0
    for k in range(1, cells + 1):
        first = values[("R1", k)]
        if cell.topology == "I" and not cell.flat:
            second = values[("R2", k)]
            resistance += first * second / (first + second)
        else:
            resistance += first
    capacitance = sum(number for (role, _), number in values.items() if role == "C1")
    resistance_error = _relative(resistance, totals[0])
    capacitance_error = _relative(capacitance, totals[1])
    errors += [(resistance_error, "the DC resistance"), (capacitance_error, "the C1 total")]

    worst, worst_at = max(errors, key=lambda item: item[0])
    return Readback(netlist.name, len(netlist.elements), worst, worst_at, resistance_error, capacitance_error)


# writing, with every ladder read back

@dataclass(frozen=True)
class WrittenLadder:
    name: str
    text: str
    resistance_ohm: float   # R_l l
    capacitance_f: float    # C_l l
    readback: Readback

    @property
    def error(self):
        return self.readback.worst


def write(cell, length_um, cells, layer, width_um, totals, form="pi", limit=LIMIT):
    """The ladder's subcircuit as the writer gives it, read back against the cell and the line's
    totals (R_l l, C_l l). Past the limit it raises, unless the limit is None, which leaves the
    judgement to the caller (a bench that prints the figure)."""
    if form not in FORMS:
        raise ReadbackError(f"form {form!r} is neither pi nor paper")
    writer = ladder.ladder_subcircuit if form == "pi" else ladder.paper_subcircuit
    text = writer(cell, length_um, cells, layer, width_um)
    found = compare(text, cell, layer, width_um, length_um, cells, totals, form)
    if limit is not None and not found.worst <= limit:
        raise ReadbackError(f"{found.name} does not read back as written: relative difference {found.worst:.3g} "
                            f"at {found.worst_at}, past {limit:g}")
    return WrittenLadder(found.name, text, float(totals[0]), float(totals[1]), found)
