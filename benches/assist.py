#!/usr/bin/env python3
"""Assist bench: varactor range over the charge pump's compliance, then the pbpd, mfl and cpump chain."""

import importlib.util
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from gangtrack import cputime  # noqa: E402
from model import pd_rule, record_groups  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases", "assist_groups.txt")

UI = 62.5e-12
PERIOD = 250e-12
CLOCK_DELAY = 100e-12
# a quadrant's end (one mixer leg alone) and its middle (both legs, the smallest swing)
RANGE_CODES = (0, 16)
VCTRL_POINTS = 5
# The AC-coupled varactor gates and the converters' input bias settle with about 0.4 ns, so the
# first vctrl point waits six periods. Two periods gave 0.5 ps too much delay at ss.
SETTLE_PERIODS = 6
HOLD_PERIODS = 2
# 2 ps and 1 ps steps gave the same delays within 0.005 ps in the range runs, at half the CPU
MAX_STEP = 2e-12
# Source stepping from the start: dynamic gmin stepping took 809 of the chain deck's 6,750 iterations
# at tt, against 77.
SOURCE_STEPPING = ".options noopiter gminsteps=0"
# design review R6: every vote as the rule gives it, one charge per group, a vote within a nanosecond
CHARGE_SPREAD_PCT = 10.0
LATENCY_PS = 1000.0


