import copy
import math

import numpy as np
import pytest

from model import cdr
from model.cdr_loop import votes
from model.lane_model import load_params
from model.stateye import StatEye
from test_model_params import EXAMPLE, STEP, UI, synthetic_params

JTOL_STEP = 1 / 1024


def symmetric_params():
    """Raised-cosine CTLE bit three UI wide: the eye centre lies at its middle plus half a window."""
    width = 3 * UI
    t = np.arange(int(round(width / STEP)) + 1) * STEP
    shape = 0.08 * (1 - np.cos(2 * np.pi * t / width)) / 2
    return synthetic_params(main=0.06, noise_rms=1e-3, shape=shape), 400e-12 + width / 2 + UI / 2


def test_pd_rule_matches_the_logic_twin():
    rng = np.random.default_rng(7)
    for _ in range(300):
        d = rng.integers(0, 2, 32)
        e = rng.integers(0, 2, 32)
        following, previous = (int(x) for x in rng.integers(0, 2, 2))
        expected = votes(cdr.pack(d), cdr.pack(e), following, previous)
        assert cdr.pd_votes(d, e, following, previous) == expected


def word(ones, errors=()):
    d = np.zeros(32, dtype=int)
    e = np.zeros(32, dtype=int)
    d[list(ones)] = 1
    e[list(errors)] = 1
    return d, e


def test_pd_votes_by_hand():
    # an isolated one: the old rule voted on it, this one does not
    d, e = word([5], [5])
    assert cdr.pd_votes(d, e, 0, 0) == (0, 0)
    # a run of three ones: bit 5 (0 before, 1 after) and bit 7 (1 before, 0 after) vote, bit 6 does not
    d, e = word([5, 6, 7], [7])
    assert cdr.pd_votes(d, e, 0, 0) == (2, 0)
    d, e = word([5, 6, 7], [5, 6])
    assert cdr.pd_votes(d, e, 0, 0) == (0, 2)
    # bit 0 takes the last word's d[31]; without it, bit 0 casts no vote
    d, e = word([0], [0])
    assert cdr.pd_votes(d, e, 0, 1) == (1, 0)
    assert cdr.pd_votes(d, e, 0, 0) == (0, 0)
    assert cdr.pd_votes(d, e, 0) == (0, 0)
    d, e = word([0])
    assert cdr.pd_votes(d, e, 0, 1) == (0, 1)
    # bit 31 takes the next word's d[0]
    d, e = word([31])
    assert cdr.pd_votes(d, e, 1, 0) == (1, 0)
    assert cdr.pd_votes(d, e, 0, 0) == (0, 0)


def test_pack_word_matches_pack():
    rng = np.random.default_rng(3)
    for _ in range(100):
        d = rng.integers(0, 2, 32).astype(np.uint8)
        assert cdr.pack_word(d) == cdr.pack(d)
    assert cdr.pack_word(np.array([1] + [0] * 31, dtype=np.uint8)) == 1
    assert cdr.pack_word(np.array([0] * 31 + [1], dtype=np.uint8)) == 1 << 31
    with pytest.raises(ValueError):
        cdr.pack_word(np.ones(16, dtype=np.uint8))


def test_adaptation_on_packed_words_matches_the_bit_loop():
    rng = np.random.default_rng(9)
    by_bits, by_words = cdr.SignSignAdapt(tap=30), cdr.SignSignAdapt(tap=30)
    for _ in range(400):
        d = rng.integers(0, 2, 32)
        e = (rng.random(32) < 0.3).astype(int)
        by_bits.update(d, e)
        by_words.update_words(cdr.pack(d), cdr.pack(e))
        assert (by_words.tap, by_words.level, by_words.tap_votes, by_words.level_votes, by_words.previous_d) == \
            (by_bits.tap, by_bits.level, by_bits.tap_votes, by_bits.level_votes, by_bits.previous_d)
    assert by_words.level < cdr.START_LEVEL

    # all ones after a zero: every sample raises the level, and all but the first the tap
    adapt = cdr.SignSignAdapt(threshold=1000)
    adapt.update_words(0xFFFFFFFF, 0xFFFFFFFF)
    assert (adapt.level_votes, adapt.tap_votes, adapt.previous_d) == (32, 30, 1)


