"""Statistical and deterministic eyes at the data slicer."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.ndimage import convolve1d
from scipy.special import ndtr

from model.lane_model import WAYS, SummerPulse, check_params, noise_gain, signed_trim

TARGET_BER = 1e-12
# Noise and jitter kernels are cut at these many sigma, so rates below about 1e-20 are floors.
NOISE_SIGMAS = 10
JITTER_SIGMAS = 8
BER_FLOOR_LOG10 = -20.0
# Longer noise kernels go through an FFT, whose round-off only matters far below such noise.
DIRECT_KERNEL = 400


@dataclass
class EyeResult:
    phases_s: np.ndarray            # way-0 sampling phase, time from the bit's launch
    height_v: np.ndarray            # inner eye about each slicer's threshold, worst way
    ber_log10: np.ndarray           # bathtub, mean over symbols, worst way
    best_phase_s: float             # largest height
    eye_height_v: float
    margin_ui: float
    ber_log10_best: float           # lowest mean BER over the four ways, at its phase
    cursors_v: dict                 # h-1..h3 at the summer output at best_phase_s, before the tap
    way_ber: list = field(default_factory=list)   # per way, on phases_s without the way's skew
    edges_s: tuple = (math.nan, math.nan)


def ideal_trims(offsets, step):
    return [signed_trim(int(round(-x / step))) for x in offsets]


def _gaussian_weights(sigma, step, sigmas):
    """Probabilities of a normal variable in bins of width step, out to sigmas."""
    if sigma <= 0:
        return np.array([1.0]), 0
    half = max(1, int(math.ceil(sigmas * sigma / step)))
    edges = (np.arange(-half, half + 2) - 0.5) * step / sigma
    weights = np.diff(ndtr(edges))
    return weights / weights.sum(), half


def _quantile(voltages, cdf, probability):
    """Lowest voltage of each row at which the cumulative distribution reaches probability."""
    index = np.clip((cdf < probability).sum(axis=1), 1, cdf.shape[1] - 1)
    rows = np.arange(cdf.shape[0])
    below = cdf[rows, index - 1]
    above = cdf[rows, index]
    fraction = np.clip((probability - below) / np.maximum(above - below, 1e-300), 0, 1)
    return voltages[index - 1] + fraction * (voltages[index] - voltages[index - 1])


def _crossing(x, y, level, start, direction):
    """x where y crosses level, walking from index start by direction (+1 or -1), interpolated."""
    k = start
    while 0 <= k + direction < len(y) and y[k + direction] <= level:
        k += direction
    if not 0 <= k + direction < len(y):
        return math.nan
    j = k + direction
    if y[j] == y[k]:
        return float(x[k])
    return float(x[k] + (x[j] - x[k]) * (level - y[k]) / (y[j] - y[k]))


class StatEye:
    """Statistical eye of one corner.

    The summer output for a +-1 symbol a_k is the sum of a_k * h_k, h_k half the summer pulse one
    UI apart. The DFE tap removes its weight from h1 (previous decisions taken as right). We take
    random jitter as 300 fs rms and noise as 0.5 mV rms at the receiver input, both Gaussian as
    the parameter file states, so every rate here is an estimate under those assumptions.
    """

    def __init__(self, params, phase_step=0.25e-12, voltage_step=0.05e-3, target_ber=TARGET_BER):
        self.params = check_params(params)
        self.pulse = SummerPulse(params)
        self.ui = params["ui_s"]
        self.phase_step = phase_step
        self.voltage_step = voltage_step
        self.target_ber = target_ber
        self.noise_rms = params["noise"]["input_noise_rms_v"] * noise_gain(params, self.pulse)
        self.rj_rms = params["noise"]["rj_rms_s"]
        self.way_skew = np.asarray(params["pi"]["way_skew_s"], dtype=float)
        self.first_offset, self.last_offset = self.pulse.span()
        # the CDR asks again for the eye at a tap it has seen, so results are kept
        self._results = {}

    def residual_offsets(self, trims=None):
        slicer = self.params["slicer"]
        step = slicer["trim_step_v"]
        offsets = np.asarray(slicer["offset_d_v"], dtype=float)
        trims = ideal_trims(offsets, step) if trims is None else [signed_trim(x) for x in trims]
        return offsets + np.asarray(trims, dtype=float) * step

    def cursors(self, phase_s, first=-1, last=3):
        return self.pulse.cursors(phase_s, first, last)

    def _distributions(self, phases, tap_weight, needed_v=None):
        """Cumulative distribution of the summer output for a +1 symbol, a row a phase.

        Jitter is mixed in over neighbouring phases and noise over neighbouring voltages. With
        needed_v the rows may stop above that voltage, once every row has passed the target rate.
        """
        dv = self.voltage_step
        offsets = np.arange(self.first_offset, self.last_offset + 1)
        table = 0.5 * self.pulse(phases[:, None] + offsets[None, :] * self.ui)
        main = table[:, offsets == 0][:, 0]
        isi = table[:, offsets != 0]
        one = np.flatnonzero(offsets[offsets != 0] == 1)
        isi[:, one] -= tap_weight

        noise, noise_half = _gaussian_weights(self.noise_rms, dv, NOISE_SIGMAS)
        reach = np.abs(isi).sum(axis=1).max()
        # room for the noise kernel and for every cursor rounded up by half a bin
        pad = (noise_half + len(offsets) + 4) * dv
        low = min(main.min(), 0.0) - reach - pad
        high = max(main.max(), 0.0) + reach + pad
        bins = int(math.ceil((high - low) / dv)) + 1
        voltages = low + dv * np.arange(bins)

        pmf = np.zeros((len(phases), bins))
        shifts = np.rint(isi / dv).astype(int)
        buffers = (np.zeros(bins), np.zeros(bins))
        for p in range(len(phases)):
            # Each cursor splits the row half a step either way. Only the span that can be non-zero
            # is written, and halving is exact here, so every bin comes out as in a whole-row sum.
            buffers[0][:] = 0.0
            buffers[1][:] = 0.0
            row = buffers[0]
            first = last = int(round((main[p] - low) / dv))
            row[first] = 1.0
            flip = 1
            for k in shifts[p]:
                k = abs(int(k))
                if k == 0:
                    continue
                new = buffers[flip]
                flip = 1 - flip
                first, last = max(first - k, 0), min(last + k, bins - 1)
                inner, outer = max(first, k), min(last, bins - 1 - k) + 1
                np.add(row[inner - k:outer - k], row[inner + k:outer + k], out=new[inner:outer])
                np.multiply(new[inner:outer], 0.5, out=new[inner:outer])
                np.multiply(row[first + k:inner + k], 0.5, out=new[first:inner])
                np.multiply(row[outer - k:last + 1 - k], 0.5, out=new[outer:last + 1])
                row = new
            pmf[p] = row

        # Columns beyond the needed voltage and the target rate's quantile are not mixed. Noise
        # moves the quantile by noise_half bins at most, and a few more cover rounding.
        columns = bins
        if needed_v is not None and noise_half <= DIRECT_KERNEL:
            raw = np.cumsum(pmf, axis=1)
            quantile = int(np.max((raw < self.target_ber).sum(axis=1)))
            columns = max(quantile + noise_half, int(math.ceil((needed_v - low) / dv))) + 4
            columns = min(columns, bins)
        stop = min(columns + noise_half + 1, bins)
        work = pmf[:, :stop]

        jitter, jitter_half = _gaussian_weights(self.rj_rms, self.phase_step, JITTER_SIGMAS)
        if jitter_half:
            padded = np.concatenate([np.repeat(work[:1], jitter_half, axis=0), work,
                                     np.repeat(work[-1:], jitter_half, axis=0)])
            mixed = np.zeros_like(work)
            for i, w in enumerate(jitter):
                mixed += w * padded[i:i + len(phases)]
            work = mixed
        if noise_half > DIRECT_KERNEL:
            # scipy.signal takes about 2 s of CPU to import, and the usual noise never needs it
            from scipy.signal import fftconvolve
            work = np.clip(fftconvolve(work, noise[None, :], mode="same", axes=1), 0.0, None)
        elif noise_half:
            work = convolve1d(work, noise, axis=1, mode="constant")
        cdf = np.cumsum(work[:, :columns], axis=1)
        if columns < bins and np.any(cdf[:, -1] < self.target_ber):
            return self._distributions(phases, tap_weight)
        return voltages[:columns], cdf, main

    def evaluate(self, tap_weight=0.0, trims=None, span_ui=0.8):
        """Eye of the present tap weight and trims (ideal trims when None)."""
        key = (float(tap_weight), None if trims is None else tuple(int(x) for x in trims),
               float(span_ui))
        if key not in self._results:
            self._results[key] = self._evaluate(tap_weight, trims, span_ui)
        return self._results[key]

    def _evaluate(self, tap_weight, trims, span_ui):
        centre = self.pulse.t_peak
        count = int(round(span_ui * self.ui / self.phase_step))
        phases = centre + self.phase_step * np.arange(-count, count + 1)
        threshold = -self.residual_offsets(trims)
        voltages, cdf, _ = self._distributions(phases, tap_weight, 2 * np.max(np.abs(threshold)))

        # per way, on the common phase axis without skew
        way_ber = []
        way_low = []
        for w in range(WAYS):
            below = np.array([np.interp(threshold[w], voltages, row) for row in cdf])
            above = np.array([np.interp(-threshold[w], voltages, row) for row in cdf])
            way_ber.append(0.5 * (below + above))
        quantile = _quantile(voltages, cdf, self.target_ber)
        for w in range(WAYS):
            way_low.append(2 * (quantile - abs(threshold[w])))

        # worst way at the way-0 phase
        shifted = lambda curves, fill: np.array([
            np.interp(phases + self.way_skew[w], phases, curves[w], left=fill, right=fill)
            for w in range(WAYS)])
        ber_ways = shifted(way_ber, 0.5)
        height = shifted(way_low, -1.0).min(axis=0)
        worst = ber_ways.max(axis=0)
        ber_log10 = np.log10(np.maximum(worst, 10 ** BER_FLOOR_LOG10))

        best = int(np.argmax(height))
        mean_ber = np.maximum(ber_ways.mean(axis=0), 10 ** BER_FLOOR_LOG10)
        level = math.log10(self.target_ber)
        left = _crossing(phases, ber_log10, level, best, -1) if ber_log10[best] <= level else math.nan
        right = _crossing(phases, ber_log10, level, best, +1) if ber_log10[best] <= level else math.nan
        margin = 0.0 if math.isnan(left) or math.isnan(right) else (right - left) / self.ui
        if ber_log10[best] <= level and (math.isnan(left) or math.isnan(right)):
            raise RuntimeError("eye wider than the scanned %.2f UI either side" % span_ui)
        return EyeResult(
            phases_s=phases, height_v=height, ber_log10=ber_log10,
            best_phase_s=float(phases[best]), eye_height_v=float(height[best]),
            margin_ui=float(margin), ber_log10_best=float(np.log10(mean_ber.min())),
            cursors_v=self.cursors(float(phases[best])), way_ber=way_ber, edges_s=(left, right))

    def best_phase(self, tap_weight=0.0, trims=None):
        return self.evaluate(tap_weight, trims).best_phase_s

    def ber_log10_over(self, result, way_phases):
        """Mean BER over samples of each way's own phase (list of four arrays), as log10."""
        total, count = 0.0, 0
        for w in range(WAYS):
            samples = np.asarray(way_phases[w], dtype=float)
            if samples.size == 0:
                continue
            rate = np.interp(samples, result.phases_s, result.way_ber[w], left=0.5, right=0.5)
            total += rate.sum()
            count += samples.size
        if count == 0:
            raise ValueError("no phase samples")
        return max(math.log10(max(total / count, 1e-300)), BER_FLOOR_LOG10)


