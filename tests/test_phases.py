import math

import numpy as np
import pytest

from gangtrack.measure import MeasureError
from gangtrack.phases import PHASES, phase_edges, spacing_error, trapezoid_source

PS = 1e-12
PERIOD = 250 * PS
VDD = 0.7


def ideal_edges(cycles=6, shifts=None, first=100 * PS):
    shifts = shifts or {}
    return {name: first + k * PERIOD / 4 + np.arange(cycles) * PERIOD + shifts.get(name, 0.0)
            for k, name in enumerate(PHASES)}


def clock(time, first, duty=0.5, edge=10 * PS):
    """Square wave with linear edges, rising at first + n * PERIOD."""
    phase = np.mod(time - first, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def test_ideal_phases_have_no_error():
    result = spacing_error(ideal_edges(), PERIOD)
    assert result.worst == pytest.approx(0.0, abs=1e-3 * PS)
    assert result.spacings.shape == (5, 4)
    assert np.allclose(result.spacings, PERIOD / 4, atol=1e-3 * PS)


def test_known_late_phase():
    result = spacing_error(ideal_edges(shifts={"ck90": 3 * PS}), PERIOD)
    assert result.worst == pytest.approx(3 * PS, abs=0.01 * PS)
    assert result.spacings[0] == pytest.approx([65.5 * PS, 59.5 * PS, 62.5 * PS, 62.5 * PS], abs=0.01 * PS)


@pytest.mark.parametrize("late, early, worst", [(3, 5, 5), (5, 3, 5)])
def test_worst_picked_in_either_order(late, early, worst):
    shifts = {"ck90": late * PS, "ck270": -early * PS}
    assert spacing_error(ideal_edges(shifts=shifts), PERIOD).worst == pytest.approx(worst * PS, abs=0.01 * PS)


def test_worst_cycle_found_whichever_comes_first():
    for bad_cycle in (1, 3):
        edges = ideal_edges()
        edges["ck180"] = edges["ck180"].copy()
        edges["ck180"][bad_cycle] += 4 * PS
        result = spacing_error(edges, PERIOD)
        assert result.worst == pytest.approx(4 * PS, abs=0.01 * PS)
        assert result.worst_edge == pytest.approx(edges["ck0"][bad_cycle])


def test_swapped_phases_are_not_reordered():
    edges = ideal_edges()
    edges["ck90"], edges["ck270"] = edges["ck270"], edges["ck90"]
    assert spacing_error(edges, PERIOD).worst == pytest.approx(125 * PS, abs=0.01 * PS)


def test_window_limits_the_cycles():
    edges = ideal_edges(cycles=8)
    edges["ck90"] = edges["ck90"].copy()
    edges["ck90"][0] += 10 * PS
    start = edges["ck0"][1] - 1 * PS
    assert spacing_error(edges, PERIOD, start=start).worst == pytest.approx(0.0, abs=1e-3 * PS)
    assert spacing_error(edges, PERIOD).worst == pytest.approx(10 * PS, abs=0.01 * PS)


def test_rising_edges_from_waveforms():
    time = np.arange(0, 2.2e-9, 0.5 * PS)
    waves = {name: clock(time, 100 * PS + k * PERIOD / 4) for k, name in enumerate(PHASES)}
    waves["ck180"] = clock(time, 100 * PS + PERIOD / 2 + 2 * PS)
    result = spacing_error(phase_edges(time, waves, VDD / 2), PERIOD)
    assert result.worst == pytest.approx(2 * PS, abs=0.05 * PS)


def test_inverted_phase_is_caught():
    # ck180 taken as the inverse of a 40 % duty ck0 rises 100 ps after ck0, not 125 ps
    time = np.arange(0, 2.2e-9, 0.5 * PS)
    waves = {name: clock(time, 100 * PS + k * PERIOD / 4, duty=0.4) for k, name in enumerate(PHASES)}
    waves["ck180"] = VDD - waves["ck0"]
    assert spacing_error(phase_edges(time, waves, VDD / 2), PERIOD).worst == pytest.approx(25 * PS, abs=0.2 * PS)


def test_missing_phase_fails():
    edges = ideal_edges()
    del edges["ck270"]
    with pytest.raises(MeasureError):
        spacing_error(edges, PERIOD)


def test_empty_or_garbled_edges_fail():
    for bad in (np.array([]), np.array([1e-10, np.nan]), np.array([2e-10, 1e-10]), np.zeros((2, 2))):
        edges = ideal_edges()
        edges["ck90"] = bad
        with pytest.raises(MeasureError):
            spacing_error(edges, PERIOD)


def test_no_complete_cycle_fails():
    edges = ideal_edges(cycles=1)
    with pytest.raises(MeasureError):
        spacing_error(edges, PERIOD)
    with pytest.raises(MeasureError):
        spacing_error(ideal_edges(), PERIOD, start=1.0)


def test_bad_period_fails():
    with pytest.raises(MeasureError):
        spacing_error(ideal_edges(), 0.0)


# breakpoint-free bench clock

def pulse(time, low, high, delay, edge, period):
    """ngspice pulse(low high delay edge edge period/2-edge period)."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(time < delay, low, low + (high - low) * (rise - fall))


def source_values(line, times):
    """Values of a B source line at the times, its expression evaluated as written."""
    name, plus, minus, expression = line.split(" ", 3)
    assert name.startswith("B") and minus == "0" and expression.startswith("v=")
    functions = {"u": lambda x: 1.0 if x > 0 else 0.0, "min": min, "max": max, "asin": math.asin, "sin": math.sin}
    return np.array([eval(expression[2:], {"__builtins__": {}}, dict(functions, time=t)) for t in times])


@pytest.mark.parametrize("low, high, delay, edge", [(0.0, VDD, 20 * PS, 20 * PS), (0.65, 0.35, 162.5 * PS, 40 * PS)])
def test_trapezoid_source_is_the_pulse(low, high, delay, edge):
    times = np.linspace(0, 4 * PERIOD, 2001)
    line = trapezoid_source("ph1", "ph1", low, high, delay, edge, PERIOD)
    assert line.startswith("Bph1 ph1 0 v=")
    values = source_values(line, times)
    assert values == pytest.approx(pulse(times, low, high, delay, edge, PERIOD), abs=1e-6)

    # mid-swing on the rising edge a half edge after the delay, and the other way a half period later
    middle = (low + high) / 2
    assert source_values(line, [delay + edge / 2, delay + edge / 2 + PERIOD / 2]) == pytest.approx([middle, middle], abs=1e-9)
    quarter = low + (high - low) / 4
    assert source_values(line, [delay + edge / 4])[0] == pytest.approx(quarter, abs=1e-6)


@pytest.mark.parametrize("edge", [0.0, -PS, PERIOD / 2, PERIOD])
def test_trapezoid_source_refuses_an_edge_that_does_not_fit(edge):
    with pytest.raises(MeasureError):
        trapezoid_source("ph0", "ph0", 0.0, VDD, 0.0, edge, PERIOD)
