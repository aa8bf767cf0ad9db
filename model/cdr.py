"""Time-step CDR around the lane model: lock, adaptation and jitter tolerance."""

import collections
import copy
import math
from dataclasses import dataclass

import numpy as np

from model.lane_model import CODES, QUADRATURE_OFFSET, WAYS, LaneModel
from model.pd_rule import filtered, run_votes
from model.stateye import TARGET_BER, StatEye

WORD_BITS = 32
CODE_LIMIT = 63
CP_WEIGHT_LIMIT = 7
BIT_WEIGHTS = 1 << np.arange(WORD_BITS, dtype=np.int64)

# sign-sign adaptation as the logic's reset values: net votes that move a code, first level
ADAPT_THRESHOLD = 16
START_LEVEL = 20
JTOL_FREQUENCY = 40e6

# PD weight pairs tried by choose_weights, the gt_cdr reset pair first (it wins a tie)
PD_CANDIDATES = ((4, 2), (6, 2), (5, 2), (5, 3), (4, 3))
# pump pairs from the strongest UP to the strongest DN charge, one weight at full scale
CP_CANDIDATES = tuple((CP_WEIGHT_LIMIT, k) for k in range(1, CP_WEIGHT_LIMIT + 1)) + \
    tuple((k, CP_WEIGHT_LIMIT) for k in range(CP_WEIGHT_LIMIT - 1, 0, -1))
LOCK_ERROR_LIMIT = 2e-12
PROBE_UIPP = (0.3, 0.4, 0.5)
SCAN_WORDS = 3000
CP_SCAN_WORDS = 400
# the deserialiser hands a word to the loop about one word clock after its last bit
DESERIALISER_WORDS = 1
# PD characteristic: coarse step and end of the scan either side of lock (UI), bisections of a
# reversal, words a point, and groups run after each phase move before counting
REVERSAL_STEP_UI = 0.05
REVERSAL_LIMIT_UI = 0.5
REVERSAL_BISECTIONS = 3
REVERSAL_WORDS = 1000
REVERSAL_SETTLE_GROUPS = 2


def default_loop_class():
    from model.cdr_loop import CdrLoop
    return CdrLoop


def pack(bits):
    return int(np.dot(np.asarray(bits, dtype=np.int64), BIT_WEIGHTS))


def pack_word(bits):
    """pack() for a word of exactly WORD_BITS zeros and ones, as a uint8 array."""
    if len(bits) != WORD_BITS:
        raise ValueError("a word has %d bits, got %d" % (WORD_BITS, len(bits)))
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def pd_votes(d, e, following, previous=None):
    """UP and DN counts of the pattern rule on one word.

    following is the next word's d[0] and previous the last word's d[31]. Without previous, bit 0
    casts no vote, as at the start of a run.
    """
    up, down = run_votes(d, e, previous, following)
    return int(up.sum()), int(down.sum())


def group_votes(d, e, following, previous=None):
    """UP and DN group counts after the misinformation filter, groups of four from bit 0.

    Way 0 of each group takes the previous group's d3 as d(n-1), and the first group takes previous.
    Without previous, the first group's way 0 casts no vote: the pump's first group after reset has
    no d3 before it.
    """
    up, down = run_votes(d, e, previous, following)
    up_group, down_group = filtered(up.reshape(-1, WAYS), down.reshape(-1, WAYS))
    return int(up_group.sum()), int(down_group.sum())


