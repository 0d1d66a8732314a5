"""Pending list"""

import dataclasses
import re
from pathlib import Path

# accuracy gates: signoff's own, then the project's
SIGNOFF_ACCURACY = ("arcs", "reference")
OWN_ACCURACY = ("playback", "kit-capacitance", "path")
NOT_BUILT = "not built yet"


class PendingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().split("\n"), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or not re.fullmatch(r"[\w*.+-]+(:[\w*.+/-]+)+", parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key such as NAME:CHECK, then its reason")
        rows.append(Row(parts[0], parts[1].strip(), number))
    return rows


def names_accuracy(key):
    """Whether a key names an accuracy gate."""
    name, check = key.split(":")[:2]
    if name.startswith("gucap"):
        return check in SIGNOFF_ACCURACY
    return any(part in OWN_ACCURACY for part in key.split(":")[1:])


def accuracy_misses(rows):
    """Rows that hold an accuracy gate as a measured miss, which is never allowed."""
    return [row for row in rows if names_accuracy(row.key) and not row.reason.startswith(NOT_BUILT)]
