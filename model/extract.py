"""Block parameters from the waveforms and sweeps of the block runs."""

import numpy as np
import skrf

UI = 62.5e-12


class ExtractError(ValueError):
    """Input from which a block parameter cannot be taken."""


def _series(time, values, name="signal"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 3:
        raise ExtractError(f"{name}: time and values must be equal 1-D arrays of three points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise ExtractError(f"{name}: NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise ExtractError(f"{name}: time must rise")
    return time, values


# Channel

def network(freq, s21):
    """Two-port of a matched, reciprocal channel with this insertion gain."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or s21.shape != freq.shape or freq.size < 2:
        raise ExtractError("frequency and S21 must be equal 1-D arrays")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ExtractError("frequencies must be positive and rising")
    if not np.isfinite(s21).all() or np.any(s21 == 0):
        raise ExtractError("S21 holds zero or non-finite values")
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    s[:, 0, 1] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=100.0)


def loss_at(net, frequency):
    """Insertion loss in dB at one frequency inside the band, interpolated on the complex S21."""
    if not net.f[0] <= frequency <= net.f[-1]:
        raise ExtractError(f"{frequency:g} Hz is outside {net.f[0]:g} to {net.f[-1]:g} Hz")
    point = net.interpolate(skrf.Frequency.from_f([frequency], unit="Hz"), kind="linear")
    return float(-20 * np.log10(np.abs(point.s[0, 1, 0])))


def s21_db(net):
    return 20 * np.log10(np.abs(net.s[:, 1, 0]))


def s21_difference_db(net, reference, band):
    """Largest |S21| difference in dB between two networks over a band of the first one's points."""
    low, high = band
    chosen = (net.f >= low) & (net.f <= high)
    if not chosen.any():
        raise ExtractError("no frequency point in the band")
    other = reference.interpolate(skrf.Frequency.from_f(net.f[chosen], unit="Hz"), kind="linear")
    return float(np.max(np.abs(s21_db(net)[chosen] - s21_db(other))))


# CTLE pulse

def pulse_response(time, output, launch, dt=UI / 32, lead=4 * UI, quiet=0.02, tail=0.1):
    """Pulse of an isolated bit: the output less its steady value at time zero, on a uniform grid.

    The run starts from the steady state of all-zero data, so the first sample is that state. The pulse
    is kept from lead before it first leaves the steady value by quiet of its peak; the tail at the end
    of the run must have fallen below tail of the peak, and the output must be steady before the bit.
    Returns (t0 from the launch, dt, samples).
    """
    time, output = _series(time, output, "CTLE output")
    if not time[0] <= launch < time[-1]:
        raise ExtractError("the bit is launched outside the run")
    pulse = output - output[0]
    before = time <= launch
    peak_index = int(np.argmax(np.abs(pulse)))
    peak = pulse[peak_index]
    if peak <= 0:
        raise ExtractError("the pulse of a +1 bit is negative: output pins swapped")
    if np.max(np.abs(pulse[before])) > 1e-3 * peak:
        raise ExtractError("the output moves before the bit is launched: the run did not start steady")
    leaving = np.flatnonzero(np.abs(pulse) > quiet * peak)
    start = max(time[leaving[0]] - lead, launch)
    if abs(pulse[-1]) > tail * peak:
        raise ExtractError(f"the pulse ends at {pulse[-1] / peak:.0%} of its peak: the run is too short")
    t0 = launch + np.ceil((start - launch) / dt) * dt
    grid = np.arange(t0, time[-1], dt)
    return t0 - launch, dt, np.interp(grid, time, pulse)


def window_means(t0, dt, samples, window):
    """Mean of the pulse over a window ending at each sample time, for ends a whole window in."""
    samples = np.asarray(samples, dtype=float)
    width = int(round(window / dt))
    if width < 2 or width >= samples.size:
        raise ExtractError(f"a window of {window:g} s does not fit the pulse")
    # trapezoid over each window, from the cumulative integral
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (samples[1:] + samples[:-1]) * dt)])
    means = (cumulative[width:] - cumulative[:-width]) / (width * dt)
    ends = t0 + dt * np.arange(width, samples.size)
    return ends, means


