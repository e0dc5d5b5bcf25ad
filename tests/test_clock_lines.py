from types import SimpleNamespace

import pytest

from agate_ladder.flow import ClockLine
from agate_ladder.timing import clock_lines, farend
from agate_ladder.timing.clock_lines import ClockError
from agate_ladder.timing.farend import Plan

BOTH = ("agate_buf_16", "agate_buf_32")


def setup(layer, width_um, corner="tt", least_um=1.6):
    section = SimpleNamespace(layer=layer, width_um=width_um, record=SimpleNamespace(min_width_um=least_um))
    name = f"{layer}_w{width_um:g}"
    return SimpleNamespace(line=SimpleNamespace(section=section), name=name, corner_name=corner)


SETUPS = {"tt": [setup("met1", 0.14, least_um=0.14), setup("met5", 1.6), setup("met5", 4.0)],
          "ss": [setup("met5", 1.6, "ss"), setup("met5", 4.0, "ss")]}


def point(line, length, driver, corner="tt"):
    return SimpleNamespace(line=line, length_um=length, driver=driver, corner=corner)


def test_each_clock_line_finds_its_studied_line_at_tt():
    lines = [ClockLine("met5", "min", (2000.0, 8000.0), BOTH), ClockLine("met5", 4.0, (4000.0,), ("agate_buf_16",))]
    found, already = clock_lines.jobs(SETUPS, lines, [])
    assert [(item.name, item.corner_name, plan) for item, plan in found] == [
        ("met5_w1.6", "tt", Plan(2000.0, BOTH, False)), ("met5_w1.6", "tt", Plan(8000.0, BOTH, False)),
        ("met5_w4", "tt", Plan(4000.0, ("agate_buf_16",), False))]
    assert already == []


def test_a_point_that_the_driven_lines_ran_is_not_run_again():
    lines = [ClockLine("met5", 4.0, (2000.0, 8000.0), BOTH)]
    driven = [point("met5_w4", 8000.0, "agate_buf_32"), point("met5_w4", 2000.0, "agate_buf_16", "ss"),
              point("met5_w1.6", 2000.0, "agate_buf_16"), point("met5_w4", 4000.0, "agate_buf_16")]
    found, already = clock_lines.jobs(SETUPS, lines, driven)
    assert [plan for _, plan in found] == [Plan(2000.0, BOTH, False), Plan(8000.0, ("agate_buf_16",), False)]
    assert already == [("met5_w4", 8000.0, "agate_buf_32")]

    # with both drivers run, the length is left out whole
    found, already = clock_lines.jobs(SETUPS, lines, driven + [point("met5_w4", 8000.0, "agate_buf_16")])
    assert [plan for _, plan in found] == [Plan(2000.0, BOTH, False)]
    assert already == [("met5_w4", 8000.0, "agate_buf_16"), ("met5_w4", 8000.0, "agate_buf_32")]


@pytest.mark.parametrize("setups", [{"ss": SETUPS["ss"]}, {"tt": SETUPS["tt"][:1]},
                                    {"tt": SETUPS["tt"] + [setup("met5", 4.0)]}])
def test_a_clock_line_without_exactly_one_studied_line_at_tt_fails(setups):
    line = ClockLine("met5", 4.0, (2000.0,), BOTH, "sample.toml: [clock] entry default number 2")
    with pytest.raises(ClockError, match=r"^sample.toml: \[clock\] entry default number 2: met5 at width 4.0 has [02] "):
        clock_lines.jobs(setups, [line], [])


def test_run_hands_its_plans_to_the_far_end_runs(monkeypatch):
    given = {}

    def run_jobs(jobs, folder, cache, workers, stage):
        given.update(jobs=jobs, folder=folder, cache=cache, workers=workers, stage=stage)
        return ["comparison"], 3
    monkeypatch.setattr(farend, "run_jobs", run_jobs)
    lines = [ClockLine("met5", 4.0, (8000.0,), BOTH)]
    assert clock_lines.run(SETUPS, lines, [], "clock", "cache", 4) == (["comparison"], 3, [])
    assert given["stage"] == "clock lines" and given["workers"] == 4 and len(given["jobs"]) == 1

    # nothing left to run starts no run
    given.clear()
    driven = [point("met5_w4", 8000.0, driver) for driver in BOTH]
    assert clock_lines.run(SETUPS, lines, driven, "clock", "cache", 4) == ([], 0, [("met5_w4", 8000.0, driver)
                                                                                  for driver in BOTH])
    assert given == {}


def test_the_report_names_the_clock_lines():
    assert clock_lines.describe([], []) == ""
    lines = [ClockLine("met5", "min", (2000.0, 4000.0), BOTH), ClockLine("met5", 4.0, (8000.0,), ("agate_buf_32",))]
    assert "at 1000, 2000 and 4000 µm" in clock_lines.describe([ClockLine("met5", 4.0, (1000.0, 2000.0, 4000.0), BOTH)], [])
    text = clock_lines.describe(lines, [])
    assert text == ("The sample's clock lines are driven at tt alone beside the other points, fine line against "
                    "written ladder in the same way: met5 of minimum width at 2000 and 4000 µm behind agate_buf_16 "
                    "and agate_buf_32; met5 of 4 µm width at 8000 µm behind agate_buf_32.")
    assert clock_lines.describe(lines, [("met5_w4", 8000.0, "agate_buf_32")]).endswith("by that stage (1 here).")
