import bisect
import math

import numpy as np

RELATIVE_SLACK = 1e-9


class OutOfRange(ValueError):
    pass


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
                         f"[{axis[0]!r}, {axis[-1]!r}]")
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
    first, last = float(axis[0]), float(axis[-1])
    slack = _slack(first, last)
    if x < first - slack or x > last + slack:
        raise OutOfRange(f"{name} = {x!r} outside [{axis[0]!r}, {axis[-1]!r}]")
    x = min(max(x, first), last)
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


def interp1(x, xs, ys):
    axis = _axis(xs, "xs")
    data = _data(ys, axis.shape, "ys")
    lower, upper, fraction = _locate(axis, x, "x")
    return _scalar_or_array((1 - fraction) * data[lower] + fraction * data[upper])


def interp2(x, y, xs, ys, values):
    rows = _axis(xs, "xs")
    columns = _axis(ys, "ys")
    grid = _data(values, (rows.size, columns.size), "values")
    return _scalar_or_array(_bilinear(grid, _locate(rows, x, "x"), _locate(columns, y, "y")))


def _end_slope(width, next_width, secant, next_secant):
    slope = ((2 * width + next_width) * secant - width * next_secant) / (width + next_width)
    if np.sign(slope) != np.sign(secant):
        return 0.0
    if np.sign(secant) != np.sign(next_secant) and abs(slope) > 3 * abs(secant):
        return 3 * secant
    return slope


def _pchip_slopes(axis, data):
    count = axis.size
    if count == 1:
        return np.zeros(1)
    widths = np.diff(axis)
    secants = np.diff(data) / widths
    if count == 2:
        return np.array([secants[0], secants[0]])

    # weighted harmonic mean where neighbours agree in sign
    slopes = np.zeros(count)
    left, right = secants[:-1], secants[1:]
    weight_left = 2 * widths[1:] + widths[:-1]
    weight_right = widths[1:] + 2 * widths[:-1]
    agree = (np.sign(left) == np.sign(right)) & (left != 0) & (right != 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (weight_left / left + weight_right / right) / (weight_left + weight_right)
        slopes[1:-1] = np.where(agree, 1.0 / mean, 0.0)

    slopes[0] = _end_slope(widths[0], widths[1], secants[0], secants[1])
    slopes[-1] = _end_slope(widths[-1], widths[-2], secants[-1], secants[-2])
    return slopes


def _hermite(t, start, end, start_slope, end_slope):
    # Anchoring on the nearer node keeps nodes and flat runs exact in floating point.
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
    width = axis[upper] - axis[lower]
    return _hermite(fraction, data[lower], data[upper],
                    width * slopes[lower], width * slopes[upper])


def pchip(xs, ys):
    """Monotone cubic interpolant with scipy PchipInterpolator slopes; no extrapolation."""
    axis = _axis(xs, "xs")
    data = _data(ys, axis.shape, "ys")
    slopes = _pchip_slopes(axis, data)

    def evaluate(x):
        return _scalar_or_array(_pchip_evaluate(axis, data, slopes, x))

    return evaluate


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
    """Smallest x with pchip(xs, ys)(x) == target, for non-decreasing ys."""
    axis = _axis(xs, "xs")
    data = _data(ys, axis.shape, "ys")
    if np.any(np.diff(data) < 0):
        raise ValueError("ys is not non-decreasing")
    target = float(target)
    if np.isnan(target):
        raise ValueError("target is NaN")

    slack = _slack(data[0], data[-1])
    if target < data[0] - slack or target > data[-1] + slack:
        raise OutOfRange(f"target {target!r} outside [{data[0]!r}, {data[-1]!r}]")
    target = min(max(target, data[0]), data[-1])

    # exact hit on a node, first of a flat run
    index = int(np.searchsorted(data, target, side="left"))
    if data[index] == target:
        return float(axis[index])

    lower = index - 1
    width = axis[index] - axis[lower]
    slopes = _pchip_slopes(axis, data)
    t = _solve_piece(data[lower], data[index], width * slopes[lower],
                     width * slopes[index], target)
    return float(min(axis[lower] + t * width, axis[index]))


class Table2:
    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = _axis(index_2, "index_2")
        self.values = _data(values, (self.index_1.size, self.index_2.size), "values")

    def value(self, x, y):
        return _scalar_or_array(_bilinear(self.values, _locate(self.index_1, x, "index_1"),
                                          _locate(self.index_2, y, "index_2")))


class Table3:
    """Soft delay over transition (index_1), charge (index_2) and load (index_3)."""

    def __init__(self, index_1, index_2, index_3, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = _axis(index_2, "index_2")
        self.index_3 = _axis(index_3, "index_3")
        shape = (self.index_1.size, self.index_2.size, self.index_3.size)
        self.values = _data(values, shape, "values")

    def curve(self, t, c):
        t = float(t)
        c = float(c)
        rows = np.moveaxis(self.values, 1, 2)
        return _bilinear(rows, _locate(self.index_1, t, "index_1"),
                         _locate(self.index_3, c, "index_3"))

    def value(self, t, q, c):
        # Blending the curves before pchip keeps value() and charge() exact inverses.
        curve = self.curve(t, c)
        slopes = _pchip_slopes(self.index_2, curve)
        return _scalar_or_array(_pchip_evaluate(self.index_2, curve, slopes, q, "index_2"))

    def charge(self, t, c, target):
        return pchip_inverse(self.index_2, self.curve(t, c), target)


class Slice:
    """Soft delay at one load over ramp ratio (rows) and charge (columns)."""

    def __init__(self, load, ratios, charges, values):
        self.load = float(load)
        self.ratios = _axis(ratios, "ratios")
        self.charges = _axis(charges, "charges")
        self.values = _data(values, (self.ratios.size, self.charges.size), "values")

    def curve(self, ratio):
        """Soft delay at this slice's charges, linear in ratio between rows."""
        lower, upper, fraction = _locate(self.ratios, float(ratio), "ratio")
        return (1 - fraction) * self.values[lower] + fraction * self.values[upper]

    def value(self, ratio, charge):
        curve = self.curve(ratio)
        return _pchip_evaluate(self.charges, curve, _pchip_slopes(self.charges, curve), charge, "charge")


class SlicedTable:
    """Soft delay over ramp ratio, charge and load, held as slices at loads,
    each with its own ratio and charge axes.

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
        self.slices = slices
        self.loads = np.array(loads)

    def curve(self, ratio, load):
        lower, upper, fraction = _locate(self.loads, float(load), "load")
        lower, upper, fraction = int(lower), int(upper), float(fraction)
        low = self.slices[lower]
        if fraction == 0.0 or lower == upper:
            return low.charges, low.curve(ratio)
        high = self.slices[upper]
        if fraction == 1.0:
            return high.charges, high.curve(ratio)
        charges = np.union1d(low.charges, high.charges)
        values = (1 - fraction) * np.atleast_1d(low.value(ratio, charges)) + \
            fraction * np.atleast_1d(high.value(ratio, charges))
        return charges, values

    def value(self, ratio, charge, load):
        charges, curve = self.curve(ratio, load)
        return _scalar_or_array(_pchip_evaluate(charges, curve, _pchip_slopes(charges, curve), charge,
                                                "charge"))

    def charge(self, ratio, load, target):
        charges, curve = self.curve(ratio, load)
        return pchip_inverse(charges, curve, target)
