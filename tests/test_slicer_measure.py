import importlib.util
import math
import pathlib

import numpy as np
import pytest

from gangtrack import offset
from gangtrack.offset import OffsetError, TrimSearch, bisect, flip_point, sigma, spread_pct, trim_word, worst

ROOT = pathlib.Path(__file__).resolve().parent.parent


def slicer(threshold):
    """Synthetic StrongARM: outp wins where the input is above its threshold."""
    return lambda value: int(value > threshold)


# Flip point

@pytest.mark.parametrize("threshold", [0.0123, -0.0123, 0.0004])
def test_flip_point_on_a_ramp(threshold):
    inputs = np.linspace(-0.05, 0.05, 201)
    decisions = [slicer(threshold)(value) for value in inputs]
    assert flip_point(inputs, decisions) == pytest.approx(threshold, abs=0.25e-3)


@pytest.mark.parametrize("threshold", [0.0217, -0.0388])
def test_flip_point_after_bisection(threshold):
    decide = slicer(threshold)
    low, high = -0.064, 0.064
    inputs, decisions = [], []
    for _ in range(9):
        middle = 0.5 * (low + high)
        decision = decide(middle)
        inputs.append(middle)
        decisions.append(decision)
        low, high = bisect(low, high, decision)
    assert flip_point(inputs, decisions) == pytest.approx(threshold, abs=0.26e-3)


def test_flip_point_takes_any_order():
    inputs = np.array([0.01, -0.02, 0.03, 0.0, -0.01])
    decisions = [slicer(0.005)(value) for value in inputs]
    assert flip_point(inputs, decisions) == pytest.approx(0.005)


def test_flip_point_counts_a_lone_odd_decision():
    inputs = np.arange(-10, 11) * 1e-3
    decisions = (inputs > 0.0025).astype(int)
    decisions[11] = 1
    assert flip_point(inputs, decisions) == pytest.approx(0.0015)


def test_swapped_outputs_raise():
    inputs = np.linspace(-0.05, 0.05, 101)
    decisions = [1 - slicer(0.01)(value) for value in inputs]
    with pytest.raises(OffsetError, match="swapped"):
        flip_point(inputs, decisions)


@pytest.mark.parametrize("inputs, decisions", [
    ([], []),
    ([0.0, 0.01], [0]),
    ([0.0, 0.01, 0.02], [0, 0, 0]),
    ([0.0, 0.01, 0.02], [1, 1, 1]),
    ([0.0, 0.01, 0.02], [0, 2, 1]),
    ([0.0, np.nan, 0.02], [0, 1, 1]),
    ([0.0, 0.0, 0.02], [0, 1, 1]),
    (["a", "b"], [0, 1]),
    (None, [0, 1]),
])
def test_missing_or_garbled_decisions_raise(inputs, decisions):
    with pytest.raises(OffsetError):
        flip_point(inputs, decisions)


def test_bisect_moves_toward_the_flip():
    assert bisect(-0.064, 0.064, 1) == (-0.064, 0.0)
    assert bisect(-0.064, 0.064, 0) == (0.0, 0.064)
    with pytest.raises(OffsetError):
        bisect(0.01, 0.01, 1)
    with pytest.raises(OffsetError):
        bisect(-0.01, 0.01, 0.5)


# Trim search

def test_trim_word():
    assert trim_word(5) == [1, 0, 1, 0, 0, 0, 1]
    assert trim_word(-5) == [1, 0, 1, 0, 0, 0, 0]
    assert trim_word(-63) == [1, 1, 1, 1, 1, 1, 0]
    assert trim_word(0) == [0] * 7
    for bad in (64, -64, 2.5):
        with pytest.raises(OffsetError):
            trim_word(bad)


@pytest.mark.parametrize("total, step", [(-0.020, 0.0015), (0.020, 0.0015), (0.0031, 0.0015), (-0.080, 0.0015)])
def test_trim_search_nulls_the_offset(total, step):
    # A positive code moves the threshold down by one step a code, as the strongarm trim does.
    def density(code):
        return float(total + code * step > 0)

    search = TrimSearch()
    runs = 0
    while not search.done:
        search.record(density(search.trial()))
        runs += 1
    assert runs == 7
    if abs(total) < offset.TRIM_FULL * step:
        assert abs(total + search.code * step) <= step
        assert np.sign(search.code) == -np.sign(total)
    else:
        assert search.code == -np.sign(total) * offset.TRIM_FULL


