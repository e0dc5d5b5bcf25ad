import shutil
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np
import pytest

from agate_ladder import flow
from agate_ladder.charact import grid
from agate_ladder.charact.liberty import DRIVERS_LIBRARY, file_name, write_liberty
from agate_ladder.charact.logic import arcs
from agate_ladder.charact.tables import CellResult
from agate_ladder.kit import read_kit
from agate_ladder.spines import bench, liberty, macros, paths, report, sdf
from agate_ladder.spines.paths import PathError, PathTiming

CORNER = flow.Corner("nominal", 25.0, "tt", 1.8)
EXAMPLE = "tests/cases/agate_drivers_example.lib"
SPINES = [SimpleNamespace(name="agate_spine_met5_w4_l8000_buf_8", driver="agate_buf_8"),
          SimpleNamespace(name="agate_spine_met1_w0p14_l500_buf_2", driver="agate_buf_2")]
SLEWS = (0.01, 0.05, 0.2, 0.5)
LOADS = (0.0005, 0.005, 0.02, 0.05)


def made_up_macro(name, offset):
    """Smooth tables whose corners all differ; the transitions stay on agate_inv_4's slew axis of the example."""
    tables = {}
    for k, table in enumerate(grid.TIMING_TABLES + grid.POWER_TABLES):
        base = 1.0 + offset + 0.1 * k if table.startswith("cell") else 0.2 + offset + 0.01 * k
        tables[table] = np.array([[base + 0.3 * slew + 2.0 * load + 0.05 * np.sqrt(slew * load) for load in LOADS]
                                  for slew in SLEWS])
    worst = grid.MidpointError("A", "cell_rise", 0.1, 0.01, 1.0, 1.001)
    return CellResult(cell=name, corner_name="tt", corner=CORNER, function="A", arcs=arcs(name), slews=SLEWS,
                      loads=LOADS, tables={"A": tables}, capacitance={"A": (0.0031, 0.0029)},
                      leakage=(("!A", 0.01), ("A", 0.02)), worst=worst, past=(), rounds=0, run_seconds=(1.0,),
                      seconds=1.0)


def made_up_libraries(folder):
    """The example drivers' library and made-up macros, named as the main job names the tt files."""
    folder.mkdir()
    shutil.copy(EXAMPLE, folder / file_name(CORNER, DRIVERS_LIBRARY))
    write_liberty([made_up_macro(spine.name, 0.1 * k) for k, spine in enumerate(SPINES)], "tt", CORNER, "0123abcd", folder)
    return folder


@pytest.fixture()
def libraries(tmp_path):
    return made_up_libraries(tmp_path / "lib")


# netlists

def test_the_committed_design_times_the_ci_samples_spines_in_order():
    sampled, _ = macros.read_spines("ci")
    records, _ = read_kit("nominal", 25.0)
    found = []
    for spine in sampled:
        record = records[spine.layer]
        width = record.min_width_um if spine.width == "min" else spine.width
        found.append(SimpleNamespace(name=macros.macro_name(spine.layer, width, spine.length_um, spine.driver),
                                     driver=spine.driver))
    assert [item.name for item in found] == [spine.name for spine in SPINES]
    assert paths.check_top(found) == paths.SPINE_TOP


def test_a_design_that_times_other_spines_is_refused(tmp_path):
    with pytest.raises(PathError, match="does not time the sampled spines"):
        paths.check_top(SPINES[::-1])
    with pytest.raises(PathError, match="cannot read"):
        paths.check_top(SPINES, tmp_path / "none.v")


def test_the_rc_design_puts_the_driver_on_the_spef_net():
    text = paths.rc_verilog_text([(spine.name, spine.driver) for spine in SPINES])
    assert "agate_buf_8 drv_0 (.A(drive_0), .X(spine_0));" in text
    assert "agate_inv_4 load_1 (.A(spine_1), .Y(out_1));" in text
    assert "agate_spine" not in text
    with pytest.raises(PathError, match="no spine"):
        paths.verilog_text([])


