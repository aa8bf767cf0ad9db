"""Block parameters of the link model, from transistor runs at one corner."""

import argparse
import concurrent.futures
import datetime
import json
import os
import pathlib
import sys
import time

import numpy as np

from gangtrack import channels, measure, offset, prbs, rlgc, txsource, waves
from model import block_cache, extract, pi_table, spice

ROOT = spice.ROOT
UI = 62.5e-12
PERIOD = 4 * UI
# kp and rdac as gt_regs resets them (README, Registers)
RESET_ASSIST = {"kp": 0xF, "rdac": 8}
NOISE = {"rj_rms_s": 300e-15, "input_noise_rms_v": 0.5e-3}
KP_UNITS = [1, 2, 2, 4]
BLOCKS = ("pi", "ctle_pulse", "assist", "slicer", "summer", "channel")

# ngspice runs at once: two while designing, four as the signoff command bench
DEFAULT_JOBS = 2
STEP = 2e-12
# Source stepping from the start. Dynamic gmin stepping took 325 iterations of the summer deck's
# operating point at tt against 75, and a third of its CPU time.
SOURCE_STEPPING = "method=gear noopiter gminsteps=0"


def supply_lines(corner):
    return [f"* {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
            f"vsup supply 0 {corner.vdd}"]


def control_lines(options="method=gear"):
    return [f".options {options}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]


# Channel

FREQUENCIES = (50e6, 32e9, 640)
CHECK_BAND = (50e6, 16e9)


def channel_block(corner, folder):
    """S21 of the ladder into the pads and rx_term, and the ladder into 50-ohm ports against the closed form."""
    low, high, count = FREQUENCIES
    channel = channels.selected()
    lines = supply_lines(corner) + [f".include {channel.path}", "vcal cal 0 0"]
    for tag in ("port", "term"):
        lines += [f"vs{tag}p s{tag}p 0 dc 0 ac 1", f"vs{tag}n s{tag}n 0 dc 0 ac -1",
                  f"rs{tag}p s{tag}p tx{tag}p 50", f"rs{tag}n s{tag}n tx{tag}n 50",
                  f"xch{tag} tx{tag}p tx{tag}n pad{tag}p pad{tag}n channel"]
    # legs driven +1 and -1 behind 50 ohm, so the pad difference is Sdd21
    lines += ["rlp padportp 0 50", "rln padportn 0 50", "xterm padtermp padtermn cal supply 0 rx_term"]
    lines += control_lines() + [
        f"ac lin {count} {low:g} {high:g}",
        "let port_re = real(v(padportp) - v(padportn))", "let port_im = imag(v(padportp) - v(padportn))",
        "let term_re = real(v(padtermp) - v(padtermn))", "let term_im = imag(v(padtermp) - v(padtermn))",
        "wrdata channel.dat port_re port_im term_re term_im", ".endc", ".end"]
    cpu = spice.run(folder, "channel", lines)

    data = np.loadtxt(folder / "channel.dat", skiprows=1, ndmin=2)
    if data.shape != (count, 5):
        raise spice.SimulationError(f"channel.dat has shape {data.shape}, not ({count}, 5)")
    freq = data[:, 0]
    ladder = extract.network(freq, data[:, 1] + 1j * data[:, 2])
    terminated = extract.network(freq, data[:, 3] + 1j * data[:, 4])
    closed = extract.network(freq, rlgc.sdd21(freq, corner.scales["cap_scale"], channel.line))
    figures = {
        "ladder_loss_db_8ghz": extract.loss_at(ladder, 8e9),
        "closed_form_loss_db_8ghz": extract.loss_at(closed, 8e9),
        "ladder_closed_form_max_db": extract.s21_difference_db(ladder, closed, CHECK_BAND),
    }
    params = {"freq_hz": freq.tolist(), "s21_db": extract.s21_db(terminated).tolist(),
              "loss_db_8ghz": extract.loss_at(terminated, 8e9)}
    return params, figures, cpu


# CTLE pulse

LAUNCH = 100e-12
PULSE_UI = 44


def tx_lines(common_mode):
    """Bench TX legs for one +1 bit after all-zero data, starting at the zero level."""
    times, positive, negative = txsource.waveform([1, 0], start=LAUNCH, common_mode=common_mode)
    # The run starts in the steady state of all-zero data, with the coupling capacitors charged to it.
    positive[times <= LAUNCH] = common_mode - txsource.SWING
    negative[times <= LAUNCH] = common_mode + txsource.SWING
    lines = []
    for leg, values in (("p", positive), ("n", negative)):
        points = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, values))
        lines += [f"vtx{leg} tx{leg}_oc 0 pwl({points})", f"rtx{leg} tx{leg}_oc tx{leg} {txsource.SOURCE_RESISTANCE:g}"]
    return lines


