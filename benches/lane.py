#!/usr/bin/env python3
"""Lane bench: PRBS7 at 16 Gb/s from the bench TX through the channel into rx_slice."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gangtrack import channels, cputime, margin, measure, mismatch, prbs, txsource, waves, way_windows  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 4 * UI
CLOCK_EDGE = 40e-12
WAYS = 4
CODES = ROOT / "benches" / "lane_codes.json"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
OSDI = MODELS / "osdi" / "bsimcmg.osdi"

# Received bits left out ahead of the compared ones: the TX idle, then the channel flight, start-up and
# the demux latency.
LEAD_BITS = 24
COMPARED_BITS = 256
# The main run stops half a word after the TX's last bit. The demux delivers a word every 8 UI from the
# start of the run, so it compares the bits sent after LEAD_BITS, whichever clk2g edge its divider starts
# on; bits sent later would never be compared.
MAIN_BITS = LEAD_BITS + COMPARED_BITS
MAIN_TAIL_UI = 4

# The slicer clock rises about this long after the integrate window closes (summer block, every corner)
SCLK_AFTER_WINDOW = 6e-12

# Margin runs: each clock delay holds for a window of slicer samples after a ramp and a guard
MARGIN_RAMP_UI = 2
MARGIN_GUARD_UI = 6
MARGIN_WINDOW_UI = 16
MARGIN_SEGMENT_UI = MARGIN_RAMP_UI + MARGIN_GUARD_UI + MARGIN_WINDOW_UI
# The run ends this long after the last window, so that its last slicer clock edge is resolved.
MARGIN_TAIL_UI = 1

# Slicer samples left out after the TX idle: the channel flight and the summer's first windows
EYE_LEAD_BITS = 12
# TX idle, a whole number of demux words. With the front end held at its operating point the eye samples
# from EYE_LEAD_BITS on lie within 2 mV of those of a run that idles 2.5 ns (tt).
IDLE = 0.5e-9
RAMP = 100e-12

# The assist starts parked, with vrdac, vctrl and the varactor gates and plates at their operating point,
# and assist_en rises once the first bits have reached the slicers (about 7 UI after the TX's first bit
# at tt), as the sequencer enables it after lock. The loop capacitor settles through its leak in about
# 100 ns and vrdac behind its decap in about 8 ns, so these nodes cannot be left to start from zero: the
# plates alone, charged from vctrl, pulled vctrl and vrdac 45 mV low for several ns.
ASSIST_ON_UI = 12
ASSIST_EDGE = 20e-12
HOLD_RELEASE = 1e-9
VARACTOR_BANKS = ("xvar_ip", "xvar_in", "xvar_qp", "xvar_qn")
VARACTOR_UNITS = 4
CONVERTERS = ("xc2c0", "xc2c90", "xc2c180", "xc2c270")
# The first delay holds from the start, so its window needs no guard. It is the far point left of the eye.
MARGIN_FIRST_UI = EYE_LEAD_BITS

# Maximum step. With pulse and PWL sources the ff lane stopped at 2.25 and 2.5 ps, and tt at 3 and 4 ps
# ("timestep too small", the matrix singular at a different node each time). With the smooth clocks and the
# behavioural TX there are no breakpoints to restart from, so nearly every point sits at this step, and
# the step sets the accuracy. Gear's damping at 3 ps read the summer samples 2.4 to 6.2 mV small against
# gear at 1.5 ps. Trap at 4 ps reads them within 3 mV and the slicer clocks within 1 ps, with 16 % fewer
# Newton iterations than gear at 3 ps; trap at 5 ps was 7 mV off.
STEP = 4e-12
BEHAVIOURAL_STEP = 3e-12
# KLU is safe on the transistor lane because uic skips the operating point, but a lane with
# behavioural stand-ins stops at about 230 ps under KLU ("timestep too small"). abstol and vntol sit
# well below the lane's bias currents and eye.
SOLVER = "method=trap klu abstol=1e-10 vntol=1e-5"
BEHAVIOURAL_SOLVER = "method=gear abstol=1e-10 vntol=1e-5"
# rx_term sets the pad common mode at 15k / (6k + 15k) of the supply
TERMINATION = 15 / 21
CELLS = ["bias_gen", "rdac", "rx_term", "ctle_stage", "tap_dac", "summer", "strongarm", "strongarm_err", "sr_latch",
         "clk_way", "demux2", "pi_mixer", "cml2cmos", "varactor_bank", "cpump", "pbpd", "mfl"]


class BenchError(RuntimeError):
    """A lane run that failed or could not be measured."""


def bits_to_levels(prefix, value, width, vdd):
    """DC source lines for a control bus, bit 0 first."""
    return [f"v{prefix}{i} {prefix}{i} 0 {vdd if (value >> i) & 1 else 0}" for i in range(width)]


def trim_word(value):
    """Slicer trim as sign (bit 6) and 6-bit magnitude."""
    if not -63 <= value <= 63:
        raise BenchError(f"trim {value} outside -63..63")
    return (64 if value < 0 else 0) | abs(value)


def control_lines(codes, vdd, assist_on=None):
    pi_i = codes["pi_code_i"] % 128
    lines = bits_to_levels("pii", pi_i, 7, vdd) + bits_to_levels("piq", (pi_i + 32) % 128, 7, vdd)
    lines += bits_to_levels("tap", codes["tap"], 6, vdd) + bits_to_levels("lvl", codes["level"], 6, vdd)
    for way in range(WAYS):
        lines += bits_to_levels(f"trd{way}_", trim_word(codes["trim_d"][way]), 7, vdd)
        lines += bits_to_levels(f"tre{way}_", trim_word(codes["trim_e"][way]), 7, vdd)
    lines += bits_to_levels("kp", codes["kp"], 4, vdd) + bits_to_levels("rd", codes["rdac"], 4, vdd)
    lines += bits_to_levels("cpu", codes["cp_up"], 3, vdd) + bits_to_levels("cpd", codes["cp_dn"], 3, vdd)
    if codes["assist_en"] and assist_on is not None:
        lines.append(f"vassist_en assist_en 0 pwl(0 0 {assist_on:.5e} 0 {assist_on + ASSIST_EDGE:.5e} {vdd})")
    else:
        lines.append(f"vassist_en assist_en 0 {vdd if codes['assist_en'] else 0}")
    lines.append("vcal cal 0 0")
    return lines


def rdac_fraction(netlist_text, code):
    """vrdac over vdd at a code, from the rdac cell's resistor string: Rbot under tap 0, Rs0..Rs14 between the
    taps and Rtop over tap 15."""
    found = re.search(r"(?ims)^\.subckt\s+rdac\b(.*?)^\.ends", netlist_text)
    if not found:
        raise BenchError("no rdac subckt in the netlist")
    values = {}
    for name, value in re.findall(r"(?im)^(r(?:bot|top|s\d+))\s+\S+\s+\S+\s+'([\d.]+)k\*res_scale'", found.group(1)):
        values[name.lower()] = float(value)
    steps = [values.get(f"rs{index}") for index in range(15)]
    if "rbot" not in values or "rtop" not in values or None in steps:
        raise BenchError("the rdac string is not Rbot, Rs0..Rs14 and Rtop as k*res_scale values")
    if not 0 <= code <= 15:
        raise BenchError(f"rdac code {code} outside 0..15")
    total = values["rbot"] + sum(steps) + values["rtop"]
    return (values["rbot"] + sum(steps[:code])) / total


def operating_point(folder, name, lines, nets):
    """Voltages of the nets at the DC operating point of a small deck, run in the folder as NAME.sp."""
    lines = lines + [".control", "op", "print " + " ".join(f"v({net})" for net in nets), ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    with open(folder / f"{name}.log", "w") as log:
        code, _ = cputime.run_child(["ngspice", "-b", f"{name}.sp"], folder, log)
    text = (folder / f"{name}.log").read_text(errors="replace")
    levels = {}
    for net in nets:
        found = re.findall(rf"(?im)^\s*v\({re.escape(net)}\)\s*=\s*([-+\d.eE]+)\s*$", text)
        if code != 0 or len(found) != 1:
            raise BenchError(f"the {name} operating point gave no {net}: see {folder / (name + '.log')}")
        levels[net] = float(found[0])
    return levels


def pi_bias_levels(folder, header, netlist, vdd):
    """Each mixer core's unit bias (vbu) and pmos mirror gate (vbb), and its outputs, at the operating point of
    bias_gen and one pi_mixer with its inputs static. From zero the 200 fF and 100 fF that hold the bias took
    about 3 ns at tt, so the lane's clocks started late and the run compared fewer bits than it needs."""
    folder = pathlib.Path(folder) / "pi_bias"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* pi mixer bias", f".include {header}", f".include {netlist}", f"vsup vdd 0 {vdd}",
             f"vcip ckip 0 {0.65 * vdd / 0.7:.4f}", f"vcin ckin 0 {0.35 * vdd / 0.7:.4f}", "vcqp ckqp 0 0.5",
             "vcqn ckqn 0 0.5", "vck ck 0 0"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(7)]
    lines += ["xbias vbn vbp vdd 0 bias_gen",
              "xpi ckip ckin ckqp ckqn c0 c1 c2 c3 c4 c5 c6 ck vbn outp outn vdd 0 pi_mixer"]
    found = operating_point(folder, "pi_bias", lines, ["xpi.xcore.vbu", "xpi.xcore.vbb", "outp", "outn"])
    levels = {name.split(".")[-1]: value for name, value in found.items()}
    if not all(0 < value < vdd for value in levels.values()):
        raise BenchError(f"PI bias levels {levels} lie outside the supply")
    return levels