# OpenSTA

def test_opensta_times_the_macros_as_our_own_chain_of_lookups(libraries):
    run = paths.sta_run(SPINES, paths.liberty_paths(libraries, CORNER), paths.SPINE_TOP, "macros")
    cells = liberty.read_all(paths.liberty_paths(libraries, CORNER))
    for index, spine in enumerate(SPINES):
        delays = sdf.chain_delays(paths.stages(index, spine), cells, paths.INPUT_SLEW_S * 1e9, paths.OUTPUT_LOAD_F * 1e12)
        by_stage = {(delay.stage.instance, delay.sense): delay.delay_ns for delay in delays}
        # out_k falls through agate_buf_2 rising, the macro rising and agate_inv_4 falling
        falling = by_stage[(f"pre_{index}", "rise")] + by_stage[(f"spine_{index}", "rise")] + by_stage[(f"load_{index}", "fall")]
        rising = by_stage[(f"pre_{index}", "fall")] + by_stage[(f"spine_{index}", "fall")] + by_stage[(f"load_{index}", "rise")]
        assert run.delays[(index, "fall")] == pytest.approx(falling * 1e-9, abs=1e-14)
        assert run.delays[(index, "rise")] == pytest.approx(rising * 1e-9, abs=1e-14)
    assert len(run.lookups) == 6 * 4 and all(lookup.inside for lookup in run.lookups)


def test_opensta_reads_the_sdf_with_no_warning_and_gives_its_delays(libraries, tmp_path):
    files = paths.liberty_paths(libraries, CORNER)
    written = paths.write_sdf(SPINES, CORNER, files, tmp_path / "spine_top.sdf")
    with_sdf = paths.sta_run(SPINES, files, paths.SPINE_TOP, "sdf", sdf_file=written)
    plain = paths.sta_run(SPINES, files, paths.SPINE_TOP, "macros")
    for key, value in plain.delays.items():
        assert with_sdf.delays[key] == pytest.approx(value, abs=3e-15)


def test_a_lookup_past_the_axes_is_an_error_of_the_run(libraries, monkeypatch):
    # agate_inv_4's load axis ends at 0.1 pF in the example library
    monkeypatch.setattr(paths, "OUTPUT_LOAD_F", 0.2e-12)
    with pytest.raises(PathError, match="outside the axes"):
        paths.sta_run(SPINES, paths.liberty_paths(libraries, CORNER), paths.SPINE_TOP, "macros")


@pytest.mark.parametrize("kind", ["missing", "garbled"])
@pytest.mark.parametrize("what", ["sdf", "spef", "liberty"])
def test_a_missing_or_garbled_file_fails(libraries, tmp_path, kind, what):
    files = paths.liberty_paths(libraries, CORNER)
    target = {"sdf": tmp_path / "spine_top.sdf", "spef": tmp_path / "spine_top_rc.spef", "liberty": files[1]}[what]
    if kind == "missing":
        target.unlink(missing_ok=True)
    else:
        target.write_text("(DELAYFILE (CELL" if what == "sdf" else "*SPEF garbled\n*D_NET spine_0" if what == "spef"
                          else "library (cut) { cell (agate_spine_x) {")
    verilog = paths.SPINE_TOP
    if what == "spef":
        verilog = tmp_path / "spine_top_rc.v"
        verilog.write_text(paths.rc_verilog_text([(spine.name, spine.driver) for spine in SPINES]))
    options = {"sdf": {"sdf_file": target}, "spef": {"spef_file": target}, "liberty": {}}[what]
    with pytest.raises(PathError):
        paths.sta_run(SPINES, files if what != "spef" else files[:1], verilog, what, **options)


# reading OpenSTA's output

def block(arc, first, low1, high1, second, low2, high2):
    return [f"agate_arc\t{arc}\tx/Y", "A ^ -> Y v", f"------- input_net_transition = {first}",
            f"|       total_output_net_capacitance = {second}", f"|        {low2}     {high2}", "v      --------------------",
            f"{low1} | 0.1     0.2", f"{high1} | 0.3     0.4", "Table value = 0.2"]