def front_end_lines(corner, channel, tx):
    """TX legs, channel, rx_term and both CTLE stages, loaded by the four summers held at the start of their
    window, as the ctle bench loads them. The four summers sit in one state on the same nets, so one copy of
    four-fold devices stands for them (the same samples within 1 uV in the PRBS7 deck at tt)."""
    lines = supply_lines(corner) + [f".include {channel.path}", "vcal cal 0 0"] + list(tx)
    lines += ["xch txp txn padp padn channel", "xbias vbn vbp supply 0 bias_gen",
              "xterm padp padn cal supply 0 rx_term",
              "xctle1 padp padn vbn c1p c1n supply 0 ctle_stage",
              "xctle2 c1p c1n vbn c2p c2n supply 0 ctle_stage",
              "croutep c2p 0 '1f*cap_scale*wire_scale'", "crouten c2n 0 '1f*cap_scale*wire_scale'"]
    lines += spice.parallel_cell(pathlib.Path(corner.netlist).read_text(), "summer", 4)
    lines.append("xsum c2p c2n 0 0 supply 0 0 vbn 0 sp sn supply 0 summer_x4")
    return lines


def ctle_block(corner, folder):
    """Transient of an isolated bit through the channel into rx_term and both CTLE stages, loaded by four summers."""
    lane = spice.bench_module("lane")
    channel = channels.selected()
    stop = LAUNCH + channel.line.delay + PULSE_UI * UI
    lines = front_end_lines(corner, channel, tx_lines(lane.TERMINATION * corner.vdd))
    lines += control_lines(SOURCE_STEPPING) + ["save v(c2p) v(c2n) v(padp) v(padn)", f"tran 1p {stop:.5e} 0 {STEP:g}",
                                               "wrdata ctle.dat v(c2p) v(c2n) v(padp) v(padn)", ".endc", ".end"]
    cpu = spice.run(folder, "ctle", lines)
    data = waves.read_wrdata(folder / "ctle.dat", ["v(c2p)", "v(c2n)", "v(padp)", "v(padn)"])
    if data.time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"the CTLE transient ended at {data.time[-1]:g} s")
    t0, dt, samples = extract.pulse_response(data.time, data["v(c2p)"] - data["v(c2n)"], LAUNCH)
    _, _, pad = extract.pulse_response(data.time, data["v(padp)"] - data["v(padn)"], LAUNCH)
    figures = {"pulse_peak_v": float(np.max(samples)), "pad_pulse_peak_v": float(np.max(pad)),
               "pulse_peak_time_s": t0 + dt * int(np.argmax(samples))}
    return {"dt_s": dt, "t0_s": t0, "v": samples.tolist()}, figures, cpu


# Summer

SUMMER_PAD = 0.1
TAP_CODES = (0, 32, 63)
# Periods before the window that the summer and transfer decks read. Against the window three periods
# in, the summer's gain moved by up to 0.2 %, its tap weight by up to 0.8 % a code and the tap offset by
# up to 0.42 mV at tt, ss and ff, at under half the CPU time. The tap ways' outputs ring by a few
# tenths of a millivolt from window to window, and the tap weight moved by up to 1.5 % between the
# windows two and three periods in.
SUMMER_PERIODS = 1
PHASE_START = 20e-12
PHASE_EDGE = 20e-12


def phase_lines(vdd, group=""):
    """Four CMOS phases, each an ideal trapezoid through two bench inverters; group suffixes the names."""
    lines = []
    for index, phase in enumerate(("ck0", "ck90", "ck180", "ck270")):
        rise = PHASE_START + index * UI
        wave = f"pulse(0 {vdd} {rise:.4e} {PHASE_EDGE:g} {PHASE_EDGE:g} {PERIOD / 2 - PHASE_EDGE:.4e} {PERIOD:g})"
        name = f"{index}{group}"
        lines += [f"vph{name} ph{name} 0 {wave}",
                  spice.fet(f"Nph{name}a", f"phb{name}", f"ph{name}", "0", "0", "nmos_lvt", 4),
                  spice.fet(f"Nph{name}b", f"phb{name}", f"ph{name}", "supply", "supply", "pmos_lvt", 4),
                  spice.fet(f"Nph{name}c", phase + group, f"phb{name}", "0", "0", "nmos_lvt", 12),
                  spice.fet(f"Nph{name}d", phase + group, f"phb{name}", "supply", "supply", "pmos_lvt", 12)]
    return lines


