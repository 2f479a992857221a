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
