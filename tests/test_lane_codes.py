import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

BASE = {"tap": 14, "level": 52, "trim_d": [0] * 4, "trim_e": [0] * 4, "kp": 15, "assist_en": 1, "rdac": 8,
        "cp_up": 7, "cp_dn": 1}


def write(tmp_path, content):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(content))
    return path


def test_codes_of_each_corner(tmp_path):
    path = write(tmp_path, {"corners": {"tt": dict(BASE, pi_code_i=122), "ss": dict(BASE, pi_code_i=6)}})
    assert lane.load_codes(path, "tt")["pi_code_i"] == 122
    assert lane.load_codes(path, "ss")["pi_code_i"] == 6
    with pytest.raises(lane.BenchError):
        lane.load_codes(path, "ff")


def test_flat_codes_and_missing_keys(tmp_path):
    assert lane.load_codes(write(tmp_path, dict(BASE, pi_code_i=3)), "ff")["pi_code_i"] == 3
    with pytest.raises(lane.BenchError):
        lane.load_codes(write(tmp_path, {"corners": {"tt": BASE}}), "tt")


def test_committed_codes_cover_every_corner():
    for corner in ("tt", "ss", "ff"):
        lane.load_codes(ROOT / "benches" / "lane_codes.json", corner)


def test_clock_offset_known_answer():
    # bench I crossing 20 ps into the 40 ps ramp, TX idle of whole clock periods
    assert lane.clock_offset() == pytest.approx(20e-12)
    assert lane.clock_offset(100e-12) == pytest.approx(120e-12)
