import pathlib
import re
import subprocess
import types

import numpy as np
import pytest

from gangtrack import txsource
from gangtrack.waves import WaveError
from model import blocks, extract, pi_table
from model.extract import ExtractError
from model.pi_table import TableError

ROOT = pathlib.Path(__file__).resolve().parent.parent

UI = 62.5e-12
PERIOD = 4 * UI


# PI table: readings on synthetic edges

def synthetic_mixer(times, stop, delays, chain=50e-12, first=61e-12):
    """Mixer edges every half period and integrate edges a chain delay after the rising ones.

    delays[j] moves the mixer edges of code j, which holds from times[j].
    """
    crossings, rising, edges = [], [], []
    moment, index = first, 0
    while moment < stop:
        while index + 1 < len(times) and moment >= times[index + 1]:
            index += 1
        crossings.append(moment + delays[index])
        if len(crossings) % 2:
            rising.append(moment + delays[index])
            edges.append(moment + delays[index] + chain)
        moment += PERIOD / 2
    return np.array(rising), np.array(crossings), np.array(edges)


def test_settled_readings_take_the_last_settled_edge():
    times = np.array([0.0, 1.1e-9, 1.475e-9, 1.85e-9])
    stop = 2.3e-9
    delays = [0.0, 2e-12, 4e-12, 6e-12]
    rising, every, edges = synthetic_mixer(times, stop, delays)
    found = pi_table.settled_readings(times, rising, every, edges, stop)
    # the reading of each code carries its own delay, not the one before or after it
    offsets = (found - 50e-12 - 61e-12) % (PERIOD / 2)
    assert offsets == pytest.approx(np.array(delays), abs=1e-15)


def test_settled_readings_reject_the_wrong_polarity():
    times = np.array([0.0, 1.1e-9, 1.475e-9])
    stop = 1.9e-9
    rising, every, edges = synthetic_mixer(times, stop, [0.0, 0.0, 0.0])
    falling = np.setdiff1d(every, rising)
    with pytest.raises(TableError):
        pi_table.settled_readings(times, falling, every, edges, stop)


def test_settled_readings_reject_a_change_on_an_edge():
    times = np.array([0.0, 1.061e-9 + 3e-12, 1.5e-9])
    stop = 1.9e-9
    rising, every, edges = synthetic_mixer(times, stop, [0.0, 0.0, 0.0])
    with pytest.raises(TableError, match="lands on a mixer edge"):
        pi_table.settled_readings(times, rising, every, edges, stop)


def test_settled_readings_need_edges():
    times = np.array([0.0, 1.1e-9, 1.475e-9])
    with pytest.raises(TableError):
        pi_table.settled_readings(times, [], [], [], 1.9e-9)
    rising, every, edges = synthetic_mixer(times, 1.9e-9, [0.0, 0.0, 0.0])
    with pytest.raises(TableError):
        pi_table.settled_readings(times[::-1], rising, every, edges, 1.9e-9)


def test_phase_delays_are_from_the_latest_crossing():
    references = 20e-12 + PERIOD * np.arange(10)
    edges = np.array([90e-12, 20e-12 + PERIOD + 230e-12, 20e-12 + 3 * PERIOD + 5e-12])
    assert pi_table.phase_delays(edges, references) == pytest.approx([70e-12, 230e-12, 5e-12], abs=1e-16)
    with pytest.raises(TableError):
        pi_table.phase_delays([10e-12], references)


# PI table: assembly from four ways

def true_table(direction=1):
    codes = np.arange(128)
    return 72e-12 + direction * codes * PERIOD / 128 + 1.5e-12 * np.sin(2 * np.pi * codes / 32)


def way_readings(table, skews, sweep=34):
    readings = np.empty((4, sweep))
    for way in range(4):
        for column in range(sweep):
            readings[way, column] = (table[(column + 32 * way) % 128] + skews[way]) % PERIOD
    return readings


@pytest.mark.parametrize("direction", [1, -1])
def test_assemble_recovers_table_and_skews(direction):
    table = true_table(direction)
    skews = [0.0, 1.7e-12, -0.9e-12, 2.4e-12]
    delays, found, closure = pi_table.assemble(way_readings(table, [0.0] + [s for s in skews[1:]]))
    assert delays == pytest.approx(table, abs=1e-16)
    assert found == pytest.approx(skews, abs=1e-16)
    assert closure == pytest.approx(0.0, abs=1e-16)


