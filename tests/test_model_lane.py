import itertools

import numpy as np
import pytest
from scipy.special import ndtr

from model.lane_model import LaneModel, load_params
from model.stateye import StatEye
from test_model_params import EXAMPLE, UI, synthetic_params


def centre_code(params):
    """Code whose sampling phase lies nearest the statistical eye's centre."""
    centre = StatEye(params).evaluate().best_phase_s
    lane = LaneModel(params)
    distance = []
    for code in range(128):
        lane.set_controls({"pi_code_i": code})
        distance.append(abs(lane.sampling_phase_s - centre))
    return int(np.argmin(distance)), centre


def test_clean_lane_makes_no_errors_at_the_eye_centre():
    params = synthetic_params(main=0.05, post=0.02, noise_rms=1e-3)
    code, centre = centre_code(params)
    lane = LaneModel(params)
    lane.set_controls({"pi_code_i": code, "tap": 20, "level": 25})
    lane.run(64)
    d, e = lane.run(2000)
    assert np.array_equal(d, lane.sent_bits)
    assert abs(lane.sampling_phase_s - centre) <= UI / 64


def test_tap_sign_in_the_lane():
    # h1 = 30 mV against 50 mV: the right tap cancels it, the wrong sign doubles it.
    params = synthetic_params(main=0.05, post=0.03, noise_rms=1e-3)
    params["summer"]["tap_v_per_code"] = -1e-3
    code, _ = centre_code(params)
    lane = LaneModel(params)
    lane.set_controls({"pi_code_i": code, "tap": 30})
    lane.run(64)
    d, _ = lane.run(2000)
    assert (d != lane.sent_bits).sum() > 100
    params["summer"]["tap_v_per_code"] = 1e-3
    lane = LaneModel(params)
    lane.set_controls({"pi_code_i": code, "tap": 30})
    lane.run(64)
    d, _ = lane.run(2000)
    assert np.array_equal(d, lane.sent_bits)


def test_level_reads_the_main_cursor():
    params = synthetic_params(main=0.05, noise_rms=1e-3)
    code, _ = centre_code(params)
    lane = LaneModel(params)
    for level, expected in ((20, 1.0), (30, 0.0)):
        lane.set_controls({"pi_code_i": code, "level": level})
        d, e = lane.run(2000)
        assert e[d == 1].mean() == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_cal_sees_offset_and_noise_only(offset):
    sigma = 2e-3
    params = synthetic_params(main=0.05, noise_rms=sigma, offsets_d=(offset, 0.0, 0.0, 0.0))
    lane = LaneModel(params)
    lane.set_controls({"cal": 1})
    d, _ = lane.run(40000)
    density = d.reshape(-1, 4).mean(axis=0)
    assert density[0] == pytest.approx(ndtr(offset / sigma), abs=0.01)
    assert density[1] == pytest.approx(0.5, abs=0.02)
    # a positive code lowers the threshold, so the trim that nulls the offset has the other sign
    trim = int(round(-offset / params["slicer"]["trim_step_v"]))
    lane.set_controls({"trim_d": [trim, 0, 0, 0]})
    d, _ = lane.run(40000)
    assert d.reshape(-1, 4).mean(axis=0)[0] == pytest.approx(0.5, abs=0.02)
    lane.add_offset("d", 0, offset)
    d, _ = lane.run(40000)
    assert d.reshape(-1, 4).mean(axis=0)[0] == pytest.approx(ndtr(offset / sigma), abs=0.01)


@pytest.mark.parametrize("value", [0, 1])
def test_forced_data(value):
    lane = LaneModel(load_params(EXAMPLE))
    lane.set_controls({"pi_code_i": 16, "level": 50})
    lane.force_data(value)
    lane.run(64)
    d, _ = lane.run(256)
    assert np.all(d == value)
    lane.force_data(None)
    lane.run(64)
    d, _ = lane.run(256)
    assert 0.3 < d.mean() < 0.7


