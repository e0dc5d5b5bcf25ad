"""The agate-ladder command line."""

import argparse
import json
from concurrent.futures import ThreadPoolExecutor
import os
import shlex
import sys
import tempfile
import time
from pathlib import Path

from . import boundary, driven_bench, flow, ladder_bench, pending, playback, solver_bench, spice
from . import study as study_module
from . import charact, library
from .charact import kitcells
from .charact.logic import CharacterisationError
from .timing import axes, clock_lines, farend
from .views import verilog
from .extract import cascade
from .extract.cascade import CascadeError
from .extract.lumped import ExtractionError
from .line.fineline import FineLineError
from .line.foster import FosterError
from .timing.farend import FarEndError
from .timing.solver import SolverError
from .report.departure import DepartureError
from .views.rc import RcError
from .views.spef import SpefError
from .timing.waveform import WaveformError
from .views.ladder import LadderError
from .views.readback import ReadbackError
from .kit import KitError, format_lef_differences, read_kit
from .provenance import Provenance
from .report import boundary as boundary_report, departure, histograms, results
from .spice import SpiceError
from .spines import bench as spine_bench, report as spine_report, stage as spine_stage
from .spines.liberty import LibertyError
from .spines.macros import SpineError
from .spines.paths import PathError
from .spines.sdf import SdfError


class _StageClock:
    """Prints each stage's wall time, for the cost table."""

    def __init__(self):
        self.mark = time.perf_counter()

    def done(self, stage):
        now = time.perf_counter()
        print(f"stage: {stage} took {now - self.mark:.0f} s")
        self.mark = now