def test_assemble_unwraps_across_the_period():
    table = true_table() + 200e-12
    delays, _, _ = pi_table.assemble(way_readings(table % PERIOD, [0.0] * 4))
    assert np.all(np.abs(np.diff(delays)) < 10e-12)
    assert delays[0] == pytest.approx(table[0] % PERIOD, abs=1e-16)


def test_assemble_fails_when_the_skews_do_not_close():
    readings = way_readings(true_table(), [0.0] * 4)
    readings[0, :2] += 3e-12
    with pytest.raises(TableError, match="do not close"):
        pi_table.assemble(readings)


def test_assemble_fails_on_garbled_readings():
    with pytest.raises(TableError):
        pi_table.assemble(np.zeros((3, 34)))
    readings = way_readings(true_table(), [0.0] * 4)
    readings[2, 5] = np.nan
    with pytest.raises(TableError):
        pi_table.assemble(readings)
    # a table that does not turn through a period over the codes
    flat = way_readings(np.full(128, 80e-12), [0.0] * 4)
    with pytest.raises(TableError, match="spans"):
        pi_table.assemble(flat)


def test_inl_of_one_displaced_code():
    codes = np.arange(128)
    delays = codes * PERIOD / 128 + 1e-12 * (codes == 64)
    assert pi_table.inl_degrees(delays) == pytest.approx(1e-12 / PERIOD * 360, rel=0.05)


def test_change_times_follow_the_code():
    codes = pi_table.sweep_codes()
    times = pi_table.change_times(codes)
    steps = np.diff(times[1:])
    assert steps == pytest.approx(pi_table.CODE_PERIODS * PERIOD + PERIOD / 128, abs=1e-16)
    assert pi_table.stop_time(codes) > times[-1] + PERIOD


# CTLE pulse

def pulse_run(height=0.2, steady=0.013, delay=400e-12, launch=100e-12):
    time = np.linspace(0, 3e-9, 6001)
    centre = launch + delay + UI
    shape = height * np.exp(-0.5 * ((time - centre) / 20e-12) ** 2)
    return time, steady + shape, launch


def test_pulse_response_removes_the_steady_state():
    time, output, launch = pulse_run()
    t0, dt, samples = extract.pulse_response(time, output, launch)
    assert dt == pytest.approx(UI / 32)
    assert np.max(samples) == pytest.approx(0.2, rel=1e-3)
    peak = t0 + dt * np.argmax(samples)
    assert peak == pytest.approx(400e-12 + UI, abs=dt)
    assert samples[0] == pytest.approx(0.0, abs=1e-6)


def test_pulse_response_rejects_bad_runs():
    time, output, launch = pulse_run()
    with pytest.raises(ExtractError, match="swapped"):
        extract.pulse_response(time, -output, launch)
    moving = output + np.where(time < 50e-12, 0.0, 0.01)
    with pytest.raises(ExtractError, match="before the bit"):
        extract.pulse_response(time, moving, launch)
    with pytest.raises(ExtractError, match="too short"):
        extract.pulse_response(time[:1100], output[:1100], launch)
    broken = output.copy()
    broken[100] = np.nan
    with pytest.raises(ExtractError):
        extract.pulse_response(time, broken, launch)


def test_cursors_of_a_two_level_pulse():
    dt = UI / 32
    samples = np.zeros(32 * 12)
    samples[32 * 4:32 * 5] = 0.3
    samples[32 * 5:32 * 6] = 0.1
    samples[32 * 3:32 * 4] = 0.04
    instant, values = extract.cursors(0.0, dt, samples, UI, gain=2.5)
    assert instant == pytest.approx(5 * UI, abs=dt)
    # A +-1 symbol carries half the 0 to 1 pulse. Each window takes a share of one sample across the steps.
    share = 0.5 * 2.5 * 0.3 / 32
    assert values[0] == pytest.approx(0.5 * 2.5 * 0.3, abs=share)
    assert values[1] == pytest.approx(0.5 * 2.5 * 0.1, abs=share)
    assert values[-1] == pytest.approx(0.5 * 2.5 * 0.04, abs=share)
    assert values[2] == pytest.approx(0.0, abs=share)
    with pytest.raises(ExtractError):
        extract.cursors(0.0, dt, samples, UI, gain=-1.0)
    with pytest.raises(ExtractError):
        extract.cursors(0.0, dt, samples[:32 * 6], UI, gain=1.0)


# Summer