# Blocks whose nets start at their own operating point. From zero under uic the bias generator, the tap
# DAC's long mirrors and the CTLE tails' gates (about 300 fF each, charged by 40 uA) took some 3 ns, over
# which the supply current rose from 4.2 to 6.9 mA and the CTLE output common mode fell 70 mV at tt.
FRONT_END = ("xbias", "xterm", "xctle1", "xctle2", "xtapdac")
# High-impedance bias nets of the front end, held at their operating point with vrdac and vctrl
HELD_BIAS = ("xrx.vbn", "xrx.vbp", "xrx.vtap", "xrx.xtapdac.sum", "xrx.xctle1.copy", "xrx.xctle1.tailref",
             "xrx.xctle2.copy", "xrx.xctle2.tailref")


def front_end_levels(folder, lane_text, header, codes, vdd):
    """Every net of the front-end blocks at the operating point of their own devices, mismatch included, with
    the pads at the termination voltage where the idle TX holds them."""
    folder = pathlib.Path(folder) / "front_end"
    folder.mkdir(parents=True, exist_ok=True)
    owned = re.compile(rf"(?i)^\w\.xrx\.({'|'.join(FRONT_END)})\.")
    devices = [line for line in lane_text.splitlines() if owned.match(line)]
    nets = sorted({word.lower() for line in devices for word in line.split()[1:] if word.lower().startswith("xrx.")})
    if not devices or not nets:
        raise BenchError("the flattened lane has no front-end devices")
    pads = TERMINATION * vdd
    lines = ["* front-end bias", f".include {header}", f"vsup supply 0 {vdd}", f"vpadp padp 0 {pads:.4f}",
             f"vpadn padn 0 {pads:.4f}", "vcal cal 0 0"] + bits_to_levels("tap", codes["tap"], 6, vdd)
    levels = operating_point(folder, "front_end", lines + devices, nets)
    if any(not -0.01 <= value <= vdd + 0.01 for value in levels.values()):
        raise BenchError(f"front-end levels outside the supply: see {folder / 'front_end.log'}")
    return levels


