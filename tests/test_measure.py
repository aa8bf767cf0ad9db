import numpy as np
import pytest

from gangtrack.measure import (
    UNKNOWN, MeasureError, align, best_offset, bit_indices, common_mode_at, cpu_seconds_per_bit, crossings, demux_bits,
    energy_per_bit, eye, lane_eye, level_over, log_seconds, pair_way, sample_at, sampling_instants,
)

VDD = 0.7
PS = 1e-12
CLK2G_PERIOD = 500 * PS
EDGE = 20 * PS


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


PATTERN = prbs7(127)


def pwl(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def steps(starts, levels, edge=EDGE, initial=0.0):
    """Breakpoints of a waveform that ramps to levels[k] over one edge from starts[k]."""
    points = [(-1.0, initial)]
    for start, level in zip(starts, levels):
        points += [(start, points[-1][1]), (start + edge, level)]
    return points


# Crossings and sampling

def test_crossings_interpolate_on_coarse_grid():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    signal = np.array([0, 0, 0.7, 0.7, 0.7, 0, 0])
    np.testing.assert_allclose(crossings(time, signal, 0.35), [1.5e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(time, signal, 0.35, "falling"), [4.5e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(time, signal, 0.175), [1.25e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(time, signal, 0.175, "falling"), [4.75e-9], rtol=1e-12)


def test_crossings_of_a_clock_by_edge():
    time = np.arange(0, 2001) * PS
    starts = np.arange(40, 2000, 250) * PS
    clock = pwl(time, steps(starts, [VDD, 0] * 4))
    np.testing.assert_allclose(crossings(time, clock, VDD / 2, "rising") / PS, [50, 550, 1050, 1550], atol=1e-9)
    np.testing.assert_allclose(crossings(time, clock, VDD / 2, "falling") / PS, [300, 800, 1300, 1800], atol=1e-9)


def test_crossings_reject_bad_input():
    time = np.arange(5.0)
    with pytest.raises(MeasureError, match="edge"):
        crossings(time, time, 2.0, "both")
    with pytest.raises(MeasureError, match="equal 1-D"):
        crossings(time, time[:4], 2.0)
    with pytest.raises(MeasureError, match="NaN"):
        crossings(time, np.array([0, 1, np.nan, 3, 4]), 2.0)
    with pytest.raises(MeasureError, match="backwards"):
        crossings(time[::-1], time, 2.0)


def test_sample_at_interpolates():
    time = np.array([0.0, 10e-12, 30e-12])
    signal = np.array([0.0, 0.2, -0.2])
    np.testing.assert_allclose(sample_at(time, signal, [0, 5e-12, 20e-12, 30e-12]), [0, 0.1, 0.0, -0.2], atol=1e-15)


def test_common_mode_of_a_pair():
    time = np.linspace(0, 100e-12, 101)
    # the pair swings by 0.2 V about a common mode that falls from 0.70 to 0.60 V
    common = 0.70 - 1e9 * time
    positive = common + 0.1 * np.sin(2e11 * time)
    negative = common - 0.1 * np.sin(2e11 * time)
    assert common_mode_at(time, positive, negative, [20e-12, 60e-12]) == pytest.approx(0.66, abs=1e-9)
    # a difference read in place of a sum would give zero, a missing half would give half
    assert common_mode_at(time, positive, negative, [80e-12]) == pytest.approx(0.62, abs=1e-9)
    with pytest.raises(MeasureError):
        common_mode_at(time, positive, negative, [])
    with pytest.raises(MeasureError, match="outside"):
        common_mode_at(time, positive, negative, [120e-12])
    with pytest.raises(MeasureError):
        common_mode_at(time, positive, negative[:-1], [20e-12])


def test_sample_outside_waveform_fails():
    time = np.array([0.0, 10e-12])
    with pytest.raises(MeasureError, match="outside"):
        sample_at(time, time, [11e-12])
    with pytest.raises(MeasureError, match="outside"):
        sample_at(time, time, [-1e-12])


# Demux words

def demux_waves(stream, words=None, levels=None):
    """clk2g rises through vdd/2 at 50 ps + 500 ps m, and word m reaches od0..od7 30 ps later."""
    words = len(stream) // 8 if words is None else words
    time = np.arange(0, words * 500 + 1) * PS
    clock_starts = (40 + 250 * np.arange(2 * words)) * PS
    clk2g = pwl(time, steps(clock_starts, [VDD, 0] * words))
    word_starts = (80 + 500 * np.arange(words)) * PS
    if levels is None:
        levels = VDD * np.asarray(stream[:8 * words], dtype=float).reshape(words, 8)
    outputs = [pwl(time, steps(word_starts, levels[:, j])) for j in range(8)]
    return time, clk2g, outputs


def test_demux_reads_prbs_in_order():
    stream = prbs7(320)
    time, clk2g, outputs = demux_waves(stream)
    result = demux_bits(time, clk2g, outputs, VDD)
    np.testing.assert_array_equal(result.bits, stream)
    assert result.unknown == 0
    np.testing.assert_allclose(result.instants / PS, 300 + 500 * np.arange(40), atol=1e-9)


def test_demux_delay_moves_the_instants():
    stream = prbs7(320)
    time, clk2g, outputs = demux_waves(stream)
    result = demux_bits(time, clk2g, outputs, VDD, delay=200 * PS)
    np.testing.assert_allclose(result.instants / PS, 250 + 500 * np.arange(40), atol=1e-9)
    np.testing.assert_array_equal(result.bits, stream)


def test_demux_sampling_on_the_edge_reads_the_old_word():
    stream = prbs7(320)
    time, clk2g, outputs = demux_waves(stream)
    result = demux_bits(time, clk2g, outputs, VDD, delay=0.0)
    np.testing.assert_array_equal(result.bits[8:], stream[:-8])


@pytest.mark.parametrize("fraction, bit", [(0.29, 0), (0.31, UNKNOWN), (0.5, UNKNOWN), (0.69, UNKNOWN), (0.71, 1)])
def test_demux_band_of_unknown_levels(fraction, bit):
    stream = prbs7(320)
    levels = VDD * stream.astype(float).reshape(40, 8)
    levels[10, 3] = fraction * VDD
    time, clk2g, outputs = demux_waves(stream, levels=levels)
    result = demux_bits(time, clk2g, outputs, VDD)
    assert result.bits[83] == bit
    assert result.unknown == (1 if bit == UNKNOWN else 0)


def test_demux_rejects_bad_input():
    stream = prbs7(320)
    time, clk2g, outputs = demux_waves(stream)
    with pytest.raises(MeasureError, match="8 data outputs"):
        demux_bits(time, clk2g, outputs[:7], VDD)
    with pytest.raises(MeasureError, match="no clk2g rising edge"):
        demux_bits(time, np.zeros_like(time), outputs, VDD)
    with pytest.raises(MeasureError, match="equal 1-D"):
        demux_bits(time, clk2g, outputs[:7] + [outputs[7][:-1]], VDD)


# PRBS alignment

def brute_force_errors(received, skip=0):
    best = None
    for offset in range(127):
        errors = sum(received[i] != PATTERN[(i + offset) % 127] for i in range(skip, len(received)))
        best = errors if best is None else min(best, errors)
    return best


def received_bits(stream, levels=None):
    time, clk2g, outputs = demux_waves(stream, levels=levels)
    return demux_bits(time, clk2g, outputs, VDD)


def test_prbs7_reference():
    assert PATTERN.sum() == 64
    np.testing.assert_array_equal(prbs7(254)[127:], PATTERN)


def test_align_clean_stream():
    stream = np.roll(np.tile(PATTERN, 3), -37)[:320]
    assert align(received_bits(stream).bits, PATTERN) == (37, 0, 320)


def test_align_other_divider_state_shifts_by_four():
    stream = np.roll(np.tile(PATTERN, 3), -37)[4:324]
    assert align(received_bits(stream).bits, PATTERN) == (41, 0, 320)


def test_align_counts_one_flipped_bit():
    stream = np.roll(np.tile(PATTERN, 3), -37)[:320]
    stream[201] ^= 1
    assert align(received_bits(stream).bits, PATTERN) == (37, 1, 320)


def test_align_counts_unknown_bit_as_error():
    stream = np.roll(np.tile(PATTERN, 3), -37)[:320]
    levels = VDD * stream.astype(float).reshape(40, 8)
    levels[25, 6] = 0.45 * VDD
    result = received_bits(stream, levels)
    assert result.unknown == 1
    assert align(result.bits, PATTERN) == (37, 1, 320)


def test_align_dropped_word():
    stream = np.roll(np.tile(PATTERN, 3), -37)[:328]
    dropped = np.concatenate((stream[:200], stream[208:]))
    received = received_bits(dropped).bits
    offset, errors, compared = align(received, PATTERN)
    assert (offset, compared) == (37, 320)
    assert errors == brute_force_errors(received)
    assert errors > 40


def test_align_inverted_stream_is_errors():
    stream = 1 - np.roll(np.tile(PATTERN, 3), -37)[:320]
    _, errors, compared = align(received_bits(stream).bits, PATTERN)
    assert errors == brute_force_errors(1 - np.roll(np.tile(PATTERN, 3), -37)[:320])
    assert errors > compared // 3


def test_align_skips_start_up():
    received = np.roll(np.tile(PATTERN, 3), -37)[:320].copy()
    received[:16] = UNKNOWN
    assert align(received, PATTERN, skip=16) == (37, 0, 304)
    assert align(received, PATTERN).errors == 16


def test_align_needs_enough_bits():
    received = np.roll(np.tile(PATTERN, 3), -37)[:300]
    with pytest.raises(MeasureError, match="need 254"):
        align(received, PATTERN, skip=50, min_compared=254)
    with pytest.raises(MeasureError, match="need 127"):
        align(received[:126], PATTERN)
    assert align(received, PATTERN, skip=46, min_compared=254).compared == 254


def test_align_rejects_garbled_input():
    with pytest.raises(MeasureError, match="received bits"):
        align(np.full(200, 2), PATTERN)
    with pytest.raises(MeasureError, match="pattern"):
        align(np.zeros(200, dtype=int), np.zeros(127, dtype=int))
    with pytest.raises(MeasureError, match="skip"):
        align(np.zeros(200, dtype=int), PATTERN, skip=-1)


# Eye at the slicer input

SENT = np.tile(PATTERN, 2)
OFFSET = 3
SAMPLES_PER_WAY = 60
FIRST_SAMPLE = 400 * PS


def way_waves(amplitudes, isi=15e-3, sign=1.0):
    """sclk of each way and summer outputs whose samples are +-A with a first postcursor of isi."""
    time = np.arange(0, 16001) * PS
    sclks, diffs = [], []
    for way, amplitude in enumerate(amplitudes):
        instants = FIRST_SAMPLE + way * 62.5 * PS + 250 * PS * np.arange(SAMPLES_PER_WAY)
        sclks.append(pwl(time, steps(np.repeat(instants - 10 * PS, 2) + np.tile([0, 125 * PS], instants.size),
                                     [VDD, 0] * instants.size)))
        index = bit_indices(way, SAMPLES_PER_WAY, OFFSET)
        levels = amplitude * (2 * SENT[index] - 1) + isi * (2 * SENT[index - 1] - 1)
        points = [(t + dt, sign * level) for t, level in zip(instants, levels) for dt in (-10 * PS, 10 * PS)]
        diffs.append(pwl(time, [(0.0, 0.0)] + points + [(time[-1], 0.0)]))
    return time, sclks, diffs


def measure_ways(time, sclks, diffs, offset=OFFSET, delay=0.0):
    pairs = []
    for way, (sclk, diff) in enumerate(zip(sclks, diffs)):
        instants = sampling_instants(time, sclk, VDD, delay)
        pairs.append(pair_way(sample_at(time, diff, instants), SENT, way, offset))
    return lane_eye(pairs)


def test_sampling_instants_are_rising_sclk_edges():
    time, sclks, _ = way_waves([60e-3] * 4)
    expected = FIRST_SAMPLE + 2 * 62.5 * PS + 250 * PS * np.arange(SAMPLES_PER_WAY)
    np.testing.assert_allclose(sampling_instants(time, sclks[2], VDD), expected, rtol=0, atol=1e-18)
    np.testing.assert_allclose(sampling_instants(time, sclks[2], VDD, 3 * PS), expected + 3 * PS, rtol=0, atol=1e-18)


def test_bit_indices_and_pairing():
    np.testing.assert_array_equal(bit_indices(2, 3, 5), [7, 11, 15])
    samples, bits = pair_way(np.array([0.1, 0.2, 0.3, 0.4]), np.array([0, 1, 1, 0, 1, 0, 0, 1]), 1, -1)
    np.testing.assert_array_equal(samples, [0.1, 0.2])
    np.testing.assert_array_equal(bits, [0, 1])
    with pytest.raises(MeasureError, match="way"):
        bit_indices(4, 3)


def test_eye_height_with_isi_is_exact():
    result = measure_ways(*way_waves([60e-3] * 4))
    for way in result.ways:
        assert way.height == pytest.approx(2 * (60e-3 - 15e-3), abs=1e-12)
        assert way.samples == SAMPLES_PER_WAY
    assert result.height == pytest.approx(90e-3, abs=1e-12)
    assert result.pooled.samples == 4 * SAMPLES_PER_WAY


def test_eye_mean_levels():
    result = measure_ways(*way_waves([60e-3] * 4))
    index = bit_indices(0, SAMPLES_PER_WAY, OFFSET)
    ones = SENT[index] == 1
    previous = 2 * SENT[index - 1] - 1
    assert result.ways[0].mean_one == pytest.approx(60e-3 + 15e-3 * previous[ones].mean(), abs=1e-12)
    assert result.ways[0].mean_zero == pytest.approx(-60e-3 + 15e-3 * previous[~ones].mean(), abs=1e-12)


def test_halved_amplitude_halves_the_eye():
    full = measure_ways(*way_waves([60e-3] * 4))
    half = measure_ways(*way_waves([30e-3] * 4, isi=7.5e-3))
    assert half.height == pytest.approx(full.height / 2, abs=1e-12)


def test_swapped_sign_closes_the_eye():
    result = measure_ways(*way_waves([60e-3] * 4, sign=-1.0))
    assert result.height == pytest.approx(-2 * (60e-3 + 15e-3), abs=1e-12)


def test_wrong_bit_offset_closes_the_eye():
    assert measure_ways(*way_waves([60e-3] * 4), offset=OFFSET + 1).height < 0


@pytest.mark.parametrize("amplitudes, worst", [([40e-3, 60e-3, 60e-3, 50e-3], 0), ([50e-3, 60e-3, 60e-3, 40e-3], 3)])
def test_worst_way_in_both_orders(amplitudes, worst):
    result = measure_ways(*way_waves(amplitudes))
    assert result.worst_way == worst
    assert result.height == pytest.approx(2 * (40e-3 - 15e-3), abs=1e-12)
    assert [way.height for way in result.ways] == pytest.approx([2 * (a - 15e-3) for a in amplitudes], abs=1e-12)


def test_eye_rejects_bad_input():
    with pytest.raises(MeasureError, match="ones and zeros"):
        eye([0.1, 0.2], [1, 1])
    with pytest.raises(MeasureError, match="equal 1-D"):
        eye([0.1, 0.2], [1, 0, 1])
    with pytest.raises(MeasureError, match="0 or 1"):
        eye([0.1, 0.2], [1, UNKNOWN])
    with pytest.raises(MeasureError, match="NaN"):
        eye([0.1, np.nan], [1, 0])
    with pytest.raises(MeasureError, match="no way"):
        lane_eye([])


# Energy

def test_energy_of_constant_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full(time.size, -2e-3)
    assert energy_per_bit(time, current, 0.7, 1e-9, 9e-9, 128) == pytest.approx(0.0875, rel=1e-9)


def test_energy_of_ramp_between_samples():
    time = np.linspace(0, 10e-9, 11)
    current = -(1e-3 + 1e-3 * time / 10e-9)
    expected = 0.7 * 7.5e-12 / 80 * 1e12
    assert energy_per_bit(time, current, 0.7, 2.5e-9, 7.5e-9, 80) == pytest.approx(expected, rel=1e-12)


def test_energy_with_wrong_sign_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="took in energy"):
        energy_per_bit(time, np.full(time.size, 2e-3), 0.7, 0.0, 10e-9, 160)


@pytest.mark.parametrize("start, stop, bits", [(-1e-9, 5e-9, 10), (1e-9, 11e-9, 10), (5e-9, 5e-9, 10),
                                               (6e-9, 5e-9, 10), (1e-9, 5e-9, 0), (1e-9, 5e-9, -4)])
def test_energy_rejects_bad_interval_or_bits(start, stop, bits):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        energy_per_bit(time, np.full(time.size, -2e-3), 0.7, start, stop, bits)


# CPU time

LOG_CPU = """
No. of Data Rows : 200008
Total CPU time (seconds) = 3.001
Total CPU time (seconds) = 12.345
Total elapsed time (seconds) = 13.100
"""

LOG_ANALYSIS = """
No. of Data Rows : 200008
Total analysis time (seconds) = 0.945215
Total elapsed time (seconds) = 0.948 
Note: Simulation executed from .control section 
"""


def test_cpu_time_line():
    assert log_seconds(LOG_CPU) == pytest.approx(12.345)
    assert cpu_seconds_per_bit(LOG_CPU, 300) == pytest.approx(12.345 / 300)


def test_cpu_time_wins_over_analysis_time():
    assert log_seconds(LOG_ANALYSIS + LOG_CPU) == pytest.approx(12.345)


def test_analysis_time_line():
    assert log_seconds(LOG_ANALYSIS) == pytest.approx(0.945215)
    with pytest.raises(MeasureError, match="no 'Total CPU time"):
        log_seconds(LOG_ANALYSIS, labels=("Total CPU time",))


def test_missing_or_garbled_time_fails():
    with pytest.raises(MeasureError, match="no 'Total CPU time"):
        log_seconds("Total elapsed time (seconds) = 0.948\n")
    with pytest.raises(MeasureError, match="not a number"):
        log_seconds("Total CPU time (seconds) = 12.3.4\n")
    with pytest.raises(MeasureError, match="positive"):
        cpu_seconds_per_bit(LOG_CPU, 0)


# Placing a way's samples on the sent bits

def way_samples(sent, way, offset, count, amplitude=0.05, isi=0.01):
    index = bit_indices(way, count, offset)
    symbols = 2.0 * sent - 1.0
    return amplitude * symbols[index] + isi * symbols[index - 1]


def test_best_offset_finds_known_offsets():
    sent = prbs7(400)
    for way, offset in ((0, 40), (1, 41), (3, 6), (2, 97)):
        samples = way_samples(sent, way, offset, 60)
        assert best_offset(samples, sent, way) == offset


def test_best_offset_keeps_sign():
    sent = prbs7(400)
    samples = way_samples(sent, 1, 40, 60)
    assert best_offset(-samples, sent, 1) != 40


def test_best_offset_rejects_bad_input():
    sent = prbs7(400)
    with pytest.raises(MeasureError):
        best_offset([], sent, 0)
    with pytest.raises(MeasureError):
        best_offset([0.1, np.nan], sent, 0)
    with pytest.raises(MeasureError):
        best_offset([0.1] * 20, [0, 2, 1], 0)
    with pytest.raises(MeasureError):
        best_offset(np.ones(20), prbs7(5), 0)


# Node level over a window

def test_level_over_ramp_and_step():
    time = np.linspace(0.0, 10e-9, 1001)
    ramp = 0.1 + 0.05 * time / 1e-9
    mean, low, high = level_over(time, ramp, 2e-9, 6e-9)
    assert mean == pytest.approx(0.3, abs=1e-9)
    assert low == pytest.approx(0.2, abs=1e-9)
    assert high == pytest.approx(0.4, abs=1e-9)

    # three quarters of the window at 0.1 V and one quarter at 0.5 V
    step = np.where(time < 7e-9, 0.1, 0.5)
    mean, low, high = level_over(time, step, 4e-9, 8e-9)
    assert mean == pytest.approx(0.2, abs=2e-3)
    assert (low, high) == (pytest.approx(0.1), pytest.approx(0.5))


def test_level_over_extremes_in_either_order():
    time = np.linspace(0.0, 4e-9, 401)
    dip = 0.4 - 0.3 * np.exp(-((time - 1e-9) / 0.1e-9) ** 2) + 0.2 * np.exp(-((time - 3e-9) / 0.1e-9) ** 2)
    _, low, high = level_over(time, dip, 0.0, 4e-9)
    _, low_r, high_r = level_over(time, dip[::-1], 0.0, 4e-9)
    assert low == pytest.approx(0.1, abs=2e-3) and high == pytest.approx(0.6, abs=2e-3)
    assert (low_r, high_r) == (pytest.approx(low), pytest.approx(high))


@pytest.mark.parametrize("start, stop", [(3e-9, 2e-9), (-1e-9, 2e-9), (1e-9, 11e-9)])
def test_level_over_bad_window_fails(start, stop):
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        level_over(time, np.full(time.size, 0.4), start, stop)


def test_level_over_garbled_wave_fails():
    time = np.linspace(0.0, 10e-9, 101)
    wave = np.full(time.size, 0.4)
    wave[50] = np.nan
    with pytest.raises(MeasureError):
        level_over(time, wave, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        level_over(time[:-1], np.full(time.size, 0.4), 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        level_over([], [], 0.0, 1e-9)
