"""Running ngspice on one deck in its own folder, and reading its binary raw file."""

import contextlib
import functools
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import zipfile
from pathlib import Path
from string import Template

import numpy as np

from .kit import KitError
from .kit.reader import kit_root

DECKS = Path(__file__).resolve().parent.parent / "decks"
CACHE = Path(__file__).resolve().parent.parent / "build" / "cache"
AC_CACHE = CACHE / "ac"
DRIVEN_CACHE = CACHE / "driven"
CHARACT_CACHE = CACHE / "charact"

# ngspice prints these for a deck it could not run as written
_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"no such vector|Unable to open|Warning: singular matrix|singular matrix", re.M)


class SpiceError(Exception):
    """An ngspice run that failed, printed an error, or wrote no usable result."""


class TimestepError(SpiceError):
    """A transient that ngspice gave up on with its time step too small."""


START_UP = Path("libs.tech") / "ngspice" / "spinit"


@functools.cache
def start_up(pdk="sky130A", pdk_root=None):
    """The kit's ngspice start-up commands, which every run gets as its own .spiceinit.

    sky130's models are written for ngspice's HSPICE compatibility mode (set ngbehavior=hsa),
    which also scales model parameters by the library's scale option. A run without it gives
    other transistor currents (behind agate_inv_2 at ff the far end of met5 at 4 um and 700 um
    rises 2.8 % later), and a start-up file that a caller leaves in HOME, the run folder or
    SPICE_USERINIT_DIR (signoff sets one for its benches) would otherwise change the results of
    one deck from one caller to the next. So each run reads the kit's file and no other.
    """
    try:
        path = kit_root(pdk, pdk_root) / START_UP
        text = path.read_text()
    except (KitError, OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"the kit's ngspice start-up file cannot be read ({error})") from None
    lines = tuple(line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*"))
    if not lines or not all(line.split()[0].lower() in ("set", "unset", "setcs", "option") for line in lines):
        raise SpiceError(f"{path}: the start-up file holds no commands, or a line that is not set, unset or option")
    return lines


# ngspice processes under way, so that an interrupted command can end them
_lock = threading.RLock()
_running = set()
_stopping = None        # the signal that stops the command
_starting = None        # the thread that is starting a process and has not yet recorded it
_leave = None           # what the command does once its processes are ended


def default_workers():
    """One ngspice process a core that this process may run on, which taskset can narrow."""
    return len(os.sched_getaffinity(0)) or 1


def render(template_name, **values):
    text = (DECKS / template_name).read_text()
    try:
        return Template(text).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"deck template {template_name} needs the value {missing}") from None


def number(value):
    """A value for a deck, with every digit that a double holds."""
    return repr(float(value))


