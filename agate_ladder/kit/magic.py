"""Reader for the metal values in the extract section of a Magic tech file."""

import math
import re
from dataclasses import dataclass

from .records import LAYERS, VARIANTS, KitError, read_text

STYLE = "ngspice"
MAGIC_VARIANTS = {"nominal": "()", "hrhc": "(hrhc)", "lrlc": "(lrlc)"}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


@dataclass(frozen=True)
class MagicLine:
    path: str
    number: int
    keyword: str
    arguments: tuple
    variants: frozenset | None

    def where(self):
        return f"{self.path}:{self.number}"


@dataclass(frozen=True)
class ExtractStyle:
    path: str
    name: str
    variants: tuple
    lines: tuple


def magic_type(layer):
    return "allm" + layer.removeprefix("met")


def magic_plane(layer):
    return "metal" + layer.removeprefix("met")


def parse_number(text, where, layer, quantity):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise KitError(f"{where}: {layer} {quantity}: '{text}' is not a number")
    return float(text)


def logical_lines(path):
    text = read_text(path, "Magic tech file")

    # Join continuations
    pending, start = "", 0
    for number, raw in enumerate(text.splitlines(), start=1):
        content = raw.split("#", 1)[0].rstrip()
        if not pending:
            start = number
        if content.endswith("\\"):
            pending += content[:-1] + " "
            continue
        yield start, (pending + content).split()
        pending = ""
    if pending:
        yield start, pending.split()


def variant_list(words, where):
    names = [name for name in "".join(words).split(",") if name]
    if not names:
        raise KitError(f"{where}: empty variant list")
    return names


def read_extract_style(path, style=STYLE):
    """The lines of one style of the extract section, each tagged with the variants it applies to."""
    path = str(path)
    lines = logical_lines(path)

    # Extract section
    for _, words in lines:
        if words == ["extract"]:
            break
    else:
        raise KitError(f"{path}: no extract section")

    # Style lines
    name, declared, scope, found, closed = None, (), None, [], False
    seen_style = False
    for number, words in lines:
        if not words:
            continue
        where = f"{path}:{number}"
        if words == ["end"]:
            closed = True
            break
        keyword, arguments = words[0], words[1:]
        if keyword == "style":
            name = arguments[0] if arguments else None
            scope = None
            if name != style:
                continue
            if seen_style:
                raise KitError(f"{where}: extract style {style} is defined twice")
            seen_style = True
            if len(arguments) == 1:
                declared = ("()",)
            elif arguments[1] == "variants" and len(arguments) > 2:
                declared = tuple(variant_list(arguments[2:], where))
            else:
                raise KitError(f"{where}: cannot parse style line '{' '.join(words)}'")
            continue
        if name != style:
            continue
        if keyword == "variants":
            if arguments == ["*"]:
                scope = None
                continue
            names = variant_list(arguments, where)
            unknown = [variant for variant in names if variant not in declared]
            if unknown:
                raise KitError(f"{where}: variants {','.join(unknown)} not declared by style {style}")
            scope = frozenset(names)
            continue
        found.append(MagicLine(path, number, keyword, tuple(arguments), scope))

    if not closed:
        raise KitError(f"{path}: extract section has no closing 'end'")
    if not seen_style:
        raise KitError(f"{path}: extract section has no style {style}")
    return ExtractStyle(path, style, declared, tuple(found))


def applies(line, magic_variant):
    return line.variants is None or magic_variant in line.variants


def type_matches(types, layer):
    return types == magic_type(layer) or types == f"({magic_type(layer)})"


def layer_lines(style, keyword, layer, magic_variant):
    """Lines of one keyword that name exactly the layer's Magic type."""
    selected = []
    for line in style.lines:
        if line.keyword != keyword or not line.arguments or not applies(line, magic_variant):
            continue
        types, _, plane = line.arguments[0].partition("/")
        if not type_matches(types, layer):
            continue
        if keyword in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            plane = line.arguments[1] if len(line.arguments) > 1 else ""
        if keyword != "height" and plane != magic_plane(layer):
            raise KitError(f"{line.where()}: {layer} {keyword} on plane '{plane}', expected {magic_plane(layer)}")
        selected.append(line)
    return selected


