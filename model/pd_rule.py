"""The baud-rate pattern PD rule, shared by the digital PD's model and the assist's group vote."""

import numpy as np


def way_votes(d, e, before, after):
    """UP and DN of each sample, as boolean arrays.

    A sample votes where d(n) = 1 and d(n-1) differs from d(n+1); it votes UP (early) where e(n)
    differs from d(n+1) and DN otherwise. before and after hold d(n-1) and d(n+1) of each sample.
    Where d(n-1) equals d(n+1), a residual h1 after the tap enters e(n) with the sign opposite to
    h-1, so those samples point away from lock and are left out.
    """
    d, e, before, after = (np.asarray(x, dtype=bool) for x in (d, e, before, after))
    voting = d & (before ^ after)
    early = e ^ after
    return voting & early, voting & ~early


def filtered(up, down):
    """Group UP and DN after the misinformation filter, for arrays of one row a group of four ways."""
    up_group = (up[:, 0] | up[:, 1]) & (up[:, 2] | up[:, 3])
    down_group = (down[:, 0] | down[:, 1]) & (down[:, 2] | down[:, 3])
    return up_group, down_group


def neighbours(d, previous, following):
    """d(n-1) and d(n+1) of a run of samples; previous is None where the run has no bit before it."""
    d = np.asarray(d, dtype=bool)
    before = np.concatenate([[bool(previous)], d[:-1]])
    after = np.concatenate([d[1:], [bool(following)]])
    return before, after


def run_votes(d, e, previous, following):
    """way_votes() on a run of samples; with previous None the first sample casts no vote."""
    before, after = neighbours(d, previous, following)
    up, down = way_votes(d, e, before, after)
    if previous is None and len(up):
        up[0] = down[0] = False
    return up, down