def test_lookups_read_with_the_interval_beside_each():
    found = paths.read_lookups("\n".join(block("x/A", "0.05", "0.01", "0.1", "0.004", "0.001", "0.01")))
    assert len(found) == 1 and found[0].inside
    assert found[0].variables[0] == ("input_net_transition", 0.05, 0.01, 0.1)


@pytest.mark.parametrize("values", [("0.100002", "0.004"), ("0.009998", "0.004"), ("0.05", "0.010002"),
                                    ("0.05", "0.000998")])
def test_a_lookup_just_past_either_end_of_either_axis_is_outside(values):
    [found] = paths.read_lookups("\n".join(block("x/A", values[0], "0.01", "0.1", values[1], "0.001", "0.01")))
    assert not found.inside


def test_a_lookup_on_an_axis_end_is_inside():
    [found] = paths.read_lookups("\n".join(block("x/A", "0.1", "0.01", "0.1", "0.001", "0.001", "0.01")))
    assert found.inside


@pytest.mark.parametrize("text", [
    "agate_arc\tx/A\tx/Y\nDelay = 0.1\n",
    "\n".join(block("x/A", "0.05", "0.01", "0.1", "0.004", "0.001", "0.01")[:5]),
    "\n".join(block("x/A", "0.05", "0.01", "0.1", "0.004", "0.001", "0.01")).replace("|        0.001", "|  fast"),
    "------- input_net_transition = 0.05\n",
    "",
])
def test_garbled_or_missing_lookups_fail(text):
    with pytest.raises(PathError):
        paths.read_lookups(text)


def test_arrivals_are_read_for_every_path_and_edge():
    lines = [f"agate_path\t{index}\t{sense}\t0.000000\t0.000000\t{1 + index + (sense == 'rise'):.6f}\t0.1"
             for index in (0, 1) for sense in ("rise", "fall")]
    found = paths.read_arrivals("\n".join(lines), SPINES)
    assert found[(1, "rise")] == pytest.approx(3e-9) and found[(0, "fall")] == pytest.approx(1e-9)
    with pytest.raises(PathError, match="no result for path 1 fall"):
        paths.read_arrivals("\n".join(lines[:3]), SPINES)
    with pytest.raises(PathError, match="twice"):
        paths.read_arrivals("\n".join(lines + lines[:1]), SPINES)
    with pytest.raises(PathError, match="no arrival"):
        paths.read_arrivals("\n".join(lines).replace("3.000000", "INF"), SPINES)


# figures

def timing(spice_ps, macro_ps, sdf_ps=None, rc_ps=None, index=0):
    return PathTiming(index, "m", "tt", "rise", spice_ps * 1e-12, macro_ps * 1e-12, (sdf_ps or macro_ps) * 1e-12,
                      (rc_ps or spice_ps) * 1e-12)


def test_a_path_just_past_ten_percent_reads_past_ten():
    assert timing(1000.0, 1100.1).error_pct("macro") == pytest.approx(10.01)
    assert timing(1000.0, 899.9).error_pct("macro") == pytest.approx(10.01)
    assert timing(1000.0, 1099.9).error_pct("macro") < 10


def test_the_worst_path_is_found_in_either_order():
    small, large = timing(1000.0, 1020.0, 1090.0, index=0), timing(1000.0, 1050.0, 1010.0, index=1)
    for order in ([small, large], [large, small]):
        assert paths.worst(order, "macro") is large
        assert paths.worst(order, "sdf") is small
        assert report.figures(order) == pytest.approx({"timed_path_error_pct": 5.0, "timed_path_sdf_error_pct": 9.0,
                                                       "timed_path_rc_error_pct": 0.0})
    with pytest.raises(PathError):
        paths.worst([], "macro")


