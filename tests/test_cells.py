import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from agate_ladder import cells, flow, spice
from agate_ladder.cells import CellError
from agate_ladder.kit import KitError

CORNERS = ("tt", "ss", "ff")
CORNER_CONDITIONS = {"tt": (1.80, 25.0), "ss": (1.60, 100.0), "ff": (1.95, -40.0)}

# slow ramps for the logic check, sharp ones for the delays
RISE_NS, FALL_NS, STOP_NS = 1.0, 6.0, 11.0
SLOW_RAMP_NS, SHARP_RAMP_NS = 1.0, 0.1
SETTLED_NS = ((RISE_NS - 0.1, False), (FALL_NS - 0.1, True), (STOP_NS, False))
WINDOWS_NS = ((0.0, FALL_NS, "rise"), (FALL_NS, STOP_NS, "fall"))
OPPOSITE = {"rise": "fall", "fall": "rise"}

LOGIC_LOAD_F = 10e-15
DELAY_LOADS = (("agate_inv_1", 10e-15), ("agate_inv_1", 100e-15), ("agate_inv_8", 100e-15))
DELAY_RANGE_S = (5e-12, 500e-12)


def ramp(vdd, ramp_ns):
    points = [(0, 0), (RISE_NS, 0), (RISE_NS + ramp_ns, vdd), (FALL_NS, vdd), (FALL_NS + ramp_ns, 0)]
    return "pwl(" + " ".join(f"{t}n {spice.number(v)}" for t, v in points) + ")"


def delay_node(name, load):
    return f"sharp_{name}_{round(load * 1e15)}f"


def cell_deck(corner, netlists=None):
    netlists = netlists or [cells.read_cell(name).text for name in cells.CELLS]
    lines = [f"* agate driver cells at process {corner.process}, {corner.vdd} V, {corner.temperature_c} C",
             ".option num_threads=1",
             *cells.model_lines(corner.process),
             f".temp {spice.number(corner.temperature_c)}",
             *netlists,
             f"Vdd vpwr 0 {spice.number(corner.vdd)}",
             f"Vslow slow 0 {ramp(corner.vdd, SLOW_RAMP_NS)}",
             f"Vsharp sharp 0 {ramp(corner.vdd, SHARP_RAMP_NS)}"]

    # pins A VGND VNB VPB VPWR and the output
    for name in cells.CELLS:
        lines += [f"X{name} slow 0 0 vpwr vpwr out_{name} {name}",
                  f"Cout_{name} out_{name} 0 {LOGIC_LOAD_F}"]
    for name, load in DELAY_LOADS:
        node = delay_node(name, load)
        lines += [f"X{node} sharp 0 0 vpwr vpwr {node} {name}", f"C{node} {node} 0 {load}"]

    saved = ["v(slow)", "v(sharp)", *(f"v(out_{name})" for name in cells.CELLS),
             *(f"v({delay_node(name, load)})" for name, load in DELAY_LOADS)]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"tran 1p {STOP_NS}n 0 5p", "write $RAW " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time_s, values, level):
    """Times and directions of the level crossings, interpolated between samples."""
    above = values >= level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        found.append((time_s[k] + fraction * (time_s[k + 1] - time_s[k]), "rise" if above[k + 1] else "fall"))
    return found


def logic_problems(time_s, output, vdd, inverting):
    problems = []

    # settled levels
    for at_ns, input_high in SETTLED_NS:
        value = float(np.interp(at_ns * 1e-9, time_s, output))
        high = input_high != inverting
        if (high and value < 0.9 * vdd) or (not high and value > 0.1 * vdd):
            rail = "VDD" if high else "ground"
            problems.append(f"{value:.3f} V at {at_ns} ns, not within 10 % of {rail}")

    # one 50 % crossing per input edge
    found = crossings(time_s, output, vdd / 2)
    for start_ns, stop_ns, input_edge in WINDOWS_NS:
        inside = [edge for at, edge in found if start_ns * 1e-9 <= at < stop_ns * 1e-9]
        expected = OPPOSITE[input_edge] if inverting else input_edge
        if inside != [expected]:
            problems.append(f"50 % crossings {inside} after the input {input_edge}, expected one {expected}")
    return problems


def delays(time_s, driven, output, vdd):
    """50 % delays after the input's rise and after its fall."""
    inputs, outputs = crossings(time_s, driven, vdd / 2), crossings(time_s, output, vdd / 2)
    assert len(inputs) == 2 and len(outputs) == 2, f"input crossings {inputs}, output crossings {outputs}"
    return [out_at - in_at for (in_at, _), (out_at, _) in zip(inputs, outputs)]