def deterministic_eye(params, bits, phases_s, tap_weight=0.0, skip=40):
    """Noise-free inner eye of each way on an exact bit sequence, one row a phase.

    bits[k] is launched at k * UI; the sample of bit n is taken at n * UI + phase + way skew, with
    the DFE tap driven by the bit before. The first skip bits only fill the channel.
    """
    check_params(params)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < skip + 2 * WAYS or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a sequence of 0 and 1 longer than skip plus two groups")
    pulse = SummerPulse(params)
    ui = params["ui_s"]
    skew = np.asarray(params["pi"]["way_skew_s"], dtype=float)
    symbols = 2.0 * bits - 1.0
    n = np.arange(skip, bits.size)
    k = np.arange(bits.size)
    heights = np.zeros((len(phases_s), WAYS))
    for p, phase in enumerate(phases_s):
        t = n * ui + phase + skew[n % WAYS]
        signal = 0.5 * (symbols[None, :] * pulse(t[:, None] - k[None, :] * ui)).sum(axis=1)
        signal -= tap_weight * symbols[n - 1]
        for w in range(WAYS):
            mine = (n % WAYS) == w
            ones = signal[mine & (bits[n] == 1)]
            zeros = signal[mine & (bits[n] == 0)]
            if ones.size == 0 or zeros.size == 0:
                raise ValueError("way %d sees only one symbol" % w)
            heights[p, w] = ones.min() - zeros.max()
    return heights