def _run(arguments):
    lines = flow.read_sample(arguments.sample)
    corners = flow.read_corners()
    if arguments.corners:
        wanted = arguments.corners.split(",")
        unknown = [name for name in wanted if name not in corners]
        if unknown:
            raise flow.FlowError(f"unknown corners {', '.join(unknown)}; signoff/lines.toml has {', '.join(corners)}")
        corners = {name: corners[name] for name in wanted}
    if flow.STUDY_CORNER not in corners:
        raise flow.FlowError(f"the cascade study runs at {flow.STUDY_CORNER}, so --corners must hold it")
    out = Path(arguments.out)
    lengths = flow.read_lengths(arguments.sample)
    driven_lengths = flow.read_driven(arguments.sample)
    clock_spines = flow.read_clock(arguments.sample)
    roles = flow.read_cells(arguments.sample) | {"kit": list(kitcells.kit_sample(arguments.sample))}
    driver = flow.study_driver(arguments.sample)
    _check_outputs(arguments)
    _kit_check_section(arguments)
    rows = pending.read(pending.PENDING_FILE)
    command, commit = _command(), results.source_commit(flow.ROOT)
    source = Provenance(command, commit, arguments.sample)
    clock = _StageClock()
    studies, differences = flow.run(lines, corners, out / "runs", arguments.jobs)
    clock.done("line parameters")
    for study in studies:
        histograms.plot_recovery(study, out / "plots", source=source)
        print(f"{study.label}: " + ", ".join(f"{name} {value:.4g}" for name, value in study.figures.items()))

    cascades = _cascade_study(studies, corners, lengths, driver, out, arguments.jobs, source)
    clock.done("cascade study")

    _write(out / "cascade_rule.toml", arguments.rule, study_module.rule_text(cascades, command, commit))

    # written ladders of every studied length and corner, held to ladder_playback's bound
    setups = driven_bench.main_job_setups(studies, cascades, corners, cascade.read_rules(cascade.RULE_FILE))
    played = playback.check(setups, lengths, out / "playback", spice.AC_CACHE, arguments.jobs or spice.default_workers())
    for item in played:
        print(f"{'written' if item.within else 'left out'}: {item.describe()}")
    clock.done("ladder playback")

    # driven lines: the written ladders against the fine line behind our drivers, at every corner
    plans = farend.plans(studied_lengths=driven_lengths, studied_drivers=(driver,))
    comparisons, cached = farend.run(setups, plans, out / "driven", driven_bench.CACHE,
                                     arguments.jobs or spice.default_workers())
    unseen = farend.worst(found for found in comparisons if found.unseen)
    print(f"driven lines: {len(comparisons)} comparisons, {cached} decks from the cache; worst unseen point "
          f"{unseen.worst_pct:.3g} % of the bound ({unseen.line} {unseen.length_um:g} um behind {unseen.driver} at {unseen.corner})")
    hand = driven_bench.hand_point(setups, comparisons, driver)
    clock.done("driven lines")

    # the sample's clock lines at tt behind the clock buffers, beside the sweep
    clocked, cached, already = clock_lines.run(setups, clock_spines, comparisons, out / "clock", driven_bench.CACHE,
                                               arguments.jobs or spice.default_workers())
    print(f"clock lines: {len(clocked)} comparisons, {cached} decks from the cache, {len(already)} points left to "
          "the driven lines")
    comparisons += clocked
    driven = results.Driven(comparisons, [], command, commit, clock=clock_lines.describe(clock_spines, already))
    clock.done("clock lines")

    # the departure boundary: Thevenin sources in our solver, and ngspice where RC-only departs
    strong, strengths = _boundary(arguments, setups, out, source)
    clock.done("departure boundary")

    # the written ladders that meet ladder_playback's bound, of the lines whose model holds at strong drives
    missed = {item.line for item in strengths if not item.within}
    for path in playback.write([item for item in played if item.line not in missed], Path(arguments.lib) / "ladders"):
        print(f"wrote {path}")

    # drivers' Liberty, on axes that reach the sample's largest spine load and far-end slew
    rules = {line.name: study_module.line_rule(line) for line in cascades}
    with ThreadPoolExecutor(max_workers=min(len(corners), arguments.jobs or spice.default_workers())) as pool:
        ends = list(pool.map(lambda item: axes.axis_ends(studies, item[0], item[1], rules, out / "axes",
                                                         driven_bench.CACHE),
                             corners.items()))
    for end in ends:
        print(f"axis ends at {end.corner}: load {end.load_pf:g} pF, slew {end.slew_ns:g} ns ({end.slowest})")
    clock.done("axis ends")
    axes_by_role = library.role_axes(max(end.load_pf for end in ends), max(end.slew_ns for end in ends))
    found = library.characterise_roles(roles, corners, axes_by_role, out / "charact", arguments.jobs)
    clock.done("characterisation")
    for cell_results in found.values():
        for result in cell_results:
            print(result.summary())

    # a (cell, corner) whose tables miss the bound goes into no library, and what follows goes on without it
    for result in charact.left_out(found):
        print(f"left out: {result.miss()}; pending row {result.pending_key}")
    written = charact.kept(found)
    for path in library.write_libraries(found, corners, commit.replace(" with uncommitted changes", "+changes"),
                                        Path(arguments.lib), source):
        print(f"wrote {path}")
    ours = [result for result in written[flow.STUDY_CORNER] if not kitcells.is_kit_cell(result.cell)]
    for path in verilog.write_models(ours, Path(arguments.lib) / "verilog"):
        print(f"wrote {path}")

    # hand check of the far-end delay, with the receiver's pin capacitance from this run's Liberty
    if hand is None:
        driven.hand_left_out = (f"the run drove no {driven_bench.HAND_LENGTH_UM:g} µm line of "
                                f"{' at '.join(driven_bench.HAND_LINE)} width behind {driver} at {driven_bench.HAND_CORNER}")
    elif driven_bench.RECEIVER not in {result.cell for result in written.get(driven_bench.HAND_CORNER, [])}:
        driven.hand_left_out = (f"{driven_bench.RECEIVER} at {driven_bench.HAND_CORNER} is not in this run's library, "
                                "so there is no pin capacitance of its own")
    else:
        liberty = Path(arguments.lib) / charact.file_name(corners[driven_bench.HAND_CORNER])
        driven.hand_checks = driven_bench.hand_checks(*hand, driver, out / "driven" / "hand", liberty)
    if driven.hand_left_out:
        print(f"hand check left out: {driven.hand_left_out}")
    clock.done("hand check")

    # where Elmore and the RC-only result depart from the lumped model
    departed, left_out = departure.run(studies, comparisons, written, corners, Path(arguments.lib), out / "departure",
                                       driven_bench.CACHE, arguments.jobs or spice.default_workers(), source=source)
    for path in departure.heat_maps(departed, out / "plots", source=source):
        print(f"wrote {path}")
    driven.departure = departure.section(departed, left_out, command, commit)
    clock.done("departure")

    # spine macros, the SDF of sta/spine_top.v and its timed paths
    built = spine_stage.build(arguments.sample, lines, studies, corners, roles, driven_lengths, driver, written,
                              commit.replace(" with uncommitted changes", "+changes"), Path(arguments.lib),
                              out / "spines", rows, arguments.jobs)
    for text in spine_report.printed(built):
        print(text)
    clock.done("spine macros")
    timed, untimed = spine_stage.time_paths(built, corners, Path(arguments.lib), out / "spines", arguments.jobs)
    for text in spine_report.printed_paths(timed, untimed):
        print(text)
    clock.done("timed paths")

    _write(out / "results.md", arguments.report,
           results.write(studies, differences, command, flow.ROOT, cascades, ends, found, driven, played,
                         spines=spine_report.section(built, timed, untimed, command, commit),
                         kit_check=_kit_check_section(arguments),
                         boundary=_boundary_section(strong, strengths, setups, command, commit)))

    problems = (charact.pending_problems(found, rows) + playback.pending_problems(played, rows) + built.problems
                + boundary.pending_problems(strengths, rows))
    for problem in problems:
        print(f"agate-ladder: error: {problem}", file=sys.stderr)
    return 2 if problems else 0