def summer_block(corner, folder):
    """One clk_way and summer a way, read by its two slicers, behind front ends at a positive, negative and zero input."""
    lane = spice.bench_module("lane")
    vdd = corner.vdd
    common = lane.TERMINATION * vdd
    stop = SUMMER_PERIODS * PERIOD + PHASE_START + 2 * UI
    lines = supply_lines(corner) + ["vcal cal 0 0", "xbias vbn vbp supply 0 bias_gen"] + phase_lines(vdd)

    # Front ends behind 50 ohm a leg. The pad sees half of each source's difference.
    for name, sign in (("plus", 1), ("minus", -1), ("zero", 0)):
        lines += [f"vp{name} sp{name} 0 {common + sign * SUMMER_PAD:.6f}",
                  f"vn{name} sn{name} 0 {common - sign * SUMMER_PAD:.6f}",
                  f"rp{name} sp{name} pp{name} 50", f"rn{name} sn{name} pn{name} 50",
                  f"xterm{name} pp{name} pn{name} cal supply 0 rx_term",
                  f"xca{name} pp{name} pn{name} vbn ma{name} mb{name} supply 0 ctle_stage",
                  f"xcb{name} ma{name} mb{name} vbn cp{name} cn{name} supply 0 ctle_stage"]

    ways = [("plus", "plus", 0, False), ("minus", "minus", 0, False)]
    ways += [(f"tap{code}", "zero", code, True) for code in TAP_CODES]
    for code in TAP_CODES:
        bits = " ".join("supply" if (code >> bit) & 1 else "0" for bit in range(6))
        lines.append(f"xdac{code} {bits} vbn vtap{code} supply 0 tap_dac")
    trims = " ".join(["0"] * 7)
    for name, front, code, tapped in ways:
        tap = "supply 0" if tapped else "0 0"
        lines += [f"xclk{name} ck0 ck90 ck180 ck270 int{name} rstb{name} sclk{name} stb{name} cpg{name} supply 0 clk_way",
                  f"xsum{name} cp{front} cn{front} {tap} int{name} rstb{name} stb{name} vbn vtap{code} "
                  f"o{name}p o{name}n supply 0 summer",
                  f"xsad{name} o{name}p o{name}n sclk{name} {trims} dp{name} dn{name} supply 0 strongarm",
                  f"xsae{name} o{name}p o{name}n sclk{name} {trims} 0 0 0 0 0 0 ep{name} en{name} supply 0 strongarm_err"]
    vectors = []
    for name, front, _, _ in ways:
        vectors += [f"v(o{name}p)", f"v(o{name}n)", f"v(int{name})", f"v(sclk{name})"]
    vectors += [f"v(cp{front})" for front in ("plus", "minus", "zero")] + [f"v(cn{front})" for front in ("plus", "minus", "zero")]
    lines += control_lines(SOURCE_STEPPING) + ["save " + " ".join(vectors), f"tran 1p {stop:.5e} 0 {STEP:g}",
                                              "wrdata summer.dat " + " ".join(vectors), ".endc", ".end"]
    cpu = spice.run(folder, "summer", lines)

    data = waves.read_wrdata(folder / "summer.dat", vectors)
    if data.time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"the summer transient ended at {data.time[-1]:g} s")
    readings, windows, inputs = {}, [], {}
    for name, front, _, _ in ways:
        start, end, instant = last_window(data.time, data[f"v(int{name})"], data[f"v(sclk{name})"], vdd)
        differential = data[f"v(o{name}p)"] - data[f"v(o{name}n)"]
        readings[name] = float(np.interp(instant, data.time, differential))
        windows.append(end - start)
        inputs[name] = extract.window_mean(data.time, data[f"v(cp{front})"] - data[f"v(cn{front})"], start, end)
    figures = extract.summer_figures(readings["plus"], readings["minus"], inputs["plus"], inputs["minus"],
                                     inputs[f"tap{TAP_CODES[0]}"], [readings[f"tap{code}"] for code in TAP_CODES],
                                     TAP_CODES)
    # integration kernel from the rate of the plus way less the minus way, about the plus way's window
    start, _, instant = last_window(data.time, data["v(intplus)"], data["v(sclkplus)"], vdd)
    swing = (data["v(oplusp)"] - data["v(oplusn)"]) - (data["v(ominusp)"] - data["v(ominusn)"])
    kernel_t0, kernel_dt, kernel = extract.integration_kernel(data.time, swing, start, instant)
    params = {"gain": figures["gain"], "window_s": float(np.mean(windows)),
              "tap_v_per_code": figures["tap_v_per_code"], "tap_offset_v": figures["tap_offset_v"],
              "kernel_t0_s": kernel_t0, "kernel_dt_s": kernel_dt, "kernel": kernel.tolist()}
    figures["kernel_centre_after_edge_s"] = float(np.sum((kernel_t0 + kernel_dt * np.arange(kernel.size)) * kernel))
    figures["window_spread_s"] = float(np.ptp(windows))
    figures["input_swing_v"] = inputs["plus"] - inputs["minus"]

    # linearity: the CTLE output over PRBS7 against the summer's 1 dB compression
    samples, common, prbs_cpu = ctle_prbs(corner, folder)
    transfer, droop, transfer_cpu = summer_transfer(corner, folder, common)
    compression, small_gain, linear_output = extract.compression_point(TRANSFER_INPUTS, transfer, TRANSFER_SMALL)
    share = extract.inside_share(samples, compression)
    params.update(compression_v=compression, linear_share=share, linear_output_v=linear_output)
    figures.update(compression_mv=compression * 1e3, linear_share=share, linear_output_mv=linear_output * 1e3,
                   transfer_gain=small_gain, ctle_prbs_median_mv=float(np.median(np.abs(samples))) * 1e3,
                   ctle_prbs_peak_mv=float(np.max(np.abs(samples))) * 1e3, ctle_common_mode_v=common,
                   common_mode_droop_mv=droop * 1e3)
    return params, figures, cpu + prbs_cpu + transfer_cpu


