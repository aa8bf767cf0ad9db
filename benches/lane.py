#!/usr/bin/env python3
"""Lane bench: PRBS7 at 16 Gb/s from the bench TX through the channel into rx_slice."""

import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gangtrack import cputime, measure, prbs, txsource, waves  # noqa: E402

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

# Slicer samples left out after the TX idle: the channel flight and the summer's first windows
EYE_LEAD_BITS = 12
IDLE = 1.5e-9
RAMP = 100e-12

# Maximum step. At 2.25 and 2.5 ps the ff lane stopped at a clock edge, as tt did at 3 ps, 4 ps and
# with no maximum: the solver finds the matrix singular (at a different node each time, mostly inside
# a device), and ngspice cuts the step by 8 again and again down to 1e-23 s ("timestep too small").
# itl4, rshunt, trtol and the default solver do not change that. A 1 ps step takes 1.6 times the
# Newton iterations.
STEP = 2e-12
# KLU is safe on the transistor lane because uic skips the operating point, but a lane with
# behavioural stand-ins stops at about 230 ps under KLU ("timestep too small"). abstol and vntol sit
# well below the lane's bias currents and eye.
SOLVER = "method=gear klu abstol=1e-10 vntol=1e-5"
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


def control_lines(codes, vdd):
    pi_i = codes["pi_code_i"] % 128
    lines = bits_to_levels("pii", pi_i, 7, vdd) + bits_to_levels("piq", (pi_i + 32) % 128, 7, vdd)
    lines += bits_to_levels("tap", codes["tap"], 6, vdd) + bits_to_levels("lvl", codes["level"], 6, vdd)
    for way in range(WAYS):
        lines += bits_to_levels(f"trd{way}_", trim_word(codes["trim_d"][way]), 7, vdd)
        lines += bits_to_levels(f"tre{way}_", trim_word(codes["trim_e"][way]), 7, vdd)
    lines += bits_to_levels("kp", codes["kp"], 4, vdd) + bits_to_levels("rd", codes["rdac"], 4, vdd)
    lines += bits_to_levels("cpu", codes["cp_up"], 3, vdd) + bits_to_levels("cpd", codes["cp_dn"], 3, vdd)
    lines.append(f"vassist_en assist_en 0 {vdd if codes['assist_en'] else 0}")
    lines.append("vcal cal 0 0")
    return lines


def clock_offset(delay=0.0):
    """Time from the TX launch of bit 0 to the next rising bench I crossing, as the model counts it."""
    return (CLOCK_EDGE / 2 + delay - IDLE) % CLOCK_PERIOD


def clock_lines(delay):
    """Bench I/Q clocks: 4 GHz trapezoids, 0.35 to 0.65 V a leg, 40 ps edges, 50 ohm a leg, Q 90 deg late."""
    edge = CLOCK_EDGE
    width = CLOCK_PERIOD / 2 - edge
    lines = []
    for name, shift in (("cki", 0.0), ("ckq", UI)):
        start = delay + shift
        lines.append(f"v{name}p {name}p_s 0 pulse(0.35 0.65 {start:.4e} {edge:.4e} {edge:.4e} {width:.4e} {CLOCK_PERIOD:.4e})")
        lines.append(f"v{name}n {name}n_s 0 pulse(0.65 0.35 {start:.4e} {edge:.4e} {edge:.4e} {width:.4e} {CLOCK_PERIOD:.4e})")
        lines.append(f"r{name}p {name}p_s {name}p 50")
        lines.append(f"r{name}n {name}n_s {name}n 50")
    return lines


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
        names += [f"xrx.s{way}p", f"xrx.s{way}n", f"xrx.sclk{way}"]
    names += ["xrx.vctrl"]
    return [f"v({name})" for name in names] + ["i(vsup)"]