def test_summer_figures_known_answer():
    gain, per_code, offset, centre = 2.4, 2.0e-3, 5e-3, 0.01
    codes = [0, 21, 42, 63]
    taps = [centre + gain * 0.001 - (offset + per_code * code) for code in codes]
    found = extract.summer_figures(centre + gain * 0.07, centre - gain * 0.07, 0.07, -0.07, 0.001, taps, codes)
    assert found["gain"] == pytest.approx(gain)
    assert found["tap_v_per_code"] == pytest.approx(per_code)
    assert found["tap_offset_v"] == pytest.approx(offset)
    assert found["tap_fit_residual_v"] == pytest.approx(0.0, abs=1e-12)


def test_summer_figures_reject_swaps():
    codes = [0, 21, 42, 63]
    taps = [-(2e-3 * code) for code in codes]
    with pytest.raises(ExtractError, match="swapped"):
        extract.summer_figures(-0.1, 0.1, 0.05, -0.05, 0.0, taps, codes)
    with pytest.raises(ExtractError, match="tap sign"):
        extract.summer_figures(0.1, -0.1, 0.05, -0.05, 0.0, [-value for value in taps], codes)
    with pytest.raises(ExtractError):
        extract.summer_figures(0.1, -0.1, 0.05, -0.05, 0.0, taps[:2], codes[:2])
    with pytest.raises(ExtractError):
        extract.summer_figures(np.nan, -0.1, 0.05, -0.05, 0.0, taps, codes)


def tanh_transfer(inputs, positive, negative, offset=2e-3):
    """amplitude tanh(v / scale) with its own (amplitude, scale) on each side of zero."""
    inputs = np.asarray(inputs)
    amplitude = np.where(inputs >= 0, positive[0], negative[0])
    scale = np.where(inputs >= 0, positive[1], negative[1])
    return offset + amplitude * np.tanh(inputs / scale)


def tanh_compression(amplitude, scale, small, gain=None):
    """1 dB point of amplitude tanh(v / scale) against a slope, its own between +-small by default, by bisection."""
    if gain is None:
        gain = amplitude * np.tanh(small / scale) / small
    low, high = small, 20 * scale
    for _ in range(80):
        middle = 0.5 * (low + high)
        if amplitude * np.tanh(middle / scale) / (gain * middle) > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return low, gain


INPUTS = np.round(np.arange(-0.6, 0.6001, 0.01), 4)


def test_compression_point_of_a_tanh():
    point, gain, output = extract.compression_point(INPUTS, tanh_transfer(INPUTS, (0.2, 0.3), (0.2, 0.3)), 0.05)
    expected, slope = tanh_compression(0.2, 0.3, 0.05)
    assert point == pytest.approx(expected, rel=0.01)
    assert gain == pytest.approx(slope, rel=1e-6)
    assert output == pytest.approx(slope * 10 ** (-1 / 20) * expected, rel=0.01)
    # half the scale roughly halves the point, so a factor of 2 shows
    half, _, _ = extract.compression_point(INPUTS, tanh_transfer(INPUTS, (0.1, 0.15), (0.1, 0.15)), 0.05)
    assert half == pytest.approx(tanh_compression(0.1, 0.15, 0.05)[0], rel=0.01)
    assert point / half > 1.6


def test_compression_point_takes_the_worse_side_in_both_orders():
    # equal slopes at zero, the narrow side saturates at half the output
    wide, narrow = (0.2, 0.3), (0.1, 0.15)
    slope = (wide[0] * np.tanh(0.05 / wide[1]) + narrow[0] * np.tanh(0.05 / narrow[1])) / 0.1
    expected, _ = tanh_compression(*narrow, 0.05, slope)
    negative, _, _ = extract.compression_point(INPUTS, tanh_transfer(INPUTS, wide, narrow), 0.05)
    positive, _, _ = extract.compression_point(INPUTS, tanh_transfer(INPUTS, narrow, wide), 0.05)
    assert negative == pytest.approx(expected, rel=0.01)
    assert positive == pytest.approx(expected, rel=0.01)


def test_compression_point_rejects_bad_transfers():
    inputs = np.round(np.arange(-0.6, 0.6001, 0.05), 4)
    outputs = tanh_transfer(inputs, (0.2, 0.3), (0.2, 0.3))
    with pytest.raises(ExtractError, match="swapped"):
        extract.compression_point(inputs, -outputs, 0.05)
    with pytest.raises(ExtractError, match="no reading"):
        extract.compression_point(inputs[inputs != 0], outputs[inputs != 0], 0.05)
    with pytest.raises(ExtractError, match="not compressed"):
        extract.compression_point(inputs, 0.5 * inputs, 0.05)
    garbled = outputs.copy()
    garbled[3] = np.nan
    with pytest.raises(ExtractError, match="finite"):
        extract.compression_point(inputs, garbled, 0.05)
    with pytest.raises(ExtractError):
        extract.compression_point(inputs, outputs[:-1], 0.05)
    with pytest.raises(ExtractError, match="repeat"):
        extract.compression_point(np.append(inputs, 0.05), np.append(outputs, 0.0), 0.05)