def timed_run(corner_name, corner, folder):
    start = time.perf_counter()
    vectors = spice.run(cell_deck(corner), folder, f"cells_{corner_name}")
    return vectors, time.perf_counter() - start


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    corners = flow.read_corners()
    folder = tmp_path_factory.mktemp("cells")

    # Each run is single-threaded and most of it is the model load, so the corners run side by side.
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        futures = {name: pool.submit(timed_run, name, corners[name], folder) for name in CORNERS}
    return corners, futures


def corner_waves(runs, corner_name):
    corners, futures = runs
    vectors, seconds = futures[corner_name].result()
    print(f"{corner_name}: ngspice run {seconds:.1f} s")
    return corners[corner_name], vectors


# netlists

@pytest.mark.parametrize("name", cells.CELLS)
def test_netlist_holds_kit_widths(name):
    cell = cells.read_cell(name)
    drive = int(name.rsplit("_", 1)[1])
    output = cells.output_pin(name)
    assert cell.pins == ("A", "VGND", "VNB", "VPB", "VPWR", output)

    nfet, pfet = cells.DEVICE_MODELS
    stage = {(device.model, device.width_um, device.drain, device.gate, device.source, device.body)
             for device in cell.devices}
    if name in cells.INVERTERS:
        expected = {(nfet, 0.65, "Y", "A", "VGND", "VNB"), (pfet, 1.0, "Y", "A", "VPWR", "VPB")}
        count = 2 * drive
    else:
        expected = {(nfet, 0.52, "mid", "A", "VGND", "VNB"), (pfet, 0.79, "mid", "A", "VPWR", "VPB"),
                    (nfet, 0.52, "X", "mid", "VGND", "VNB"), (pfet, 0.79, "X", "mid", "VPWR", "VPB")}
        count = 2 + 2 * drive
    assert stage == expected
    assert len(cell.devices) == count
    assert sum(device.drain == output for device in cell.devices) == 2 * drive


def _without_ends(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith(".ends"))


def _without_pin(text):
    return text.replace(" VPB VPWR", " VPWR", 1)


GARBLED = [
    (_without_ends, "no .ends after .subckt agate_inv_1"),
    (_without_pin, "has pins A VGND VNB VPWR Y, expected A VGND VNB VPB VPWR Y"),
    (lambda text: text.replace(".subckt agate_inv_1", ".subckt agate_inv_2"), ".subckt agate_inv_2 in the file of agate_inv_1"),
    (lambda text: text.replace("w=0.65", "w=0.65u", 1), "is not a device line"),
    (lambda text: text.replace("l=0.15", "l=0.18", 1), "has l=0.18, expected 0.15 um"),
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8", 1), "is a sky130_fd_pr__pfet_01v8,"),
    (lambda text: text + ".subckt agate_inv_1 A VGND VNB VPB VPWR Y\n", "after .ends"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("*")), "does not start with a title comment"),
    (lambda text: "\n".join(line for line in text.splitlines() if line.startswith("*")), "no .subckt agate_inv_1"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("X")), "holds no devices"),
]


@pytest.mark.parametrize("garble, message", GARBLED)
def test_garbled_netlist_fails(tmp_path, garble, message):
    path = tmp_path / "agate_inv_1.spice"
    path.write_text(garble(cells.netlist_path("agate_inv_1").read_text()))
    with pytest.raises(CellError, match=re.escape(message)):
        cells.read_cell("agate_inv_1", path)


def test_missing_netlist_and_unknown_cell_fail(tmp_path):
    with pytest.raises(CellError, match="cannot read the netlist"):
        cells.read_cell("agate_inv_1", tmp_path / "agate_inv_1.spice")
    with pytest.raises(CellError, match="unknown cell 'agate_inv_3'"):
        cells.read_cell("agate_inv_3")


# model library

def test_model_lines_name_the_kit_library():
    for section in cells.MODEL_SECTIONS:
        [line] = cells.model_lines(section)
        keyword, path, named = line.split()
        assert (keyword, named) == (".lib", section)
        assert path.endswith("libs.tech/combined/sky130.lib.spice")


