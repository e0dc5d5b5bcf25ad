"""Temperature coefficients of the metal resistor models in the kit's SPICE library."""

import math
import re
from dataclasses import dataclass

from .magic import parse_number
from .records import LAYERS, KitError, read_text

MODEL_PREFIX = "sky130_fd_pr__res_generic_m"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")
BRACED_NAME = re.compile(r"\{\s*(\w+)\s*\}")

# keyword spellings of the two SPICE dialects the kit ships
COEFFICIENT_KEYS = {"tc1": ("tc1", "tc1r"), "tc2": ("tc2", "tc2r"), "tnom": ("tnom", "tref")}


@dataclass(frozen=True)
class TemperatureCoefficients:
    tc1: float
    tc2: float
    tnom_c: float
    where: str = ""

    def factor(self, temperature_c):
        """Resistance at the temperature over resistance at tnom."""
        if not math.isfinite(temperature_c):
            raise KitError(f"temperature {temperature_c!r} is not a number")
        delta = temperature_c - self.tnom_c
        return 1 + self.tc1 * delta + self.tc2 * delta * delta


def model_name(layer):
    return MODEL_PREFIX + layer.removeprefix("met")


def statements(path):
    """Logical lines of a SPICE file with '+' continuations joined, each with its first line number."""
    text = read_text(path, "SPICE model file")

    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        content = raw.split("$", 1)[0].rstrip()
        if not content.strip() or content.lstrip().startswith("*"):
            continue
        if content.lstrip().startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + content.lstrip()[1:])
        else:
            found.append((number, content.strip()))
    return found


def read_coefficients(path):
    """tc1, tc2 and tnom of the models sky130_fd_pr__res_generic_m1 to _m5, by layer."""
    path = str(path)
    parameters, models = {}, {}
    for number, text in statements(path):
        words = text.split(None, 1)
        keyword = words[0].lower()
        rest = words[1] if len(words) > 1 else ""
        if keyword == ".param":
            for name, value in ASSIGNMENT.findall(rest):
                parameters.setdefault(name.lower(), []).append((number, value))
        elif keyword == ".model":
            name = rest.split(None, 1)[0].lower() if rest else ""
            if name.startswith(MODEL_PREFIX):
                if name in models:
                    raise KitError(f"{path}:{number}: model {name} is defined twice (first at line {models[name][0]})")
                models[name] = (number, rest)

    def resolve(value, number, layer, label):
        braced = BRACED_NAME.fullmatch(value)
        if braced is None:
            return parse_number(value, f"{path}:{number}", layer, label)
        name = braced.group(1).lower()
        if name not in parameters:
            raise KitError(f"{path}:{number}: {layer} {label}: parameter {name} is not defined in the file")
        if len(parameters[name]) > 1:
            lines = ", ".join(str(line) for line, _ in parameters[name])
            raise KitError(f"{path}: {layer} {label}: parameter {name} is defined more than once (lines {lines})")
        line, text = parameters[name][0]
        return parse_number(text, f"{path}:{line}", layer, f"{label} ({name})")

    found = {}
    for layer in LAYERS:
        name = model_name(layer)
        if name not in models:
            raise KitError(f"{path}: {layer}: no .model {name}")
        number, rest = models[name]
        fields = {key.lower(): value for key, value in ASSIGNMENT.findall(rest)}
        values = {}
        for label, spellings in COEFFICIENT_KEYS.items():
            present = [key for key in spellings if key in fields]
            if len(present) != 1:
                raise KitError(f"{path}:{number}: {layer}: model {name} needs exactly one of {', '.join(spellings)}")
            values[label] = resolve(fields[present[0]], number, layer, label)
        found[layer] = TemperatureCoefficients(values["tc1"], values["tc2"], values["tnom"], f"{path}:{number}")
    return found
