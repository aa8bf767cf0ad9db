"""Sampling margin from inner eye heights at stepped clock delays."""

import math
from typing import NamedTuple

import numpy as np


class MarginError(ValueError):
    """Heights from which no margin can be read."""


class Margin(NamedTuple):
    left_s: float
    right_s: float

    @property
    def width_s(self):
        return self.right_s - self.left_s

    @property
    def centre_s(self):
        return 0.5 * (self.left_s + self.right_s)


def _check(delays, heights):
    delays = np.asarray(delays, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if delays.ndim != 1 or heights.shape != delays.shape:
        raise MarginError(f"delays {delays.shape} and heights {heights.shape} must be equal 1-D arrays")
    if delays.size < 3:
        raise MarginError(f"{delays.size} delays, a margin needs three or more")
    if not (np.isfinite(delays).all() and np.isfinite(heights).all()):
        raise MarginError("NaN or infinite delay or height")
    if np.any(np.diff(delays) <= 0):
        raise MarginError("delays must rise")
    return delays, heights


def _zero(delays, heights, inside, outside):
    """Delay where the height crosses zero between an open point and the next closed one."""
    a, b = heights[inside], heights[outside]
    return float(delays[inside] + (delays[outside] - delays[inside]) * a / (a - b))


def edges(delays, heights):
    """Left and right eye edges: the interpolated zero crossings of the height on each side of its largest
    value. An edge with no closed point beyond it lies outside the scan, which fails."""
    delays, heights = _check(delays, heights)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        raise MarginError("the eye is closed at every delay")

    found = []
    for direction in (-1, 1):
        k = best
        while 0 <= k + direction < delays.size and heights[k + direction] > 0:
            k += direction
        if not 0 <= k + direction < delays.size:
            side = "left" if direction < 0 else "right"
            raise MarginError(f"the {side} edge lies outside the scanned delays "
                              f"{delays[0] * 1e12:.1f} to {delays[-1] * 1e12:.1f} ps")
        found.append(_zero(delays, heights, k, k + direction))
    return Margin(*found)


def error_pct(model, lane):
    """Model figure against the transistor one, in percent of the transistor figure."""
    if not (math.isfinite(model) and math.isfinite(lane)) or lane <= 0:
        raise MarginError(f"no error against a transistor figure of {lane!r} (model {model!r})")
    return 100.0 * abs(model - lane) / lane