def summer_samples(params, bits, indices, times_s, tap_weight=0.0):
    """Noise-free summer output for bits[indices], each sampled at its time from the launch of bit 0.

    bits[k] is launched at k * UI, and the DFE tap is driven by the bit before the sampled one.
    """
    check_params(params)
    bits = np.asarray(bits)
    indices = np.asarray(indices, dtype=np.int64)
    times_s = np.asarray(times_s, dtype=float)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a sequence of 0 and 1")
    if indices.shape != times_s.shape or indices.ndim != 1 or not indices.size:
        raise ValueError("one sampling time for each bit index is needed")
    if indices.min() < 1 or indices.max() >= bits.size or not np.isfinite(times_s).all():
        raise ValueError("bit indices must lie inside the sequence, after its first bit")
    pulse = SummerPulse(params)
    ui = params["ui_s"]
    symbols = 2.0 * bits - 1.0
    k = np.arange(bits.size)
    signal = 0.5 * (symbols[None, :] * pulse(times_s[:, None] - k[None, :] * ui)).sum(axis=1)
    return signal - tap_weight * symbols[indices - 1]


def eye_edges(phases_s, heights):
    """Phases where the worst way's inner eye height crosses zero on either side of its maximum."""
    phases_s = np.asarray(phases_s, dtype=float)
    worst = np.asarray(heights, dtype=float)
    if worst.ndim == 2:
        worst = worst.min(axis=1)
    if len(phases_s) != len(worst) or len(worst) < 3:
        raise ValueError("need at least three phases with one height each")
    if np.any(np.diff(phases_s) <= 0):
        raise ValueError("phases must rise")
    best = int(np.argmax(worst))
    if worst[best] <= 0:
        raise ValueError("the eye is closed at every phase")
    negative = -worst
    left = _crossing(phases_s, negative, 0.0, best, -1)
    right = _crossing(phases_s, negative, 0.0, best, +1)
    if math.isnan(left) or math.isnan(right):
        raise ValueError("an eye edge lies outside the phases given")
    return left, right
