import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from gangtrack import measure, prbs  # noqa: E402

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
    # the first compared bit reaches the slicers after the leading bits and the channel flight
    assert lane.ASSIST_ON_UI * lane.UI + lane.ASSIST_EDGE < lane.LEAD_BITS * lane.UI


def test_initial_conditions_name_real_nets(tmp_path):
    """Every node of the .ic line is the deck's supply, a net of rx_slice or a net inside the instances it
    names, followed down the hierarchy."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RDAC)
    line = lane.initial_conditions(netlist, CODES, 0.7, {"vbu": 0.25, "vbb": 0.3, "outp": 0.66, "outn": 0.47})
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


# length of the main run

def demux_run(stop, first_edge, sent, latency, vdd=0.7):
    """Waveforms of a demux that rises clk2g every 8 UI from first_edge and holds each word's bits on d0..d7
    from that edge, the bits being those the TX sent latency before, and the run's received bits."""
    time = np.arange(0.0, stop + 0.5e-12, 0.5e-12)
    since = time - first_edge
    clk2g = np.where((since >= 0) & (since % (8 * lane.UI) < 4 * lane.UI), vdd, 0.0)
    word = np.floor(since / (8 * lane.UI)).astype(int)
    outputs = []
    for bit in range(8):
        index = np.round((first_edge + (8 * word + bit) * lane.UI - lane.IDLE - latency) / lane.UI).astype(int)
        inside = (word >= 0) & (index >= 0) & (index < sent.size)
        outputs.append(np.where(inside, vdd * sent[np.clip(index, 0, sent.size - 1)], 0.0))
    return measure.demux_bits(time, clk2g, outputs, vdd)


@pytest.mark.parametrize("first_edge", [3e-12, 120e-12, 240e-12, 260e-12, 490e-12])
def test_main_run_compares_the_bits_after_the_lead(first_edge):
    sent = prbs.prbs7(lane.MAIN_BITS)
    stop = lane.IDLE + (lane.MAIN_BITS + lane.MAIN_TAIL_UI) * lane.UI
    word = demux_run(stop, first_edge, sent, 17 * lane.UI)
    skip = round(lane.IDLE / lane.UI) + lane.LEAD_BITS
    usable = (word.bits.size - skip) // 8 * 8
    aligned = measure.align(word.bits[:skip + usable], prbs.prbs7(127), skip=skip, min_compared=254)
    assert aligned.compared == lane.COMPARED_BITS
    assert aligned.errors == 0


def test_main_run_a_word_short_fails():
    sent = prbs.prbs7(lane.MAIN_BITS)
    word = demux_run(lane.IDLE + (lane.MAIN_BITS + lane.MAIN_TAIL_UI - 8) * lane.UI, 260e-12, sent, 17 * lane.UI)
    skip = round(lane.IDLE / lane.UI) + lane.LEAD_BITS
    usable = (word.bits.size - skip) // 8 * 8
    with pytest.raises(measure.MeasureError):
        measure.align(word.bits[:skip + usable], prbs.prbs7(127), skip=skip, min_compared=254)


def test_deck_stops_with_the_last_bit_or_where_told(tmp_path):
    for stop, expected in ((None, lane.IDLE + 4 * lane.UI), (2.5e-9, 2.5e-9)):
        found = lane.write_deck(tmp_path, "header.spice", "cells.spice", CODES, 0.7, [1, 0, 1, 1], 0.0,
                                operating_point=False, stop=stop)
        tran = re.search(r"(?m)^tran \S+ (\S+) ", (tmp_path / "lane.sp").read_text())
        assert found == pytest.approx(expected)
        assert float(tran.group(1)) == pytest.approx(expected, rel=1e-4)


def test_idle_keeps_the_clock_and_word_phase():
    assert lane.IDLE / (8 * lane.UI) == pytest.approx(round(lane.IDLE / (8 * lane.UI)))
    assert lane.HOLD_RELEASE + lane.ASSIST_EDGE < lane.IDLE + lane.ASSIST_ON_UI * lane.UI


# block runs at once

def test_block_jobs_from_the_environment():
    assert lane.block_jobs({}) == lane.BLOCK_JOBS
    assert lane.block_jobs({"LANE_BLOCK_JOBS": "2"}) == 2
    for text in ("0", "-1", "two", "", "2.5"):
        with pytest.raises(lane.BenchError):
            lane.block_jobs({"LANE_BLOCK_JOBS": text})


# operating point of the front end and the channel

FLAT = "\n".join([
    "n.xrx.xbias.n1 xrx.vbn xrx.vbn 0 0 nmos_lvt nfin=8 l=40n delvtrand=1e-3",
    "r.xrx.xctle1.r1 supply xrx.c1p '180*res_scale'",
    "n.xrx.xsum0.ntail_p xrx.xsum0.sp xrx.vbn 0 0 nmos_lvt nfin=16 l=20n",
])


def fake_op(monkeypatch, text, code=0):
    def run_child(command, cwd, log):
        log.write(text)
        return code, 0.1
    monkeypatch.setattr(lane.cputime, "run_child", run_child)


