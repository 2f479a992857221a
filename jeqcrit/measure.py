import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, wave, level):
    """Times at which wave crosses level, with +1 for upward and -1 for downward."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("waveform is empty or its vectors differ in length")
    if not (np.all(np.isfinite(wave)) and np.all(np.isfinite(time))):
        raise MeasureError("waveform holds a value that is not finite")
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    sense = np.where(v1 > v0, 1, -1)
    return at, sense


def cross(time, wave, level, rising, which="first", after=None):
    at, sense = crossings(time, wave, level)
    keep = sense == (1 if rising else -1)
    if after is not None:
        keep &= at >= after
    at = at[keep]
    if at.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.4g} V")
    return float(at[0] if which == "first" else at[-1])


def edge(time, wave, vdd, rising, which="first", after=None):
    """Mid, slew (20 to 80) and window points of one output edge."""
    low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    t_mid = cross(time, wave, mid, rising, which, after)
    if rising:
        t_low = cross_before(time, wave, low, True, t_mid)
        t_high = cross(time, wave, high, True, "first", t_mid)
        t_start = cross_before(time, wave, 0.2 * vdd, True, t_mid)
        t_end = cross(time, wave, 0.9 * vdd, True, "first", t_mid)
    else:
        t_high = cross_before(time, wave, high, False, t_mid)
        t_low = cross(time, wave, low, False, "first", t_mid)
        t_start = cross_before(time, wave, 0.8 * vdd, False, t_mid)
        t_end = cross(time, wave, 0.1 * vdd, False, "first", t_mid)
    slew = (t_high - t_low) if rising else (t_low - t_high)
    return {"mid": t_mid, "slew": slew, "window": t_end - t_start, "window_start": t_start}


def cross_before(time, wave, level, rising, before):
    at, sense = crossings(time, wave, level)
    keep = (sense == (1 if rising else -1)) & (at <= before)
    if not np.any(keep):
        raise MeasureError(f"no crossing of {level:.4g} V before {before:.4g} s")
    return float(at[keep][-1])


def integral(time, wave, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape:
        raise MeasureError("waveform vectors differ in length")
    if not (np.all(np.isfinite(wave)) and np.all(np.isfinite(time))):
        raise MeasureError("waveform holds a value that is not finite")
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise MeasureError("too few points to integrate")
    return float(np.trapezoid(wave[keep], time[keep]))


def cross_cubic(time, wave, level, rising, which="first", after=None):
    """As cross, but the crossing is solved on the cubic through the four
    samples around it, which keeps the error of coarse steps far below that of
    a straight line between two samples."""
    at = cross(time, wave, level, rising, which, after)
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    right = int(np.searchsorted(time, at, side="left"))
    right = min(max(right, 2), time.size - 2)
    window = slice(right - 2, right + 2)
    t, v = time[window], wave[window]
    if np.any(np.diff(t) <= 0):
        return at
    centre, scale = t[1], t[2] - t[1]
    coefficients = np.polyfit((t - centre) / scale, v - level, 3)
    low, high = (t[1] - centre) / scale, (t[2] - centre) / scale
    f_low, f_high = np.polyval(coefficients, low), np.polyval(coefficients, high)
    if f_low * f_high > 0:
        return at
    for _ in range(60):
        middle = 0.5 * (low + high)
        f_middle = np.polyval(coefficients, middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return float(centre + 0.5 * (low + high) * scale)
