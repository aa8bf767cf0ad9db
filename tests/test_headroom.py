import numpy as np
import pytest

from gangtrack.headroom import Headroom, current_dip, headroom, worst
from gangtrack.measure import MeasureError

PS = 1e-12
TIME = np.arange(0, 1001) * PS
VDSAT = np.full_like(TIME, 0.1)


def dip(depth, centre):
    """0.2 V with a triangular dip of depth volts, 100 ps wide at its base, centred at centre."""
    return 0.2 - depth * np.clip(1 - np.abs(TIME - centre) / (50 * PS), 0, None)


def test_known_dip():
    result = headroom(TIME, dip(0.15, 500 * PS), VDSAT, 100 * PS, 900 * PS)
    assert result.worst_v == pytest.approx(-0.05, abs=1e-6)
    assert result.time_s == pytest.approx(500 * PS, abs=0.5 * PS)
    # under vdsat while the dip is more than 0.1 V deep: a third of its 100 ps base, 33 ps of 800
    assert result.below_fraction == pytest.approx(100 / 3 / 800, rel=0.05)


def test_saturated_throughout_is_positive():
    result = headroom(TIME, dip(0.05, 500 * PS), VDSAT, 100 * PS, 900 * PS)
    assert result.worst_v == pytest.approx(0.05, abs=1e-6)
    assert result.below_fraction == 0


def test_vdsat_is_subtracted_pointwise():
    vdsat = np.where(TIME > 700 * PS, 0.18, 0.1)
    result = headroom(TIME, np.full_like(TIME, 0.2), vdsat, 100 * PS, 900 * PS)
    assert result.worst_v == pytest.approx(0.02, abs=1e-9)
    assert result.time_s > 700 * PS


def test_dip_outside_window_is_ignored():
    result = headroom(TIME, dip(0.15, 50 * PS), VDSAT, 200 * PS, 900 * PS)
    assert result.worst_v == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_lowest_in_either_order(order):
    results = {"a": Headroom(0.03, 1e-9, 0.0), "b": Headroom(-0.01, 2e-9, 0.1)}
    name, result = worst({key: results[key] for key in order})
    assert name == "b"
    assert result.worst_v == pytest.approx(-0.01)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst({})


@pytest.mark.parametrize("case", [
    lambda: headroom(TIME, dip(0.1, 500 * PS)[:-5], VDSAT, 100 * PS, 900 * PS),
    lambda: headroom(TIME, np.where(TIME > 400 * PS, np.nan, 0.2), VDSAT, 100 * PS, 900 * PS),
    lambda: headroom(TIME, dip(0.1, 500 * PS), np.zeros_like(TIME), 100 * PS, 900 * PS),
    lambda: headroom(TIME, dip(0.1, 500 * PS), VDSAT, 900 * PS, 100 * PS),
    lambda: headroom(TIME, dip(0.1, 500 * PS), VDSAT, 100 * PS, 2000 * PS),
    lambda: headroom(TIME, dip(0.1, 500 * PS), VDSAT, 500 * PS, 503 * PS),
    lambda: headroom(TIME[::-1], dip(0.1, 500 * PS), VDSAT, 100 * PS, 900 * PS),
    lambda: headroom([], [], [], 0, 1),
])
def test_missing_or_garbled_input_fails(case):
    with pytest.raises(MeasureError):
        case()


def test_current_dip_known_answer():
    current = 1e-3 * (1 - 0.2 * np.clip(1 - np.abs(TIME - 500 * PS) / (50 * PS), 0, None))
    # the mean over 800 ps loses a 100 ps triangle of 0.2 mA height: 0.01 mA
    assert current_dip(TIME, current, 100 * PS, 900 * PS) == pytest.approx(0.8 / 0.9875, rel=1e-3)


def test_current_dip_of_no_current_fails():
    with pytest.raises(MeasureError):
        current_dip(TIME, np.zeros_like(TIME), 100 * PS, 900 * PS)
    with pytest.raises(MeasureError):
        current_dip(TIME, np.ones_like(TIME), 100 * PS, 5000 * PS)