# DC inputs of the transfer, differential at the summer pins. The gain is taken between +-TRANSFER_SMALL.
# The fit reads the two inputs about the compression on each side, which lay between 200 and 300 mV at
# tt, ss and ff, so the inputs end at 300 mV; a summer that compresses later stops the block.
TRANSFER_INPUTS = (0.0, 0.05, -0.05, 0.1, -0.1, 0.2, -0.2, 0.3, -0.3)
TRANSFER_SMALL = 0.05
# Ways a set of bench phases, as in the summer deck. The phase edges slow with the load, and 17 ways on
# one set shortened the window from 57.4 to 50.9 ps at tt and the gain with it. A set short of ways is
# filled with clk_ways alone, which load its phases as whole ways do.
TRANSFER_GROUP = 5


def summer_transfer(corner, folder, common):
    """Each summer's output at its sampling instant, one way a DC input about the CTLE output's common mode,
    with the way's clk_way, slicer loads and the tap off, and the largest fall of the output common mode
    from the integrate edge to the sampling instant."""
    vdd = corner.vdd
    stop = SUMMER_PERIODS * PERIOD + PHASE_START + 2 * UI
    lines = supply_lines(corner) + ["xbias vbn vbp supply 0 bias_gen"]
    lines.append("xdac " + " ".join(["0"] * 6) + " vbn vtap supply 0 tap_dac")
    trims = " ".join(["0"] * 7)
    sets = -(-len(TRANSFER_INPUTS) // TRANSFER_GROUP)
    for index in range(sets * TRANSFER_GROUP):
        group = f"g{index // TRANSFER_GROUP}"
        if index % TRANSFER_GROUP == 0:
            lines += phase_lines(vdd, group)
        phases = " ".join(f"{phase}{group}" for phase in ("ck0", "ck90", "ck180", "ck270"))
        if index >= len(TRANSFER_INPUTS):
            lines.append(f"xload{index} {phases} intl{index} rstbl{index} sclkl{index} stbl{index} cpgl{index} "
                         "supply 0 clk_way")
            continue
        value = TRANSFER_INPUTS[index]
        lines += [f"vtp{index} tp{index} 0 {common + value / 2:.6f}", f"vtn{index} tn{index} 0 {common - value / 2:.6f}",
                  f"xclk{index} {phases} int{index} rstb{index} sclk{index} stb{index} cpg{index} supply 0 clk_way",
                  f"xsum{index} tp{index} tn{index} 0 0 int{index} rstb{index} stb{index} vbn vtap o{index}p o{index}n "
                  "supply 0 summer",
                  f"xsad{index} o{index}p o{index}n sclk{index} {trims} dp{index} dn{index} supply 0 strongarm",
                  f"xsae{index} o{index}p o{index}n sclk{index} {trims} 0 0 0 0 0 0 ep{index} en{index} supply 0 strongarm_err"]
    vectors = []
    for index in range(len(TRANSFER_INPUTS)):
        vectors += [f"v(o{index}p)", f"v(o{index}n)", f"v(int{index})", f"v(sclk{index})"]
    lines += control_lines(SOURCE_STEPPING) + ["save " + " ".join(vectors), f"tran 1p {stop:.5e} 0 {STEP:g}",
                                               "wrdata transfer.dat " + " ".join(vectors), ".endc", ".end"]
    cpu = spice.run(folder, "transfer", lines)
    data = waves.read_wrdata(folder / "transfer.dat", vectors)
    if data.time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"the summer transfer ended at {data.time[-1]:g} s")
    outputs, droops = [], []
    for index in range(len(TRANSFER_INPUTS)):
        start, _, instant = last_window(data.time, data[f"v(int{index})"], data[f"v(sclk{index})"], vdd)
        outputs.append(float(np.interp(instant, data.time, data[f"v(o{index}p)"] - data[f"v(o{index}n)"])))
        common = 0.5 * (data[f"v(o{index}p)"] + data[f"v(o{index}n)"])
        droops.append(float(np.interp(start, data.time, common) - np.interp(instant, data.time, common)))
    return np.array(outputs), max(droops), cpu


