"""Integrate windows of the four ways, read on the int nodes of clk_way."""

from typing import NamedTuple

import numpy as np

from gangtrack import measure, waves

UI = 62.5e-12
PERIOD = 4 * UI
WAYS = 4
# A way whose int rises less often than this share of the clock periods in the span has lost windows.
FEWEST_SHARE = 0.75


class Windows(NamedTuple):
    """Each way's window widths (s), their means, and the worst deviation of any window from the target."""

    widths: tuple
    means: tuple
    error_s: float
    worst_way: int


def pulse_widths(time, signal, vdd, start, stop, period=PERIOD):
    """Widths of the high pulses of one int node that rise and fall within start..stop, at vdd / 2."""
    if not stop - start >= 2 * period:
        raise measure.MeasureError(f"a span of {(stop - start) * 1e12:.1f} ps holds no two clock periods")
    rising = measure.crossings(time, signal, vdd / 2, "rising")
    falling = measure.crossings(time, signal, vdd / 2, "falling")
    rising = rising[(rising >= start) & (rising <= stop)]
    widths = []
    for edge in rising:
        later = falling[falling > edge]
        if later.size and later[0] <= stop:
            widths.append(later[0] - edge)
    widths = np.array(widths)
    fewest = int(FEWEST_SHARE * (stop - start) / period)
    if widths.size < max(fewest, 1):
        raise measure.MeasureError(f"{widths.size} windows in {(stop - start) * 1e9:.2f} ns, "
                                   f"fewer than {max(fewest, 1)}")
    return widths


def integrate_windows(time, signals, vdd, start, stop, target=UI, period=PERIOD):
    """Windows of the four ways in start..stop; error_s is the largest |width - target| of any window."""
    if len(signals) != WAYS:
        raise measure.MeasureError(f"{len(signals)} int waveforms, not {WAYS}")
    if not vdd > 0:
        raise measure.MeasureError(f"vdd must be positive, not {vdd}")
    widths = tuple(pulse_widths(time, signal, vdd, start, stop, period) for signal in signals)
    deviations = [float(np.max(np.abs(way - target))) for way in widths]
    worst = int(np.argmax(deviations))
    return Windows(widths, tuple(float(np.mean(way)) for way in widths), deviations[worst], worst)


def lane_windows(path, vdd, start, stop, target=UI):
    """Windows of a lane run's wrdata file, from v(xrx.int0) .. v(xrx.int3)."""
    names = [f"v(xrx.int{way})" for way in range(WAYS)]
    data = waves.read_wrdata(path, names)
    if data.time[-1] < 0.99 * stop:
        raise measure.MeasureError(f"{path} ends at {data.time[-1]:g} s, short of {stop:g} s")
    stop = min(stop, data.time[-1])
    return integrate_windows(data.time, [data[name] for name in names], vdd, start, stop, target)


def figures(found):
    """Bench figures in ps: the worst deviation and each way's mean window."""
    values = {"window_error_ps": found.error_s * 1e12}
    values.update({f"window_way{way}_ps": mean * 1e12 for way, mean in enumerate(found.means)})
    return values


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Integrate windows of a lane run's wrdata file")
    parser.add_argument("path")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="start of the compared part in s")
    parser.add_argument("--stop", type=float, required=True, help="end of the run in s")
    args = parser.parse_args()
    for name, value in figures(lane_windows(args.path, args.vdd, args.start, args.stop)).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
