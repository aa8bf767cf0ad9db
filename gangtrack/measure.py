"""Lane measurements on transient waveforms."""

import re
from typing import NamedTuple

import numpy as np

WORD_DELAY = 250e-12
UNKNOWN = -1
UNKNOWN_BAND = (0.3, 0.7)
WAYS = 4

# ngspice 45 as built here prints no CPU time line, and its analysis time is wall-clock.
# That equals CPU time for a single-threaded run that has a core of its own.
TIME_LABELS = ("Total CPU time", "Total analysis time")


class MeasureError(ValueError):
    """A measurement that cannot be made on the input given."""


class Bits(NamedTuple):
    """Demux bits in time order (0, 1 or UNKNOWN), the unknown count and each word's sampling instant."""

    bits: np.ndarray
    unknown: int
    instants: np.ndarray


class Alignment(NamedTuple):
    """Received bit i is compared with pattern[(i + offset) % period] from bit skip on."""

    offset: int
    errors: int
    compared: int


class Eye(NamedTuple):
    """Lowest one minus highest zero (volts, negative when closed) and the mean levels."""

    height: float
    mean_one: float
    mean_zero: float
    samples: int


class LaneEye(NamedTuple):
    """Worst way's eye height and index, every way's eye, and the eye of all ways pooled."""

    height: float
    worst_way: int
    ways: tuple
    pooled: Eye


def _wave(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time {time.shape} and signal {signal.shape} must be equal 1-D arrays")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise MeasureError("NaN or infinite value in a waveform")
    if (np.diff(time) < 0).any():
        raise MeasureError("time runs backwards")
    return time, signal


# Edges and samples

def crossings(time, signal, threshold, edge="rising"):
    """Times at which the signal crosses the threshold in one direction, linearly interpolated."""
    time, signal = _wave(time, signal)
    above = signal >= threshold
    if edge == "rising":
        k = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "falling":
        k = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    fraction = (threshold - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def sample_at(time, signal, instants):
    """Signal at the instants, linearly interpolated; every instant must lie within the waveform."""
    time, signal = _wave(time, signal)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"sampling instant outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(instants, time, signal)


def common_mode_at(time, positive, negative, instants):
    """Mean common mode of a differential pair over the instants, each inside the waveform."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or not instants.size:
        raise MeasureError("no sampling instant to read the common mode at")
    high = sample_at(time, positive, instants)
    low = sample_at(time, negative, instants)
    return float(np.mean(0.5 * (high + low)))


# Demux words

def demux_bits(time, clk2g, outputs, vdd, delay=WORD_DELAY):
    """Bits of od0..od7 sampled a delay after every clk2g rising edge, in time order with od0 first in a word."""
    if len(outputs) != 8:
        raise MeasureError(f"the demux has 8 data outputs, not {len(outputs)}")
    instants = crossings(time, clk2g, vdd / 2, "rising") + delay

    # The last word is dropped when its sampling instant falls past the end of the run.
    instants = instants[instants <= time[-1]]
    if not instants.size:
        raise MeasureError("no clk2g rising edge with a sampling instant inside the run")

    levels = np.array([sample_at(time, output, instants) for output in outputs])
    bits = (levels > vdd / 2).astype(int)
    low, high = UNKNOWN_BAND
    bits[(levels >= low * vdd) & (levels <= high * vdd)] = UNKNOWN
    stream = bits.T.reshape(-1)
    return Bits(stream, int(np.count_nonzero(stream == UNKNOWN)), instants)


# PRBS alignment

def align(received, pattern, skip=0, min_compared=None):
    """Offset into the periodic pattern at which received bits from skip on show fewest errors (no inversion)."""
    received = np.asarray(received)
    pattern = np.asarray(pattern)
    if pattern.ndim != 1 or not np.isin(pattern, (0, 1)).all() or np.unique(pattern).size != 2:
        raise MeasureError("the pattern must be a 1-D sequence of both 0 and 1")
    if received.ndim != 1 or not np.isin(received, (0, 1, UNKNOWN)).all():
        raise MeasureError("received bits must be 0, 1 or UNKNOWN")
    if skip < 0:
        raise MeasureError(f"skip must not be negative, not {skip}")

    period = pattern.size
    needed = period if min_compared is None else min_compared
    compared = received.size - skip
    if compared < max(needed, 1):
        raise MeasureError(f"{max(compared, 0)} bits to compare after skipping {skip}, need {needed}")

    # Unknown bits never equal a pattern bit, so they count as errors.
    position = np.arange(skip, received.size)
    index = (position[None, :] + np.arange(period)[:, None]) % period
    errors = np.count_nonzero(pattern[index] != received[None, skip:], axis=1)
    offset = int(np.argmin(errors))
    return Alignment(offset, int(errors[offset]), int(compared))


# Eye at the slicer input

def sampling_instants(time, sclk, vdd, delay=0.0):
    """Rising crossings of a way's StrongARM clock through vdd/2, plus a fixed delay."""
    return crossings(time, sclk, vdd / 2, "rising") + delay


def bit_indices(way, count, offset=0):
    """Sent-bit index 4k + way + offset of each of the first count sampling instants of a way."""
    if way not in range(WAYS):
        raise MeasureError(f"way must be 0 to {WAYS - 1}, not {way}")
    return WAYS * np.arange(count) + way + offset


def pair_way(samples, sent, way, offset=0):
    """Samples of a way with their sent bits, keeping those whose bit index 4k + way + offset lies in sent."""
    samples = np.asarray(samples, dtype=float)
    sent = np.asarray(sent)
    index = bit_indices(way, samples.size, offset)
    keep = (index >= 0) & (index < sent.size)
    return samples[keep], sent[index[keep]]


def best_offset(samples, sent, way, min_overlap=0.5):
    """Bit offset of a way's samples that best correlates their values with the sent bits as +-1."""
    samples = np.asarray(samples, dtype=float)
    sent = np.asarray(sent)
    if samples.ndim != 1 or not samples.size:
        raise MeasureError("no samples to place")
    if not np.isfinite(samples).all():
        raise MeasureError("NaN or infinite sample")
    if sent.ndim != 1 or not np.isin(sent, (0, 1)).all():
        raise MeasureError("sent bits must be 0 or 1")

    # An offset counts only when most samples land on a sent bit. The sum, not the mean, is scored so that
    # of two offsets a pattern period apart the one placing more samples wins.
    symbols = 2.0 * sent - 1.0
    scores = {}
    for offset in range(-WAYS * samples.size, sent.size):
        index = bit_indices(way, samples.size, offset)
        keep = (index >= 0) & (index < sent.size)
        if keep.sum() >= max(min_overlap * samples.size, 8):
            scores[offset] = float(np.sum(samples[keep] * symbols[index[keep]]))
    if not scores:
        raise MeasureError("the samples overlap too few sent bits at every offset")
    return max(scores, key=scores.get)


def eye(samples, bits):
    """Inner eye of samples labelled with their sent bits: lowest one minus highest zero, and the mean levels."""
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    if samples.ndim != 1 or bits.shape != samples.shape:
        raise MeasureError(f"samples {samples.shape} and bits {bits.shape} must be equal 1-D arrays")
    if not np.isfinite(samples).all():
        raise MeasureError("NaN or infinite sample")
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError("sent bits must be 0 or 1")
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if not ones.size or not zeros.size:
        raise MeasureError(f"an eye needs ones and zeros, got {ones.size} and {zeros.size}")
    return Eye(float(ones.min() - zeros.max()), float(ones.mean()), float(zeros.mean()), int(samples.size))


def lane_eye(ways):
    """Eye of every way from its (samples, bits) pair; the lane figure is the worst way's height."""
    ways = [(np.asarray(samples, dtype=float), np.asarray(bits)) for samples, bits in ways]
    if not ways:
        raise MeasureError("no way given")
    eyes = tuple(eye(samples, bits) for samples, bits in ways)
    worst = min(range(len(eyes)), key=lambda n: eyes[n].height)
    pooled = eye(np.concatenate([samples for samples, _ in ways]), np.concatenate([bits for _, bits in ways]))
    return LaneEye(eyes[worst].height, worst, eyes, pooled)


# Energy and CPU time

def energy_per_bit(time, source_current, vdd, start, stop, bits):
    """Supply energy in pJ a bit over start..stop, from the ngspice current of the vdd source."""
    time, current = _wave(time, source_current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start:g} to {stop:g} s is not within the waveform ({time[0]:g} to {time[-1]:g} s)")
    if not bits > 0:
        raise MeasureError(f"bit count must be positive, not {bits}")
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = -np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))

    # ngspice's source current is negative while the source delivers, so a net inflow means the sign was flipped.
    energy = vdd * charge
    if energy <= 0:
        raise MeasureError("the supply took in energy, so the current is not ngspice's source current (negative when delivering)")
    return energy / bits * 1e12


