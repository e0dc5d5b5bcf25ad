"""Finished (cell, corner) results kept under a hash of what they depend on, so a cut run picks up where it stopped."""

import hashlib
import json
import math
import os
from pathlib import Path

import numpy as np

from .. import cells, spice
from ..timing import waveform
from . import bench, grid, kitcells, logic
from .bench import Point
from .logic import CharacterisationError

FORMAT = 1
GENERATOR = "agate_ladder.charact.cache"

# The result also depends on how the runs are measured and the tables refined, not only on the deck,
# so the source of those modules enters the key too; any edit there reruns every cell.
SOURCES = (Path(bench.__file__), Path(grid.__file__), Path(logic.__file__), Path(kitcells.__file__),
           Path(cells.__file__), Path(waveform.__file__), Path(spice.__file__),
           Path(__file__).with_name("tables.py"), Path(__file__))


def key(job, arcs, slews, loads, limits):
    """sha256 of the starting grid's deck as ngspice would run it (netlist, models, corner, step and
    tolerance, ngspice's version), of the refinement limits, and of the characteriser's source."""
    digest = hashlib.sha256()
    deck = bench.deck(job, [Point(arc, slew, load) for arc in arcs for slew in slews for load in loads], "cache key")
    digest.update(spice.deck_key(deck).encode())
    digest.update(json.dumps({"slews": list(slews), "loads": list(loads), "limits": limits}, sort_keys=True).encode())
    for path in SOURCES:
        digest.update(hashlib.sha256(path.read_bytes()).hexdigest().encode())
    return digest.hexdigest()


def path_of(folder, found):
    return Path(folder) / f"{found}.json"


def _error(error):
    return {"pin": error.pin, "table": error.table, "slew": error.slew, "load": error.load,
            "simulated": error.simulated, "interpolated": error.interpolated}


def payload(result):
    return {
        "cell": result.cell, "corner_name": result.corner_name,
        "corner": [result.corner.variant, result.corner.temperature_c, result.corner.process, result.corner.vdd],
        "slews": list(result.slews), "loads": list(result.loads),
        "tables": {pin: {name: np.asarray(values, dtype=float).tolist() for name, values in tables.items()}
                   for pin, tables in result.tables.items()},
        "capacitance": {pin: list(values) for pin, values in result.capacitance.items()},
        "leakage": [[when, value] for when, value in result.leakage],
        "worst": _error(result.worst), "past": [_error(error) for error in result.past],
        "rounds": result.rounds, "limited": result.limited, "run_seconds": list(result.run_seconds),
        "seconds": result.seconds,
        "retried": [[run, point.arc.pin, point.slew, point.load] for run, point in result.retried],
    }


def _digest(data):
    return hashlib.sha256(json.dumps(data, sort_keys=True).encode()).hexdigest()


def write(folder, found, result):
    """The entry is written under a temporary name first, so that a cut run never leaves half of one."""
    path = path_of(folder, found)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = payload(result)
    text = json.dumps({"generator": GENERATOR, "format": FORMAT, "key": found, "digest": _digest(data),
                       "result": data}, sort_keys=True)
    partial = path.with_name(f"{path.stem}.{os.getpid()}.{id(result)}.partial")
    partial.write_text(text)
    partial.replace(path)
    return path


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _axis(values, what):
    if not isinstance(values, list) or len(values) < 2:
        raise ValueError(f"{what} is not a list of at least two values")
    axis = tuple(_number(value, what) for value in values)
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"{what} does not increase")
    return axis


def _midpoint(data, pins):
    if data["pin"] not in pins or data["table"] not in grid.TIMING_TABLES:
        raise ValueError(f"midpoint error of pin {data['pin']!r}, table {data['table']!r}")
    return grid.MidpointError(data["pin"], data["table"], *(_number(data[name], name) for name in
                                                            ("slew", "load", "simulated", "interpolated")))