# PRBS7 through the channel: the first bits fill the channel's memory, then one whole period is read.
PRBS_WARM_BITS = 64


def ctle_prbs(corner, folder):
    """The CTLE's differential output on a 1 ps grid over one PRBS7 period through the channel, loaded by four
    summers, and its mean common mode."""
    lane = spice.bench_module("lane")
    common = lane.TERMINATION * corner.vdd
    bits = prbs.prbs7(PRBS_WARM_BITS + prbs.PERIOD)
    channel = channels.selected()
    start = LAUNCH + channel.line.delay + PRBS_WARM_BITS * UI
    end = start + prbs.PERIOD * UI
    stop = end + 2 * UI
    lines = front_end_lines(corner, channel,
                            txsource.pwl_sources(bits, start=LAUNCH, common_mode=common, breakpoints=False))
    # KLU, because the channel's ladder makes the matrix large: a quarter less CPU time at tt, with the
    # same samples within 1 uV
    lines += control_lines(SOURCE_STEPPING + " klu") + ["save v(c2p) v(c2n)", f"tran 1p {stop:.5e} 0 {STEP:g}",
                                                        "wrdata prbs.dat v(c2p) v(c2n)", ".endc", ".end"]
    cpu = spice.run(folder, "prbs", lines)
    data = waves.read_wrdata(folder / "prbs.dat", ["v(c2p)", "v(c2n)"])
    if data.time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"the PRBS7 transient ended at {data.time[-1]:g} s")
    differential = extract.uniform_samples(data.time, data["v(c2p)"] - data["v(c2n)"], start, end)
    mean = extract.uniform_samples(data.time, 0.5 * (data["v(c2p)"] + data["v(c2n)"]), start, end)
    return differential, float(np.mean(mean)), cpu


# Whole UIs of the pulse fitted to the PRBS7 run, from the isolated bit's t0, which lies 4 UI ahead of its rise. On
# the CTLE outputs of the clean-clone lane runs at tt, ss and ff the fit's rms residual fell by 1.1 to 1.7 mV
# from 8 to 32 UI and no further at 44 UI.
FIT_UI = 32


def prbs_pulse(folder, single):
    """The channel and CTLE pulse fitted to the summer block's PRBS7 run on the isolated bit's grid, and the rms
    residual of each pulse over that run."""
    data = waves.read_wrdata(folder / "prbs.dat", ["v(c2p)", "v(c2n)"])
    output = data["v(c2p)"] - data["v(c2n)"]
    bits = prbs.prbs7(PRBS_WARM_BITS + prbs.PERIOD)
    t0, dt = single["t0_s"], single["dt_s"]
    samples = extract.fit_pulse(data.time, output, bits, LAUNCH, t0, dt, FIT_UI * round(UI / dt))

    def residual(pulse):
        return extract.pulse_residual(data.time, output, bits, LAUNCH, t0, dt, pulse, t0, dt)

    # without a pulse the residual is the output's own rms
    figures = {"fitted_peak_mv": float(np.max(samples)) * 1e3, "single_bit_peak_mv": float(np.max(single["v"])) * 1e3,
               "fitted_residual_mv": residual(samples) * 1e3, "single_bit_residual_mv": residual(single["v"]) * 1e3,
               "output_rms_mv": residual(np.zeros(2)) * 1e3}
    return {"t0_s": t0, "dt_s": dt, "v": samples.tolist()}, figures


def last_window(time, integrate, slicer_clock, vdd):
    """Start, end and sampling instant of the last whole integrate window of a way."""
    rises = measure.crossings(time, integrate, vdd / 2, "rising")
    falls = measure.crossings(time, integrate, vdd / 2, "falling")
    clocks = measure.crossings(time, slicer_clock, vdd / 2, "rising")
    for start in rises[::-1]:
        ends = falls[falls > start]
        if ends.size:
            instants = clocks[clocks > ends[0] - UI / 2]
            if instants.size and instants[0] < ends[0] + UI:
                return start, ends[0], instants[0]
    raise extract.ExtractError("no whole integrate window with its slicer clock")


