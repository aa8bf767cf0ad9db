"""PRBS7 (x^7 + x^6 + 1) bit source for benches and the model."""

import numpy as np

PERIOD = 127
DEFAULT_SEED = 0x7F


def _check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError("PRBS7 seed must be an integer, got %r" % (seed,))
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1..127, got %d" % seed)


def prbs7(n, seed=DEFAULT_SEED):
    """First n bits of the PRBS7 sequence as a numpy array of 0 and 1.

    The seed's bits, most significant first, are the first seven bits sent.
    Every later bit is a[k] = a[k-6] xor a[k-7].
    """
    _check_seed(seed)
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError("bit count must be a non-negative integer, got %r" % (n,))
    bits = np.zeros(max(n, 7), dtype=np.uint8)
    for k in range(7):
        bits[k] = (seed >> (6 - k)) & 1
    for k in range(7, n):
        bits[k] = bits[k - 6] ^ bits[k - 7]
    return bits[:n].copy()


def prbs7_string(n, seed=DEFAULT_SEED):
    return "".join(str(b) for b in prbs7(n, seed))
