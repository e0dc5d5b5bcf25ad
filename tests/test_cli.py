import inspect
import os
import subprocess
import sys
from argparse import Namespace
from pathlib import Path
from types import SimpleNamespace

import pytest

from agate_ladder import cli, driven_bench, flow, ladder_bench, solver_bench, spice
from agate_ladder import study as study_module
from agate_ladder.report import results
from agate_ladder.timing.farend import FarEndError

ROOT = Path(__file__).resolve().parent.parent
LINE_CORNER = {"SIGNOFF_RC": "nominal", "SIGNOFF_TEMP": "25"}
DEVICE_CORNER = LINE_CORNER | {"SIGNOFF_VDD": "1.8", "SIGNOFF_PROCESS": "tt"}


def one_error_line(captured):
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith("agate-ladder: error: ")
    return lines[0]


def bench_environment(corner):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return environment | corner


# --jobs

@pytest.mark.parametrize("command", ["run", "study", "bench", "bench-driven"])
@pytest.mark.parametrize("jobs", ["0", "-1", "1.5", "two"])
def test_jobs_below_one_or_not_whole_fail(command, jobs, capsys, monkeypatch):
    for name, value in DEVICE_CORNER.items():
        monkeypatch.setenv(name, value)
    assert cli.main([command, "--jobs", jobs]) == 1
    captured = capsys.readouterr()
    assert f"--jobs is '{jobs}', not a whole number of at least 1" in one_error_line(captured)
    assert captured.out == ""


def test_study_and_run_refuse_jobs_alike(capsys):
    found = []
    for command in ("study", "run"):
        status = cli.main([command, "--jobs", "x"])
        found.append((status, one_error_line(capsys.readouterr())))
    assert found[0] == found[1] == (1, "agate-ladder: error: --jobs is 'x', not a whole number of at least 1")


def test_one_job_passes_to_the_next_check(capsys):
    assert cli.main(["run", "--jobs", "1", "--sample", "nosuch"]) == 1
    line = one_error_line(capsys.readouterr())
    assert "--jobs" not in line and "no sample 'nosuch'" in line
    assert cli._job_count("1") == 1 and cli._job_count("2") == 2


# output folders, checked before any stage

def run_arguments(tmp_path, **given):
    folders = {"out": str(tmp_path / "out"), "lib": str(tmp_path / "lib"), "report": None, "rule": None}
    return Namespace(**(folders | given))


def test_writable_output_folders_pass_and_nothing_is_made(tmp_path):
    cli._check_outputs(run_arguments(tmp_path, report=str(tmp_path / "doc" / "results.md"),
                                     rule=str(tmp_path / "data" / "cascade_rule.toml")))
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("option", ["out", "lib", "report", "rule"])
def test_an_output_below_a_file_fails_before_any_stage(option, tmp_path, capsys):
    blocker = tmp_path / "plain_file"
    blocker.write_text("not a folder\n")
    target = blocker / "below" / ("results.md" if option in ("report", "rule") else "")
    assert cli.main(["run", "--sample", "ci", "--jobs", "2", f"--{option}", str(target)]) == 1
    captured = capsys.readouterr()
    assert f"--{option} " in one_error_line(captured) and f"{blocker} is not a folder" in captured.err
    assert captured.out == ""


def test_a_report_that_is_a_folder_fails(tmp_path, capsys):
    assert cli.main(["run", "--sample", "ci", "--report", str(tmp_path)]) == 1
    assert "is a folder, not a file" in one_error_line(capsys.readouterr())