def _check_outputs(arguments):
    """Every folder that the run writes, checked before the first stage, so that a folder that
    cannot be written stops the run at once and not after the hour of characterisation."""
    for option, folder in (("--out", arguments.out), ("--lib", arguments.lib), ("the cache", spice.CACHE)):
        _check_folder(option, Path(folder))
    for option, given in (("--report", arguments.report), ("--rule", arguments.rule)):
        if given:
            path = Path(given)
            if path.is_dir():
                raise flow.FlowError(f"{option} {path} is a folder, not a file")
            _check_folder(option, path.parent)
            if path.exists() and not os.access(path, os.W_OK):
                raise flow.FlowError(f"{option} {path} cannot be written")


def _check_folder(option, folder):
    """A folder that can be written, or made in the nearest folder above it that exists."""
    existing = folder
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise flow.FlowError(f"{option} {folder}: {existing} is not a folder")
    # a file made and removed again, because root passes every permission test but not an immutable folder
    try:
        with tempfile.NamedTemporaryFile(dir=existing, prefix=".agate-ladder-"):
            pass
    except OSError as error:
        raise flow.FlowError(f"{option} {folder}: cannot write in {existing} ({error.strerror})") from None


def _write(path, copy, text):
    """One output, and its copy where an option names one. Each is written under a temporary name
    first, so that an interrupted run leaves the old file or the new one, never half of it."""
    for target in [path] + ([Path(copy)] if copy else []):
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_name(f".{target.name}.partial")
        partial.write_text(text)
        partial.replace(target)
        print(f"wrote {target}")


def _command():
    return "python -m agate_ladder " + " ".join(shlex.quote(word) for word in sys.argv[1:])


def _kit_check_section(arguments):
    """The kit check section of the report, carried over from the earlier report at --report, or else
    at the run's own results.md, whichever exists first."""
    for given in (arguments.report, Path(arguments.out) / "results.md"):
        if given and Path(given).is_file():
            try:
                return results.carried_kit_check(flow.read_text(given, "earlier report"), given)
            except ValueError as error:
                raise flow.FlowError(str(error)) from None
    return results.no_kit_check_section()


def _boundary(arguments, setups, out, source):
    """The sample's Thevenin sweep at the study's corner into the receiver's pin of the committed tt
    Liberty sample, which the strong-drive bench uses too."""
    sweep = boundary.sample_sweep(arguments.sample)
    if sweep is None:
        print(f"departure boundary: sample {arguments.sample!r} holds no Thevenin sweep")
        return None, []
    load, _ = boundary.receiver_load_f()
    found = boundary.run_stage(setups[flow.STUDY_CORNER], sweep, load, out / "boundary", driven_bench.CACHE,
                               arguments.jobs or spice.default_workers())
    strengths = boundary.by_line(found.checks)
    for text in boundary_report.printed(found, strengths):
        print(text)
    for path in boundary_report.heat_maps(found, out / "plots", source=source):
        print(f"wrote {path}")
    return found, strengths


def _boundary_section(strong, strengths, setups, command, commit):
    if strong is None:
        return ["", "## Where inductance matters: the departure boundary", "",
                f"`{command}` runs no Thevenin sweep, so this run gives no departure boundary."]
    lines = {setup.name: setup.line for setup in setups[flow.STUDY_CORNER]}
    return boundary_report.section(strong, strengths, lines, command, commit)


