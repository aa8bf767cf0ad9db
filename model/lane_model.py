"""Time-step model of one receiver lane, decision by decision."""

import json
import math
import pathlib

import numpy as np

from gangtrack.prbs import PERIOD, prbs7
from model.pd_rule import filtered, run_votes

PARAMS_FOLDER = pathlib.Path(__file__).resolve().parent / "params"
WAYS = 4
CODES = 128
QUADRATURE_OFFSET = 32
TRIM_LIMIT = 63
CP_FULL_WEIGHT = 7
BIT_HISTORY = 1024

# keys and lengths every parameter file must carry
REQUIRED = {
    "corner": str,
    "ui_s": float,
    "vdd": float,
    "channel": {"freq_hz": list, "s21_db": list, "loss_db_8ghz": float},
    "ctle_pulse": {"dt_s": float, "t0_s": float, "v": list},
    "summer": {"gain": float, "window_s": float, "tap_v_per_code": float, "tap_offset_v": float},
    "slicer": {"offset_d_v": list, "offset_e_v": list, "trim_step_v": float, "trim_range_v": float,
               "level_step_v": float, "level_offset_v": float},
    "pi": {"delay_s": list, "way_skew_s": list},
    "assist": {"phase_per_volt_s": float, "vctrl_step_per_vote_v": float, "latency_s": float,
               "range_s": float, "leak_tau_s": float, "kp_units": list},
    "noise": {"rj_rms_s": float, "input_noise_rms_v": float},
}
LENGTHS = {
    ("slicer", "offset_d_v"): WAYS,
    ("slicer", "offset_e_v"): WAYS,
    ("pi", "delay_s"): CODES,
    ("pi", "way_skew_s"): WAYS,
    ("assist", "kp_units"): 4,
}
POSITIVE = [("ui_s",), ("ctle_pulse", "dt_s"), ("summer", "gain"), ("summer", "window_s"),
            ("assist", "leak_tau_s"), ("assist", "range_s")]


class ParameterError(ValueError):
    pass


def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _check(node, spec, where):
    if not isinstance(node, dict):
        raise ParameterError("%s must be an object" % where)
    for key, kind in spec.items():
        name = where + "." + key if where else key
        if key not in node:
            raise ParameterError("missing key %s" % name)
        value = node[key]
        if isinstance(kind, dict):
            _check(value, kind, name)
        elif kind is float:
            if not _number(value):
                raise ParameterError("%s must be a finite number, got %r" % (name, value))
        elif kind is list:
            if (not isinstance(value, list) or not value
                    or not all(_number(x) for x in value)):
                raise ParameterError("%s must be a non-empty list of finite numbers" % name)
        elif not isinstance(value, kind):
            raise ParameterError("%s must be a %s" % (name, kind.__name__))


def check_params(params):
    """Raises ParameterError unless params has every key, length and sign the model needs."""
    _check(params, REQUIRED, "")
    for (group, key), length in LENGTHS.items():
        if len(params[group][key]) != length:
            raise ParameterError("%s.%s must have %d entries, got %d"
                                 % (group, key, length, len(params[group][key])))
    for path in POSITIVE:
        node = params
        for key in path:
            node = node[key]
        if node <= 0:
            raise ParameterError("%s must be positive" % ".".join(path))
    if len(params["ctle_pulse"]["v"]) < 8:
        raise ParameterError("ctle_pulse.v is too short")
    if max(params["ctle_pulse"]["v"]) <= 0:
        raise ParameterError("ctle_pulse.v has no positive main cursor")
    if len(params["channel"]["freq_hz"]) != len(params["channel"]["s21_db"]):
        raise ParameterError("channel.freq_hz and channel.s21_db differ in length")
    if "clock_offset_s" in params and not _number(params["clock_offset_s"]):
        raise ParameterError("clock_offset_s must be a finite number")
    if params["summer"]["window_s"] > 2 * params["ui_s"]:
        raise ParameterError("summer.window_s is longer than two UI")
    summer = params["summer"]
    if "kernel" in summer:
        kernel = summer["kernel"]
        if not isinstance(kernel, list) or len(kernel) < 4 or not all(_number(x) and x >= 0 for x in kernel):
            raise ParameterError("summer.kernel must be four or more weights of zero or more")
        if abs(sum(kernel) - 1) > 1e-6:
            raise ParameterError("summer.kernel must sum to one")
        if not (_number(summer.get("kernel_dt_s")) and summer["kernel_dt_s"] > 0 and _number(summer.get("kernel_t0_s"))):
            raise ParameterError("summer.kernel needs a positive kernel_dt_s and a kernel_t0_s")
        if len(kernel) * summer["kernel_dt_s"] > 2 * params["ui_s"]:
            raise ParameterError("summer.kernel is longer than two UI")
    return params


