import bisect
import math

import numpy as np

RELATIVE_SLACK = 1e-9


class OutOfRange(ValueError):
    """A query beyond a table, with the axis it lies beyond."""

    def __init__(self, message, axis):
        super().__init__(message)
        self.axis = axis


def _axis(points, name):
    axis = np.array(points, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} has non-finite entries")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return axis


def _data(values, shape, name):
    data = np.array(values, dtype=float)
    if data.shape != shape:
        raise ValueError(f"{name} has shape {data.shape}, expected {shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name} has non-finite entries")
    return data


def _slack(first, last):
    return RELATIVE_SLACK * max(abs(first), abs(last), last - first)


def _clamped(x, first, last, name):
    """x on [first, last]; within the relative slack beyond an end it reads as
    that end, and further out it is out of range."""
    slack = _slack(first, last)
    if x < first - slack or x > last + slack:
        raise OutOfRange(f"{name} = {x!r} outside [{first!r}, {last!r}]", name)
    return min(max(x, first), last)


def _locate(axis, x, name):
    if np.ndim(x) == 0:
        return _locate_scalar(axis, float(x), name)
    x = np.asarray(x, dtype=float)
    if np.any(np.isnan(x)):
        raise ValueError(f"{name} query is NaN")

    # bounds with slack
    slack = _slack(axis[0], axis[-1])
    outside = (x < axis[0] - slack) | (x > axis[-1] + slack)
    if np.any(outside):
        bad = x[outside] if x.ndim else x
        raise OutOfRange(f"{name} = {float(np.ravel(bad)[0])!r} outside "
                         f"[{axis[0]!r}, {axis[-1]!r}]", name)
    x = np.clip(x, axis[0], axis[-1])

    # A single-point axis answers only at that point.
    if axis.size == 1:
        zero = np.zeros(x.shape, dtype=int)
        return zero, zero, np.zeros(x.shape)

    lower = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2)
    upper = lower + 1
    fraction = (x - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, fraction


def _locate_scalar(axis, x, name):
    if math.isnan(x):
        raise ValueError(f"{name} query is NaN")
    x = _clamped(x, float(axis[0]), float(axis[-1]), name)
    if axis.size == 1:
        return 0, 0, 0.0
    lower = min(max(bisect.bisect_right(axis, x) - 1, 0), axis.size - 2)
    return lower, lower + 1, (x - axis[lower]) / (axis[lower + 1] - axis[lower])


def _scalar_or_array(result):
    result = np.asarray(result, dtype=float)
    return float(result) if result.ndim == 0 else result


def _bilinear(grid, row, column):
    lower_row, upper_row, u = row
    lower_column, upper_column, v = column
    near = (1 - v) * grid[lower_row, lower_column] + v * grid[lower_row, upper_column]
    far = (1 - v) * grid[upper_row, lower_column] + v * grid[upper_row, upper_column]
    return (1 - u) * near + u * far


def _end_slope(width, next_width, secant, next_secant):
    slope = ((2 * width + next_width) * secant - width * next_secant) / (width + next_width)
    if _sign(slope) != _sign(secant):
        return 0.0
    if _sign(secant) != _sign(next_secant) and abs(slope) > 3 * abs(secant):
        return 3 * secant
    return slope


def _sign(value):
    return (value > 0) - (value < 0)


def _pchip_slopes(axis, data):
    """Slopes of the monotone cubic (scipy's PchipInterpolator) at the nodes,
    on lists of Python floats, because numpy's overhead dominates on the few
    nodes of a charge line or of a curve over charge."""
    count = len(axis)
    if count == 1:
        return [0.0]
    widths = [axis[k + 1] - axis[k] for k in range(count - 1)]
    secants = [(data[k + 1] - data[k]) / widths[k] for k in range(count - 1)]
    if count == 2:
        return [secants[0], secants[0]]
    slopes = [0.0] * count
    for k in range(1, count - 1):
        left, right = secants[k - 1], secants[k]
        if _sign(left) == _sign(right) and left != 0 and right != 0:
            weight_left = 2 * widths[k] + widths[k - 1]
            weight_right = widths[k] + 2 * widths[k - 1]
            slopes[k] = 1.0 / ((weight_left / left + weight_right / right) / (weight_left + weight_right))
    slopes[0] = _end_slope(widths[0], widths[1], secants[0], secants[1])
    slopes[-1] = _end_slope(widths[-1], widths[-2], secants[-1], secants[-2])
    return slopes


def _hermite_scalar(t, start, end, start_slope, end_slope):
    # Anchoring on the nearer node keeps nodes and flat runs exact in floating point.
    s = 1 - t
    rise = end - start
    shape = start_slope * t * s * s - end_slope * t * t * s
    if t < 0.5:
        return start + rise * t * t * (3 - 2 * t) + shape
    return end - rise * (1 + 2 * t) * s * s + shape


def _hermite(t, start, end, start_slope, end_slope):
    if np.ndim(t) == 0:
        return _hermite_scalar(t, start, end, start_slope, end_slope)
    s = 1 - t
    rise = end - start
    shape = start_slope * t * s * s - end_slope * t * t * s
    from_start = start + rise * t * t * (3 - 2 * t)
    from_end = end - rise * (1 + 2 * t) * s * s
    return np.where(t < 0.5, from_start, from_end) + shape


def _hermite_derivative(t, start, end, start_slope, end_slope):
    s = 1 - t
    return (6 * t * s * (end - start) + start_slope * s * (1 - 3 * t)
            + end_slope * t * (3 * t - 2))


def _pchip_evaluate(axis, data, slopes, x, name="x"):
    lower, upper, fraction = _locate(axis, x, name)
    if np.ndim(x) == 0:
        width = float(axis[upper] - axis[lower])
        return _hermite(float(fraction), float(data[lower]), float(data[upper]),
                        width * float(slopes[lower]), width * float(slopes[upper]))
    width = axis[upper] - axis[lower]
    return _hermite(fraction, data[lower], data[upper],
                    width * slopes[lower], width * slopes[upper])


def _interval(axis, x, start=0):
    """The node that starts the interval holding x, searched from start."""
    return min(max(bisect.bisect_right(axis, x, start) - 1, 0), max(len(axis) - 2, 0))


def _evaluate(axis, data, slopes, x, lower):
    """The cubic at x on lists, with the arithmetic of _pchip_evaluate; x must
    lie inside the axis, in the interval that starts at lower."""
    if len(axis) == 1:
        return data[0]
    width = axis[lower + 1] - axis[lower]
    return _hermite_scalar((x - axis[lower]) / width, data[lower], data[lower + 1],
                           width * slopes[lower], width * slopes[lower + 1])


def pchip(xs, ys):
    """Monotone cubic interpolant with scipy PchipInterpolator slopes; no extrapolation."""
    return Curve(xs, ys).value


def _solve_piece(start, end, start_slope, end_slope, target):
    lower, upper = 0.0, 1.0
    t = (target - start) / (end - start)
    for _ in range(100):
        error = float(_hermite(t, start, end, start_slope, end_slope)) - target
        if error == 0:
            return t
        if error < 0:
            lower = t
        else:
            upper = t

        # newton step, bisect when it leaves the bracket
        derivative = _hermite_derivative(t, start, end, start_slope, end_slope)
        step = t - error / derivative if derivative > 0 else -1.0
        if not lower < step < upper:
            step = 0.5 * (lower + upper)
        if abs(step - t) <= 1e-15 or upper - lower <= 1e-15:
            return step
        t = step
    return t


def pchip_inverse(xs, ys, target):
    """Smallest x with pchip(xs, ys)(x) == target."""
    return Curve(xs, ys).inverse(target)


class Curve:
    """The monotone cubic through (xs, ys), with its value and its inverse."""

    def __init__(self, xs, ys):
        self.axis = _axis(xs, "xs")
        self.data = _data(ys, self.axis.shape, "ys")
        self.slopes = np.array(_pchip_slopes(self.axis.tolist(), self.data.tolist()))

    def values_at(self, xs, name="x"):
        """The curve at each of a sorted list of points, on Python floats with
        the arithmetic of value(); a point beyond the axis is out of range."""
        axis, data, slopes = self._lists()
        found = []
        start = 0
        for x in xs:
            x = _clamped(x, axis[0], axis[-1], name)
            start = _interval(axis, x, start)
            found.append(_evaluate(axis, data, slopes, x, start))
        return found

    def top(self):
        """The curve's greatest value."""
        return max(self._lists()[1])

    def _lists(self):
        lists = getattr(self, "_as_lists", None)
        if lists is None:
            lists = self._as_lists = (self.axis.tolist(), self.data.tolist(), self.slopes.tolist())
        return lists

    @classmethod
    def checked(cls, axis, data):
        """The curve on an axis already checked, strictly increasing and
        finite, through finite values."""
        curve = cls.__new__(cls)
        curve.axis = axis
        curve.data = np.array(data, dtype=float)
        curve.slopes = np.array(_pchip_slopes(axis.tolist(), curve.data.tolist()))
        return curve

    def value(self, x, name="x"):
        return _scalar_or_array(_pchip_evaluate(self.axis, self.data, self.slopes, x, name))

    def inverse(self, target):
        """Smallest x at which the curve reaches target.

        Each piece of the monotone cubic lies between the values at its two
        ends, so the curve first reaches target in the first interval whose
        upper end does, even where two lines of a table cross between their
        nodes and the curve dips."""
        axis, data, slopes = self._lists()
        target = float(target)
        if math.isnan(target):
            raise ValueError("target is NaN")

        target = _clamped(target, data[0], max(data), "target")

        # exact hit on a node, first of a flat run
        index = next(k for k, value in enumerate(data) if value >= target)
        if data[index] == target:
            return axis[index]

        lower = index - 1
        width = axis[index] - axis[lower]
        t = _solve_piece(data[lower], data[index], width * slopes[lower], width * slopes[index], target)
        return min(axis[lower] + t * width, axis[index])


# OpenSTA returns loads in single precision, so a net's total that falls short
# of a table's first load by no more than this share of it reads as that load
FIRST_LOAD_SHARE = 1e-4


def net_load(loads, load):
    """A net's load on a load axis: below the first load it is out of range,
    except within FIRST_LOAD_SHARE of it."""
    first = float(loads[0])
    if load < first:
        if load >= first * (1 - FIRST_LOAD_SHARE):
            return first
        raise OutOfRange(f"the net's load {load * 1e3:.6g} fF is below the table's first load {first * 1e3:.6g} fF",
                         "load")
    return load


class Table2:
    """A table over input transition and load, bilinear."""

    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = _axis(index_2, "index_2")
        self.values = _data(values, (self.index_1.size, self.index_2.size), "values")

    def value(self, x, y):
        if np.ndim(y) == 0:
            y = net_load(self.index_2, float(y))
        return _scalar_or_array(_bilinear(self.values, _locate(self.index_1, x, "index_1"),
                                          _locate(self.index_2, y, "index_2")))


class Line:
    """Soft delay on one charge line of a slice, over the line's own input
    transitions, by the monotone cubic in the log of transition. A line of
    one node holds its value across the whole transition range of its slice."""

    def __init__(self, charge, transitions, values):
        self.charge = float(charge)
        self.transitions = _axis(transitions, "transitions")
        if self.transitions[0] <= 0:
            raise ValueError("transitions must be positive")
        self.values = _data(values, self.transitions.shape, "values")
        self._logs = np.log(self.transitions).tolist()
        self._values = self.values.tolist()
        self._slopes = _pchip_slopes(self._logs, self._values)

    def value(self, transition):
        logs = self._logs
        at = min(max(math.log(transition), logs[0]), logs[-1])
        return _evaluate(logs, self._values, self._slopes, at, _interval(logs, at))


class Slice:
    """Soft delay at one load: a line at each charge, each over its own
    transitions, and the monotone cubic in charge between the lines."""

    def __init__(self, load, lines, span):
        self.load = float(load)
        self.lines = sorted(lines, key=lambda line: line.charge)
        if not self.lines:
            raise ValueError(f"slice at {self.load!r} has no charge line")
        self.charges = _axis([line.charge for line in self.lines], "charges")
        self.span = (float(span[0]), float(span[1]))
        if not 0 < self.span[0] < self.span[1]:
            raise ValueError(f"transition range {self.span!r} is not a positive interval")
        slack = _slack(*self.span)
        for line in self.lines:
            first, last = line.transitions[0], line.transitions[-1]
            if line.transitions.size == 1:
                if not self.span[0] - slack <= first <= self.span[1] + slack:
                    raise ValueError(f"charge line {line.charge!r} at {self.load!r}: node {first!r} outside "
                                     f"the transition range {self.span!r}")
            elif abs(first - self.span[0]) > slack or abs(last - self.span[1]) > slack:
                raise ValueError(f"charge line {line.charge!r} at {self.load!r} runs from {first!r} to {last!r}, "
                                 f"not over the transition range {self.span!r}")
        self._curves = {}

    def curve(self, transition):
        """Soft delay over this slice's charges, each line taken at the transition."""
        transition = float(transition)
        if math.isnan(transition):
            raise ValueError("transition query is NaN")
        found = self._curves.get(transition)
        if found is None:
            _clamped(transition, *self.span, "transition")
            found = self._curves[transition] = Curve.checked(self.charges,
                                                             [line.value(transition) for line in self.lines])
        return found

    def value(self, transition, charge):
        return self.curve(transition).value(charge, "charge")


class SlicedTable:
    """Soft delay over input transition, charge and load, held as slices at
    loads, each with its own charge lines.

    Between two loads the curve over charge lies on the union of the two
    slices' charges, each node the linear blend in load of the two slices'
    own interpolation there; value() and charge() are the cubic through that
    curve and its inverse, so they are exact inverses of each other."""

    def __init__(self, slices):
        slices = sorted(slices, key=lambda s: s.load)
        if not slices:
            raise ValueError("no slice")
        loads = [s.load for s in slices]
        if any(b <= a for a, b in zip(loads, loads[1:])):
            raise ValueError("two slices at the same load")
        if any(s.span != slices[0].span for s in slices):
            raise ValueError("slices cover different transition ranges")
        self.slices = slices
        self.loads = np.array(loads)
        self.span = slices[0].span
        self._curves = {}

    def curve(self, transition, load):
        """Soft delay over charge at one transition and load, as a Curve."""
        key = (float(transition), net_load(self.loads, float(load)))
        found = self._curves.get(key)
        if found is not None:
            return found
        lower, upper, fraction = _locate(self.loads, key[1], "load")
        lower, upper, fraction = int(lower), int(upper), float(fraction)
        low = self.slices[lower]
        if fraction == 0.0 or lower == upper:
            found = low.curve(transition)
        elif fraction == 1.0:
            found = self.slices[upper].curve(transition)
        else:
            high = self.slices[upper]
            charges = sorted(set(low.charges.tolist()) | set(high.charges.tolist()))
            below = low.curve(transition).values_at(charges, "charge")
            above = high.curve(transition).values_at(charges, "charge")
            found = Curve.checked(np.array(charges), [(1 - fraction) * a + fraction * b
                                                      for a, b in zip(below, above)])
        self._curves[key] = found
        return found

    def value(self, transition, charge, load):
        return self.curve(transition, load).value(charge, "charge")

    def charge(self, transition, load, target):
        return self.curve(transition, load).inverse(target)
