"""Left-out parts against the pending list"""

import dataclasses
import re
import tomllib
from pathlib import Path

NAME = "gucap"
# rows of the probes whose bracket still differs at the ladder's last hold, one per cell and corner
UNSETTLED = "own:settled-holds"
CELL_CORNER = re.compile(r"^(?P<cell>[A-Za-z0-9_]+_ASAP7_75t_(?:R|L|SL))/(?P<corner>\w+)$")
PRESENT = re.compile(r"^(?:(?P<cell>[A-Za-z0-9_]+_ASAP7_75t_(?:R|L|SL))/)?(?P<corner>\w+)/present$")


class ConsistencyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Part:
    """A cell left out at a corner, or a whole corner where cell is None."""
    cell: str | None
    corner: str

    def item(self):
        return f"{self.cell}/{self.corner}/present" if self.cell else f"{self.corner}/present"


def left_out_parts(rows):
    """{Part: [error, ...]} of left_out.txt rows (cell or *, corner, part, error)."""
    found = {}
    for cell, corner, what, error in rows:
        part = Part(None if cell == "*" else cell, corner)
        found.setdefault(part, []).append(f"{what}: {error}")
    return found


def key_name(part, variant, sets):
    """The key name that a part's row must carry: gucap where every set holds the part, else gucap-VARIANT."""
    if part.cell is None:
        return f"{NAME}-{variant}"
    return NAME if all(part.cell in cells for cells in sets.values()) else f"{NAME}-{variant}"


def check(variant, rows, pending_rows, sets):
    """The disagreements between a set's left_out.txt rows and the pending list, as messages.

    sets maps every set's name to its cells. A row of this variant is a liberty row whose name is gucap or
    gucap-VARIANT; each must name a part that is left out, and each left-out part needs one whose reason holds
    every error that left_out.txt gives for it.
    """
    if variant not in sets:
        raise ConsistencyError(f"no set is named {variant}")
    parts = left_out_parts(rows)
    problems = []

    # rows of this variant
    listed = {}
    for row in pending_rows:
        name, check_name, *rest = row.key.split(":")
        if check_name != "liberty" or name not in (NAME, f"{NAME}-{variant}"):
            continue
        item = ":".join(rest)
        match = PRESENT.match(item)
        if not match or "*" in row.key:
            problems.append(f"signoff/pending:{row.line}: {row.key} names no single left-out cell or corner")
            continue
        part = Part(match["cell"], match["corner"])
        if part.cell and name == NAME and not all(part.cell in cells for cells in sets.values()):
            problems.append(f"signoff/pending:{row.line}: {part.cell} is not in every set, so its key is {NAME}-{variant}")
            continue
        if part.cell and part.cell not in sets[variant]:
            continue
        listed[part] = row

    # every left-out part stands on the list with its error
    for part, errors in sorted(parts.items(), key=lambda pair: pair[0].item()):
        row = listed.get(part)
        wanted = f"{key_name(part, variant, sets)}:liberty:{part.item()}"
        if row is None:
            problems.append(f"{part.item()} is left out ({errors[0]}) but has no pending row {wanted}")
            continue
        if row.key != wanted:
            problems.append(f"signoff/pending:{row.line}: {part.item()} takes the key {wanted}, not {row.key}")
        lost = [error for error in errors if error not in row.reason]
        if lost:
            problems.append(f"signoff/pending:{row.line}: the reason of {row.key} lacks the measured error {lost[0]!r}")

    # every row names a part that is left out
    for part, row in sorted(listed.items(), key=lambda pair: pair[0].item()):
        if part not in parts:
            problems.append(f"signoff/pending:{row.line}: {row.key} names a part that is not left out")
    return problems


def counted_measures(count):
    return f"{count} probe measure" + ("" if count == 1 else "s")


def settled_report(variant):
    """The committed report that lists a set's unsettled probes."""
    return f"reports/settled-holds-{variant}.md"


def unsettled_reason(count, worst, report):
    """The reason of an own:settled-holds row: the count, the worst probe and the report that lists the rest."""
    return (f"the bracket's two starts still differ after its last hold on {counted_measures(count)}, worst {worst}; "
            f"{report} lists them all")


def unsettled(variant, probes, pending_rows, sets):
    """The disagreements between a set's unsettled probes, (cell, corner, text) rows with the worst of each cell and
    corner first, and the pending list's own:settled-holds rows, as messages. Each probe's cell and corner needs a
    row whose reason gives the count and the worst probe's text, and each row for a cell of this set must name a cell
    and corner that has one."""
    if variant not in sets:
        raise ConsistencyError(f"no set is named {variant}")
    wanted = {}
    for cell, corner, text in probes:
        wanted.setdefault((cell, corner), []).append(text)
    problems, listed = [], {}
    for row in pending_rows:
        if not row.key.startswith(UNSETTLED + ":"):
            continue
        match = CELL_CORNER.match(row.key[len(UNSETTLED) + 1:])
        if not match:
            problems.append(f"signoff/pending:{row.line}: {row.key} names no single cell and corner")
            continue
        if match["cell"] in sets[variant]:
            listed[match["cell"], match["corner"]] = row
    for (cell, corner), texts in sorted(wanted.items()):
        row = listed.get((cell, corner))
        if row is None:
            reason = unsettled_reason(len(texts), texts[0], settled_report(variant))
            problems.append(f"{cell} at {corner} has a probe whose two starts still differ after the last hold ({texts[0]}) "
                            f"but no pending row {UNSETTLED}:{cell}/{corner}, such as: {UNSETTLED}:{cell}/{corner}   {reason}")
            continue
        if texts[0] not in row.reason:
            problems.append(f"signoff/pending:{row.line}: the reason of {row.key} lacks the worst probe {texts[0]!r}")
        if f" {counted_measures(len(texts))}," not in row.reason:
            problems.append(f"signoff/pending:{row.line}: the reason of {row.key} lacks the count, {counted_measures(len(texts))}")
    for (cell, corner), row in sorted(listed.items()):
        if (cell, corner) not in wanted:
            problems.append(f"signoff/pending:{row.line}: {row.key} names a cell and corner whose holds settle")
    return problems


def corner_libraries(variant, rows, path):
    """Disagreements between the corners left out whole and the libraries that signoff's cells file lists."""
    path = Path(path)
    if not path.exists():
        raise ConsistencyError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConsistencyError(f"{path}: {error}") from None
    whole = {corner for cell, corner, _, _ in rows if cell == "*"}
    problems = []
    for corner in table.get("corner", []):
        listed = bool(corner.get("lib"))
        if corner.get("name") in whole and listed:
            problems.append(f"{path}: corner {corner['name']} is left out whole but still lists its library")
        if corner.get("name") not in whole and not listed:
            problems.append(f"{path}: corner {corner.get('name')} lists no library, yet it is not left out")
    return problems