def initial_conditions(netlist, codes, vdd, pi_bias=None, front_end=None):
    """.ic lines for the slow nodes at their operating point: vrdac, vctrl, the pump's UP switch node and the
    varactor plates at the rdac level, the varactor gates at vdd through their bias resistors, the PI
    mixers' bias and the front end's nets."""
    level = rdac_fraction(pathlib.Path(netlist).read_text(), codes["rdac"]) * vdd

    # The UP switch's inner node starts at vctrl: from zero, the switch, on while the supply ramps, took
    # 65 mV off vctrl in 20 ps and vrdac followed through the parking switch.
    nodes = {"xrx.vrdac": level, "xrx.vctrl": level, "xrx.xcp.upmid": level}
    for bank in VARACTOR_BANKS:
        for unit in range(VARACTOR_UNITS):
            nodes[f"xrx.{bank}.gate{unit}"] = vdd
            nodes[f"xrx.{bank}.plate{unit}"] = level

    # The supply is named too: under uic a capacitor to it starts with its .ic nodes' difference.
    nodes["supply"] = vdd
    for mixer in ("xpii", "xpiq"):
        for node in ("vbu", "vbb"):
            if pi_bias:
                nodes[f"xrx.{mixer}.xcore.{node}"] = pi_bias[node]

    # The PI outputs start at their common mode, and each converter stage at its trip point near half the
    # supply (0.345 to 0.361 V in a tt run), so that the varactor and converter coupling capacitors start
    # at their steady charge. From zero the PI outputs' common mode took about 3 ns to settle through the
    # varactors' gate resistors and the converters' self-bias about 2 ns, and the slicer clocks were 9 ps
    # late 0.7 ns after the start (tt).
    if pi_bias and "outp" in pi_bias:
        for output in ("pi_ip", "pi_in", "pi_qp", "pi_qn"):
            nodes[f"xrx.{output}"] = 0.5 * (pi_bias["outp"] + pi_bias["outn"])
        for converter in CONVERTERS:
            for node in ("ap0", "an0", "ap1", "an1", "bp1", "bn1", "ap2", "an2"):
                nodes[f"xrx.{converter}.{node}"] = vdd / 2
    nodes.update(front_end or {})
    return ic_lines(nodes)


def channel_conditions(path, vdd):
    """.ic lines for the TX legs, every net of the channel and the pads at the termination voltage, where the
    idle TX holds them. From zero the line's shunt capacitance, charged through the TX and termination
    resistors, took about 1.2 ns to bring the pads up, and vcm behind them some 2 ns."""
    text = pathlib.Path(path).read_text()
    found = re.search(r"(?ims)^\.subckt\s+channel\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"no channel subckt with four ports in {path}")
    ports = dict(zip((name.lower() for name in found.groups()[:4]), ("txp", "txn", "padp", "padn")))
    nets = dict.fromkeys(ports.values())
    for line in found.group(5).splitlines():
        words = line.split()
        if not words or words[0][0].lower() not in "rlc":
            continue
        if len(words) < 4:
            raise BenchError(f"channel element without two nets and a value: {line.strip()}")
        for net in (word.lower() for word in words[1:3]):
            if net != "0":
                nets[ports.get(net, f"xch.{net}")] = None
    level = TERMINATION * vdd
    return ic_lines({net: level for net in nets})


def ic_lines(levels, per_line=40):
    """.ic lines of node voltages, a few dozen a line."""
    items = [f"v({node})={value:.4f}" for node, value in levels.items()]
    return "\n".join(".ic " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line))


def startup_hold(netlist, codes, vdd, front_end=None):
    """Bench hold of vrdac and vctrl at the rdac level, and of the front end's bias nets at their operating
    point, until HOLD_RELEASE.

    Under uic every BSIM-CMG device starts with its internal drain node at zero, which no .ic reaches. The
    varactors' and switches' internal nodes then took about 90 fC from vctrl and vrdac in the first 20 ps,
    65 mV that the rdac string restores only over some 20 ns. In the same way the CTLE tails' gates were
    kicked 60 mV high and vbn 27 mV, which their mirrors restored over about 2 ns. The hold stands for the
    microseconds that the chip spends in trim and acquisition with the assist parked; it opens before the
    assist is enabled.
    """
    level = rdac_fraction(pathlib.Path(netlist).read_text(), codes["rdac"]) * vdd
    release = f"pwl(0 {vdd} {HOLD_RELEASE:.5e} {vdd} {HOLD_RELEASE + ASSIST_EDGE:.5e} 0)"
    lines = [f"vhold_level hold_level 0 {level:.4f}", f"vhold_release hold_release 0 {release}",
             "shold_vrdac hold_level xrx.vrdac hold_release 0 startup_hold",
             "shold_vctrl hold_level xrx.vctrl hold_release 0 startup_hold"]
    for number, net in enumerate(HELD_BIAS if front_end is not None else ()):
        if net not in front_end:
            raise BenchError(f"the front-end operating point has no {net} to hold")
        lines += [f"vhold_bias{number} hold_bias{number} 0 {front_end[net]:.4f}",
                  f"shold_bias{number} hold_bias{number} {net} hold_release 0 startup_hold"]
    return lines + [f".model startup_hold sw vt={vdd / 2:.4f} vh=0 ron=100 roff=1e12"]


def clock_offset(delay=0.0):
    """Time from the TX launch of bit 0 to the next rising bench I crossing, as the model counts it."""
    return (CLOCK_EDGE / 2 + delay - IDLE) % CLOCK_PERIOD


def clock_sharpness(edge=CLOCK_EDGE, period=CLOCK_PERIOD):
    """k of the smooth clock 0.5 + 0.15 tanh(k sin(2 pi t / period)) / tanh(k), whose slope at the crossing is
    that of a linear edge of 0.3 V in edge: k / tanh(k) = period / (pi edge)."""
    target = period / (math.pi * edge)
    if target <= 1.0:
        raise BenchError("a clock edge longer than period / pi has no smooth equivalent")
    sharpness = target
    for _ in range(60):
        sharpness = target * math.tanh(sharpness)
    return sharpness


