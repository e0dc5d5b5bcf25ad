"""Reads signoff/pending and refuses an accuracy gate listed as unmet, or an unbuilt part that is built."""

import tomllib
from fnmatch import fnmatchcase
from pathlib import Path

from .textfile import read_text as _read_utf8

# the accuracy gates: arcs, kit median, unseen points, timed paths, the lumped model at strong drives
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_PREFIXES = ("far_end", "timed_path", "strong_drive_error")
OWN_PREFIX = "unbuilt:"
SIGNOFF_FOLDER = Path(__file__).resolve().parent.parent / "signoff"
PENDING_FILE = SIGNOFF_FOLDER / "pending"
UNBUILT_KINDS = ("config", "row", "fault", "cell")
SAMPLE_PREFIX = "sample:drivers:"      # a driver cell that no signoff library judges yet
QUOTE_LIMIT = 80


class PendingError(Exception):
    """A pending list that is missing, garbled or holds an accuracy gate or a built part."""


def _key_error(key):
    parts = key.split(":")
    if key.startswith(OWN_PREFIX):
        forms = "unbuilt:PART or unbuilt:KIND:NAME with KIND one of " + ", ".join(UNBUILT_KINDS)
        if "*" in key or not all(parts[1:]) or len(parts) > 3 or (len(parts) == 3 and parts[1] not in UNBUILT_KINDS):
            return f"{quoted(key)} is not {forms}"
        return None
    if len(parts) < 2 or not all(parts):
        return f"{quoted(key)} needs KEY:CHECK"
    return None


def quoted(text, limit=QUOTE_LIMIT):
    """A row or key in quotes, cut to its first characters, since a reason can run to hundreds."""
    return repr(text if len(text) <= limit else text[:limit] + "...")


def read_text(path, kind="pending list"):
    return _read_utf8(path, kind, PendingError)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        key, reason = parts[0], parts[1].strip() if len(parts) > 1 else ""
        if key.count(":") < 1 or len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: the row {quoted(line.strip())} needs KEY:CHECK and a reason of "
                               "three words or more")
        problem = _key_error(key)
        if problem:
            raise PendingError(f"{path}:{number}: {problem}")
        if key in rows:
            raise PendingError(f"{path}:{number}: {quoted(key)} is listed twice")
        rows[key] = reason
    return rows


def _may_name(field, words, prefixes):
    """Whether a key field, where signoff allows *, can stand for one of the words or a name with a prefix."""
    if "*" not in field:
        return field in words or field.startswith(prefixes)
    head = field.split("*", 1)[0]
    return (any(fnmatchcase(word, field) for word in words)
            or any(prefix.startswith(head) or head.startswith(prefix) for prefix in prefixes))


def accuracy_rows(rows):
    """Signoff-keyed rows that name an accuracy gate; an unbuilt part is judged by built_rows instead."""
    found = []
    for key in rows:
        if key.startswith(OWN_PREFIX):
            continue
        _, check, *item = key.split(":", 2)
        if _may_name(check, ACCURACY_CHECKS, ACCURACY_PREFIXES) or (item and _may_name(item[0], (), ACCURACY_PREFIXES)):
            found.append(key)
    return found


def _entries(data, table, path):
    entries = data.get(table, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PendingError(f"{path}: [[{table}]] is not a list of tables")
    return entries


def _text(value, what, path):
    if not isinstance(value, str):
        raise PendingError(f"{path}: {what} is not a string")
    return value


def parts_in(folder):
    """What the signoff folder holds, by kind and name, each with the file that holds it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PendingError(f"{folder}: no signoff folder")
    files = sorted(folder.glob("*.toml"))
    found = {kind: {} for kind in UNBUILT_KINDS}
    for path in files:
        try:
            data = tomllib.loads(read_text(path, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise PendingError(f"{path}: not read as TOML: {error}") from error
        found["config"][path.name.removesuffix(".toml")] = path

        # Only the folder's own files are read, so an include from elsewhere would hide its rows.
        includes = data.get("include", [])
        for include in includes if isinstance(includes, list) else [includes]:
            included = folder.parent / _text(include, "include", path)
            if not any(included.resolve() == other.resolve() for other in files):
                raise PendingError(f"{path}: includes {include}, which is not a .toml file of {folder}")

        # rows, faults and cells
        for entry in _entries(data, "spec", path):
            found["row"][_text(entry.get("name"), "a [[spec]] name", path)] = path
        for entry in _entries(data, "fault", path):
            if "name" in entry:
                found["fault"][_text(entry["name"], "a [[fault]] name", path)] = path
            if "patch" in entry:
                found["fault"][Path(_text(entry["patch"], "a [[fault]] patch", path)).stem] = path
        library = data.get("library", {})
        if not isinstance(library, dict) or not isinstance(library.get("cells", []), list):
            raise PendingError(f"{path}: [library] cells is not a list")
        for cell in library.get("cells", []):
            found["cell"][_text(cell, "a [library] cell", path)] = path
        for entry in _entries(data, "cell", path):
            found["cell"][_text(entry.get("name"), "a [[cell]] name", path)] = path
    return found


def built_rows(rows, folder):
    """Unbuilt rows whose configuration, [[spec]] row, [[fault]] or cell now stands in the signoff folder."""
    found = parts_in(folder)
    built = []
    for key in rows:
        if not key.startswith(OWN_PREFIX):
            continue
        kind, _, name = key.removeprefix(OWN_PREFIX).rpartition(":")
        where = found[kind or "config"].get(name)
        if where:
            built.append(f"{key} ({where.name})")
    return built


def judged_rows(rows, folder):
    """sample:drivers:CELL rows whose cell a [library] or [[cell]] of the signoff folder now judges."""
    cells = parts_in(folder)["cell"]
    return [f"{key} ({cells[key.removeprefix(SAMPLE_PREFIX)].name})" for key in rows
            if key.startswith(SAMPLE_PREFIX) and key.removeprefix(SAMPLE_PREFIX) in cells]


def check(path, folder=SIGNOFF_FOLDER):
    """The rows of a pending list, judged against the signoff folder, which is the project's own
    wherever the list lies, so that a copy is refused what the real list is refused."""
    rows = read(path)
    folder = Path(folder)
    problems = []
    gates = accuracy_rows(rows)
    if gates:
        problems.append(f"an accuracy gate stands as unmet: {', '.join(gates)}")
    built = built_rows(rows, folder)
    if built:
        problems.append(f"an unbuilt row names a part that is built in {folder}: {', '.join(built)}")
    judged = judged_rows(rows, folder)
    if judged:
        problems.append(f"a sample row names a cell that signoff judges in {folder}: {', '.join(judged)}")
    if problems:
        raise PendingError(f"{path}: {'; '.join(problems)}")
    return rows
