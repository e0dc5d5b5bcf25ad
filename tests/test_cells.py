import itertools
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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

# B is high while A falls, so the gates pass through 00, 10, 11, 01 and back to 00
B_RISE_NS, B_FALL_NS = 3.5, 8.5
INPUT_EDGES_NS = {"A": ((RISE_NS, "rise"), (FALL_NS, "fall")), "B": ((B_RISE_NS, "rise"), (B_FALL_NS, "fall"))}
SINGLE_EDGES = ((RISE_NS, "the input rise"), (FALL_NS, "the input fall"))
INPUT_NODES = {"A": "slow", "B": "slow_b", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}

# output level for each input state, in the order of the cell's inputs
TRUTH = {
    **{name: {(0,): 1, (1,): 0} for name in cells.INVERTERS},
    **{name: {(0,): 0, (1,): 1} for name in cells.BUFFERS},
    "agate_nand2_1": {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0},
    "agate_nor2_1": {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0},
}

VERILOG_FOLDER = cells.CELL_FOLDER.parent / "verilog"

LOGIC_LOAD_F = 10e-15
DELAY_LOADS = (("agate_inv_1", 10e-15), ("agate_inv_1", 100e-15), ("agate_inv_8", 100e-15))
DELAY_RANGE_S = (5e-12, 500e-12)


