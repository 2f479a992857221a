import re
from functools import lru_cache


class KitError(ValueError):
    pass


@lru_cache(maxsize=8)
def _text(path):
    try:
        return open(path).read()
    except OSError as error:
        raise KitError(f"kit Liberty {path} can't be read: {error}") from error


def _cell_body(text, cell):
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise KitError(f"the kit has no cell {cell}")
    end = text.find("\n    cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def index_points(path, cell, related, pin):
    """The kit's input transition and load index of one delay arc.

    Only the index points are taken from the kit; every value is simulated."""
    body = _cell_body(_text(path), cell)
    pin_start = body.find(f'pin ("{pin}")')
    if pin_start < 0:
        raise KitError(f"{cell} has no pin {pin} in the kit")
    for timing in re.finditer(r"timing \(\) \{", body[pin_start:]):
        chunk = body[pin_start + timing.start():pin_start + timing.start() + 6000]
        if f'related_pin : "{related}"' not in chunk.split("timing ()", 2)[1]:
            continue
        table = re.search(r'cell_(?:rise|fall) \("[^"]+"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\)', chunk)
        if table:
            return tuple(float(v) for v in table.group(1).split(",")), \
                tuple(float(v) for v in table.group(2).split(","))
    raise KitError(f"the kit has no delay table {related} to {pin} on {cell}")


def _groups(text, head):
    """The bodies of the groups in text whose heading matches head."""
    for match in re.finditer(head + r"\s*\{", text):
        depth = 0
        for end in range(match.end() - 1, len(text)):
            if text[end] == "{":
                depth += 1
            elif text[end] == "}":
                depth -= 1
                if depth == 0:
                    break
        else:
            raise KitError(f"group {match.group(0)!r} is not closed")
        yield text[match.end():end]


def _axis(body, name):
    found = re.search(rf'{name}\s*\(\s*"([^"]+)"\s*\)', body)
    if not found:
        return None
    try:
        return tuple(float(v) for v in found.group(1).split(","))
    except ValueError as error:
        raise KitError(f"{name} {found.group(1)!r} is garbled") from error


def constraint_index(path, cell, pin, related, timing_type):
    """The kit's index points of each table of one timing check, as
    {"rise": (index_1, index_2), "fall": ...}, index_2 None for a table of
    one axis. Only the index points are taken from the kit."""
    body = _cell_body(_text(path), cell)
    pins = list(_groups(body, rf'\bpin\s*\(\s*"{re.escape(pin)}"\s*\)'))
    if not pins:
        raise KitError(f"{cell} has no pin {pin} in the kit")
    for timing in _groups(pins[0], r"\btiming\s*\(\s*\)"):
        if f'related_pin : "{related}"' not in timing or f'timing_type : "{timing_type}"' not in timing:
            continue
        tables = {}
        for edge in ("rise", "fall"):
            for table in _groups(timing, rf'\b{edge}_constraint\s*\(\s*"[^"]*"\s*\)'):
                index_1 = _axis(table, "index_1")
                if index_1 is None:
                    raise KitError(f"{cell} {pin} {timing_type} {edge}_constraint has no index_1")
                tables[edge] = (index_1, _axis(table, "index_2"))
        return tables
    raise KitError(f"the kit has no {timing_type} of {pin} to {related} on {cell}")
