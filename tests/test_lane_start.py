import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

RDAC = (ROOT / "cells" / "rdac.sp").read_text()
CODES = {"pi_code_i": 10, "tap": 20, "level": 30, "trim_d": [0, 1, -2, 3], "trim_e": [0, 0, 0, -5], "kp": 15,
         "assist_en": 1, "rdac": 8, "cp_up": 4, "cp_dn": 1}


# rdac level from the cell's string

@pytest.mark.parametrize("code, taps", [(0, 8), (8, 16), (15, 23)])
def test_rdac_fraction_follows_the_string(code, taps):
    assert lane.rdac_fraction(RDAC, code) == pytest.approx(taps / 28, rel=1e-9)


def test_rdac_fraction_rises_with_code():
    levels = [lane.rdac_fraction(RDAC, code) for code in range(16)]
    assert all(b > a for a, b in zip(levels, levels[1:]))


def test_rdac_fraction_bad_input_fails():
    with pytest.raises(lane.BenchError):
        lane.rdac_fraction("* no cells here\n", 8)
    with pytest.raises(lane.BenchError):
        lane.rdac_fraction(re.sub(r"(?m)^Rs7 .*$", "", RDAC), 8)
    with pytest.raises(lane.BenchError):
        lane.rdac_fraction(RDAC, 16)


# start-up of the main run

def test_initial_conditions_hold_the_slow_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RDAC)
    line = lane.initial_conditions(netlist, dict(CODES, rdac=4), 0.7)
    values = dict(re.findall(r"v\(([\w.]+)\)=([\d.]+)", line))
    assert line.startswith(".ic ")
    assert float(values["xrx.vrdac"]) == pytest.approx(0.7 * 12 / 28, abs=1e-4)
    assert float(values["xrx.vctrl"]) == pytest.approx(float(values["xrx.vrdac"]))
    gates = [key for key in values if ".gate" in key]
    plates = [key for key in values if ".plate" in key]
    assert len(gates) == 16 and all(float(values[key]) == pytest.approx(0.7) for key in gates)
    assert len(plates) == 16 and all(float(values[key]) == pytest.approx(0.3, abs=1e-4) for key in plates)


def test_assist_enable_is_a_late_edge():
    line = [item for item in lane.control_lines(CODES, 0.7, 2e-9) if item.startswith("vassist_en")][0]
    points = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    assert points[:4] == [0.0, 0.0, pytest.approx(2e-9), 0.0]
    assert points[4] - points[2] == pytest.approx(lane.ASSIST_EDGE)
    assert points[5] == pytest.approx(0.7)


def test_assist_off_stays_low_and_static_codes_stay_dc():
    parked = [item for item in lane.control_lines(dict(CODES, assist_en=0), 0.7, 2e-9) if item.startswith("vassist_en")]
    assert parked == ["vassist_en assist_en 0 0"]
    static = [item for item in lane.control_lines(CODES, 0.7) if item.startswith("vassist_en")]
    assert static == ["vassist_en assist_en 0 0.7"]


def test_assist_starts_before_the_compared_bits():
    # the first compared bit reaches the slicers after the lead bits and the channel flight
    assert lane.ASSIST_ON_UI * lane.UI + lane.ASSIST_EDGE < lane.LEAD_BITS * lane.UI


def test_initial_conditions_name_real_nets(tmp_path):
    """Every node of the .ic line is a port of rx_slice's top or a net inside the instance it names."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RDAC)
    line = lane.initial_conditions(netlist, CODES, 0.7)
    top = (ROOT / "cells" / "rx_slice.sp").read_text()
    instances = dict(re.findall(r"(?im)^(x\w+)\s.*?\s(\w+)\s*$", re.sub(r"\n\+", " ", top)))
    for node in re.findall(r"v\(([\w.]+)\)", line):
        parts = node.split(".")
        assert parts[0] == "xrx"
        if len(parts) == 2:
            assert re.search(rf"(?m)\s{parts[1]}(\s|$)", top), node
            continue
        cell = instances[parts[1]]
        text = (ROOT / "cells" / f"{cell}.sp").read_text()
        assert re.search(rf"(?m)^\w+\s.*\b{parts[2]}\b", text), node


def test_startup_hold_lets_go_before_the_data(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RDAC)
    lines = lane.startup_hold(netlist, CODES, 0.7)
    level = [line for line in lines if line.startswith("vhold_level")][0]
    assert float(level.split()[-1]) == pytest.approx(0.4, abs=1e-4)
    switched = {line.split()[2] for line in lines if line.startswith("s")}
    assert switched == {"xrx.vrdac", "xrx.vctrl"}
    release = [line for line in lines if line.startswith("vhold_release")][0]
    points = [float(value) for value in re.search(r"pwl\(([^)]*)\)", release).group(1).split()]
    assert points[1] == pytest.approx(0.7) and points[-1] == 0.0
    assert points[-2] < lane.IDLE < lane.IDLE + lane.ASSIST_ON_UI * lane.UI