# Slicer

LEVEL_CODES = (0, 31, 63)
LEVEL_SPAN = 0.3
# trim ends and level codes to 1 mV, one bisection run fewer than the slicer bench's 0.5 mV
LEVEL_RESOLUTION = 1e-3


def slicer_block(corner, folder):
    """Offsets of the slicer bench's fixed seed at the summer output, trim step and range, level DAC."""
    os.environ.update(corner.environment(folder))
    folder.mkdir(parents=True, exist_ok=True)
    slicer = spice.bench_module("slicer")
    start = spice.children_cpu()
    bench = slicer.Bench()

    # error slicers at fixed level codes, as cells of their own
    for code in LEVEL_CODES:
        levels = " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(6))
        bench.cells += (f"\n.subckt model_level{code} inp inn clk t0 t1 t2 t3 t4 t5 t6 outp outn vdd vss\n"
                        f"x inp inn clk t0 t1 t2 t3 t4 t5 t6 {levels} outp outn vdd vss strongarm_err\n"
                        f".ends model_level{code}\n")

    # The slicers are read at the summer outputs' common mode in place, because the level and trim
    # steps shrink as it rises: at tt the level step was 2.97 mV at the slicer bench's 0.55 V and
    # 2.71 mV at the lane's 0.61 V. One search span a call, so that the bench runs one ngspice at a time.
    zero = [0] * len(slicer.WAY_SLICERS)
    summer, _, common = bench.inplace(folder / "inplace", slicer.LANE_SEED, zero, common_mode=True)
    ends = [slicer.Slicer("strongarm", None, "xsa", code, LEVEL_SPAN) for code in (offset.TRIM_FULL, -offset.TRIM_FULL)]
    levels = [slicer.Slicer(f"model_level{code}", None, "xsa", 0, LEVEL_SPAN) for code in LEVEL_CODES]
    resolution, bench_common = slicer.RESOLUTION, slicer.COMMON_MODE
    slicer.COMMON_MODE = common
    try:
        own = bench.thresholds("own", slicer.lane_slicers(slicer.LANE_SEED, zero, slicer.RAW_SPAN))
        slicer.RESOLUTION = LEVEL_RESOLUTION
        found = bench.thresholds("ends", ends + levels)
    finally:
        slicer.RESOLUTION, slicer.COMMON_MODE = resolution, bench_common

    step, span = extract.trim_figures(found[0], found[1], offset.TRIM_FULL)
    level_offset, level_step = extract.linear_fit(LEVEL_CODES, found[2:])
    count = len(slicer.WAY_SLICERS)
    offsets = {"d": [None] * 4, "e": [None] * 4}
    for index, (_, way, kind) in enumerate(slicer.WAY_SLICERS):
        # Offset added to the clean summer output, the slicer bench's total offset: the front end's own
        # output less the slicer's threshold. An error slicer's threshold at level 0 is the level DAC's.
        value = summer[way] - own[index]
        if kind == "e":
            value += found[2]
        offsets[kind][way] = float(value)
    if any(value is None for values in offsets.values() for value in values) or count != 8:
        raise spice.SimulationError("the slicer bench does not name eight slicers of four ways")
    params = {"offset_d_v": offsets["d"], "offset_e_v": offsets["e"], "trim_step_v": step, "trim_range_v": span,
              "level_step_v": level_step, "level_offset_v": level_offset, "seed": slicer.LANE_SEED}
    figures = {"own_threshold_v": own, "summer_offset_v": summer, "trim_full_thresholds_v": found[:2],
               "level_thresholds_v": found[2:], "slicer_common_mode_v": common}
    return params, figures, spice.children_cpu() - start


# Assist

# A short vote pattern for the assist bench's chain: the idle groups and the clean UP group at index 4
# that its latency measure reads, then one DN group. An idle group after each vote lets the clock
# settle before the next one. Ways 1 and 2 vote in both, since a way votes only where d(n-1) differs
# from d(n+1) and the filter needs a vote in each half of the group.
IDLE = ([0, 0, 0, 0], [0, 0, 0, 0])
VOTE_GROUPS = [IDLE] * 4 + [([0, 1, 1, 0], [0, 0, 1, 0]), IDLE, ([0, 1, 1, 0], [0, 1, 0, 0]), IDLE]
LEAK_STOP = 2e-9
LEAK_KICK = 0.05
# The assist runs keep the bench's 2 ps step: at 3 ps the gain moved by 0.15 %, and that alone moved
# the link model's jitter tolerance with the assist on by 0.03 UIpp at tt.