def test_group_votes_follow_the_filter():
    # d 1011 after a d3 of 1: way 0 (1 before, 0 after) UP, way 2 (0 before, 1 after) UP, way 3 DN
    d, e = np.array([1, 0, 1, 1]), np.array([1, 0, 0, 0])
    assert cdr.group_votes(d, e, 0, previous=1) == (1, 0)
    # with e equal to d(n+1) on ways 0 and 2: DN on both sides of the filter, way 3 UP
    assert cdr.group_votes(d, np.array([0, 0, 1, 1]), 0, previous=1) == (0, 1)
    # a previous d3 of 0 leaves way 0 with equal neighbours, and the filter then passes nothing
    assert cdr.group_votes(d, e, 0, previous=0) == (0, 0)
    # the first group of a run has no d3 before it, so way 0 casts no vote
    assert cdr.group_votes(d, e, 0) == (0, 0)


def test_group_votes_take_the_previous_group_d3():
    # group 1's way 0 votes only because group 0 ends in 1
    e = np.array([0, 0, 0, 0] + [1, 0, 0, 0])
    assert cdr.group_votes(np.array([0, 0, 0, 1] + [1, 0, 1, 1]), e, 0) == (1, 0)
    assert cdr.group_votes(np.array([0, 0, 0, 0] + [1, 0, 1, 1]), e, 0) == (0, 0)
    # old rule: the isolated ones of 1010 voted UP on ways 0 and 2; here none has unequal neighbours
    assert cdr.group_votes(np.array([1, 0, 1, 0]), np.array([1, 0, 1, 0]), 0, previous=0) == (0, 0)


def test_symmetric_pulse_eye_centre():
    params, centre = symmetric_params()
    eye = StatEye(params)
    assert eye.evaluate().best_phase_s == pytest.approx(centre, abs=0.5e-12)
    cursors = eye.cursors(centre)
    assert cursors[-1] == pytest.approx(cursors[1], abs=0.05e-3)
    assert cursors[1] > 0.1 * cursors[0]


def test_cdr_locks_to_the_centre_of_a_symmetric_pulse():
    params, centre = symmetric_params()
    eye = StatEye(params)
    weights = cdr.choose_weights(params, eye, adapt_tap=False)
    assert weights["pd_up_weight"] > weights["pd_dn_weight"]
    registers = {"pd_up_weight": weights["pd_up_weight"], "pd_dn_weight": weights["pd_dn_weight"]}
    lock, _ = cdr.cold_start_lock(params, registers, words=4000, eye=eye, adapt_tap=False)
    assert lock.eye_centre_s == pytest.approx(centre, abs=0.5e-12)
    assert abs(lock.lock_phase_s - centre) <= 3e-12
    assert abs(lock.drift_s) <= 1e-12


@pytest.mark.xfail(strict=True, reason="listed miss: with votes only where d(n-1) differs from d(n+1), "
                   "equal weights of 8 lock 1.2 ps early of the eye centre on the example, with the tap "
                   "at its top code 63")
def test_equal_weights_miss_the_eye_centre_on_a_causal_pulse():
    # h-1 > 0 across the eye, so equal weights never balance at its centre
    params = load_params(EXAMPLE)
    eye = StatEye(params)
    lock, _ = cdr.cold_start_lock(params, {"pd_up_weight": 8, "pd_dn_weight": 8}, words=3000,
                                  eye=eye)
    assert abs(lock.error_s) > 5e-12


@pytest.fixture(scope="module")
def locked_example():
    params = load_params(EXAMPLE)
    eye = StatEye(params)
    lock, locked = cdr.cold_start_lock(params, {"pd_up_weight": 13, "pd_dn_weight": 7},
                                       words=3000, eye=eye, cp_up=4, cp_dn=1)
    return params, eye, lock, locked, eye.evaluate(tap_weight=cdr.tap_weight_of(params, lock.tap))