def run(deck, folder, name="deck", points=None):
    """Run one deck in batch mode and return its raw vectors by lower-case name."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    raw_path.unlink(missing_ok=True)
    deck_path.write_text(deck.replace("$RAW", raw_path.name))

    (folder / ".spiceinit").write_text("\n".join(start_up()) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    process = _start(["ngspice", "-b", deck_path.name], folder, environment)
    try:
        stdout, stderr = process.communicate()
    finally:
        with _lock:
            _running.discard(process)
    log_path.write_text(stdout + stderr)
    if "Timestep too small" in stdout + stderr:
        raise TimestepError(f"ngspice printed 'Timestep too small' on {deck_path}; see {log_path}")
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} on {deck_path}; see {log_path}")
    if found := _ERRORS.search(stdout + stderr):
        raise SpiceError(f"ngspice printed '{found.group(0).strip()}' on {deck_path}; see {log_path}")
    if not raw_path.exists():
        raise SpiceError(f"ngspice wrote no {raw_path.name} for {deck_path}; see {log_path}")
    vectors = read_raw(raw_path)
    if points is not None and any(len(vector) != points for vector in vectors.values()):
        raise SpiceError(f"{raw_path} holds {len(next(iter(vectors.values())))} points, not {points}")
    return vectors


def _start(command, folder, environment):
    """ngspice in a process group of its own, recorded until it ends."""
    global _starting
    with _lock:
        if _stopping is not None:
            raise SpiceError(f"the command is stopping, so {' '.join(command)} in {folder} was not started")
        _starting = threading.get_ident()
        try:
            process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, process_group=0)
            _running.add(process)
        finally:
            _starting = None
            # a signal that came while the main thread was starting the process ends the command here
            if _stopping is not None and threading.current_thread() is threading.main_thread():
                _stop(_stopping)
    return process


def _end_running():
    """Kills every recorded ngspice process group; returns how many there were."""
    with _lock:
        running = list(_running)
        for process in running:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except OSError:
                pass            # the process ended on its own meanwhile
        return len(running)


def _stop(signum):
    _leave(signum, _end_running())


def _on_signal(signum, frame):
    global _stopping
    with _lock:
        _stopping = signum
        # The main thread was interrupted while starting a process that it has not recorded yet;
        # _start ends the command as soon as it has, so that no ngspice outlives the command.
        if _starting == threading.get_ident():
            return
    _stop(signum)


def leaving(program):
    """A leave() for stopped_by_signals that prints one line and exits with 128 and the signal's number,
    as a shell reports a command that a signal ended. It writes to the descriptor itself, because the
    signal can come while this thread is inside a print."""
    def leave(signum, ended):
        try:
            sys.stdout.flush()
        except (OSError, RuntimeError, ValueError):
            pass
        runs = "run" if ended == 1 else "runs"
        os.write(2, f"{program}: stopped by {signal.Signals(signum).name}; {ended} ngspice {runs} ended\n".encode())
        os._exit(128 + signum)
    return leave


@contextlib.contextmanager
def stopped_by_signals(leave, signals=(signal.SIGINT, signal.SIGTERM)):
    """Within, each of the signals kills every ngspice process that run() started, refuses new
    ones, and calls leave(signal number, processes ended), which must end the command. Outside the
    main thread nothing is installed, as Python takes signals only there."""
    global _leave
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    _leave = leave
    previous = {signum: signal.signal(signum, _on_signal) for signum in signals}
    try:
        yield
    finally:
        for signum, handler in previous.items():
            signal.signal(signum, handler)
        _leave = None


_INCLUDES = re.compile(rb"^[ \t]*\.(inc|include|lib)[ \t]+(\S+)(?:[ \t]+(\S+))?[ \t]*\r?$", re.M | re.I)


def deck_key(deck):
    """A hash of the deck as ngspice would run it, wherever the project lies: each included
    file enters by its content (and that of the files it includes), not by its path, and the
    ngspice version and the start-up commands are part of it too."""
    return _digest(deck.encode(), Path.cwd(), (), {}, "\n".join((version(), *start_up())))


def _digest(content, folder, seen, known, head=""):
    """sha256 of the text with each include replaced by the digest of the file it names."""
    digest = hashlib.sha256(head.encode())
    last = 0
    for found in _INCLUDES.finditer(content):
        kind, name, section = found.groups()
        if kind.lower() == b"lib" and section is None:
            continue            # a section header such as .lib tt, not an include
        digest.update(content[last:found.start(2)])
        digest.update(_file_digest(_resolve(name.decode(errors="replace"), folder), seen, known).encode())
        last = found.end(2)
    digest.update(content[last:])
    return digest.hexdigest()


def _resolve(name, folder):
    path = Path(name.strip("\"'"))
    return path if path.is_absolute() else Path(folder) / path


def _file_digest(path, seen, known):
    """Each file is read once a key and never remembered across keys, because a file rewritten
    within the clock's granularity keeps its time stamp."""
    path = path.resolve()
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    if path not in known:
        if not path.is_file():
            raise SpiceError(f"the deck includes {path}, which is not a file")
        known[path] = _digest(path.read_bytes(), path.parent, (*seen, path), known)
    return known[path]


@functools.cache
def version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise SpiceError(f"ngspice --version printed no version: {done.stdout.strip()[:200]!r}")
    return found.group(0)


def cached_run(deck, folder, name, cache, points=None):
    """run(), with the vectors kept under the deck's hash in the cache folder and read from there
    when the same deck comes again. Returns the vectors and whether they came from the cache."""
    cache = Path(cache)
    path = cache / f"{deck_key(deck)}.npz"
    if path.is_file():
        try:
            with np.load(path, allow_pickle=False) as stored:
                vectors = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
            raise SpiceError(f"{path}: cached result does not read ({error}); delete it to rerun the deck") from None
        lengths = {len(vector) for vector in vectors.values()}
        if not vectors or len(lengths) != 1 or (points is not None and lengths != {points}):
            raise SpiceError(f"{path}: cached result holds no vectors of one length"
                             f"{'' if points is None else f' of {points} points'}; delete it to rerun the deck")
        return vectors, True
    vectors = run(deck, folder, name, points)
    cache.mkdir(parents=True, exist_ok=True)
    # written under a temporary name first, so that a reader never meets half a file
    partial = cache / f"{path.stem}.{os.getpid()}.{id(vectors)}.partial.npz"
    np.savez(partial, **vectors)
    partial.replace(path)
    return vectors, False


def read_raw(path):
    """The vectors of a binary raw file with one plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
        flags = re.search(r"Flags:\s*(.*)", header).group(1)
        block = header.split("Variables:", 2)[2]
    except (AttributeError, IndexError):
        raise SpiceError(f"{path} has a header that does not parse") from None
    names = [line.split()[1].lower() for line in block.strip().splitlines()[:count]]
    if len(names) != count:
        raise SpiceError(f"{path} lists {len(names)} of its {count} variables")

    kind = np.dtype(np.complex128 if "complex" in flags else np.float64)
    payload = data[marker + 8:]
    if len(payload) != count * points * kind.itemsize:
        raise SpiceError(f"{path} holds {len(payload)} bytes of values, not {count} x {points} of {kind.itemsize}")
    body = np.frombuffer(payload, dtype=kind)
    table = body.reshape(points, count)
    return {name: table[:, k].copy() for k, name in enumerate(names)}