def clock_lines(delay, schedule=None, stop=None):
    """Bench I/Q clocks: 4 GHz, 0.35 to 0.65 V a leg, 50 ohm a leg, Q 90 deg late, each crossing with the
    slope of a 40 ps linear edge half that edge after its period starts.

    The legs are smooth (a tanh of a sine), not trapezoids: every corner of a pulse or PWL source is a
    breakpoint, after which ngspice restarts at a tenth of the step and at first order, and the clocks'
    corners every 31 ps set most of the lane's time points. With a schedule of (time, delay) points the
    phase follows the delay interpolated at each instant, so a margin run steps the sampling phase in one
    transient.
    """
    sharpness = clock_sharpness()
    if schedule is None:
        moved = f"{delay:.5e}"
    else:
        moved = schedule_expression(schedule, stop)
    lines = []
    for name, shift in (("cki", 0.0), ("ckq", UI)):
        crossing = shift + CLOCK_EDGE / 2
        swing = (f"0.15*tanh({sharpness:.6f}*sin({2 * math.pi / CLOCK_PERIOD:.6e}*(time-{crossing:.5e}-{moved})))"
                 f"/{math.tanh(sharpness):.6f}")
        lines.append(f"b{name}p {name}p_s 0 v=0.5+{swing}")
        lines.append(f"b{name}n {name}n_s 0 v=0.5-{swing}")
        lines.append(f"r{name}p {name}p_s {name}p 50")
        lines.append(f"r{name}n {name}n_s {name}n 50")
    return lines


def schedule_expression(schedule, stop):
    """The clock delay of a schedule of (time, delay) points as an expression of time, held at its ends."""
    if stop is None or stop <= 0:
        raise BenchError("a scheduled clock needs the run's stop time")
    moments = np.array([point[0] for point in schedule], dtype=float)
    delays = np.array([point[1] for point in schedule], dtype=float)
    if moments.size == 0 or np.any(np.diff(moments) <= 0):
        raise BenchError("clock schedule times must rise")
    if np.any(np.abs(np.diff(delays)) > CLOCK_PERIOD / 4):
        raise BenchError("a clock schedule step of more than a quarter of a period")
    # a change faster than the clock would fold its edges
    if np.any(np.abs(np.diff(delays)) >= 0.5 * np.diff(moments)):
        raise BenchError("the clock schedule moves faster than half the time it takes")
    moments = np.concatenate([[min(0.0, moments[0] - 1e-12)], moments, [max(stop, moments[-1]) + 1e-9]])
    delays = np.concatenate([[delays[0]], delays, [delays[-1]]])
    return "pwl(time," + ",".join(f"{t:.5e},{d:.5e}" for t, d in zip(moments, delays)) + ")"


def rx_ports():
    ports = ["padp", "padn", "ckip", "ckin", "ckqp", "ckqn", "cal"]
    ports += [f"pii{i}" for i in range(7)] + [f"piq{i}" for i in range(7)]
    ports += [f"tap{i}" for i in range(6)] + [f"lvl{i}" for i in range(6)]
    for way in range(WAYS):
        ports += [f"trd{way}_{i}" for i in range(7)]
    for way in range(WAYS):
        ports += [f"tre{way}_{i}" for i in range(7)]
    ports += [f"kp{i}" for i in range(4)] + ["assist_en"] + [f"rd{i}" for i in range(4)]
    ports += [f"cpu{i}" for i in range(3)] + [f"cpd{i}" for i in range(3)]
    ports += [f"d{i}" for i in range(8)] + [f"e{i}" for i in range(8)] + ["clk2g", "supply", "0"]
    return ports


def saved_vectors():
    names = [f"d{i}" for i in range(8)] + [f"e{i}" for i in range(8)] + ["clk2g"]
    for way in range(WAYS):
        names += [f"xrx.s{way}p", f"xrx.s{way}n", f"xrx.sclk{way}", f"xrx.int{way}"]
    names += ["xrx.vctrl", "xrx.vrdac", "xrx.c2p", "xrx.c2n"]
    return [f"v({name})" for name in names] + ["i(vsup)"]


