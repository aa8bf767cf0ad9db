"""Saturation headroom of current sources over a transient."""

from typing import NamedTuple

import numpy as np

from gangtrack.measure import MeasureError

MIN_POINTS = 10


class Headroom(NamedTuple):
    """Lowest vds - vdsat in the window (volts, negative when out of saturation), its time, and the share of the
    window's time spent under vdsat."""

    worst_v: float
    time_s: float
    below_fraction: float


def _series(name, values, length):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) != length:
        raise MeasureError(f"{name} has {values.size} points where the time axis has {length}")
    if not np.isfinite(values).all():
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def headroom(time, vds, vdsat, start, stop):
    """Headroom of one device between start and stop."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("no time axis")
    vds = _series("vds", vds, len(time))
    vdsat = _series("vdsat", vdsat, len(time))
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < MIN_POINTS:
        raise MeasureError(f"only {int(inside.sum())} time points in the window")
    # A vdsat of zero or below means the device's operating point was not read.
    if np.any(vdsat[inside] <= 0):
        raise MeasureError("vdsat is zero or negative in the window")

    margin = vds[inside] - vdsat[inside]
    moments = time[inside]
    lowest = int(np.argmin(margin))
    # each point stands for half the interval on either side
    weights = np.gradient(moments) if len(moments) > 1 else np.ones(1)
    below = float(weights[margin < 0].sum() / weights.sum())
    return Headroom(float(margin[lowest]), float(moments[lowest]), below)


def worst(results):
    """Name and headroom of the device with the lowest headroom, from a mapping of name to Headroom."""
    if not results:
        raise MeasureError("no devices to compare")
    name = min(results, key=lambda key: results[key].worst_v)
    return name, results[name]


def current_dip(time, current, start, stop):
    """Lowest current in the window over its time-weighted mean (1.0 for a steady current)."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("no time axis")
    current = _series("current", current, len(time))
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < MIN_POINTS:
        raise MeasureError(f"only {int(inside.sum())} time points in the window")
    values = np.abs(current[inside])
    mean = float(np.trapezoid(values, time[inside]) / (time[inside][-1] - time[inside][0]))
    if mean <= 0:
        raise MeasureError("no current flows in the window")
    return float(values.min() / mean)