@pytest.mark.parametrize("total", [-0.020, 0.020, -0.2])
def test_trim_search_brackets_the_flip(total):
    step = 0.0015

    def density(code):
        return float(total + code * step > 0)

    search = TrimSearch()
    with pytest.raises(OffsetError):
        search.beyond
    while not search.done:
        search.record(density(search.trial()))
    if search.beyond is None:
        assert abs(search.code) == offset.TRIM_FULL
        return
    assert abs(search.beyond - search.code) == 1
    assert not search.bracketed(density(search.code))
    assert search.bracketed(density(search.beyond))
    assert search.bracketed(0.5)


def test_trim_search_rejects_bad_density():
    search = TrimSearch()
    with pytest.raises(OffsetError):
        search.record(1.5)
    with pytest.raises(OffsetError):
        search.record(float("nan"))


# Worst and sigma

@pytest.mark.parametrize("values, index, value", [
    ([0.004, -0.009, 0.007], 1, -0.009),
    ([-0.009, 0.004, 0.007], 0, -0.009),
    ([0.007, 0.004, -0.009], 2, -0.009),
    ([0.011, -0.002], 0, 0.011),
    ([-0.002, 0.011], 1, 0.011),
])
def test_worst_in_both_orders(values, index, value):
    assert worst(values) == (index, pytest.approx(value))


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [[0.1, 0.2]], None])
def test_worst_of_garbled_values_raises(values):
    with pytest.raises(OffsetError):
        worst(values)


def test_sigma():
    values = np.random.default_rng(4).normal(0.0, 0.011, 4000)
    assert sigma(values) == pytest.approx(0.011, rel=0.05)
    assert sigma([1, 2, 3, 4, 5, 6, 7, 8]) == pytest.approx(np.std(np.arange(1, 9), ddof=1))
    with pytest.raises(OffsetError):
        sigma([0.01, 0.02])


# Tap weight spread

@pytest.mark.parametrize("weights", [[0.020, 0.0196, 0.0199, 0.0200], [0.0200, 0.0199, 0.0196, 0.020]])
def test_spread_in_both_orders(weights):
    assert spread_pct(weights) == pytest.approx(2.0, abs=1e-9)


def test_spread_of_negative_weights():
    # A tap that pushes the other way gives negative weights; the spread is still of the magnitude.
    assert spread_pct([-0.010, -0.0095]) == pytest.approx(5.0, abs=1e-9)


def test_halved_weight_is_a_spread_of_half():
    assert spread_pct([0.02, 0.01, 0.02, 0.02]) == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize("weights", [[], [0.02], [0.02, np.nan], [0.0, 0.0], None])
def test_spread_of_garbled_weights_raises(weights):
    with pytest.raises(OffsetError):
        spread_pct(weights)


def test_tap_deck_has_one_copy_an_input(monkeypatch, tmp_path):
    bench = load_bench()
    (tmp_path / "cells.spice").write_text("\n".join(
        (ROOT / "cells" / f"{cell}.sp").read_text() for cell in
        ("bias_gen", "rx_term", "ctle_stage", "tap_dac", "summer", "strongarm", "strongarm_err", "sr_latch", "clk_way")))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    deck = bench.Bench().tap_deck()
    for index, amplitude in enumerate(bench.TAP_INPUTS):
        assert f"n.xsum{index}.ntap_p " in deck
        for side, sign in (("p", 1), ("n", -1)):
            line = next(line for line in deck.splitlines() if line.startswith(f"vin{index}{side} "))
            levels = [float(value) for value in line.replace(")", "").split()[4::2]]
            # positive before the turn, negative after it, about the common mode
            assert levels[0] - levels[-1] == pytest.approx(sign * amplitude, abs=1e-9)
            assert levels[0] + levels[-1] == pytest.approx(2 * bench.COMMON_MODE, abs=1e-9)


# Bench input

def load_bench():
    spec = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_needs_its_environment(monkeypatch):
    bench = load_bench()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.Bench()


