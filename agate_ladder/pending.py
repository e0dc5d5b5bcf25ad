"""Reads signoff/pending and refuses an accuracy gate listed as an unmet figure."""

import re
from pathlib import Path

# the specification's accuracy gates: kit median, unseen points, timed paths
ACCURACY = (re.compile(r"^[^:]+:reference(:|$)"),
            re.compile(r":far_end_error_pct_of_bound\b"),
            re.compile(r":timed_path\w*"))
OWN_PREFIX = "unbuilt:"


class PendingError(Exception):
    """A pending list that is missing, garbled or holds an accuracy gate as unmet."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        key, reason = parts[0], parts[1].strip() if len(parts) > 1 else ""
        if key.count(":") < 1 or len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: '{line.strip()}' needs KEY:CHECK and a reason of three words or more")
        if key in rows:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason
    return rows


def accuracy_rows(rows):
    """Signoff-keyed rows that name an accuracy gate; an unbuilt part is not one."""
    return [key for key in rows if not key.startswith(OWN_PREFIX) and any(pattern.search(key) for pattern in ACCURACY)]


def check(path):
    rows = read(path)
    found = accuracy_rows(rows)
    if found:
        raise PendingError(f"{path}: an accuracy gate stands as unmet: {', '.join(found)}")
    return rows
