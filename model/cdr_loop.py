"""Bit-exact twin of rtl/gt_cdr.sv, one call of step() a word clock."""


def _saturate(value, bits):
    high = (1 << (bits - 1)) - 1
    low = -(1 << (bits - 1))
    return max(low, min(high, value))


def _popcount(word):
    return (word & 0xFFFFFFFF).bit_count()


def votes(d_word, e_word, following, previous):
    """UP and DN counts of one word.

    following is the next word's d[0] (d(n+1) of bit 31) and previous the last word's d[31] (d(n-1)
    of bit 0). Only bits with d(n) = 1 and d(n-1) != d(n+1) vote.
    """
    d_next = (d_word >> 1) | ((following & 1) << 31)
    d_last = ((d_word << 1) | (previous & 1)) & 0xFFFFFFFF
    voting = d_word & (d_last ^ d_next)
    early = e_word ^ d_next
    return _popcount(voting & early), _popcount(voting & ~early)


class CdrLoop:
    LATENCY_WORDS = 4
    INT_SHIFT = 8
    INTEGRAL_WIDTH = 20
    ACC_FRAC = 12
    ACC_WIDTH = 14

    # reset values of the gt_cdr register fields in gt_regs
    DEFAULTS = {
        "pd_up_weight": 4,
        "pd_dn_weight": 2,
        "prop_gain": 24,
        "int_gain": 10,
        "cdr_invert": 0,
        "enable": 1,
    }

    def __init__(self, **registers):
        unknown = set(registers) - set(self.DEFAULTS)
        if unknown:
            raise KeyError("unknown gt_cdr register fields: %s" % sorted(unknown))
        fields = dict(self.DEFAULTS, **registers)
        self.pd_up_weight = fields["pd_up_weight"]
        self.pd_dn_weight = fields["pd_dn_weight"]
        self.prop_gain = fields["prop_gain"]
        self.int_gain = fields["int_gain"]
        self.cdr_invert = fields["cdr_invert"]
        self.enable = fields["enable"]
        self._check_ranges()

        self.d_current = self.e_current = 0
        self.d_previous = self.e_previous = 0
        self.d_before = 0
        self.up_count = self.dn_count = 0
        self.vote_sum = 0
        self.integral = 0
        self.acc = 0
        self.code = 0

    def _check_ranges(self):
        for name, bits in (("pd_up_weight", 4), ("pd_dn_weight", 4), ("prop_gain", 6),
                           ("int_gain", 4), ("cdr_invert", 1), ("enable", 1)):
            value = getattr(self, name)
            if not 0 <= value < (1 << bits):
                raise ValueError("%s = %r is outside its %d-bit field" % (name, value, bits))

    @property
    def code_q(self):
        return (self.code + 32) % 128

    def step(self, d_word, e_word):
        one = 1 << self.ACC_FRAC
        half = one >> 1

        # loop filter on the registered vote sum
        if self.enable:
            increment = self.prop_gain * self.vote_sum + (self.integral >> self.INT_SHIFT)
            integral = _saturate(self.integral + self.int_gain * self.vote_sum, self.INTEGRAL_WIDTH)
            acc = _saturate(self.acc + increment, self.ACC_WIDTH)
            step = 0
            if acc > half:
                step, acc = 1, acc - one
            elif acc < -half:
                step, acc = -1, acc + one
            if self.cdr_invert:
                step = -step
            self.code = (self.code + step) % 128
            self.integral = integral
            self.acc = acc

        # weighted sum and votes
        self.vote_sum = self.pd_up_weight * self.up_count - self.pd_dn_weight * self.dn_count
        self.up_count, self.dn_count = votes(self.d_previous, self.e_previous, self.d_current & 1,
                                             self.d_before)
        self.d_before = self.d_previous >> 31
        self.d_previous, self.e_previous = self.d_current, self.e_current
        self.d_current, self.e_current = d_word & 0xFFFFFFFF, e_word & 0xFFFFFFFF
        return self.code