def test_inside_share_counts_both_signs():
    samples = [-0.3, -0.1, 0.05, 0.2, 0.35]
    assert extract.inside_share(samples, 0.25) == pytest.approx(0.6)
    assert extract.inside_share(samples, 0.5) == pytest.approx(1.0)
    assert extract.inside_share(samples, 0.125) == pytest.approx(0.4)
    assert extract.inside_share([-0.3, 0.1], 0.2) == pytest.approx(0.5)
    for bad, limit in (([0.1, np.nan], 0.2), ([0.1], 0.2), ([], 0.2), ([0.1, 0.2], 0.0), ([0.1, 0.2], np.nan)):
        with pytest.raises(ExtractError):
            extract.inside_share(bad, limit)


def test_uniform_samples_of_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    samples = extract.uniform_samples(time, 2 * time * 1e9, 0.1e-9, 0.2e-9)
    assert samples.size == 100
    assert samples[0] == pytest.approx(0.2)
    assert samples[-1] == pytest.approx(0.398)
    with pytest.raises(ExtractError):
        extract.uniform_samples(time, time, 0.5e-9, 2e-9)
    with pytest.raises(ExtractError):
        extract.uniform_samples(time[::-1], time, 0.1e-9, 0.2e-9)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    assert extract.window_mean(time, time * 1e9, 0.2e-9, 0.55e-9) == pytest.approx(0.375)
    with pytest.raises(ExtractError):
        extract.window_mean(time, time, 0.5e-9, 2e-9)


def test_integration_kernel_of_a_late_window():
    # output ramps at a steady rate from 12 ps after the edge until 70 ps, then holds
    time = np.linspace(0, 400e-12, 4001)
    edge = 100e-12
    ramp = np.clip((time - edge - 12e-12) / 58e-12, 0, 1) * 0.2
    u0, dt, weights = extract.integration_kernel(time, ramp, edge, edge + 75e-12)
    moments = u0 + dt * np.arange(weights.size)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sum(moments * weights) == pytest.approx(41e-12, abs=0.5e-12)
    # a falling output (pins the other way) gives the same kernel, and a doubled swing too
    _, _, falling = extract.integration_kernel(time, -2 * ramp, edge, edge + 75e-12)
    assert np.allclose(falling, weights)
    with pytest.raises(ExtractError):
        extract.integration_kernel(time, np.zeros_like(time), edge, edge + 75e-12)
    with pytest.raises(ExtractError):
        extract.integration_kernel(time, ramp, edge, 500e-12)
    with pytest.raises(ExtractError):
        extract.integration_kernel(time, ramp - 0.5 * np.clip((time - edge - 40e-12) / 10e-12, 0, 1) * 0.2,
                                   edge, edge + 75e-12)


def test_last_window_of_a_way():
    time = np.linspace(0, 1e-9, 2001)
    vdd = 0.7
    integrate = np.where(((time - 30e-12) % PERIOD) < 60e-12, vdd, 0.0)
    clock = np.where(((time - 95e-12) % PERIOD) < 100e-12, vdd, 0.0)
    start, end, instant = blocks.last_window(time, integrate, clock, vdd)
    assert start == pytest.approx(30e-12 + 3 * PERIOD, abs=1e-12)
    assert end - start == pytest.approx(60e-12, abs=1e-12)
    assert instant == pytest.approx(95e-12 + 3 * PERIOD, abs=1e-12)
    with pytest.raises(ExtractError):
        blocks.last_window(time, integrate, np.zeros_like(time), vdd)


# Slicer

def test_trim_and_level_fits():
    step, span = extract.trim_figures(-0.09, 0.1, 63)
    assert step == pytest.approx(0.19 / 126)
    assert span == pytest.approx(0.09)
    with pytest.raises(ExtractError):
        extract.trim_figures(0.1, -0.09, 63)
    offset, step = extract.linear_fit([0, 31, 63], [0.004 + 0.002 * code for code in (0, 31, 63)])
    assert (offset, step) == pytest.approx((0.004, 0.002))
    with pytest.raises(ExtractError):
        extract.linear_fit([0, 63], [0.0, 0.1])


# Assist