# The delay falls steadily with vctrl, so the range is the difference at the compliance ends, and the
# bench's three inner points only add time. One step over the whole range read the range 0.03 and
# 0.06 ps wider at tt and ss than the bench's five points, at 60 % of their time points. The delay at
# the low end still creeps by about 0.1 ps a period when it is read, in both.
RANGE_POINTS = 2


def assist_block(corner, folder):
    """Range, latency, phase per volt, vctrl step per vote and leak from the assist bench's own runs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {spice.OSDI}\n")
    assist = spice.bench_module("assist")
    start = spice.children_cpu()
    environment = {"header": str(corner.header), "netlist": str(corner.netlist), "dir": str(folder), "vdd": corner.vdd}
    try:
        low, high, vrdac = assist.compliance(environment)
        span, _ = assist.varactor_range(environment, low, high, vrdac, RANGE_POINTS)
        assist.groups_under_test = lambda: list(VOTE_GROUPS)
        mismatches, checked, _, charge_error, latency, _ = assist.chain(environment, vrdac)
    except SystemExit:
        raise spice.SimulationError(f"the assist bench functions failed in {folder}") from None
    if mismatches:
        raise spice.SimulationError(f"the assist chain gave {mismatches} votes against the rule in {checked}")

    # vctrl steps and the signed phase gain, from the chain's own waveforms
    data = np.loadtxt(folder / "chain.txt", ndmin=2)
    t, pip, pin, cip, cin, vctrl = (data[:, column] for column in (0, 1, 3, 5, 7, 9))
    first_pump = 2 * PERIOD + 2 * PERIOD + UI
    groups = len(VOTE_GROUPS) - 1
    pumps = np.array([first_pump + g * PERIOD for g in range(groups)])
    votes = np.array([assist.expected_vote(VOTE_GROUPS, g) for g in range(groups)])
    usable = pumps + 150e-12 < t[-1]
    up, down = extract.vote_steps(t, vctrl, pumps[usable], votes[usable])
    mixer = assist.crossings(t, pip, pin)
    reference = assist.crossings(t, cip, cin)
    mixer = mixer[mixer > reference[0]]
    delays = mixer - reference[np.searchsorted(reference, mixer) - 1]
    gain = extract.vote_gain(mixer, delays, t, vctrl, pumps[usable], votes[usable])

    tau = leak(corner, folder, assist, vrdac)
    params = {"phase_per_volt_s": gain, "vctrl_step_per_vote_v": 0.5 * (up - down), "latency_s": latency * 1e-12,
              "range_s": span * 1e-12, "leak_tau_s": tau, "kp_units": KP_UNITS}
    figures = {"vctrl_step_up_v": up, "vctrl_step_dn_v": down, "charge_error_pct": charge_error,
               "vctrl_low_v": low, "vctrl_high_v": high, "vrdac_v": vrdac}
    return params, figures, spice.children_cpu() - start


def leak(corner, folder, assist, vrdac):
    """vctrl let go above vrdac, with the pump enabled and idle and the varactors on still PI nodes."""
    vdd = corner.vdd
    lines = ["* vctrl leak", f".include {corner.header}", f".include {corner.netlist}", assist.statics(vdd),
             "xbias vbn vbp vdd vss bias_gen", "vzero zero 0 0", "vcm pim 0 0.45"]
    lines += [f"xbank{index} pim vctrl vrdac k0 k1 k2 k3 vdd vss varactor_bank" for index in range(4)]
    lines += ["xcp zero zero zero en u0 u1 u2 w0 w1 w2 vbp vbn vrdac vctrl vdd vss cpump",
              f".ic v(vctrl)={vrdac + LEAK_KICK:.4f}"]
    lines += control_lines() + ["save v(vctrl) v(vrdac)", f"tran 10p {LEAK_STOP:g} 0 20p",
                                "wrdata leak.dat v(vctrl) v(vrdac)", ".endc", ".end"]
    spice.run(folder, "leak", lines)
    data = waves.read_wrdata(folder / "leak.dat", ["v(vctrl)", "v(vrdac)"])
    late = data.time > 0.2 * LEAK_STOP
    rest = float(np.mean(data["v(vrdac)"][late]))
    return extract.leak_time_constant(data.time[late], data["v(vctrl)"][late], rest)


# PI

def pi_block(corner, folder):
    """Way 0's delay at every code and the skew of the ways, from one stepped transient."""
    controls = lane_controls(corner)
    cpu = spice.run(folder, "rdac", pi_table.rdac_deck(corner, controls["rdac"]))
    try:
        vrdac = pi_table.rdac_level((folder / "rdac.log").read_text(errors="replace"), corner.vdd)
    except pi_table.TableError as error:
        raise spice.SimulationError(f"{folder / 'rdac.log'}: {error}") from None
    codes = pi_table.sweep_codes()
    lines, _, times, stop = pi_table.deck(corner, codes, controls, vrdac)
    cpu += spice.run(folder, "pi", lines)
    readings, clock_delay = pi_table.measure_run(folder / "pi.dat", times, stop, corner.vdd)
    table, skews, closure = pi_table.assemble(readings)
    params = {"delay_s": table.tolist(), "way_skew_s": skews.tolist()}
    figures = {"inl_deg": pi_table.inl_degrees(table), "closure_s": closure,
               "step_s": float((table[-1] - table[0]) / (len(table) - 1)),
               "clk_way_delay_s": float(np.mean(clock_delay)), "clk_way_delay_spread_s": float(np.ptp(clock_delay))}
    return params, figures, cpu