def ramp(vdd, ramp_ns, rise_ns=RISE_NS, fall_ns=FALL_NS):
    points = [(0, 0), (rise_ns, 0), (rise_ns + ramp_ns, vdd), (fall_ns, vdd), (fall_ns + ramp_ns, 0)]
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
             f"Vslow_b slow_b 0 {ramp(corner.vdd, SLOW_RAMP_NS, B_RISE_NS, B_FALL_NS)}",
             f"Vsharp sharp 0 {ramp(corner.vdd, SHARP_RAMP_NS)}"]

    # the netlist's pin order
    for name in cells.CELLS:
        nodes = {**INPUT_NODES, cells.output_pin(name): f"out_{name}"}
        lines += [f"X{name} {' '.join(nodes[pin] for pin in cells.pins(name))} {name}",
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


def schedule(inputs):
    """Input edges in time order, and the input states before, between and after them."""
    edges = sorted((at, pin, edge) for pin in inputs for at, edge in INPUT_EDGES_NS[pin])
    state = dict.fromkeys(inputs, 0)
    states = [tuple(state.values())]
    for _, pin, edge in edges:
        state[pin] = int(edge == "rise")
        states.append(tuple(state.values()))
    labels = [(at, f"the input {edge}" if len(inputs) == 1 else f"{pin} {edge}") for at, pin, edge in edges]
    return labels, states


def level_problems(time_s, output, vdd, edges, levels):
    """Settled levels before each input edge and at the end, and the 50 % crossings between edges."""
    problems = []

    # settled levels
    checks_ns = [at - 0.1 for at, _ in edges] + [STOP_NS]
    for at_ns, high in zip(checks_ns, levels):
        value = float(np.interp(at_ns * 1e-9, time_s, output))
        if (high and value < 0.9 * vdd) or (not high and value > 0.1 * vdd):
            rail = "VDD" if high else "ground"
            problems.append(f"{value:.3f} V at {at_ns:g} ns, not within 10 % of {rail}")

    # one crossing where the level changes, none elsewhere
    found = crossings(time_s, output, vdd / 2)
    bounds_ns = [0.0, *(at for at, _ in edges[1:]), STOP_NS]
    for k, (_, label) in enumerate(edges):
        inside = [edge for at, edge in found if bounds_ns[k] * 1e-9 <= at < bounds_ns[k + 1] * 1e-9]
        expected = [] if levels[k + 1] == levels[k] else ["rise" if levels[k + 1] else "fall"]
        if inside != expected:
            wanted = f"one {expected[0]}" if expected else "none"
            problems.append(f"50 % crossings {inside} after {label}, expected {wanted}")
    return problems


def logic_problems(time_s, output, vdd, inverting):
    levels = [inverting, not inverting, inverting]
    return level_problems(time_s, output, vdd, SINGLE_EDGES, levels)


def cell_problems(name, time_s, output, vdd):
    edges, states = schedule(cells.logic(name).inputs)
    return level_problems(time_s, output, vdd, edges, [TRUTH[name][state] for state in states])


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

@pytest.mark.parametrize("name", cells.DRIVERS)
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
        count = 2 * FIRST_STAGE_FINGERS.get(drive, 1) + 2 * drive
    assert stage == expected
    assert len(cell.devices) == count
    assert sum(device.drain == output for device in cell.devices) == 2 * drive


# fingers of the buffers' first stage: one up to drive 8, and an internal fanout of four above it
FIRST_STAGE_FINGERS = {16: 4, 32: 8}


@pytest.mark.parametrize("name, fingers", [("agate_buf_8", 1), ("agate_buf_16", 4), ("agate_buf_32", 8)])
def test_buffer_first_stage_fingers(name, fingers):
    first = [device for device in cells.read_cell(name).devices if device.drain == "mid"]
    assert len(first) == 2 * fingers
    assert {device.name for device in first} == ({"Xfirst_n", "Xfirst_p"} if fingers == 1 else
                                                 {f"Xfirst_{kind}{k}" for kind in "np" for k in range(1, fingers + 1)})


def test_clock_buffers_are_buffers_and_inverters_stop_at_eight():
    assert cells.BUFFERS[-2:] == ("agate_buf_16", "agate_buf_32")
    assert cells.INVERTERS[-1] == "agate_inv_8" and "agate_inv_16" not in cells.CELLS
    assert cells.pins("agate_buf_32") == cells.BUFFER_PINS and not cells.is_inverting("agate_buf_16")
    for name in ("agate_inv_16", "agate_buf_64"):
        with pytest.raises(CellError, match=f"unknown cell '{name}'"):
            cells.pins(name)


# sky130_fd_sc_hd.spice: nand2_1 pfets w=1e+06u and a B-then-A nfet stack w=650000u from VGND,
# nor2_1 nfets w=650000u and an A-then-B pfet stack w=1e+06u from VPWR, all l=150000u
GATE_DEVICES = {
    "agate_nand2_1": {("pfet", 1.0, "Y", "A", "VPWR", "VPB"), ("pfet", 1.0, "Y", "B", "VPWR", "VPB"),
                      ("nfet", 0.65, "Y", "A", "stack", "VNB"), ("nfet", 0.65, "stack", "B", "VGND", "VNB")},
    "agate_nor2_1": {("nfet", 0.65, "Y", "A", "VGND", "VNB"), ("nfet", 0.65, "Y", "B", "VGND", "VNB"),
                     ("pfet", 1.0, "Y", "B", "stack", "VPB"), ("pfet", 1.0, "stack", "A", "VPWR", "VPB")},
}


@pytest.mark.parametrize("name", cells.GATES)
def test_gate_netlist_holds_kit_widths(name):
    cell = cells.read_cell(name)
    assert cell.pins == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")

    nfet, pfet = cells.DEVICE_MODELS
    kinds = {nfet: "nfet", pfet: "pfet"}
    found = [(kinds[device.model], device.width_um, device.drain, device.gate, device.source, device.body)
             for device in cell.devices]
    assert len(found) == 4
    assert set(found) == GATE_DEVICES[name]
    assert {device.length_um for device in cell.devices} == {cells.LENGTH_UM}


def test_gate_netlist_with_a_missing_input_fails(tmp_path):
    path = tmp_path / "agate_nand2_1.spice"
    path.write_text(cells.netlist_path("agate_nand2_1").read_text().replace(" A B VGND", " A VGND", 1))
    with pytest.raises(CellError, match=re.escape("has pins A VGND VNB VPB VPWR Y, expected A B VGND VNB VPB VPWR Y")):
        cells.read_cell("agate_nand2_1", path)


# logic of each cell

def _evaluate(function, inputs, state):
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(expression, {}, dict(zip(inputs, map(bool, state)))))


