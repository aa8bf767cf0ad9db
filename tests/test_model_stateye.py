import math

import numpy as np
import pytest
from scipy.special import ndtri

from gangtrack.prbs import prbs7
from model.stateye import StatEye, deterministic_eye, eye_edges
from test_model_params import UI, synthetic_params

# normal deviates of one-sided tails
Q_1E12 = -ndtri(1e-12)
Q_2E12 = -ndtri(2e-12)


def test_noise_is_referred_to_the_input():
    eye = StatEye(synthetic_params(main=0.05, noise_rms=2e-3))
    assert eye.noise_rms == pytest.approx(2e-3, rel=0.01)


def test_single_cursor_height_and_margin():
    main, sigma = 0.05, 2e-3
    eye = StatEye(synthetic_params(main=main, noise_rms=sigma))
    result = eye.evaluate()
    assert result.eye_height_v == pytest.approx(2 * (main - Q_1E12 * sigma), abs=0.5e-3)
    # Off centre the triangle leaks into h-1 or h1, closing the inner eye at half a UI.
    assert result.margin_ui == pytest.approx(1 - Q_2E12 * sigma / main, abs=0.01)
    assert result.cursors_v[0] == pytest.approx(main, abs=0.2e-3)
    assert abs(result.cursors_v[1]) < 0.2e-3 and abs(result.cursors_v[-1]) < 0.2e-3


def test_single_cursor_ber():
    main, sigma = 0.05, 8e-3
    result = StatEye(synthetic_params(main=main, noise_rms=sigma)).evaluate()
    expected = math.log10(0.5 * math.erfc(main / sigma / math.sqrt(2)))
    assert result.ber_log10_best == pytest.approx(expected, abs=0.05)
    assert result.margin_ui == 0.0
    assert result.eye_height_v < 0


def test_tap_sign():
    main, post, sigma = 0.06, 0.015, 1e-3
    eye = StatEye(synthetic_params(main=main, post=post, noise_rms=sigma))
    base = 2 * (main - Q_1E12 * sigma)
    assert eye.evaluate(tap_weight=0.0).eye_height_v == pytest.approx(base - 2 * post, abs=0.5e-3)
    assert eye.evaluate(tap_weight=post).eye_height_v == pytest.approx(base, abs=0.5e-3)
    assert eye.evaluate(tap_weight=-post).eye_height_v == pytest.approx(base - 4 * post, abs=0.5e-3)


@pytest.mark.parametrize("offsets", [(0.0, 3e-3, 0.0, 0.0), (3e-3, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, -3e-3)])
def test_worst_way_in_either_order(offsets):
    main, sigma = 0.05, 2e-3
    eye = StatEye(synthetic_params(main=main, noise_rms=sigma, offsets_d=offsets))
    result = eye.evaluate(trims=[0, 0, 0, 0])
    assert result.eye_height_v == pytest.approx(2 * (main - Q_1E12 * sigma - 3e-3), abs=0.5e-3)
    ideal = eye.evaluate()
    assert ideal.eye_height_v == pytest.approx(2 * (main - Q_1E12 * sigma), abs=0.5e-3)


def test_jitter_widens_nothing():
    main, sigma = 0.05, 2e-3
    quiet = StatEye(synthetic_params(main=main, noise_rms=sigma)).evaluate()
    jittery = StatEye(synthetic_params(main=main, noise_rms=sigma, rj_rms=1e-12)).evaluate()
    assert jittery.margin_ui < quiet.margin_ui - 0.05
    assert jittery.eye_height_v < quiet.eye_height_v


def test_deterministic_eye_of_known_cursors():
    main, post = 0.05, 0.01
    params = synthetic_params(main=main, post=post)
    eye = StatEye(params)
    centre = eye.evaluate().best_phase_s
    bits = prbs7(300)
    heights = deterministic_eye(params, bits, [centre])
    assert heights.shape == (1, 4)
    assert heights.min() == pytest.approx(2 * (main - post), abs=0.3e-3)
    tapped = deterministic_eye(params, bits, [centre], tap_weight=post)
    assert tapped.min() == pytest.approx(2 * main, abs=0.3e-3)