def test_a_path_that_ngspice_did_not_time_cannot_be_judged():
    with pytest.raises(PathError):
        timing(0.0, 1000.0).error_pct("macro")
    with pytest.raises(PathError):
        timing(1000.0, float("nan")).error_pct("macro")
    with pytest.raises(PathError):
        timing(1000.0, 1000.0).error_pct("elmore")


# ngspice

@dataclass(frozen=True)
class Fine:
    subcircuit_name: str = "agate_fine_x"

    def subcircuit(self):
        return ".subckt agate_fine_x near far ref\nR1 near far 100\nC1 far ref 1p\n.ends agate_fine_x\n"

    def totals(self):
        return 100.0, 1e-12


def test_the_path_deck_holds_each_stage_and_the_output_load():
    found = [SimpleNamespace(name=spine.name, driver=spine.driver, fine=Fine()) for spine in SPINES]
    text, (rise, fall, stop) = paths.spice_deck(found, CORNER, "tt")
    assert "Xdrv0 drive0 0 0 vpwr vpwr near0 agate_buf_8" in text and "Xline1 near1 far1 0 agate_fine_x" in text
    assert "Cout1 out1 0 1e-14" in text and text.count(".subckt agate_fine_x") == 1
    assert rise == paths.FIRST_EDGE_S and stop - fall == pytest.approx(fall - rise)


def edge(time, start, length, rising, vdd=1.8):
    shape = np.clip((time - start) / length, 0, 1)
    return vdd * (shape if rising else 1 - shape)


def waves(out_offset=0.0):
    time = np.linspace(0, 20e-9, 20001)
    ramp = edge(time, 1e-9, 50e-12, True) - edge(time, 11e-9, 50e-12, True) + 0.0
    drive = edge(time, 1.1e-9, 100e-12, True) * (time < 11e-9) + edge(time, 11.1e-9, 100e-12, False) * (time >= 11e-9)
    out = edge(time, 2e-9, 1e-9, False) * (time < 11e-9) + edge(time, 12e-9, 1e-9, True) * (time >= 11e-9) + out_offset
    return {"time": time, "v(in)": ramp, "v(drive0)": drive, "v(out0)": out}, (1e-9 - 1e-12, 11e-9 - 1e-12, 20e-9)


def test_path_delays_run_from_the_input_to_the_output():
    vectors, times = waves()
    delays, slews = paths.spice_edges(vectors, SPINES[:1], CORNER, times)
    assert delays[(0, "fall")] == pytest.approx(2.5e-9 - 1.025e-9, rel=1e-6)
    assert delays[(0, "rise")] == pytest.approx(12.5e-9 - 11.025e-9, rel=1e-6)
    assert slews[(0, "rise")] == pytest.approx(60e-12, rel=1e-3)


def test_a_path_that_did_not_settle_or_lacks_a_vector_fails():
    vectors, times = waves(out_offset=0.01)
    with pytest.raises(PathError, match="rail"):
        paths.spice_edges(vectors, SPINES[:1], CORNER, times)
    vectors, times = waves()
    del vectors["v(out0)"]
    with pytest.raises(PathError, match="no vector"):
        paths.spice_edges(vectors, SPINES[:1], CORNER, times)


# the bench's corner

def test_the_bench_takes_its_corner_by_name_from_the_lines_configuration():
    environment = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "100"}
    name, corner = bench.bench_corner(environment)
    assert name == "ss" and corner == flow.read_corners()["ss"] and corner.variant == "hrhc"


@pytest.mark.parametrize("change", [{"SIGNOFF_CORNER": ""}, {"SIGNOFF_CORNER": "nokit"}, {"SIGNOFF_TEMP": "25"},
                                    {"SIGNOFF_PROCESS": "tt"}, {"SIGNOFF_VDD": ""}])
def test_a_bench_corner_that_is_missing_or_disagrees_fails(change):
    environment = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "100"} | change
    with pytest.raises(flow.FlowError):
        bench.bench_corner(environment)