def fail(message):
    print(f"assist: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as error:
        fail(f"missing or bad environment: {error}")


def run(env, name, body):
    deck = f"{name}\n.include {env['header']}\n.include {env['netlist']}\n{SOURCE_STEPPING}\n{body}\n.end\n"
    path = os.path.join(env["dir"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=env["dir"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(env["dir"], f"{name}.log"), "w") as handle:
        handle.write(log)
    # ngspice can exit 0 after an aborted analysis, so the log is read as well
    if result.returncode != 0 or re.search(r"(?im)^\s*error|aborted|timestep too small", log):
        fail(f"{name} failed, see {name}.log")
    return log


def table(env, name, columns):
    path = os.path.join(env["dir"], name)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{name} unreadable: {error}")
    if data.shape[0] < 3 or data.shape[1] != 2 * columns:
        fail(f"{name} has the wrong shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def statics(vdd, rdac_code=8, weights=(1, 1, 1), kp=(1, 1, 1, 1), vrdac=None):
    """Supplies and static controls; vrdac given in volts replaces the rdac with a source."""
    lines = [f"vdd vdd 0 dc {vdd}", "vss vss 0 dc 0", f"ven en 0 dc {vdd}"]
    lines += [f"vu{i} u{i} 0 dc {weights[i] * vdd}" for i in range(3)]
    lines += [f"vw{i} w{i} 0 dc {weights[i] * vdd}" for i in range(3)]
    lines += [f"vk{i} k{i} 0 dc {kp[i] * vdd}" for i in range(4)]
    if vrdac is None:
        lines += [f"vr{i} r{i} 0 dc {((rdac_code >> i) & 1) * vdd}" for i in range(4)]
        lines.append("Xrdac r0 r1 r2 r3 vrdac vdd vss rdac")
    else:
        lines.append(f"vrdac vrdac 0 dc {vrdac:.5f}")
    return "\n".join(lines)


def crossings(t, x, y):
    s = x - y
    k = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


def compliance(env):
    vdd = env["vdd"]
    body = f"""{statics(vdd)}
xbias vbn vbp vdd vss bias_gen
vup up 0 dc {vdd}
vdn dn 0 dc 0
vgate gate 0 dc {vdd}
Xcp up dn gate en u0 u1 u2 w0 w1 w2 vbp vbn vrdac vctrl vdd vss cpump
vctrl vctrl 0 dc 0.4
.control
dc vctrl 0 {vdd} 0.01
wrdata up.txt i(vctrl)
alter vup dc = 0
alter vdn dc = {vdd}
dc vctrl 0 {vdd} 0.01
wrdata dn.txt i(vctrl)
op
print v(vrdac)
.endc"""
    log = run(env, "compliance", body)
    match = re.search(r"v\(vrdac\)\s*=\s*([-+.\deE]+)", log)
    if not match:
        fail("vrdac missing")
    vrdac = float(match.group(1))
    v, (iup,) = table(env, "up.txt", 1)
    _, (idn,) = table(env, "dn.txt", 1)
    iup, idn = np.abs(iup), np.abs(idn)
    # compliance: both currents within 20 % of their value at vrdac
    good = (iup >= 0.8 * np.interp(vrdac, v, iup)) & (idn >= 0.8 * np.interp(vrdac, v, idn))
    inside = v[good]
    if len(inside) < 5 or not inside.min() < vrdac < inside.max():
        fail("no compliance range around vrdac")
    return inside.min(), inside.max(), vrdac


def pi_bench():
    """The pi bench as a module, for its map of the mixer core's steering lines."""
    key = "gangtrack_bench_pi"
    if key not in sys.modules:
        path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pi.py")
        spec = importlib.util.spec_from_file_location(key, path)
        module = importlib.util.module_from_spec(spec)
        sys.modules[key] = module
        spec.loader.exec_module(module)
    return sys.modules[key]


def core_ports(netlist):
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"netlist unreadable: {error}")
    match = re.search(r"(?ims)^\.subckt\s+pi_mixer_core\s+(.*?)\n(?!\+)", text)
    if not match:
        fail("pi_mixer_core is not in the netlist")
    return match.group(1).replace("\n+", " ").lower().split()


def clock_source(name, node, delay, start, end):
    """A bench clock of 40 ps edges that sits at mid-level until its first edge."""
    middle = (start + end) / 2
    points = [(0.0, middle), (delay + 20e-12, middle), (delay + 40e-12, end), (delay + 125e-12, end),
              (delay + 165e-12, start), (delay + 250e-12, start), (delay + 290e-12, end)]
    text = " ".join(f"{time * 1e12:.2f}p {value:.3f}" for time, value in points)
    return f"{name} {node} 0 pwl({text} r={(delay + 40e-12) * 1e12:.2f}p)"


def pi_with_banks(vdd, code, netlist):
    """I mixer core at a static code with its two varactor banks and cml2cmos loads, fed by the bench I/Q clocks.

    The core's steering lines are held at the levels that the cell's decoder gives for the code, as in
    the pi bench's table, because the decoder and retiming are static here and cost more than the core.
    The clocks start at mid-level, so the operating point puts both PI outputs near their running
    common mode and the AC-coupled varactor gates start near their bias.
    """
    lines = ["xbias vbn vbp vdd vss bias_gen"]
    for name, delay in (("i", CLOCK_DELAY), ("q", CLOCK_DELAY + PERIOD / 4)):
        lines.append(clock_source(f"vs{name}p", f"s{name}p", delay, 0.35, 0.65))
        lines.append(clock_source(f"vs{name}n", f"s{name}n", delay, 0.65, 0.35))
        lines.append(f"Rs{name}p s{name}p ck{name}p 50")
        lines.append(f"Rs{name}n s{name}n ck{name}n 50")
    levels = pi_bench().core_levels(code)
    nodes = {"outp": "pi_ip", "outn": "pi_in"}
    pins = []
    for port in core_ports(netlist):
        if port in levels:
            lines.append(f"vl{port} {port} 0 dc {levels[port] * vdd}")
        elif port not in ("ckip", "ckin", "ckqp", "ckqn", "vbn", "outp", "outn", "vdd", "vss"):
            fail(f"pi_mixer_core port {port} has no level at code {code}")
        pins.append(nodes.get(port, port))
    lines += ["xpi " + " ".join(pins) + " pi_mixer_core",
              "Cw_pi_ip pi_ip vss '0.15f*cap_scale*wire_scale'", "Cw_pi_in pi_in vss '0.15f*cap_scale*wire_scale'",
              "xbankp pi_ip vctrl vrdac k0 k1 k2 k3 vdd vss varactor_bank",
              "xbankn pi_in vctrl vrdac k0 k1 k2 k3 vdd vss varactor_bank",
              "xc0 pi_ip pi_in pck0 vdd vss cml2cmos", "xc180 pi_in pi_ip pck180 vdd vss cml2cmos",
              # The self-biased converters start at the rails, as in the pi bench.
              f".ic v(pck0)=0 v(pck180)={vdd}"]
    return "\n".join(lines)


def hold_delays(output, reference, holds, label):
    """Delay in ps from the I clock crossing to the last PI crossing of each vctrl hold."""
    first = SETTLE_PERIODS * PERIOD
    hold = HOLD_PERIODS * PERIOD
    delays = []
    for k in range(holds):
        end = first + (k + 1) * hold - PERIOD / 2
        late = output[(output < end) & (output > end - PERIOD)]
        if len(late) != 1:
            fail(f"no single PI crossing at the end of hold {k}, {label}")
        before = reference[reference < late[0]]
        if len(before) == 0:
            fail(f"no I clock crossing before hold {k}, {label}")
        delays.append((late[0] - before[-1]) * 1e12)
    return np.array(delays)


def varactor_range(env, low, high, vrdac, count=VCTRL_POINTS):
    """Delay of the real PI output crossing over vctrl at count points, worst code of a quadrant's end and middle."""
    vdd = env["vdd"]
    points = np.linspace(low, high, count)
    # vctrl steps once a hold, each step just after a PI crossing so that the next one has settled
    hold = HOLD_PERIODS * PERIOD
    first = SETTLE_PERIODS * PERIOD
    stop = first + len(points) * hold
    pwl = [(0.0, points[0])]
    for k in range(1, len(points)):
        change = first + k * hold - PERIOD / 2
        pwl += [(change, points[k - 1]), (change + 10e-12, points[k])]
    wave = " ".join(f"{time * 1e12:.2f}p {value:.4f}" for time, value in pwl)
    spans, slopes = [], []
    for code in RANGE_CODES:
        # every unit is on, so vrdac reaches the banks only through open switches and a source stands in
        body = f"""{statics(vdd, vrdac=vrdac)}
{pi_with_banks(vdd, code, env["netlist"])}
vctrl vctrl 0 pwl({wave})
.control
tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p
wrdata varactor_code{code}.txt v(pi_ip) v(pi_in) v(ckip) v(ckin)
.endc"""
        run(env, f"varactor_code{code}", body)
        t, (pip, pin, cip, cin) = table(env, f"varactor_code{code}.txt", 4)
        delays = hold_delays(crossings(t, pip, pin), crossings(t, cip, cin), len(points), f"code {code}")
        spans.append(np.max(delays) - np.min(delays))
        slopes.append(np.max(np.abs(np.diff(delays) / np.diff(points))))
    return min(spans), max(slopes)


IDLE = ([0, 0, 0, 0], [0, 0, 0, 0])
# Groups set by hand ahead of the recorded ones. A clean UP group (ways 1 and 2) for the latency and an
# idle group after it, so that the phase per vote sees no other vote, then a DN group (ways 1 and 2).
# The last four try way 0 against the previous group's d3: DN after a 0, silent after a 0 where the
# rule without d(n-1) voted UP, UP after a 1, and silent after a 1 where that rule voted DN.
SET_GROUPS = [([0, 1, 1, 0], [0, 0, 1, 0]), IDLE, ([0, 1, 1, 0], [0, 1, 0, 0]), ([1, 1, 1, 0], [1, 0, 0, 0]),
              ([1, 0, 1, 1], [1, 0, 0, 1]), ([1, 0, 1, 1], [1, 0, 0, 1]), ([1, 1, 1, 0], [1, 0, 0, 0])]
WAYS = 4
LATENCY_GROUP = 4


def groups_under_test(path=CASE):
    """Idle groups, the groups set by hand, the groups recorded from the model, then idle."""
    try:
        recorded = record_groups.read(path)
    except record_groups.RecordError as error:
        fail(str(error))
    body = [(d, e) for _, d, e, _ in recorded]
    return [IDLE] * LATENCY_GROUP + SET_GROUPS + body + [IDLE] * 4


def way_votes(d, e, previous, following):
    """UP and DN of each way by the model's PD rule, as lists of 0 and 1."""
    up, down = pd_rule.run_votes(d, e, previous, following)
    return [int(x) for x in up], [int(x) for x in down]


def neighbours(groups, g):
    """The previous group's d3 (None for the first group) and the next group's d0 as driven.

    At the ends of a recorded segment these come from the neighbouring segment, not from the model.
    """
    previous = groups[g - 1][0][WAYS - 1] if g > 0 else None
    following = groups[g + 1][0][0] if g + 1 < len(groups) else 0
    return previous, following


def passed(votes):
    """The misinformation filter: a vote in each half of the group."""
    return int(bool((votes[0] or votes[1]) and (votes[2] or votes[3])))


def expected_vote(groups, g):
    """+1 for an UP group, -1 for DN, 0 for none or both; None where it hangs on an unknown d(n-1).

    The first group has no previous d3, and pbpd's latch for it starts at its operating point, so its
    vote is known only where way 0's vote does not depend on it.
    """
    d, e = groups[g]
    previous, following = neighbours(groups, g)
    results = set()
    for value in ((0, 1) if previous is None else (previous,)):
        up, down = way_votes(d, e, value, following)
        results.add(passed(up) - passed(down))
    return results.pop() if len(results) == 1 else None


def expected_ways(groups, g):
    """up0 to up3 then dn0 to dn3 as pbpd must give them, with None where unknown."""
    d, e = groups[g]
    previous, following = neighbours(groups, g)
    cases = [way_votes(d, e, value, following) for value in ((0, 1) if previous is None else (previous,))]
    levels = []
    for index in range(2 * WAYS):
        seen = {case[index // WAYS][index % WAYS] for case in cases}
        levels.append(seen.pop() if len(seen) == 1 else None)
    return levels


def read_ways(samples, expected, vdd):
    """Mismatches of pbpd's outputs against the rule, with samples over the pump gate for each output.

    An output counts as high only above 70 % of vdd at every sample and low only below 30 %, so a
    level in between or a change inside the gate is a mismatch.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 3 or samples.shape[1] != 2 * WAYS or len(samples) != len(expected):
        fail("the way outputs and the expected votes do not match in shape")
    if not np.all(np.isfinite(samples)):
        fail("a way output is not a number")
    mismatches = 0
    for group, wanted in zip(samples, expected):
        for levels, value in zip(group, wanted):
            if value is None:
                continue
            seen = 1 if np.all(levels > 0.7 * vdd) else 0 if np.all(levels < 0.3 * vdd) else None
            mismatches += int(seen != value)
    return mismatches


def read_votes(steps, expected):
    """Votes seen in the vctrl steps, a threshold of 0.3 of the median voting step, and the charge spread in %.

    An UP vote lowers vctrl. The spread is the largest departure from the mean step among the groups
    of one sign seen as expected, over the mean, and not a number when a sign has no such group.
    """
    steps, expected = np.asarray(steps, dtype=float), np.asarray(expected)
    if len(steps) != len(expected) or not np.any(expected == 1) or not np.any(expected == -1):
        fail("the pattern gives no UP or no DN vote")
    typical = np.median(np.abs(steps[expected != 0]))
    if not typical > 0:
        fail("no vctrl step on the voting groups")
    seen = np.where(steps < -0.3 * typical, 1, np.where(steps > 0.3 * typical, -1, 0))
    spread = 0.0
    for sign in (1, -1):
        chosen = np.abs(steps[(expected == sign) & (seen == sign)])
        if len(chosen) == 0:
            return seen, float("nan")
        spread = max(spread, 100 * np.max(np.abs(chosen - chosen.mean())) / chosen.mean())
    return seen, spread


def chain(env, vrdac):
    vdd = env["vdd"]
    groups = groups_under_test()
    start = 2 * PERIOD
    settle, edge = 27e-12, 10e-12
    sources = []
    for n in range(4):
        for kind, pick in (("d", 0), ("e", 1)):
            points, level = [(0.0, 0.0)], 0
            for g, bits in enumerate(groups):
                value = bits[pick][n]
                t = start + g * PERIOD + (n + 1) * UI + settle
                if value != level:
                    points += [(t, level * vdd), (t + edge, value * vdd)]
                    level = value
            text = " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in points)
            sources.append(f"v{kind}{n} {kind}{n} 0 pwl({text})")
    stop = start + (len(groups) + 3) * PERIOD
    # With the pump enabled vrdac only feeds the leak of a 120 ns time constant, so a source stands in.
    body = f"""{statics(vdd, vrdac=vrdac)}
{pi_with_banks(vdd, 0, env["netlist"])}
* CMOS phase stand-ins, cpg of way 0 from clk_way
vck0 ck0 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
vck90 ck90 0 pulse(0 {vdd} 62.5p 15p 15p 110p 250p)
vck180 ck180 0 pulse(0 {vdd} 125p 15p 15p 110p 250p)
vck270 ck270 0 pulse(0 {vdd} 187.5p 15p 15p 110p 250p)
Xcw ck0 ck90 ck180 ck270 int0 rstb0 sclk0 stb0 gate vdd vss clk_way
* sr_latch stand-ins, 27 ps after each window end
{chr(10).join(sources)}
Xpd d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck90 ck180 ck270 up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss pbpd
Xmfl up0 up1 up2 up3 dn0 dn1 dn2 dn3 up dn vdd vss mfl
* pump wired as in rx_slice: an UP vote lowers vctrl
Xcp dn up gate en w0 w1 w2 u0 u1 u2 vbp vbn vrdac vctrl vdd vss cpump
.control
tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p
wrdata chain.txt v(pi_ip) v(pi_in) v(ckip) v(ckin) v(vctrl)
wrdata ways.txt {" ".join(f"v({kind}{n})" for kind in ("up", "dn") for n in range(WAYS))} v(gate)
.endc"""
    run(env, "chain", body)
    t, (pip, pin, cip, cin, vctrl) = table(env, "chain.txt", 5)
    way_time, (*way_outputs, gate) = table(env, "ways.txt", 2 * WAYS + 1)
    opening, closing = crossings(way_time, gate, vdd / 2), crossings(way_time, vdd / 2, gate)

    # each group's votes reach the pump on ck90 of the group after next
    def pump(g):
        return start + (g + 2) * PERIOD + UI

    # A group whose vote hangs on the unset latch of the previous d3 is left out.
    steps, expected, samples, wanted = [], [], [], []
    for g in range(len(groups) - 1):
        if pump(g) + 150e-12 > t[-1]:
            break
        # pbpd's outputs at the start, middle and end of the pump gate that follows ck90
        start_gate = opening[(opening > pump(g)) & (opening < pump(g) + UI)]
        if len(start_gate) != 1:
            fail(f"no single pump gate after group {g}")
        end_gate = closing[closing > start_gate[0]]
        if len(end_gate) == 0:
            fail(f"the pump gate after group {g} does not close")
        points = np.array([start_gate[0], (start_gate[0] + end_gate[0]) / 2, end_gate[0]])
        samples.append([np.interp(points, way_time, output) for output in way_outputs])
        wanted.append(expected_ways(groups, g))
        vote = expected_vote(groups, g)
        if vote is None:
            continue
        steps.append(np.interp(pump(g) + 120e-12, t, vctrl) - np.interp(pump(g) - 15e-12, t, vctrl))
        expected.append(vote)
    seen, error = read_votes(steps, expected)
    expected = np.array(expected)
    mismatches = int(np.sum(seen != expected))
    way_mismatches = read_ways(samples, wanted, vdd)
    way_votes = sum(value == 1 for row in wanted for value in row)
    counts = (int(np.sum(seen == 1)), int(np.sum(seen == -1)), way_mismatches, way_votes)

    # latency: last input that group 4's vote can need (the next group's d0) to the first PI crossing
    # after the vctrl half step
    first = LATENCY_GROUP
    last_input = start + (first + 1) * PERIOD + UI + settle
    before = np.interp(pump(first) - 15e-12, t, vctrl)
    after = np.interp(pump(first) + 120e-12, t, vctrl)
    moved = np.where((t > pump(first) - 50e-12) & (np.abs(vctrl - before) >= abs(after - before) / 2))[0]
    if len(moved) == 0:
        fail("no vctrl step on the first vote")
    cross = crossings(t, pip, pin)
    cross = cross[cross > t[moved[0]]]
    if len(cross) == 0:
        fail("no PI crossing after the first vote")
    latency = (cross[0] - last_input) * 1e12

    # phase per vote: delay of the PI crossing around the first vote
    reference = crossings(t, cip, cin)

    def delay_after(time):
        x = crossings(t, pip, pin)
        x = x[x > time][0]
        return (x - reference[reference < x][-1]) * 1e12

    phase = delay_after(pump(first) + 130e-12) - delay_after(pump(first) - 260e-12)
    return mismatches, len(expected), counts, error, latency, abs(phase)


def main():
    env = environment()
    cputime.record_at_exit(env["dir"], "assist")
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "osdi", "bsimcmg.osdi")
    with open(os.path.join(env["dir"], ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {osdi}\n")
    low, high, vrdac = compliance(env)
    span, slope = varactor_range(env, low, high, vrdac)
    mismatches, checked, (up, down, way_mismatches, way_votes), error, latency, phase = chain(env, vrdac)
    figures = {
        "range_ps": span,
        "vote_mismatches": mismatches,
        "charge_error_pct": error,
        "latency_ps": latency,
        "votes_checked": checked,
        "way_mismatches": way_mismatches,
        "way_votes": way_votes,
        "up_votes": up,
        "dn_votes": down,
        "gain_ps_per_v": slope,
        "phase_per_vote_ps": phase,
        "vctrl_low_v": low,
        "vctrl_high_v": high,
        "vrdac_v": vrdac,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.4g}")

    # the assist path's own checks of the design review (R6), after every figure is printed
    missed = []
    if mismatches != 0:
        missed.append(f"{mismatches} votes differ from the rule")
    if way_mismatches != 0:
        missed.append(f"{way_mismatches} way outputs of pbpd differ from the rule")
    if error > CHARGE_SPREAD_PCT:
        missed.append(f"charge per group spreads {error:.3g} % (at most {CHARGE_SPREAD_PCT})")
    if latency > LATENCY_PS:
        missed.append(f"latency {latency:.4g} ps (at most {LATENCY_PS})")
    if missed:
        fail("; ".join(missed))


if __name__ == "__main__":
    main()