def test_model_lines_fail_without_kit_or_section(tmp_path):
    with pytest.raises(KitError, match="model library not found"):
        cells.model_lines("tt", pdk="nokit")
    with pytest.raises(KitError, match="unknown model corner 'sf'"):
        cells.model_lines("sf")

    library = tmp_path / "sky130A" / cells.MODEL_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.endl tt\n.lib ssx\n.endl ssx\n")
    assert cells.model_lines("tt", pdk_root=tmp_path) == [f".lib {library} tt"]
    with pytest.raises(KitError, match="no .lib ss section"):
        cells.model_lines("ss", pdk_root=tmp_path)


# waveform checks on made-up waveforms

def _ideal(inverting, vdd=1.8, high=1.0, low=0.0):
    time_s = np.linspace(0, STOP_NS * 1e-9, 1101)
    driven = (time_s >= RISE_NS * 1e-9 + 0.05e-9) & (time_s < FALL_NS * 1e-9 + 0.05e-9)
    output = np.where(driven != inverting, high * vdd, low * vdd)
    return time_s, output


@pytest.mark.parametrize("inverting", [True, False])
def test_logic_check_passes_ideal_cells(inverting):
    assert logic_problems(*_ideal(inverting), 1.8, inverting) == []


@pytest.mark.parametrize("inverting", [True, False])
def test_logic_check_fails_wrong_polarity(inverting):
    assert len(logic_problems(*_ideal(not inverting), 1.8, inverting)) == 5


def test_logic_check_fails_dead_output():
    time_s = np.linspace(0, STOP_NS * 1e-9, 1101)
    for level in (0.0, 0.9, 1.8):
        problems = logic_problems(time_s, np.full_like(time_s, level), 1.8, True)
        assert sum("crossings []" in problem for problem in problems) == 2


def test_logic_check_limits_at_ten_percent():
    assert logic_problems(*_ideal(True, high=0.901, low=0.099), 1.8, True) == []
    assert len(logic_problems(*_ideal(True, high=0.899), 1.8, True)) == 2
    assert len(logic_problems(*_ideal(True, low=0.101), 1.8, True)) == 1


def test_logic_check_fails_glitch():
    time_s, output = _ideal(False)
    output[(time_s > 3e-9) & (time_s < 3.2e-9)] = 0.0
    problems = logic_problems(time_s, output, 1.8, False)
    assert problems == ["50 % crossings ['rise', 'fall', 'rise'] after the input rise, expected one rise"]


def test_delays_interpolate_and_need_both_edges():
    time_s = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    driven = np.array([0.0, 0.0, 2.0, 2.0, 2.0, 0.0, 0.0])
    output = np.array([2.0, 2.0, 2.0, 0.0, 0.0, 0.0, 2.0])
    assert delays(time_s, driven, output, 2.0) == pytest.approx([1.0, 1.0])
    with pytest.raises(AssertionError, match="output crossings"):
        delays(time_s, driven, np.full_like(time_s, 2.0), 2.0)


# simulation at the three corners

@pytest.mark.parametrize("corner_name", CORNERS)
def test_corner_conditions(corner_name):
    corner = flow.read_corners()[corner_name]
    assert (corner.process, corner.vdd, corner.temperature_c) == (corner_name, *CORNER_CONDITIONS[corner_name])


@pytest.mark.parametrize("corner_name", CORNERS)
def test_cells_invert_or_buffer(runs, corner_name):
    corner, vectors = corner_waves(runs, corner_name)
    problems = {}
    for name in cells.CELLS:
        found = logic_problems(vectors["time"], vectors[f"v(out_{name})"], corner.vdd, name in cells.INVERTERS)
        if found:
            problems[name] = found
    assert problems == {}


@pytest.mark.parametrize("corner_name", CORNERS)
def test_inverter_delays(runs, corner_name):
    corner, vectors = corner_waves(runs, corner_name)
    measured = {(name, load): delays(vectors["time"], vectors["v(sharp)"], vectors[f"v({delay_node(name, load)})"], corner.vdd)
                for name, load in DELAY_LOADS}
    light = measured["agate_inv_1", 10e-15]
    print(f"{corner_name}: agate_inv_1 into 10 fF, {light[0] * 1e12:.1f} ps after the input rise, "
          f"{light[1] * 1e12:.1f} ps after its fall")

    low, high = DELAY_RANGE_S
    assert all(low < value < high for value in light)
    for inv_8, inv_1 in zip(measured["agate_inv_8", 100e-15], measured["agate_inv_1", 100e-15]):
        assert inv_8 < inv_1
