import numpy as np
import pytest

from gangtrack.measure import MeasureError
from gangtrack.waves import WaveError
from gangtrack.way_windows import figures, integrate_windows, lane_windows

VDD = 0.7
PS = 1e-12
UI = 62.5 * PS
PERIOD = 4 * UI
EDGE = 8 * PS
STOP = 20 * PERIOD
TIME = np.arange(0.0, STOP, 1 * PS)
TOLERANCE = 0.05


def int_wave(width, first=10 * PS, widths=None):
    """int of one way: a high pulse of the given width every period, with linear edges, from first on."""
    points = [(-1.0, 0.0)]
    for number, rise in enumerate(np.arange(first, STOP, PERIOD)):
        high = widths.get(number, width) if widths else width
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + high - EDGE / 2, VDD), (rise + high + EDGE / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(TIME, times, levels)


def lane(widths_ps):
    return [int_wave(width * PS, first=10 * PS + way * UI) for way, width in enumerate(widths_ps)]


def measured(signals, start=2 * PERIOD, stop=STOP):
    return integrate_windows(TIME, signals, VDD, start, stop)


# Known windows

def test_equal_windows_read_one_ui():
    found = measured(lane([62.5] * 4))
    for mean in found.means:
        assert mean == pytest.approx(62.5 * PS, abs=TOLERANCE * PS)
    assert found.error_s == pytest.approx(0.0, abs=TOLERANCE * PS)


def test_each_way_keeps_its_own_width():
    found = measured(lane([57.7, 64.0, 61.3, 63.0]))
    assert [mean / PS for mean in found.means] == pytest.approx([57.7, 64.0, 61.3, 63.0], abs=TOLERANCE)
    assert found.error_s / PS == pytest.approx(4.8, abs=TOLERANCE)
    assert found.worst_way == 0


def test_windows_counted_inside_the_span_only():
    found = measured(lane([62.5] * 4), start=4 * PERIOD, stop=12 * PERIOD)
    # way 3's last window closes after the span
    assert [way.size for way in found.widths] == [8, 8, 8, 7]


def test_long_window_reads_long():
    found = measured(lane([125.0, 62.5, 62.5, 62.5]))
    assert found.means[0] / PS == pytest.approx(125.0, abs=TOLERANCE)
    assert found.error_s / PS == pytest.approx(62.5, abs=TOLERANCE)


def test_inverted_int_reads_the_low_time():
    signals = lane([62.5] * 4)
    signals[1] = VDD - signals[1]
    found = measured(signals)
    assert found.means[1] / PS == pytest.approx(187.5, abs=TOLERANCE)
    assert found.worst_way == 1


# Worst window and worst way

@pytest.mark.parametrize("short, long, worst", [(57.0, 66.9, 0), (60.0, 68.0, 2)])
def test_worst_way_either_order(short, long, worst):
    found = measured(lane([short, 62.5, long, 62.5]))
    assert found.worst_way == worst
    assert found.error_s / PS == pytest.approx(max(62.5 - short, long - 62.5), abs=TOLERANCE)


def test_one_long_window_sets_the_error_not_the_mean():
    signals = lane([62.5] * 4)
    signals[3] = int_wave(62.5 * PS, first=10 * PS + 3 * UI, widths={9: 70.0 * PS})
    found = measured(signals)
    assert found.error_s / PS == pytest.approx(7.5, abs=TOLERANCE)
    assert found.worst_way == 3
    assert found.means[3] / PS < 64.0


def test_figures_in_ps():
    values = figures(measured(lane([60.0, 63.0, 62.5, 64.5])))
    assert values["window_error_ps"] == pytest.approx(2.5, abs=TOLERANCE)
    assert [values[f"window_way{way}_ps"] for way in range(4)] == pytest.approx([60.0, 63.0, 62.5, 64.5], abs=TOLERANCE)


# Missing and garbled input

def test_three_ways_fail():
    with pytest.raises(MeasureError, match="not 4"):
        measured(lane([62.5] * 4)[:3])


def test_flat_int_fails():
    signals = lane([62.5] * 4)
    signals[2] = np.zeros_like(TIME)
    with pytest.raises(MeasureError, match="windows"):
        measured(signals)


def test_lost_windows_fail():
    signals = lane([62.5] * 4)
    signals[0][TIME > 8 * PERIOD] = 0.0
    with pytest.raises(MeasureError, match="fewer"):
        measured(signals)


def test_nan_fails():
    signals = lane([62.5] * 4)
    signals[1][500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measured(signals)


def test_short_span_fails():
    with pytest.raises(MeasureError, match="span"):
        measured(lane([62.5] * 4), start=10 * PERIOD, stop=11 * PERIOD)


# Lane files

def write_lane(path, signals, names=None):
    names = names or [f"v(xrx.int{way})" for way in range(4)]
    rows = np.column_stack([TIME] + list(signals))
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_lane_file(tmp_path):
    path = tmp_path / "lane.dat"
    write_lane(path, lane([58.0, 64.0, 62.0, 63.0]))
    found = lane_windows(path, VDD, 2 * PERIOD, STOP)
    assert found.error_s / PS == pytest.approx(4.5, abs=TOLERANCE)
    assert found.worst_way == 0


def test_lane_file_without_an_int_fails(tmp_path):
    path = tmp_path / "lane.dat"
    write_lane(path, lane([62.5] * 4), names=["v(xrx.int0)", "v(xrx.int1)", "v(xrx.int2)", "v(xrx.sclk3)"])
    with pytest.raises(WaveError, match="xrx.int3"):
        lane_windows(path, VDD, 2 * PERIOD, STOP)


def test_short_lane_file_fails(tmp_path):
    path = tmp_path / "lane.dat"
    write_lane(path, lane([62.5] * 4))
    with pytest.raises(MeasureError, match="short"):
        lane_windows(path, VDD, 2 * PERIOD, 2 * STOP)


def test_garbled_lane_file_fails(tmp_path):
    path = tmp_path / "lane.dat"
    write_lane(path, lane([62.5] * 4))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        lane_windows(path, VDD, 2 * PERIOD, STOP)
