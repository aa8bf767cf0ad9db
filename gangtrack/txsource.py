"""Bench transmitter: two PWL voltage sources behind 50 ohm, one a leg."""

import numpy as np

UI = 62.5e-12
EDGE = 25e-12
SWING = 0.4
COMMON_MODE = 0.4
SOURCE_RESISTANCE = 50.0


def _clean_bits(bits):
    if bits is None:
        raise ValueError("no bits given")
    if isinstance(bits, str):
        if not bits or any(c not in "01" for c in bits):
            raise ValueError("bits must be a non-empty string of 0 and 1, got %r" % bits)
        return [int(c) for c in bits]
    values = list(bits)
    if not values:
        raise ValueError("no bits given")
    clean = []
    for b in values:
        if isinstance(b, bool) or not isinstance(b, (int, np.integer)) or b not in (0, 1):
            raise ValueError("bits must be 0 or 1, got %r" % (b,))
        clean.append(int(b))
    return clean


def waveform(bits, start, delay=0.0, swing=SWING, common_mode=COMMON_MODE,
             ui=UI, edge=EDGE):
    """Corner points of the open-circuit leg voltages.

    Both legs sit at the common mode (zero differential) until the first bit.
    Each level change is a linear ramp of `edge` (0 to 100 %) that starts at
    the bit boundary, so the 20-80 % time is 0.6 * edge and a full transition
    crosses zero edge/2 after the boundary. A one drives the positive leg to
    common_mode + swing and the negative leg to common_mode - swing.
    Returns (times, positive, negative) as numpy arrays.
    """
    bits = _clean_bits(bits)
    if not 0 < edge < ui:
        raise ValueError("edge must lie between 0 and one UI")
    first = start + delay
    if first < 0:
        raise ValueError("first bit starts before time zero")

    times = [0.0]
    levels = [0.0]
    previous = 0.0
    for k, b in enumerate(bits):
        level = swing if b else -swing
        if level == previous:
            continue
        boundary = first + k * ui
        if boundary > times[-1]:
            times.append(boundary)
            levels.append(previous)
        times.append(boundary + edge)
        levels.append(level)
        previous = level
    times = np.array(times)
    levels = np.array(levels)
    return times, common_mode + levels, common_mode - levels


def _pwl(name, node, times, values):
    pairs = ["%.8gp %.6g" % (t * 1e12, v) for t, v in zip(times, values)]
    lines = ["V%s %s 0 PWL(" % (name, node)]
    for i in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[i:i + 6]))
    lines.append("+ )")
    return lines


def _behavioural_pwl(name, node, times, values):
    # pwl() of a behavioural source carries its last slope on, so the last level is held to a far point
    times = np.append(times, times[-1] + 1e-6)
    values = np.append(values, values[-1])
    pairs = ["%.8gp,%.6g" % (t * 1e12, v) for t, v in zip(times, values)]
    lines = ["B%s %s 0 v=pwl(time," % (name, node)]
    for i in range(0, len(pairs), 6):
        lines.append("+ " + ",".join(pairs[i:i + 6]) + ("," if i + 6 < len(pairs) else ""))
    lines.append("+ )")
    return lines


def pwl_sources(bits, start, delay=0.0, positive="txp", negative="txn", name="tx",
                swing=SWING, common_mode=COMMON_MODE, breakpoints=True):
    """ngspice lines of both legs, each a PWL source and its 50-ohm resistor.

    Without breakpoints each leg is a behavioural source on the same corners. ngspice restarts at a tenth
    of the step after every breakpoint of a PWL source, which costs a long lane run many time points.
    """
    bits = _clean_bits(bits)
    times, vp, vn = waveform(bits, start, delay, swing, common_mode)
    out = ["* %s: %d bits at %.4g Gb/s from %.4g ps, %.0f mVppd into 100 ohm"
           % (name, len(bits), 1e-9 / UI, (start + delay) * 1e12, 2 * swing * 1e3)]
    for leg, node, values in (("p", positive, vp), ("n", negative, vn)):
        source = "%s_%s_oc" % (name, leg)
        writer = _pwl if breakpoints else _behavioural_pwl
        out.extend(writer("%s%s" % (name, leg), source, times, values))
        out.append("R%s%s %s %s %g" % (name, leg, source, node, SOURCE_RESISTANCE))
    return out
