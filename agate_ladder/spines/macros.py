"""Spine macros: one of our drivers and the written ladder of one line and length, characterised as one cell."""

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells, flow, spice, study
from ..charact import grid
from ..charact.liberty import write_liberty
from ..charact.logic import SPINE_OUTPUT, SPINE_PREFIX, pins, spine_driver
from ..charact.tables import characterise
from ..line import fineline
from ..progress import Progress
from ..timing import farend
from ..timing.axes import round_up
from ..views import rc
from ..views.ladder import _tag

# The Type-I and Type-II ladders have the same merged impedance and agree with the fine line alike,
# so a macro takes the Type-I ladder.
TOPOLOGY = "I"

# The load axis covers a receiver's pin up to this many fanouts of the sample's receiver.
FANOUTS = 4
MARGIN = 1.05

# A macro's tables are nearly straight in slew and flat in load, and a point of met5 at 4 um and 8000 um
# costs about 1 s, so its grid starts from 5 x 5 points where a cell's starts from 7 x 7. The midpoint
# rounds add points where the bound needs them, as for any cell.
GRID_POINTS = 5

# signoff's configuration of the macros; a macro and corner left out of the library stands on the
# pending list as spines:liberty:CELL/CORNER/present
SIGNOFF_NAME = "spines"
NETLISTS = flow.ROOT / "build" / "spines"


class SpineError(Exception):
    """A sampled spine or macro that cannot be built."""


@dataclass(frozen=True)
class Spine:
    """A line of the sample at one length behind one of our drivers."""

    layer: str
    width: object           # "min" or a width in um, as the sample gives it
    length_um: float
    driver: str

    def holds(self, section):
        """Whether the spine runs on this cross-section."""
        if section.layer != self.layer:
            return False
        if self.width == "min":
            return section.width_um == section.record.min_width_um
        return section.width_um == self.width


def macro_name(layer, width_um, length_um, driver):
    """agate_spine_met5_w4_l8000_buf_8: the line's layer, width and length, and the driver."""
    if driver not in cells.DRIVERS:
        raise SpineError(f"{driver} is not one of our inverters or buffers")
    return f"{SPINE_PREFIX}{layer}_w{_tag(width_um)}_l{_tag(length_um)}_{driver.removeprefix('agate_')}"


def _spine(entry, where):
    if not isinstance(entry, dict) or set(entry) != {"layer", "width", "length", "driver"}:
        raise SpineError(f"{where} needs exactly layer, width, length and driver")
    length, width, driver = entry["length"], entry["width"], entry["driver"]
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not 0 < length < float("inf"):
        raise SpineError(f"{where}: length {length!r} is not a positive number of um")
    if width != "min" and (isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0):
        raise SpineError(f"{where}: width {width!r} is neither 'min' nor a positive number of um")
    if driver not in cells.DRIVERS:
        raise SpineError(f"{where}: driver {driver!r} is not one of {', '.join(cells.DRIVERS)}")
    return Spine(entry["layer"], width if width == "min" else float(width), float(length), driver)


def read_spines(sample, path=flow.SAMPLE_FILE):
    """The sampled spines of a sample, and whether its main job also writes a macro for every
    (line, length, driver) that it drives."""
    entries = flow.sample_entry(path, ["spines", sample])
    if not isinstance(entries, list) or not entries:
        raise SpineError(f"{path}: [spines] entry {sample} is not a list of spines")
    found = [_spine(entry, f"{path}: [spines] entry {sample} number {number}") for number, entry in enumerate(entries, 1)]
    if len(set(found)) != len(found):
        raise SpineError(f"{path}: [spines] entry {sample} names a spine twice")
    driven = flow.sample_entry(path, ["spines"]).get("with_driven", [])
    if not isinstance(driven, list) or not all(isinstance(name, str) for name in driven):
        raise SpineError(f"{path}: [spines] with_driven is not a list of sample names")
    return found, sample in driven


def driven_spines(lines, driven_lengths, driver):
    """Every (line, length, driver) that the main job drives: the unseen points and the driven studied lengths."""
    found = []
    for plan in farend.plans(studied_lengths=driven_lengths, studied_drivers=(driver,)):
        for line in lines:
            if line.study:
                found += [Spine(line.layer, line.width, plan.length_um, name) for name in plan.drivers]
    return found


