import re
from pathlib import Path

import numpy as np

from . import grids, table


class LibertyError(ValueError):
    pass


class SoftDelay:
    """Soft delay of one arc edge by input transition (ns), charge (fC) and load (pF).

    The table's first axis is the input ramp left when the output crosses its
    threshold, over the ramp left at the slowest transition of the delay table
    at the same load. Both come from the input transition and the delay of the
    same arc edge's delay table, and a ramp that ended before the crossing
    counts as none left."""

    def __init__(self, soft, delay, ramp_share, input_share):
        self.table = soft
        self.delay = delay
        self.ramp_share = ramp_share
        self.input_share = input_share

    def _left(self, transition, load):
        # the delay table raises for a transition or load beyond its axes
        return transition / self.ramp_share * (1 - self.input_share) - float(self.delay.value(transition, load))

    def ratio(self, transition, load):
        top = self._left(float(self.delay.index_1[-1]), load)
        if top <= grids.RAMP_TOLERANCE:
            return 0.0
        ratio = max(0.0, self._left(transition, load)) / top
        # the delay table's printed digits can carry the slowest ramp a hair past 1
        if 1.0 < ratio <= 1.0 + 1e-6:
            ratio = 1.0
        return ratio

    def value(self, transition, charge, load):
        return self.table.value(self.ratio(transition, load), charge, load)

    def charge(self, transition, load, target):
        return self.table.charge(self.ratio(transition, load), load, target)


def trip_points(text):
    """Ramp share (20 to 80 %) and input threshold of a library, which must be
    the same for rising and falling edges."""
    found = {}
    for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct"):
        values = []
        for edge in ("rise", "fall"):
            match = re.search(rf"\b{name}_{edge}\s*:\s*([-+0-9.eE]+)\s*;", text)
            if not match:
                raise LibertyError(f"the library has no {name}_{edge}")
            values.append(float(match.group(1)))
        if values[0] != values[1]:
            raise LibertyError(f"{name} differs between rise and fall ({values[0]:g}, {values[1]:g})")
        found[name] = values[0]
    share = (found["slew_upper_threshold_pct"] - found["slew_lower_threshold_pct"]) / 100
    if share <= 0:
        raise LibertyError("slew thresholds give no ramp")
    return share, found["input_threshold_pct"] / 100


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


def soft_delay_tables(path):
    """Soft-delay and window tables of every cell, keyed (cell, related, pin, edge)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path} can't be read: {error}") from error
    ramp_share, input_share = trip_points(text)
    tables = {}
    for cell, body in _groups(text, "cell"):
        for pin, pin_body in _groups(body, "pin"):
            for _, timing in _groups(pin_body, "timing"):
                related = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', timing)
                if not related:
                    raise LibertyError(f"{cell}/{pin}: timing group without related_pin")
                for edge in ("rise", "fall"):
                    what = f"{cell} {related.group(1)} to {pin} soft_delay_{edge}"
                    slices = []
                    for _, group in _groups(timing, f"soft_delay_{edge}"):
                        indexes, values = _table_group(group, what)
                        shape = tuple(len(indexes.get(n, [])) for n in (1, 2, 3))
                        if 0 in shape or shape[2] != 1 or len(values) != shape[0] * shape[1]:
                            raise LibertyError(f"{what}: {len(values)} values for a {shape} slice")
                        try:
                            slices.append(table.Slice(indexes[3][0], indexes[1], indexes[2],
                                                      np.array(values).reshape(shape[:2])))
                        except ValueError as error:
                            raise LibertyError(f"{what}: {error}") from error
                    if slices:
                        key = (cell, related.group(1), pin, edge)
                        delays = list(_groups(timing, f"cell_{edge}"))
                        if len(delays) != 1:
                            raise LibertyError(f"{what}: the timing group has {len(delays)} cell_{edge} tables")
                        delay = _table2(delays[0][1], f"{what} cell_{edge}")
                        try:
                            sliced = table.SlicedTable(slices)
                        except ValueError as error:
                            raise LibertyError(f"{what}: {error}") from error
                        tables.setdefault(key, {})["soft_delay"] = SoftDelay(sliced, delay, ramp_share, input_share)
                    for _, group in _groups(timing, f"vulnerability_window_{edge}"):
                        what = f"{cell} {related.group(1)} to {pin} vulnerability_window_{edge}"
                        key = (cell, related.group(1), pin, edge)
                        tables.setdefault(key, {})["window"] = _table2(group, what)
    return tables


def _table2(body, what):
    """A table over two axes, its count of values checked against them."""
    indexes, values = _table_group(body, what)
    shape = (len(indexes[1]), len(indexes.get(2, [])))
    if 0 in shape or len(values) != shape[0] * shape[1]:
        raise LibertyError(f"{what}: {len(values)} values for a {shape} table")
    return table.Table2(indexes[1], indexes[2], np.array(values).reshape(shape))
