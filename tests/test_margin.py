import numpy as np
import pytest

from gangtrack.margin import MarginError, edges, error_pct

PS = 1e-12


def tent(delays, left, right, peak=0.2):
    """Eye height of a symmetric eye that closes at left and right."""
    centre = 0.5 * (left + right)
    half = 0.5 * (right - left)
    return peak * (1 - np.abs(delays - centre) / half)


@pytest.mark.parametrize("left, right", [(-10.3 * PS, 10.7 * PS), (-4.4 * PS, 7.6 * PS)])
def test_known_width_off_grid(left, right):
    # 21.0 and 12.0 ps, edges between grid points on either side
    delays = np.arange(-16, 17, 3) * PS
    margin = edges(delays, tent(delays, left, right))
    assert margin.left_s == pytest.approx(left, abs=0.5 * PS)
    assert margin.right_s == pytest.approx(right, abs=0.5 * PS)
    assert margin.width_s == pytest.approx(right - left, abs=0.5 * PS)


def test_unequal_sides_both_orders():
    delays = np.arange(-16, 17, 2) * PS
    first = edges(delays, np.minimum(tent(delays, -12 * PS, 12 * PS), tent(delays, -4 * PS, 20 * PS)))
    second = edges(delays, np.minimum(tent(delays, -4 * PS, 20 * PS), tent(delays, -12 * PS, 12 * PS)))
    assert first.left_s == pytest.approx(-4 * PS, abs=0.5 * PS)
    assert first.right_s == pytest.approx(12 * PS, abs=0.5 * PS)
    assert first == second


def test_edge_outside_scan_fails():
    delays = np.arange(-6, 7, 3) * PS
    with pytest.raises(MarginError, match="right edge"):
        edges(delays, tent(delays, -4 * PS, 20 * PS))


def test_swapped_or_missing_points_fail():
    delays = np.arange(-16, 17, 4) * PS
    heights = tent(delays, -10 * PS, 10 * PS)
    with pytest.raises(MarginError, match="rise"):
        edges(delays[::-1], heights)
    with pytest.raises(MarginError, match="equal"):
        edges(delays[:-1], heights)
    broken = heights.copy()
    broken[3] = np.nan
    with pytest.raises(MarginError, match="NaN"):
        edges(delays, broken)
    with pytest.raises(MarginError, match="closed"):
        edges(delays, -np.abs(heights) - 0.01)


def test_error_pct():
    assert error_pct(24.0, 20.0) == pytest.approx(20.0)
    assert error_pct(16.0, 20.0) == pytest.approx(20.0)
    assert error_pct(10.0, 20.0) == pytest.approx(50.0)
    with pytest.raises(MarginError):
        error_pct(10.0, 0.0)
    with pytest.raises(MarginError):
        error_pct(float("nan"), 20.0)