@pytest.mark.xfail(strict=True, reason="listed miss: with votes only where d(n-1) differs from d(n+1) "
                   "the example's tolerance with the assist off is 0.603 UIpp against twice the nearer "
                   "margin, 0.535, so the digital loop follows part of the 40 MHz jitter")
def test_jitter_tolerance_without_assist_is_twice_the_early_margin(locked_example):
    # The digital loop hardly follows 40 MHz, so the jitter's peak may reach the nearer eye edge.
    params, eye, lock, locked, result = locked_example
    nearer = min(lock.lock_phase_s - result.edges_s[0], result.edges_s[1] - lock.lock_phase_s)
    expected = 2 * nearer / params["ui_s"]
    assert cdr.jitter_tolerance(locked, result, eye) == pytest.approx(expected, abs=0.03)


@pytest.mark.xfail(strict=True, reason="listed miss: on the example the assist adds no jitter "
                   "tolerance at 40 MHz, because the PD votes carry almost no phase information "
                   "on the early side of the eye, where the tolerance is lost")
def test_jitter_tolerance_rises_with_assist_gain(locked_example):
    params, eye, lock, locked, result = locked_example
    tolerances = [cdr.jitter_tolerance(locked, result, eye)]
    for kp in (0b0011, 0b1111):
        assisted = copy.deepcopy(locked)
        assisted.set_assist(True, kp)
        assisted.run(500)
        tolerances.append(cdr.jitter_tolerance(assisted, result, eye))
    assert all(b >= a - 2 * JTOL_STEP for a, b in zip(tolerances, tolerances[1:])), tolerances
    assert tolerances[-1] > tolerances[0]


@pytest.mark.xfail(strict=True, reason="listed miss: with votes only where d(n-1) differs from d(n+1), "
                   "equal weights of 8 lock within the bound on the example (1.2 ps early)")
def test_choose_weights_refuses_pairs_that_miss_the_lock_bound():
    # equal weights lock far early on the causal example, so no pair is left
    params = load_params(EXAMPLE)
    chosen = cdr.choose_weights(params, StatEye(params), candidates=((8, 8),))
    assert chosen["pd_up_weight"] == 0
    assert math.isnan(chosen["scores"][(8, 8)])
    with pytest.raises(RuntimeError):
        cdr.corner_figures(params, eye=StatEye(params), weights=chosen)


def test_choose_weights_refuses_a_pair_that_locks_late():
    # UP 15 against DN 1 locks about 5 ps late on the example, so no pair is left
    params = load_params(EXAMPLE)
    chosen = cdr.choose_weights(params, StatEye(params), candidates=((15, 1),))
    assert chosen["pd_up_weight"] == 0
    assert math.isnan(chosen["scores"][(15, 1)])
    with pytest.raises(RuntimeError):
        cdr.corner_figures(params, eye=StatEye(params), weights=chosen)


@pytest.mark.parametrize("order", [0, 1])
def test_common_weights_take_the_best_worst_corner(order):
    corners = [{(4, 2): -15.0, (6, 2): -9.0, (5, 3): -20.0},
               {(4, 2): -12.0, (6, 2): -20.0, (5, 3): -8.0}]
    if order:
        corners = corners[::-1]
    up, down, scores = cdr.common_weights(corners)
    assert (up, down) == (4, 2)
    assert sorted(scores) == [-15.0, -12.0]


def test_common_weights_skip_a_pair_without_lock():
    corners = [{(4, 2): -15.0, (6, 2): -20.0}, {(4, 2): -14.0, (6, 2): math.nan}]
    assert cdr.common_weights(corners)[:2] == (4, 2)
    with pytest.raises(RuntimeError):
        cdr.common_weights([{(4, 2): math.nan}, {(4, 2): -14.0}])


@pytest.mark.parametrize("zero", [0.3, 4.3, 4.7, 11.6])
def test_centred_pump_finds_the_sign_change(monkeypatch, zero):
    # vctrl rises along the pairs; the pair nearest zero wins
    pairs = cdr.CP_CANDIDATES
    monkeypatch.setattr(cdr, "pump_share", lambda locked, up, down, words: pairs.index((up, down)) - zero)
    up, down, share = cdr.centred_pump(None)
    assert pairs.index((up, down)) == round(zero)
    assert abs(share) <= 0.5