def write_deck(folder, header, netlist, codes, vdd, bits, clock_delay, solver=SOLVER):
    stop = IDLE + (len(bits) + 8) * UI
    deck = ["* gangtrack lane bench", f".include {header}", f".include {netlist}"]
    deck += [f".include {ROOT / 'channel' / 'channel.sp'}", f".include {ROOT / 'cells' / 'rx_slice.sp'}", ""]
    # The supply node is not named vdd: on an instance line this long ngspice takes vdd for the parameter.
    # The run starts from zero with the supply ramping (uic), because the DC operating point of the
    # whole lane, with its latches balanced, did not converge reliably.
    deck += [f"vsup supply 0 pwl(0 0 {RAMP:.4e} {vdd})", ""]

    # The TX idles at the termination voltage, so the coupling capacitors start at their steady charge.
    deck += txsource.pwl_sources(bits, start=IDLE, common_mode=TERMINATION * vdd)
    deck += ["xch txp txn padp padn channel", ""]
    deck += clock_lines(clock_delay) + [""] + control_lines(codes, vdd) + [""]
    deck.append("xrx " + " ".join(rx_ports()) + " rx_slice")
    deck += ["", f".options {solver}", ".control", "save " + " ".join(saved_vectors()), f"tran {STEP:g} {stop:.4e} 0 {STEP:g} uic", "rusage all",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata lane.dat " + " ".join(saved_vectors()), ".endc", ".end"]
    (folder / "lane.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return stop


def run_ngspice(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "lane.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "lane.log").read_text(errors="replace")

    # ngspice can exit 0 after an aborted transient, so the log is read too.
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"ngspice failed in {folder}: see lane.log")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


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
    names = [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(8)] + ["v(clk2g)", "i(vsup)"]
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
    return aligned, word.unknown, energy, eye, error_on_ones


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="behavioural cells in place of transistors")
    parser.add_argument("--swap", default="", help="comma-separated cells taken as transistors in a behavioural lane")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--set", action="append", default=[], help="override a code, e.g. pi_code_i=40")
    parser.add_argument("--bits", type=int, default=LEAD_BITS + COMPARED_BITS + 8)
    parser.add_argument("--min-compared", type=int, default=254, help="fewest bits that a run may compare")
    parser.add_argument("--clock-delay", type=float, default=0.0, help="bench I/Q clock delay in s")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--corner", default=None, help="run outside signoff at this corner of the limits file")
    parser.add_argument("--measure-only", action="store_true", help="measure the finished run in the folder again")
    args = parser.parse_args()

    corner = args.corner or os.environ.get("SIGNOFF_CORNER") or "tt"
    codes = load_codes(args.codes, corner)
    for item in args.set:
        key, value = item.split("=", 1)
        codes[key] = json.loads(value)

    if args.behavioural or args.corner:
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

    bits = prbs.prbs7(args.bits)
    if args.measure_only:
        stop = IDLE + (len(bits) + 8) * UI
        cpu = float("nan")
    else:
        solver = BEHAVIOURAL_SOLVER if args.behavioural else SOLVER
        stop = write_deck(folder, header, netlist, codes, vdd, bits, args.clock_delay, solver)
        cpu = run_ngspice(folder)
    try:
        log_text = (folder / "lane.log").read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"no ngspice log in {folder} ({error.strerror})") from None
    points, iterations = solver_counts(log_text)
    aligned, unknown, energy, eye, error_on_ones = measure_lane(folder, bits, vdd, stop, args.min_compared)

    print(f"bit_errors = {aligned.errors}")
    print(f"bits_compared = {aligned.compared}")
    print(f"eye_height_mvpp = {eye.height * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"cpu_s_per_bit = {cpu / len(bits):.3f}")
    print(f"time_points = {points}")
    print(f"newton_iterations = {iterations}")
    print(f"error_ones_on_ones = {error_on_ones:.3f}")
    print(f"eye_mean_one_mv = {eye.pooled.mean_one * 1e3:.2f}")
    with open(folder / "lane_detail.txt", "w") as detail:
        detail.write(f"offset {aligned.offset} unknown {unknown} worst_way {eye.worst_way}\n")
        for way, way_eye in enumerate(eye.ways):
            detail.write(f"way {way} eye_mv {way_eye.height * 1e3:.2f} one_mv {way_eye.mean_one * 1e3:.2f} "
                         f"zero_mv {way_eye.mean_zero * 1e3:.2f} samples {way_eye.samples}\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, waves.WaveError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
