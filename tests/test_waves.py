from pathlib import Path

import numpy as np
import pytest

from gangtrack.waves import WaveError, read_wrdata

CASE = Path(__file__).parent / "cases" / "wrdata_od0_clk2g.txt"


def write_variant(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "variant.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_line(number, text):
    return lambda lines: lines[:number] + [text] + lines[number + 1:]


# Reading

def test_reads_vectors_and_time():
    waves = read_wrdata(CASE, ["v(od0)", "v(clk2g)", "i(vsup)"])
    assert sorted(waves) == ["i(vsup)", "v(clk2g)", "v(od0)"]
    assert waves.time.shape == (12,)
    assert waves.time[0] == 0.0
    assert waves.time[4] == pytest.approx(10e-12, rel=1e-12)
    assert waves["v(clk2g)"][4] == pytest.approx(0.35, rel=1e-12)
    assert waves["v(od0)"][-1] == pytest.approx(0.7, rel=1e-12)
    assert waves["i(vsup)"][0] == pytest.approx(-13.2e-3, rel=1e-12)


def test_names_are_case_blind():
    waves = read_wrdata(CASE, ["V(CLK2G)"])
    np.testing.assert_array_equal(waves["V(CLK2G)"], waves["v(clk2g)"])


def test_time_may_repeat(tmp_path):
    path = write_variant(tmp_path, replace_line(3, " 1.00000000e-12  0.0  0.035 -1.33e-02"))
    waves = read_wrdata(path)
    assert waves.time[2] == waves.time[1]


# Missing input

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n  \n")
    with pytest.raises(WaveError, match="empty"):
        read_wrdata(path)


def test_header_only_fails(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:1])
    with pytest.raises(WaveError, match="no data rows"):
        read_wrdata(path)


def test_missing_vector_fails():
    with pytest.raises(WaveError, match=r"v\(od1\)"):
        read_wrdata(CASE, ["v(od0)", "v(od1)"])


def test_lookup_of_absent_vector_fails():
    waves = read_wrdata(CASE)
    with pytest.raises(WaveError, match="no vector"):
        waves["v(od7)"]


# Garbled input

def test_non_numeric_field_fails(tmp_path):
    path = write_variant(tmp_path, replace_line(5, " 1.5e-11  0.0  0.5x25  -1.52e-02"))
    with pytest.raises(WaveError, match=r":6: '0.5x25' is not a number"):
        read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = write_variant(tmp_path, replace_line(7, " 3.0e-11  0.0  0.7"))
    with pytest.raises(WaveError, match=":8: 3 fields where the header has 4"):
        read_wrdata(path)


def test_long_row_fails(tmp_path):
    path = write_variant(tmp_path, replace_line(7, " 3.0e-11  0.0  0.7  -1.38e-02  0.1"))
    with pytest.raises(WaveError, match=":8: 5 fields"):
        read_wrdata(path)


def test_backward_time_fails(tmp_path):
    path = write_variant(tmp_path, replace_line(9, " 2.5e-11  0.14  0.7  -1.61e-02"))
    with pytest.raises(WaveError, match=":10: time runs backwards"):
        read_wrdata(path)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_nan_fails(tmp_path, value):
    path = write_variant(tmp_path, replace_line(6, f" 2.0e-11  {value}  0.7  -1.49e-02"))
    with pytest.raises(WaveError, match=":7: NaN or infinite"):
        read_wrdata(path)


def test_file_without_singlescale_fails(tmp_path):
    path = tmp_path / "multiscale.txt"
    path.write_text(" time v(od0) time v(clk2g)\n 0 0 0 0\n 1e-12 0 1e-12 0.035\n")
    with pytest.raises(WaveError, match="wr_singlescale"):
        read_wrdata(path)


def test_file_without_vecnames_fails(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[1:])
    with pytest.raises(WaveError, match="not time"):
        read_wrdata(path)


def test_time_that_does_not_advance_fails(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:2])
    with pytest.raises(WaveError, match="does not advance"):
        read_wrdata(path)