def read(folder, found, job, arcs, slews, loads, result_type):
    """The stored result of this key, or None when there is none. An entry that does not read fails."""
    path = path_of(folder, found)
    if not path.is_file():
        return None
    try:
        stored = json.loads(path.read_text())
        if stored.get("format") != FORMAT or stored.get("key") != found:
            raise ValueError("its format or key is not this one")
        data = stored["result"]
        if stored.get("digest") != _digest(data):
            raise ValueError("its digest does not match its content")
        return _result(data, job, arcs, slews, loads, result_type)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError,
            IndexError) as error:
        raise CharacterisationError(f"{path}: cached result of {job.label} does not read ({error}); "
                                    "delete it to characterise the cell again") from None


def _result(data, job, arcs, slews, loads, result_type):
    pins = [arc.pin for arc in arcs]
    corner = job.corner
    if (data["cell"], data["corner_name"]) != (job.cell, job.corner_name):
        raise ValueError(f"it holds {data['cell']} at {data['corner_name']}")
    if data["corner"] != [corner.variant, corner.temperature_c, corner.process, corner.vdd]:
        raise ValueError(f"it holds the corner {data['corner']}")
    stored_slews, stored_loads = _axis(data["slews"], "slews"), _axis(data["loads"], "loads")
    if (stored_slews[0], stored_slews[-1], stored_loads[0], stored_loads[-1]) != (slews[0], slews[-1],
                                                                                  loads[0], loads[-1]):
        raise ValueError("its axes do not reach the ends asked for")

    tables = {}
    if sorted(data["tables"]) != sorted(pins):
        raise ValueError(f"it holds tables of pins {sorted(data['tables'])}")
    for pin in pins:
        names = grid.TIMING_TABLES + grid.POWER_TABLES
        if sorted(data["tables"][pin]) != sorted(names):
            raise ValueError(f"pin {pin} holds the tables {sorted(data['tables'][pin])}")
        tables[pin] = {}
        for name in names:
            values = np.array(data["tables"][pin][name], dtype=float)
            if values.shape != (len(stored_slews), len(stored_loads)) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} of pin {pin} is not a finite table of {len(stored_slews)} x {len(stored_loads)}")
            tables[pin][name] = values

    if sorted(data["capacitance"]) != sorted(pins):
        raise ValueError(f"it holds capacitances of pins {sorted(data['capacitance'])}")
    capacitance = {}
    for pin in pins:
        rise, fall = (_number(value, f"capacitance of {pin}") for value in data["capacitance"][pin])
        if not (rise > 0 and fall > 0):
            raise ValueError(f"capacitance of {pin} is not positive")
        capacitance[pin] = (rise, fall)
    states = [state.when for state in logic.leakage_states(job.cell)]
    if [when for when, _ in data["leakage"]] != states:
        raise ValueError(f"leakage states {[when for when, _ in data['leakage']]}, not {states}")
    leakage = tuple((when, _number(value, f"leakage when {when}")) for when, value in data["leakage"])

    rounds, limited = data["rounds"], data["limited"]
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 0 or not isinstance(limited, str):
        raise ValueError(f"rounds {rounds!r} or stop {limited!r}")
    by_pin = {arc.pin: arc for arc in arcs}
    retried = tuple((int(run), Point(by_pin[pin], _number(slew, "slew"), _number(load, "load")))
                    for run, pin, slew, load in data["retried"])
    return result_type(
        cell=job.cell, corner_name=job.corner_name, corner=corner, function=logic.function(job.cell), arcs=arcs,
        slews=stored_slews, loads=stored_loads, tables=tables, capacitance=capacitance, leakage=leakage,
        worst=_midpoint(data["worst"], pins), past=tuple(_midpoint(error, pins) for error in data["past"]),
        rounds=rounds, run_seconds=tuple(_number(value, "run time") for value in data["run_seconds"]),
        seconds=_number(data["seconds"], "time"), retried=retried, limited=limited, cached=True)
