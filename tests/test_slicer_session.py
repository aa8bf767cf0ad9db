import math
import pathlib

import numpy as np
import pytest

from gangtrack import offset
from gangtrack.waves import Waves
from model import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 0.7
STEP = 1e-12


bench = spice.bench_module("slicer")


def clock(time, rises):
    """Slicer clock with 10 ps linear edges, crossing vdd/2 at each rise and falling half a period later."""
    points = []
    for rise in rises:
        points += [(rise - 5e-12, 0.0), (rise + 5e-12, VDD), (rise + 120e-12, VDD), (rise + 130e-12, 0.0)]
    corners, levels = zip(*points)
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def pulses(time, rises, decisions):
    """A slicer output that stands at vdd from 60 to 100 ps after each rise where its decision is 1."""
    wave = np.zeros_like(time)
    for rise, decision in zip(rises, decisions):
        wave[(time > rise + 60e-12) & (time < rise + 100e-12)] = VDD * decision
    return wave


def way_rises(way, stop):
    return np.arange(0.1e-9 + way * bench.UI, stop, bench.PERIOD)


def inplace_waves(stop, summer, decisions):
    """Synthetic in-place run: summer(way, time) gives each way's differential output, decisions(index, n)
    the decision of slicer index of WAY_SLICERS on its way's clock n."""
    time = np.arange(0.0, stop, STEP)
    vectors = {}
    for way in range(4):
        rises = way_rises(way, stop)
        vectors[f"v(xrx.sclk{way})"] = clock(time, rises)
        differential = summer(way, time)
        vectors[f"v(xrx.s{way}p)"] = 0.6 + differential / 2
        vectors[f"v(xrx.s{way}n)"] = 0.6 - differential / 2
        for index, (_, slicer_way, side) in enumerate(bench.WAY_SLICERS):
            if slicer_way == way:
                ones = [decisions(index, number) for number in range(rises.size)]
                vectors[f"v(xrx.{side}p{way})"] = pulses(time, rises, ones)
                vectors[f"v(xrx.{side}n{way})"] = pulses(time, rises, [1 - one for one in ones])
    return Waves(time, vectors)


# Trim inputs

def test_trim_levels_of_a_signed_code():
    levels = bench.trim_levels({0: 5, 4: -3}, VDD)
    assert [levels[f"trd0_{bit}"] for bit in range(7)] == [VDD, 0, VDD, 0, 0, 0, VDD]
    assert [levels[f"tre0_{bit}"] for bit in range(7)] == [VDD, VDD, 0, 0, 0, 0, 0]
    assert len(levels) == 14


def test_trim_levels_of_all_slicers_name_every_port_once():
    levels = bench.trim_levels([1, 2, 3, 4, -1, -2, -3, -4], VDD)
    assert len(levels) == 56
    assert levels["trd3_2"] == VDD and levels["trd3_6"] == VDD
    assert levels["tre3_2"] == VDD and levels["tre3_6"] == 0


@pytest.mark.parametrize("codes", [[0] * 7, [0] * 9, [64] * 8, {0: 1.5}])
def test_trim_levels_reject_bad_codes(codes):
    with pytest.raises((bench.BenchError, offset.OffsetError)):
        bench.trim_levels(codes, VDD)