# drive strength and the study's driver

def test_output_width_counts_the_output_stage_only():
    # fingers of the hd inv_1 devices, and of the hd buf_1 output stage without its first stage
    assert cells.output_width_um("agate_inv_8") == pytest.approx(8 * (0.65 + 1.0))
    assert cells.output_width_um("agate_buf_8") == pytest.approx(8 * (0.52 + 0.79))
    assert cells.output_width_um("agate_buf_16") == pytest.approx(16 * (0.52 + 0.79))
    assert cells.output_width_um("agate_buf_32") == pytest.approx(32 * (0.52 + 0.79))


@pytest.mark.parametrize("names, strongest", [
    (["agate_buf_8", "agate_inv_8"], "agate_inv_8"), (["agate_inv_8", "agate_buf_8"], "agate_inv_8"),
    (["agate_inv_8", "agate_buf_16"], "agate_buf_16"), (["agate_buf_16", "agate_inv_8"], "agate_buf_16"),
    (["agate_buf_16", "agate_buf_32"], "agate_buf_32"), (["agate_buf_32", "agate_buf_16"], "agate_buf_32")])
def test_strongest_driver_in_either_order(names, strongest):
    assert cells.strongest_driver(names) == strongest


def test_strongest_driver_of_the_samples():
    assert cells.strongest_driver(flow.read_cells("ci")["drivers"]) == "agate_buf_32"
    assert cells.strongest_driver(flow.read_cells("default")["drivers"]) == "agate_buf_32"


@pytest.mark.parametrize("widths", [{"agate_buf_4": 5.0, "agate_inv_4": 5.0, "agate_inv_1": 1.0},
                                    {"agate_buf_4": 5.0, "agate_inv_4": 5.0 - 1e-12}])
def test_strongest_driver_refuses_a_tie(widths):
    with pytest.raises(CellError, match="tie"):
        cells.strongest_driver(widths, strength=widths.get)


def test_strongest_driver_just_past_a_tie():
    widths = {"agate_buf_4": 5.0, "agate_inv_4": 5.0 - 1e-6}
    assert cells.strongest_driver(widths, strength=widths.get) == "agate_buf_4"


@pytest.mark.parametrize("names, message", [([], "no driver"), (["agate_nand2_1"], "not an inverter or buffer"),
                                            (["agate_inv_8", "agate_inv_8"], "repeat"), (["nokit_inv_8"], "not an inverter")])
def test_strongest_driver_refuses_bad_lists(names, message):
    with pytest.raises(CellError, match=message):
        cells.strongest_driver(names)


def test_every_cell_has_a_truth_table():
    assert set(TRUTH) == set(cells.CELLS)
    for name in cells.CELLS:
        inputs = cells.logic(name).inputs
        assert set(TRUTH[name]) == set(itertools.product((0, 1), repeat=len(inputs)))


@pytest.mark.parametrize("name", cells.CELLS)
def test_logic_function_matches_truth_table(name):
    logic = cells.logic(name)
    assert (logic.inputs, logic.output) == (cells.input_pins(name), cells.output_pin(name))
    assert logic.inputs + cells.SUPPLY_PINS + (logic.output,) == cells.pins(name)
    assert {state: _evaluate(logic.function, logic.inputs, state) for state in TRUTH[name]} == TRUTH[name]


def test_logic_of_each_kind():
    assert cells.logic("agate_inv_4") == cells.Logic(("A",), "Y", "!A")
    assert cells.logic("agate_buf_8") == cells.Logic(("A",), "X", "A")
    assert cells.logic("agate_nand2_1") == cells.Logic(("A", "B"), "Y", "!(A&B)")
    assert cells.logic("agate_nor2_1") == cells.Logic(("A", "B"), "Y", "!(A|B)")
    with pytest.raises(CellError, match="unknown cell 'agate_nand3_1'"):
        cells.logic("agate_nand3_1")