def _cascade_study(studies, corners, lengths, driver, out, jobs, source):
    print(f"cascade study at {flow.STUDY_CORNER} behind {driver}, the strongest of the sample's drivers")
    cascades = flow.cascade_study(studies, flow.STUDY_CORNER, corners[flow.STUDY_CORNER], lengths, out / "study",
                                  driver, jobs)
    for line in cascades:
        histograms.plot_cascade(line, out / "plots", source=source)
        for text in study_module.summary(line):
            print(text)
    return cascades


def _study(arguments):
    """The line parameters and the cascade study at the study's corner, and the cascade rule they give."""
    lines = flow.read_sample(arguments.sample)
    corners = flow.read_corners()
    lengths = flow.read_lengths(arguments.sample)
    driver = flow.study_driver(arguments.sample)
    out = Path(arguments.out)
    command, commit = _command(), results.source_commit(flow.ROOT)
    clock = _StageClock()
    studies, _ = flow.run(lines, {flow.STUDY_CORNER: corners[flow.STUDY_CORNER]}, out / "runs", arguments.jobs)
    clock.done("line parameters")
    cascades = _cascade_study(studies, corners, lengths, driver, out, arguments.jobs,
                              Provenance(command, commit, arguments.sample))
    clock.done("cascade study")
    _write(out / "cascade_rule.toml", arguments.rule, study_module.rule_text(cascades, command, commit))
    return 0


def _bench(arguments):
    """Prints 'name = value' figures for signoff, one set for each line of the sample."""
    setting, corner, folder = _bench_setting("lines", devices=False)
    lines = flow.read_sample(arguments.sample, line_bench=True)
    studies, differences = flow.run(lines, {corner: setting}, folder, arguments.jobs)
    print(format_lef_differences(differences[corner]))
    for study in studies:
        record = study.section.record
        print(f"* {study.section.name} at {corner}, RC {setting.variant}, {setting.temperature_c:g} C, "
              f"wire resistance x {record.temperature_factor:.6g}")
        for note in study.notes:
            print(f"* note: {note}")
        for name, value in study.figures.items():
            print(f"{name} = {value:.12g}")
    return 0


def _bench_ladder(arguments, figures=ladder_bench.line_figures, kind="ladders", devices=True):
    """Prints the ladder rows for signoff, one set for each line of the sample."""
    corner, name, folder = _bench_setting(kind, devices)
    records, _ = read_kit(corner.variant, corner.temperature_c)
    sections = [line.section(records) for line in flow.read_sample(arguments.sample)]
    for section, found, notes in ladder_bench.run(arguments.sample, sections, name, corner, folder, arguments.rule,
                                                  arguments.jobs, figures):
        supply = f", {corner.process} {corner.vdd:g} V" if devices else ""
        print(f"* {section.name} at {name}, RC {corner.variant}, {corner.temperature_c:g} C{supply}")
        for note in notes:
            print(f"* note: {note}")
        for figure, value in found.items():
            print(f"{figure} = {value:.12g}")
    return 0


def _bench_band(arguments):
    """Prints the band row for signoff, one figure for each line of the sample."""
    return _bench_ladder(arguments, ladder_bench.band_figures, "band", devices=False)


def _bench_setting(kind, devices=True):
    """The corner that signoff hands to a bench, its name and the bench's run folder. The line and
    solver benches run no transistor, so they need neither the corner's supply nor its device models."""
    corner = flow.bench_corner(devices=devices)
    name = os.environ.get("SIGNOFF_CORNER", corner.variant)
    return corner, name, Path(os.environ.get("SIGNOFF_DIR", "build/bench")) / kind


def _bench_driven(arguments):
    """Prints the far-end row for signoff: the worst unseen point at the bench's corner."""
    corner, name, folder = _bench_setting("driven")
    workers = arguments.jobs or spice.default_workers()
    setups = driven_bench.bench_setups(arguments.sample, name, corner, arguments.rule, folder, workers)
    # A planted writer fault must still reach the far-end row, so the read-back is only noted
    # here; the ladder bench's row judges the writer.
    comparisons, cached = farend.run({name: setups}, farend.plans(), folder, driven_bench.CACHE, workers,
                                     readback_limit=None)
    print(f"* driven lines at {name}, RC {corner.variant}, {corner.temperature_c:g} C, {corner.process} {corner.vdd:g} V")
    print(f"* note: {cached} of {2 * len(farend.UNSEEN_LENGTHS_UM) * len(setups)} decks came from the cache of driven runs")
    print(f"* note: {driven_bench.readback_note(comparisons)}")
    for note in driven_bench.point_notes(comparisons):
        print(f"* note: {note}")
    print(f"far_end_error_pct_of_bound = {farend.worst(comparisons).worst_pct:.12g}")
    return 0