@dataclass(frozen=True)
class Macro:
    """One spine at one corner: the written Type-I ladder for the characteriser, and the fine line
    for the netlist that signoff simulates, both of the committed cascade rule."""

    name: str
    spine: Spine
    corner_name: str
    corner: object          # flow.Corner
    ladder: object          # readback.WrittenLadder
    fine: object            # fineline.FineLine
    rc: object              # views.rc.RcPart in the ladder's N cells, for the RC-only timing

    @property
    def driver(self):
        return self.spine.driver

    @property
    def line(self):
        """R and C of the line at 50 MHz, for the characteriser's window."""
        return self.ladder.resistance_ohm, self.ladder.capacitance_f

    def _subcircuit(self, line_name):
        driver_pins = cells.pins(self.driver)
        return [f".subckt {self.name} {' '.join(pins(self.name))}",
                f"Xdriver {' '.join(driver_pins[:-1])} near {self.driver}",
                f"Xline near {SPINE_OUTPUT} VGND {line_name}",
                f".ends {self.name}"]

    def netlist_lines(self):
        """The characteriser's deck lines: the driver and the written ladder."""
        return (f"* {self.name} at {self.corner_name}: {self.driver} into {self.ladder.name}",
                *cells.include_lines([self.driver]), self.ladder.text.rstrip("\n"),
                *self._subcircuit(self.ladder.name))

    def reference_text(self):
        """The netlist that signoff simulates, the driver and the fine line. The driver comes in by an
        include, so that signoff takes the file as it is and leaves the fine line's small resistors."""
        return "\n".join([f"* {self.name} at {self.corner_name}, signoff's reference: {self.driver} into the fine line "
                          f"{self.fine.subcircuit_name}",
                          *cells.include_lines([self.driver]), self.fine.subcircuit().rstrip("\n"),
                          *self._subcircuit(self.fine.subcircuit_name)]) + "\n"


def macros(spines, studies, corners, rules):
    """Each spine at each corner from that corner's line study, {corner: [Macro]}, with N and M of
    the committed cascade rule, as signoff's benches take them."""
    found = {}
    for corner_name, corner in corners.items():
        for spine in spines:
            holding = [item for item in studies if item.corner == corner_name and spine.holds(item.section)]
            if len(holding) != 1:
                raise SpineError(f"the spine of {spine.layer} at width {spine.width} has {len(holding)} line studies "
                                 f"at {corner_name}, not one")
            line_study = holding[0]
            section = line_study.section
            rule = rules.get((section.layer, section.width_um))
            if rule is None:
                raise SpineError(f"the committed cascade rule holds no {section.name}")
            line = study.prepare(section, corner_name, line_study.data, line_study.cells)
            count = rule.cells(spine.length_um)
            written = study.written_ladder(line, TOPOLOGY, spine.length_um, count)
            fine = fineline.build(section, spine.length_um, rule.segments_at(spine.length_um), line.forms)
            part = rc.rc_part(section, line_study.data, spine.length_um, count, corner_name)
            name = macro_name(section.layer, section.width_um, spine.length_um, spine.driver)
            found.setdefault(corner_name, []).append(Macro(name, spine, corner_name, corner, written, fine, part))
    for corner_name, found_macros in found.items():
        names = [macro.name for macro in found_macros]
        if len(set(names)) != len(names):
            raise SpineError(f"spine macros repeat at {corner_name}: {', '.join(names)}")
    return found


# axes

@dataclass(frozen=True)
class Axes:
    load_pf: float
    slew_ns: float
    driven_by: str          # the cell and corner whose slew sets the slew end


def largest_transition_ns(result, load_pf):
    """The largest transition that a characterised cell gives into a load, over its own slew axis."""
    if not result.loads[0] <= load_pf <= result.loads[-1]:
        raise SpineError(f"{result.cell} at {result.corner_name}: a load of {load_pf:g} pF lies outside its load axis")
    found = []
    for arc in result.arcs:
        tables = result.tables[arc.pin]
        for name in ("rise_transition", "fall_transition"):
            found += [grid.lookup(result.slews, result.loads, tables[name], slew, load_pf) for slew in result.slews]
    return max(found)