def test_inverting_is_refused_for_gates():
    assert cells.is_inverting("agate_inv_2") and not cells.is_inverting("agate_buf_2")
    for name in cells.GATES:
        with pytest.raises(CellError, match="has two inputs"):
            cells.is_inverting(name)


@pytest.mark.parametrize("name", cells.GATES)
def test_gate_schedule_visits_every_input_state(name):
    edges, states = schedule(cells.logic(name).inputs)
    assert [label for _, label in edges] == ["A rise", "B rise", "A fall", "B fall"]
    assert states == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]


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

def test_model_lines_write_out_the_kit_section():
    library = cells.model_library()
    for section in cells.MODEL_SECTIONS:
        comment, *cards = cells.model_lines(section)
        assert comment == f"* models of section {section} of {library}"
        body = re.search(rf"^\.lib {section}$(.*?)^\.endl", library.read_text(), re.S | re.M).group(1)
        expected = [line if line.startswith(".param") else f".include {library.parent / line.split()[1]}"
                    for line in body.splitlines() if line.startswith((".param", ".include"))]
        assert cards == expected and len(cards) > 10
        assert any(card.endswith(f"parameters_fet_{section}.spice") for card in cards)
        assert all(Path(card.split()[1]).is_file() for card in cards if card.startswith(".include"))


MODEL_CHECK = """* {title}
{models}
.include {cell}
.temp 25
.option num_threads=1
Vpwr vpwr 0 1.8
Va a 0 pulse(0 1.8 0.1n 50p 50p 1n 2n)
X1 a 0 0 vpwr vpwr y agate_inv_4
C1 y 0 20f
.control
set filetype=binary
tran 2p 2.2n
write $RAW v(y) i(vpwr)
.endc
.end
"""


def test_written_out_section_gives_the_same_waveforms_as_the_library_line(tmp_path):
    # the kit's own .lib line, which loads every section, against the cards of one
    cell = cells.CELL_FOLDER / "agate_inv_4.spice"
    whole = spice.run(MODEL_CHECK.format(title="library line", models=f".lib {cells.model_library()} ss",
                                         cell=cell), tmp_path / "library", "deck")
    cards = spice.run(MODEL_CHECK.format(title="section cards", models="\n".join(cells.model_lines("ss")),
                                         cell=cell), tmp_path / "cards", "deck")
    assert sorted(whole) == sorted(cards) == ["i(vpwr)", "time", "v(y)"]
    for name in whole:
        assert np.array_equal(whole[name], cards[name]), name
    assert whole["v(y)"].max() > 1.5 and whole["v(y)"].min() < 0.1


def made_up_library(root, text):
    library = root / "sky130A" / cells.MODEL_LIBRARY
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(text)
    return library


def test_model_lines_resolve_includes_and_write_out_called_sections(tmp_path):
    other = tmp_path / "elsewhere" / "other.lib"
    other.parent.mkdir()
    other.write_text(".lib inner\n.include deep/inner.spice\n.endl inner\n.lib unused\n.include never.spice\n.endl\n")
    library = made_up_library(tmp_path, "\n".join([
        "* made-up model library", ".lib ss", ".param corner_factor=1", "", "* a comment",
        ".include continuous/fet.spice", '.INCLUDE "quoted/fet.spice"', f".include {tmp_path}/whole.spice",
        f".lib {other} inner", ".endl ss", ".lib tt", ".include tt.spice", ".endl tt", ""]))
    assert cells.model_lines("ss", pdk_root=tmp_path) == [
        f"* models of section ss of {library}", ".param corner_factor=1",
        f".include {library.parent}/continuous/fet.spice", f".include {library.parent}/quoted/fet.spice",
        f".include {tmp_path}/whole.spice", f".include {other.parent}/deep/inner.spice"]
    assert cells.model_lines("tt", pdk_root=tmp_path)[1:] == [f".include {library.parent}/tt.spice"]


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.endl tt\n.lib ssx\n.endl ssx\n", "no .lib ss section"),
    (".lib ss\n.include a.spice\n", "section ss has no .endl"),
    (".lib ss\n.endl\n.lib ss\n.endl\n", r"\.lib ss at lines 1, 3"),
    (".lib ss\n.model nfet nmos level=1\n.endl\n", r":2: '\.model nfet nmos level=1' in section ss is not a"),
    (".lib ss\nM1 d g s b nfet\n.endl\n", r":2: 'M1 d g s b nfet' in section ss"),
    (".lib ss\n.include\n.endl\n", r":2: '\.include' in section ss"),
    (".lib ss\n.lib LIBRARY ss\n.endl\n", "section ss calls itself"),
])
def test_a_garbled_model_library_fails(tmp_path, text, message):
    library = made_up_library(tmp_path, text.replace("LIBRARY", str(tmp_path / "sky130A" / cells.MODEL_LIBRARY)))
    with pytest.raises(KitError, match=message):
        cells.model_lines("ss", pdk_root=tmp_path)
    assert library.is_file()


