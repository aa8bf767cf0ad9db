"""Slicer offset measurements: flip points, trim search steps and the worst of a set."""

import numpy as np

TRIM_BITS = 6
TRIM_FULL = 2 ** TRIM_BITS - 1


class OffsetError(ValueError):
    """Decisions or values from which no offset can be found."""


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise OffsetError(f"{name} is not numeric") from None
    if array.ndim != 1 or not array.size:
        raise OffsetError(f"{name} must be a non-empty 1-D sequence")
    if not np.isfinite(array).all():
        raise OffsetError(f"{name} holds NaN or infinite values")
    return array


def flip_point(inputs, decisions):
    """Differential input at which a slicer's decision goes from 0 to 1.

    The decisions are 1 where outp won. Their count of zeros below the flip is used rather than the first
    change, so a lone odd decision near the flip moves the answer by one step only. The answer is the
    midpoint between the highest input read as 0 and the lowest read as 1 in that split.
    """
    inputs = _vector(inputs, "inputs")
    decisions = _vector(decisions, "decisions")
    if inputs.shape != decisions.shape:
        raise OffsetError(f"{inputs.size} inputs against {decisions.size} decisions")
    if not np.isin(decisions, (0, 1)).all():
        raise OffsetError("decisions must be 0 or 1")
    order = np.argsort(inputs, kind="stable")
    inputs = inputs[order]
    decisions = decisions[order]
    if np.any(np.diff(inputs) == 0):
        raise OffsetError("repeated input value")
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == decisions.size:
        raise OffsetError(f"no flip between {inputs[0]:g} and {inputs[-1]:g}")

    # Most ones below the split means the outputs are swapped.
    if decisions[:zeros].mean() > decisions[zeros:].mean():
        raise OffsetError("decisions fall with rising input: outp and outn swapped")
    return 0.5 * (inputs[zeros - 1] + inputs[zeros])


def bisect(low, high, decision):
    """Next (low, high) of a flip-point bisection after a decision at the midpoint (1 means outp won)."""
    if not low < high:
        raise OffsetError(f"empty interval {low:g} to {high:g}")
    if decision not in (0, 1):
        raise OffsetError(f"decision must be 0 or 1, not {decision!r}")
    middle = 0.5 * (low + high)
    return (low, middle) if decision else (middle, high)


def trim_word(code):
    """Trim inputs t0..t6 of a signed code: t6 sets the side, t0..t5 the magnitude."""
    if not -TRIM_FULL <= code <= TRIM_FULL or int(code) != code:
        raise OffsetError(f"trim code {code!r} outside -{TRIM_FULL}..{TRIM_FULL}")
    code = int(code)
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(TRIM_BITS)] + [1 if code > 0 else 0]


class TrimSearch:
    """Foreground trim of one slicer on its ones density: the sign, then six magnitude bits from the MSB.

    A positive code enables the branches on the inp side, which lowers the threshold and raises the ones
    density. The search starts at code zero, picks the side that moves the density toward one half, then
    keeps each bit unless the density crosses one half with it.
    """

    def __init__(self):
        self.sign = None
        self.magnitude = 0
        self.bit = TRIM_BITS
        self.high = None

    @property
    def code(self):
        return (self.sign or 1) * self.magnitude

    @property
    def beyond(self):
        """Code one step past the result toward the flip, None when the result is at full code."""
        if not self.done:
            raise OffsetError("the search is not finished")
        if self.magnitude == TRIM_FULL:
            return None
        return self.sign * (self.magnitude + 1)

    def bracketed(self, density):
        """True when the ones density at beyond() reaches one half from the side of the density at code zero."""
        density = float(density)
        return density <= 0.5 if self.high else density >= 0.5

    @property
    def done(self):
        return self.bit < 0

    def trial(self):
        """Code of the next run."""
        if self.done:
            raise OffsetError("the search is finished")
        if self.sign is None:
            return 0
        return self.sign * (self.magnitude | (1 << self.bit))

    def skip(self):
        """Drop the next magnitude bit without a run, for a flip known to lie below it."""
        if self.done or self.sign is None:
            raise OffsetError("no bit to skip before the side is known or after the search")
        self.bit -= 1

    def record(self, density):
        """Take the ones density of the run at trial()."""
        if self.done:
            raise OffsetError("the search is finished")
        density = float(density)
        if not 0.0 <= density <= 1.0:
            raise OffsetError(f"ones density {density!r} outside 0..1")
        high = density >= 0.5
        if self.sign is None:
            self.high = high
            self.sign = -1 if high else 1
            self.bit = TRIM_BITS - 1
            return
        if high == self.high:
            self.magnitude |= 1 << self.bit
        self.bit -= 1


def worst(values):
    """Index and value of the largest magnitude."""
    values = _vector(values, "values")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def sigma(values, minimum=8):
    """Sample standard deviation of at least minimum values."""
    values = _vector(values, "values")
    if values.size < minimum:
        raise OffsetError(f"{values.size} values, at least {minimum} needed")
    return float(np.std(values, ddof=1))


def spread_pct(weights):
    """Spread of tap weights (largest less smallest) in percent of the largest magnitude."""
    weights = _vector(weights, "weights")
    if weights.size < 2:
        raise OffsetError(f"{weights.size} weights, at least 2 needed")
    full = float(np.max(np.abs(weights)))
    if full == 0.0:
        raise OffsetError("every weight is zero")
    return float(np.ptp(weights)) / full * 100.0