def single_line(style, keyword, layer, variant, counts):
    magic_variant = MAGIC_VARIANTS[variant]
    lines = layer_lines(style, keyword, layer, magic_variant)
    if not lines:
        raise KitError(
            f"{style.path}: {layer}: no '{keyword} {magic_type(layer)}' line "
            f"for variant {magic_variant} in extract style {style.name}"
        )
    if len(lines) > 1:
        numbers = ", ".join(str(line.number) for line in lines)
        raise KitError(f"{style.path}: {layer}: '{keyword}' given twice for variant {magic_variant} (lines {numbers})")
    line = lines[0]
    if len(line.arguments) not in counts:
        text = " ".join(line.arguments)
        raise KitError(f"{line.where()}: {layer}: unexpected number of fields in '{keyword} {text}'")
    return line


def positive(value, line, layer, quantity, allow_zero=False):
    if value < 0 or (value == 0 and not allow_zero):
        raise KitError(f"{line.where()}: {layer} {quantity} is {value:g}, expected a positive value")
    return value


def check_units(style, variant):
    magic_variant = MAGIC_VARIANTS[variant]
    units = [line for line in style.lines if line.keyword == "units" and applies(line, magic_variant)]

    # Without "units microns" Magic reads the capacitances per lambda, not per µm.
    if [line.arguments for line in units] != [("microns",)]:
        raise KitError(f"{style.path}: style {style.name} variant {magic_variant} does not set 'units microns'")


def magic_layer(style, layer, variant):
    """Field values of one metal layer and variant, in the units of LayerRecord."""
    if variant not in VARIANTS:
        raise KitError(f"unknown variant '{variant}', expected one of {', '.join(VARIANTS)}")
    if layer not in LAYERS:
        raise KitError(f"unknown layer '{layer}', expected one of {', '.join(LAYERS)}")
    if MAGIC_VARIANTS[variant] not in style.variants:
        raise KitError(f"{style.path}: extract style {style.name} has no variant {MAGIC_VARIANTS[variant]}")
    check_units(style, variant)

    def number(line, index, quantity):
        return parse_number(line.arguments[index], line.where(), layer, quantity)

    # Heights
    height = single_line(style, "height", layer, variant, (3,))
    height_um = positive(number(height, 1, "height"), height, layer, "height")
    thickness_um = positive(number(height, 2, "thickness"), height, layer, "thickness")

    # Sheet resistance in milliohm per square
    resist = single_line(style, "resist", layer, variant, (2, 3))
    sheet_ohm = positive(number(resist, 1, "sheet resistance"), resist, layer, "sheet resistance") / 1000.0

    # Capacitances
    area = single_line(style, "defaultareacap", layer, variant, (3,))
    area_cap = positive(number(area, 2, "area capacitance"), area, layer, "area capacitance")
    perimeter = single_line(style, "defaultperimeter", layer, variant, (3,))
    perimeter_cap = positive(number(perimeter, 2, "perimeter capacitance"), perimeter, layer, "perimeter capacitance")
    sidewall = single_line(style, "defaultsidewall", layer, variant, (3, 4))
    sidewall_af = positive(number(sidewall, 2, "sidewall capacitance"), sidewall, layer, "sidewall capacitance")
    offset_um = 0.0
    if len(sidewall.arguments) == 4:
        offset = number(sidewall, 3, "sidewall offset")
        offset_um = positive(offset, sidewall, layer, "sidewall offset", allow_zero=True)

    return {
        "height_um": height_um,
        "thickness_um": thickness_um,
        "sheet_ohm": sheet_ohm,
        "area_cap_af_per_um2": area_cap,
        "perimeter_cap_af_per_um": perimeter_cap,
        "sidewall_af": sidewall_af,
        "sidewall_offset_um": offset_um,
    }
