"""Routing layer values from a technology LEF, and their comparison with Magic."""

import re
from dataclasses import dataclass

from .magic import parse_number
from .records import LAYERS, KitError, read_text

TOKEN = re.compile(r'"[^"]*"|#[^\n]*|;|[^\s;"#]+')
NAMED_BLOCKS = ("VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE", "ARRAY")
KEYWORD_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING", "NOISETABLE", "CORRECTIONTABLE")
LIMIT_PERCENT = 10.0

# LEF statement, LayerRecord field and factor from LEF units to LayerRecord units
COMPARED = (
    (("RESISTANCE", "RPERSQ"), "sheet_ohm", 1.0),
    (("CAPACITANCE", "CPERSQDIST"), "area_cap_af_per_um2", 1e6),
    (("EDGECAPACITANCE",), "perimeter_cap_af_per_um", 1e6),
    (("THICKNESS",), "thickness_um", 1.0),
)


@dataclass(frozen=True)
class LefLayer:
    path: str
    name: str
    line: int
    statements: tuple

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def matching(self, keywords):
        return [(line, words) for line, words in self.statements if tuple(words[: len(keywords)]) == keywords]

    def value(self, keywords):
        """The number of the one statement `keywords value ;`."""
        label = " ".join(keywords)
        found = self.matching(keywords)
        if not found:
            raise KitError(f"{self.where()}: {self.name}: LAYER block has no {label} statement")
        if len(found) > 1:
            numbers = ", ".join(str(line) for line, _ in found)
            raise KitError(f"{self.path}: {self.name}: {label} given more than once (lines {numbers})")
        line, words = found[0]
        if len(words) != len(keywords) + 1:
            raise KitError(f"{self.where(line)}: {self.name}: cannot parse '{' '.join(words)} ;'")
        return parse_number(words[-1], self.where(line), self.name, label)

    def min_width(self):
        return self.value(("WIDTH",))

    def min_spacing(self):
        """Spacing of minimum-width wires: the plain SPACING, or the first entry of the SPACINGTABLE."""
        candidates = []
        for line, words in self.matching(("SPACING",)):
            if len(words) == 2:
                candidates.append((line, parse_number(words[1], self.where(line), self.name, "SPACING")))

        tables = self.matching(("SPACINGTABLE", "PARALLELRUNLENGTH"))
        if len(tables) > 1:
            raise KitError(f"{self.where()}: {self.name}: more than one PARALLELRUNLENGTH spacing table")
        for line, words in tables:
            if "WIDTH" not in words or len(words) < words.index("WIDTH") + 3:
                raise KitError(f"{self.where(line)}: {self.name}: SPACINGTABLE has no WIDTH row")
            row, where = words.index("WIDTH"), self.where(line)
            if parse_number(words[row + 1], where, self.name, "SPACINGTABLE WIDTH") != 0:
                raise KitError(f"{where}: {self.name}: first SPACINGTABLE row is WIDTH {words[row + 1]}, expected WIDTH 0")
            candidates.append((line, parse_number(words[row + 2], where, self.name, "SPACINGTABLE spacing")))

        if not candidates:
            raise KitError(f"{self.where()}: {self.name}: LAYER block has no SPACING or SPACINGTABLE")
        values = {value for _, value in candidates}
        if len(values) > 1:
            numbers = ", ".join(f"{value:g} (line {line})" for line, value in candidates)
            raise KitError(f"{self.path}: {self.name}: minimum spacings disagree: {numbers}")
        return candidates[0][1]


def tokens(path):
    text = read_text(path, "LEF file")

    line, position = 1, 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", position, match.start())
        position = match.start()
        if not match.group().startswith("#"):
            yield line, match.group()


def read_lef(path):
    """The LAYER blocks of a LEF file by name, each as a list of statements."""
    path = str(path)
    words = list(tokens(path))
    layers = {}

    def end_of(index, name):
        for j in range(index, len(words) - 1):
            if words[j][1] == "END" and words[j + 1][1] == name:
                return j
        raise KitError(f"{path}:{words[index - 1][0]}: block {name} has no END {name}")

    def statement_end(index):
        for j in range(index, len(words)):
            if words[j][1] == ";":
                return j
        raise KitError(f"{path}:{words[index][0]}: statement '{words[index][1]}' has no closing ';'")

    i = 0
    while i < len(words):
        line, word = words[i]
        following = words[i + 1][1] if i + 1 < len(words) else None
        if word == "END" and following == "LIBRARY":
            break
        if word == "LAYER" and following not in (None, ";"):
            end = end_of(i + 2, following)
            if following in layers:
                raise KitError(f"{path}:{line}: LAYER {following} defined twice")
            layers[following] = LefLayer(path, following, line, split_statements(words[i + 2 : end], path))
            i = end + 2
        elif word in NAMED_BLOCKS and following is not None:
            i = end_of(i + 2, following) + 2
        elif word in KEYWORD_BLOCKS and following != ";":
            i = end_of(i + 1, word) + 2
        else:
            i = statement_end(i) + 1
    else:
        raise KitError(f"{path}:{words[-1][0] if words else 1}: file ends without END LIBRARY")
    return layers


def split_statements(words, path):
    statements, current = [], []
    for line, word in words:
        if word == ";":
            if current:
                statements.append((current[0][0], [text for _, text in current]))
            current = []
        else:
            current.append((line, word))
    if current:
        raise KitError(f"{path}:{current[0][0]}: statement '{current[0][1]}' has no closing ';' before END")
    return tuple(statements)


def lef_layer(layers, name, path):
    if name not in layers:
        raise KitError(f"{path}: {name}: no LAYER {name} block")
    return layers[name]


@dataclass(frozen=True)
class LefDifference:
    layer: str
    quantity: str
    magic: float
    lef: float
    percent: float


def lef_differences(records, lef_file):
    """Nominal Magic values against the LEF's RPERSQ, CPERSQDIST, EDGECAPACITANCE and THICKNESS."""
    layers = read_lef(lef_file)
    differences = []
    for name in LAYERS:
        if name not in records:
            raise KitError(f"{name}: no Magic record to compare with {lef_file}")
        record = records[name]
        if record.variant != "nominal":
            raise KitError(f"{name}: the LEF holds nominal values, got variant {record.variant}")
        block = lef_layer(layers, name, lef_file)
        for keywords, field, factor in COMPARED:
            magic = getattr(record, field)
            lef = block.value(keywords) * factor
            if lef == 0:
                raise KitError(f"{block.where()}: {name}: {' '.join(keywords)} is zero")
            differences.append(LefDifference(name, field, magic, lef, 100.0 * (magic - lef) / lef))
    return differences


def check_lef(differences):
    failures = [row for row in differences if abs(row.percent) > LIMIT_PERCENT]
    if failures:
        rows = "; ".join(
            f"{row.layer} {row.quantity}: Magic {row.magic:g}, LEF {row.lef:g} ({row.percent:+.2f} %)"
            for row in failures
        )
        raise KitError(f"Magic and LEF differ by more than {LIMIT_PERCENT:g} %: {rows}")


def format_lef_differences(differences):
    header = f"{'layer':<6} {'quantity':<24} {'magic':>10} {'lef':>10} {'percent':>8}"
    rows = [
        f"{row.layer:<6} {row.quantity:<24} {row.magic:>10.4g} {row.lef:>10.4g} {row.percent:>+8.2f}"
        for row in differences
    ]
    return "\n".join([header, *rows])
