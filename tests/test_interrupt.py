import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from agate_ladder import spice

ROOT = Path(__file__).resolve().parent.parent
LINE_CORNER = {"SIGNOFF_RC": "nominal", "SIGNOFF_TEMP": "25"}


@pytest.fixture
def stopping(monkeypatch):
    """The runner's stop state, put back after the test, with a leave() that records instead of exiting."""
    left = []
    monkeypatch.setattr(spice, "_stopping", None)
    monkeypatch.setattr(spice, "_starting", None)
    monkeypatch.setattr(spice, "_leave", lambda signum, ended: left.append((signum, ended)))
    yield left
    with spice._lock:
        for process in spice._running:
            if process.poll() is None:
                process.kill()
        spice._running.clear()


def status_after_a_while(process, polls=200):
    """The exit status, or None if the process still runs after the polls."""
    for _ in range(polls):
        if process.poll() is not None:
            break
        time.sleep(0.05)
    return process.poll()


def test_a_signal_kills_the_recorded_processes(stopping, tmp_path):
    process = spice._start(["sleep", "60"], tmp_path, dict(os.environ))
    spice._on_signal(signal.SIGTERM, None)
    assert status_after_a_while(process) == -signal.SIGKILL
    assert stopping == [(signal.SIGTERM, 1)]
    with pytest.raises(spice.SpiceError, match="stopping"):
        spice._start(["sleep", "60"], tmp_path, dict(os.environ))


def test_a_signal_while_the_main_thread_starts_a_process_kills_it_too(stopping, tmp_path, monkeypatch):
    assert threading.current_thread() is threading.main_thread()
    popen = spice.subprocess.Popen

    def started_then_signalled(*arguments, **options):
        process = popen(*arguments, **options)
        spice._on_signal(signal.SIGINT, None)
        assert stopping == []       # nothing is ended before the process is recorded
        return process
    monkeypatch.setattr(spice.subprocess, "Popen", started_then_signalled)
    process = spice._start(["sleep", "60"], tmp_path, dict(os.environ))
    assert status_after_a_while(process) == -signal.SIGKILL
    assert stopping == [(signal.SIGINT, 1)]


def test_no_handler_is_left_behind():
    before = signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGTERM)
    with spice.stopped_by_signals(spice.leaving("agate-ladder")):
        assert signal.getsignal(signal.SIGINT) is spice._on_signal
    assert (signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGTERM)) == before


def bench_environment(corner):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return environment | corner


# The bench runs with the AC cache bypassed, so that it surely starts ngspice.
INTERRUPTED_BENCH = """
import sys
from agate_ladder import cli, spice
spice.cached_run = lambda deck, folder, name, cache, points=None: (spice.run(deck, folder, name, points), False)
sys.exit(cli.main(["bench", "--sample", "ci", "--jobs", "2"]))
"""
POLLS = 400


def ngspice_under(folder):
    """Process ids of the ngspice runs whose working folder lies in folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice" or "State:\tZ" in (entry / "status").read_text():
                continue
            if Path(os.readlink(entry / "cwd")).is_relative_to(folder):
                found.append(int(entry.name))
        except OSError:
            continue            # the process ended while it was read
    return found


@pytest.mark.parametrize("signum, status", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
def test_a_signal_ends_the_ngspice_runs_and_the_bench(signum, status, tmp_path):
    environment = bench_environment(LINE_CORNER) | {"SIGNOFF_DIR": str(tmp_path)}
    bench = subprocess.Popen([sys.executable, "-c", INTERRUPTED_BENCH], cwd=ROOT, env=environment,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    # the 4 um met5 line's series deck runs for seconds, so it is still running when the signal comes
    wide = tmp_path / "lines" / "nominal" / "met5_w4"
    for _ in range(POLLS):
        running = ngspice_under(wide)
        if running or bench.poll() is not None:
            break
        time.sleep(0.05)
    assert running, f"no ngspice run of met5_w4 was seen; the bench exited with {bench.poll()}"

    bench.send_signal(signum)
    stdout, stderr = bench.communicate()
    assert bench.returncode == status
    last = stderr.splitlines()[-1]
    assert last.startswith(f"agate-ladder: stopped by {signal.Signals(signum).name}; ")
    assert int(last.split("; ")[1].split()[0]) >= 1 and last.endswith(("ngspice run ended", "ngspice runs ended"))
    assert "Traceback" not in stderr and " = " not in stdout
    for _ in range(20):
        if not ngspice_under(tmp_path):
            break
        time.sleep(0.05)
    assert ngspice_under(tmp_path) == []
