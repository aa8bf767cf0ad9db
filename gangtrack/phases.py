"""Spacing of the four quarter-rate clock phases, and bench clock sources."""

import math
from typing import NamedTuple

import numpy as np

from gangtrack.measure import MeasureError, crossings

PHASES = ("ck0", "ck90", "ck180", "ck270")


class Spacing(NamedTuple):
    """Worst |spacing - period / 4| (seconds), the ck0 edge of the cycle it is in, and every cycle's four spacings."""

    worst: float
    worst_edge: float
    spacings: np.ndarray


def spacing_error(edges, period, start=-np.inf, stop=np.inf):
    """Spacing error of rising edges taken in the order ck0, ck90, ck180, ck270 and the next ck0.

    edges maps each phase name to its rising edge times. Every ck0 edge in [start, stop) opens one
    cycle, closed by the first later edge of each phase in turn. Phases are never reordered: an edge
    of the wrong phase shows up as a spacing near a half or three quarters of the period.
    """
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    times = {}
    for name in PHASES:
        if name not in edges:
            raise MeasureError(f"no edges for {name}")
        values = np.asarray(edges[name], dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise MeasureError(f"{name} needs a 1-D array of edge times, got shape {values.shape}")
        if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise MeasureError(f"{name} edge times must be finite and increasing")
        times[name] = values

    cycles = []
    opening = times["ck0"][(times["ck0"] >= start) & (times["ck0"] < stop)]
    for first in opening:
        chain = [first]
        for name in PHASES[1:] + PHASES[:1]:
            later = times[name][times[name] > chain[-1]]
            if later.size == 0:
                break
            chain.append(later[0])
        if len(chain) == 5:
            cycles.append(np.diff(chain))
    if not cycles:
        raise MeasureError("no complete ck0 to ck0 cycle in the window")

    spacings = np.array(cycles)
    error = np.abs(spacings - period / 4)
    row = int(np.argmax(np.max(error, axis=1)))
    return Spacing(float(error[row].max()), float(opening[row]), spacings)


def phase_edges(time, waves, threshold):
    """Rising edges of each phase's waveform at the threshold."""
    return {name: crossings(time, waves[name], threshold, "rising") for name in PHASES if name in waves}


def trapezoid_source(name, node, low, high, delay, edge, period):
    """ngspice B source line of a 50 % clock, the same wave as pulse(low high delay edge edge period/2-edge period).

    A PULSE source sets a breakpoint at each of its corners, where ngspice restarts from a small step,
    and the four phases of the slicer bench cost about a quarter of an in-place run's time points.
    This source sets none. Its edges are exactly linear, a triangle wave asin(sin()) clipped.
    """
    if not 0 < edge < period / 2:
        raise MeasureError(f"edge of {edge:g} s does not fit in half a period of {period:g} s")
    omega = 2 * math.pi / period
    gain = 2 / (omega * edge)
    middle = delay + edge / 2
    shape = f"min(max({gain:.12g}*asin(sin({omega:.12g}*(time-{middle:.12g}))),-1),1)"
    return f"B{name} {node} 0 v={low:.9g}+{high - low:.9g}*u(time-{delay:.12g})*(0.5+0.5*{shape})"