def test_phase_step_frequency_offset_and_code_wrap():
    lane = LaneModel(load_params(EXAMPLE))
    lane.set_controls({"pi_code_i": 16})
    lane.run(32)
    before = lane.sampling_phase_s
    lane.phase_step(5e-12)
    assert lane.sampling_phase_s - before == pytest.approx(5e-12, abs=1e-15)
    lane.frequency_offset(-100)
    lane.run(3200)
    drift = lane.sampling_phase_s - before - 5e-12
    assert drift == pytest.approx(100e-6 * UI * 3200, abs=1e-15)

    lane = LaneModel(load_params(EXAMPLE))
    phases = []
    for code in itertools.chain(range(120, 128), range(0, 8)):
        lane.set_controls({"pi_code_i": code})
        lane.run(4)
        phases.append(lane.base_phase_s)
    steps = np.diff(phases)
    assert np.all(steps > 1.5e-12) and np.all(steps < 2.5e-12)


def test_assist_moves_sampling_later_when_early():
    params = load_params(EXAMPLE)
    lane = LaneModel(params)
    centre = StatEye(params).evaluate().best_phase_s
    # sample 12 ps early: the UP-weighted votes must pull the assist later
    lane.set_controls({"pi_code_i": 0})
    code = min(range(128), key=lambda c: abs(_phase(lane, c) - (centre - 12e-12)))
    lane.set_controls({"pi_code_i": code, "level": 50, "assist_en": 1, "kp": 15,
                       "cp_up": 7, "cp_dn": 1})
    lane.run(4000)
    assert lane.assist_phase_s > 1e-12
    assert lane.assist_phase_s <= 0.5 * params["assist"]["range_s"] + 1e-15
    lane.set_controls({"assist_en": 0})
    lane.run(8)
    assert lane.assist_phase_s == 0.0


def _phase(lane, code):
    lane.set_controls({"pi_code_i": code})
    return lane.sampling_phase_s