def test_bench_rejects_a_missing_netlist(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(OSError):
        bench.Bench()


def test_front_end_keeps_the_lane_paths():
    front = load_bench().front_subckt()
    for name in ("xterm", "xctle1", "xctle2", "xbias", "xtapdac", "xclk0", "xsum3", "xsad0", "xsae3", "xlatd2"):
        assert f"\n{name} " in front.text
    assert "pi_mixer" not in front.text and "demux2" not in front.text
    assert front.ports[-4:] == ["ck0", "ck90", "ck180", "ck270"]


def test_nodesets_from_wrnodev(tmp_path):
    bench = load_bench()
    path = tmp_path / "operating.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(supply) = 0.7\n.ic v(resolved) = 1e-06\n"
                    ".ic v(u0.intp) = 0.69\n")
    assert bench.nodesets(path) == ".nodeset v(supply) = 0.7\n.nodeset v(u0.intp) = 0.69\n"
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(bench.BenchError):
        bench.nodesets(path)
    with pytest.raises(bench.BenchError):
        bench.nodesets(tmp_path / "none.ic")


def test_bisection_steps_share_the_flattened_slicers(monkeypatch, tmp_path):
    bench = load_bench()
    (tmp_path / "cells.spice").write_text((ROOT / "cells" / "strongarm.sp").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    run = bench.Bench()
    slicers = [bench.Slicer("strongarm", seed, "xsa", 0, bench.RAW_SPAN) for seed in (1, 2)]
    first = run.bisect_deck(slicers)
    slicers[0].low, slicers[0].high = bench.offset.bisect(slicers[0].low, slicers[0].high, 1)
    second = run.bisect_deck(slicers)
    assert len(run.flat) == 2
    changed = [(a, b) for a, b in zip(first.splitlines(), second.splitlines()) if a != b]
    assert [a.split()[0] for a, _ in changed] == ["vin0p", "vin0n"]
    assert float(changed[0][1].split()[3]) == pytest.approx(bench.COMMON_MODE - bench.RAW_SPAN / 4)


@pytest.mark.parametrize("total", [-0.020, 0.0031])
def test_skipped_top_bit_takes_the_same_path(total):
    step = 0.0015

    def density(code):
        return float(total + code * step > 0)

    full, short = TrimSearch(), TrimSearch()
    full.record(density(0))
    short.record(density(0))
    short.skip()
    trials = []
    while not full.done:
        code = full.trial()
        trials.append(code)
        full.record(density(code))
    while not short.done:
        short.record(density(short.trial()))
    assert abs(trials[0]) == 32
    assert short.code == full.code and short.beyond == full.beyond


def test_skip_needs_a_side_and_an_open_search():
    search = TrimSearch()
    with pytest.raises(OffsetError):
        search.skip()
    search.record(1.0)
    for _ in range(offset.TRIM_BITS):
        search.skip()
    assert search.done and search.code == 0
    with pytest.raises(OffsetError):
        search.skip()


def test_phases_start_low_and_rise_a_quarter_period_apart(monkeypatch, tmp_path):
    bench = load_bench()
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    sources = [line for line in bench.Bench().phases() if line.startswith("Bph")]
    assert len(sources) == 4
    functions = {"u": lambda x: 1.0 if x > 0 else 0.0, "min": min, "max": max, "asin": math.asin, "sin": math.sin}

    def value(line, time):
        return eval(line.split(" ", 3)[3][2:], {"__builtins__": {}}, dict(functions, time=time))

    for index, line in enumerate(sources):
        middle = bench.PHASE_START + index * bench.UI + bench.PHASE_EDGE / 2
        assert value(line, 0.0) == pytest.approx(0.0, abs=1e-9)
        assert value(line, middle) == pytest.approx(0.35, abs=1e-6)
        assert value(line, middle + bench.PERIOD / 4) == pytest.approx(0.7, abs=1e-6)
        assert value(line, middle + bench.PERIOD / 2) == pytest.approx(0.35, abs=1e-6)
        assert value(line, middle - bench.PHASE_EDGE / 2 + bench.PERIOD) == pytest.approx(0.0, abs=1e-6)