def cursors(t0, dt, samples, window, gain, taps=(-1, 0, 1, 2, 3), ui=UI):
    """Cursors at the summer output for a +-1 symbol, the main one at its largest, and its sampling time.

    The pulse is that of a 0 to 1 step and back, so a +-1 symbol carries half of it.
    """
    if not gain > 0:
        raise ExtractError(f"summer gain {gain!r} must be positive")
    ends, means = window_means(t0, dt, samples, window)
    summer = 0.5 * gain * means
    main = int(np.argmax(summer))
    instant = ends[main]
    values = {}
    for tap in taps:
        moment = instant + tap * ui
        if not ends[0] <= moment <= ends[-1]:
            raise ExtractError(f"cursor {tap} lies outside the pulse")
        values[tap] = float(np.interp(moment, ends, summer))
    return instant, values


# Pulse fitted to a bit sequence

def _fit_grid(time, bits, launch, t0, dt, ui):
    """Samples a UI, and the output grid of the fit: whole UIs from launch + t0 inside the run, one a bit at most."""
    per = ui / dt
    if not dt > 0 or abs(per - round(per)) > 1e-6 or round(per) < 1:
        raise ExtractError(f"a UI of {ui:g} s is not a whole number of {dt!r} s steps")
    per = int(round(per))
    if not time[0] <= launch < time[-1]:
        raise ExtractError("the first bit is launched outside the run")
    rows = min(int(np.floor((time[-1] - launch - t0) / ui + 1e-9)), bits.size)
    if rows < 1:
        raise ExtractError("the run ends before the pulse grid starts")
    return per, rows, launch + t0 + dt * np.arange(rows * per)


def _clean_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ExtractError("the bits must be a sequence of two or more zeros and ones")
    return bits.astype(float)


def symbol_matrix(bits, rows, columns):
    """Convolution matrix of the symbols bit - 1/2: row i, column l holds the symbol of bit i - l, and zero
    before bit 0, where the TX sits at its common mode."""
    symbols = np.asarray(bits, dtype=float) - 0.5
    lag = np.arange(rows)[:, None] - np.arange(columns)[None, :]
    return np.where(lag >= 0, symbols[np.clip(lag, 0, symbols.size - 1)], 0.0)


def _zero_level(time, output, launch):
    before = output[time <= launch]
    level = before[0]
    if np.max(np.abs(before - level)) > 1e-3 * np.max(np.abs(output - level)):
        raise ExtractError("the output moves before the first bit: the run did not start steady")
    return level


def fit_pulse(time, output, bits, launch, t0, dt, count, ui=UI):
    """Pulse of a linear channel fitted to its response to a bit sequence by linear least squares.

    Bit k is launched at launch + k ui, and before bit 0 the TX sits at its common mode, the output's zero
    level. With n samples a UI, the output at launch + t0 + (i n + r) dt is the superposition that the model
    makes of the pulse p,
        y[i, r] = sum over l of s[i - l] p[l n + r],   s[k] = bits[k] - 1/2 and zero for k < 0,
    that is Y = S P, with S the symbols' convolution matrix, and one column of Y and of P for each phase r
    within the UI. P is the least-squares solution for all phases at once. Rows stop at the last bit.
    Returns the count samples of the pulse from t0 after a bit's launch, dt apart.
    """
    time, output = _series(time, output, "output")
    bits = _clean_bits(bits)
    per, rows, grid = _fit_grid(time, bits, launch, t0, dt, ui)
    if count % per or count < per:
        raise ExtractError(f"a pulse of {count} samples is not a whole number of UIs of {per}")
    columns = count // per
    if rows < 2 * columns:
        raise ExtractError(f"{rows} UIs of output are too few for a pulse of {columns} UIs")
    symbols = symbol_matrix(bits, rows, columns)
    response = (np.interp(grid, time, output) - _zero_level(time, output, launch)).reshape(rows, per)
    pulse, *_ = np.linalg.lstsq(symbols, response, rcond=None)
    return pulse.reshape(-1)