def load_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError("no parameter file %s" % path)
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError("parameter file %s is not JSON: %s" % (path, error)) from None
    return check_params(params)


class SummerPulse:
    """Pulse at the summer output: gain times the CTLE output's mean over the window ending at t, weighted
    by the measured integration kernel where the parameter file has one."""

    def __init__(self, params):
        pulse = params["ctle_pulse"]
        summer = params["summer"]
        self.ui = params["ui_s"]
        self.dt = pulse["dt_s"]
        v = np.asarray(pulse["v"], dtype=float)
        t = pulse["t0_s"] + self.dt * np.arange(len(v))

        window = summer["window_s"]
        self.t = np.concatenate([t, t[-1] + window + self.dt * np.arange(1, 3)])
        if "kernel" in summer:
            # measured weights from kernel_t0_s after the integrate edge, which lies a window before t
            kernel = np.asarray(summer["kernel"], dtype=float)
            moments = summer["kernel_t0_s"] + summer["kernel_dt_s"] * np.arange(kernel.size) - window
            self.t = np.concatenate([t, t[-1] + np.arange(1, int(np.ceil(-moments.min() / self.dt)) + 3) * self.dt])
            mean = np.zeros(self.t.size)
            for moment, weight in zip(moments, kernel):
                mean += weight * np.interp(self.t + moment, t, v, left=0.0, right=0.0)
            self.q = summer["gain"] * mean
        else:
            # running integral, then the window difference
            integral = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1])) * self.dt])
            before = np.interp(self.t - window, t, integral, left=0.0, right=integral[-1])
            after = np.interp(self.t, t, integral, left=0.0, right=integral[-1])
            self.q = summer["gain"] * (after - before) / window
        self.t_first = self.t[0]
        self.t_last = self.t[-1]
        self.t_peak = float(self.t[np.argmax(self.q)])

    def __call__(self, t):
        return np.interp(t, self.t, self.q, left=0.0, right=0.0)

    def rows(self, t):
        """The pulse at a two-dimensional t, evaluated column by column.

        np.interp searches from the previous point's interval, and a column of cursor instants
        stays within one UI, so this is about twice as fast with the same values.
        """
        return np.ascontiguousarray(np.interp(t.T, self.t, self.q, left=0.0, right=0.0).T)

    def cursors(self, tau, first=-1, last=3):
        """Summer-output cursors h[first..last] for a +-1 symbol, sampled tau after the bit's launch."""
        j = np.arange(first, last + 1)
        return dict(zip(j.tolist(), (0.5 * self(tau + j * self.ui)).tolist()))

    def span(self):
        """Offsets j of all cursors that can be non-zero, as (first, last)."""
        first = int(math.floor((self.t_first - self.t_peak) / self.ui)) - 1
        last = int(math.ceil((self.t_last - self.t_peak) / self.ui)) + 1
        return first, last