def axes(driver, receivers, library):
    """A macro's axes: the load axis ends at FANOUTS pins of the largest receiver, and the slew axis at
    the largest transition that any cell of the drivers' library gives into the driver's pin A, both
    over every corner whose library holds the driver and the receivers, with 5 % added and rounded up.
    library maps a corner to its drivers' results. A corner without them writes no macro of this driver."""
    pins_pf, slews, missing = [], [], []
    for corner_name, results in library.items():
        by_cell = {result.cell: result for result in results}
        absent = [cell for cell in (driver, *receivers) if cell not in by_cell]
        if absent:
            missing.append(f"{', '.join(absent)} at {corner_name}")
            continue
        pins_pf += [by_cell[cell].input_capacitance("A") for cell in receivers]
        load = by_cell[driver].input_capacitance("A")
        slews += [(largest_transition_ns(result, load), f"{result.cell} at {corner_name}") for result in results]
    if not pins_pf or not slews:
        raise SpineError(f"no corner of the drivers' library holds {driver} and {', '.join(receivers)}"
                         + (f" ({'; '.join(missing)} is not in it)" if missing else ""))
    slew, driven_by = max(slews)
    return Axes(round_up(MARGIN * FANOUTS * max(pins_pf)), round_up(MARGIN * slew), driven_by)


# characterisation

def characterise_all(found_macros, axes_by_driver, folder, workers=None, cache=spice.CHARACT_CACHE):
    """Every macro at every corner as one characteriser job; results by corner, macros in the given order."""
    jobs = [(macro.corner_name, macro) for found in found_macros.values() for macro in found]
    with (ThreadPoolExecutor(max_workers=workers or spice.default_workers()) as pool,
          Progress("spine macros", len(jobs)) as shown):
        futures = []
        for corner_name, macro in jobs:
            ends = axes_by_driver[macro.driver]
            future = pool.submit(characterise, macro.name, corner_name, macro.corner, ends.load_pf, ends.slew_ns,
                                 Path(folder) / macro.name / corner_name, points=GRID_POINTS, cache=cache,
                                 netlist=macro.netlist_lines(), line=macro.line)
            futures.append((corner_name, shown.watch(future, f"{macro.name} at {corner_name}")))
        results = [(corner_name, future.result()) for corner_name, future in futures]
    found = {}
    for corner_name, result in results:
        found.setdefault(corner_name, []).append(result)
    return found


# library

def pending_key(result):
    """signoff's key for a macro and corner left out of the library."""
    return f"{SIGNOFF_NAME}:liberty:{result.cell}/{result.corner_name}/present"


def library_result(result, driver):
    """The macro as its library gives it: pin A takes the capacitances of its driver's pin A."""
    if (driver.cell, driver.corner_name) != (spine_driver(result.cell), result.corner_name):
        raise SpineError(f"{driver.cell} at {driver.corner_name} is not the driver of {result.cell} at {result.corner_name}")
    return dataclasses.replace(result, capacitance={pin: driver.capacitance[pin] for pin in result.capacitance})


def chosen(found, library, rows):
    """The macros of each corner that go into the library, each with its driver's pin, and the others
    with the reason. A macro is left out when its tables miss the midpoint bound, when its driver is
    not in the drivers' library, or when signoff's row for it stands on the pending list."""
    written, left_out = {}, []
    for corner_name, results in found.items():
        drivers = {result.cell: result for result in library.get(corner_name, [])}
        written[corner_name] = []
        for result in results:
            driver = spine_driver(result.cell)
            if not result.within:
                left_out.append((result, f"{result.miss()}; pending row {result.pending_key}"))
            elif driver not in drivers:
                left_out.append((result, f"{driver} is not in the drivers' library at {corner_name}"))
            elif pending_key(result) in rows:
                left_out.append((result, f"{pending_key(result)} stands on the pending list: {rows[pending_key(result)]}"))
            else:
                written[corner_name].append(library_result(result, drivers[driver]))
    return written, left_out


def write_libraries(written, corners, commit, folder):
    return [write_liberty(results, name, corners[name], commit, folder) for name, results in written.items() if results]


def write_references(found_macros, folder=NETLISTS):
    """The netlist of each macro at each corner that signoff/spines.toml names, as FOLDER/CORNER/CELL.sp."""
    paths = []
    for corner_name, found in found_macros.items():
        for macro in found:
            path = Path(folder) / corner_name / f"{macro.name}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(macro.reference_text())
            paths.append(path)
    return paths
