"""The timed paths of sta/spine_top.v: OpenSTA with the spine macros, with their SDF and with the drivers and
RC-only SPEF, against ngspice with the driver and the fine line."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import cells, flow, readers, spice
from ..charact.liberty import DRIVERS_LIBRARY, SPINES_LIBRARY, condition_name, file_name
from ..readers import ReaderError
from ..timing import driven
from ..timing.waveform import SLEW_HIGH, SLEW_LOW, WaveformError, check_waveform, crossing_in, measure_edge, settled
from ..views import spef
from . import liberty, sdf

SPINE_TOP = flow.ROOT / "sta" / "spine_top.v"
STA_SCRIPT = flow.ROOT / "sta" / "spine_path.tcl"
TOP = "spine_top"
PRE_DRIVER = driven.PRE_DRIVER
RECEIVER = driven.LOAD
SENSES = ("rise", "fall")
WAYS = ("macro", "sdf", "rc")

# Each path starts at an ideal ramp of 50 ps (30 ps from 20 % to 80 %), and its output carries about
# one pin of agate_inv_4. OpenSTA takes the same transition and load at the ports.
RAMP_S = 50e-12
INPUT_SLEW_S = (SLEW_HIGH - SLEW_LOW) * RAMP_S
OUTPUT_LOAD_F = 10e-15
FIRST_EDGE_S = 0.2e-9
RELTOL = 1e-5

# The fine line of met5 at 4 um and 8000 um holds 256 segments of 15 series sections, so each step
# costs about 40 ms. 200 points a half window moved no delay of the tt paths by more than 0.01 %
# against 1000, in half the time.
POINTS_PER_HALF = 200

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PATH_LINE = re.compile(r"^agate_path\t(.*)$", re.M)
# OpenSTA prints axis values to the digits asked for, so a lookup on an axis end may read a little past it.
PRINTED_SLACK = 5e-7


class PathError(Exception):
    """A timed path that cannot be built, run or read."""


# netlists

def verilog_text(spines):
    """spine_top with path k through the k-th macro: in_k, agate_buf_2, the macro, agate_inv_4, out_k.
    spines is a list of (macro name, driver) pairs."""
    return _verilog(spines, rc=False)


def rc_verilog_text(spines):
    """The same paths with the driver in place of the macro and its output on net spine_k, which the
    RC-only SPEF of views.spef describes."""
    return _verilog(spines, rc=True)


def _verilog(spines, rc):
    if not spines:
        raise PathError("no spine to time")
    ports = ", ".join(f"in_{k}, out_{k}" for k in range(len(spines)))
    kind = "drivers and RC-only nets" if rc else "spine macros"
    lines = [f"// Timed paths through the {kind}: in_k, agate_buf_2, the spine, agate_inv_4, out_k",
             f"module {TOP} ({ports});"]
    for k in range(len(spines)):
        lines += [f"  input in_{k};", f"  output out_{k};", f"  wire drive_{k}, {'spine' if rc else 'far'}_{k};"]
    for k, (name, driver) in enumerate(spines):
        lines += ["", f"  {PRE_DRIVER} pre_{k} (.A(in_{k}), .{cells.output_pin(PRE_DRIVER)}(drive_{k}));"]
        if rc:
            lines += [f"  {driver} drv_{k} (.A(drive_{k}), .{cells.output_pin(driver)}(spine_{k}));",
                      f"  {RECEIVER} load_{k} (.A(spine_{k}), .Y(out_{k}));"]
        else:
            lines += [f"  {name} spine_{k} (.A(drive_{k}), .Y(far_{k}));",
                      f"  {RECEIVER} load_{k} (.A(far_{k}), .Y(out_{k}));"]
    return "\n".join(lines + ["endmodule"]) + "\n"


def check_top(macros, path=SPINE_TOP):
    """The committed spine_top must time exactly these macros, in this order."""
    expected = verilog_text([(macro.name, macro.driver) for macro in macros])
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PathError(f"{path}: cannot read the timed design ({error.strerror})") from None
    if text != expected:
        raise PathError(f"{path} does not time the sampled spines {', '.join(macro.name for macro in macros)}; "
                        f"it must read:\n{expected}")
    return path


def stages(index, macro):
    return [sdf.Stage(f"pre_{index}", PRE_DRIVER, "A", cells.output_pin(PRE_DRIVER)),
            sdf.Stage(f"spine_{index}", macro.name, "A", "Y"),
            sdf.Stage(f"load_{index}", RECEIVER, "A", "Y")]


def write_sdf(macros, corner, liberty_paths, path):
    """The SDF of spine_top at one corner, from the written Liberty files."""
    try:
        found = liberty.read_all(liberty_paths)
    except liberty.LibertyError as error:
        raise PathError(str(error)) from None
    delays = []
    for index, macro in enumerate(macros):
        delays += sdf.chain_delays(stages(index, macro), found, INPUT_SLEW_S * 1e9, OUTPUT_LOAD_F * 1e12)
    return sdf.write(path, TOP, delays, corner)


def sdf_path(folder, corner):
    return Path(folder) / f"{TOP}__{condition_name(corner)}.sdf"


def liberty_paths(folder, corner):
    return [Path(folder) / file_name(corner, library) for library in (DRIVERS_LIBRARY, SPINES_LIBRARY)]


# ngspice with the fine line

def output_senses(driver):
    """The sense at out_k on the rising and then the falling input edge."""
    return ("rise", "fall") if cells.is_inverting(driver) else ("fall", "rise")


def spice_deck(macros, corner, corner_name):
    """One deck with every path, all fed by one ramp; the window comes from the driven-line estimate."""
    lines = [driven.DrivenLine(macro.fine.subcircuit_name, macro.fine.subcircuit(), macro.fine.subcircuit_name,
                               macro.driver, *macro.fine.totals()) for macro in macros]
    subcircuits = {}
    for line in lines:
        if subcircuits.setdefault(line.name, line.subckt) != line.subckt:
            raise PathError(f"subcircuit name {line.name} repeats with another text")
    half = driven.half_window(lines)
    rise, fall = FIRST_EDGE_S, FIRST_EDGE_S + half
    stop = FIRST_EDGE_S + 2 * half
    number = spice.number
    ramp = " ".join(number(value) for value in (0, 0, rise, 0, rise + RAMP_S, corner.vdd, fall, corner.vdd,
                                                fall + RAMP_S, 0))
    used = sorted({PRE_DRIVER, RECEIVER, *(macro.driver for macro in macros)})
    instances, vectors = [], ["v(in)"]
    for k, macro in enumerate(macros):
        instances += [f"Xpre{k} in 0 0 vpwr vpwr drive{k} {PRE_DRIVER}",
                      f"Xdrv{k} drive{k} 0 0 vpwr vpwr near{k} {macro.driver}",
                      f"Xline{k} near{k} far{k} 0 {macro.fine.subcircuit_name}",
                      f"Xload{k} far{k} 0 0 vpwr vpwr out{k} {RECEIVER}",
                      f"Cout{k} out{k} 0 {number(OUTPUT_LOAD_F)}"]
        vectors += [f"v(drive{k})", f"v(out{k})"]
    text = spice.render(
        "spine_path.sp", title=f"{TOP} at {corner_name}", models="\n".join(cells.model_lines(corner.process)),
        cells="\n".join(cells.include_lines(used)), lines="\n".join(text.rstrip("\n") for text in subcircuits.values()),
        temperature=f"{corner.temperature_c:g}", reltol=f"{RELTOL:g}", vdd=number(corner.vdd), ramp=ramp,
        instances="\n".join(instances), step=number(half / POINTS_PER_HALF), stop=number(stop),
        maxstep=number(half / POINTS_PER_HALF), vectors=" ".join(vectors))
    return text, (rise, fall, stop)


@dataclass(frozen=True)
class SpiceRun:
    delays: dict            # (index, sense at out_k): delay from 50 % at in to 50 % at out_k, s
    driver_slews: dict      # (index, sense at drive_k): 20 % to 80 % slew at the driver's input, s
    cached: bool


def spice_edges(vectors, macros, corner, times):
    rise, fall, stop = times
    if "time" not in vectors:
        raise PathError("the run holds no time vector")
    time = vectors["time"].real
    if not abs(time[-1] - stop) <= 1e-9 * stop:
        raise PathError(f"the run ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    stop = time[-1]
    delays, slews = {}, {}
    try:
        for k, macro in enumerate(macros):
            source, drive, target = (vectors[name].real for name in ("v(in)", f"v(drive{k})", f"v(out{k})"))
            first, second = output_senses(macro.driver)
            first_rail, second_rail = (corner.vdd, 0.0) if first == "rise" else (0.0, corner.vdd)
            label = f"path {k} ({macro.name})"
            settled(time, target, corner.vdd, rise, second_rail, f"{label} before the first edge")
            settled(time, target, corner.vdd, fall, first_rail, f"{label} before the second edge")
            settled(time, target, corner.vdd, stop, second_rail, f"{label} at the end")
            for (start, end), sense in (((rise, fall), first), ((fall, stop), second)):
                delays[(k, sense)] = measure_edge(time, source, target, corner.vdd, start, end, sense,
                                                  f"{label}, out_{k} {sense}").delay_s
            _, drive = check_waveform(time, drive, f"{label} driver input")
            for (start, end), sense in (((rise, fall), "rise"), ((fall, stop), "fall")):
                low = crossing_in(time, drive, SLEW_LOW * corner.vdd, start, end, sense, f"{label} driver input")
                high = crossing_in(time, drive, SLEW_HIGH * corner.vdd, start, end, sense, f"{label} driver input")
                slews[(k, sense)] = abs(high - low)
    except KeyError as missing:
        raise PathError(f"the run holds no vector {missing}") from None
    except WaveformError as error:
        raise PathError(str(error)) from None
    return delays, slews


def spice_run(macros, corner, corner_name, folder, cache=spice.DRIVEN_CACHE):
    text, times = spice_deck(macros, corner, corner_name)
    vectors, cached = spice.cached_run(text, Path(folder) / "ngspice", "path", cache)
    delays, slews = spice_edges(vectors, macros, corner, times)
    return SpiceRun(delays, slews, cached)


# OpenSTA

@dataclass(frozen=True)
class Lookup:
    """One table lookup that OpenSTA made for an arc, with the axis interval that it used on each axis."""

    arc: str
    variables: tuple        # (name, value, low, high) for each axis

    @property
    def inside(self):
        return all(low - PRINTED_SLACK <= value <= high + PRINTED_SLACK for _, value, low, high in self.variables)

    def describe(self):
        return f"{self.arc}: " + ", ".join(f"{name} {value:g} against {low:g} to {high:g}"
                                           for name, value, low, high in self.variables)


def _numbers(text, count, label):
    found = re.fullmatch(r"\s*" + r"\s+".join([f"({_NUMBER})"] * count) + r"\s*", text)
    if not found:
        raise PathError(f"{label}: '{text}' does not read as {count} numbers")
    return [float(value) for value in found.groups()]


def read_lookups(output):
    """Every table lookup of report_dcalc, each checked against the interval that OpenSTA printed beside
    it, which is an end interval of the axis when the value lies past the end."""
    lines = output.splitlines()
    found, arc, arcs, k = [], None, {}, 0
    while k < len(lines):
        line = lines[k]
        if line.startswith("agate_arc\t"):
            arc = " to ".join(line.split("\t")[1:])
            arcs[arc] = 0
        elif line.startswith("------- "):
            if arc is None or k + 5 >= len(lines):
                raise PathError(f"sta printed a table lookup outside an arc, or cut short: '{line}'")
            label = f"sta lookup of {arc}"
            first = re.fullmatch(rf"-+ (\w+) = ({_NUMBER})", line)
            second = re.fullmatch(rf"\|\s+(\w+) = ({_NUMBER})", lines[k + 1])
            if not first or not second or not re.fullmatch(r"v\s+-+", lines[k + 3]) or not lines[k + 2].startswith("|"):
                raise PathError(f"{label}: the lookup at '{line}' does not read as a two-axis table")
            low2, high2 = _numbers(lines[k + 2][1:], 2, label)
            rows = []
            for row in lines[k + 4:k + 6]:
                head, bar, rest = row.partition("|")
                if not bar:
                    raise PathError(f"{label}: '{row}' is not a table row")
                rows.append(_numbers(head, 1, label)[0])
                _numbers(rest, 2, label)
            found.append(Lookup(arc, ((first.group(1), float(first.group(2)), rows[0], rows[1]),
                                      (second.group(1), float(second.group(2)), low2, high2))))
            arcs[arc] += 1
            k += 6
            continue
        k += 1
    if not arcs:
        raise PathError("sta printed no arc of the design")
    bare = [name for name, count in arcs.items() if not count]
    if bare:
        raise PathError(f"sta printed no table lookup for {', '.join(bare)}")
    return found


def read_arrivals(output, macros):
    """{(index, sense at out_k): delay from in_k to out_k, s}, from the script's lines in ns."""
    found = {}
    for line in _PATH_LINE.findall(output):
        words = line.split("\t")
        if len(words) != 6 or not words[0].isdigit() or words[1] not in SENSES:
            raise PathError(f"sta printed 'agate_path\t{line}', which does not read as a result line")
        index, sense = int(words[0]), words[1]
        if not all(re.fullmatch(_NUMBER, word) for word in words[2:]):
            raise PathError(f"path {index} {sense}: OpenSTA gives no arrival ({' '.join(words[2:])})")
        input_rise, input_fall, arrival, _ = (float(word) for word in words[2:])
        if (index, sense) in found:
            raise PathError(f"sta printed path {index} {sense} twice")
        if index >= len(macros):
            raise PathError(f"sta printed path {index}, which is not timed here")
        # the input edge behind each output edge, through agate_buf_2, the driver and agate_inv_4
        rising = output_senses(macros[index].driver)[0] == sense
        found[(index, sense)] = (arrival - (input_rise if rising else input_fall)) * 1e-9
    missing = [f"{index} {sense}" for index in range(len(macros)) for sense in SENSES if (index, sense) not in found]
    if missing:
        raise PathError(f"sta printed no result for path {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class StaRun:
    delays: dict
    lookups: list
    seconds: float


def sta_run(macros, liberty_files, verilog, label, spef_file=None, sdf_file=None):
    """OpenSTA on the paths, which must read every file with no warning and make every table lookup
    inside the table's axes."""
    liberty_files = [str(path) for path in liberty_files]
    missing = [str(path) for path in [*liberty_files, verilog, spef_file, sdf_file] if path and not Path(path).is_file()]
    if missing:
        raise PathError(f"{label}: file not found: {', '.join(missing)}")
    if any(":" in path for path in liberty_files):
        raise PathError(f"a Liberty path holds ':', which separates the files for {STA_SCRIPT.name}")
    environment = readers.tool_environment(
        AGATE_LIBERTY=":".join(liberty_files), AGATE_VERILOG=str(verilog), AGATE_TOP=TOP,
        AGATE_PATHS=" ".join(str(k) for k in range(len(macros))), AGATE_INPUT_SLEW=repr(INPUT_SLEW_S * 1e9),
        AGATE_OUTPUT_LOAD=repr(OUTPUT_LOAD_F * 1e12),
        **({"AGATE_SPEF": str(spef_file)} if spef_file else {}), **({"AGATE_SDF": str(sdf_file)} if sdf_file else {}))
    command = ("sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT))
    try:
        output, seconds = readers.run("sta", command, environment, label)
    except ReaderError as error:
        raise PathError(str(error)) from None
    failures = [line for line in output.splitlines() if spef.DMP_FAILURE in line]
    if failures:
        raise PathError(f"{label}: the delay calculator fell back to the Elmore delay\n" + "\n".join(failures[:10]))
    if not output.rstrip().endswith("agate_end"):
        raise PathError(f"{label}: the script did not run to its end")
    lookups = read_lookups(output)
    outside = [lookup.describe() for lookup in lookups if not lookup.inside]
    if outside:
        raise PathError(f"{label}: table lookups outside the axes:\n" + "\n".join(outside))
    return StaRun(read_arrivals(output, macros), lookups, seconds)


# the three ways against ngspice

@dataclass(frozen=True)
class PathTiming:
    index: int
    macro: str
    corner: str
    sense: str              # at out_k
    spice_s: float
    macro_s: float
    sdf_s: float
    rc_s: float

    def error_pct(self, way):
        if way not in WAYS:
            raise PathError(f"no way {way!r} of timing the path")
        value = getattr(self, f"{way}_s")
        if not (math.isfinite(value) and math.isfinite(self.spice_s) and self.spice_s > 0):
            raise PathError(f"path {self.index} {self.sense}: cannot compare {value!r} s with ngspice's {self.spice_s!r} s")
        return 100 * abs(value - self.spice_s) / self.spice_s


def worst(timings, way):
    """The timing with the largest error of one way against ngspice."""
    timings = list(timings)
    if not timings:
        raise PathError("no timed path to judge")
    return max(timings, key=lambda timing: timing.error_pct(way))


@dataclass(frozen=True)
class CornerTiming:
    corner: str
    timings: list
    lookups: int
    spice_cached: bool
    seconds: dict           # OpenSTA's time for each way


def rc_nets(macros, driver_slews):
    return [spef.TimedNet(k, macro.rc, macro.driver, RECEIVER, driver_slews[(k, "rise")], driver_slews[(k, "fall")])
            for k, macro in enumerate(macros)]


def time_corner(macros, corner_name, corner, liberty_folder, sdf_file, folder, cache=spice.DRIVEN_CACHE):
    """The paths of one corner three ways in OpenSTA and once in ngspice. The SPEF and the Verilog of
    the RC-only paths are written into folder."""
    folder = Path(folder)
    check_top(macros)
    ran = spice_run(macros, corner, corner_name, folder, cache)
    libraries = liberty_paths(liberty_folder, corner)
    spines = [(macro.name, macro.driver) for macro in macros]

    folder.mkdir(parents=True, exist_ok=True)
    spef_file, verilog_file = folder / f"{TOP}_rc.spef", folder / f"{TOP}_rc.v"
    spef_file.write_text(spef.spef_text(rc_nets(macros, ran.driver_slews), TOP, corner_name,
                                        [f"RC-only nets of {TOP}, driven by the macros' own drivers"]))
    verilog_file.write_text(rc_verilog_text(spines))

    runs = {"macro": sta_run(macros, libraries, SPINE_TOP, f"sta on {TOP} with the spine macros at {corner_name}"),
            "sdf": sta_run(macros, libraries, SPINE_TOP, f"sta on {TOP} with {Path(sdf_file).name}", sdf_file=sdf_file),
            "rc": sta_run(macros, libraries[:1], verilog_file, f"sta on {TOP} with the RC-only SPEF at {corner_name}",
                          spef_file=spef_file)}
    timings = []
    for index, macro in enumerate(macros):
        for sense in SENSES:
            key = (index, sense)
            timings.append(PathTiming(index, macro.name, corner_name, sense, ran.delays[key],
                                      *(runs[way].delays[key] for way in WAYS)))
    return CornerTiming(corner_name, timings, sum(len(run.lookups) for run in runs.values()), ran.cached,
                        {way: run.seconds for way, run in runs.items()})


def notes(timed):
    found = [f"ngspice {'read back from the cache' if timed.spice_cached else 'run'}; OpenSTA "
             + ", ".join(f"{seconds:.2f} s {way}" for way, seconds in timed.seconds.items())
             + f"; {timed.lookups} table lookups, every one inside its table's axes"]
    for timing in timed.timings:
        found.append(f"path {timing.index} ({timing.macro}), out_{timing.index} {timing.sense}: ngspice "
                     f"{timing.spice_s * 1e12:.1f} ps, macro {timing.macro_s * 1e12:.1f} ps ({timing.error_pct('macro'):.3g} %), "
                     f"SDF {timing.sdf_s * 1e12:.1f} ps ({timing.error_pct('sdf'):.3g} %), RC-only "
                     f"{timing.rc_s * 1e12:.1f} ps ({timing.error_pct('rc'):.3g} %)")
    return found
