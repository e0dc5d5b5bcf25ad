"""OpenSTA and Yosys on our Liberty files: each must read them with no warning or error."""

import json
import os
import re
import subprocess
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import cells

REPOSITORY = Path(__file__).resolve().parent.parent
STA_SCRIPT = REPOSITORY / "sta" / "read_liberty.tcl"
YOSYS_SCRIPT = REPOSITORY / "synth" / "map_liberty.tcl"
DESIGN = REPOSITORY / "tests" / "cases" / "spine_logic.v"
TOP = "spine_logic"

# A guard against a hang, not a budget. Yosys's abc is known to hang where TERM is unset or dumb
# and TMPDIR is long, so both tools also run with TMPDIR=/tmp.
TIMEOUT_S = 300

PROBLEM = re.compile(r"\b(warnings?|errors?|fatal|critical|abort(?:ed|ing)?|segmentation|traceback|exception)\b", re.I)
STA_LIBRARY = re.compile(r"^agate_library\t(\S+)\t(\d+)\t(.+)$", re.M)


class ReaderError(RuntimeError):
    """A Liberty file that a reader could not read cleanly, or a reader that could not run."""


@dataclass(frozen=True)
class LibertyRead:
    command: tuple
    seconds: float
    output: str
    libraries: dict  # path: (library name, cell count)


@dataclass(frozen=True)
class Mapping:
    liberty: Path
    command: tuple
    seconds: float
    output: str
    cells: Counter


def problem_lines(output):
    return [line for line in output.splitlines() if PROBLEM.search(line)]


def existing_files(paths):
    paths = [Path(path) for path in paths]
    if not paths:
        raise ReaderError("no Liberty file given")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ReaderError(f"Liberty file not found: {', '.join(missing)}")
    return paths


def run(tool, command, environment, label):
    """Output of one tool run, which must exit with 0 and print no problem line."""
    start = time.perf_counter()
    try:
        finished = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, errors="replace", timeout=TIMEOUT_S, check=False)
    except FileNotFoundError:
        raise ReaderError(f"{tool} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReaderError(f"{tool} on {label} did not finish in {TIMEOUT_S} s") from None
    seconds = time.perf_counter() - start

    found = problem_lines(finished.stdout)
    if finished.returncode != 0 or found:
        shown = found[:10] or finished.stdout.strip().splitlines()[-5:]
        raise ReaderError(f"{tool} on {label}: exit code {finished.returncode}, {len(found)} warning or error lines\n"
                          + "\n".join(shown))
    return finished.stdout, seconds


def tool_environment(**variables):
    return dict(os.environ, TMPDIR="/tmp", **variables)


def read_with_sta(liberty_paths):
    """OpenSTA reads every given Liberty file in one run, and each gives a library with cells."""
    paths = existing_files(liberty_paths)
    joined = [str(path) for path in paths]
    if any(":" in path for path in joined):
        raise ReaderError(f"a Liberty path holds ':', which separates the files for {STA_SCRIPT.name}")
    command = ("sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT))
    output, seconds = run("sta", command, tool_environment(AGATE_LIBERTY=":".join(joined)), ", ".join(joined))

    libraries = {}
    for name, count, filename in STA_LIBRARY.findall(output):
        libraries[filename] = (name, int(count))
    for path in joined:
        if path not in libraries:
            raise ReaderError(f"sta read {path} but lists no library from it")
        if libraries[path][1] == 0:
            raise ReaderError(f"sta found no cell in {path}")
    return LibertyRead(command, seconds, output, libraries)


def map_with_yosys(liberty_path, design=DESIGN, top=TOP):
    """Yosys and ABC map the design onto one library, and the netlist holds our cells alone."""
    [liberty] = existing_files([liberty_path])
    design = Path(design)
    if not design.is_file():
        raise ReaderError(f"design not found: {design}")
    command = ("yosys", "-c", str(YOSYS_SCRIPT))

    with tempfile.TemporaryDirectory(prefix="agate_yosys_") as folder:
        netlist = Path(folder) / "netlist.json"
        environment = tool_environment(AGATE_LIBERTY=str(liberty), AGATE_DESIGN=str(design), AGATE_TOP=top,
                                       AGATE_NETLIST=str(netlist))
        output, seconds = run("yosys", command, environment, str(liberty))
        try:
            modules = json.loads(netlist.read_text())["modules"]
        except (OSError, ValueError, KeyError) as error:
            raise ReaderError(f"yosys on {liberty}: no readable netlist ({error})") from None

    if top not in modules:
        raise ReaderError(f"yosys on {liberty}: the netlist has no module {top}")
    used = Counter(cell["type"] for cell in modules[top].get("cells", {}).values())
    unmapped = sorted(kind for kind in used if kind.startswith("$"))
    if unmapped:
        raise ReaderError(f"yosys on {liberty}: unmapped cells left in {top}: {', '.join(unmapped)}")
    foreign = sorted(kind for kind in used if kind not in cells.CELLS)
    if foreign:
        raise ReaderError(f"yosys on {liberty}: {top} uses cells that are not ours: {', '.join(foreign)}")
    if not used:
        raise ReaderError(f"yosys on {liberty}: {top} holds no cell")
    return Mapping(liberty, command, seconds, output, used)


def main(argv=None):
    paths = list(sys.argv[1:] if argv is None else argv)

    # a library of inverters and buffers alone is read but not mapped: ABC refuses two cell classes
    mapped = "--read-only" not in paths
    paths = [path for path in paths if path != "--read-only"]
    try:
        read = read_with_sta(paths)
        print(f"sta read {len(read.libraries)} libraries in {read.seconds:.1f} s")
        for path in paths if mapped else []:
            mapping = map_with_yosys(path)
            listed = ", ".join(f"{count} {kind}" for kind, count in sorted(mapping.cells.items()))
            print(f"yosys mapped {TOP} onto {path} in {mapping.seconds:.1f} s: {listed}")
    except ReaderError as error:
        print(f"readers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
