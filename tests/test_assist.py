import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("assist_bench_under_test", ROOT / "benches" / "assist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


assist = load_bench()
PERIOD = assist.PERIOD


# Clock sources

def pwl_wave(line, times):
    """Value of an ngspice pwl source line with r= at the given times."""
    body = re.search(r"pwl\((.*?)\s+r=([\d.]+)p\)", line)
    numbers = body.group(1).split()
    points = [(float(numbers[k][:-1]) * 1e-12, float(numbers[k + 1])) for k in range(0, len(numbers), 2)]
    repeat = float(body.group(2)) * 1e-12
    first = [t for t, _ in points]
    values = [v for _, v in points]
    span = first[-1] - repeat
    folded = np.where(times > first[-1], repeat + np.mod(times - repeat, span), times)
    return np.interp(folded, first, values)


@pytest.mark.parametrize("delay", [100e-12, 162.5e-12])
def test_clock_source_crosses_like_the_pulse(delay):
    times = np.arange(0, 3e-9, 0.1e-12)
    positive = pwl_wave(assist.clock_source("vp", "p", delay, 0.35, 0.65), times)
    negative = pwl_wave(assist.clock_source("vn", "n", delay, 0.65, 0.35), times)
    rising = assist.crossings(times, positive, negative)
    falling = assist.crossings(times, negative, positive)
    # the first edge leaves a zero difference, which crossings() does not count
    assert rising[0] == pytest.approx(delay + 20e-12 + PERIOD, abs=0.2e-12)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, PERIOD), abs=0.2e-12)
    # high for 85 ps plus an edge, so the falling crossing lies 125 ps after the rising one
    assert falling[falling > rising[0]][0] - rising[0] == pytest.approx(125e-12, abs=0.2e-12)
    assert positive[0] == pytest.approx(0.5) and negative[0] == pytest.approx(0.5)
    assert positive.min() == pytest.approx(0.35) and positive.max() == pytest.approx(0.65)


# Hold delays