def _bench_solver(arguments):
    """Prints the solver rows for signoff: our solver against ngspice on the written ladders."""
    corner, name, folder = _bench_setting("solver", devices=False)
    workers = arguments.jobs or spice.default_workers()
    found = solver_bench.compare(solver_bench.ladders(arguments.sample, name, corner, arguments.rule, folder, workers),
                                 folder, workers)
    print(f"* solver against ngspice at {name}, RC {corner.variant}, {corner.temperature_c:g} C")
    for note in [*solver_bench.notes(found), *solver_bench.least_speedup(found), solver_bench.slow_ladders(found)]:
        print(f"* note: {note}")
    print(f"solver_waveform_error_pct = {solver_bench.worst_waveform_pct(found):.12g}")
    print(f"solver_edge_error_pct_of_bound = {solver_bench.worst_edge_pct(found):.12g}")
    return 0


def _bench_strong(arguments):
    """Prints the strong-drive row for signoff: the written ladders against the fine line behind the
    fixed subset of Thevenin sources, where RC-only departs from the lumped model."""
    corner, name, folder = _bench_setting("strong", devices=False)
    workers = arguments.jobs or spice.default_workers()
    setups = driven_bench.bench_setups(arguments.sample, name, corner, arguments.rule, folder, workers)
    load, library = boundary.receiver_load_f()
    found = boundary.run_bench(setups, boundary.sample_check_points(), load, folder, workers=workers)
    print(f"* strong drive at {name}, RC {corner.variant}, {corner.temperature_c:g} C, into {boundary.RECEIVER}'s "
          f"pin of {load * 1e15:.4g} fF from {library.relative_to(flow.ROOT)}")
    for note in boundary.bench_notes(found):
        print(f"* note: {note}")
    print(f"strong_drive_error_pct_of_bound = {boundary.bench_figure(found):.12g}")
    return 0


def _bench_spines(arguments):
    """Prints the timed-path rows for signoff: the paths of sta/spine_top.v at the bench's corner."""
    name, corner = spine_bench.bench_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench")) / "spines"
    timed = spine_bench.run(arguments.sample, name, corner, arguments.rule, Path(arguments.lib), folder,
                            arguments.jobs)
    print(f"* timed paths of sta/spine_top.v at {name}, RC {corner.variant}, {corner.temperature_c:g} C, "
          f"{corner.process} {corner.vdd:g} V")
    for note in spine_report.bench_notes(timed):
        print(f"* note: {note}")
    for figure, value in spine_report.bench_figures(timed).items():
        print(f"{figure} = {value:.12g}")
    return 0


def _kit_check(arguments):
    """Writes the kit check's medians from signoff's report.json into the results document."""
    path = Path(arguments.report)
    try:
        report = json.loads(path.read_text())
        section = results.kit_check_section(report, arguments.report, results.source_commit(flow.ROOT))
    except (OSError, json.JSONDecodeError, ValueError) as error:
        raise flow.FlowError(f"{path}: cannot read the kit check ({error})") from None
    document = Path(arguments.into)
    document.write_text(results.replace_section(document.read_text(), section))
    print(section)
    return 0


def _kit(arguments):
    records, differences = read_kit(arguments.variant, arguments.temperature)
    for record in records.values():
        print(record)
    print(format_lef_differences(differences))
    return 0