def lane_controls(corner):
    """Assist settings of the PI table: gt_regs' reset values (ASSIST register), which the lane keeps."""
    return dict(RESET_ASSIST)


# Runs

RUNNERS = {"channel": channel_block, "ctle_pulse": ctle_block, "summer": summer_block, "slicer": slicer_block,
           "assist": assist_block, "pi": pi_block}


def run_block(name, corner):
    """One block run, or the kept result of an identical one (model/block_cache.py); cpu is this process's."""
    folder = corner.folder / f"block_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    params, figures, cpu, reused = block_cache.cached_run(name, corner, lambda: RUNNERS[name](corner, folder), folder)
    figures = dict(figures, reused=0 if reused is None else 1)
    if reused is not None:
        # the run folder that holds the kept run's waveforms (a string, so not printed as a figure)
        figures["reused_from"] = reused
    return name, params, figures, (cpu if reused is None else 0.0)


def measure_blocks(corner, jobs=DEFAULT_JOBS, names=BLOCKS):
    """Every block at the corner, as parallel processes, dearest first."""
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_block, name, corner) for name in names]
        for future in concurrent.futures.as_completed(futures):
            name, params, figures, cpu = future.result()
            results[name] = (params, figures, cpu)
    if {"ctle_pulse", "summer"} <= results.keys():
        started = time.process_time()
        summer_folder = pathlib.Path(results["summer"][1].get("reused_from", corner.folder / "block_summer"))
        params, figures = prbs_pulse(summer_folder, results["ctle_pulse"][0])
        results["ctle_prbs"] = (params, figures, time.process_time() - started)
    return results


def parameters(corner, results, command):
    params = {
        "generated_by": f"{command}: schematic simulation in ngspice at the {corner.name} corner "
                        f"({datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC)",
        "corner": corner.name, "ui_s": UI, "vdd": corner.vdd,
    }
    for name in ("channel", "summer", "slicer", "pi", "assist"):
        params[name] = results[name][0]
    # The CTLE compresses an isolated bit, so the model takes the pulse fitted to the PRBS7 run.
    params["ctle_pulse"] = results["ctle_prbs"][0]
    params["noise"] = dict(NOISE)
    return params


def cursor_table(params):
    pulse = params["ctle_pulse"]
    summer = params["summer"]
    instant, values = extract.cursors(pulse["t0_s"], pulse["dt_s"], np.array(pulse["v"]),
                                      summer["window_s"], summer["gain"])
    return instant, values


def cursor_lines(params):
    instant, values = cursor_table(params)
    return [f"Cursors at the summer output, {params['corner']}, for a +-1 symbol, main cursor "
            f"{instant * 1e12:.1f} ps after the launch:",
            "  " + "  ".join(f"h{tap:+d} {value * 1e3:7.2f} mV" for tap, value in values.items())]


def figure_lines(results):
    lines = []
    for name, (_, figures, cpu) in sorted(results.items()):
        lines.append(f"{name}_cpu_s = {cpu:.1f}")
        for key, value in figures.items():
            if np.isscalar(value) and not isinstance(value, str):
                lines.append(f"{name}_{key} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="corner of the locked limits file")
    parser.add_argument("--write", required=True, help="parameter file to write")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="ngspice runs at once")
    parser.add_argument("--folder", default=None, help="run folder, build/model_CORNER by default")
    args = parser.parse_args(argv)

    corner = spice.Corner.by_hand(args.corner, args.folder or ROOT / "build" / f"model_{args.corner}")
    results = measure_blocks(corner, args.jobs)
    command = f"python3 -m model.blocks --corner {args.corner} --write {args.write}"
    params = parameters(corner, results, command)
    print("\n".join(cursor_lines(params) + figure_lines(results)))
    pathlib.Path(args.write).write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, extract.ExtractError, pi_table.TableError, waves.WaveError) as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        sys.exit(1)
