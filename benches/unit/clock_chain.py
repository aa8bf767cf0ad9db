#!/usr/bin/env python3
"""Clock chain of the lane alone: integrate windows and phase spacing with the lane's loads on each phase."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from gangtrack import measure, mismatch, waves, way_windows  # noqa: E402
from model import pi_table, spice  # noqa: E402

UI = 62.5e-12
PERIOD = 4 * UI
PHASES = ("ck0", "ck90", "ck180", "ck270")
# Settled after the supply ramp, the cml2cmos coupling and the PI mixers' open-bus holds; measured
# over the rest. At ss the windows still moved by up to 47 ps at 3 ns and settled by 4.3 ns.
SETTLE = 4.5e-9
STOP = 7e-9
STEP = 3e-12
# CTLE output common mode at the summer inputs
INPUT_COMMON = 0.45
CONTROLS = ([f"pii{bit}" for bit in range(7)] + [f"piq{bit}" for bit in range(7)] + [f"tap{bit}" for bit in range(6)]
            + [f"kp{bit}" for bit in range(4)] + [f"rd{bit}" for bit in range(4)] + [f"cpu{bit}" for bit in range(3)]
            + [f"cpd{bit}" for bit in range(3)] + ["assist_en"])
DECISIONS = [f"dq{way}" for way in range(4)] + [f"eq{way}" for way in range(4)]


def data_source(name, node, vdd, period, shift):
    """A decision held by an SR latch, as a smooth square wave that changes every half period."""
    return (f"b{name} {node} 0 v={vdd}*(0.5+0.5*tanh(8*sin({2 * math.pi / period:.6e}*(time-{shift:.4e})))))")


def body():
    """The clock chain of rx_slice with its loads, under rx_slice's own instance and net names."""
    lines = [".subckt chain ckip ckin ckqp ckqn " + " ".join(CONTROLS + DECISIONS) + " cm vdd vss",
             "xbias vbn vbp vdd vss bias_gen", "xrdac rd0 rd1 rd2 rd3 vrdac vdd vss rdac",
             "xtapdac tap0 tap1 tap2 tap3 tap4 tap5 vbn vtap vdd vss tap_dac"]

    # phase interpolators, varactors, converters and the retiming inverter copies
    pii = " ".join(f"pii{bit}" for bit in range(7))
    piq = " ".join(f"piq{bit}" for bit in range(7))
    kp = "kp0 kp1 kp2 kp3"
    lines += [f"xpii ckip ckin ckqp ckqn {pii} ck0 vbn pi_ip pi_in vdd vss pi_mixer",
              f"xpiq ckip ckin ckqp ckqn {piq} ck90 vbn pi_qp pi_qn vdd vss pi_mixer"]
    lines += [f"xvar_{node[3:]} {node} vctrl vrdac {kp} vdd vss varactor_bank" for node in ("pi_ip", "pi_in", "pi_qp", "pi_qn")]
    lines += ["xc2c0 pi_ip pi_in ck0 vdd vss cml2cmos", "xc2c90 pi_qp pi_qn ck90 vdd vss cml2cmos",
              "xc2c180 pi_in pi_ip ck180 vdd vss cml2cmos", "xc2c270 pi_qn pi_qp ck270 vdd vss cml2cmos",
              "xckr180 ck180 ckr180 vdd vss pi_mixer_ckinv", "xckr270 ck270 ckr270 vdd vss pi_mixer_ckinv",
              "Cw_ckr180 ckr180 vss '0.15f*cap_scale*wire_scale'", "Cw_ckr270 ckr270 vss '0.15f*cap_scale*wire_scale'"]

    # four ways: clk_way and summer at the CTLE's common mode, the two StrongARM clock inputs as tied-off
    # gates of their fins
    for way in range(4):
        order = " ".join(PHASES[(way + step) % 4] for step in range(4))
        lines += [f"xclk{way} {order} int{way} rstb{way} sclk{way} stb{way} cpg{way} vdd vss clk_way",
                  f"xsum{way} cm cm vdd vss int{way} rstb{way} stb{way} vbn vtap s{way}p s{way}n vdd vss summer",
                  spice.fet(f"Nsan{way}", "vss", f"sclk{way}", "vss", "vss", "nmos_slvt", 40),
                  spice.fet(f"Nsap{way}", "vdd", f"sclk{way}", "vdd", "vdd", "pmos_slvt", 16)]

    dq = " ".join(f"dq{way}" for way in range(4))
    eq = " ".join(f"eq{way}" for way in range(4))
    outputs = " ".join(f"od{bit}" for bit in range(8)) + " " + " ".join(f"oe{bit}" for bit in range(8))
    lines += [f"xdmx {dq} {eq} ck0 ck90 ck180 ck270 {outputs} clk2g vdd vss demux2",
              f"xpd {dq} {eq} ck0 ck90 ck180 ck270 upv0 upv1 upv2 upv3 dnv0 dnv1 dnv2 dnv3 vdd vss pbpd",
              "xmfl upv0 upv1 upv2 upv3 dnv0 dnv1 dnv2 dnv3 up dn vdd vss mfl",
              "xcp dn up cpg0 assist_en cpd0 cpd1 cpd2 cpu0 cpu1 cpu2 vbp vbn vrdac vctrl vdd vss cpump",
              ".ends chain"]
    return lines


