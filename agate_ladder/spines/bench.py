"""The timed-path bench that signoff runs at each corner, on the main job's Liberty files and SDF."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import driven_bench, flow
from ..extract import cascade
from ..kit import read_kit
from . import macros, paths


def run(sample, corner_name, corner, rule_file, lib_folder, folder, workers=None, netlists=macros.NETLISTS):
    """The sampled spines of the sample at the bench's corner, with the committed cascade rule."""
    sampled, _ = macros.read_spines(sample)
    records, _ = read_kit(corner.variant, corner.temperature_c)
    sections = [line.section(records) for line in flow.read_sample(sample)]
    sections = [section for section in sections if any(spine.holds(section) for spine in sampled)]
    with ThreadPoolExecutor(max_workers=workers or len(sections) or 1) as pool:
        studies = list(pool.map(lambda section: driven_bench.prepare(section, corner_name, folder), sections))
    found = macros.macros(sampled, studies, {corner_name: corner}, cascade.read_rules(rule_file))[corner_name]
    return paths.time_corner(found, corner_name, corner, lib_folder, paths.sdf_path(netlists, corner), Path(folder))


def bench_corner(environment=os.environ, path=flow.CORNER_FILE):
    """The bench's corner, by the name that signoff sets, from the corners of signoff/lines.toml.

    signoff writes a corner's params into every deck of its arcs check, and ngspice cannot read the
    name of an RC variant there, so signoff/spines.toml gives its corners no rc. The variant comes
    from the corner of the same name, whose process, supply and temperature must be the ones set.
    """
    name = environment.get("SIGNOFF_CORNER")
    if not name:
        raise flow.FlowError("SIGNOFF_CORNER is not set: the timed-path bench takes its corner by name")
    corners = flow.read_corners(path)
    if name not in corners:
        raise flow.FlowError(f"SIGNOFF_CORNER is {name!r}, not one of the corners of {path} ({', '.join(corners)})")
    corner = corners[name]
    given = flow.bench_corner(dict(environment, SIGNOFF_RC=corner.variant))
    if (given.process, given.vdd, given.temperature_c) != (corner.process, corner.vdd, corner.temperature_c):
        raise flow.FlowError(f"corner {name} is {corner.process}, {corner.vdd:g} V and {corner.temperature_c:g} C in {path}, "
                             f"but signoff sets {given.process}, {given.vdd:g} V and {given.temperature_c:g} C")
    return name, corner