class SignSignAdapt:
    """Sign-sign LMS of the DFE tap and the error level on samples with d = 1.

    The level rises when e = 1. The tap rises when e agrees with the previous decision, since a
    positive h1 left over then pushes the sample the way the previous bit went.
    """

    def __init__(self, tap=0, level=START_LEVEL, threshold=ADAPT_THRESHOLD, tap_enable=True):
        self.tap = tap
        self.tap_enable = tap_enable
        self.level = level
        self.threshold = threshold
        self.tap_votes = 0
        self.level_votes = 0
        self.previous_d = 0

    def update(self, d, e):
        level_votes = tap_votes = 0
        previous = self.previous_d
        for bit, error in zip(np.asarray(d).tolist(), np.asarray(e).tolist()):
            if bit == 1:
                level_votes += 2 * error - 1
                tap_votes += 1 if error == previous else -1
            previous = bit
        self.previous_d = int(previous)
        self._count(level_votes, tap_votes)

    def update_words(self, d_word, e_word, bits=WORD_BITS):
        """update() on d and e packed bit 0 first, as pack() gives them."""
        mask = (1 << bits) - 1
        ones = d_word.bit_count()
        previous = ((d_word << 1) | self.previous_d) & mask
        self.previous_d = (d_word >> (bits - 1)) & 1
        self._count(2 * (d_word & e_word).bit_count() - ones,
                    2 * (d_word & ~(e_word ^ previous) & mask).bit_count() - ones)

    def _count(self, level_votes, tap_votes):
        self.level_votes += level_votes
        self.tap_votes += tap_votes
        if abs(self.level_votes) >= self.threshold:
            self.level = min(max(self.level + int(np.sign(self.level_votes)), 0), CODE_LIMIT)
            self.level_votes = 0
        if self.tap_enable and abs(self.tap_votes) >= self.threshold:
            self.tap = min(max(self.tap + int(np.sign(self.tap_votes)), 0), CODE_LIMIT)
            self.tap_votes = 0


def phase_table_inverted(params):
    """True when a higher code moves the sampling instant earlier."""
    delay = np.asarray(params["pi"]["delay_s"], dtype=float)
    ui = params["ui_s"]
    steps = (np.diff(np.concatenate([delay, [delay[0] + WAYS * ui]])) + 2 * ui) % (WAYS * ui) - 2 * ui
    return bool(steps.mean() < 0)


class TimeStepCdr:
    """The logic's CDR loop (its bit-exact twin) closed around the lane model, one word a step.

    The twin's own pipeline holds the loop's LATENCY_WORDS; a code it presents after word w is
    in force from word w + 1 + DESERIALISER_WORDS.
    """

    def __init__(self, params, registers, seed=1, assist=False, kp=0b1111, cp_up=7, cp_dn=7,
                 tap=0, level=START_LEVEL, adapt=True, adapt_tap=True, loop_class=None):
        loop_class = loop_class or default_loop_class()
        registers = dict(registers)
        registers.setdefault("cdr_invert", int(phase_table_inverted(params)))
        self.loop = loop_class(**registers)
        self.latency_words = int(loop_class.LATENCY_WORDS) + DESERIALISER_WORDS
        self.lane = LaneModel(params, seed=seed)
        self.adapt = SignSignAdapt(tap=tap, level=level, tap_enable=adapt_tap) if adapt else None
        self.tap = tap
        self.level = level
        start = int(getattr(self.loop, "code", 0)) % CODES
        self.pending = collections.deque([start] * DESERIALISER_WORDS)
        self.code = start
        self.words = 0
        self.lane.set_controls({
            "pi_code_i": start, "pi_code_q": (start + QUADRATURE_OFFSET) % CODES,
            "tap": tap, "level": level, "kp": kp, "assist_en": int(assist),
            "cp_up": cp_up, "cp_dn": cp_dn})

    def set_assist(self, on, kp=None):
        controls = {"assist_en": int(on)}
        if kp is not None:
            controls["kp"] = kp
        self.lane.set_controls(controls)

    def step(self):
        d, e = self.lane.run(WORD_BITS)
        d_word, e_word = pack_word(d), pack_word(e)
        presented = self.loop.step(d_word, e_word)
        self.pending.append(int(presented) % CODES)
        self.code = self.pending.popleft()
        controls = {"pi_code_i": self.code, "pi_code_q": (self.code + QUADRATURE_OFFSET) % CODES}
        if self.adapt is not None:
            self.adapt.update_words(d_word, e_word)
            self.tap, self.level = self.adapt.tap, self.adapt.level
            controls.update(tap=self.tap, level=self.level)
        self.lane.set_controls(controls)
        self.words += 1
        return d, e

    def run(self, words):
        """Steps words; returns code, way-0 sampling phase, tap and level after every word."""
        trace = np.zeros((words, 4))
        for w in range(words):
            self.step()
            trace[w] = (self.code, self.lane.sampling_phase_s, self.tap, self.level)
        return trace