@pytest.fixture
def unwritable(tmp_path):
    """A folder that this process cannot write in: read-only for a user, immutable for root."""
    folder = tmp_path / "locked"
    folder.mkdir()
    if os.geteuid() != 0:
        folder.chmod(0o555)
        yield folder
        folder.chmod(0o755)
        return
    done = subprocess.run(["chattr", "+i", str(folder)], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.skip(f"root cannot make an immutable folder here: {done.stderr.strip()}")
    yield folder
    subprocess.run(["chattr", "-i", str(folder)], check=True)


@pytest.mark.parametrize("option", ["out", "lib", "rule"])
def test_an_unwritable_output_folder_fails_before_any_stage(option, unwritable, capsys):
    target = unwritable / ("cascade_rule.toml" if option == "rule" else "lib")
    assert cli.main(["run", "--sample", "ci", "--jobs", "2", f"--{option}", str(target)]) == 1
    captured = capsys.readouterr()
    assert f"cannot write in {unwritable}" in one_error_line(captured)
    assert captured.out == ""


def test_an_os_error_becomes_one_line(monkeypatch, capsys):
    def refuse(arguments):
        raise PermissionError(13, "Permission denied", "build/lines/results.md")
    monkeypatch.setattr(cli, "_pending", refuse)
    assert cli.main(["pending"]) == 1
    assert one_error_line(capsys.readouterr()) == "agate-ladder: error: build/lines/results.md: Permission denied"


def test_a_programming_error_keeps_its_traceback(monkeypatch):
    def broken(arguments):
        raise TypeError("a bug")
    monkeypatch.setattr(cli, "_pending", broken)
    with pytest.raises(TypeError, match="a bug"):
        cli.main(["pending"])


# outputs as soon as their stage is done

def test_the_cascade_rule_is_written_before_the_driven_lines(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run", lambda *arguments: ([], {}))
    monkeypatch.setattr(flow, "cascade_study", lambda *arguments: [])
    monkeypatch.setattr(study_module, "rule_text", lambda lines, command, commit: "# the rule\n")

    def stop(*arguments):
        raise FarEndError("the driven lines stop here")
    monkeypatch.setattr(driven_bench, "main_job_setups", stop)
    rule = tmp_path / "data" / "cascade_rule.toml"
    out = tmp_path / "out"
    assert cli.main(["run", "--sample", "ci", "--jobs", "2", "--out", str(out), "--lib", str(tmp_path / "lib"),
                     "--rule", str(rule), "--report", str(tmp_path / "results.md")]) == 1
    assert "the driven lines stop here" in one_error_line(capsys.readouterr())
    assert (out / "cascade_rule.toml").read_text() == rule.read_text() == "# the rule\n"
    assert not (out / "results.md").exists() and not (tmp_path / "results.md").exists()
    assert not list(tmp_path.rglob("*.partial"))


# the cascade study's driver and workers

@pytest.mark.parametrize("command", ["run", "study"])
def test_the_cascade_study_runs_behind_the_strongest_driver_with_the_given_jobs(command, tmp_path, monkeypatch,
                                                                               capsys):
    real = flow.cascade_study
    calls = []

    def recorded(*arguments, **options):
        calls.append(inspect.signature(real).bind(*arguments, **options).arguments)
        raise flow.FlowError("the cascade study stops here")
    monkeypatch.setattr(flow, "run", lambda *arguments: ([], {}))
    monkeypatch.setattr(flow, "cascade_study", recorded)
    assert cli.main([command, "--sample", "ci", "--jobs", "3", "--out", str(tmp_path / "out")]) == 1
    assert one_error_line(capsys.readouterr()).endswith("the cascade study stops here")
    [call] = calls
    assert call["driver"] == "agate_buf_32" and call["workers"] == 3
    assert call["corner_name"] == flow.STUDY_CORNER and call["lengths"] == [500.0, 8000.0]


# the main job's later stages, each replaced by a stand-in that records what it is given

@pytest.fixture
def main_job(tmp_path, monkeypatch):
    from agate_ladder import charact, library, playback
    from agate_ladder.report import departure
    from agate_ladder.spines import report as spine_report, stage as spine_stage
    from agate_ladder.timing import axes, farend
    from agate_ladder.views import verilog

    seen = {}

    def keep(name, value=None):
        def stand_in(*arguments, **options):
            seen[name] = (arguments, options)
            return value
        return stand_in

    def cell(name):
        return SimpleNamespace(cell=name, summary=lambda: f"{name} characterised")

    monkeypatch.setattr(flow, "run", lambda *arguments: ([], {}))
    monkeypatch.setattr(flow, "cascade_study", lambda *arguments: [])
    monkeypatch.setattr(study_module, "rule_text", lambda lines, command, commit: "# the rule\n")
    monkeypatch.setattr(driven_bench, "main_job_setups", lambda *arguments: {})
    monkeypatch.setattr(playback, "check", keep("playback", []))
    monkeypatch.setattr(farend, "run", lambda *arguments, **options: ([], 0))
    monkeypatch.setattr(farend, "worst", lambda found: SimpleNamespace(worst_pct=1.0, line="met1_w0.14", length_um=700.0,
                                                                      driver="agate_inv_2", corner="tt"))
    monkeypatch.setattr(driven_bench, "hand_point", lambda *arguments: ("setup", ["edges"]))
    monkeypatch.setattr(axes, "axis_ends", lambda studies, corner, *arguments: SimpleNamespace(
        corner=corner, load_pf=1.0, slew_ns=2.0, slowest="met1_w0.14"))
    found = {"tt": [cell("agate_inv_8"), cell("agate_inv_4")], "ss": [cell("agate_inv_4")]}
    monkeypatch.setattr(library, "characterise_roles", lambda *arguments: found)
    monkeypatch.setattr(charact, "left_out", lambda found: [])
    monkeypatch.setattr(charact, "kept", lambda found: found)
    monkeypatch.setattr(charact, "pending_problems", lambda found, rows: [])
    monkeypatch.setattr(library, "write_libraries", keep("libraries", []))
    monkeypatch.setattr(verilog, "write_models", lambda *arguments: [])
    monkeypatch.setattr(driven_bench, "hand_checks", keep("hand", []))
    monkeypatch.setattr(departure, "run", keep("departure", ([], [])))
    monkeypatch.setattr(departure, "heat_maps", keep("heat maps", []))
    monkeypatch.setattr(departure, "section", lambda *arguments: [])
    monkeypatch.setattr(results, "write", keep("report", "# Line results\n"))
    monkeypatch.setattr(spine_stage, "build", keep("spines", SimpleNamespace(problems=[])))
    monkeypatch.setattr(spine_stage, "time_paths", lambda *arguments: ([], []))
    monkeypatch.setattr(spine_report, "printed", lambda built: [])
    monkeypatch.setattr(spine_report, "printed_paths", lambda timed, untimed: [])
    monkeypatch.setattr(spine_report, "section", lambda *arguments: [])
    monkeypatch.setattr(cli, "_command", lambda: "python -m agate_ladder run --sample ci")
    return SimpleNamespace(seen=seen, found=found, arguments=[
        "run", "--sample", "ci", "--jobs", "2", "--out", str(tmp_path / "out"), "--lib", str(tmp_path / "lib")])


def test_the_hand_check_reads_this_runs_liberty_and_every_output_names_the_run(main_job, tmp_path):
    assert cli.main(main_job.arguments) == 0
    seen = main_job.seen
    assert seen["hand"][0][-1] == tmp_path / "lib" / "agate_drivers__tt_025C_1v80.lib"
    for name in ("libraries", "departure", "heat maps"):
        source = seen[name][1].get("source") or seen[name][0][-1]
        assert (source.command, source.sample) == ("python -m agate_ladder run --sample ci", "ci"), name
    assert seen["report"][1]["kit_check"] == results.no_kit_check_section()


def test_without_a_receiver_of_its_own_the_hand_check_is_left_out(main_job, capsys):
    main_job.found["tt"].pop()
    assert cli.main(main_job.arguments) == 0
    assert "hand" not in main_job.seen
    driven = main_job.seen["report"][0][7]
    assert driven.hand_checks == []
    assert driven.hand_left_out == "agate_inv_4 at tt is not in this run's library, so there is no pin capacitance of its own"
    assert f"hand check left out: {driven.hand_left_out}" in capsys.readouterr().out


def test_the_clock_lines_join_the_driven_points_of_the_report_and_the_departure(main_job, monkeypatch, capsys):
    from agate_ladder.timing import clock_lines, farend

    driven_point = SimpleNamespace(line="met5_w4", length_um=500.0, driver="agate_buf_32", corner="tt")
    clock_point = SimpleNamespace(line="met5_w4", length_um=2000.0, driver="agate_buf_16", corner="tt")
    lines = [flow.ClockLine("met5", 4.0, (2000.0, 8000.0), ("agate_buf_16", "agate_buf_32"))]
    given = {}

    def clock_run(setups, clock_spines, driven, folder, cache, workers):
        given.update(spines=clock_spines, driven=list(driven), workers=workers)
        return [clock_point], 1, [("met5_w4", 8000.0, "agate_buf_32")]
    monkeypatch.setattr(flow, "read_clock", lambda sample: lines)
    monkeypatch.setattr(farend, "run", lambda *arguments, **options: ([driven_point], 0))
    monkeypatch.setattr(clock_lines, "run", clock_run)
    assert cli.main(main_job.arguments) == 0
    assert given == {"spines": lines, "driven": [driven_point], "workers": 2}
    assert main_job.seen["departure"][0][1] == [driven_point, clock_point]
    driven = main_job.seen["report"][0][7]
    assert driven.comparisons == [driven_point, clock_point]
    assert driven.clock.startswith("The sample's clock lines are driven at tt alone")
    assert "met5 of 4 µm width at 2000 and 8000 µm behind agate_buf_16 and agate_buf_32" in driven.clock
    assert "clock lines: 1 comparisons, 1 decks from the cache, 1 points left to the driven lines" in capsys.readouterr().out


# bench corners

def test_the_line_bench_runs_without_supply_and_process(tmp_path):
    environment = bench_environment(LINE_CORNER) | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "agate_ladder", "bench", "--sample", "ci", "--jobs", "2"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("dc_resistance_error_pct = ") == 6
    assert done.stdout.count("low_inductance_error_pct = ") == 6
    for name in ("met1_w0.14", "met2_w0.14", "met3_w0.3", "met4_w0.3", "met5_w1.6", "met5_w4"):
        assert f"* {name} at " in done.stdout
    assert "line parameters: 6 jobs" in done.stderr and "line parameters: 6/6 jobs done" in done.stderr
    assert "\r" not in done.stderr


@pytest.mark.parametrize("command", ["bench-ladder", "bench-driven"])
@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_PROCESS"])
def test_benches_with_transistors_stop_without_supply_or_process(command, missing, monkeypatch, capsys):
    for name, value in DEVICE_CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    assert cli.main([command, "--jobs", "2"]) == 1
    captured = capsys.readouterr()
    assert f"{missing} is not set" in one_error_line(captured)
    assert " = " not in captured.out


@pytest.mark.parametrize("command, module, stage", [("bench", flow, "run"), ("bench-solver", solver_bench, "ladders"),
                                                    ("bench-band", ladder_bench, "run"),
                                                    ("bench-strong", driven_bench, "bench_setups")])
def test_benches_without_transistors_pass_the_corner_without_supply_or_process(command, module, stage, monkeypatch,
                                                                             capsys):
    for name in DEVICE_CORNER:
        monkeypatch.delenv(name, raising=False)
    for name, value in LINE_CORNER.items():
        monkeypatch.setenv(name, value)

    def reached(*arguments, **options):
        raise flow.FlowError("the bench got past its corner")
    monkeypatch.setattr(module, stage, reached)
    assert cli.main([command, "--jobs", "2"]) == 1
    assert one_error_line(capsys.readouterr()).endswith("the bench got past its corner")


@pytest.mark.parametrize("command, names", [
    ("bench", "SIGNOFF_RC and SIGNOFF_TEMP are"), ("bench-solver", "SIGNOFF_RC and SIGNOFF_TEMP are"),
    ("bench-band", "SIGNOFF_RC and SIGNOFF_TEMP are"), ("bench-strong", "SIGNOFF_RC and SIGNOFF_TEMP are"),
    ("bench-ladder", "SIGNOFF_RC, SIGNOFF_TEMP, SIGNOFF_VDD and SIGNOFF_PROCESS are"),
    ("bench-driven", "SIGNOFF_RC, SIGNOFF_TEMP, SIGNOFF_VDD and SIGNOFF_PROCESS are")])
def test_a_bench_without_its_corner_names_every_variable_at_once(command, names, monkeypatch, capsys):
    for name in DEVICE_CORNER:
        monkeypatch.delenv(name, raising=False)
    assert cli.main([command, "--jobs", "2"]) == 1
    line = one_error_line(capsys.readouterr())
    assert f"the bench takes its corner from the environment, and {names} not set." in line
    assert "signoff sets these variables from the [[corner]] that it runs (SIGNOFF_RC from params.rc" in line
    example = " ".join(f"{name}={value}" for name, value in DEVICE_CORNER.items() if name in line)
    assert line.endswith(f"to run the bench by hand, set them in the environment, e.g. {example} for tt")


# samples

def test_an_unknown_sample_lists_the_samples(capsys):
    assert cli.main(["run", "--sample", "nosuch"]) == 1
    assert one_error_line(capsys.readouterr()).endswith("there is no sample 'nosuch' (samples: ci, default)")


@pytest.fixture
def sample_copy(tmp_path, monkeypatch):
    """A copy of signoff/sample.toml that the commands read in its place, and a first stage that must not start."""
    copy = tmp_path / "sample.toml"
    copy.write_bytes(flow.SAMPLE_FILE.read_bytes())
    monkeypatch.setattr(flow, "SAMPLE_FILE", copy)

    def started(*arguments, **options):
        raise AssertionError("the first stage started")
    monkeypatch.setattr(flow, "run", started)
    return copy


def changed(path, old, new):
    text = path.read_bytes()
    assert text.count(old) == 1, old
    path.write_bytes(text.replace(old, new))


def run_on_copy(tmp_path, command="run"):
    return cli.main([command, "--sample", "ci", "--jobs", "2", "--out", str(tmp_path / "out"),
                     *(["--lib", str(tmp_path / "lib")] if command == "run" else [])])


@pytest.mark.parametrize("command", ["run", "study"])
def test_a_byte_that_is_not_utf8_in_the_sample_names_the_file_and_line(command, sample_copy, tmp_path, capsys):
    changed(sample_copy, b"[cells.ci]", b"[cells.ci]  # \xff")
    line = sample_copy.read_bytes().split(b"\n").index(b"[cells.ci]  # \xff") + 1
    assert run_on_copy(tmp_path, command) == 1
    captured = capsys.readouterr()
    assert one_error_line(captured) == (f"agate-ladder: error: {sample_copy}:{line}: byte 0xff is not UTF-8, "
                                        "so the sample file cannot be read")
    assert captured.out == ""


# every role, and the kit check's cells, before the first stage
@pytest.mark.parametrize("old, new, message", [
    (b'[cells.ci]\ndrivers = ["agate_inv_1", "agate_inv_2"', b'[cells.ci]\ndrivers = ["agate_inv_1", "agate_inv_3"',
     "[cells.ci] drivers names 'agate_inv_3', which is not an inverter or buffer of ours"),
    (b'[cells.ci]\ndrivers = ["agate_inv_1", "agate_inv_2"', b'[cells.ci]\ndrivers = ["agate_inv_1", "agate_nor2_1"',
     "[cells.ci] drivers names 'agate_nor2_1', which is not an inverter or buffer of ours"),
    (b'receivers = ["agate_inv_4"]\nlogic = ["agate_nand2_1", "agate_nor2_1"]\n\n[cells.default]',
     b'receivers = ["agate_inv_3"]\nlogic = ["agate_nand2_1", "agate_nor2_1"]\n\n[cells.default]',
     "[cells.ci] receivers names 'agate_inv_3', which is not a cell of ours"),
    (b'logic = ["agate_nand2_1", "agate_nor2_1"]\n\n[cells.default]',
     b'logic = ["agate_nand3_1", "agate_nor2_1"]\n\n[cells.default]',
     "[cells.ci] logic names 'agate_nand3_1', which is not a cell of ours"),
    (b'ci = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"', b'ci = ["sky130_fd_sc_hd__inv_3", "sky130_fd_sc_hd__inv_4"',
     "[kitcheck] entry ci names 'sky130_fd_sc_hd__inv_3', which is not one of"),
])
def test_an_unknown_cell_is_found_before_the_first_stage(old, new, message, sample_copy, tmp_path, capsys):
    changed(sample_copy, old, new)
    assert run_on_copy(tmp_path) == 1
    captured = capsys.readouterr()
    assert one_error_line(captured).startswith(f"agate-ladder: error: {sample_copy}: {message}")
    assert captured.out == "" and not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, message", [
    (b'layer = "met1"\nwidth = "min"\n\n[[ci]]', b'layer = "met1"\nwidth = "mni"\n\n[[ci]]',
     "[[ci]] number 1 has width 'mni', neither 'min' nor a positive number of um"),
    (b'layer = "met5"\nwidth = 4.0\n\n# Lines', b'layer = "met9"\nwidth = 4.0\n\n# Lines',
     "[[ci]] number 6 has layer 'met9', not one of met1, met2, met3, met4, met5"),
    (b'layer = "met5"\nwidth = 4.0\n\n# Lines', b'layer = "met5"\nwidth = -4.0\n\n# Lines',
     "[[ci]] number 6 has width -4.0, neither 'min' nor a positive number of um"),
])
def test_a_bad_line_names_the_file_and_entry(old, new, message, sample_copy, tmp_path, capsys):
    changed(sample_copy, old, new)
    for command in ("run", "study"):
        assert run_on_copy(tmp_path, command) == 1
        captured = capsys.readouterr()
        assert one_error_line(captured) == f"agate-ladder: error: {sample_copy}: {message}"
        assert captured.out == ""


