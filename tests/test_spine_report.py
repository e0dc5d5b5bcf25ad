from types import SimpleNamespace

import pytest

from agate_ladder import flow
from agate_ladder.charact import grid
from agate_ladder.spines import macros, report, stage
from agate_ladder.spines.paths import CornerTiming, PathTiming
from agate_ladder.spines.stage import Built

NAME = "agate_spine_met5_w4_l8000_buf_8"


def result(corner, past=()):
    worst = grid.MidpointError("A", "cell_fall", 1.2, 0.0005, 1.5, 1.48)
    return SimpleNamespace(cell=NAME, corner_name=corner, slews=(0.01, 0.1, 1.9), loads=(0.0005, 0.036), rounds=1,
                           worst=worst, past=past, summary=lambda: f"{NAME} at {corner}")


def built():
    macro = SimpleNamespace(name=NAME, rc=SimpleNamespace(cells=64), fine=SimpleNamespace(segments=256))
    found = {"tt": [result("tt")], "ss": [result("ss")]}
    return Built(sampled=[], macros={"tt": [macro], "ss": [macro]},
                 axes={"agate_buf_8": macros.Axes(0.036, 1.9, "agate_inv_4 at ff")}, found=found,
                 written={"tt": found["tt"], "ss": []}, left_out=[(found["ss"][0], "a made-up reason")])


def timings(corner, macro_ps, sdf_ps):
    return CornerTiming(corner, [PathTiming(0, NAME, corner, "rise", 1000e-12, macro_ps * 1e-12, sdf_ps * 1e-12, 1020e-12),
                                 PathTiming(0, NAME, corner, "fall", 2000e-12, 2000e-12, 2000e-12, 2000e-12)],
                        72, False, {"macro": 0.1, "sdf": 0.1, "rc": 0.1})


def test_the_section_gives_the_grids_the_paths_and_what_was_left_out():
    text = "\n".join(report.section(built(), [timings("tt", 1010.0, 1030.0), timings("ff", 1040.0, 1000.0)],
                                    ["ss: a sampled macro is left out of the library"], "python -m agate_ladder run", "abc"))
    assert "| agate_buf_8 | 0.036 | 1.9 | agate_inv_4 at ff |" in text
    assert f"| tt | {NAME} | 64 | 256 | 3 × 2 | 1 |" in text and "| written |" in text
    assert f"| ss | {NAME} | 64 | 256 | 3 × 2 | 1 |" in text and "| left out |" in text
    assert f"- {NAME} at ss: a made-up reason" in text
    assert f"| tt | {NAME} | rise | 1000.0 | 1010.0 | 1 | 1030.0 | 3 | 1020.0 | 2 |" in text
    # the worst of each figure over the corners, whichever corner holds it
    assert ("Worst over the corners: timed_path_error_pct 4 %, timed_path_sdf_error_pct 3 %, timed_path_rc_error_pct 2 %."
            in text)
    assert "- ss: a sampled macro is left out of the library" in text


def test_the_bench_prints_each_figure_and_its_notes():
    timed = timings("tt", 1010.0, 1030.0)
    assert report.bench_figures(timed) == pytest.approx({"timed_path_error_pct": 1.0, "timed_path_sdf_error_pct": 3.0,
                                                         "timed_path_rc_error_pct": 2.0})
    notes = report.bench_notes(timed)
    assert "72 table lookups, every one inside its table's axes" in notes[0]
    assert any("out_0 rise: ngspice 1000.0 ps, macro 1010.0 ps (1 %)" in note for note in notes)


def test_a_corner_without_a_sampled_macro_or_a_path_cell_is_left_untimed(tmp_path):
    spine = macros.Spine("met5", 4.0, 8000.0, "agate_buf_8")
    macro = SimpleNamespace(name=NAME, spine=spine)
    found = built()
    found.sampled = [spine]
    found.drivers = {"tt": {"agate_buf_2"}, "ss": {"agate_buf_2", "agate_inv_4"}}
    corners = {name: flow.read_corners()[name] for name in ("tt", "ss")}
    found.macros = {"tt": [macro], "ss": [macro]}
    timed, untimed = stage.time_paths(found, corners, tmp_path, tmp_path, workers=1, netlists=tmp_path)
    assert timed == []
    assert untimed == ["tt: agate_inv_4 is not in the drivers' library", "ss: a sampled macro is left out of the library"]
    assert not list(tmp_path.iterdir())