def pulse_residual(time, output, bits, launch, t0, dt, samples, grid_t0, grid_dt, ui=UI):
    """rms difference between the output and the superposition of a pulse (samples from t0, dt apart) over the
    bits, on the grid that fit_pulse uses from grid_t0, grid_dt apart."""
    time, output = _series(time, output, "output")
    bits = _clean_bits(bits)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 or not np.isfinite(samples).all():
        raise ExtractError("the pulse must be two or more finite samples")
    per, rows, grid = _fit_grid(time, bits, launch, grid_t0, grid_dt, ui)
    moments = t0 + dt * np.arange(samples.size)
    after = grid[:, None] - launch - ui * np.arange(rows)[None, :]
    model = ((bits[:rows] - 0.5)[None, :] * np.interp(after, moments, samples, left=0.0, right=0.0)).sum(axis=1)
    error = np.interp(grid, time, output) - _zero_level(time, output, launch) - model
    return float(np.sqrt(np.mean(error ** 2)))


# Summer

def summer_figures(output_plus, output_minus, input_plus, input_minus, input_zero, tap_outputs, tap_codes):
    """Gain, and tap weight per code with its offset, from the summer outputs at their sampling instants.

    The tap ways sit on a zero input with the previous decision a one, which pulls outp down, so the
    weight is the drop from the output that the untapped ways give at that input.
    """
    values = [output_plus, output_minus, input_plus, input_minus, input_zero]
    if not np.isfinite(values).all():
        raise ExtractError("a summer reading is not finite")
    swing = input_plus - input_minus
    if not swing > 0:
        raise ExtractError("the positive input way is not above the negative one")
    gain = (output_plus - output_minus) / swing
    if not gain > 0:
        raise ExtractError(f"summer gain {gain:.3g} is not positive: outputs swapped")
    codes = np.asarray(tap_codes, dtype=float)
    outputs = np.asarray(tap_outputs, dtype=float)
    if codes.size < 3 or outputs.shape != codes.shape or len(set(codes)) != codes.size:
        raise ExtractError("need three or more distinct tap codes with one output each")
    centre = 0.5 * (output_plus + output_minus) - gain * 0.5 * (input_plus + input_minus)
    untapped = centre + gain * input_zero
    weights = untapped - outputs
    per_code, offset = np.polyfit(codes, weights, 1)
    if not per_code > 0:
        raise ExtractError(f"tap weight falls with the code ({per_code:.3g} V a code): tap sign or pins swapped")
    residual = float(np.max(np.abs(weights - (offset + per_code * codes))))
    return {"gain": float(gain), "tap_v_per_code": float(per_code), "tap_offset_v": float(offset),
            "tap_weights_v": weights.tolist(), "tap_fit_residual_v": residual}


def integration_kernel(time, output, start, instant, before=10e-12, dt=1e-12):
    """Weight of the summer input at each moment of a window, from the rate of its differential output
    under a steady input: the tail current rises some picoseconds after the integrate edge and goes on
    until the slicer clock. Returns (u0 from the integrate edge, dt, weights summing to one)."""
    time, output = _series(time, output, "summer output")
    if not time[0] <= start - before < instant <= time[-1]:
        raise ExtractError("the window and its slicer clock lie outside the run")
    grid = np.arange(start - before, instant + dt / 2, dt)
    level = np.interp(grid, time, output)
    rate = np.diff(level) / dt
    total = level[-1] - level[0]
    if not abs(total) > 0:
        raise ExtractError("the summer output does not move in its window")
    rate = rate / np.sign(total)
    if np.min(rate) < -0.2 * np.max(rate):
        raise ExtractError("the summer output runs against its input in the window")
    weights = np.clip(rate, 0, None)
    return -before + dt / 2, dt, weights / weights.sum()