def test_centred_pump_at_either_end(monkeypatch):
    pairs = cdr.CP_CANDIDATES
    monkeypatch.setattr(cdr, "pump_share", lambda locked, up, down, words: 0.1 + pairs.index((up, down)))
    assert cdr.centred_pump(None)[:2] == pairs[0]
    monkeypatch.setattr(cdr, "pump_share", lambda locked, up, down, words: pairs.index((up, down)) - 40)
    assert cdr.centred_pump(None)[:2] == pairs[-1]


def test_sign_sign_votes_by_hand():
    adapt = cdr.SignSignAdapt(tap=10, level=20, threshold=4)
    # UIs with d = 1: e low, high, low; e equals the d before at all three
    adapt.update([1, 1, 0, 1], [0, 1, 1, 0])
    assert (adapt.level_votes, adapt.tap_votes, adapt.previous_d) == (-1, 3, 1)
    adapt.update([1, 1, 1, 1], [1, 1, 1, 1])
    assert (adapt.tap, adapt.tap_votes, adapt.level, adapt.level_votes) == (11, 0, 20, 3)
    adapt.update([1], [1])
    assert (adapt.level, adapt.level_votes, adapt.tap_votes) == (21, 0, 1)

    falling = cdr.SignSignAdapt(tap=10, level=20, threshold=4)
    falling.update([1, 1, 1, 1], [0, 0, 0, 0])
    assert (falling.level, falling.level_votes, falling.tap_votes) == (19, 0, -2)


def test_sign_sign_votes_match_the_vector_rule():
    rng = np.random.default_rng(5)
    adapt = cdr.SignSignAdapt(threshold=10 ** 6)
    previous, level, tap = 0, 0, 0
    for _ in range(50):
        d = rng.integers(0, 2, 32)
        e = rng.integers(0, 2, 32)
        before = np.concatenate([[previous], d[:-1]])
        ones = d == 1
        level += int((2 * e[ones] - 1).sum())
        tap += int(np.where(e[ones] == before[ones], 1, -1).sum())
        previous = int(d[-1])
        adapt.update(d.astype(np.uint8), e.astype(np.uint8))
        assert (adapt.level_votes, adapt.tap_votes, adapt.previous_d) == (level, tap, previous)


# PD characteristic and its reversal

def stepped(early, late, size=100):
    """Votes that restore the loop from -early to +late UI and push it away beyond."""
    def characteristic(offset):
        restoring = -early < offset < late
        net = -size * np.sign(offset) if restoring else size * np.sign(offset)
        return max(net, 0) + 10, max(-net, 0) + 10
    return characteristic


@pytest.mark.parametrize("early, late", [(0.2, 0.4), (0.4, 0.2)])
def test_reversal_takes_the_nearer_side(early, late):
    figure, sides = cdr.reversal_offset(stepped(early, late))
    assert figure == pytest.approx(0.2, abs=0.004)
    assert sides == pytest.approx((early, late), abs=0.004)


def test_reversal_of_a_smooth_characteristic():
    # net vote -sin(pi x / 0.3): a zero at lock and reversals at -0.3 and +0.3 UI
    def characteristic(offset):
        net = -1000 * math.sin(math.pi * offset / 0.3)
        return max(net, 0) + 1, max(-net, 0) + 1
    figure, sides = cdr.reversal_offset(characteristic)
    assert figure == pytest.approx(0.3, abs=0.004)
    assert sides == pytest.approx((0.3, 0.3), abs=0.004)


def test_reversal_limits():
    # restoring over the whole scan reads the limit; a swapped sign reverses at once
    assert cdr.reversal_offset(stepped(1.0, 1.0)) == (0.5, (0.5, 0.5))
    figure, _ = cdr.reversal_offset(lambda x: stepped(1.0, 1.0)(x)[::-1])
    assert figure < 0.01


@pytest.mark.parametrize("answer", [(math.nan, 3), (3, math.inf), (0, 0), (-1, 4), None, (1, 2, 3), ("a", 1)])
def test_reversal_refuses_garbled_votes(answer):
    with pytest.raises(cdr.ReversalError):
        cdr.reversal_offset(lambda offset: answer)


