import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from gangtrack import measure, prbs  # noqa: E402
from model.stateye import deterministic_eye, summer_samples  # noqa: E402

PS = 1e-12


def crossings(times, levels, rising=True):
    found = []
    for k in range(len(times) - 1):
        a, b = levels[k] - 0.5, levels[k + 1] - 0.5
        if a * b < 0 and (b > a) == rising:
            found.append(times[k] + (times[k + 1] - times[k]) * a / (a - b))
    return np.array(found)


def clock_run(tmp_path, delay, schedule, stop):
    """The open-circuit bench clock legs, simulated with a fine fixed step."""
    lines = ["bench clocks"] + lane.clock_lines(delay, schedule, stop)
    lines += [f".tran 0.1p {stop:.4e} 0 0.1p", ".control", "run", "wrdata clocks.txt v(ckip_s) v(ckin_s) v(ckqp_s)",
              ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "clocks.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "clocks.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and (tmp_path / "clocks.txt").exists(), run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "clocks.txt")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def test_clock_crosses_where_the_linear_edge_did(tmp_path):
    times, positive, negative, quadrature = clock_run(tmp_path, lane.UI + 5 * PS, None, 2e-9)
    rises = crossings(times, positive)
    assert rises[0] == pytest.approx(lane.UI + 5 * PS + 20 * PS, abs=0.05 * PS)
    assert np.diff(rises) == pytest.approx(lane.CLOCK_PERIOD, abs=0.05 * PS)
    falls = crossings(times, positive, rising=False)
    assert falls[falls > rises[0]][0] - rises[0] == pytest.approx(lane.CLOCK_PERIOD / 2, abs=0.05 * PS)
    assert crossings(times, quadrature)[0] - rises[0] == pytest.approx(lane.UI, abs=0.05 * PS)
    assert np.allclose(positive + negative, 1.0, atol=1e-6)
    assert positive.max() == pytest.approx(0.65, abs=1e-3) and positive.min() == pytest.approx(0.35, abs=1e-3)

    # the slope at the crossing is that of 0.3 V in 40 ps, within 2 %
    at = np.searchsorted(times, rises[2])
    slope = (positive[at + 2] - positive[at - 2]) / (times[at + 2] - times[at - 2])
    assert slope == pytest.approx(0.3 / lane.CLOCK_EDGE, rel=0.02)


def test_scheduled_clock_follows_its_delay(tmp_path):
    schedule = [(0.0, 0.0), (1e-9, 0.0), (1.25e-9, 6 * PS), (2e-9, 6 * PS), (2.25e-9, -3 * PS)]
    times, positive, _, _ = clock_run(tmp_path, 0.0, schedule, 3e-9)
    rises = crossings(times, positive)
    # crossings half the 40 ps edge after each period starts, then 6 ps later, then 3 ps early
    assert rises[0] == pytest.approx(20 * PS, abs=0.05 * PS)
    assert rises[1] - rises[0] == pytest.approx(lane.CLOCK_PERIOD, abs=0.05 * PS)
    assert rises[6] == pytest.approx(6 * lane.CLOCK_PERIOD + 20 * PS + 6 * PS, abs=0.05 * PS)
    assert rises[10] == pytest.approx(10 * lane.CLOCK_PERIOD + 20 * PS - 3 * PS, abs=0.05 * PS)


def test_scheduled_clock_refuses_bad_schedules():
    with pytest.raises(lane.BenchError):
        lane.clock_lines(0.0, [(1e-9, 0.0), (0.5e-9, 1 * PS)], 2e-9)
    with pytest.raises(lane.BenchError):
        lane.clock_lines(0.0, [(0.0, 0.0), (1e-9, 0.0), (1.01e-9, 70 * PS)], 2e-9)
    with pytest.raises(lane.BenchError):
        lane.clock_lines(0.0, [(0.0, 0.0), (1e-9, 0.0), (1.01e-9, 10 * PS)], 2e-9)
    with pytest.raises(lane.BenchError):
        lane.clock_lines(0.0, [(0.0, 0.0)], None)


def test_clock_sharpness_matches_the_edge():
    sharpness = lane.clock_sharpness()
    slope = 0.15 * sharpness * 2 * np.pi / lane.CLOCK_PERIOD / np.tanh(sharpness)
    assert slope == pytest.approx(0.3 / lane.CLOCK_EDGE, rel=1e-6)
    with pytest.raises(lane.BenchError):
        lane.clock_sharpness(edge=lane.CLOCK_PERIOD / 3)


def test_margin_plan_windows_and_ramps():
    delays = [-12 * PS, -4 * PS, 9 * PS, 17 * PS]
    schedule, windows, bits = lane.margin_plan(delays)
    assert len(windows) == 4
    for (start, end), following in zip(windows, windows[1:]):
        assert end - start == pytest.approx(lane.MARGIN_WINDOW_UI * lane.UI)
        assert following[0] - start == pytest.approx(lane.MARGIN_SEGMENT_UI * lane.UI)
    # every window lies where its own delay holds, a guard after the ramp
    moments = np.array([point[0] for point in schedule])
    values = np.array([point[1] for point in schedule])
    for (start, end), delay in zip(windows, delays):
        probe = np.linspace(start - lane.MARGIN_GUARD_UI * lane.UI, end, 50)
        assert np.allclose(np.interp(probe, moments, values), delay)
    assert lane.IDLE + bits * lane.UI == pytest.approx(windows[-1][1])
    # the first delay holds from the start, so its window opens with the eye samples
    assert windows[0][0] == pytest.approx(lane.IDLE + lane.EYE_LEAD_BITS * lane.UI)
    with pytest.raises(lane.BenchError):
        lane.margin_plan([0.0, 1 * PS])