def compression_point(inputs, outputs, small=0.05, drop_db=1.0):
    """Input of 1 dB compression of a differential DC transfer, its small-signal gain and the output there.

    The gain is the slope between the inputs at plus and minus small, and each side's compression is
    where the output, less the output at zero input, falls drop_db below that slope, interpolated
    between the two readings around it. The smaller side is returned: (input, gain, output).
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or outputs.shape != inputs.shape or inputs.size < 5:
        raise ExtractError("need five or more inputs with one output each")
    if not (np.isfinite(inputs).all() and np.isfinite(outputs).all()):
        raise ExtractError("a transfer reading is not finite")
    if len(set(inputs.tolist())) != inputs.size:
        raise ExtractError("the transfer inputs repeat")
    found = {}
    for value in (0.0, small, -small):
        where = np.flatnonzero(np.isclose(inputs, value, rtol=0, atol=1e-9))
        if not where.size:
            raise ExtractError(f"the transfer has no reading at {value * 1e3:g} mV")
        found[value] = outputs[where[0]]
    gain = (found[small] - found[-small]) / (2 * small)
    if not gain > 0:
        raise ExtractError(f"small-signal gain {gain:.3g} is not positive: outputs swapped")
    limit = 10 ** (-drop_db / 20)
    points = []
    for sign in (1, -1):
        side = np.flatnonzero(sign * inputs >= small - 1e-9)
        magnitude = sign * inputs[side]
        order = np.argsort(magnitude)
        magnitude = magnitude[order]
        ratio = (outputs[side][order] - found[0.0]) / (gain * sign * magnitude)
        below = np.flatnonzero(ratio < limit)
        if not below.size:
            raise ExtractError(f"the transfer is not compressed by {drop_db:g} dB within {magnitude[-1] * 1e3:g} mV")
        index = below[0]
        if index == 0:
            raise ExtractError(f"the transfer is compressed already at {small * 1e3:g} mV")
        low, high = ratio[index - 1], ratio[index]
        points.append(float(np.interp(limit, [high, low], [magnitude[index], magnitude[index - 1]])))
    point = min(points)
    return point, float(gain), float(gain * limit * point)


def inside_share(samples, limit):
    """Share of the samples whose magnitude is at most the limit."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2:
        raise ExtractError("need a series of two samples or more")
    if not np.isfinite(samples).all():
        raise ExtractError("a sample is not finite")
    if not limit > 0:
        raise ExtractError(f"limit {limit!r} must be positive")
    return float(np.mean(np.abs(samples) <= limit))


def uniform_samples(time, signal, start, end, dt=1e-12):
    """A signal on a uniform grid from start to end, both inside its run."""
    time, signal = _series(time, signal, "samples")
    if not time[0] <= start < end <= time[-1]:
        raise ExtractError("the sampled span lies outside the run")
    return np.interp(np.arange(start, end, dt), time, signal)


