import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params"
CORNERS = ["tt", "ss", "ff"]
UI = 62.5e-12


def load(corner):
    path = PARAMS / f"{corner}.json"
    assert path.exists(), f"{path} is missing: run python3 -m model.blocks --corner {corner} --write {path}"
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_parameter_file_form(corner):
    params = load(corner)
    assert params["corner"] == corner
    assert f"--corner {corner}" in params["generated_by"]
    assert "schematic simulation" in params["generated_by"]
    assert params["ui_s"] == pytest.approx(UI)
    assert set(params) >= {"channel", "ctle_pulse", "summer", "slicer", "pi", "assist", "noise", "vdd"}

    channel = params["channel"]
    assert len(channel["freq_hz"]) == len(channel["s21_db"]) > 100
    assert 14.0 < channel["loss_db_8ghz"] < 17.0

    pulse = params["ctle_pulse"]
    assert pulse["dt_s"] == pytest.approx(UI / 32)
    assert len(pulse["v"]) * pulse["dt_s"] > 30 * UI
    assert max(pulse["v"]) > 0.05

    summer = params["summer"]
    assert 0.3 < summer["gain"] < 6.0
    assert 0.8 * UI < summer["window_s"] < 1.2 * UI
    assert summer["tap_v_per_code"] > 0
    assert 0.05 < summer["compression_v"] < 1.0
    assert summer["linear_output_v"] > 0
    # the CTLE output over PRBS7 within the pair's 1 dB compression (design review M5)
    assert summer["linear_share"] >= 0.95

    slicer = params["slicer"]
    assert len(slicer["offset_d_v"]) == len(slicer["offset_e_v"]) == 4
    assert all(abs(value) < 0.1 for value in slicer["offset_d_v"] + slicer["offset_e_v"])
    assert slicer["trim_step_v"] > 0 and slicer["trim_range_v"] > 20 * slicer["trim_step_v"]
    assert slicer["level_step_v"] > 0

    pi = params["pi"]
    assert len(pi["delay_s"]) == 128 and len(pi["way_skew_s"]) == 4
    delays = np.array(pi["delay_s"])
    assert abs(abs(delays[-1] - delays[0]) - 4 * UI * 127 / 128) < 0.1 * 4 * UI
    assert pi["way_skew_s"][0] == 0.0

    assist = params["assist"]
    assert assist["range_s"] > 1e-12
    # an UP (early) vote lowers vctrl, and the clocks move later with it
    assert assist["vctrl_step_per_vote_v"] < 0
    assert assist["vctrl_step_per_vote_v"] * assist["phase_per_volt_s"] > 0
    assert 0 < assist["latency_s"] < 2e-9
    assert assist["kp_units"] == [1, 2, 2, 4]

    assert params["noise"] == {"rj_rms_s": 300e-15, "input_noise_rms_v": 0.5e-3}