def test_a_width_below_the_layers_least_names_the_file_and_entry(sample_copy, nominal):
    changed(sample_copy, b'layer = "met5"\nwidth = 4.0\n\n# Lines', b'layer = "met5"\nwidth = 1.5\n\n# Lines')
    line = flow.read_sample("ci")[2]
    with pytest.raises(flow.FlowError) as raised:
        line.section(nominal)
    assert str(raised.value) == (f"{sample_copy}: [[ci]] number 6: met5 width 1.5 is neither 'min' nor a number of "
                                 f"at least {nominal['met5'].min_width_um} um")


# the kit check's section, carried over from the earlier report

def test_a_kit_check_that_cannot_be_carried_over_fails_before_the_first_stage(sample_copy, tmp_path, capsys):
    report = tmp_path / "results.md"
    report.write_text("# Line results\n\n## Kit check\n\nSome medians of unknown origin.\n")
    assert cli.main(["run", "--sample", "ci", "--out", str(tmp_path / "out"), "--lib", str(tmp_path / "lib"),
                     "--report", str(report)]) == 1
    captured = capsys.readouterr()
    assert one_error_line(captured) == (f"agate-ladder: error: {report}: its Kit check section is neither the medians "
                                        "that kit-check writes nor the note that no kit check was run, so it cannot be "
                                        "carried over")
    assert captured.out == ""


def test_the_kit_check_comes_from_the_report_then_the_run_folder(tmp_path):
    from tests.test_kit_check_report import REPORT

    section = results.kit_check_section(REPORT, "report.json", "abc123")
    out = tmp_path / "out"
    out.mkdir()
    arguments = run_arguments(tmp_path, report=str(tmp_path / "doc" / "results.md"))
    assert cli._kit_check_section(arguments) == results.no_kit_check_section()
    (out / "results.md").write_text("# Line results\n\n" + section)
    assert "abc123" in cli._kit_check_section(arguments)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "results.md").write_text("# Line results\n")
    assert cli._kit_check_section(arguments) == results.no_kit_check_section()
