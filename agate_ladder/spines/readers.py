"""OpenSTA on every SDF of sta/spine_top.v, and Yosys on the design with the spines' and the drivers' Liberty."""

import argparse
import json
import re
import sys
import tempfile
from collections import Counter
from pathlib import Path

from .. import cells, flow, readers
from ..charact.liberty import DRIVERS_LIBRARY, SPINES_LIBRARY
from ..charact.logic import SPINE_PREFIX, is_spine
from ..readers import ReaderError
from . import liberty, paths

SDF_SCRIPT = flow.ROOT / "sta" / "read_sdf.tcl"
YOSYS_SCRIPT = flow.ROOT / "synth" / "map_spines.tcl"
_SDF_NAME = re.compile(rf"^{paths.TOP}__(\w+)\.sdf$")
_ANNOTATED = re.compile(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.M)


def corner_libraries(sdf_file, lib_folder):
    """The drivers' and the spines' Liberty of the SDF's corner, by the condition in its name."""
    found = _SDF_NAME.match(Path(sdf_file).name)
    if not found:
        raise ReaderError(f"{sdf_file}: not named {paths.TOP}__CONDITION.sdf")
    return [Path(lib_folder) / f"{library}__{found.group(1)}.lib" for library in (DRIVERS_LIBRARY, SPINES_LIBRARY)]


def read_sdf(sdf_file, lib_folder, design=paths.SPINE_TOP):
    """OpenSTA reads one SDF with no warning, and it annotates every cell arc of the design."""
    libraries = readers.existing_files(corner_libraries(sdf_file, lib_folder))
    if not Path(sdf_file).is_file() or not Path(design).is_file():
        raise ReaderError(f"not found: {sdf_file if not Path(sdf_file).is_file() else design}")
    environment = readers.tool_environment(AGATE_LIBERTY=":".join(str(path) for path in libraries),
                                           AGATE_VERILOG=str(design), AGATE_TOP=paths.TOP, AGATE_SDF=str(sdf_file))
    output, seconds = readers.run("sta", ("sta", "-no_init", "-no_splash", "-exit", str(SDF_SCRIPT)), environment,
                                  str(sdf_file))
    counts = _ANNOTATED.findall(output)
    if len(counts) != 1:
        raise ReaderError(f"sta on {sdf_file}: no count of annotated cell arcs")
    total, annotated, missing = (int(value) for value in counts[0])
    if not total or missing or annotated != total:
        raise ReaderError(f"sta on {sdf_file}: {annotated} of {total} cell arcs annotated")
    return annotated, seconds


def map_with_yosys(lib_folder, condition, design=paths.SPINE_TOP):
    """Yosys maps the design with the macros kept as cells and the rest on the drivers' library; the
    netlist holds only our cells and every macro of the design."""
    drivers, spines = readers.existing_files([Path(lib_folder) / f"{library}__{condition}.lib"
                                              for library in (DRIVERS_LIBRARY, SPINES_LIBRARY)])
    wanted = Counter(re.findall(rf"^\s*({SPINE_PREFIX}\w+)\s", Path(design).read_text(), re.M))
    with tempfile.TemporaryDirectory(prefix="agate_yosys_") as folder:
        netlist = Path(folder) / "netlist.json"
        environment = readers.tool_environment(AGATE_LIBERTY=str(drivers), AGATE_SPINES=str(spines),
                                               AGATE_DESIGN=str(design), AGATE_TOP=paths.TOP, AGATE_NETLIST=str(netlist))
        output, seconds = readers.run("yosys", ("yosys", "-c", str(YOSYS_SCRIPT)), environment, str(spines))
        try:
            modules = json.loads(netlist.read_text())["modules"]
        except (OSError, ValueError, KeyError) as error:
            raise ReaderError(f"yosys on {spines}: no readable netlist ({error})") from None
    if paths.TOP not in modules:
        raise ReaderError(f"yosys on {spines}: the netlist has no module {paths.TOP}")
    used = Counter(cell["type"] for cell in modules[paths.TOP].get("cells", {}).values())
    kept = Counter({kind: count for kind, count in used.items() if is_spine(kind)})
    foreign = sorted(kind for kind in used if kind not in cells.CELLS and not is_spine(kind))
    if foreign:
        raise ReaderError(f"yosys on {spines}: {paths.TOP} uses cells that are not ours: {', '.join(foreign)}")
    if not wanted or kept != wanted:
        raise ReaderError(f"yosys on {spines}: {paths.TOP} keeps the macros {dict(kept)}, not {dict(wanted)}")
    names = set(liberty.read(spines))
    missing = sorted(set(kept) - names)
    if missing:
        raise ReaderError(f"yosys on {spines}: {', '.join(missing)} is not in the library")
    return used, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agate_ladder.spines.readers", description=__doc__)
    parser.add_argument("sdf", nargs="+", type=Path, help=f"SDF files, each named {paths.TOP}__CONDITION.sdf")
    parser.add_argument("--lib", type=Path, default=Path("build/lib"), help="folder of the Liberty files")
    options = parser.parse_args(argv)
    try:
        for sdf_file in options.sdf:
            annotated, seconds = read_sdf(sdf_file, options.lib)
            print(f"sta read {sdf_file} in {seconds:.1f} s: {annotated} cell arcs annotated")
            condition = _SDF_NAME.match(sdf_file.name).group(1)
            used, seconds = map_with_yosys(options.lib, condition)
            listed = ", ".join(f"{count} {kind}" for kind, count in sorted(used.items()))
            print(f"yosys mapped {paths.TOP} at {condition} in {seconds:.1f} s: {listed}")
    except (ReaderError, liberty.LibertyError) as error:
        print(f"readers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