def test_model_lines_fail_without_kit_or_section(tmp_path):
    with pytest.raises(KitError, match="model library not found"):
        cells.model_lines("tt", pdk="nokit")
    with pytest.raises(KitError, match="unknown model corner 'sf'"):
        cells.model_lines("sf")
    made_up_library(tmp_path, ".lib tt\n.endl tt\n")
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


def _ideal_levels(edges, levels, vdd=1.8):
    time_s = np.linspace(0, STOP_NS * 1e-9, 2201)
    output = np.full_like(time_s, levels[0] * vdd)
    for (at_ns, _), level in zip(edges, levels[1:]):
        output[time_s >= at_ns * 1e-9 + 0.05e-9] = level * vdd
    return time_s, output


def _gate_levels(name, follows=None):
    edges, states = schedule(("A", "B"))
    return edges, [TRUTH[follows or name][state] for state in states]


@pytest.mark.parametrize("name", cells.GATES)
def test_gate_check_passes_ideal_gates(name):
    assert cell_problems(name, *_ideal_levels(*_gate_levels(name)), 1.8) == []


@pytest.mark.parametrize("name, other", [("agate_nand2_1", "agate_nor2_1"), ("agate_nor2_1", "agate_nand2_1")])
def test_gate_check_fails_the_other_gate(name, other):
    problems = cell_problems(name, *_ideal_levels(*_gate_levels(name, other)), 1.8)
    assert sum("not within 10 %" in problem for problem in problems) == 2
    assert sum("50 % crossings" in problem for problem in problems) == 4


# the output follows the live input alone
@pytest.mark.parametrize("name, levels, settled", [
    ("agate_nand2_1", [1, 0, 0, 1, 1], "0.000 V at 3.4 ns, not within 10 % of VDD"),
    ("agate_nor2_1", [1, 1, 0, 0, 1], "1.800 V at 3.4 ns, not within 10 % of ground"),
])
def test_gate_check_fails_a_dead_input(name, levels, settled):
    edges, _ = _gate_levels(name)
    problems = cell_problems(name, *_ideal_levels(edges, levels), 1.8)
    assert len(problems) == 3
    assert problems[0] == settled


def test_gate_check_fails_glitch():
    time_s, output = _ideal_levels(*_gate_levels("agate_nand2_1"))
    output[(time_s > 7e-9) & (time_s < 7.2e-9)] = 0.0
    problems = cell_problems("agate_nand2_1", time_s, output, 1.8)
    assert problems == ["50 % crossings ['rise', 'fall', 'rise'] after A fall, expected one rise"]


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
def test_cells_follow_their_truth_tables(runs, corner_name):
    corner, vectors = corner_waves(runs, corner_name)
    problems = {}
    for name in cells.CELLS:
        found = cell_problems(name, vectors["time"], vectors[f"v(out_{name})"], corner.vdd)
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


# Verilog models, compiled as signoff compiles them (iverilog -g2012) and with USE_POWER_PINS