def test_calls_of_eight_and_thirty_two_agree_on_errors():
    params = load_params(EXAMPLE)
    results = []
    for size in (8, 32):
        lane = LaneModel(params, seed=5)
        lane.set_controls({"pi_code_i": 16, "level": 50, "assist_en": 1, "kp": 15})
        errors = 0
        for _ in range(4096 // size):
            d, _ = lane.run(size)
            errors += int((d != lane.sent_bits).sum())
        results.append(errors)
        assert len(lane.sent_bits) == size
    assert results == [0, 0]


def test_eye_centre_follows_the_tap():
    params = synthetic_params(main=0.05, post=0.01, noise_rms=1e-3)
    lane = LaneModel(params)
    eye = StatEye(params)
    assert lane.eye_centre_phase_s == pytest.approx(eye.best_phase(tap_weight=0.0), abs=1e-15)
    lane.set_controls({"tap": 10})
    assert lane.eye_centre_phase_s == pytest.approx(eye.best_phase(tap_weight=0.01), abs=1e-15)


def test_error_count_agrees_with_the_statistical_eye():
    # Q(2.5) = 6.2e-3: about 250 errors in 40000 bits
    params = synthetic_params(main=0.05, noise_rms=0.02)
    code, _ = centre_code(params)
    lane = LaneModel(params, seed=11)
    lane.set_controls({"pi_code_i": code})
    d, _ = lane.run(40000)
    measured = (d != lane.sent_bits).mean()
    eye = StatEye(params)
    result = eye.evaluate()
    phases = lane.last_phase_s.reshape(-1, 4)
    expected = 10 ** eye.ber_log10_over(result, [phases[:, w] for w in range(4)])
    assert expected == pytest.approx(ndtr(-2.5), rel=0.1)
    assert measured == pytest.approx(expected, rel=0.2)


def test_clock_offset_moves_every_code_alike():
    params = load_params(EXAMPLE)
    plain = LaneModel(params)
    shifted = LaneModel(dict(params, clock_offset_s=10e-12))
    for code in (0, 40, 100):
        plain.set_controls({"pi_code_i": code})
        shifted.set_controls({"pi_code_i": code})
        assert shifted.base_phase_s - plain.base_phase_s == pytest.approx(10e-12, abs=1e-18)
    with pytest.raises(ValueError):
        LaneModel(dict(params, clock_offset_s="late"))


def test_positive_trim_raises_ones_density():
    params = synthetic_params(main=0.05, noise_rms=2e-3)
    lane = LaneModel(params)
    lane.set_controls({"cal": 1, "trim_d": [3, -3, 0, 0]})
    density = lane.run(40000)[0].reshape(-1, 4).mean(axis=0)
    assert density[0] > 0.9 and density[1] < 0.1


def test_kernel_moves_the_pulse_as_the_window_would():
    from model.lane_model import SummerPulse
    params = synthetic_params(main=0.05)
    window = params["summer"]["window_s"]
    plain = SummerPulse(params)
    # a flat kernel over the window gives the plain pulse, and the same kernel 10 ps later a later pulse
    dt = 0.5e-12
    count = int(round(window / dt))
    flat = dict(params, summer=dict(params["summer"], kernel_t0_s=dt / 2, kernel_dt_s=dt, kernel=[1 / count] * count))
    kernelled = SummerPulse(flat)
    assert kernelled.t_peak == pytest.approx(plain.t_peak, abs=1e-12)
    assert kernelled.q.max() == pytest.approx(plain.q.max(), rel=0.02)
    later = dict(flat, summer=dict(flat["summer"], kernel_t0_s=dt / 2 + 10e-12))
    assert SummerPulse(later).t_peak == pytest.approx(plain.t_peak - 10e-12, abs=1e-12)


def test_pulse_rows_match_the_pulse():
    from model.lane_model import SummerPulse
    pulse = SummerPulse(load_params(EXAMPLE))
    rng = np.random.default_rng(2)
    t = pulse.t_peak + rng.uniform(-0.5, 0.5, 32)[:, None] * UI + np.arange(-8, 46)[None, :] * UI
    rows = pulse.rows(t)
    assert rows.shape == t.shape and rows.flags.c_contiguous
    np.testing.assert_allclose(rows, pulse(t), rtol=0, atol=1e-12)
    assert rows[:, 8].min() > 0.5 * pulse.q.max()


class LoggedCharges(dict):
    """The assist's charge schedule, keeping every charge put on it."""

    def __init__(self):
        super().__init__()
        self.added = {}

    def __setitem__(self, key, value):
        self.added[key] = value
        super().__setitem__(key, value)


def pump_charges(params, off_calls, chunks):
    """Charges that the lane puts on its schedule after the switch-on, and the stream's d and e."""
    lane = LaneModel(params)
    lane.set_controls({"pi_code_i": 118, "tap": 1, "level": 50, "kp": 15, "cp_up": 7, "cp_dn": 2})
    d_all, e_all = [], []
    # two calls or more with the assist off, so the later ones keep only their part group
    for ui in off_calls:
        d, e = lane.run(ui)
        d_all += list(d)
        e_all += list(e)
    lane.charges = LoggedCharges()
    lane.set_controls({"assist_en": 1})
    for ui in chunks:
        d, e = lane.run(ui)
        d_all += list(d)
        e_all += list(e)
    return lane, np.array(d_all), np.array(e_all)


@pytest.mark.parametrize("chunks", [(29, 64, 3, 50, 1, 96), (32,) * 8, (5, 7, 120)])
def test_pump_votes_follow_the_group_rule_across_calls(chunks):
    # Every group from the one that holds the last bit before the switch-on votes by the rule on the
    # whole stream, with way 0 taking the d3 of the group before, across calls and the switch.
    from model.pd_rule import filtered, run_votes
    params = load_params(EXAMPLE)
    step = params["assist"]["vctrl_step_per_vote_v"] / 7
    seen = 0
    # the last call off ends inside a group, on its last bit, or lies within one group
    for off_calls in [(13, k) for k in range(3, 67, 3)] + [(4 * m, k) for m in range(3, 24) for k in (1, 4)] \
            + [(15, 1, 2)]:
        lane, d_all, e_all = pump_charges(params, off_calls, chunks)
        groups = (len(d_all) - 1) // 4
        up, down = run_votes(d_all[:groups * 4], e_all[:groups * 4], None, d_all[groups * 4])
        up_group, down_group = filtered(up.reshape(-1, 4), down.reshape(-1, 4))
        expected = {g + 1 + lane.latency_groups: step * (7 * int(up_group[g]) - 2 * int(down_group[g]))
                    for g in range((sum(off_calls) - 1) // 4, groups)}
        expected = {land: charge for land, charge in expected.items() if charge}
        assert lane.charges.added.keys() == expected.keys(), off_calls
        for land, charge in expected.items():
            assert lane.charges.added[land] == pytest.approx(charge, rel=1e-12)
        seen += len(expected)
    assert seen > 50
