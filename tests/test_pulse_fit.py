import numpy as np
import pytest

from gangtrack import prbs
from gangtrack.waves import WaveError
from model import blocks, extract
from model.extract import ExtractError

UI = 62.5e-12
PER = 8
DT = UI / PER
LAUNCH = 100e-12
T0 = 2 * UI
# a pulse of 7 UI: a precursor, the main cursor, a negative first postcursor and a tail to zero
TAPS = np.array([0.0, 0.03, 0.40, -0.08, 0.02, 0.01, 0.0])


def known_pulse():
    """The taps joined by straight lines on the fit's grid, 8 samples a UI."""
    moments = np.arange(TAPS.size * PER) / PER
    return np.interp(moments, np.arange(TAPS.size), TAPS)


def response(pulse, bits, zero=0.3, launch=LAUNCH, noise=0.0):
    """Output of the pulse's superposition over the bits on a grid that holds every fit point."""
    first = LAUNCH + T0
    time = first + DT * np.arange(-int(first // DT), (len(bits) + 2) * PER)
    moments = T0 + DT * np.arange(pulse.size)
    after = time[:, None] - launch - UI * np.arange(len(bits))[None, :]
    signal = ((np.asarray(bits) - 0.5)[None, :] * np.interp(after, moments, pulse, left=0, right=0)).sum(axis=1)
    signal += noise * np.random.default_rng(7).standard_normal(time.size) * (time > LAUNCH)
    return time, zero + signal


def fit(time, output, bits, launch=LAUNCH, count=TAPS.size * PER):
    return extract.fit_pulse(time, output, bits, launch, T0, DT, count)


def test_fit_recovers_a_known_pulse():
    bits = prbs.prbs7(150)
    pulse = known_pulse()
    found = fit(*response(pulse, bits), bits)
    assert found == pytest.approx(pulse, abs=1e-9)


def test_fit_under_noise_within_half_a_millivolt():
    bits = prbs.prbs7(150)
    pulse = known_pulse()
    found = fit(*response(pulse, bits, noise=0.3e-3), bits)
    assert np.max(np.abs(found - pulse)) < 0.5e-3


def test_fit_tells_a_doubled_or_shifted_pulse():
    bits = prbs.prbs7(150)
    pulse = known_pulse()
    doubled = fit(*response(2 * pulse, bits), bits)
    assert np.max(np.abs(doubled - pulse)) > 0.1
    # the output of a bit launched one UI later than the fit assumes
    shifted = fit(*response(pulse, bits, launch=LAUNCH + UI), bits)
    assert np.max(np.abs(shifted - pulse)) > 0.1
    assert shifted[PER:] == pytest.approx(pulse[:-PER], abs=1e-9)


def test_residual_of_the_true_pulse_against_wrong_ones():
    bits = prbs.prbs7(150)
    pulse = known_pulse()
    time, output = response(pulse, bits)
    residual = lambda samples: extract.pulse_residual(time, output, bits, LAUNCH, T0, DT, samples, T0, DT)
    assert residual(pulse) < 1e-9
    # no pulse leaves the whole signal, half the pulse half of it, on either side
    signal = residual(np.zeros(pulse.size))
    assert signal > 0.1
    assert residual(0.5 * pulse) == pytest.approx(0.5 * signal, rel=1e-6)
    assert residual(1.5 * pulse) == pytest.approx(0.5 * signal, rel=1e-6)
    assert residual(np.roll(pulse, PER)) > 0.1


def test_residual_of_a_pulse_on_another_grid():
    bits = prbs.prbs7(150)
    pulse = known_pulse()
    time, output = response(pulse, bits)
    # the same pulse on a grid twice as fine, starting one sample earlier with a zero
    fine = np.interp(np.arange(2 * pulse.size + 2) * DT / 2 - DT / 2, DT * np.arange(pulse.size), pulse, left=0.0)
    assert extract.pulse_residual(time, output, bits, LAUNCH, T0 - DT / 2, DT / 2, fine, T0, DT) < 1e-6


def test_fit_rejects_garbled_or_missing_input():
    bits = prbs.prbs7(150)
    time, output = response(known_pulse(), bits)
    with pytest.raises(ExtractError, match="zeros and ones"):
        fit(time, output, np.where(bits == 1, 2, 0))
    with pytest.raises(ExtractError, match="zeros and ones"):
        fit(time, output, [])
    broken = output.copy()
    broken[500] = np.nan
    with pytest.raises(ExtractError, match="NaN"):
        fit(time, broken, bits)
    with pytest.raises(ExtractError):
        fit(time[::-1], output, bits)
    with pytest.raises(ExtractError, match="too few"):
        fit(time, output, bits[:10])
    with pytest.raises(ExtractError, match="whole number"):
        fit(time, output, bits, count=TAPS.size * PER + 3)
    with pytest.raises(ExtractError, match="outside the run"):
        fit(time, output, bits, launch=time[-1] + UI)
    with pytest.raises(ExtractError, match="before the first bit"):
        fit(time, output + 0.01 * (time > 20e-12), bits)
    with pytest.raises(ExtractError, match="whole number"):
        extract.fit_pulse(time, output, bits, LAUNCH, T0, UI / 7.5, 60)
    with pytest.raises(ExtractError, match="finite"):
        extract.pulse_residual(time, output, bits, LAUNCH, T0, DT, [0.1, np.inf], T0, DT)


# The summer block's PRBS7 run

def write_prbs_run(folder, pulse, t0, dt, scale=1.0):
    """A wrdata file of the CTLE legs over the block's PRBS7 bits, the differential output being the pulse's
    superposition times scale about a 0.5 V common mode."""
    bits = prbs.prbs7(blocks.PRBS_WARM_BITS + prbs.PERIOD)
    first = blocks.LAUNCH + t0
    time = first + dt * np.arange(-int(first // dt), (len(bits) + 3) * round(UI / dt))
    moments = t0 + dt * np.arange(pulse.size)
    after = time[:, None] - blocks.LAUNCH - UI * np.arange(len(bits))[None, :]
    signal = scale * ((bits - 0.5)[None, :] * np.interp(after, moments, pulse, left=0, right=0)).sum(axis=1)
    rows = ["time v(c2p) v(c2n)"] + [f"{t:.9e} {0.5 + v / 2:.9e} {0.5 - v / 2:.9e}" for t, v in zip(time, signal)]
    (folder / "prbs.dat").write_text("\n".join(rows) + "\n")


def block_pulse():
    """A 6 UI pulse from 1 UI ahead of its rise on 32 samples a UI, zero after."""
    moments = np.arange(blocks.FIT_UI * 32) / 32
    return np.interp(moments, [0, 1, 2, 3, 4, 5, 6], [0.0, 0.02, 0.45, -0.09, 0.03, 0.01, 0.0], right=0.0)


def test_block_fit_recovers_the_pulse_and_tells_the_single_bit_one(tmp_path):
    pulse = block_pulse()
    t0, dt = 150e-12, UI / 32
    write_prbs_run(tmp_path, pulse, t0, dt)
    # an isolated bit's pulse at two thirds of the height, on a longer grid
    single = {"t0_s": t0, "dt_s": dt, "v": (2 / 3 * np.concatenate([pulse, np.zeros(64)])).tolist()}
    params, figures = blocks.prbs_pulse(tmp_path, single)
    assert params["t0_s"] == t0 and params["dt_s"] == dt
    assert np.array(params["v"]) == pytest.approx(pulse, abs=1e-6)
    assert figures["fitted_peak_mv"] == pytest.approx(450.0, abs=0.01)
    assert figures["single_bit_peak_mv"] == pytest.approx(300.0, abs=0.01)
    assert figures["fitted_residual_mv"] < 1e-3
    assert figures["single_bit_residual_mv"] == pytest.approx(figures["output_rms_mv"] / 3, rel=1e-3)


def test_block_fit_follows_a_doubled_output(tmp_path):
    pulse = block_pulse()
    write_prbs_run(tmp_path, pulse, 150e-12, UI / 32, scale=2.0)
    params, _ = blocks.prbs_pulse(tmp_path, {"t0_s": 150e-12, "dt_s": UI / 32, "v": pulse.tolist()})
    assert np.max(np.abs(np.array(params["v"]) - pulse)) > 0.4


def test_block_fit_missing_or_garbled_run(tmp_path):
    single = {"t0_s": 150e-12, "dt_s": UI / 32, "v": block_pulse().tolist()}
    with pytest.raises(WaveError, match="cannot read"):
        blocks.prbs_pulse(tmp_path, single)
    write_prbs_run(tmp_path, block_pulse(), 150e-12, UI / 32)
    text = (tmp_path / "prbs.dat").read_text().splitlines()
    (tmp_path / "prbs.dat").write_text("\n".join(text[:2000]) + "\n")
    with pytest.raises(ExtractError, match="too few"):
        blocks.prbs_pulse(tmp_path, single)
    text[50] = text[50].replace("e-01", "x-01", 1)
    (tmp_path / "prbs.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(WaveError, match="not a number"):
        blocks.prbs_pulse(tmp_path, single)
    (tmp_path / "prbs.dat").write_text("time v(c2p)\n0 0.5\n1e-9 0.5\n")
    with pytest.raises(WaveError, match="missing"):
        blocks.prbs_pulse(tmp_path, single)
