"""Closed-form far-end delay of a driven distributed RC line, with the driver's own measured resistance."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import driven
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent.parent

# The committed tt sample of another run (the CI sample's main job). The main job reads the
# receiver's pin capacitance from its own Liberty, so only a test or check with no characterisation
# run of its own may read it from here.
TT_LIBRARY = ROOT / "lib" / "agate_drivers__tt_025C_1v80.lib"

# two lumped loads a decade apart, both far above the receiver's gate
LUMPED_LOADS_F = (0.2e-12, 2e-12)


@dataclass(frozen=True)
class DriverFit:
    """delay = intrinsic + ln 2 x resistance x load, on one edge of the driver's output."""

    sense: str
    resistance_ohm: float
    intrinsic_s: float


def lumped_load(capacitance_f):
    """A 'line' that is one capacitor, with near and far joined by a milliohm."""
    name = f"agate_lumped_{capacitance_f * 1e15:g}f".replace(".", "p")
    text = f".subckt {name} near far ref\nRjoin near far 1e-3\nCload near ref {capacitance_f!r}\n.ends {name}\n"
    return name, text


def fit_driver(driver, corner, folder, receiver_f, loads=LUMPED_LOADS_F):
    """The driver's resistance and intrinsic delay on each edge, from its delay into two lumped loads;
    the receiver's input capacitance is part of each load."""
    small, large = loads
    if not 0 < small < large:
        raise ValueError(f"lumped loads {loads} must be two rising positive values")
    runs = []
    for capacitance in loads:
        name, text = lumped_load(capacitance)
        runs.append(driven.DrivenLine(f"{capacitance * 1e12:g} pF behind {driver}", text, name, driver, 0.0, capacitance))
    first, second = driven.run(runs, corner, folder, f"{driver} into lumped loads")
    fits = []
    for near, far in zip(first, second, strict=True):
        if near.sense != far.sense:
            raise WaveformError(f"{driver}: a {near.sense} edge is fitted with a {far.sense} edge")
        resistance = (far.delay_s - near.delay_s) / (math.log(2) * (large - small))
        if not resistance > 0:
            raise WaveformError(f"{driver}: the delay does not grow with the load ({near.delay_s:.4g} s, {far.delay_s:.4g} s)")
        fits.append(DriverFit(near.sense, resistance, near.delay_s - math.log(2) * resistance * (small + receiver_f)))
    return fits


def distributed_delay(resistance_ohm, capacitance_f, driver_ohm, receiver_f, intrinsic_s=0.0):
    """0.377 R C + 0.693 (R_d (C + C_L) + R C_L), after the driver's intrinsic delay."""
    values = (resistance_ohm, capacitance_f, driver_ohm, receiver_f)
    if not all(math.isfinite(value) and value >= 0 for value in values) or not math.isfinite(intrinsic_s):
        raise ValueError(f"the closed form needs finite, non-negative R, C, R_d and C_L, not {values}")
    return intrinsic_s + 0.377 * resistance_ohm * capacitance_f + math.log(2) * (
        driver_ohm * (capacitance_f + receiver_f) + resistance_ohm * receiver_f)


def pin_capacitance_f(cell, path, pin="A"):
    """A pin's capacitance from one of our Liberty files, in farads (the file's unit is pF)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read the Liberty file ({error})") from None
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        raise WaveformError(f"{path}: the capacitance unit is not 1 pF")
    body = re.search(rf"cell\s*\(\s*{re.escape(cell)}\s*\)\s*{{(.*?)\n  }}", text, re.S)
    block = body and re.search(rf"pin\s*\(\s*{re.escape(pin)}\s*\)\s*{{(.*?)\n    }}", body.group(1), re.S)
    value = block and re.search(r"^\s*capacitance\s*:\s*([-+0-9.eE]+)\s*;", block.group(1), re.M)
    if not value:
        raise WaveformError(f"{path}: no capacitance of pin {pin} of {cell}")
    try:
        found = float(value.group(1)) * 1e-12
    except ValueError:
        raise WaveformError(f"{path}: capacitance {value.group(1)!r} of {cell}/{pin} is not a number") from None
    if not found > 0:
        raise WaveformError(f"{path}: capacitance of {cell}/{pin} is {found!r}")
    return found