def minimum_phase_pulse(params, dt=0.5e-12, length=8192):
    """Channel pulse at the pads for the 800 mVppd, 15 ps edge TX bit, from |S21| by minimum phase.

    The parameter file keeps only the magnitude of S21, so the phase is rebuilt from it.
    """
    channel = params["channel"]
    f = np.fft.fftfreq(length, dt)
    magnitude_db = np.interp(np.abs(f), channel["freq_hz"], channel["s21_db"])
    log_magnitude = np.maximum(magnitude_db, -200.0) * math.log(10) / 20
    cepstrum = np.fft.ifft(log_magnitude).real
    fold = np.zeros(length)
    fold[0] = cepstrum[0]
    fold[1:length // 2] = 2 * cepstrum[1:length // 2]
    fold[length // 2] = cepstrum[length // 2]
    response = np.exp(np.fft.fft(fold))

    t = dt * np.arange(length)
    edge = 15e-12
    ramp = np.clip(t / edge, 0, 1) - np.clip((t - params["ui_s"]) / edge, 0, 1)
    pulse = np.fft.ifft(np.fft.fft(0.8 * ramp) * response).real
    return t, pulse


def noise_gain(params, summer_pulse=None):
    """Gain from the pads to the summer output for the main cursor."""
    summer_pulse = summer_pulse or SummerPulse(params)
    _, pads = minimum_phase_pulse(params)
    return float(summer_pulse.q.max() / pads.max())


def signed_trim(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError("trim must be a signed integer, got %r" % (value,))
    return int(np.clip(value, -TRIM_LIMIT, TRIM_LIMIT))


class LaneModel:
    """One lane at one corner.

    Sampling instants are counted from the TX launch of bit 0. The bench I crossing that way 0's
    delay is measured from lies clock_offset_s after it, an optional key of the parameter file
    (zero when absent), which a comparison with the transistor lane sets from its bench's TX and
    clock timing. The sampling instant of UI m is
    m * UI + clock offset + pi delay(code) + window + way skew + assist phase + steps and drift
    + jitter,
    that is the end of the summer's integration window.

    An UP group moves vctrl by vctrl_step_per_vote_v * cp_up / 7 and a DN group by the same with
    cp_dn and the other sign, 4 * UI * ceil(latency_s / (4 * UI)) after the group's votes are formed.
    The step is signed as measured on the lane's wiring, where an UP vote lowers vctrl.
    The assist phase is phase_per_volt_s (signed, later per volt at kp = 1111) times the kp
    units' share times vctrl - vrdac, which is held within half of range_s either side.

    The model takes pi_code_q as the I code plus 32 and reads no quadrature error from it. rdac
    sets vrdac, the voltage that vctrl is measured from, so it moves no phase here. Under cal
    the summer still applies the DFE tap, as the transistor summer does, so a trim search
    should run with the tap at zero.
    """

    def __init__(self, params, seed=1):
        self.params = check_params(params)
        self.seed = seed
        self.rng = np.random.default_rng(seed)
        self.ui = params["ui_s"]
        self.pulse = SummerPulse(params)
        self.first_offset, self.last_offset = self.pulse.span()
        self.offsets = np.arange(self.first_offset, self.last_offset + 1)

        summer = params["summer"]
        slicer = params["slicer"]
        assist = params["assist"]
        noise = params["noise"]
        self.window = summer["window_s"]
        self.clock_offset = float(params.get("clock_offset_s", 0.0))
        self.delay = np.asarray(params["pi"]["delay_s"], dtype=float)
        self.way_skew = np.asarray(params["pi"]["way_skew_s"], dtype=float)
        self.offset_d = np.asarray(slicer["offset_d_v"], dtype=float).copy()
        self.offset_e = np.asarray(slicer["offset_e_v"], dtype=float).copy()
        self.rj_rms = noise["rj_rms_s"]
        self.noise_rms = noise["input_noise_rms_v"] * noise_gain(params, self.pulse)

        # assist, in groups of four UIs
        self.kp_units = np.asarray(assist["kp_units"], dtype=float)
        self.phase_per_volt = assist["phase_per_volt_s"]
        self.vote_step = assist["vctrl_step_per_vote_v"]
        self.vctrl_limit = 0.5 * assist["range_s"] / abs(self.phase_per_volt)
        self.leak = math.exp(-WAYS * self.ui / assist["leak_tau_s"])
        self.latency_groups = max(1, math.ceil(assist["latency_s"] / (WAYS * self.ui) - 1e-9))

        # data source
        self.prbs = prbs7(PERIOD)
        self.bit_first = -4 * PERIOD
        self.bits = self.prbs[np.arange(self.bit_first, 0) % PERIOD].copy()
        self.forced = None

        # state
        self.ui_count = 0
        self.controls = {
            "pi_code_i": 0, "pi_code_q": QUADRATURE_OFFSET, "tap": 0, "level": 0,
            "trim_d": [0] * WAYS, "trim_e": [0] * WAYS, "kp": 0, "assist_en": 0,
            "rdac": 8, "cp_up": CP_FULL_WEIGHT, "cp_dn": CP_FULL_WEIGHT, "cal": 0,
        }
        self.code = 0
        self.turns = 0
        self.phase_offset = 0.0
        self.drift_per_ui = 0.0
        self.drift_origin = 0
        self.jitter = None
        self.vctrl = 0.0
        self.vctrl_group = -1
        self.charges = {}
        self.previous_d = 0
        self.pending_group = None
        self._sent_bits = np.zeros(0, dtype=np.uint8)
        self._last_phase_s = np.zeros(0)
        self._sent_times = None
        self._eye_centres = {}
        self._kp_fractions = {}
        self.set_controls({})

    @classmethod
    def for_corner(cls, corner, seed=1):
        return cls(load_params(PARAMS_FOLDER / ("%s.json" % corner)), seed=seed)

    # controls
    def set_controls(self, controls):
        unknown = set(controls) - set(self.controls)
        if unknown:
            raise KeyError("unknown controls %s" % sorted(unknown))
        self.controls.update(controls)
        c = self.controls
        code = int(c["pi_code_i"]) % CODES
        step = (code - self.code + CODES // 2) % CODES - CODES // 2
        if self.code + step >= CODES:
            self.turns += 1
        elif self.code + step < 0:
            self.turns -= 1
        self.code = code

        # tap_offset_v is the tap's weight at code zero
        self.tap_weight = self.params["summer"]["tap_offset_v"] + \
            self.params["summer"]["tap_v_per_code"] * int(c["tap"])
        slicer = self.params["slicer"]
        self.level_v = slicer["level_offset_v"] + slicer["level_step_v"] * int(c["level"])
        if "trim_d" in controls or "trim_e" in controls or not hasattr(self, "trim_d"):
            self.trim_d = np.array([signed_trim(x) for x in c["trim_d"]], dtype=float)
            self.trim_e = np.array([signed_trim(x) for x in c["trim_e"]], dtype=float)
            if len(self.trim_d) != WAYS or len(self.trim_e) != WAYS:
                raise ValueError("trim_d and trim_e need one code a way")
        kp = int(c["kp"])
        if kp not in self._kp_fractions:
            self._kp_fractions[kp] = sum(self.kp_units[k] for k in range(4) if kp >> k & 1) / self.kp_units.sum()
        self.kp_fraction = self._kp_fractions[kp]
        self.assist_on = bool(c["assist_en"])
        self.cal = bool(c["cal"])

    # impairments
    def force_data(self, value):
        if value not in (None, 0, 1):
            raise ValueError("force_data takes None, 0 or 1")
        self.forced = value
        sent = int(math.floor(self._sample_time(self.ui_count) / self.ui))
        keep = max(sent - self.bit_first + 1, 0)
        self.bits = self.bits[:keep]

    def phase_step(self, seconds):
        self.phase_offset += float(seconds)

    def frequency_offset(self, ppm):
        """Bench clocks ppm faster than the TX: the sampling instant moves earlier every UI."""
        self.phase_offset += self.drift_per_ui * (self.ui_count - self.drift_origin)
        self.drift_origin = self.ui_count
        self.drift_per_ui = -float(ppm) * 1e-6 * self.ui

    def add_offset(self, slicer, way, volts):
        if slicer not in ("d", "e") or way not in range(WAYS):
            raise ValueError("slicer is 'd' or 'e' and way 0 to 3")
        (self.offset_d if slicer == "d" else self.offset_e)[way] += float(volts)

    def sinusoidal_jitter(self, amplitude_uipp, frequency_hz, phase=0.0):
        """Sinusoidal jitter on the TX launch instants, for jitter tolerance runs."""
        self.jitter = None if amplitude_uipp == 0 else (
            0.5 * amplitude_uipp * self.ui, 2 * math.pi * frequency_hz * self.ui, phase)

    # read-only state
    @property
    def base_phase_s(self):
        return (self.clock_offset + self.delay[self.code] + self.turns * WAYS * self.ui
                + self.window + self.phase_offset)

    @property
    def assist_phase_s(self):
        if not self.assist_on:
            return 0.0
        return self.phase_per_volt * self.kp_fraction * self.vctrl

    @property
    def sampling_phase_s(self):
        """Time from the decided bit's launch to the sampling instant, way skew left out."""
        m = self.ui_count - self.ui_count % WAYS
        t = (m * self.ui + self.base_phase_s + self.drift_per_ui * (m - self.drift_origin)
             + self.assist_phase_s)
        return t - math.floor((t - self.pulse.t_peak) / self.ui + 0.5) * self.ui

    @property
    def eye_centre_phase_s(self):
        """Phase of the largest statistical eye height at the present tap."""
        tap = self.tap_weight
        if tap not in self._eye_centres:
            from model.stateye import StatEye
            self._eye_centres[tap] = StatEye(self.params).best_phase(tap_weight=tap)
        return self._eye_centres[tap]

    # data
    def _cursor_bit(self, t):
        return np.floor((t - self.pulse.t_peak) / self.ui + 0.5).astype(np.int64)

    def _bits(self, k):
        oldest = int(k.min())
        if oldest - self.bit_first > 2 * BIT_HISTORY:
            drop = oldest - self.bit_first - BIT_HISTORY
            self.bits = self.bits[drop:]
            self.bit_first += drop
        top = int(k.max()) - self.bit_first + 1
        if top > len(self.bits):
            new = np.arange(self.bit_first + len(self.bits), self.bit_first + top)
            fill = self.prbs[new % PERIOD] if self.forced is None else \
                np.full(len(new), self.forced, dtype=np.uint8)
            self.bits = np.concatenate([self.bits, fill])
        return self.bits[k - self.bit_first]

    def _sample_time(self, m):
        m = np.asarray(m)
        t = m * self.ui + self.base_phase_s + self.way_skew[m % WAYS]
        # a zero drift term adds exactly nothing
        if self.drift_per_ui:
            t = t + self.drift_per_ui * (m - self.drift_origin)
        return t

    # assist state, one step a group
    def _advance_assist(self, group):
        while self.vctrl_group < group:
            self.vctrl_group += 1
            self.vctrl = self.vctrl * self.leak + self.charges.pop(self.vctrl_group, 0.0)
            self.vctrl = min(max(self.vctrl, -self.vctrl_limit), self.vctrl_limit)
            if not self.assist_on:
                self.vctrl = 0.0

    def _votes(self, first_ui, d, e):
        """Charges of the pattern-based PD and the misinformation filter, one a complete group.

        pending_group keeps the part group at the end of each call with the d bit before it (None
        before the first group of the run, whose way 0 then casts no vote, as the pump's first
        group after reset does).
        """
        if not self.assist_on and self.pending_group is not None:
            # Only the part group at the end is kept, which lies inside this call's UIs.
            origin, pending_d, _, previous = self.pending_group
            skip = (-origin) % WAYS
            groups = (first_ui + len(d) - origin - skip - 1) // WAYS
            kept = origin + skip + groups * WAYS
            if groups >= 0 and kept >= first_ui:
                # the pending bits end just before first_ui
                before = d[kept - first_ui - 1] if kept > first_ui else pending_d[-1]
                self.pending_group = (kept, d[kept - first_ui:].copy(), e[kept - first_ui:].copy(),
                                      int(before))
                return
        previous = None
        if self.pending_group is not None:
            start, pending_d, pending_e, previous = self.pending_group
            first_ui = start
            d = np.concatenate([pending_d, d])
            e = np.concatenate([pending_e, e])
        skip = (-first_ui) % WAYS
        if skip and len(d) >= skip:
            previous = int(d[skip - 1])
        first_ui += skip
        d, e = d[skip:], e[skip:]
        groups = (len(d) - 1) // WAYS
        last = int(d[groups * WAYS - 1]) if groups > 0 else previous
        self.pending_group = (first_ui + groups * WAYS, d[groups * WAYS:], e[groups * WAYS:], last)
        if groups <= 0 or not self.assist_on:
            return
        up, down = run_votes(d[:groups * WAYS], e[:groups * WAYS], previous, d[groups * WAYS])
        up_group, down_group = filtered(up.reshape(groups, WAYS), down.reshape(groups, WAYS))
        charge = self.vote_step / CP_FULL_WEIGHT * (
            int(self.controls["cp_up"]) * up_group - int(self.controls["cp_dn"]) * down_group)
        first_group = first_ui // WAYS
        for g in np.flatnonzero(charge):
            land = first_group + int(g) + 1 + self.latency_groups
            self.charges[land] = self.charges.get(land, 0.0) + float(charge[g])

    # decisions
    def _decide(self, m, noise_free_times=False):
        """d, e, sent bits and each sample's phase from its bit's launch, for the consecutive UIs m.

        With noise_free_times the last two are left out for the instants without random jitter.
        """
        way = m % WAYS
        group = m // WAYS
        t = self._sample_time(m)
        if self.assist_on:
            first_group = int(group[0])
            vctrl = []
            for g in range(first_group, int(group[-1]) + 1):
                self._advance_assist(g)
                vctrl.append(self.vctrl)
            t = t + self.phase_per_volt * self.kp_fraction * np.asarray(vctrl)[group - first_group]
        else:
            self._advance_assist(int(group[-1]))
        if self.jitter is not None:
            amplitude, radians_per_ui, phase = self.jitter
            t = t - amplitude * np.sin(radians_per_ui * m + phase)
        t_true = t
        t = t + self.rj_rms * self.rng.standard_normal(len(m))

        # summer output without the tap
        cursor = self._cursor_bit(t)
        k = cursor[:, None] - self.offsets[None, :]
        if self.cal:
            signal = np.zeros(len(m))
        else:
            b = self._bits(k).astype(float) - 0.5
            signal = (b * self.pulse.rows(t[:, None] - k * self.ui)).sum(axis=1)
        signal = signal + self.noise_rms * self.rng.standard_normal(len(m))

        # slicers
        step = self.params["slicer"]["trim_step_v"]
        # a positive trim code lowers the slicer's threshold, as on the transistors
        data_in = signal + self.offset_d[way] + self.trim_d[way] * step
        error_in = signal + self.offset_e[way] + self.trim_e[way] * step - self.level_v

        # The DFE tap follows the decision before, so the data slicer is resolved UI by UI on
        # both of its outcomes. The error slicer then needs no loop.
        tap = self.tap_weight
        after_one = (data_in - tap > 0).tolist()
        after_zero = (data_in + tap > 0).tolist()
        last = self.previous_d
        decisions = [last]
        for one, zero in zip(after_one, after_zero):
            last = one if last else zero
            decisions.append(last)
        before = np.array(decisions, dtype=bool)
        d = before[1:].view(np.uint8)
        e = np.where(before[:-1], error_in - tap > 0, error_in + tap > 0).view(np.uint8)
        self.previous_d = int(last)
        if noise_free_times:
            return d, e, t_true

        cursor = self._cursor_bit(t_true)
        return d, e, self._bits(cursor), t_true - cursor * self.ui

    def run(self, ui):
        """d and e of the next ui UIs at the present controls, bit 0 first in time.

        sent_bits holds afterwards the bits sent that these decisions should equal (the bit whose
        main cursor each sample meets), and last_phase_s each sample's instant less that bit's launch.
        """
        if isinstance(ui, bool) or not isinstance(ui, (int, np.integer)) or ui < 1:
            raise ValueError("ui must be a positive integer")
        start = self.ui_count
        stop = start + ui
        if not self.assist_on:
            # the CDR loop reads neither sent_bits nor last_phase_s on most words
            d, e, self._sent_times = self._decide(np.arange(start, stop), noise_free_times=True)
            self._votes(start, d, e)
            self.ui_count = stop
            return d, e
        d_all, e_all, sent_all, phase_all = [], [], [], []
        m = start
        while m < stop:
            # the assist's phase is known up to latency_groups groups ahead
            end = min(stop, (m // WAYS + self.latency_groups) * WAYS) if self.assist_on else stop
            uis = np.arange(m, end)
            d, e, sent, phase = self._decide(uis)
            self._votes(m, d, e)
            d_all.append(d)
            e_all.append(e)
            sent_all.append(sent)
            phase_all.append(phase)
            m = end
        self.ui_count = stop
        self._sent_times = None
        self._sent_bits = np.concatenate(sent_all).astype(np.uint8)
        self._last_phase_s = np.concatenate(phase_all)
        return np.concatenate(d_all), np.concatenate(e_all)

    def _resolve_sent(self):
        if self._sent_times is not None:
            cursor = self._cursor_bit(self._sent_times)
            self._sent_bits = self._bits(cursor).astype(np.uint8)
            self._last_phase_s = self._sent_times - cursor * self.ui
            self._sent_times = None

    @property
    def sent_bits(self):
        self._resolve_sent()
        return self._sent_bits

    @property
    def last_phase_s(self):
        self._resolve_sent()
        return self._last_phase_s
