"""Measurements on anode-mux bench data: line fits, settling, gain, offset and matching."""

import math

import numpy as np

GAIN_C4 = 0.9650
OFFSET_CHI = 0.9693


class MeasureError(ValueError):
    """A measurement that could not be made from the data given."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def _checked(x, y, least):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("x and y must be equal one-dimensional arrays")
    if len(x) < least:
        raise MeasureError(f"at least {least} points are needed, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a value is not finite")
    if np.ptp(x) == 0:
        raise MeasureError("x does not vary")
    return x, y


def fit_line(x, y):
    """Least-squares slope and intercept."""
    x, y = _checked(x, y, 2)
    design = np.column_stack([x, np.ones_like(x)])
    (slope, intercept), *_ = np.linalg.lstsq(design, y, rcond=None)
    return float(slope), float(intercept)


def deviation_pct(x, y):
    """Deviation of every point from the least-squares line, in % of the fitted output span."""
    x, y = _checked(x, y, 3)
    slope, intercept = fit_line(x, y)
    span = abs(slope) * np.ptp(x)
    if span == 0:
        raise MeasureError("the fitted line is flat")
    return (y - (slope * x + intercept)) / span * 100


def nonlinearity_pct(x, y):
    """Peak deviation from the least-squares line, in % of the fitted output span."""
    return float(np.max(np.abs(deviation_pct(x, y))))


def gain_offset(vin, vout):
    """Gain (slope) and input-referred offset (the input that gives zero output) from DC points."""
    gain, intercept = fit_line(vin, vout)
    if gain == 0:
        raise MeasureError("zero gain")
    return gain, -intercept / gain


def crossings(t, v, level, rising=True):
    """Every crossing of level in the given direction, as the index of the sample after it and the
    interpolated time, in time order."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level if rising else v < level
    index = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
    return index, t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_time(t, v, level, after=0.0, rising=True):
    """First time after `after` that v crosses level in the given direction, interpolated."""
    index, times = crossings(t, v, level, rising)
    later = np.asarray(t, float)[index] > after
    if not later.any():
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    return float(times[later][0])


def edge_times(t, v, level, rising=True):
    """Every crossing of level in the given direction, interpolated, in time order."""
    return crossings(t, v, level, rising)[1]


def settling_bench_edges(t, en0, en1, half):
    """Enable edges of the settling bench: channel 0 after idle, its fall, channel 1, its fall,
    channel 0 again and its fall."""
    idle_edge = edge_time(t, en0, half)
    first_off = edge_time(t, en0, half, after=idle_edge, rising=False)
    up_edge = edge_time(t, en1, half, after=first_off)
    second_off = edge_time(t, en1, half, after=up_edge, rising=False)
    down_edge = edge_time(t, en0, half, after=second_off)
    down_off = edge_time(t, en0, half, after=down_edge, rising=False)
    return idle_edge, first_off, up_edge, second_off, down_edge, down_off


def settling_time(t, v, start, final, initial, tolerance, stop=None):
    """Time from start until v stays within tolerance (a fraction of the step) of final.

    Only samples from start to stop (default: the end) count. The waveform must lie inside
    the band at the last of them; the answer is the last exit from the band, interpolated,
    less start.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    step = final - initial
    if step == 0:
        raise MeasureError("zero step")
    band = abs(step) * tolerance
    window = (t >= start) & (t <= (t[-1] if stop is None else stop))
    if window.sum() < 2:
        raise MeasureError("no samples after the start")
    tw, error = t[window], np.abs(v[window] - final)
    if error[-1] > band:
        raise MeasureError("the waveform never settles inside the band")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    t0, t1, e0, e1 = tw[last], tw[last + 1], error[last], error[last + 1]
    crossing = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return float(crossing - start)


def step_settling(t, v, edge, initial_time, final_time, tolerance, final_after):
    """Settling after edge of a step from v at initial_time to v at final_time.

    The final value must be taken at least final_after past the edge, so that a slow tail
    cannot hide. Returns the settling time and the step.
    """
    if final_time - edge < final_after:
        raise MeasureError(f"final value taken only {(final_time - edge) * 1e9:.0f} ns after the edge")
    initial = float(np.interp(initial_time, t, v))
    final = float(np.interp(final_time, t, v))
    return settling_time(t, v, edge, final, initial, tolerance, final_time), final - initial


def integral(t, y, start, stop):
    """Trapezoidal integral of y from start to stop, with both ends interpolated."""
    t, y = _checked(t, y, 2)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the interval {start} to {stop} is empty or outside the data")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def gain_sigma_pct(gains):
    """Standard deviation (n-1) of the channel gains in % of their mean, over c4(8)."""
    gains = np.asarray(gains, float)
    if len(gains) != 8:
        raise MeasureError(f"eight channel gains are needed, got {len(gains)}")
    mean = gains.mean()
    if mean == 0 or not np.all(np.isfinite(gains)):
        raise MeasureError("gains must be finite with a non-zero mean")
    return float(np.std(gains, ddof=1) / abs(mean) * 100 / GAIN_C4)


def offset_sigma_mv(offsets_v):
    """Root mean square of the channel offsets about zero, in mV, over the chi mean for 8 degrees."""
    offsets = np.asarray(offsets_v, float)
    if len(offsets) != 8:
        raise MeasureError(f"eight channel offsets are needed, got {len(offsets)}")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an offset is not finite")
    return float(math.sqrt(np.mean(offsets ** 2)) * 1000 / OFFSET_CHI)


def worst(values):
    """The largest of several figures, for rows that take the worst case."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("nothing to compare")
    return max(values)