def deck(corner, codes, vrdac, seed=None):
    lane = spice.bench_module("lane")
    vdd = corner.vdd
    lines = ["* clock chain", f".include {corner.header}", f".include {corner.netlist}",
             f"vsup supply 0 pwl(0 0 {lane.RAMP:.4e} {vdd})"]
    lines += lane.clock_lines(0.0) + lane.control_lines(dict(codes, assist_en=0), vdd)
    lines.append(f"vcm cm 0 {INPUT_COMMON}")

    # decisions of the four ways, each changing some time after its window closes
    for way in range(4):
        for kind, period in (("d", (3 + way) * PERIOD), ("e", (5 + way) * PERIOD)):
            lines.append(data_source(f"{kind}q{way}", f"{kind}q{way}", vdd, period, (way + 1) * UI + 30e-12))
    top = "xrx ckip ckin ckqp ckqn " + " ".join(CONTROLS + DECISIONS) + " cm supply 0 chain"
    if seed is None:
        lines += body() + [top]
    else:
        # the lane's die: each device's path matches its path in rx_slice
        text = re.sub(r"(?im)^m", "N", corner.netlist.read_text()) + "\n".join(body()) + "\n" + top + "\n"
        flat = mismatch.flatten(text, seed=seed, scope=["xrx"])
        lines += [line for line in flat.splitlines() if line.strip() and not line.lstrip().startswith(".")]

    # vrdac and the parked vctrl start at the rdac's operating point: from zero they take longer than the run
    lines.append(f".ic v(xrx.vrdac)={vrdac:.5f} v(xrx.vctrl)={vrdac:.5f}")
    vectors = [f"v(xrx.int{way})" for way in range(4)] + [f"v(xrx.{phase})" for phase in PHASES]
    vectors += ["v(xrx.vctrl)", "v(xrx.vrdac)"]
    lines += [f".options {lane.SOLVER}", ".control", "save " + " ".join(vectors),
              f"tran {STEP:g} {STOP:.4e} 0 {STEP:g} uic", "rusage all", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "wrdata chain.dat " + " ".join(vectors), ".endc", ".end"]
    return lines, vectors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--seed", type=int, default=None, help="the lane's mismatch seed on every device")
    args = parser.parse_args()
    lane = spice.bench_module("lane")
    folder = pathlib.Path(args.folder or ROOT / "build" / f"chain_{args.corner}")
    corner = spice.Corner.by_hand(args.corner, folder)
    codes = lane.load_codes(lane.CODES, args.corner)
    cpu = spice.run(folder, "rdac", pi_table.rdac_deck(corner, codes["rdac"]))
    vrdac = pi_table.rdac_level((folder / "rdac.log").read_text(errors="replace"), corner.vdd)
    lines, vectors = deck(corner, codes, vrdac, args.seed)
    cpu += spice.run(folder, "chain", lines)

    data = waves.read_wrdata(folder / "chain.dat", vectors)
    found = way_windows.integrate_windows(data.time, [data[f"v(xrx.int{way})"] for way in range(4)], corner.vdd, SETTLE, STOP)
    for name, value in way_windows.figures(found).items():
        print(f"{name} = {value:.3f}")

    # each phase's rising edge from the pattern of the four, mean over the span
    edges = [measure.crossings(data.time, data[f"v(xrx.{phase})"], corner.vdd / 2, "rising") for phase in PHASES]
    first = [edge[(edge >= SETTLE) & (edge < STOP - PERIOD)] for edge in edges]
    count = min(edge.size for edge in first)
    if count < 4:
        raise measure.MeasureError(f"a phase rises {count} times in the measured span")
    spacing = [(edge[:count] - first[0][:count] - number * UI + PERIOD / 2) % PERIOD - PERIOD / 2
               for number, edge in enumerate(first)]
    offsets = np.array([np.mean(values) for values in spacing])
    offsets -= offsets.mean()
    for phase, offset in zip(PHASES, offsets):
        print(f"{phase}_edge_ps = {offset * 1e12:+.3f}")
    # phase of way 0's integrate edge from the bench I crossing, as the model's PI table reads it
    integrate = measure.crossings(data.time, data["v(xrx.int0)"], corner.vdd / 2, "rising")
    integrate = integrate[(integrate >= SETTLE) & (integrate < STOP)]
    if integrate.size < 4:
        raise measure.MeasureError(f"int0 rises {integrate.size} times in the measured span")
    delay = np.mean((integrate - lane.CLOCK_EDGE / 2) % PERIOD)
    print(f"way0_integrate_delay_ps = {delay * 1e12:.3f}")
    settled = data.time >= SETTLE
    print(f"vctrl_less_vrdac_mv = {np.max(np.abs(data['v(xrx.vctrl)'] - data['v(xrx.vrdac)'])[settled]) * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
