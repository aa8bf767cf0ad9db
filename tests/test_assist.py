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
    count = len(assist.SET_GROUPS)
    assert len(groups) == len(recorded) + count + 8
    assert groups[4:4 + count] == assist.SET_GROUPS
    assert all(group == ([0] * 4, [0] * 4) for group in groups[:4] + groups[-4:])
    assert groups[4 + count:-4] == [(d, e) for _, d, e, _ in recorded]


def test_groups_under_test_fail_without_a_good_case(tmp_path):
    with pytest.raises(SystemExit):
        assist.groups_under_test(str(tmp_path / "missing.txt"))
    garbled = tmp_path / "groups.txt"
    garbled.write_text("# generated by test\n+0.00 1011 0112 0\n")
    with pytest.raises(SystemExit):
        assist.groups_under_test(str(garbled))


IDLE = ([0, 0, 0, 0], [0, 0, 0, 0])


@pytest.mark.parametrize("before, bit, after, error, up, down", [
    # d(n-1) differs from d(n+1): UP where e differs from d(n+1)
    (0, 1, 1, 0, 1, 0), (0, 1, 1, 1, 0, 1), (1, 1, 0, 1, 1, 0), (1, 1, 0, 0, 0, 1),
    # d(n-1) equals d(n+1), or d(n) = 0: no vote
    (1, 1, 1, 0, 0, 0), (1, 1, 1, 1, 0, 0), (0, 1, 0, 0, 0, 0), (0, 1, 0, 1, 0, 0),
    (1, 0, 0, 1, 0, 0), (0, 0, 1, 0, 0, 0),
])
def test_way_votes_of_each_pattern(before, bit, after, error, up, down):
    # way 1, with d0 before it and d2 after it
    votes = assist.way_votes([before, bit, after, 0], [0, error, 0, 0], 0, 0)
    assert (votes[0][1], votes[1][1]) == (up, down)


def test_way_votes_read_the_neighbouring_groups():
    # way 0 takes d(n-1) from the previous d3, way 3 takes d(n+1) from the next d0
    assert assist.way_votes([1, 0, 0, 0], [1, 0, 0, 0], 1, 0) == ([1, 0, 0, 0], [0, 0, 0, 0])
    assert assist.way_votes([1, 0, 0, 0], [1, 0, 0, 0], 0, 0) == ([0, 0, 0, 0], [0, 0, 0, 0])
    assert assist.way_votes([0, 0, 0, 1], [0, 0, 0, 1], 0, 1) == ([0, 0, 0, 0], [0, 0, 0, 1])
    assert assist.way_votes([0, 0, 0, 1], [0, 0, 0, 1], 0, 0) == ([0, 0, 0, 0], [0, 0, 0, 0])


def test_expected_vote_by_hand():
    up, down = ([0, 1, 1, 0], [0, 0, 1, 0]), ([0, 1, 1, 0], [0, 1, 0, 0])
    assert assist.expected_vote([IDLE, up, IDLE], 1) == 1
    assert assist.expected_vote([IDLE, down, IDLE], 1) == -1
    # all ones: the rule without d(n-1) voted UP on every way, now only way 0 (UP) and way 3 (DN) vote
    ones = ([1, 1, 1, 1], [0, 0, 0, 0])
    assert assist.expected_vote([IDLE, ones, IDLE], 1) == 0
    assert assist.expected_ways([IDLE, ones, IDLE], 1) == [1, 0, 0, 0, 0, 0, 0, 1]
    # ways 1 and 2 disagree, so neither half passes one sign on both sides
    assert assist.expected_vote([IDLE, ([0, 1, 1, 0], [0, 0, 0, 0]), IDLE], 1) == 0


def test_no_group_passes_both_signs():
    # Way 1 votes only where d0 differs from d2, so both halves can never hold two voting ways.
    for bits in range(1024):
        d = [(bits >> n) & 1 for n in range(4)]
        e = [(bits >> (4 + n)) & 1 for n in range(4)]
        up, down = assist.way_votes(d, e, (bits >> 8) & 1, (bits >> 9) & 1)
        assert not ((up[0] or up[1]) and (up[2] or up[3]) and (down[0] or down[1]) and (down[2] or down[3]))