def test_vote_steps_and_gain():
    time = np.linspace(0, 3e-9, 3001)
    pumps = np.array([0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9])
    votes = np.array([1, -1, 0, 1])
    vctrl = 0.4 + 0.006 * (time > 0.55e-9) - 0.004 * (time > 1.05e-9) + 0.006 * (time > 2.05e-9)
    up, down = extract.vote_steps(time, vctrl, pumps, votes)
    assert (up, down) == pytest.approx((0.006, -0.004))
    # the lane's wiring, where an UP vote lowers vctrl
    assert extract.vote_steps(time, vctrl, pumps, -votes) == pytest.approx((-0.004, 0.006))
    with pytest.raises(ExtractError):
        extract.vote_steps(time, 0.4 + 0.006 * (time > 0.55e-9) + 0.004 * (time > 1.05e-9), pumps, votes)
    with pytest.raises(ExtractError):
        extract.vote_steps(time, vctrl, pumps + 1e-9, votes)
    with pytest.raises(ExtractError):
        extract.vote_steps(time, vctrl, pumps, votes[:3])


def test_vote_gain_ignores_the_start_up():
    time = np.linspace(0, 3e-9, 3001)
    pumps = np.array([0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9])
    votes = np.array([1, -1, 0, 1])
    vctrl = 0.4 + 0.006 * (time > 0.55e-9) - 0.004 * (time > 1.05e-9) + 0.006 * (time > 2.05e-9)
    edges = 0.1e-9 + 0.25e-9 * np.arange(12)
    # -20 ps/V of vctrl; the first edge comes from a clock still starting, as in a real mixer
    delays = 59e-12 - 20e-12 * np.interp(edges, time, vctrl)
    delays[0] = 180e-12
    gain = extract.vote_gain(edges, delays, time, vctrl, pumps, votes)
    assert gain == pytest.approx(-20e-12, rel=0.02)
    with pytest.raises(ExtractError):
        extract.vote_gain(edges, delays, time, vctrl, pumps, np.zeros(4))
    with pytest.raises(ExtractError):
        extract.vote_gain(edges[:1], delays[:1], time, vctrl, pumps, votes)
    flipped = delays.copy()
    flipped[edges > 1.0e-9] = 2 * 59e-12 - flipped[edges > 1.0e-9]
    with pytest.raises(ExtractError):
        extract.vote_gain(edges, flipped, time, vctrl, pumps, votes)


def test_leak_time_constant():
    time = np.linspace(0, 2e-9, 201)
    vctrl = 0.4 + 0.05 * np.exp(-time / 110e-9)
    assert extract.leak_time_constant(time, vctrl, 0.4) == pytest.approx(110e-9, rel=1e-6)
    with pytest.raises(ExtractError):
        extract.leak_time_constant(time, 0.4 + 0.05 * np.exp(time / 110e-9), 0.4)


# Channel

def test_channel_loss_through_scikit_rf():
    freq = np.linspace(50e6, 32e9, 640)
    s21 = 10 ** (-15 * freq / 8e9 / 20) * np.exp(-2j * np.pi * freq * 400e-12)
    net = extract.network(freq, s21)
    assert extract.loss_at(net, 8e9) == pytest.approx(15.0, abs=0.01)
    other = extract.network(freq, 0.5 * s21)
    assert extract.s21_difference_db(net, other, (50e6, 16e9)) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ExtractError):
        extract.loss_at(net, 40e9)
    with pytest.raises(ExtractError):
        extract.network(freq, np.zeros_like(s21))
    with pytest.raises(ExtractError):
        extract.network(freq[::-1], s21)


# Bench TX

