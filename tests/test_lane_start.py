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
    # the first compared bit reaches the slicers after the lead-in bits and the channel flight
    assert lane.ASSIST_ON_UI * lane.UI + lane.ASSIST_EDGE < lane.LEAD_BITS * lane.UI


def test_initial_conditions_name_real_nets(tmp_path):
    """Every node of the .ic line is the deck's supply, a net of rx_slice or a net inside the instances it
    names, followed down the hierarchy."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RDAC)
    line = lane.initial_conditions(netlist, CODES, 0.7, {"vbu": 0.25, "vbb": 0.3})
    cells = {path.stem: re.sub(r"\n\+", " ", path.read_text()) for path in (ROOT / "cells").glob("*.sp")}
    cells.update({"rx_slice": re.sub(r"\n\+", " ", (ROOT / "cells" / "rx_slice.sp").read_text())})
    for node in re.findall(r"v\(([\w.]+)\)", line):
        if node == "supply":
            continue
        parts = node.split(".")
        assert parts[0] == "xrx", node
        text = cells["rx_slice"]
        for instance in parts[1:-1]:
            found = re.search(rf"(?im)^{instance}\s.*?\s(\w+)\s*$", text)
            assert found, node
            text = cells[found.group(1)] if found.group(1) in cells else \
                re.search(rf"(?ims)^\.subckt {found.group(1)}\b.*?^\.ends", "\n".join(cells.values())).group(0)
        assert re.search(rf"(?m)^\w+\s.*\b{parts[-1]}\b", text), node