def window_mean(time, signal, start, end):
    """Mean of a signal between two instants inside its run."""
    time, signal = _series(time, signal, "window")
    if not time[0] <= start < end <= time[-1]:
        raise ExtractError("the window lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (end - start))


# Slicer

def linear_fit(codes, thresholds, minimum=3):
    """Offset and step of thresholds that move linearly with a code."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.size < minimum or thresholds.shape != codes.shape or len(set(codes)) != codes.size:
        raise ExtractError(f"need {minimum} or more distinct codes with one threshold each")
    if not np.isfinite(thresholds).all():
        raise ExtractError("a threshold is not finite")
    step, offset = np.polyfit(codes, thresholds, 1)
    return float(offset), float(step)


def trim_figures(threshold_full_positive, threshold_full_negative, full_code):
    """Trim step (threshold fall per code) and range from the thresholds at both full codes."""
    if not threshold_full_negative > 0 > threshold_full_positive:
        raise ExtractError("full positive trim must give a threshold below zero and full negative one above")
    step = (threshold_full_negative - threshold_full_positive) / (2 * full_code)
    return step, min(abs(threshold_full_positive), abs(threshold_full_negative))


# Assist

def vote_steps(time, vctrl, pump_times, votes, before=15e-12, after=120e-12):
    """Mean signed vctrl step of the UP votes and of the DN votes, in volts; the two must have opposite signs."""
    time, vctrl = _series(time, vctrl, "vctrl")
    votes = np.asarray(votes)
    pump_times = np.asarray(pump_times, dtype=float)
    if votes.shape != pump_times.shape:
        raise ExtractError("one vote a pump time")
    if pump_times.min() - before < time[0] or pump_times.max() + after > time[-1]:
        raise ExtractError("a pump time lies outside the run")
    steps = np.interp(pump_times + after, time, vctrl) - np.interp(pump_times - before, time, vctrl)
    up = steps[votes == 1]
    down = steps[votes == -1]
    if not up.size or not down.size:
        raise ExtractError("need UP and DN votes")
    if not up.mean() * down.mean() < 0:
        raise ExtractError("UP and DN votes do not move vctrl in opposite directions")
    return float(up.mean()), float(down.mean())


def vote_gain(edges, delays, time, vctrl, pump_times, votes, before=15e-12, after=120e-12):
    """Delay change over vctrl change across each vote, averaged over the votes, in s/V.

    Each vote compares the last clock edge before its pump with the last one before the next vote's
    pump (or the end of the run), so the edges of the start-up, which a fit over the whole run would
    take as gain, do not enter.
    """
    time, vctrl = _series(time, vctrl, "vctrl")
    edges = np.asarray(edges, dtype=float)
    delays = np.asarray(delays, dtype=float)
    pump_times = np.asarray(pump_times, dtype=float)
    votes = np.asarray(votes)
    if edges.shape != delays.shape or edges.size < 2:
        raise ExtractError("one delay an edge, two edges or more")
    if votes.shape != pump_times.shape:
        raise ExtractError("one vote a pump time")
    active = pump_times[votes != 0]
    ratios = []
    for index, pump in enumerate(active):
        finish = active[index + 1] - before if index + 1 < active.size else time[-1]
        early = np.flatnonzero(edges < pump - before)
        late = np.flatnonzero((edges > pump + after) & (edges < finish))
        if not early.size or not late.size:
            raise ExtractError(f"no settled clock edge on both sides of the pump at {pump:g} s")
        first, last = edges[early[-1]], edges[late[-1]]
        step = np.interp(last, time, vctrl) - np.interp(first, time, vctrl)
        if abs(step) < 1e-4:
            raise ExtractError(f"vctrl does not move at the pump at {pump:g} s")
        ratios.append((delays[late[-1]] - delays[early[-1]]) / step)
    if len(ratios) < 2:
        raise ExtractError("need two votes or more")
    if min(ratios) * max(ratios) <= 0:
        raise ExtractError("the votes disagree on the sign of the phase gain")
    return float(np.mean(ratios))


def leak_time_constant(time, vctrl, rest):
    """Time constant of vctrl returning to its rest voltage, from the log of its distance."""
    time, vctrl = _series(time, vctrl, "vctrl")
    distance = vctrl - rest
    if np.any(distance <= 0) and np.any(distance >= 0):
        raise ExtractError("vctrl crosses its rest voltage")
    slope = np.polyfit(time, np.log(np.abs(distance)), 1)[0]
    if not slope < 0:
        raise ExtractError("vctrl does not return toward its rest voltage")
    return float(-1 / slope)
