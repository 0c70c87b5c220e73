"""Model parameters fitted to block simulations."""

import math

import numpy as np

from model.measure import MeasureError, fit_line, step_settling


def fit_transconductance(x, current):
    """Differential bus current i = gm (x - Vos) + c3 x^3 by least squares.

    Returns gm (A/V), Vos (V) and c3 (A/V^3). No even-order term is fitted, because the two
    halves of the bus cancel it.
    """
    x, current = np.asarray(x, float), np.asarray(current, float)
    if x.shape != current.shape or len(x) < 4:
        raise MeasureError("at least four matching points are needed")
    design = np.column_stack([x, np.ones_like(x), x ** 3])
    (gm, intercept, cubic), *_ = np.linalg.lstsq(design, current, rcond=None)
    if gm == 0:
        raise MeasureError("zero transconductance")
    return float(gm), float(-intercept / gm), float(cubic)


def fit_transimpedance(current, vout):
    """Transimpedance (V/A, positive for an inverting TIA) from a DC sweep of its input current."""
    slope, _ = fit_line(current, vout)
    if slope >= 0:
        raise MeasureError("the TIA output does not fall with its input current")
    return -slope


def settling_constant(t, v, edge, tolerance=1e-3, final_after=500e-9):
    """The single-pole constant that settles a step to the tolerance in the measured time."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    initial_time = edge - 1e-9
    final_time = float(t[-1])
    settle, step = step_settling(t, v, edge, initial_time, final_time, tolerance, final_after)
    if step == 0:
        raise MeasureError("no step")
    return settle / math.log(1 / tolerance)


def fit_noise(frequency, density):
    """White floor (same unit as density) and 1/f corner (Hz) of density^2 = white^2 (1 + fc/f).

    The fit is linear in white^2 and white^2 fc, weighted so that every point counts by its
    relative error.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or len(frequency) < 3:
        raise MeasureError("at least three matching points are needed")
    if np.any(frequency <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("frequencies and densities must be positive")
    power = density ** 2
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    if white_power <= 0 or flicker < 0:
        raise MeasureError("the density is not a white floor with a 1/f rise")
    return math.sqrt(white_power), flicker / white_power


def integrated_noise(frequency, density):
    """Root of the integral of density^2 over the frequencies given, trapezoidal."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def fit_line_kicks(t, v, events, edges, settle=100e-9):
    """Kicks and return constant of a line v(t) = v0 + sum over events e before t of k_e exp(-(t - t_e) / tau).

    v0 is the level before the first edge. Samples less than settle after any edge hold the switching
    spike and are left out. At each tau of a logarithmic grid the kicks are a linear least-squares
    fit, and the tau with the smallest residue wins. Returns tau (s), the kicks in the order of
    events, and the rms residue.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    events, edges = np.asarray(events, float), np.sort(np.asarray(edges, float))
    if len(events) == 0 or t[0] >= edges[0] or t[-1] <= edges[-1] + settle:
        raise MeasureError("the record must start before the first edge and end after the last")
    level = float(np.interp(edges[0], t, v))

    # time since the latest edge, infinite before the first
    latest = np.searchsorted(edges, t, side="right") - 1
    since = np.where(latest >= 0, t - edges[np.maximum(latest, 0)], np.inf)
    used = since >= settle
    if used.sum() < 4 * len(events):
        raise MeasureError("too few samples between the edges")
    time, deviation = t[used], v[used] - level

    best = None
    for tau in np.geomspace(20e-9, 50e-6, 601):
        elapsed = time[:, None] - events[None, :]
        design = np.where(elapsed >= 0, np.exp(-np.maximum(elapsed, 0) / tau), 0.0)
        kicks, *_ = np.linalg.lstsq(design, deviation, rcond=None)
        residue = float(np.sqrt(np.mean((design @ kicks - deviation) ** 2)))
        if best is None or residue < best[2]:
            best = (float(tau), kicks, residue)
    return best
