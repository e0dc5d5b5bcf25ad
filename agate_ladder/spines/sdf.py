"""SDF of a chain of cells: the IOPATH delays of each instance, from its Liberty tables at the slews and loads of the chain."""

from dataclasses import dataclass
from pathlib import Path

from .. import __version__
from .liberty import SENSES, LibertyError

PROGRAM = "agate_ladder.spines.sdf"


class SdfError(Exception):
    """A chain or corner that gives no SDF."""


@dataclass(frozen=True)
class Stage:
    """One cell instance of a chain, timed from one input pin to its output."""

    instance: str
    cell: str
    pin: str
    output: str


@dataclass(frozen=True)
class Delay:
    """One stage's delay for one sense of its output, with the lookup that gave it, in ns and pF."""

    stage: Stage
    sense: str
    input_slew_ns: float
    load_pf: float
    delay_ns: float
    slew_ns: float


def chain_delays(stages, cells, input_slew_ns, output_load_pf):
    """Each stage's delays, the input edge's slew carried through the chain. The load of a stage is
    the next stage's pin capacitance of the same edge, and the last stage's is the output load."""
    if not stages:
        raise SdfError("no stage to time")
    slews = {sense: input_slew_ns for sense in SENSES}
    found = []
    for k, stage in enumerate(stages):
        if stage.cell not in cells:
            raise SdfError(f"{stage.instance}: no Liberty cell {stage.cell}")
        arc = cells[stage.cell].arc(stage.pin, stage.output)
        following = stages[k + 1] if k + 1 < len(stages) else None
        if following is not None and (following.cell not in cells or following.pin not in cells[following.cell].capacitance):
            raise SdfError(f"{following.instance}: no input pin {following.pin} of {following.cell} in Liberty")
        carried = {}
        for input_sense in SENSES:
            sense = arc.output_sense(input_sense)
            load = cells[following.cell].capacitance[following.pin][sense] if following else output_load_pf
            label = f"{stage.instance} ({stage.cell}) {stage.pin} to {stage.output}, {stage.output} {sense}"
            try:
                delay = arc.tables[f"cell_{sense}"].lookup(slews[input_sense], load, label)
                slew = arc.tables[f"{sense}_transition"].lookup(slews[input_sense], load, label)
            except LibertyError as error:
                raise SdfError(str(error)) from None
            found.append(Delay(stage, sense, slews[input_sense], load, delay, slew))
            carried[sense] = slew
        slews = carried
    return found


def _triple(value):
    return f"({value:.6f}:{value:.6f}:{value:.6f})"


def sdf_text(design, delays, corner):
    """SDF 3.0 in ns with one CELL a stage and its IOPATH rise and fall delays; corner is a flow.Corner."""
    by_stage = {}
    for delay in delays:
        by_stage.setdefault(delay.stage, {})
        if delay.sense in by_stage[delay.stage]:
            raise SdfError(f"{delay.stage.instance}: two {delay.sense} delays")
        by_stage[delay.stage][delay.sense] = delay.delay_ns
    instances = [stage.instance for stage in by_stage]
    if len(set(instances)) != len(instances):
        raise SdfError(f"instances repeat: {', '.join(instances)}")
    lines = ["(DELAYFILE",
             '  (SDFVERSION "3.0")',
             f'  (DESIGN "{design}")',
             '  (VENDOR "agate-ladder")',
             f'  (PROGRAM "{PROGRAM}")',
             f'  (VERSION "{__version__}")',
             "  (DIVIDER /)",
             f"  (VOLTAGE {corner.vdd:g}:{corner.vdd:g}:{corner.vdd:g})",
             f'  (PROCESS "{corner.process}")',
             f"  (TEMPERATURE {corner.temperature_c:g}:{corner.temperature_c:g}:{corner.temperature_c:g})",
             "  (TIMESCALE 1ns)"]
    for stage, senses in by_stage.items():
        missing = [sense for sense in SENSES if sense not in senses]
        if missing:
            raise SdfError(f"{stage.instance}: no {' or '.join(missing)} delay")
        lines += ["  (CELL",
                  f'    (CELLTYPE "{stage.cell}")',
                  f"    (INSTANCE {stage.instance})",
                  "    (DELAY",
                  "      (ABSOLUTE",
                  f"        (IOPATH {stage.pin} {stage.output} {_triple(senses['rise'])} {_triple(senses['fall'])})",
                  "      )",
                  "    )",
                  "  )"]
    return "\n".join(lines + [")"]) + "\n"


def write(path, design, delays, corner):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sdf_text(design, delays, corner))
    return path