def compile_model(path, name, folder, power, bench=None):
    output = folder / f"{name}_{'power' if power else 'plain'}.vvp"
    words = ["iverilog", "-g2012", *(["-DUSE_POWER_PINS"] if power else []), "-s", "bench" if bench else name,
             "-o", str(output), str(path), *([str(bench)] if bench else [])]
    finished = subprocess.run(words, capture_output=True, text=True, check=False)
    assert finished.returncode == 0 and not finished.stdout.strip() and not finished.stderr.strip(), finished.stderr
    return output


def model_ports(path, name, folder, power):
    text = compile_model(path, name, folder, power).read_text()
    scope = re.search(rf'\.scope module, "{name}" "{name}".*?(?=\.scope|\Z)', text, re.S)
    found = re.findall(r'\.port_info (\d+) /(\w+) (\d+) "(.*)"', scope[0])
    return [(port, direction.lower(), int(width)) for _, direction, width, port in sorted(found, key=lambda row: int(row[0]))]


def model_levels(path, name, folder, power):
    """{input state: output level} of the model, through every input state."""
    logic = cells.logic(name)
    count = len(logic.inputs)
    links = [f".{pin}(state[{count - 1 - k}])" for k, pin in enumerate(logic.inputs)]
    if power:
        links += [".VGND(1'b0)", ".VNB(1'b0)", ".VPB(1'b1)", ".VPWR(1'b1)"]
    states = list(itertools.product((0, 1), repeat=count))
    steps = [f"state = {count}'b{''.join(map(str, state))}; #1 $display(\"LEVEL %b %b\", state, out);" for state in states]
    bench = folder / f"bench_{name}.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps", "module bench;", f"reg [{count - 1}:0] state;", "wire out;",
        f"{name} dut({', '.join(links)}, .{logic.output}(out));", "initial begin", *steps, "$finish;", "end", "endmodule", ""]))
    program = compile_model(path, name, folder, power, bench)
    finished = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    rows = re.findall(r"^LEVEL ([01xz]+) ([01xz])$", finished.stdout, re.M)
    assert len(rows) == len(states), finished.stdout
    return {tuple(int(bit) for bit in state): int(level) if level in "01" else level for state, level in rows}


def test_verilog_folder_holds_one_model_per_cell():
    assert sorted(path.stem for path in VERILOG_FOLDER.glob("*.v")) == sorted(cells.CELLS)
    for name in cells.CELLS:
        text = (VERILOG_FOLDER / f"{name}.v").read_text()
        assert "`timescale 1ns/1ps" in text
        assert re.findall(r"^module (\w+)", text, re.M) == [name]


@pytest.mark.parametrize("power", [False, True])
@pytest.mark.parametrize("name", cells.CELLS)
def test_verilog_ports_in_netlist_order(tmp_path, name, power):
    logic = cells.logic(name)
    netlist_pins = cells.read_cell(name).pins
    expected = [pin for pin in netlist_pins if power or pin not in cells.SUPPLY_PINS]
    directions = {pin: "output" if pin == logic.output else "input" for pin in netlist_pins}
    assert model_ports(VERILOG_FOLDER / f"{name}.v", name, tmp_path, power) == [(pin, directions[pin], 1) for pin in expected]


@pytest.mark.parametrize("power", [False, True])
@pytest.mark.parametrize("name", cells.CELLS)
def test_verilog_model_follows_truth_table(tmp_path, name, power):
    assert model_levels(VERILOG_FOLDER / f"{name}.v", name, tmp_path, power) == TRUTH[name]


def test_verilog_check_fails_wrong_and_missing_models(tmp_path):
    wrong = tmp_path / "agate_nand2_1.v"
    wrong.write_text((VERILOG_FOLDER / "agate_nand2_1.v").read_text().replace("~(A & B)", "~(A | B)"))
    assert model_levels(wrong, "agate_nand2_1", tmp_path, False) == TRUTH["agate_nor2_1"] != TRUTH["agate_nand2_1"]

    with pytest.raises(AssertionError, match="agate_nor2_1.v"):
        compile_model(tmp_path / "agate_nor2_1.v", "agate_nor2_1", tmp_path, False)