def _pending(arguments):
    rows = pending.check(arguments.path, arguments.signoff)
    print(f"{arguments.path}: {len(rows)} open rows, {sum(key.startswith(pending.OWN_PREFIX) for key in rows)} of them unbuilt parts; "
          f"no accuracy gate among them, and no unbuilt or sample row on a part that {arguments.signoff} holds")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="agate-ladder")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="build, extract and report a sample of lines at every corner")
    run.add_argument("--sample", default="default", help="a sample of signoff/sample.toml")
    run.add_argument("--corners", help="corners of signoff/lines.toml, with commas between them")
    run.add_argument("--out", default="build/lines")
    run.add_argument("--report", help="also write the report here, e.g. doc/results.md")
    run.add_argument("--rule", help="also write the cascade rule here, e.g. agate_ladder/data/cascade_rule.toml")
    run.add_argument("--lib", default="build/lib", help="folder for the drivers' Liberty files")
    run.add_argument("--jobs", help="parallel ngspice runs (default: one for each core)")
    run.set_defaults(handler=_run)

    study = commands.add_parser("study", help="the cascade study alone at tt, and the cascade rule it gives")
    study.add_argument("--sample", default="default", help="a sample of signoff/sample.toml")
    study.add_argument("--out", default="build/lines")
    study.add_argument("--rule", help="also write the cascade rule here, e.g. agate_ladder/data/cascade_rule.toml")
    study.add_argument("--jobs", help="parallel ngspice runs (default: one for each core)")
    study.set_defaults(handler=_study)

    # the benches that signoff runs at one corner; all but the line bench read the committed rule
    for name, handler, helped, rule in (
            ("bench", _bench, "the line bench", False),
            ("bench-ladder", _bench_ladder, "the ladder bench", True),
            ("bench-band", _bench_band, "the band bench", True),
            ("bench-driven", _bench_driven, "the driven-line bench", True),
            ("bench-solver", _bench_solver, "the solver bench", True),
            ("bench-strong", _bench_strong, "the strong-drive bench", True)):
        bench = commands.add_parser(name, help=f"{helped} that signoff runs at one corner")
        bench.add_argument("--sample", default="ci")
        if rule:
            bench.add_argument("--rule", default=str(cascade.RULE_FILE), help="the committed cascade rule")
        bench.add_argument("--jobs")
        bench.set_defaults(handler=handler)

    spines = commands.add_parser("bench-spines", help="the timed-path bench that signoff runs at one corner")
    spines.add_argument("--sample", default="ci")
    spines.add_argument("--rule", default=str(cascade.RULE_FILE), help="the committed cascade rule")
    spines.add_argument("--lib", default="build/lib", help="folder of the drivers' and the spines' Liberty files")
    spines.add_argument("--jobs")
    spines.set_defaults(handler=_bench_spines)

    kit = commands.add_parser("kit", help="print the layer records and the LEF differences")
    kit.add_argument("--variant", default="nominal")
    kit.add_argument("--temperature", type=float, required=True, help="corner temperature in degrees Celsius")
    kit.set_defaults(handler=_kit)

    check = commands.add_parser("kit-check", help="write the kit check's medians into the results document")
    check.add_argument("report", nargs="?", default="build/signoff/kitcheck/report.json")
    check.add_argument("--into", default="doc/results.md")
    check.set_defaults(handler=_kit_check)

    listed = commands.add_parser(
        "pending", help="fail when an accuracy gate stands on the pending list, or a row names a part that is built",
        description="Judges a pending list. Its unbuilt: and sample: rows are held to the project's signoff/ folder, "
                    "wherever the list lies, so a copy of the list is judged as the list itself is.")
    listed.add_argument("path", nargs="?", default="signoff/pending", help="the list or a copy of it (default: %(default)s)")
    listed.add_argument("--signoff", metavar="FOLDER", default=str(pending.SIGNOFF_FOLDER),
                        help="the signoff folder that the rows are held to (default: the project's signoff/)")
    listed.set_defaults(handler=_pending)

    arguments = parser.parse_args(argv)
    try:
        with spice.stopped_by_signals(spice.leaving("agate-ladder")):
            if getattr(arguments, "jobs", None) is not None:
                arguments.jobs = _job_count(arguments.jobs)
            return arguments.handler(arguments)
    except (flow.FlowError, KitError, SpiceError, ExtractionError, pending.PendingError, CascadeError, FosterError,
            FineLineError, LadderError, WaveformError, CharacterisationError, FarEndError,
            SolverError, DepartureError, RcError, SpefError, ReadbackError, playback.PlaybackError, SpineError,
            PathError, SdfError, LibertyError, boundary.BoundaryError) as error:
        print(f"agate-ladder: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"agate-ladder: error: {_os_error(error)}", file=sys.stderr)
        return 1


def _job_count(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise flow.FlowError(f"--jobs is {text!r}, not a whole number of at least 1")
    return count


def _os_error(error):
    """The file and the reason, without Python's errno prefix."""
    if error.filename is None:
        return str(error)
    names = " and ".join(str(name) for name in (error.filename, error.filename2) if name is not None)
    return f"{names}: {error.strerror or error}"
