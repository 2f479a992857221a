import re
from pathlib import Path

import numpy as np

from . import table


class LibertyError(ValueError):
    pass


_GROUP = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")


def _block(text, start):
    """Text between the brace at start and its partner."""
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:position]
    raise LibertyError("unbalanced braces")


def _groups(text, name):
    for match in _GROUP.finditer(text):
        if match.group(1) == name:
            yield match.group(2).strip().strip('"'), _block(text, match.end() - 1)


def _numbers(text, what):
    try:
        return [float(v) for v in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"{what}: {error}") from error


def _table_group(body, what):
    indexes = {}
    for number in (1, 2, 3):
        match = re.search(rf"index_{number}\s*\(\s*\"([^\"]*)\"\s*\)", body)
        if match:
            indexes[number] = _numbers(match.group(1), f"{what} index_{number}")
    match = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not match or 1 not in indexes:
        raise LibertyError(f"{what} has no index_1 or values")
    return indexes, _numbers(match.group(1), f"{what} values")


def filter_capacitance(path):
    """The filter's input capacitance (pF) that a Liberty's soft-delay tables
    were written with, which is the first load of their load axis."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path} can't be read: {error}") from error
    head = text.split("cell (", 1)[0]
    match = re.search(r"^\s*filter_capacitance\s*:\s*([^;]*);", head, re.MULTILINE)
    if not match:
        raise LibertyError(f"{path} has no filter_capacitance, so it holds no soft-delay table")
    try:
        value = float(match.group(1))
    except ValueError:
        raise LibertyError(f"{path}: filter_capacitance {match.group(1).strip()!r} is not a number") from None
    if not value > 0:
        raise LibertyError(f"{path}: filter_capacitance {value:g} is not a capacitance")
    return value


def cell_groups(path):
    """The body of each cell group of a Liberty file, by cell name."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path} can't be read: {error}") from error
    try:
        libraries = list(_groups(text, "library"))
        if len(libraries) != 1:
            raise LibertyError(f"it holds {len(libraries)} library groups, not one")
        found = dict(_groups(libraries[0][1], "cell"))
    except LibertyError as error:
        raise LibertyError(f"{path} is not a Liberty library: {error}") from None
    if not found:
        raise LibertyError(f"{path} holds no cell")
    return found


def soft_delay_tables(path):
    """Soft-delay and window tables of every cell, keyed (cell, related, pin, edge).

    Each soft_delay group is one charge line at one load, over its own input
    transitions. The lines of an arc edge cover the input transitions of the
    arc's delay table for the same edge, and a line of one node holds across
    them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path} can't be read: {error}") from error
    tables = {}
    for cell, body in _groups(text, "cell"):
        for pin, pin_body in _groups(body, "pin"):
            for _, timing in _groups(pin_body, "timing"):
                related = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', timing)
                if not related:
                    raise LibertyError(f"{cell}/{pin}: timing group without related_pin")
                key = (cell, related.group(1), pin)
                for edge in ("rise", "fall"):
                    what = f"{cell} {related.group(1)} to {pin} soft_delay_{edge}"
                    lines = {}
                    for _, group in _groups(timing, f"soft_delay_{edge}"):
                        indexes, values = _table_group(group, what)
                        shape = tuple(len(indexes.get(n, [])) for n in (1, 2, 3))
                        if 0 in shape or shape[1:] != (1, 1) or len(values) != shape[0]:
                            raise LibertyError(f"{what}: {len(values)} values for a {shape} charge line")
                        try:
                            line = table.Line(indexes[2][0], indexes[1], values)
                        except ValueError as error:
                            raise LibertyError(f"{what}: {error}") from error
                        lines.setdefault(indexes[3][0], []).append(line)
                    if lines:
                        _rising(lines, what)
                        delays = list(_groups(timing, f"cell_{edge}"))
                        if len(delays) != 1:
                            raise LibertyError(f"{what}: the timing group has {len(delays)} cell_{edge} tables")
                        delay = _table2(delays[0][1], f"{what} cell_{edge}")
                        span = (float(delay.index_1[0]), float(delay.index_1[-1]))
                        try:
                            sliced = table.SlicedTable([table.Slice(load, found, span)
                                                        for load, found in lines.items()])
                        except ValueError as error:
                            raise LibertyError(f"{what}: {error}") from error
                        tables.setdefault((*key, edge), {})["soft_delay"] = sliced
                    for _, group in _groups(timing, f"vulnerability_window_{edge}"):
                        what = f"{cell} {related.group(1)} to {pin} vulnerability_window_{edge}"
                        tables.setdefault((*key, edge), {})["window"] = _table2(group, what)
    return tables


def _rising(lines, what):
    """Soft delay is never negative and never falls with charge at a transition two
    neighbouring charge lines share."""
    for load, found in lines.items():
        found = sorted(found, key=lambda line: line.charge)
        for line in found:
            for transition, value in zip(line.transitions, line.values):
                if value < 0:
                    raise LibertyError(f"{what}: soft delay {value:g} ns is negative at {transition:g} ns, "
                                       f"{line.charge:g} fC, load {load:g} pF")
        for low, high in zip(found, found[1:]):
            below = dict(zip(low.transitions, low.values))
            for transition, value in zip(high.transitions, high.values):
                if transition in below and value < below[transition]:
                    raise LibertyError(f"{what}: soft delay falls from {below[transition]:g} ns at {low.charge:g} fC "
                                       f"to {value:g} ns at {high.charge:g} fC, at {transition:g} ns and "
                                       f"load {load:g} pF")


def _table2(body, what):
    """A table over two axes, its count of values checked against them."""
    indexes, values = _table_group(body, what)
    shape = (len(indexes[1]), len(indexes.get(2, [])))
    if 0 in shape or len(values) != shape[0] * shape[1]:
        raise LibertyError(f"{what}: {len(values)} values for a {shape} table")
    return table.Table2(indexes[1], indexes[2], np.array(values).reshape(shape))