def test_session_deck_drives_every_trim_from_a_source(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in sorted(
        bench.FRONT_CELLS)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    run = bench.Bench()
    tied = run.inplace_deck(1, [3] + [0] * 7)
    driven = run.inplace_deck(1, [3] + [0] * 7, sources=True)
    sources = [line.split() for line in driven.splitlines() if line.startswith("vtr")]
    assert len(sources) == 56
    assert ["vtrd0_0", "trd0_0", "0", "0.7"] in sources and ["vtrd0_2", "trd0_2", "0", "0"] in sources
    assert not any(line.startswith("vtr") for line in tied.splitlines())
    assert f".tran 0.5p {bench.SESSION_STOP:g} " in driven and f".tran 0.5p {bench.INPLACE_STOP:g} " in tied


# In-place readings

def test_read_inplace_takes_the_last_clock_and_every_decision_after_the_start():
    stop = 0.85e-9
    data = inplace_waves(stop, lambda way, time: 1e-3 * (way + 1) + 2.0 * time,
                         lambda index, number: int(index == 0 or (index == 6 and number % 2)))
    summer, ones, level = bench.read_inplace(data, VDD, 0.45e-9, "test")
    for way in range(4):
        rises = way_rises(way, stop)
        rises = rises[(rises > 0.45e-9) & (rises + bench.DECISION_DELAY < stop)]
        assert summer[way] == pytest.approx(1e-3 * (way + 1) + 2.0 * rises[-1], abs=2e-6)
    assert ones[0] == 1.0 and ones[4] == 0.0 and ones[1] == 0.0
    # way 2 decides twice after 0.45 ns, on its clocks 1 and 2, and way 1 once
    assert ones[6] == pytest.approx(0.5, abs=1e-9) and ones[5] == 0.0
    assert level == pytest.approx(0.6, abs=1e-9)


def test_read_inplace_fails_without_a_clock_after_the_start():
    data = inplace_waves(0.5e-9, lambda way, time: 0.0 * time, lambda index, number: 1)
    with pytest.raises(bench.BenchError):
        bench.read_inplace(data, VDD, 0.45e-9, "test")


def test_read_summer_takes_the_last_clock_in_the_run():
    stop = bench.SUMMER_STOP
    data = inplace_waves(stop, lambda way, time: -2e-3 * way + 3.0 * time, lambda index, number: 1)
    summer = bench.read_summer(data, VDD, 0.45e-9, "test")
    for way in range(4):
        rises = way_rises(way, stop)
        assert summer[way] == pytest.approx(-2e-3 * way + 3.0 * rises[-1], abs=2e-6)
    with pytest.raises(bench.BenchError):
        bench.read_summer(data, VDD, stop, "test")


def test_read_decision_near_the_expected_clock():
    stop = 1.2e-9
    data = inplace_waves(stop, lambda way, time: -3e-3 + 0.0 * time,
                         lambda index, number: int(index == 6 and number == 3))
    rises = way_rises(2, stop)
    instant, summer, decisions = bench.read_decision(data, VDD, 2, rises[3] + 3e-12, "test")
    assert instant == pytest.approx(rises[3], abs=0.5e-12)
    assert summer == pytest.approx(-3e-3, abs=1e-9)
    assert decisions == [0.0, 1.0]
    _, _, decisions = bench.read_decision(data, VDD, 2, rises[2], "test")
    assert decisions == [0.0, 0.0]


def test_read_decision_fails_off_the_clocks_or_past_the_run():
    stop = 0.9e-9
    data = inplace_waves(stop, lambda way, time: 0.0 * time, lambda index, number: 1)
    rises = way_rises(0, stop)
    with pytest.raises(bench.BenchError):
        bench.read_decision(data, VDD, 0, rises[1] + 0.5 * bench.PERIOD, "test")
    with pytest.raises(bench.BenchError):
        bench.read_decision(data, VDD, 0, rises[-1], "test")


# Pipelined trim search

class ModelSession:
    """Eight slicers in place whose decision is the sign of a fixed summer output less their threshold at
    the code in force, on clocks every PERIOD; it checks that each trial had its settling time."""

    def __init__(self, totals, step):
        self.totals = totals
        self.step = step
        self.stop = bench.INPLACE_STOP
        self.codes = [0] * len(bench.WAY_SLICERS)
        self.switched = [0.0] * len(bench.WAY_SLICERS)
        self.closed = False
        self.decisions = 0

    def decision(self, index):
        return float(self.totals[index] + self.codes[index] * self.step > 0)

    def zero(self):
        summer = [0.001 * way for way in range(4)]
        return summer, [self.decision(index) for index in range(len(bench.WAY_SLICERS))]

    def last_clocks(self):
        return [float(way_rises(way, self.stop)[-1]) for way in range(4)]

    def switch(self, codes):
        for index, code in codes.items():
            offset.trim_word(code)
            self.codes[index] = code
            self.switched[index] = self.stop

    def decide(self, way, expected):
        assert expected + bench.DECISION_DELAY > self.stop
        self.stop = expected + bench.DECISION_DELAY + bench.SEGMENT_GUARD
        slicers = [index for index, (_, slicer_way, _) in enumerate(bench.WAY_SLICERS) if slicer_way == way]
        for index in slicers:
            assert expected - self.switched[index] >= bench.SWITCH_SETTLE - 1e-15
        self.decisions += 1
        return expected, 0.001 * way, [self.decision(index) for index in slicers]

    def close(self):
        self.closed = True


class ModelBench:
    def __init__(self, session):
        self.folder = pathlib.Path("unused")
        self.vdd = VDD
        self.model = session

    def session(self, folder, seed):
        assert seed == bench.LANE_SEED
        return self.model


def direct_search(total, step, skips):
    search = offset.TrimSearch()
    search.record(float(total > 0))
    for _ in range(skips):
        search.skip()
    while not search.done:
        code = search.trial()
        search.record(float(total + code * step > 0))
    return search


@pytest.mark.parametrize("totals", [
    [0.0061, -0.0152, 0.0003, -0.0009, 0.0212, -0.0047, 0.0128, -0.0301],
    [-0.0301, 0.0128, -0.0047, 0.0212, -0.0009, 0.0003, -0.0152, 0.0061],
])
def test_pipelined_search_finds_the_codes_of_a_direct_search(totals):
    step = 0.0021
    session = ModelSession(totals, step)
    lane = bench.lane_trim(ModelBench(session), [0.0] * 8, step)
    assert session.closed
    # every total lies within 16 codes of the margin, so the top bit is left out
    assert lane.skipped == 1 and lane.trials == 5
    for index, total in enumerate(totals):
        search = direct_search(total, step, lane.skipped)
        assert lane.searches[index].code == search.code
        assert lane.beyond[index] == search.beyond
        # one code past the flip confirms it
        assert lane.ones[index] == float(total + search.beyond * step > 0)
        assert lane.searches[index].bracketed(lane.ones[index])
    assert lane.summer == pytest.approx([0.0, 0.001, 0.002, 0.003], abs=1e-12)
    assert session.decisions == 4 * (lane.trials + 1)


def test_pipelined_search_closes_the_session_on_a_failure():
    session = ModelSession([0.01] * 8, 0.002)

    def broken(way, expected):
        raise bench.BenchError("no decision")

    session.decide = broken
    with pytest.raises(bench.BenchError):
        bench.lane_trim(ModelBench(session), [0.0] * 8, 0.002)
    assert session.closed


def test_ngspice_failures_are_read_from_the_pipe():
    assert bench.NGSPICE_FAILED.search("ngspice 14 -> resume\nError: no such vector v(x)\n")
    assert bench.NGSPICE_FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
    halted = "doAnalyses: pause requested\n\nsimulation interrupted\nngspice 15 -> echo\n"
    assert not bench.NGSPICE_FAILED.search(halted)


# Tap deck

def tap_waves(stop, high, low):
    time = np.arange(0.0, stop, STEP)
    vectors = {}
    for index in range(len(bench.TAP_INPUTS)):
        rises = np.arange(0.133e-9, stop, bench.PERIOD)
        vectors[f"v(sclk{index})"] = clock(time, rises)
        differential = np.where(time < bench.TAP_SWITCH, high[index], low[index])
        vectors[f"v(s{index}p)"] = 0.6 + differential / 2
        vectors[f"v(s{index}n)"] = 0.6 - differential / 2
    return Waves(time, vectors)


def test_read_tap_is_half_the_turn_of_each_copy():
    data = tap_waves(bench.TAP_STOP, [-0.0412, -0.0414, -0.0410, -0.0420], [0.0412, 0.0410, 0.0416, 0.0418])
    weights = bench.read_tap(data, VDD, "test")
    assert weights == pytest.approx([-0.0412, -0.0412, -0.0413, -0.0419], abs=1e-9)


def test_read_tap_fails_without_a_clock_after_the_turn():
    data = tap_waves(bench.TAP_SWITCH + 0.1e-9, [0.04] * 4, [-0.04] * 4)
    with pytest.raises(bench.BenchError):
        bench.read_tap(data, VDD, "test")


def test_turning_source_steps_at_the_switch():
    parts = bench.turning_source("vin0p", "sp0", 0.5525, 0.5475).replace("pwl(", "").replace(")", "").split()
    assert parts[:3] == ["vin0p", "sp0", "0"]
    corners = [float(value) for value in parts[3:]]
    times, levels = corners[0::2], corners[1::2]
    assert np.interp(bench.TAP_SWITCH - 1e-12, times, levels) == pytest.approx(0.5525, abs=1e-9)
    assert np.interp(bench.TAP_SWITCH + bench.TURN_EDGE, times, levels) == pytest.approx(0.5475, abs=1e-9)
    assert math.isclose(times[-1] - times[-2], bench.TURN_EDGE, rel_tol=1e-3)


# Nodesets

def test_nodesets_leave_out_static_trim_nodes_and_inputs(tmp_path):
    path = tmp_path / "operating.ic"
    path.write_text("\n".join([
        "* Intermediate Transient Solution", ".ic v(supply) = 0.7", ".ic v(sp3) = 0.55", ".ic v(inn12) = 0.54",
        ".ic v(u3.xsa.trimp4) = 0.69", ".ic v(u3.xsa.enn0) = 1e-09", ".ic v(u9.xrx.xsae2.levelp5) = 0.7",
        ".ic v(u3.xsa.latp) = 0.7", ".ic v(u3.xsa.tail) = 0.23", ".ic v(u3.xsa.signb) = 0.7", ".ic v(clk3) = 0",
        ".ic v(outp3) = 2e-05", ".ic v(resolved) = 1e-06"]) + "\n")
    kept = bench.nodesets(path).splitlines()
    assert kept == [".nodeset v(supply) = 0.7", ".nodeset v(u3.xsa.latp) = 0.7", ".nodeset v(u3.xsa.tail) = 0.23",
                    ".nodeset v(u3.xsa.signb) = 0.7", ".nodeset v(clk3) = 0", ".nodeset v(outp3) = 2e-05"]


def test_reset_nodesets_put_every_slicer_in_reset():
    slicers = [bench.Slicer("strongarm", 3, "xsa", 0, bench.RAW_SPAN),
               bench.Slicer("strongarm_err", 1, "xrx.xsae2", 5, bench.RAW_SPAN)]
    values = {}
    for line in bench.reset_nodesets(slicers, VDD).splitlines():
        name, value = line.replace(".nodeset v(", "").split(") = ")
        values[name] = float(value)
    assert values["supply"] == VDD and values["ck1"] == VDD and values["clk1"] == 0.0
    assert values["outp0"] == 0.0 and values["outn1"] == 0.0
    assert values["u0.xsa.latp"] == VDD and values["u1.xrx.xsae2.intn"] == VDD
    assert values["u0.xsa.tail"] == pytest.approx(bench.COMMON_MODE, abs=1e-9)
    # a positive code sets the side select's input, so its output is low
    assert values["u0.xsa.signb"] == VDD and values["u1.xrx.xsae2.signb"] == 0.0
    assert len(values) == 1 + 2 * 10


@pytest.mark.parametrize("workers, sizes", [(1, [14] * 8), (2, [14] * 8), (8, [14] * 8)])
def test_bisection_decks_stay_within_the_largest_chunk(monkeypatch, tmp_path, workers, sizes):
    run = bench.Bench.__new__(bench.Bench)
    run.folder = tmp_path
    seen = []

    def chunk(folder, slicers, steps):
        seen.append(len(slicers))
        for slicer in slicers:
            slicer.inputs, slicer.decisions = [-0.001, 0.001], [0, 1]

    monkeypatch.setattr(bench, "WORKERS", workers)
    run.bisect_chunk = chunk
    found = run.thresholds("alone", [bench.Slicer("strongarm", seed, "xsa", 0, bench.RAW_SPAN) for seed in range(112)])
    assert sorted(seen) == sizes and found == pytest.approx([0.0] * 112, abs=1e-12)
    seen.clear()
    run.thresholds("trimmed_own", [bench.Slicer("strongarm", 1, "xsa", 0, bench.TRIMMED_SPAN) for _ in range(16)])
    assert seen == [8, 8]