def test_front_end_levels_read_every_net(tmp_path, monkeypatch):
    fake_op(monkeypatch, "v(xrx.c1p) = 5.615e-01\n v(xrx.vbn) = 3.101e-01\n")
    levels = lane.front_end_levels(tmp_path, FLAT, "header.spice", CODES, 0.7)
    assert levels == {"xrx.c1p": pytest.approx(0.5615), "xrx.vbn": pytest.approx(0.3101)}
    deck = (tmp_path / "front_end" / "front_end.sp").read_text()
    assert "xsum0" not in deck and "n.xrx.xbias.n1" in deck
    assert f"vpadp padp 0 {lane.TERMINATION * 0.7:.4f}" in deck


@pytest.mark.parametrize("text, code", [("v(xrx.vbn) = 3.101e-01\n", 0),
                                        ("v(xrx.c1p) = 5.615e-01\nv(xrx.vbn) = 3.101e-01\n", 1),
                                        ("v(xrx.c1p) = 5.615e-01\nv(xrx.vbn) = 1.4\n", 0),
                                        ("v(xrx.c1p) = 5.615e-01\nv(xrx.vbn) = nan\n", 0)])
def test_front_end_levels_missing_or_bad_fail(tmp_path, monkeypatch, text, code):
    fake_op(monkeypatch, text, code)
    with pytest.raises(lane.BenchError):
        lane.front_end_levels(tmp_path, FLAT, "header.spice", CODES, 0.7)
    with pytest.raises(lane.BenchError):
        lane.front_end_levels(tmp_path, "n.xrx.xsum0.n1 a b 0 0 nmos_lvt\n", "header.spice", CODES, 0.7)


def test_front_end_nets_join_the_initial_conditions(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RDAC)
    text = lane.initial_conditions(netlist, CODES, 0.7, front_end={"xrx.vbn": 0.3101, "xrx.xctle1.tailref": 0.2026})
    values = dict(re.findall(r"v\(([\w.]+)\)=([\d.]+)", text))
    assert all(line.startswith(".ic ") for line in text.splitlines())
    assert float(values["xrx.vbn"]) == pytest.approx(0.3101) and float(values["xrx.xctle1.tailref"]) == 0.2026
    assert len(values) == 38


def test_channel_conditions_name_every_net(tmp_path):
    ladder = tmp_path / "ladder.sp"
    ladder.write_text("* two segments\n.subckt channel tp tn pp pn\nCac_p tp p0 1e-07\nL1 p0 p1 1e-10\n"
                      "Rp1 p1 pp 0.1\nCpp pp 0 1f\nCac_n tn n0 1e-07\nRn0 n0 pn 0.1\n.ends channel\n")
    text = lane.channel_conditions(ladder, 0.7)
    values = dict(re.findall(r"v\(([\w.]+)\)=([\d.]+)", text))
    assert sorted(values) == ["padn", "padp", "txn", "txp", "xch.n0", "xch.p0", "xch.p1"]
    assert all(float(value) == pytest.approx(0.5, abs=1e-4) for value in values.values())
    ladder.write_text("* no subckt\nR1 a b 1\n")
    with pytest.raises(lane.BenchError):
        lane.channel_conditions(ladder, 0.7)
    ladder.write_text(".subckt channel tp tn pp pn\nR1 tp\n.ends\n")
    with pytest.raises(lane.BenchError):
        lane.channel_conditions(ladder, 0.7)


def test_committed_channel_conditions():
    from gangtrack import channels
    text = lane.channel_conditions(channels.selected({}).path, 0.7)
    values = dict(re.findall(r"v\(([\w.]+)\)=([\d.]+)", text))
    assert {"txp", "txn", "padp", "padn"} <= set(values)
    assert len(values) > 1000


def test_pi_outputs_and_converters_start_at_their_bias(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RDAC)
    text = lane.initial_conditions(netlist, CODES, 0.7, {"vbu": 0.25, "vbb": 0.3, "outp": 0.66, "outn": 0.48})
    values = {node: float(value) for node, value in re.findall(r"v\(([\w.]+)\)=([\d.]+)", text)}
    assert [values[f"xrx.{net}"] for net in ("pi_ip", "pi_in", "pi_qp", "pi_qn")] == [pytest.approx(0.57)] * 4
    converters = [node for node in values if node.startswith("xrx.xc2c")]
    assert len(converters) == 32 and all(values[node] == pytest.approx(0.35) for node in converters)
    assert values["xrx.xpii.xcore.vbb"] == pytest.approx(0.3) and values["xrx.xpiq.xcore.vbu"] == pytest.approx(0.25)


def test_hold_takes_the_front_end_bias(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RDAC)
    levels = {net: 0.2 + 0.01 * number for number, net in enumerate(lane.HELD_BIAS)}
    lines = lane.startup_hold(netlist, CODES, 0.7, dict(levels, **{"xrx.c1p": 0.56}))
    switches = [line.split() for line in lines if line.startswith("shold_")]
    sources = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("vhold_bias")}
    held = {words[2]: sources[words[1]] for words in switches if words[1] in sources}
    assert held == pytest.approx(levels)
    assert sorted(words[2] for words in switches if words[1] == "hold_level") == ["xrx.vctrl", "xrx.vrdac"]
    assert len(lane.startup_hold(netlist, CODES, 0.7)) == 5
    with pytest.raises(lane.BenchError):
        lane.startup_hold(netlist, CODES, 0.7, {"xrx.vbn": 0.31})