@dataclass
class LockResult:
    lock_code: int
    lock_phase_s: float
    eye_centre_s: float
    error_s: float
    drift_s: float
    tap: int
    level: int
    words: int


def circular_mode(codes):
    values, counts = np.unique(np.asarray(codes, dtype=int) % CODES, return_counts=True)
    return int(values[np.argmax(counts)])


def cold_start_lock(params, registers, words=31250, seed=1, eye=None, loop_class=None,
                    assist=False, cp_up=7, cp_dn=7, kp=0b1111, adapt_tap=True):
    """Lock from reset with tap and level adapting; figures over the second half."""
    cdr = TimeStepCdr(params, registers, seed=seed, assist=assist, cp_up=cp_up, cp_dn=cp_dn,
                      kp=kp, loop_class=loop_class, adapt_tap=adapt_tap)
    trace = cdr.run(words)
    half = trace[words // 2:]
    quarter = len(half) // 2
    eye = eye or StatEye(params)
    tap_weight = tap_weight_of(params, cdr.tap)
    centre = eye.evaluate(tap_weight=tap_weight).best_phase_s
    phase = float(half[:, 1].mean())
    result = LockResult(
        lock_code=circular_mode(half[:, 0]), lock_phase_s=phase, eye_centre_s=centre,
        error_s=phase - centre, drift_s=float(half[quarter:, 1].mean() - half[:quarter, 1].mean()),
        tap=cdr.tap, level=cdr.level, words=words)
    return result, cdr


def tap_weight_of(params, tap):
    summer = params["summer"]
    return summer["tap_offset_v"] + summer["tap_v_per_code"] * tap


def probe_score(locked, eye_result, eye, amplitudes=PROBE_UIPP, frequency=JTOL_FREQUENCY):
    """Mean log10 of the estimated BER over probe jitter amplitudes at 40 MHz, one start each."""
    return float(np.mean([tracked_ber_log10(locked, eye_result, eye, a, frequency, starts=1)
                          for a in amplitudes]))


def pump_share(locked, cp_up, cp_dn, words=CP_SCAN_WORDS):
    """Mean vctrl as a share of its limit over the second half of words with the assist on."""
    assisted = copy.deepcopy(locked)
    assisted.lane.set_controls({"cp_up": cp_up, "cp_dn": cp_dn})
    assisted.set_assist(True, kp=0b1111)
    share = []
    for w in range(words):
        assisted.step()
        if w >= words // 2:
            share.append(assisted.lane.vctrl / assisted.lane.vctrl_limit)
    return float(np.mean(share))


def centred_pump(locked, pairs=CP_CANDIDATES, words=CP_SCAN_WORDS):
    """Charge pump weights whose assist settles nearest the middle of its range at the lock.

    pairs run from the strongest UP to the strongest DN charge, so vctrl rises along them and a
    bisection finds the sign change.
    """
    low, high = 0, len(pairs) - 1
    shares = {low: pump_share(locked, *pairs[low], words), high: pump_share(locked, *pairs[high], words)}
    if shares[low] >= 0 or shares[high] <= 0:
        best = low if abs(shares[low]) <= abs(shares[high]) else high
    else:
        while high - low > 1:
            middle = (low + high) // 2
            shares[middle] = pump_share(locked, *pairs[middle], words)
            if shares[middle] < 0:
                low = middle
            else:
                high = middle
        best = low if abs(shares[low]) <= abs(shares[high]) else high
    return pairs[best][0], pairs[best][1], shares[best]


def choose_weights(params, eye=None, seed=1, adapt_tap=True, candidates=PD_CANDIDATES,
                   scan_words=SCAN_WORDS):
    """UP and DN weights of the digital PD and of the charge pump for one corner.

    Every candidate pair locks from cold with the tap and level adapting. Because the tap follows
    the lock phase, each pair lands close to the eye-height maximum of its own tap, so pairs
    within LOCK_ERROR_LIMIT of it are ranked by their estimated BER under probe jitter at 40 MHz.
    The weighted PD saturates unequally on the two sides of its lock, so a large jitter shifts the
    mean phase towards the side with the weaker drive, and only a jittered run shows that.
    The pump weights are then those that centre vctrl at the lock.
    """
    eye = eye or StatEye(params)
    scores = {}
    best = None
    for up, down in candidates:
        lock, locked = cold_start_lock(params, {"pd_up_weight": up, "pd_dn_weight": down},
                                       words=scan_words, seed=seed, eye=eye, adapt_tap=adapt_tap)
        if abs(lock.error_s) > LOCK_ERROR_LIMIT:
            scores[(up, down)] = math.nan
            continue
        result = eye.evaluate(tap_weight=tap_weight_of(params, lock.tap))
        scores[(up, down)] = probe_score(locked, result, eye)
        if best is None or scores[(up, down)] < best[0]:
            best = (scores[(up, down)], up, down, lock, locked)
    if best is None:
        return {"pd_up_weight": 0, "pd_dn_weight": 0, "cp_up": 0, "cp_dn": 0,
                "predicted_error_s": math.nan, "eye_centre_s": math.nan, "tap": 0,
                "scores": scores}
    _, up, down, lock, locked = best
    cp_up, cp_dn, _ = centred_pump(locked)
    return {
        "pd_up_weight": up, "pd_dn_weight": down, "cp_up": cp_up, "cp_dn": cp_dn,
        "predicted_error_s": lock.error_s, "eye_centre_s": lock.eye_centre_s, "tap": lock.tap,
        "scores": scores,
    }


def common_weights(corner_scores):
    """One PD weight pair for several corners: the best worst probe score.

    corner_scores holds each corner's scores from choose_weights; a pair that misses the lock
    bound at any corner (nan) is left out. Returns the pair and its score at each corner.
    """
    best = None
    for pair in corner_scores[0]:
        values = [scores.get(pair, math.nan) for scores in corner_scores]
        if any(math.isnan(x) for x in values):
            continue
        if best is None or max(values) < max(best[1]):
            best = (pair, values)
    if best is None:
        raise RuntimeError("no PD weight pair locks within the bound at every corner")
    return best[0][0], best[0][1], best[1]


def way_phases(cdr, words):
    """Runs words and returns each way's sampling phases (noise-free instants)."""
    collected = [[] for _ in range(WAYS)]
    for _ in range(words):
        cdr.step()
        phases = cdr.lane.last_phase_s.reshape(-1, WAYS)
        for w in range(WAYS):
            collected[w].append(phases[:, w])
    return [np.concatenate(x) for x in collected]


def tracked_ber_log10(locked, eye_result, eye, amplitude_uipp, frequency=JTOL_FREQUENCY,
                      settle_periods=4, measure_periods=12, starts=3):
    """Estimated BER with sinusoidal jitter, from the statistical eye at the tracked phases.

    The jitter starts at several phases of its cycle, each from the same locked state, and the
    tracked phases of all runs are pooled, so a single start's transient weighs less.
    """
    word_time = WORD_BITS * locked.lane.ui
    settle = int(math.ceil(settle_periods / frequency / word_time))
    measure = int(math.ceil(measure_periods / frequency / word_time))
    pooled = [[] for _ in range(WAYS)]
    for start in range(starts):
        cdr = copy.deepcopy(locked)
        cdr.lane.sinusoidal_jitter(amplitude_uipp, frequency, phase=2 * math.pi * start / starts)
        cdr.run(settle)
        for w, phases in enumerate(way_phases(cdr, measure)):
            pooled[w].append(phases)
    return eye.ber_log10_over(eye_result, [np.concatenate(x) for x in pooled])


def jitter_tolerance(locked, eye_result, eye, frequency=JTOL_FREQUENCY, high=1.0, steps=10,
                     target=TARGET_BER):
    """Largest sinusoidal jitter (UIpp) whose estimated BER stays at or below target, by bisection."""
    level = math.log10(target)
    passes = lambda a: tracked_ber_log10(locked, eye_result, eye, a, frequency) <= level
    if not passes(0.0):
        return 0.0
    while passes(high):
        high *= 2
        if high > 8:
            raise RuntimeError("jitter tolerance above 8 UIpp: the loop tracks everything")
    low = 0.0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


class ReversalError(ValueError):
    pass


def reversal_offset(characteristic, step=REVERSAL_STEP_UI, limit=REVERSAL_LIMIT_UI,
                    bisections=REVERSAL_BISECTIONS):
    """Smallest offset from lock, in UI, at which a weighted PD characteristic stops pulling back.

    characteristic(offset) gives the weighted UP and DN votes with the phase held offset UI later
    than lock. The loop is restored where the net vote is UP on the early side (offset < 0) and DN
    on the late side, strictly. Each side is scanned outward in steps until the net vote loses that
    sign, the last step is bisected, and the middle of the final interval is the side's reversal.
    A PD that restores at no step of a side reads the limit there. Returns the nearer side's figure
    and both sides' as (early, late).
    """
    if not 0 < step <= limit:
        raise ReversalError(f"step {step} UI and limit {limit} UI do not make a scan")

    def restoring(offset):
        votes = characteristic(offset)
        try:
            up, down = (float(x) for x in votes)
        except (TypeError, ValueError):
            raise ReversalError(f"the characteristic at {offset:+.4f} UI is not an UP and DN pair: {votes!r}") from None
        if not (math.isfinite(up) and math.isfinite(down)) or up < 0 or down < 0:
            raise ReversalError(f"the characteristic at {offset:+.4f} UI gave UP {up} and DN {down}")
        if up + down == 0:
            raise ReversalError(f"no votes at {offset:+.4f} UI")
        return (up - down) * offset < 0

    sides = []
    for sign in (-1, 1):
        good, found = 0.0, limit
        for k in range(1, int(round(limit / step)) + 1):
            bad = min(k * step, limit)
            if restoring(sign * bad):
                good = bad
                continue
            for _ in range(bisections):
                middle = 0.5 * (good + bad)
                if restoring(sign * middle):
                    good = middle
                else:
                    bad = middle
            found = 0.5 * (good + bad)
            break
        sides.append(found)
    return min(sides), tuple(sides)


def held_votes(lane, lock_phase_s, offset_ui, words=REVERSAL_WORDS):
    """Way votes of the digital PD and the pump's filtered group votes, open loop at an offset.

    The lane keeps its controls (code, tap and level at lock) and the phase is moved offset_ui
    later than lock_phase_s. Returns (UP, DN) of the digital PD over every sample and of the pump's
    groups, counted in whole groups from the lane's group boundary.
    """
    if lane.assist_on:
        raise ReversalError("the assist is on, so the phase is not held")
    if lane.ui_count % WAYS:
        raise ReversalError("the lane is not at a group boundary")
    moved = copy.deepcopy(lane)
    ui = moved.ui
    moved.phase_step((lock_phase_s + offset_ui * ui - moved.sampling_phase_s + ui / 2) % ui - ui / 2)
    moved.run(REVERSAL_SETTLE_GROUPS * WAYS)
    previous = moved.previous_d
    d, e = moved.run(words * WORD_BITS + 1)
    up, down = run_votes(d[:-1], e[:-1], previous, d[-1])
    up_group, down_group = filtered(up.reshape(-1, WAYS), down.reshape(-1, WAYS))
    return {"digital": (int(up.sum()), int(down.sum())),
            "pump": (int(up_group.sum()), int(down_group.sum()))}


def pd_reversal(lane, lock_phase_s, weights, words=REVERSAL_WORDS, **scan):
    """reversal_offset() of the digital PD and of the pump's group vote, weighted, on one lane.

    weights holds pd_up_weight, pd_dn_weight, cp_up and cp_dn. Both share each offset's run.
    Returns the smallest figure and each PD's (early, late) pair.
    """
    runs = {}

    def votes_at(offset):
        key = round(offset, 9)
        if key not in runs:
            runs[key] = held_votes(lane, lock_phase_s, offset, words)
        return runs[key]

    pairs = {"digital": (weights["pd_up_weight"], weights["pd_dn_weight"]),
             "pump": (weights["cp_up"], weights["cp_dn"])}
    sides = {}
    for name, (up_weight, down_weight) in pairs.items():
        if up_weight <= 0 or down_weight <= 0:
            raise ReversalError(f"{name} weights {up_weight} and {down_weight} must both be positive")

        def weighted(offset, name=name, up_weight=up_weight, down_weight=down_weight):
            up, down = votes_at(offset)[name]
            return up_weight * up, down_weight * down

        sides[name] = reversal_offset(weighted, **scan)[1]
    return min(min(pair) for pair in sides.values()), sides


def corner_figures(params, lock_words=31250, assist_settle_words=500, seed=1, loop_class=None,
                   eye=None, weights=None):
    """Eye, lock and jitter tolerance of one corner.

    Rates and tolerances are estimates with the random jitter and input noise of the parameter
    file (300 fs rms and 0.5 mV rms as the specification assumes).
    """
    eye = eye or StatEye(params)
    weights = weights or choose_weights(params, eye, seed=seed)
    if weights["pd_up_weight"] == 0:
        raise RuntimeError("no PD weights give a lock point inside the scanned codes")
    registers = {"pd_up_weight": weights["pd_up_weight"], "pd_dn_weight": weights["pd_dn_weight"]}
    lock, locked = cold_start_lock(params, registers, words=lock_words, seed=seed, eye=eye,
                                   loop_class=loop_class, cp_up=weights["cp_up"] or 7,
                                   cp_dn=weights["cp_dn"] or 7)
    result = eye.evaluate(tap_weight=tap_weight_of(params, lock.tap))
    jtol_off = jitter_tolerance(locked, result, eye)
    assisted = copy.deepcopy(locked)
    assisted.set_assist(True, kp=0b1111)
    assisted.run(assist_settle_words)
    jtol_on = jitter_tolerance(assisted, result, eye)
    reversal, _ = pd_reversal(locked.lane, lock.lock_phase_s, {
        "pd_up_weight": weights["pd_up_weight"], "pd_dn_weight": weights["pd_dn_weight"],
        "cp_up": weights["cp_up"] or 7, "cp_dn": weights["cp_dn"] or 7})

    figures = {
        "eye_height_mv": result.eye_height_v * 1e3,
        "margin_ui": result.margin_ui,
        "ber_log10": result.ber_log10_best,
        "jtol_on_uipp": jtol_on,
        "jtol_off_uipp": jtol_off,
        "jtol_gain_uipp": jtol_on - jtol_off,
        "lock_code": lock.lock_code,
        "lock_error_ps": lock.error_s * 1e12,
        "lock_drift_ps": lock.drift_s * 1e12,
        "pd_up_weight": weights["pd_up_weight"],
        "pd_dn_weight": weights["pd_dn_weight"],
        "cp_up": weights["cp_up"],
        "cp_dn": weights["cp_dn"],
        "tap_code": lock.tap,
        "level_code": lock.level,
        "pd_reversal_ui": reversal,
    }
    names = {-1: "h_minus1_mv", 0: "h0_mv", 1: "h1_mv", 2: "h2_mv", 3: "h3_mv"}
    for offset, value in result.cursors_v.items():
        figures[names[offset]] = value * 1e3
    return figures
