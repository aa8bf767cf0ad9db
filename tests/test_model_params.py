import copy
import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model.lane_model import ParameterError, check_params, load_params

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "cases" / "model_params_example.json"
UI = 62.5e-12
STEP = 0.5e-12
PAD_PEAK = 0.8


def synthetic_params(main=0.05, post=0.0, noise_rms=2e-3, rj_rms=0.0, gain=2.0,
                     offsets_d=(0.0, 0.0, 0.0, 0.0), offsets_e=(0.0, 0.0, 0.0, 0.0), shape=None):
    """Lane of a flat channel and a rectangular CTLE bit, so that the summer cursors are known.

    A rectangle of one UI integrated over a one-UI window is a triangle whose peak gives h0 = main
    with every other cursor zero; a second rectangle right after it gives h1 = post. The input noise
    is set so that the summer sees noise_rms, because the pads see the TX bit at 0.8 V.
    """
    samples = int(round(UI / STEP))
    v = np.zeros(int(round(2.5e-9 / STEP)))
    start = int(round(400e-12 / STEP))
    # the model joins samples by straight lines, so a plateau one sample short of a UI keeps
    # each bit, ramps included, within one UI
    plateau = samples - 1
    scale = samples / plateau
    if shape is None:
        v[start:start + plateau] = 2 * main / gain * scale
        v[start + samples:start + samples + plateau] = 2 * post / gain * scale
    else:
        v[start:start + len(shape)] = shape
    peak = gain * (2 * main / gain)
    return {
        "corner": "tt",
        "generated_by": "synthetic test lane",
        "ui_s": UI,
        "vdd": 0.7,
        "channel": {"freq_hz": [1e6, 1e11], "s21_db": [0.0, 0.0], "loss_db_8ghz": 0.0},
        "ctle_pulse": {"dt_s": STEP, "t0_s": 0.0, "v": v.tolist()},
        "summer": {"gain": gain, "window_s": UI, "tap_v_per_code": 1e-3, "tap_offset_v": 0.0},
        "slicer": {"offset_d_v": list(offsets_d), "offset_e_v": list(offsets_e),
                   "trim_step_v": 1e-3, "trim_range_v": 63e-3, "level_step_v": 2e-3,
                   "level_offset_v": 0.0, "seed": 1},
        "pi": {"delay_s": [60e-12 + code * UI / 32 for code in range(128)],
               "way_skew_s": [0.0, 0.0, 0.0, 0.0]},
        "assist": {"phase_per_volt_s": 14.75e-12, "vctrl_step_per_vote_v": 0.017,
                   "latency_s": 0.6e-9, "range_s": 5.9e-12, "leak_tau_s": 20e-9,
                   "kp_units": [1, 2, 2, 4]},
        "noise": {"rj_rms_s": rj_rms, "input_noise_rms_v": noise_rms * PAD_PEAK / peak},
    }


def test_example_loads_and_says_it_is_an_example():
    params = load_params(EXAMPLE)
    assert params["example"] is True
    assert "hand-made example" in params["generated_by"]
    assert len(params["pi"]["delay_s"]) == 128
    assert abs(params["channel"]["loss_db_8ghz"] - 15.25) < 0.3


def test_synthetic_params_pass_the_check():
    check_params(synthetic_params())


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("summer"),
    lambda p: p["slicer"].pop("trim_step_v"),
    lambda p: p["pi"]["delay_s"].pop(),
    lambda p: p["slicer"]["offset_d_v"].append(0.0),
    lambda p: p["noise"].__setitem__("rj_rms_s", "300 fs"),
    lambda p: p["ctle_pulse"].__setitem__("v", []),
    lambda p: p["ctle_pulse"].__setitem__("v", [-x for x in p["ctle_pulse"]["v"]]),
    lambda p: p["ctle_pulse"].__setitem__("dt_s", -1e-12),
    lambda p: p["summer"].__setitem__("gain", float("nan")),
    lambda p: p["channel"]["s21_db"].pop(),
    lambda p: p["summer"].update(kernel=[0.5, 0.5, 0.5, 0.5], kernel_t0_s=0.0, kernel_dt_s=1e-12),
    lambda p: p["summer"].update(kernel=[0.25, 0.25, 0.75, -0.25], kernel_t0_s=0.0, kernel_dt_s=1e-12),
    lambda p: p["summer"].update(kernel=[0.25] * 4, kernel_t0_s=0.0),
    lambda p: p["summer"].update(kernel=[0.25] * 4, kernel_t0_s=0.0, kernel_dt_s=-1e-12),
])
def test_damaged_params_fail(damage):
    params = copy.deepcopy(synthetic_params())
    damage(params)
    with pytest.raises(ParameterError):
        check_params(params)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ParameterError):
        load_params(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(EXAMPLE.read_text()[:5000])
    with pytest.raises(ParameterError):
        load_params(garbled)


@pytest.mark.parametrize("content", [None, "{\"corner\": \"tt\"", "[1, 2, 3]"])
def test_run_command_fails_on_a_bad_file(tmp_path, content):
    path = tmp_path / "params.json"
    if content is not None:
        path.write_text(content)
    done = subprocess.run([sys.executable, "-m", "model.run", "--params", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "eye_height_mv" not in done.stdout


def test_example_file_is_plain_json():
    json.loads(EXAMPLE.read_text())