def test_reversal_refuses_a_bad_scan():
    with pytest.raises(cdr.ReversalError):
        cdr.reversal_offset(stepped(0.2, 0.4), step=0)
    with pytest.raises(cdr.ReversalError):
        cdr.reversal_offset(stepped(0.2, 0.4), step=0.6, limit=0.5)


def fake_held(digital, pump):
    def held_votes(lane, lock_phase_s, offset, words):
        return {"digital": digital(offset), "pump": pump(offset)}
    return held_votes


WEIGHTS = {"pd_up_weight": 4, "pd_dn_weight": 2, "cp_up": 7, "cp_dn": 2}


@pytest.mark.parametrize("swap", [False, True])
def test_pd_reversal_takes_the_worse_pd(monkeypatch, swap):
    digital, pump = stepped(0.45, 0.3), stepped(0.4, 0.15)
    if swap:
        digital, pump = pump, digital
    monkeypatch.setattr(cdr, "held_votes", fake_held(digital, pump))
    figure, sides = cdr.pd_reversal(None, 0.0, WEIGHTS)
    assert figure == pytest.approx(0.15, abs=0.004)
    assert sides["pump" if not swap else "digital"] == pytest.approx((0.4, 0.15), abs=0.004)


def test_pd_reversal_weighs_the_votes(monkeypatch):
    # Raw counts that balance at lock only under the given weights (4/2 and 7/2): they restore over
    # the whole scan, while 2/4 votes DN on the early side at once.
    def digital(offset):
        return 50 - 100 * offset, 100 + 100 * offset

    def pump(offset):
        return 20 - 40 * offset, 70 + 70 * offset
    monkeypatch.setattr(cdr, "held_votes", fake_held(digital, pump))
    assert cdr.pd_reversal(None, 0.0, WEIGHTS)[0] == 0.5
    swapped = dict(WEIGHTS, pd_up_weight=2, pd_dn_weight=4)
    figure, sides = cdr.pd_reversal(None, 0.0, swapped)
    assert figure < 0.01 and sides["digital"][0] < 0.01 and sides["pump"] == (0.5, 0.5)
    with pytest.raises(cdr.ReversalError):
        cdr.pd_reversal(None, 0.0, dict(WEIGHTS, cp_dn=0))


def test_held_votes_refuse_an_assist_or_a_broken_group(locked_example):
    _, _, lock, locked, _ = locked_example
    lane = copy.deepcopy(locked.lane)
    lane.run(2)
    with pytest.raises(cdr.ReversalError):
        cdr.held_votes(lane, lock.lock_phase_s, 0.1, words=10)
    lane = copy.deepcopy(locked.lane)
    lane.set_controls({"assist_en": 1})
    with pytest.raises(cdr.ReversalError):
        cdr.held_votes(lane, lock.lock_phase_s, 0.1, words=10)


def test_held_votes_restore_on_either_side(locked_example):
    _, _, lock, locked, _ = locked_example
    early = cdr.held_votes(locked.lane, lock.lock_phase_s, -0.15, words=200)
    late = cdr.held_votes(locked.lane, lock.lock_phase_s, 0.15, words=200)
    for name in ("digital", "pump"):
        assert early[name][0] > 2 * early[name][1]
        assert late[name][1] > 2 * late[name][0]
    # a quarter of the samples vote on PRBS7 (d = 1 and unequal neighbours)
    total = sum(late["digital"])
    assert 0.2 * 200 * 32 < total < 0.3 * 200 * 32


def test_pd_keeps_its_sign_over_a_third_of_a_ui(locked_example):
    # the digital PD and the pump's group vote, weighted as the example's lock, at most 0.35 UI from lock
    params, eye, lock, locked, result = locked_example
    figure, sides = cdr.pd_reversal(locked.lane, lock.lock_phase_s,
                                    {"pd_up_weight": 13, "pd_dn_weight": 7, "cp_up": 4, "cp_dn": 1})
    assert figure > 0.35, sides