def test_tx_starts_at_the_zero_level():
    lines = blocks.tx_lines(0.5)
    source = [line for line in lines if line.startswith("vtxp")][0]
    values = [float(value) for value in source[source.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert levels[0] == pytest.approx(0.5 - txsource.SWING)
    high = times[np.argmax(levels)]
    assert high == pytest.approx(blocks.LAUNCH + txsource.EDGE, abs=1e-15)
    assert levels[-1] == pytest.approx(0.5 - txsource.SWING)
    assert np.max(levels) == pytest.approx(0.5 + txsource.SWING)


# Model bench

def model_bench():
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model_bench.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_link_model_figures_are_read():
    bench = model_bench()
    text = "# corner tt, generated\njtol_on_uipp = 0.31\nber_log10 = -17.2\nlock_code = 12\nmargin_ui = 4.5e-1\n"
    assert bench.parse_figures(text) == {"jtol_on_uipp": 0.31, "ber_log10": -17.2, "lock_code": 12.0,
                                         "margin_ui": 0.45}


def test_link_model_output_garbled_or_missing():
    bench = model_bench()
    with pytest.raises(bench.spice.SimulationError):
        bench.parse_figures("# nothing here\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.parse_figures("jtol_on_uipp = 0.31\njtol_on_uipp = 0.2\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.parse_figures("jtol_on_uipp = nan\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.parse_figures("Traceback (most recent call last):\n")


def test_block_jobs_from_the_environment():
    bench = model_bench()
    assert bench.block_jobs({}) == bench.JOBS
    assert bench.block_jobs({"MODEL_BLOCK_JOBS": "2"}) == 2
    for text in ("0", "-1", "two", "", "2.5"):
        with pytest.raises(bench.spice.SimulationError):
            bench.block_jobs({"MODEL_BLOCK_JOBS": text})


# PI table: the whole measure on a synthetic run

def synthetic_pi_run(path, skews, inl, converter=30e-12, clock_way=17e-12, vdd=0.7):
    """Waveforms of the table deck with known mixer edges, written as ngspice's wrdata would."""
    codes = pi_table.sweep_codes()
    changes = pi_table.change_times(codes)
    stop = pi_table.stop_time(codes)

    def mixer_phase(code):
        # mixer edge after the bench I crossing, over two turns of the code
        return 60e-12 + code * PERIOD / 128 + inl[code % 128]

    def active(moment, shift):
        index = np.searchsorted(changes[1:] + shift, moment, side="right")
        return codes[index]

    edges = {name: [] for name in ("ip", "in", "qp", "qn")}
    for period in range(int(stop / PERIOD) + 2):
        start = 20e-12 + period * PERIOD
        for name, offset, shift in (("ip", 0, 0.0), ("in", 64, 0.0), ("qp", 32, UI), ("qn", 96, UI)):
            guess = start + mixer_phase(offset) - (PERIOD / 2 if name.endswith("n") else 0.0)
            code = active(guess, shift) + offset
            edges[name].append(start + mixer_phase(code) - (PERIOD / 2 if name.endswith("n") else 0.0))
    time = np.arange(0.0, stop, 0.25e-12)

    def square(rises, low, high, edge=8e-12):
        points = []
        for rise in sorted(rises):
            points += [(rise - edge / 2, low), (rise + edge / 2, high),
                       (rise + PERIOD / 2 - edge / 2, high), (rise + PERIOD / 2 + edge / 2, low)]
        points = [(t, v) for t, v in points if 0 <= t <= stop]
        return np.interp(time, [t for t, _ in points], [v for _, v in points])

    reference = square(20e-12 + PERIOD * np.arange(int(stop / PERIOD) + 2), -0.15, 0.15, edge=40e-12)
    i_mixer = square(edges["ip"], -0.2, 0.2)
    q_mixer = square(edges["qp"], -0.2, 0.2)
    phases = {"ck0": np.array(edges["ip"]) + converter + skews[0],
              "ck90": np.array(edges["qp"]) + converter + skews[1],
              "ck180": np.array(edges["in"]) + PERIOD / 2 + converter + skews[2],
              "ck270": np.array(edges["qn"]) + PERIOD / 2 + converter + skews[3]}
    columns = {"v(ckip_s)": 0.5 + reference / 2, "v(ckin_s)": 0.5 - reference / 2,
               "v(pi_ip)": 0.4 + i_mixer / 2, "v(pi_in)": 0.4 - i_mixer / 2,
               "v(pi_qp)": 0.4 + q_mixer / 2, "v(pi_qn)": 0.4 - q_mixer / 2,
               "v(int0)": square(phases["ck0"] + clock_way, 0.0, vdd)}
    columns.update({f"v({name})": square(rises, 0.0, vdd) for name, rises in phases.items()})
    header = "time " + " ".join(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    expected = np.array([mixer_phase(code) + converter + clock_way for code in range(128)])
    return changes, stop, expected


def test_measure_run_on_a_synthetic_table(tmp_path):
    inl = 1.2e-12 * np.sin(2 * np.pi * np.arange(128) / 32 + 0.3)
    skews = [0.0, 0.4e-12, -1.5e-12, -1.1e-12]
    changes, stop, expected = synthetic_pi_run(tmp_path / "pi.dat", skews, inl)
    readings, clock_way = pi_table.measure_run(tmp_path / "pi.dat", changes, stop, 0.7)
    assert clock_way == pytest.approx(17e-12, abs=0.05e-12)
    table, found, closure = pi_table.assemble(readings)
    assert table == pytest.approx(expected, abs=0.05e-12)
    assert found == pytest.approx(skews, abs=0.05e-12)
    assert abs(closure) < 0.05e-12


def test_measure_run_fails_on_a_short_or_garbled_run(tmp_path):
    inl = np.zeros(128)
    changes, stop, _ = synthetic_pi_run(tmp_path / "pi.dat", [0.0] * 4, inl)
    with pytest.raises(TableError):
        pi_table.measure_run(tmp_path / "pi.dat", changes, 2 * stop, 0.7)
    text = (tmp_path / "pi.dat").read_text().splitlines()
    (tmp_path / "cut.dat").write_text("\n".join(text[:1] + text[1:][::2] + ["1e-9 x"]) + "\n")
    with pytest.raises(WaveError):
        pi_table.measure_run(tmp_path / "cut.dat", changes, stop, 0.7)
    (tmp_path / "missing.dat").write_text(text[0].replace("v(int0)", "v(other)") + "\n" + "\n".join(text[1:]) + "\n")
    with pytest.raises(WaveError, match="missing"):
        pi_table.measure_run(tmp_path / "missing.dat", changes, stop, 0.7)


def test_pi_table_assist_settings_are_the_register_resets():
    # kp and rdac rows of the README's ASSIST register
    text = (ROOT / "README.md").read_text()
    resets = {}
    for field in ("kp", "rdac"):
        match = re.search(rf"^\|[^|]*\| {field} \| [0-9:]+ \| (0x[0-9A-Fa-f]+|\d+) \|", text, re.M)
        assert match, f"no {field} row in the README's register table"
        resets[field] = int(match.group(1), 0)
    assert blocks.lane_controls(None) == resets


# PI table: varactor banks with shared select inverters

BANK = """.subckt varactor_bank node vctrl vrdac k0 k1 k2 k3 vdd vss
{inverters}
Cc0 node gate0 28f
Nvar0 plate0 gate0 plate0 vss nmos_rvt nfin=14 l=200n
Ntcp0 plate0 kb0 vctrl vdd pmos_lvt nfin=8 l=20n
Cw_kb0 kb0 vss 0.15f
.ends varactor_bank
"""
INVERTERS = "\n".join(f"Nkinv{bit}{kind} kb{bit} k{bit} {rail} {rail} {model} nfin=1 l=20n"
                      for bit in range(4) for kind, rail, model in (("p", "vdd", "pmos_lvt"), ("n", "vss", "nmos_lvt")))


def test_shared_select_banks_move_the_inverters():
    lines = pi_table.shared_select_banks(BANK.format(inverters=INVERTERS))
    selects = lines[:lines.index(".ends pi_varactor_selects") + 1]
    bank = lines[len(selects):]
    assert selects[0] == ".subckt pi_varactor_selects k0 k1 k2 k3 vdd vss kb0 kb1 kb2 kb3"
    assert sorted(line.split()[0] for line in selects[1:-1]) == sorted(line.split()[0] for line in INVERTERS.splitlines())
    assert bank[0] == ".subckt pi_varactor_bank node vctrl vrdac k0 k1 k2 k3 vdd vss kb0 kb1 kb2 kb3"
    assert [line.split()[0] for line in bank[1:-1] if line.strip()] == ["Cc0", "Nvar0", "Ntcp0", "Cw_kb0"]
    assert bank[-1] == ".ends pi_varactor_bank"


@pytest.mark.parametrize("damage", ["missing", "ports", "one inverter", "swapped gates", "continued"])
def test_shared_select_banks_refuse_other_banks(damage):
    text = BANK.format(inverters=INVERTERS)
    if damage == "missing":
        text = text.replace("varactor_bank", "varactor_row")
    elif damage == "ports":
        text = text.replace("k3 vdd vss\n", "k3 vdd vss en\n", 1)
    elif damage == "one inverter":
        text = text.replace(INVERTERS.splitlines()[0] + "\n", "")
    elif damage == "swapped gates":
        text = text.replace("Nkinv0p kb0 k0", "Nkinv0p kb0 k1")
    else:
        text = text.replace("Nkinv0p kb0 k0 vdd vdd pmos_lvt nfin=1 l=20n", "Nkinv0p kb0 k0 vdd vdd pmos_lvt\n+ nfin=1 l=20n")
    with pytest.raises(blocks.spice.SimulationError):
        pi_table.shared_select_banks(text)


# Parallel copies of a cell

LOAD_CELL = """* other cells
.subckt load a g vdd vss
* pull-down
Nn a g vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 4 fins: a reason
Rl vdd a '2k*res_scale' $ pull-up
Cl a vss '1f*cap_scale'
.ends load
"""


def test_parallel_cell_multiplies_every_element():
    lines = blocks.spice.parallel_cell(LOAD_CELL, "load", 4)
    assert lines[0] == ".subckt load_x4 a g vdd vss"
    assert lines[-1] == ".ends load_x4"
    assert [line.split()[0] for line in lines[1:-1]] == ["Nn", "Rl", "Cl"]
    assert all(line.endswith(" m=4") and "$" not in line for line in lines[1:-1])


@pytest.mark.parametrize("damage", ["missing", "continued", "subcircuit", "own multiplier", "parameters"])
def test_parallel_cell_refuses_what_it_cannot_copy(damage):
    text = LOAD_CELL
    if damage == "missing":
        text = text.replace("load", "pull")
    elif damage == "continued":
        text = text.replace("nfin=4 l=20n asej", "nfin=4 l=20n\n+ asej")
    elif damage == "subcircuit":
        text = text.replace("Cl a vss '1f*cap_scale'", "xinv a b vdd vss inverter")
    elif damage == "own multiplier":
        text = text.replace("Cl a vss '1f*cap_scale'", "Cl a vss '1f*cap_scale' m=2")
    else:
        text = text.replace("a g vdd vss\n", "a g vdd vss params: w=1\n", 1)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.spice.parallel_cell(text, "load", 4)


def test_parallel_cell_draws_four_cells_current(tmp_path):
    """At the same node voltages the copy carries four times one cell's current; m on the subcircuit
    call, which ngspice does not pass to OSDI devices, carries about one cell's."""
    models = blocks.spice.OSDI.parent.parent
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {blocks.spice.OSDI}\n")
    deck = ["parallel copy check", f".include {models / 'ngspice' / '7nm_TT.pm'}",
            ".param res_scale=1 cap_scale=1", LOAD_CELL] + blocks.spice.parallel_cell(LOAD_CELL, "load", 4)
    deck += ["vg g 0 0.45", "vone one 0 0.7", "vfour four 0 0.7", "vcall call 0 0.7",
             "x1 a1 g one 0 load", "x4 a4 g four 0 load_x4", "xcall a5 g call 0 load m=4",
             ".control", "op", "print i(vone) i(vfour) i(vcall) v(a1) v(a4)", ".endc", ".end"]
    (tmp_path / "copy.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "copy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {name: float(value) for name, value in re.findall(r"^(\S+)\s*=\s*(\S+)$", result.stdout, re.M)}
    assert {"i(vone)", "i(vfour)", "i(vcall)", "v(a1)", "v(a4)"} <= set(values), result.stdout + result.stderr
    assert values["i(vone)"] < -1e-6
    assert values["i(vfour)"] == pytest.approx(4 * values["i(vone)"], rel=1e-6)
    assert values["v(a4)"] == pytest.approx(values["v(a1)"], abs=1e-9)
    assert abs(values["i(vcall)"]) < 2 * abs(values["i(vone)"])


# Summer transfer deck

class DeckCaught(Exception):
    pass


def transfer_deck(monkeypatch, tmp_path):
    def caught(folder, name, lines):
        raise DeckCaught(lines)

    monkeypatch.setattr(blocks.spice, "run", caught)
    corner = types.SimpleNamespace(name="tt", header="header.spice", netlist="cells.spice", vdd=0.7)
    with pytest.raises(DeckCaught) as deck:
        blocks.summer_transfer(corner, tmp_path, 0.5)
    return deck.value.args[0]


def test_transfer_sets_carry_five_clk_ways(monkeypatch, tmp_path):
    lines = transfer_deck(monkeypatch, tmp_path)
    summers = [line for line in lines if line.startswith("xsum")]
    assert len(summers) == len(blocks.TRANSFER_INPUTS)
    clocks = [line.split()[1] for line in lines if line.split()[-1:] == ["clk_way"]]
    sets = {phase: clocks.count(phase) for phase in set(clocks)}
    assert len(sets) == -(-len(blocks.TRANSFER_INPUTS) // blocks.TRANSFER_GROUP)
    assert set(sets.values()) == {blocks.TRANSFER_GROUP}


def test_transfer_inputs_straddle_the_pins(monkeypatch, tmp_path):
    lines = transfer_deck(monkeypatch, tmp_path)
    levels = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith(("vtp", "vtn"))}
    for index, value in enumerate(blocks.TRANSFER_INPUTS):
        assert levels[f"vtp{index}"] - levels[f"vtn{index}"] == pytest.approx(value, abs=1e-6)
        assert levels[f"vtp{index}"] + levels[f"vtn{index}"] == pytest.approx(1.0, abs=1e-6)