def level_over(time, signal, start, stop):
    """Time-weighted mean, minimum and maximum of a node voltage over start..stop, the ends interpolated."""
    time, signal = _wave(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start:g} to {stop:g} s is not within the waveform ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    mean = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start)
    return float(mean), float(v.min()), float(v.max())


def log_seconds(log_text, labels=TIME_LABELS):
    """Seconds on the last 'LABEL (seconds) = N' line of an ngspice log, the first label found winning."""
    for label in labels:
        pattern = rf"^\s*{re.escape(label)}\s*\(seconds\)\s*=\s*(\S+)\s*$"
        found = re.findall(pattern, log_text, re.IGNORECASE | re.MULTILINE)
        if not found:
            continue
        try:
            seconds = float(found[-1])
        except ValueError:
            raise MeasureError(f"{label}: {found[-1]!r} is not a number") from None
        if not np.isfinite(seconds) or seconds < 0:
            raise MeasureError(f"{label}: {seconds} is not a time")
        return seconds
    expected = " or ".join(f"'{label} (seconds) = N'" for label in labels)
    raise MeasureError(f"no {expected} line in the log")


def cpu_seconds_per_bit(log_text, bits, labels=TIME_LABELS):
    """CPU seconds a bit of one ngspice run, from its log."""
    if not bits > 0:
        raise MeasureError(f"bit count must be positive, not {bits}")
    return log_seconds(log_text, labels) / bits