def write_deck(folder, header, netlist, codes, vdd, bits, clock_delay, solver=SOLVER, schedule=None, seed=None,
               assist_on=IDLE + ASSIST_ON_UI * UI, operating_point=True, stop=None, step=STEP):
    if stop is None:
        stop = IDLE + len(bits) * UI
    deck = ["* gangtrack lane bench", f".include {header}", f".include {netlist}"]
    deck += [f".include {channels.selected().path}", f".include {ROOT / 'cells' / 'rx_slice.sp'}", ""]
    # The supply node is not named vdd: on an instance line this long ngspice takes vdd for the parameter.
    # The run starts under uic, because the DC operating point of the whole lane, with its latches
    # balanced, did not converge reliably. With the slow nodes at their operating point the supply is on
    # from the start; without them it ramps from zero.
    if operating_point:
        deck += [f"vsup supply 0 {vdd}", ""]
    else:
        deck += [f"vsup supply 0 pwl(0 0 {RAMP:.4e} {vdd})", ""]

    # The TX idles at the termination voltage, so the coupling capacitors start at their steady charge.
    deck += txsource.pwl_sources(bits, start=IDLE, common_mode=TERMINATION * vdd, breakpoints=False)
    deck += ["xch txp txn padp padn channel", ""]
    deck += clock_lines(clock_delay, schedule, stop) + [""] + control_lines(codes, vdd, assist_on) + [""]
    if operating_point:
        # flat, so that the start-up hold can reach the lane's inner nets
        flat = mismatched_lane(netlist, seed)
        deck.append(flat)
        pi_bias = pi_bias_levels(folder, header, netlist, vdd)
        front_end = front_end_levels(folder, flat, header, codes, vdd)
        deck += [""] + startup_hold(netlist, codes, vdd, front_end)
        deck += ["", initial_conditions(netlist, codes, vdd, pi_bias, front_end),
                 channel_conditions(channels.selected().path, vdd)]
    elif seed is None:
        deck.append("xrx " + " ".join(rx_ports()) + " rx_slice")
    else:
        deck.append(mismatched_lane(netlist, seed))
    deck += ["", f".options {solver}", ".control", "save " + " ".join(saved_vectors()), f"tran {step:g} {stop:.4e} 0 {step:g} uic", "rusage all",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata lane.dat " + " ".join(saved_vectors()), ".endc", ".end"]
    (folder / "lane.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return stop


def mismatched_lane(netlist, seed):
    """rx_slice flattened with the delvtrand of the die of the seed on every device, named as in the slicer
    bench, so that the slicers and their front end carry the offsets that the slicer runs measured."""
    text = pathlib.Path(netlist).read_text() + "\n" + (ROOT / "cells" / "rx_slice.sp").read_text()
    text = re.sub(r"(?im)^m", "N", text)
    flat = mismatch.flatten(text + "\nxrx " + " ".join(rx_ports()) + " rx_slice\n", seed=seed, scope=["xrx"])
    lines = [line for line in flat.splitlines() if line.strip() and not line.lstrip().startswith(".")]
    return "\n".join(lines)


def run_ngspice(folder):
    with open(folder / "lane.log", "w") as log:
        code, cpu = cputime.run_child(["ngspice", "-b", "lane.sp"], folder, log)
    text = (folder / "lane.log").read_text(errors="replace")

    # ngspice can exit 0 after an aborted transient, so the log is read too.
    if code != 0 or re.search(r"(?im)^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"ngspice failed in {folder}: see lane.log")
    return cpu


def solver_counts(log_text):
    """Time points and Newton iterations of the transient, from the rusage lines of an ngspice log."""
    counts = []
    for label in ("Transient timepoints", "Transient iterations"):
        found = re.findall(rf"(?m)^[ \t]*{label}[ \t]*=[ \t]*(\S*)[ \t]*$", log_text)
        if len(found) != 1:
            raise BenchError(f"{len(found)} '{label} = N' lines in the log, not one")
        if not re.fullmatch(r"\d+", found[0]) or int(found[0]) == 0:
            raise BenchError(f"{label}: {found[0]!r} is not a positive count")
        counts.append(int(found[0]))
    points, iterations = counts

    # Every time point, rejected ones included, takes at least one Newton iteration.
    if iterations < points:
        raise BenchError(f"{iterations} iterations for {points} time points")
    return points, iterations


def measure_lane(folder, bits, vdd, stop, min_compared=254):
    names = [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(8)] + ["v(clk2g)", "i(vsup)", "v(xrx.vctrl)"]
    for way in range(WAYS):
        names += [f"v(xrx.s{way}p)", f"v(xrx.s{way}n)", f"v(xrx.sclk{way})"]
    data = waves.read_wrdata(folder / "lane.dat", names)
    time = data.time
    if time[-1] < 0.99 * stop:
        raise BenchError(f"the transient ended at {time[-1]:g} s, short of {stop:g} s")

    # Bits after the channel flight and start-up are compared with the PRBS7 period.
    word = measure.demux_bits(time, data["v(clk2g)"], [data[f"v(d{i})"] for i in range(8)], vdd)
    pattern = prbs.prbs7(127)
    skip = round(IDLE / UI) + LEAD_BITS
    usable = (word.bits.size - skip) // 8 * 8
    received = word.bits[:skip + usable]
    aligned = measure.align(received, pattern, skip=skip, min_compared=min_compared)

    # Error slicer reading on the received ones, which the level search centres at one half
    errors = measure.demux_bits(time, data["v(clk2g)"], [data[f"v(e{i})"] for i in range(8)], vdd)
    ones = word.bits[skip:skip + usable] == 1
    error_on_ones = float(np.mean(errors.bits[skip:skip + usable][ones] == 1)) if ones.any() else float("nan")

    # Energy over the compared words, each 8 UI long.
    first_word = skip // 8
    start = word.instants[first_word] - 8 * UI
    finish = start + usable * UI
    energy = measure.energy_per_bit(time, data["i(vsup)"], vdd, start, finish, usable)
    vctrl = measure.level_over(time, data["v(xrx.vctrl)"], start, finish)
    if start <= IDLE + ASSIST_ON_UI * UI + ASSIST_EDGE:
        raise BenchError(f"the compared bits start at {start:g} s, before the assist is enabled")

    # Inner eye at each data slicer, each sample labelled with the bit sent.
    sent = prbs.prbs7(len(bits))
    ways = []
    for way in range(WAYS):
        instants = measure.sampling_instants(time, data[f"v(xrx.sclk{way})"], vdd)
        instants = instants[instants > IDLE + EYE_LEAD_BITS * UI]
        differential = data[f"v(xrx.s{way}p)"] - data[f"v(xrx.s{way}n)"]
        samples = measure.sample_at(time, differential, instants)
        offset = measure.best_offset(samples, sent, way)
        ways.append(measure.pair_way(samples, sent, way, offset))
    eye = measure.lane_eye(ways)
    return aligned, word.unknown, energy, eye, error_on_ones, vctrl


def margin_plan(delays):
    """Clock schedule, sampling windows and bit count of a margin run over the given clock delays.

    Each delay holds for a window of MARGIN_WINDOW_UI after a ramp of MARGIN_RAMP_UI and a guard of
    MARGIN_GUARD_UI, which covers the PI and clock chain between the bench clock and the slicer clock.
    """
    delays = [float(delay) for delay in delays]
    if len(delays) < 3:
        raise BenchError(f"{len(delays)} clock delays, a margin run needs three or more")
    schedule, windows = [], []
    for index, delay in enumerate(delays):
        start = IDLE + (MARGIN_FIRST_UI + index * MARGIN_SEGMENT_UI) * UI
        if index:
            schedule += [(start - (MARGIN_GUARD_UI + MARGIN_RAMP_UI) * UI, delays[index - 1]),
                         (start - MARGIN_GUARD_UI * UI, delay)]
        else:
            schedule.append((0.0, delay))
        windows.append((start, start + MARGIN_WINDOW_UI * UI))
    bits = MARGIN_FIRST_UI + len(delays) * MARGIN_SEGMENT_UI - MARGIN_RAMP_UI - MARGIN_GUARD_UI
    return schedule, windows, bits


def way_samples(folder, bits, vdd, stop, pair=True):
    """Each way's summer output at its slicer clocks after the first EYE_LEAD_BITS, with the sent bit index of each
    from the way's best correlation with the sent bits (all zero without pair)."""
    names = []
    for way in range(WAYS):
        names += [f"v(xrx.s{way}p)", f"v(xrx.s{way}n)", f"v(xrx.sclk{way})"]
    data = waves.read_wrdata(folder / "lane.dat", names)
    if data.time[-1] < 0.99 * stop:
        raise BenchError(f"the transient ended at {data.time[-1]:g} s, short of {stop:g} s")
    sent = prbs.prbs7(len(bits))
    ways = []
    for way in range(WAYS):
        instants = measure.sampling_instants(data.time, data[f"v(xrx.sclk{way})"], vdd)
        instants = instants[instants > IDLE + EYE_LEAD_BITS * UI]
        differential = data[f"v(xrx.s{way}p)"] - data[f"v(xrx.s{way}n)"]
        samples = measure.sample_at(data.time, differential, instants)
        if pair:
            offset = measure.best_offset(samples, sent, way)
            index = measure.bit_indices(way, samples.size, offset)
            keep = (index >= 1) & (index < sent.size)
            ways.append((instants[keep], samples[keep], index[keep]))
        else:
            ways.append((instants, samples, np.zeros(instants.size, dtype=np.int64)))
    return sent, ways


def window_eyes(sent, ways, windows, phase=None, delays=None):
    """Inner eye of each window over the samples of all four ways, and the (instant, index) pairs of each
    way in it. The ways are pooled because a way's few samples in a window can all carry one symbol.

    With a phase, each sample's bit is the one launched a whole number of UI before its instant less
    the phase and the window's delay, rather than the way's pairing over the whole run: a scan across
    an eye moves some samples far from the centre, where a pairing by correlation can slip a bit.
    """
    heights, picks = [], []
    for number, (start, end) in enumerate(windows):
        samples, labels, chosen = [], [], []
        for instants, values, index in ways:
            inside = (instants >= start) & (instants <= end)
            if phase is not None:
                index = np.rint((instants - IDLE - phase - delays[number]) / UI).astype(np.int64)
                inside &= (index >= 1) & (index < sent.size)
            samples.append(values[inside])
            labels.append(sent[index[inside]])
            chosen.append((instants[inside], index[inside]))
        heights.append(measure.eye(np.concatenate(samples), np.concatenate(labels)).height)
        picks.append(chosen)
    return np.array(heights), picks


def load_codes(path, corner=None):
    """Codes of a run; a file with codes for each corner gives those of the corner."""
    codes = json.loads(pathlib.Path(path).read_text())
    if "corners" in codes:
        if corner not in codes["corners"]:
            raise BenchError(f"{path} has no codes for corner {corner}")
        codes = codes["corners"][corner]
    missing = {"pi_code_i", "tap", "level", "trim_d", "trim_e", "kp", "assist_en", "rdac", "cp_up", "cp_dn"} - set(codes)
    if missing:
        raise BenchError(f"{path} lacks {sorted(missing)}")
    return codes


def corner_header(folder, corner):
    """Header of a run outside signoff, from the corner of the locked limits file."""
    limits = tomllib.loads((ROOT / "signoff" / "gangtrack.limits.toml").read_text())
    found = [entry for entry in limits["corner"] if entry["name"] == corner]
    if not found:
        raise BenchError(f"no corner {corner} in the limits file")
    entry = found[0]
    lines = [f"* {corner}", f".include {MODELS / 'ngspice' / ('7nm_' + entry['process'].upper() + '.pm')}",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header, float(entry["vdd"])


def own_netlist(folder, behavioural, swap):
    """Cells of a run outside signoff: behavioural stand-ins, or transistors, or a mix."""
    cells = CELLS if not behavioural else swap
    library = (ROOT / "benches" / "behavioural.lib").read_text() if behavioural else ""
    for cell in cells:
        library = re.sub(rf"(?ims)^\.subckt {cell}\b.*?^\.ends {cell}\s*$", "", library)
        text = (ROOT / "cells" / f"{cell}.sp").read_text()
        library += "\n" + re.sub(r"(?im)^m", "N", text)
    netlist = folder / "cells.spice"
    netlist.write_text(library)
    return netlist


# Trained lane under signoff

# the slicer bench's fixed mismatch seed, whose in-place offsets the model's slicer block measures
LANE_SEED = 1
# Block runs at once. LANE_BLOCK_JOBS lowers it for hand runs on a shared machine.
BLOCK_JOBS = 4
# Model phases scanned for its own eye edges, either side of the code's sampling phase
EDGE_SEARCH = np.arange(-60, 60.25, 0.25) * 1e-12
# Margin run delays: either side of each edge that the model predicts for the code, one pair close and
# one pair far, so that a lane edge up to MARGIN_STEPS[-1] outside or MARGIN_STEPS[0] inside the
# prediction still lies between two points of the scan
# The far pair sits 24 ps out: at ff the lane's right edge lay beyond a far pair at 14 ps, whose scan
# ended at 42.3 ps.
MARGIN_STEPS = (5e-12, 24e-12)


def block_jobs(environment):
    text = environment.get("LANE_BLOCK_JOBS", str(BLOCK_JOBS))
    if not text.strip().isdigit() or int(text) < 1:
        raise BenchError(f"LANE_BLOCK_JOBS is {text!r}, not a count of runs")
    return int(text)


def code_phase(params, code):
    """Model's sampling phase of a PI code with the assist parked: time from a bit's launch to the end of
    way 0's window, brought to within half a UI of the summer pulse's peak."""
    from model.lane_model import SummerPulse
    pulse = SummerPulse(params)
    ui = params["ui_s"]
    phase = params.get("clock_offset_s", 0.0) + params["pi"]["delay_s"][code % 128] + params["summer"]["window_s"]
    return phase - ui * math.floor((phase - pulse.t_peak) / ui + 0.5)


def tap_weight(params, tap):
    return params["summer"]["tap_offset_v"] + params["summer"]["tap_v_per_code"] * tap


def model_samples(params, sent, way, index, phase, weight, delay=0.0):
    """The model's noise-free summer output for the bits one way sampled, at the code's phase."""
    from model.stateye import summer_samples
    times = index * params["ui_s"] + phase + params["pi"]["way_skew_s"][way] + delay
    return summer_samples(params, sent, index, times, weight)


def model_heights(params, sent, picks, phase, delays, weight):
    """Noise-free inner eye of the model over the lane's own samples of all ways, at each delay."""
    heights = []
    for delay, chosen in zip(delays, picks):
        values = [model_samples(params, sent, way, index, phase, weight, delay) for way, (_, index) in enumerate(chosen)]
        labels = [sent[index] for _, index in chosen]
        heights.append(measure.eye(np.concatenate(values), np.concatenate(labels)).height)
    return np.array(heights)


def model_way_eye(params, sent, ways, phase, weight):
    """Model's noise-free inner eye of the worst way on the lane's own samples of each way."""
    pairs = [(model_samples(params, sent, way, index, phase, weight), sent[index])
             for way, (_, _, index) in enumerate(ways)]
    return measure.lane_eye(pairs).height


def predicted_edges(params, bits, phase, weight):
    """Model's eye edges about the code's phase, as delays, on the margin run's bits."""
    from model.stateye import deterministic_eye
    heights = deterministic_eye(params, bits, phase + EDGE_SEARCH, weight, skip=MARGIN_FIRST_UI)
    try:
        return margin.edges(EDGE_SEARCH, heights.min(axis=1))
    except margin.MarginError as error:
        raise BenchError(f"the model's own eye about the code: {error}") from None


def trained_lane(folder, header, netlist, vdd):
    """Block runs, the model, the logic trained on it, then the transistor lane and its margin run."""
    import logic
    from model import blocks, spice

    corner = spice.Corner.from_signoff()
    # A wrong GANGTRACK_CHANNEL fails here, ahead of minutes of block runs.
    channels.selected()
    started = spice.children_cpu()
    results = blocks.measure_blocks(corner, block_jobs(os.environ))
    params = blocks.parameters(corner, results, "python3 benches/lane.py under signoff")
    params["clock_offset_s"] = clock_offset()
    params_file = folder / "params.json"
    params_file.write_text(json.dumps(params, indent=1) + "\n")
    block_cpu = spice.children_cpu() - started

    trained = logic.train(folder / "logic", params_file)
    (folder / "codes.json").write_text(json.dumps(trained, indent=1) + "\n")
    assist = results["assist"][1]
    figures = transistor_lane(folder, header, netlist, vdd, params, trained,
                              compliance=(assist["vctrl_low_v"], assist["vctrl_high_v"]))
    figures["block_cpu_s"] = block_cpu
    # the PRBS7 run's CTLE output against the fitted pulse and the isolated bit's
    figures.update({f"pulse_{key}": value for key, value in results["ctle_prbs"][1].items()})
    return figures


def transistor_lane(folder, header, netlist, vdd, params, trained, simulate=True, compliance=None):
    """Main and margin runs of the transistor lane on the trained codes, and the model on their bits.
    Without simulate the runs already in the folder are measured again."""
    codes = trained["codes"]

    # margin run about the edges that the model predicts for the code
    weight = tap_weight(params, codes["tap"])
    phase = code_phase(params, codes["pi_code_i"])
    _, _, count = margin_plan([0.0] * (2 * len(MARGIN_STEPS) + 2))
    expected = predicted_edges(params, prbs.prbs7(count), phase, weight)
    delays = sorted([expected.left_s - step for step in MARGIN_STEPS] + [expected.left_s + MARGIN_STEPS[0]]
                    + [expected.right_s - MARGIN_STEPS[0]] + [expected.right_s + step for step in MARGIN_STEPS])
    schedule, windows, count = margin_plan(delays)
    margin_codes = dict(codes, assist_en=0)

    main_bits = prbs.prbs7(MAIN_BITS)
    margin_bits = prbs.prbs7(count)
    runs = {"main": (codes, main_bits, None, IDLE + (MAIN_BITS + MAIN_TAIL_UI) * UI),
            "margin": (margin_codes, margin_bits, schedule, windows[-1][1] + MARGIN_TAIL_UI * UI)}
    stops = {}
    for name, (run_codes, bits, run_schedule, stop) in runs.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        stops[name] = write_deck(folder / name, header, netlist, run_codes, vdd, bits, 0.0, schedule=run_schedule,
                                 seed=LANE_SEED, stop=stop)
    if simulate:
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            cpu = dict(zip(runs, pool.map(run_ngspice, [folder / name for name in runs])))
    else:
        cpu = {name: float("nan") for name in runs}

    # main run: bits, eye and energy, and the model's eye on the same samples at its locked phase
    log_text = (folder / "main" / "lane.log").read_text(errors="replace")
    points, iterations = solver_counts(log_text)
    aligned, unknown, energy, eye, error_on_ones, vctrl = measure_lane(folder / "main", main_bits, vdd, stops["main"])
    integrate = way_windows.lane_windows(folder / "main" / "lane.dat", vdd, IDLE + LEAD_BITS * UI, stops["main"])
    sent, ways = way_samples(folder / "main", main_bits, vdd, stops["main"])
    lane_height = measure.lane_eye([(values, sent[index]) for _, values, index in ways]).height
    model_height = model_way_eye(params, sent, ways, trained["sampling_phase_s"], weight)

    # margin run: the lane's edges and the model's on the same samples
    sent, ways = way_samples(folder / "margin", margin_bits, vdd, stops["margin"], pair=False)
    heights, picks = window_eyes(sent, ways, windows, phase + SCLK_AFTER_WINDOW, delays)
    predicted = model_heights(params, sent, picks, phase, delays, weight)
    with open(folder / "margin_scan.txt", "w") as scan:
        scan.write("delay_ps lane_mv model_mv\n")
        for delay, lane_value, model_value in zip(delays, heights, predicted):
            scan.write(f"{delay * 1e12:.2f} {lane_value * 1e3:.2f} {model_value * 1e3:.2f}\n")
    lane_margin = margin.edges(delays, heights)
    model_margin = margin.edges(delays, predicted)
    step = (params["pi"]["delay_s"][-1] - params["pi"]["delay_s"][0]) / 127

    figures = {
        "bit_errors": aligned.errors, "bits_compared": aligned.compared, "eye_height_mvpp": eye.height * 1e3,
        "energy_pj_per_bit": energy,
        "eye_error_pct": margin.error_pct(model_height, lane_height),
        "margin_error_pct": margin.error_pct(model_margin.width_s, lane_margin.width_s),
        "lock_offset_codes": -lane_margin.centre_s / step,
        "lane_margin_ps": lane_margin.width_s * 1e12, "model_margin_ps": model_margin.width_s * 1e12,
        "lane_margin_centre_ps": lane_margin.centre_s * 1e12, "model_margin_centre_ps": model_margin.centre_s * 1e12,
        "model_eye_mvpp": model_height * 1e3, "lane_eye_same_samples_mvpp": lane_height * 1e3,
        "pi_code": codes["pi_code_i"], "tap_code": codes["tap"], "level_code": codes["level"],
        "trim_codes_nonzero": sum(1 for value in codes["trim_d"] + codes["trim_e"] if value),
        "mismatch_seed": LANE_SEED,
        "cpu_s_per_bit": cpu["main"] / len(main_bits), "margin_run_cpu_s": cpu["margin"],
        "time_points": points, "newton_iterations": iterations, "error_ones_on_ones": error_on_ones,
        "vctrl_mean_v": vctrl[0], "vctrl_min_v": vctrl[1], "vctrl_max_v": vctrl[2],
        **way_windows.figures(integrate),
    }
    if compliance is not None:
        low, high = compliance
        figures.update({"vctrl_low_v": low, "vctrl_high_v": high,
                        "vctrl_inside_compliance": int(low <= vctrl[1] and vctrl[2] <= high)})
    with open(folder / "lane_detail.txt", "w") as detail:
        detail.write(f"offset {aligned.offset} unknown {unknown} worst_way {eye.worst_way}\n")
        detail.write(f"codes {json.dumps(codes)}\n")
        for way, way_eye in enumerate(eye.ways):
            detail.write(f"way {way} eye_mv {way_eye.height * 1e3:.2f} one_mv {way_eye.mean_one * 1e3:.2f} "
                         f"zero_mv {way_eye.mean_zero * 1e3:.2f} samples {way_eye.samples}\n")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="behavioural cells in place of transistors")
    parser.add_argument("--swap", default="", help="comma-separated cells taken as transistors in a behavioural lane")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--set", action="append", default=[], help="override a code, e.g. pi_code_i=40")
    parser.add_argument("--bits", type=int, default=MAIN_BITS)
    parser.add_argument("--tail", type=int, default=MAIN_TAIL_UI, help="UI the run goes on after the last bit")
    parser.add_argument("--min-compared", type=int, default=254, help="fewest bits that a run may compare")
    parser.add_argument("--clock-delay", type=float, default=0.0, help="bench I/Q clock delay in s")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--corner", default=None, help="run outside signoff at this corner of the limits file")
    parser.add_argument("--measure-only", action="store_true", help="measure the finished run in the folder again")
    args = parser.parse_args()

    if args.behavioural or args.corner:
        # a hand run takes its codes from the file; under signoff the logic finds them
        codes = load_codes(args.codes, args.corner or "tt")
        for item in args.set:
            key, value = item.split("=", 1)
            codes[key] = json.loads(value)
        folder = pathlib.Path(args.folder or ROOT / "build" / ("lane_behavioural" if args.behavioural else "lane")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, vdd = corner_header(folder, args.corner or "tt")
        netlist = own_netlist(folder, args.behavioural, [cell for cell in args.swap.split(",") if cell])
    else:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "lane")
        cputime.record_at_exit(folder, "lane")
        folder.mkdir(parents=True, exist_ok=True)
        try:
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run the lane through signoff") from None
        figures = trained_lane(folder, header, netlist, vdd)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        return

    bits = prbs.prbs7(args.bits)
    if args.measure_only:
        stop = IDLE + (len(bits) + args.tail) * UI
        cpu = float("nan")
    else:
        solver = BEHAVIOURAL_SOLVER if args.behavioural else SOLVER
        step = BEHAVIOURAL_STEP if args.behavioural else STEP
        stop = write_deck(folder, header, netlist, codes, vdd, bits, args.clock_delay, solver,
                          operating_point=not args.behavioural, stop=IDLE + (len(bits) + args.tail) * UI, step=step)
        cpu = run_ngspice(folder)
    try:
        log_text = (folder / "lane.log").read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"no ngspice log in {folder} ({error.strerror})") from None
    points, iterations = solver_counts(log_text)
    aligned, unknown, energy, eye, error_on_ones, vctrl = measure_lane(folder, bits, vdd, stop, args.min_compared)

    print(f"bit_errors = {aligned.errors}")
    print(f"bits_compared = {aligned.compared}")
    print(f"eye_height_mvpp = {eye.height * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"cpu_s_per_bit = {cpu / len(bits):.3f}")
    print(f"time_points = {points}")
    print(f"newton_iterations = {iterations}")
    print(f"error_ones_on_ones = {error_on_ones:.3f}")
    print("vctrl_mean_v = {:.4f}\nvctrl_min_v = {:.4f}\nvctrl_max_v = {:.4f}".format(*vctrl))
    if not args.behavioural:
        integrate = way_windows.lane_windows(folder / "lane.dat", vdd, IDLE + LEAD_BITS * UI, stop)
        for name, value in way_windows.figures(integrate).items():
            print(f"{name} = {value:.3f}")
    print(f"eye_mean_one_mv = {eye.pooled.mean_one * 1e3:.2f}")
    with open(folder / "lane_detail.txt", "w") as detail:
        detail.write(f"offset {aligned.offset} unknown {unknown} worst_way {eye.worst_way}\n")
        for way, way_eye in enumerate(eye.ways):
            detail.write(f"way {way} eye_mv {way_eye.height * 1e3:.2f} one_mv {way_eye.mean_one * 1e3:.2f} "
                         f"zero_mv {way_eye.mean_zero * 1e3:.2f} samples {way_eye.samples}\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, waves.WaveError, margin.MarginError, mismatch.NetlistError,
            RuntimeError, ValueError, OSError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