def synthetic_crossings(delays_ps):
    reference = assist.CLOCK_DELAY + 20e-12 + PERIOD * np.arange(40)
    output = []
    first = assist.SETTLE_PERIODS * PERIOD
    hold = assist.HOLD_PERIODS * PERIOD
    for edge in reference:
        k = int((edge + PERIOD / 2 - first) // hold)
        delay = delays_ps[min(max(k, 0), len(delays_ps) - 1)]
        output.append(edge + delay * 1e-12)
    return np.array(output), reference


def test_hold_delays_read_the_last_crossing_of_each_hold():
    wanted = [71.2, 70.4, 68.8, 66.2, 64.8]
    output, reference = synthetic_crossings(wanted)
    assert assist.hold_delays(output, reference, 5, "test") == pytest.approx(wanted, abs=1e-6)


def test_hold_delays_fail_without_a_crossing():
    output, reference = synthetic_crossings([70.0] * 5)
    end = assist.SETTLE_PERIODS * PERIOD + 3 * assist.HOLD_PERIODS * PERIOD - PERIOD / 2
    gone = output[(output > end) | (output < end - PERIOD)]
    with pytest.raises(SystemExit):
        assist.hold_delays(gone, reference, 5, "test")


def test_hold_delays_fail_without_a_reference():
    output, reference = synthetic_crossings([70.0] * 5)
    with pytest.raises(SystemExit):
        assist.hold_delays(output, reference[reference > 5e-9], 5, "test")


# Mixer core instance

CORE = """* test netlist
.subckt pi_mixer_core ckip ckin ckqp ckqn l0 l1 l2 l3 l4 l5 l6 lb0 lb1 lb2 lb3 lb4 lb5 lb6
+ r8 r16 r24 rb8 rb16 rb24 uqip uqin uqqp uqqn polip polin polqp polqn vbn outp outn vdd vss
R1 outp vdd 500
.ends
"""


def test_core_ports_read_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    ports = assist.core_ports(str(netlist))
    assert ports[:4] == ["ckip", "ckin", "ckqp", "ckqn"] and ports[-3:] == ["outn", "vdd", "vss"]
    assert len(ports) == 37


def test_core_ports_fail_without_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pi_mixer a b\n.ends\n")
    with pytest.raises(SystemExit):
        assist.core_ports(str(netlist))
    with pytest.raises(SystemExit):
        assist.core_ports(str(tmp_path / "missing.spice"))


def levels_of(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^vl(\w+) \w+ 0 dc ([\d.]+)$", text, re.M)}


def test_core_levels_follow_the_code(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    zero = levels_of(assist.pi_with_banks(0.7, 0, str(netlist)))
    middle = levels_of(assist.pi_with_banks(0.7, 16, str(netlist)))
    assert len(zero) == 28
    # code 0 puts every unit on I, code 16 half of them on Q through the row lines
    assert zero["r16"] == 0.0 and middle["r16"] == pytest.approx(0.7)
    assert zero["uqip"] == pytest.approx(0.7) and zero["uqqp"] == 0.0
    text = assist.pi_with_banks(0.7, 0, str(netlist))
    assert re.search(r"^xpi ckip ckin ckqp ckqn .* vbn pi_ip pi_in vdd vss pi_mixer_core$", text, re.M)


def test_unknown_core_port_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("polqn vbn", "polqn trim vbn"))
    with pytest.raises(SystemExit):
        assist.pi_with_banks(0.7, 0, str(netlist))


# Static controls

def test_statics_with_and_without_the_rdac():
    with_rdac = assist.statics(0.7)
    assert "Xrdac r0 r1 r2 r3 vrdac vdd vss rdac" in with_rdac and "vr3 r3 0 dc 0.7" in with_rdac
    source = assist.statics(0.7, vrdac=0.39876)
    assert "rdac" not in source.replace("vrdac", "")
    assert re.search(r"^vrdac vrdac 0 dc 0.39876$", source, re.M)


# Recorded groups

def test_groups_under_test_wrap_the_recorded_groups():
    from model import record_groups
    recorded = record_groups.read(assist.CASE)
    groups = assist.groups_under_test()
    assert len(groups) == len(recorded) + 9
    assert groups[4] == ([1, 1, 1, 1], [0, 0, 0, 0])
    assert all(group == ([0] * 4, [0] * 4) for group in groups[:4] + groups[-4:])
    assert [group for group in groups[5:-4]] == [(d, e) for _, d, e, _ in recorded]


def test_groups_under_test_fail_without_a_good_case(tmp_path):
    with pytest.raises(SystemExit):
        assist.groups_under_test(str(tmp_path / "missing.txt"))
    garbled = tmp_path / "groups.txt"
    garbled.write_text("# generated by test\n+0.00 1011 0112 0\n")
    with pytest.raises(SystemExit):
        assist.groups_under_test(str(garbled))


@pytest.mark.xfail(strict=True, reason="listed miss: the bench forms its expected votes by the model's group "
                   "rule without the previous group's d3, and its clean UP group 1111/0000 casts no vote now "
                   "that a way votes only where d(n-1) differs from d(n+1)")
def test_expected_vote_by_hand():
    idle = ([0, 0, 0, 0], [0, 0, 0, 0])
    one = ([1, 0, 0, 0], [0, 0, 0, 0])
    assert assist.expected_vote([([1, 1, 1, 1], [0, 0, 0, 0]), idle], 0) == 1
    assert assist.expected_vote([([1, 1, 1, 1], [1, 1, 1, 1]), one], 0) == -1
    # UP on ways 0 and 2, DN on 1 and 3: the filter passes both, so no net vote
    assert assist.expected_vote([([1, 1, 1, 1], [0, 1, 0, 1]), one], 0) == 0
    # way 3 reads the next group's d0: DN with a 0, UP on one half only with a 1
    assert assist.expected_vote([([0, 1, 0, 1], [0, 0, 0, 0]), idle], 0) == -1
    assert assist.expected_vote([([0, 1, 0, 1], [0, 0, 0, 0]), one], 0) == 0
    assert assist.expected_vote([([0, 1, 0, 1], [0, 0, 0, 0])], 0) == -1
    assert assist.expected_vote([idle, one], 0) == 0


# Votes from vctrl steps

def test_read_votes_known_steps():
    steps = [-10e-3, -11e-3, 10e-3, 0.5e-3, -9e-3, 10e-3, 10.2e-3]
    expected = [1, 1, -1, 0, 1, -1, -1]
    seen, spread = assist.read_votes(steps, expected)
    assert seen.tolist() == expected
    # UP steps 10, 11 and 9 mV: 1 mV off a 10 mV mean
    assert spread == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("up, down, wanted", [
    ([-10e-3, -10e-3], [10e-3, 12e-3], 100 * 1 / 11),
    ([-10e-3, -12e-3], [10e-3, 10e-3], 100 * 1 / 11),
])
def test_read_votes_spread_is_the_worse_sign(up, down, wanted):
    _, spread = assist.read_votes(up + down, [1] * len(up) + [-1] * len(down))
    assert spread == pytest.approx(wanted, abs=1e-6)


def test_read_votes_see_a_swapped_pump():
    seen, spread = assist.read_votes([10e-3, 10e-3, -10e-3, 0.0], [1, 1, -1, 0])
    assert seen.tolist() == [-1, -1, 1, 0]
    assert np.isnan(spread)


def test_read_votes_fail_without_both_signs_or_steps():
    with pytest.raises(SystemExit):
        assist.read_votes([-10e-3, 0.0], [1, 0])
    with pytest.raises(SystemExit):
        assist.read_votes([0.0, 0.0], [1, -1])
    with pytest.raises(SystemExit):
        assist.read_votes([-10e-3, 10e-3], [1, -1, 0])


def test_every_deck_starts_with_source_stepping(tmp_path, monkeypatch):
    bench = load_bench()
    seen = {}

    class Done:
        returncode = 0
        stdout = "ok"
        stderr = ""

    def fake_run(command, cwd, capture_output, text):
        seen["deck"] = pathlib.Path(command[-1]).read_text()
        return Done()

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    env = {"header": "h.spice", "netlist": "n.spice", "dir": str(tmp_path)}
    bench.run(env, "compliance", "vdd vdd 0 0.7")
    lines = seen["deck"].splitlines()
    assert lines.index(".options noopiter gminsteps=0") < lines.index("vdd vdd 0 0.7")
