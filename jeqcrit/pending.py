import re
from pathlib import Path

SIGNOFF_ACCURACY = ("reference",)
OWN_ACCURACY = ("kit_median", "playback", "window_playback", "bisection", "timed_paths")


class PendingError(ValueError):
    pass


def read(path="signoff/pending"):
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path} can't be read: {error}") from error
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not re.fullmatch(r"[\w*.-]+(:[\w*./-]+)+", parts[0]):
            raise PendingError(f"{path}:{number}: not a KEY and reason: {line!r}")
        rows.append((parts[0], parts[1]))
    return rows


def left_out_cells(rows, config, corner):
    """Cells that a NAME:liberty:CELL/CORNER/present row leaves out of the library."""
    cells = set()
    for key, _ in rows:
        match = re.fullmatch(rf"{re.escape(config)}:liberty:(\w+)/{re.escape(corner)}/present", key)
        if match:
            cells.add(match.group(1))
    return cells


def _listed(rows, kind, fields, corner):
    """The fields of each project:KIND:FIELD/.../EDGE/CORNER row at corner."""
    pattern = "/".join([r"(\w+)"] * fields + ["(rise|fall)", re.escape(corner)])
    found = set()
    for key, _ in rows:
        match = re.fullmatch(rf"project:{kind}:{pattern}", key)
        if match:
            found.add(match.groups())
    return found


def left_out_soft_delay(rows, corner):
    """Arc edges whose soft-delay tables a project:soft_delay:CELL/ARC/EDGE/CORNER row
    leaves out, as (cell, arc, edge)."""
    return _listed(rows, "soft_delay", 2, corner)


def left_out_constraints(rows, corner):
    """Constraint tables that a project:constraint:CELL/PIN/TIMING_TYPE/EDGE/CORNER row
    leaves out, as (cell, pin, timing_type, edge)."""
    return _listed(rows, "constraint", 3, corner)


def accuracy_rows(rows):
    """Rows that would stand an accuracy gate on the list, which is never allowed: signoff's
    kit median (NAME:reference) and the project's own project:check rows for playback,
    bisection and timed paths."""
    found = []
    for key, reason in rows:
        parts = key.split(":")
        if parts[0] == "project":
            if len(parts) > 2 and parts[1] == "check" and parts[2].split("/")[0] in OWN_ACCURACY:
                found.append((key, reason))
        elif len(parts) > 1 and parts[1] in SIGNOFF_ACCURACY:
            found.append((key, reason))
    return found
