import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gangtrack import txsource  # noqa: E402
from gangtrack.prbs import prbs7  # noqa: E402

UI = 62.5e-12
SWING_PPD = 0.8
EDGE_2080 = 15e-12
START = 150e-12
BITS = prbs7(40)

def source_text(*args, **kwargs):
    return "\n".join(txsource.pwl_sources(*args, **kwargs))


DECK = """bench TX into a matched differential load
{source}
Rload txp txn 100
.tran 0.25p {stop}p 0 0.25p
.control
run
let vd = v(txp) - v(txn)
linearize vd
wrdata out.txt vd
.endc
.end
"""


def simulate(tmp_path, text, stop):
    """Differential voltage across 100 ohm between the two legs."""
    assert shutil.which("ngspice"), "ngspice not found"
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "tx.sp").write_text(DECK.format(source=text, stop=stop * 1e12))
    run = subprocess.run(["ngspice", "-b", "tx.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    out = tmp_path / "out.txt"
    assert run.returncode == 0 and out.exists(), run.stdout + run.stderr
    data = np.loadtxt(out)
    assert data.ndim == 2 and data[-1, 0] == pytest.approx(stop)
    return data[:, 0], data[:, 1]


def crossing(t, v, level, after, before):
    """First time in (after, before) where v passes level, linearly interpolated."""
    window = np.nonzero((t > after) & (t < before))[0]
    for i in window[:-1]:
        a, b = v[i] - level, v[i + 1] - level
        if a == 0:
            return t[i]
        if a * b < 0:
            return t[i] + (t[i + 1] - t[i]) * a / (a - b)
    return None


def check(t, vd, bits, first, swing_ppd=SWING_PPD, edge_2080=EDGE_2080):
    """Problems found in a differential TX waveform, an empty list when it is right."""
    if len(t) < 2 or len(t) != len(vd):
        raise ValueError("no waveform to check")
    if len(bits) == 0:
        raise ValueError("no bits to check against")
    if t[-1] < first + len(bits) * UI:
        raise ValueError("waveform ends before the last bit")
    problems = []
    amplitude = swing_ppd / 2

    idle = t < first
    if not idle.any() or np.abs(vd[idle]).max() > 1e-3:
        problems.append("not idle at zero differential before the first bit")

    for k, b in enumerate(bits):
        settled = first + k * UI + 0.75 * UI
        level = np.interp(settled, t, vd)
        want = amplitude if b else -amplitude
        if abs(level - want) > 0.01 * amplitude:
            problems.append("bit %d: %.4f V, expected %.4f V" % (k, level, want))

    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        boundary = first + k * UI
        sign = 1 if bits[k] else -1
        low = crossing(t, vd, -sign * 0.6 * amplitude, boundary - 1e-13, boundary + UI)
        high = crossing(t, vd, sign * 0.6 * amplitude, boundary - 1e-13, boundary + UI)
        if low is None or high is None:
            problems.append("bit %d: no full transition" % k)
        elif abs(high - low - edge_2080) > 0.5e-12:
            problems.append("bit %d: 20-80 %% time %.2f ps" % (k, (high - low) * 1e12))
    return problems


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    text = source_text(BITS, START)
    stop = START + (len(BITS) + 2) * UI
    return simulate(tmp_path_factory.mktemp("tx_good"), text, stop)


def test_waveform_is_right(good):
    t, vd = good
    assert check(t, vd, BITS, START) == []


def test_swing_and_edge_figures(good):
    t, vd = good
    settled = vd[t > START + 2 * UI]
    assert settled.max() - settled.min() == pytest.approx(SWING_PPD, rel=0.005)
    # Bits 6 to 7 of the PRBS go from one to zero.
    assert BITS[6] == 1 and BITS[7] == 0
    boundary = START + 7 * UI
    t80 = crossing(t, vd, 0.24, boundary - 1e-13, boundary + UI)
    t20 = crossing(t, vd, -0.24, boundary - 1e-13, boundary + UI)
    assert t20 - t80 == pytest.approx(15e-12, abs=0.25e-12)


def test_idle_until_first_bit(good):
    t, vd = good
    assert np.abs(vd[t < START]).max() < 1e-6
    assert abs(np.interp(START + 2e-12, t, vd)) < 0.05


def test_delay_moves_every_bit(tmp_path):
    delay = 30e-12
    text = source_text(BITS[:12], START, delay=delay)
    t, vd = simulate(tmp_path, text, START + delay + 14 * UI)
    assert check(t, vd, BITS[:12], START + delay) == []
    assert check(t, vd, BITS[:12], START) != []


def test_swapped_polarity_is_caught(tmp_path):
    text = source_text(BITS, START, positive="txn", negative="txp")
    t, vd = simulate(tmp_path, text, START + (len(BITS) + 2) * UI)
    assert check(t, vd, BITS, START) != []


def test_halved_swing_is_caught(tmp_path):
    text = source_text(BITS, START, swing=txsource.SWING / 2)
    t, vd = simulate(tmp_path, text, START + (len(BITS) + 2) * UI)
    assert check(t, vd, BITS, START) != []


def test_reversed_bit_order_is_caught(good):
    t, vd = good
    assert check(t, vd, BITS[::-1], START) != []


def test_slow_edge_is_caught(good):
    t, vd = good
    assert any("20-80" in p for p in check(t, vd, BITS, START, edge_2080=30e-12))


def test_checker_refuses_missing_input(good):
    t, vd = good
    with pytest.raises(ValueError):
        check(np.array([]), np.array([]), BITS, START)
    with pytest.raises(ValueError):
        check(t, vd, [], START)
    with pytest.raises(ValueError):
        check(t[:10], vd[:10], BITS, START)


@pytest.mark.parametrize("bits", ["", [], "0120", [0, 2, 1], [1, 0.5], None, [True, False], "1 0"])
def test_garbled_bits_raise(bits):
    with pytest.raises(ValueError):
        source_text(bits, START)


def test_text_has_both_legs_behind_50_ohm():
    text = source_text("10", START, name="tx")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert "Rtxp tx_p_oc txp 50" in lines
    assert "Rtxn tx_n_oc txn 50" in lines
    assert sum(x.startswith("Vtxp ") or x.startswith("Vtxn ") for x in lines) == 2


def test_behavioural_legs_draw_the_same_waveform(tmp_path):
    text = source_text(BITS, START, breakpoints=False)
    assert "PWL(" not in text and text.count("v=pwl(time,") == 2
    t, vd = simulate(tmp_path, text, START + (len(BITS) + 2) * UI)
    assert check(t, vd, BITS, START) == []
    assert check(t, vd, BITS[::-1], START) != []


def test_behavioural_halved_swing_is_caught(tmp_path):
    text = source_text(BITS, START, swing=txsource.SWING / 2, breakpoints=False)
    t, vd = simulate(tmp_path, text, START + (len(BITS) + 2) * UI)
    assert check(t, vd, BITS, START) != []