def test_deterministic_eye_rejects_bad_bits():
    params = synthetic_params()
    with pytest.raises(ValueError):
        deterministic_eye(params, [0, 1, 2] * 30, [400e-12])
    with pytest.raises(ValueError):
        deterministic_eye(params, [0, 1] * 10, [400e-12])


def test_eye_edges_known_width():
    for width in (21.0e-12, 12.0e-12):
        centre = 480.3e-12
        phases = np.arange(455e-12, 505e-12, 3.9e-12)
        heights = 0.1 * (1 - np.abs(phases - centre) / (width / 2))
        left, right = eye_edges(phases, heights)
        assert right - left == pytest.approx(width, abs=0.5e-12)
        assert left < centre < right


def test_eye_edges_worst_way_in_either_order():
    phases = np.linspace(450e-12, 510e-12, 16)
    wide = 0.1 * (1 - np.abs(phases - 480e-12) / 20e-12)
    narrow = 0.1 * (1 - np.abs(phases - 480e-12) / 10e-12)
    for table in (np.stack([wide, narrow], axis=1), np.stack([narrow, wide], axis=1)):
        left, right = eye_edges(phases, table)
        assert right - left == pytest.approx(20e-12, abs=0.5e-12)


def test_eye_edges_fail_on_bad_input():
    phases = np.linspace(450e-12, 510e-12, 16)
    heights = 0.1 * (1 - np.abs(phases - 480e-12) / 20e-12)
    with pytest.raises(ValueError):
        eye_edges(phases[::-1], heights[::-1])
    with pytest.raises(ValueError):
        eye_edges(phases[:2], heights[:2])
    with pytest.raises(ValueError):
        eye_edges(phases[5:10], heights[5:10] + 1.0)
    with pytest.raises(ValueError):
        eye_edges(phases, -np.abs(heights))


def long_tail():
    """A CTLE bit several UI long, so that every phase has cursors of many sizes."""
    t = np.arange(1200) * 1e-12
    return 0.1 * np.exp(-t / 300e-12) * (1 - np.exp(-t / 15e-12))


@pytest.mark.parametrize("tap", [0.004, -0.01])
def test_cut_rows_equal_the_whole_rows(tap):
    eye = StatEye(synthetic_params(main=0.05, noise_rms=0.5e-3, rj_rms=300e-15, shape=long_tail()))
    phases = eye.pulse.t_peak + 2e-12 * np.arange(-20, 21)
    voltages, whole, _ = eye._distributions(phases, tap)
    cut_voltages, cut, _ = eye._distributions(phases, tap, needed_v=0.01)
    assert 0 < cut.shape[1] < 0.6 * whole.shape[1]
    assert np.array_equal(cut, whole[:, :cut.shape[1]])
    assert np.array_equal(cut_voltages, voltages[:cut.shape[1]])
    assert cut_voltages[-1] > 0.01
    assert np.all(cut[:, -1] >= eye.target_ber)


def test_cursor_split_equals_whole_row_sums():
    eye = StatEye(synthetic_params(main=0.05, noise_rms=0.0, shape=long_tail()))
    phases = eye.pulse.t_peak + 2e-12 * np.arange(-20, 21)
    voltages, cdf, main = eye._distributions(phases, 0.0)

    offsets = np.arange(eye.first_offset, eye.last_offset + 1)
    isi = 0.5 * eye.pulse(phases[:, None] + offsets[None, offsets != 0] * UI)
    shifts = np.rint(isi / eye.voltage_step).astype(int)
    assert np.count_nonzero(shifts) > 5 * len(phases)
    for p in range(len(phases)):
        row = np.zeros(len(voltages))
        row[int(round((main[p] - voltages[0]) / eye.voltage_step))] = 1.0
        for k in np.abs(shifts[p]):
            if k:
                new = np.zeros(len(voltages))
                new[k:] += 0.5 * row[:-k]
                new[:-k] += 0.5 * row[k:]
                row = new
        assert np.array_equal(cdf[p], np.cumsum(row))
