"""Text files that must be UTF-8."""

from pathlib import Path


def read_text(path, kind, error=ValueError):
    """A file as UTF-8 text; a byte that is not UTF-8 raises the given error at its line."""
    data = Path(path).read_bytes()
    try:
        return data.decode()
    except UnicodeDecodeError as fault:
        line = data.count(b"\n", 0, fault.start) + 1
        raise error(f"{path}:{line}: byte {data[fault.start]:#04x} is not UTF-8, so the {kind} cannot be read") from None
