"""Pending list"""

import dataclasses
import re
from pathlib import Path

# accuracy gates: signoff's own, then the project's
SIGNOFF_ACCURACY = ("arcs", "reference")
OWN_ACCURACY = ("playback", "kit-capacitance", "path")
# signoff compares these arcs items only within a factor of 1.35, so they are no accuracy gate
ROUGH_ITEMS = ("capacitance", "energy", "leakage")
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
    """Whether a key names an accuracy gate.

    A name of gucap, a variant of it or a * is signoff's, whose reference check and whose arcs delays and slews are
    gates. Any other name is the project's own, and names a gate where any part of the key is one.
    """
    parts = key.split(":")
    name, check, item = parts[0], parts[1], ":".join(parts[2:])
    if name == "*" or name == "gucap" or name.startswith("gucap-"):
        if check == "arcs":
            return not any(f"/{rough}/" in f"/{item}/" for rough in ROUGH_ITEMS)
        return check in SIGNOFF_ACCURACY
    return any(gate in re.split(r"[:/]", key) for gate in OWN_ACCURACY)


def accuracy_misses(rows):
    """Rows that hold an accuracy gate as a measured miss, which is never allowed."""
    return [row for row in rows if names_accuracy(row.key) and not row.reason.startswith(NOT_BUILT)]