def test_expected_vote_across_the_group_boundary():
    ending_in_one = ([0, 0, 0, 1], [0, 0, 0, 0])
    early, late = ([1, 0, 1, 1], [1, 0, 0, 1]), ([1, 1, 1, 0], [1, 0, 0, 0])
    # way 0 votes with the previous d3 and way 2 with its own group: UP after a one, DN after a zero
    assert assist.expected_vote([ending_in_one, early, IDLE], 1) == 1
    assert assist.expected_vote([IDLE, early, IDLE], 1) == 0
    assert assist.expected_vote([IDLE, late, IDLE], 1) == -1
    assert assist.expected_vote([ending_in_one, late, IDLE], 1) == 0
    # way 3 of the early group votes only where the next d0 differs from d2
    assert assist.expected_ways([ending_in_one, early, IDLE], 1) == [1, 0, 1, 1, 0, 0, 0, 0]
    assert assist.expected_ways([ending_in_one, early, late], 1) == [1, 0, 1, 0, 0, 0, 0, 0]


def test_first_group_is_known_only_without_way_0():
    early = ([1, 0, 1, 1], [1, 0, 0, 1])
    assert assist.expected_vote([early, IDLE], 0) is None
    assert assist.expected_ways([early, IDLE], 0) == [None, 0, 1, 1, 0, 0, 0, 0]
    assert assist.expected_vote([IDLE, early], 0) == 0
    assert assist.expected_vote([([0, 1, 1, 0], [0, 0, 1, 0]), IDLE], 0) == 1
    # an output that is the same with either previous d3 is known
    assert assist.expected_ways([([1, 1, 0, 0], [1, 0, 0, 0]), IDLE], 0) == [0, 0, 0, 0, None, 1, 0, 0]


def test_set_groups_vote_as_described():
    groups = assist.groups_under_test()
    votes = [assist.expected_vote(groups, g) for g in range(4, 4 + len(assist.SET_GROUPS))]
    assert votes == [1, 0, -1, -1, 0, 1, 0]
    assert assist.LATENCY_GROUP == 4


def test_model_vote_groups_give_one_up_and_one_dn():
    from model.blocks import VOTE_GROUPS
    votes = [assist.expected_vote(VOTE_GROUPS, g) for g in range(len(VOTE_GROUPS) - 1)]
    assert votes == [0, 0, 0, 0, 1, 0, -1]


# Votes from vctrl steps

def way_samples(levels):
    """Three samples over the gate for each output, at the given levels in volts."""
    return [[[level] * 3 for level in group] for group in levels]


def test_read_ways_known_levels():
    expected = [[1, 0, 0, 0, 0, 0, 0, 1], [None, 0, 0, 0, None, 1, 0, 0]]
    good = way_samples([[0.68, 0.01, 0, 0, 0, 0, 0, 0.7], [0.7, 0, 0, 0, 0.7, 0.69, 0, 0]])
    assert assist.read_ways(good, expected, 0.7) == 0
    # a swapped pair is two mismatches, a level at half the supply one
    swapped = way_samples([[0, 0, 0, 0, 0.7, 0, 0, 0.7], [0.7, 0, 0, 0, 0.7, 0.69, 0, 0]])
    assert assist.read_ways(swapped, expected, 0.7) == 2
    middle = way_samples([[0.35, 0, 0, 0, 0, 0, 0, 0.7], [0, 0, 0, 0, 0, 0.7, 0, 0]])
    assert assist.read_ways(middle, expected, 0.7) == 1


def test_read_ways_see_a_change_inside_the_gate():
    late = way_samples([[0.7, 0, 0, 0, 0, 0, 0, 0]])
    late[0][0] = [0.1, 0.7, 0.7]
    assert assist.read_ways(late, [[1, 0, 0, 0, 0, 0, 0, 0]], 0.7) == 1


def test_read_ways_fail_on_garbled_input():
    expected = [[0] * 8]
    with pytest.raises(SystemExit):
        assist.read_ways(way_samples([[0] * 7]), expected, 0.7)
    with pytest.raises(SystemExit):
        assist.read_ways(way_samples([[0] * 8, [0] * 8]), expected, 0.7)
    with pytest.raises(SystemExit):
        assist.read_ways(way_samples([[float("nan")] + [0] * 7]), expected, 0.7)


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


def test_way_votes_follow_the_model_rule():
    # the bench reads the model's rule, and its filter must be the model's
    from model import pd_rule
    for bits in range(1024):
        d = [(bits >> n) & 1 for n in range(4)]
        e = [(bits >> (4 + n)) & 1 for n in range(4)]
        previous, following = (bits >> 8) & 1, (bits >> 9) & 1
        up, down = pd_rule.run_votes(d, e, previous, following)
        assert assist.way_votes(d, e, previous, following) == ([int(x) for x in up], [int(x) for x in down])
        group_up, group_down = pd_rule.filtered(up.reshape(1, -1), down.reshape(1, -1))
        assert assist.passed(assist.way_votes(d, e, previous, following)[0]) == int(group_up[0])
        assert assist.passed(assist.way_votes(d, e, previous, following)[1]) == int(group_down[0])