def test_code_phase_lies_within_half_a_ui_of_the_peak():
    params = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    from model.lane_model import SummerPulse
    peak = SummerPulse(params).t_peak
    for code in (0, 31, 64, 100, 127):
        phase = lane.code_phase(params, code)
        assert abs(phase - peak) <= lane.UI / 2 + 1e-15
    # a later clock moves every code's phase by as much
    later = dict(params, clock_offset_s=params.get("clock_offset_s", 0.0) + 5 * PS)
    assert (lane.code_phase(later, 40) - lane.code_phase(params, 40)) % lane.UI == pytest.approx(5 * PS, abs=1e-15)


def test_model_heights_agree_with_the_deterministic_eye():
    params = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    bits = prbs.prbs7(300)
    phase = lane.code_phase(params, 20)
    weight = lane.tap_weight(params, 14)
    # samples of each way as the lane bench pairs them, bit n on way n mod 4
    index = np.arange(40, 300)
    picks = [[(None, index[index % 4 == way]) for way in range(4)]]
    height = lane.model_heights(params, bits, picks, phase, [3 * PS], weight)[0]
    # the same samples pooled over the ways, straight from the summer pulse
    from model.lane_model import SummerPulse
    pulse = SummerPulse(params)
    symbols = 2.0 * bits - 1.0
    skew = np.asarray(params["pi"]["way_skew_s"])
    t = index * lane.UI + phase + 3 * PS + skew[index % 4]
    signal = 0.5 * (symbols[None, :] * pulse(t[:, None] - np.arange(bits.size)[None, :] * lane.UI)).sum(axis=1)
    signal -= weight * symbols[index - 1]
    pooled = signal[bits[index] == 1].min() - signal[bits[index] == 0].max()
    assert height == pytest.approx(pooled, abs=1e-6)
    # no way's own eye is narrower than the pooled one
    per_way = deterministic_eye(params, bits, [phase + 3 * PS], weight, skip=40)
    assert height <= per_way.min() + 1e-9


def test_summer_samples_refuse_bad_indices():
    params = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    bits = prbs.prbs7(64)
    with pytest.raises(ValueError):
        summer_samples(params, bits, np.array([0, 5]), np.array([0.0, 1e-10]))
    with pytest.raises(ValueError):
        summer_samples(params, bits, np.array([5, 64]), np.array([0.0, 1e-10]))
    with pytest.raises(ValueError):
        summer_samples(params, bits, np.array([5]), np.array([0.0, 1e-10]))


def test_window_eyes_pool_the_ways():
    sent = prbs.prbs7(80)
    index = np.arange(1, 80)
    instants = index * lane.UI
    ways = []
    for way in range(4):
        mine = index % 4 == way
        values = np.where(sent[index[mine]] == 1, 0.1 + 0.01 * way, -0.1)
        ways.append((instants[mine], values, index[mine]))
    heights, _ = lane.window_eyes(sent, ways, [(0.0, 100 * lane.UI)])
    assert heights[0] == pytest.approx(0.2)
    reordered, _ = lane.window_eyes(sent, ways[::-1], [(0.0, 100 * lane.UI)])
    assert reordered[0] == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        lane.window_eyes(sent, ways, [(200 * lane.UI, 300 * lane.UI)])


def test_window_eyes_pair_samples_by_time_in_a_scan():
    # each way samples bit n at IDLE + n UI + phase + delay; the sample is +-0.1 by the bit
    sent = prbs.prbs7(200)
    phase = 480 * PS
    delays = [-20 * PS, 25 * PS]
    windows = [(lane.IDLE + 40 * lane.UI, lane.IDLE + 90 * lane.UI), (lane.IDLE + 110 * lane.UI, lane.IDLE + 160 * lane.UI)]
    ways = []
    for way in range(4):
        index = np.arange(way + 4, 196, 4)
        delay = np.where(index < 100, delays[0], delays[1])
        instants = lane.IDLE + index * lane.UI + phase + delay
        values = np.where(sent[index] == 1, 0.1, -0.1)
        # a pairing by correlation one bit off, as a slipped scan would give
        ways.append((instants, values, index + 1))
    slipped, _ = lane.window_eyes(sent, ways, windows)
    assert np.all(slipped < 0)
    heights, picks = lane.window_eyes(sent, ways, windows, phase, delays)
    assert heights == pytest.approx([0.2, 0.2])
    assert all(np.array_equal(index % 4, np.full(index.size, way))
               for chosen in picks for way, (_, index) in enumerate(chosen))
