#!/usr/bin/env python3
"""Slicer bench: StrongARM offsets under device mismatch, in place behind the front end, and the trim.

Mismatch is the delvtrand of gangtrack.mismatch, drawn from the seed and each device's instance path.
Slicers in place carry the lane's paths (xrx.xsad0, xrx.xsae0, ...), so seed 1 is the lane's die.

A slicer's own threshold is found by bisection on one-cycle transients. Every slicer under test sits in
one deck with its own DC differential input at 0.55 V common mode behind 2 kohm and 5 fF a side (a held
summer output) and its own clock buffer; each run decides once per slicer and halves its interval. A
run ends when every slicer in it has decided, and its operating point starts from the deck's first one.

The total offset of a slicer is the summer's differential output at its sampling instant, read in place
with cal on and trims at zero, minus the slicer's own threshold with the same mismatch. The in-place deck
is the lane's front end (rx_term, two CTLE stages, bias_gen, tap_dac at code 0, four clk_way, four
summers, eight slicers and their sr_latches) with the four CMOS phases from bench inverters. The total
offset sigma uses the seeds printed as seeds_total (6 dies, 48 slicers), fewer than the 64 of the raw
figure to hold the CPU time. Note that a slicer's threshold in place (kicked by its neighbour, clocked by
clk_way) can sit several mV from its threshold alone, which this difference does not see.

The trimmed figure searches the eight trims of seed 1 in place on each slicer's ones density (sign, then
six bits). The search goes on in the ngspice session of seed 1's in-place run: after that run each way's
trims switch as soon as its slicers have decided, and the next decision comes one clock period later.
Top bits are left out when every slicer's code, predicted from its total offset and the mean trim step,
lies well below them. One more trial, one code past every result, confirms that each flip lies inside
that last step in place. The residual of each slicer is then at most that step, whose
size is measured on the slicer alone, and the figure is the largest step. A slicer left at full code,
or one whose flip the run does not confirm (printed as trim_unbracketed), takes the difference above.

The tap weight runs hold the way n-1 data slicer at each of TAP_INPUTS and read the next way's summer at its
sampling instant with its own input at zero (cal on) and the tap at full code. Each amplitude has its own
clk_way pair, so every block carries its lane load, and the inputs turn from positive to negative halfway
through the deck. The weight is half the difference of the two, and tap_weight_spread_pct is their spread
in percent of the largest.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gangtrack import cputime, measure, mismatch, offset, waves  # noqa: E402
from gangtrack.phases import trapezoid_source  # noqa: E402

OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
UI = 62.5e-12
PERIOD = 4 * UI
# ngspice processes at once; a shared machine sets fewer
WORKERS = int(os.environ.get("SLICER_WORKERS", "2"))

RAW_SEEDS = range(1, 65)
TOTAL_SEEDS = range(1, 7)
LANE_SEED = 1
COMMON_MODE = 0.55
RAW_SPAN = 0.064
TRIMMED_SPAN = 0.15
RANGE_SPAN = 0.3
RESOLUTION = 0.5e-3
# The raw and total sigmas are taken over tens of slicers, and 1 mV steps add about 0.3 mV rms to each
# threshold. The trimmed residual, a difference of two thresholds a trim step apart, keeps RESOLUTION.
ALONE_RESOLUTION = 1e-3
# Most slicers a bisection deck holds, whatever the number of workers. ngspice's nodesets cost a search
# over every node, so the operating point of a deck grows as the square of its slicers: at ss one worker's
# deck of 112 slicers spent 277 CPU seconds on the slicers alone, against 138 for two decks of 56. Smaller
# decks also stop sooner, because a run lasts until its slowest slicer has decided: at ss a slicer's step
# took 0.101 and 0.092 CPU seconds of transient in decks of 56 and 28, and 0.076 in the trimmed decks of 8.
LARGEST_CHUNK = 14
TAP_INPUTS = (0.005, 0.02, 0.05, 0.15)
# Margin in trim codes for the top bits left out of the trim search. A slicer's threshold in place sat up
# to 22 mV, about 10 codes, from its threshold alone (ss).
TRIM_MARGIN = 16

# One-cycle run: the clock starts at CLOCK_DELAY and the decision is read 70 ps later at DECIDE. A 2 ps
# step gave the 64 raw thresholds of a 1 ps step within one resolution step (4 ps moved them by up to
# 4 mV). The deck sits at its operating point until the clock starts, so it starts at 2 ps, where
# ngspice's first steps have grown to about 2 ps. A run whose slicers have not all decided stops just past
# DECIDE.
DECIDE = 72e-12
BISECT_STOP = 73e-12
CLOCK_DELAY = 2e-12
CLOCK_EDGE = 10e-12
BISECT_STEP = "2p"
# ngspice takes its first step as a hundredth of the shorter of the print step and a hundredth of the
# stop time, and doubles it from there. A long nominal run with a coarse print step starts at 0.2 ps
# instead of 0.008 ps, four time points fewer a run, and a stop condition ends it at BISECT_STOP.
BISECT_START = 20e-12
BISECT_LIMIT = 2e-9
# Output difference, in parts of the supply, at which a slicer has decided. At 0.3 the 56-slicer decks
# of a tt run stopped 4 ps earlier than at 0.6 with the same decision from every slicer.
RESOLVED = 0.3

# The trim search goes on in the session of the lane die's code-zero run. A way's trims switch SEGMENT_GUARD
# after its slicers' decision, so that the next trial has the rest of the clock period to settle, and the
# first trial counts on the first clock as long after the end of the code-zero segment.
SEGMENT_GUARD = 5e-12
# In-place run, read at the last sampling instant of each way after INPLACE_SETTLE, which is each way's
# third. Note that the summer output there is not fully settled: on seeds 1 and 2 at tt it moved by up
# to 0.11 mV more by the fourth instant, and on seed 1 by up to 0.9 mV over a further 1 ns.
PHASE_START = 20e-12
PHASE_EDGE = 20e-12
INPLACE_STOP = 0.85e-9
INPLACE_SETTLE = 0.45e-9
# A run for the summer outputs alone ends before any way's fourth clock: at tt the four ways' third clocks
# come at 0.57 to 0.76 ns and way 3's fourth at 0.82 ns.
SUMMER_STOP = 0.79e-9
DECISION_DELAY = 80e-12
SWITCH_SETTLE = PERIOD - DECISION_DELAY - SEGMENT_GUARD
# the clock after a switch on which a trial's decision counts
TRIAL_CLOCKS = 1
# Room for the session: a trial within TRIAL_CLOCKS + 1 periods, and at most the sign, six bits and the run
# past them after the first segment.
SESSION_STOP = INPLACE_STOP + (TRIAL_CLOCKS + 1) * (offset.TRIM_BITS + 2) * PERIOD
# The front end's operating point takes about 90 iterations in source stepping from the start, against
# about 350 in the dynamic gmin stepping it otherwise falls into.
SOURCE_STEPPING = ".option noopiter gminsteps=0"
# Against a 1 ps step at tt, a 4 ps step moved the summer outputs in place by up to 0.33 mV. At 5 ps
# a trim run at ff stopped with "timestep too small" at the pad node. In the tap decks 2 ps moved the
# weights by 1.3 mV and 4 ps by 7 mV, and 3 ps moved all four by 2.1 to 2.2 mV from 2 ps (spread 0.39
# against 0.46 %).
INPLACE_STEP = "4p"
TAP_STEP = "3p"
# The tap deck turns its way n-1 inputs from positive to negative at TAP_SWITCH, after the sampling instant
# near 0.63 ns, and reads the negative side TAP_TURN_PERIODS later, near 1.13 ns. One period after the turn
# the negative side still read 0.39 mV more at tt, and 3.5 mV less at ss, than a deck of its own at the same
# instant, and two periods after it 0.3 mV less at ss.
TAP_SWITCH = 0.68e-9
TURN_EDGE = 10e-12
TAP_TURN_PERIODS = 2
TAP_STOP = 1.17e-9

FRONT_CELLS = {"bias_gen", "rx_term", "ctle_stage", "tap_dac", "clk_way", "summer", "strongarm", "strongarm_err",
               "sr_latch"}
WAY_SLICERS = [(f"xsad{way}", way, "d") for way in range(4)] + [(f"xsae{way}", way, "e") for way in range(4)]


def junction(fins):
    """Source and drain junction geometry of a device of that many fins: a 27 nm by 34 nm box a fin."""
    area = fins * 27 * 34 * 1e-18
    perimeter = 2 * (fins * 27 + 34)
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter}n pdej={perimeter}n"


class BenchError(RuntimeError):
    """A run that failed or could not be measured."""


class Slicer:
    """One StrongARM under bisection: its die, instance path, trim code and search interval."""

    def __init__(self, cell, seed, path, code, span):
        self.cell = cell
        self.seed = seed
        self.path = path
        self.code = code
        self.low = -span
        self.high = span
        self.inputs = []
        self.decisions = []

    @property
    def middle(self):
        return 0.5 * (self.low + self.high)

    def threshold(self):
        return offset.flip_point(self.inputs, self.decisions)


class Bench:
    def __init__(self):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"missing or bad environment: {error}") from None
        self.cells = self.netlist.read_text()
        self.front = front_subckt()
        self.flat = {}
        (self.folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")

    # ngspice

    def run(self, folder, name, body, vectors, options="", control=()):
        """Waveforms of a deck on KLU, or on the default solver where KLU fails its operating point."""
        try:
            return self.run_once(folder, name, body, vectors, options + "\n.options klu", control)
        except BenchError:
            (folder / f"{name}.log").replace(folder / f"{name}.klu.log")
        return self.run_once(folder, name, body, vectors, options, control)

    def run_once(self, folder, name, body, vectors, options, control):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
        deck = [f"* slicer bench {name}", f".include {self.header}", options, body, ".control",
                "save " + " ".join(vectors), *control, "run", "rusage all", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end"]
        (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)

        # ngspice can exit 0 after an aborted transient, so the log is read as well
        text = (folder / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", text):
            raise BenchError(f"ngspice failed in {folder / name}.log")
        return waves.read_wrdata(folder / f"{name}.dat", vectors)

    # slicers alone

    def bisect_deck(self, slicers):
        vdd = self.vdd
        lines = ["vsup supply 0 {}".format(vdd),
                 trapezoid_source("ck", "ckideal", 0, vdd, CLOCK_DELAY, CLOCK_EDGE, PERIOD),
                 f".tran {BISECT_START:g} {BISECT_LIMIT:g} 0 {BISECT_STEP}"]
        for index, slicer in enumerate(slicers):
            tag = f"u{index}"
            half = slicer.middle / 2
            trims = " ".join("supply" if bit else "0" for bit in offset.trim_word(slicer.code))
            levels = " 0 0 0 0 0 0" if slicer.cell == "strongarm_err" else ""
            lines += [
                f"Nck{index}a ck{index} ckideal 0 0 nmos_lvt nfin=3 l=20n {junction(3)}",
                f"Nck{index}b ck{index} ckideal supply supply pmos_lvt nfin=3 l=20n {junction(3)}",
                f"Nck{index}c clk{index} ck{index} 0 0 nmos_lvt nfin=6 l=20n {junction(6)}",
                f"Nck{index}d clk{index} ck{index} supply supply pmos_lvt nfin=6 l=20n {junction(6)}",
                f"vin{index}p sp{index} 0 {COMMON_MODE + half:.7f}",
                f"vin{index}n sn{index} 0 {COMMON_MODE - half:.7f}",
                f"Rin{index}p sp{index} inp{index} 2k",
                f"Rin{index}n sn{index} inn{index} 2k",
                f"Cin{index}p inp{index} 0 5f",
                f"Cin{index}n inn{index} 0 5f",
            ]
            instance = (f"{slicer.path} inp{index} inn{index} clk{index} {trims}{levels} "
                        f"outp{index} outn{index} supply 0 {slicer.cell}")
            # only the inputs change from step to step
            key = (self.cells, instance, slicer.seed, tag)
            if key not in self.flat:
                self.flat[key] = mismatch.flatten(self.cells + "\n" + instance, seed=slicer.seed, scope=[slicer.path],
                                                  tag=tag)
            lines.append(self.flat[key])

        # smallest output difference of the deck
        terms = [f"abs(v(outp{index})-v(outn{index}))" for index in range(len(slicers))]
        while len(terms) > 1:
            terms = [f"min({terms[index]},{terms[index + 1]})" if index + 1 < len(terms) else terms[index]
                     for index in range(0, len(terms), 2)]
        lines.append(f"Bresolved resolved 0 v={terms[0]}")
        return "\n".join(lines)

    def bisect_chunk(self, folder, slicers, steps):
        vectors = ["v(resolved)"] + [f"v(outp{index})" for index in range(len(slicers))]
        vectors += [f"v(outn{index})" for index in range(len(slicers))]
        nodeset = folder / "operating.nodeset"
        resolved = RESOLVED * self.vdd
        # The run stops once every slicer of the deck has decided.
        stop = [f"stop when v(resolved) > {resolved:g}", f"stop when time > {BISECT_STOP:g}"]
        for step in range(steps):
            # The first step's operating point starts from every slicer in reset, and later steps start
            # theirs from the first one's. Both take a few iterations, where these decks otherwise fall
            # into dynamic gmin stepping, or take about 130 iterations of source stepping.
            if step == 0:
                reset = folder / "reset.nodeset"
                folder.mkdir(parents=True, exist_ok=True)
                reset.write_text(reset_nodesets(slicers, self.vdd))
                data = self.run(folder, "step0", self.bisect_deck(slicers), vectors,
                                f".option gminsteps=0\n.include {reset}", ["op", "wrnodev operating.ic"] + stop)
                nodeset.write_text(nodesets(folder / "operating.ic"))
            else:
                data = self.run(folder, f"step{step}", self.bisect_deck(slicers), vectors,
                                f".option gminsteps=0\n.include {nodeset}", stop)
            if data.time[-1] < 0.99 * BISECT_STOP and not data["v(resolved)"][-1] > resolved:
                raise BenchError(f"{folder}: transient ended at {data.time[-1]:g} s")
            decide = min(DECIDE, data.time[-1])
            for index, slicer in enumerate(slicers):
                outp = measure.sample_at(data.time, data[f"v(outp{index})"], [decide])[0]
                outn = measure.sample_at(data.time, data[f"v(outn{index})"], [decide])[0]

                # A slicer still resolving at DECIDE sits within a fraction of a step of its flip, where
                # the sign of its outputs is as good a decision as any.
                decision = int(outp > outn)
                slicer.inputs.append(slicer.middle)
                slicer.decisions.append(decision)
                slicer.low, slicer.high = offset.bisect(slicer.low, slicer.high, decision)
        return [slicer.threshold() for slicer in slicers]

    def thresholds(self, name, slicers, resolution=None):
        """Flip points in volts, slicers of one search span sharing decks spread over the workers."""
        resolution = resolution or RESOLUTION
        jobs = []
        for span in sorted({slicer.high for slicer in slicers}):
            group = [slicer for slicer in slicers if slicer.high == span]
            steps = math.ceil(math.log2(2 * span / resolution))
            count = math.ceil(len(group) / LARGEST_CHUNK)
            jobs += [(group[index::count], steps) for index in range(count)]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            futures = [pool.submit(self.bisect_chunk, self.folder / name / f"w{index}", chunk, steps)
                       for index, (chunk, steps) in enumerate(jobs)]
            for future in futures:
                future.result()
        return [slicer.threshold() for slicer in slicers]

    # slicers in place

    def phases(self):
        """CMOS phases, each an ideal trapezoid through two bench inverters.

        Every phase starts low: the operating point does not converge with ck180 and ck270 high, so the
        first cycles are not normal ones and the samples are taken after INPLACE_SETTLE.
        """
        vdd = self.vdd
        lines = []
        for index, phase in enumerate(("ck0", "ck90", "ck180", "ck270")):
            rise = PHASE_START + index * UI
            lines += [
                trapezoid_source(f"ph{index}", f"ph{index}", 0, vdd, rise, PHASE_EDGE, PERIOD),
                f"Nph{index}a phb{index} ph{index} 0 0 nmos_lvt nfin=4 l=20n {junction(4)}",
                f"Nph{index}b phb{index} ph{index} supply supply pmos_lvt nfin=4 l=20n {junction(4)}",
                f"Nph{index}c {phase} phb{index} 0 0 nmos_lvt nfin=12 l=20n {junction(12)}",
                f"Nph{index}d {phase} phb{index} supply supply pmos_lvt nfin=12 l=20n {junction(12)}",
            ]
        return lines

    def inplace_deck(self, seed, codes, sources=False, stop=INPLACE_STOP):
        """The front end in place with the trims on the rails, or for a session with one source a trim input
        and room for every trial after the first segment."""
        vdd = self.vdd
        stop = SESSION_STOP if sources else stop
        lines = [f"vsup supply 0 {vdd}", "Cpadp padp 0 200f", "Cpadn padn 0 200f",
                 f".tran 0.5p {stop:g} 0 {INPLACE_STEP}"] + self.phases()

        nets = {"vdd": "supply", "vss": "0", "cal": "supply"}
        for bit in range(6):
            nets[f"tap{bit}"] = "0"
            nets[f"lvl{bit}"] = "0"
        levels = trim_levels(codes, vdd)
        if sources:
            lines += [f"v{net} {net} 0 {level:g}" for net, level in levels.items()]
        else:
            nets.update({net: "supply" if level else "0" for net, level in levels.items()})
        ports = [nets.get(port, port) for port in self.front.ports]
        text = self.front.text + "\n" + f"xrx {' '.join(ports)} rx_front"
        lines.append(mismatch.flatten(self.cells + "\n" + text, seed=seed, scope=["xrx"]))
        return "\n".join(lines)

    def inplace(self, folder, seed, codes, common_mode=False, decisions=True):
        """Summer output at each way's sampling instants and each slicer's ones density, and with common_mode
        the mean common mode of the summer outputs at those instants. Without decisions the run ends at
        SUMMER_STOP and gives the summer outputs alone, with no densities."""
        stop = INPLACE_STOP if decisions else SUMMER_STOP
        data = self.run(folder, "inplace", self.inplace_deck(seed, codes, stop=stop), INPLACE_VECTORS,
                        SOURCE_STEPPING)
        if data.time[-1] < 0.99 * stop:
            raise BenchError(f"{folder}: transient ended at {data.time[-1]:g} s")
        if not decisions:
            return read_summer(data, self.vdd, INPLACE_SETTLE, folder), None
        summer, ones, level = read_inplace(data, self.vdd, INPLACE_SETTLE, folder)
        if common_mode:
            return summer, ones, level
        return summer, ones

    def inplace_many(self, name, jobs):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            futures = [pool.submit(self.inplace, self.folder / name / f"s{seed}", seed, codes) for seed, codes in jobs]
            return [future.result() for future in futures]

    def session(self, folder, seed):
        """An in-place session of the die with every trim at code zero, after its first segment."""
        deck = self.inplace_deck(seed, [0] * len(WAY_SLICERS), sources=True)
        try:
            return InplaceSession(folder, self.header, deck, SOURCE_STEPPING + "\n.options klu", self.vdd)
        except BenchError:
            (folder / "session.log").replace(folder / "session.klu.log")
        return InplaceSession(folder, self.header, deck, SOURCE_STEPPING, self.vdd)

    # tap weight against the way n-1 decision

    def tap_deck(self):
        """Four copies of way n-1's data slicer driving way n's summer, one a way n-1 input, which turns from
        positive to negative at TAP_SWITCH."""
        zero7 = " ".join(["0"] * 7)
        zero6 = " ".join(["0"] * 6)
        full = " ".join(["supply"] * 6)
        text = ["xbias vbn vbp supply 0 bias_gen",
                "xterm padp padn supply supply 0 rx_term",
                "xctle1 padp padn vbn c1p c1n supply 0 ctle_stage",
                "xctle2 c1p c1n vbn c2p c2n supply 0 ctle_stage",
                f"xtapdac {full} vbn vtap supply 0 tap_dac"]
        lines = [f"vsup supply 0 {self.vdd}", "Cpadp padp 0 200f", "Cpadn padn 0 200f",
                 f".tran 0.5p {TAP_STOP:g} 0 {TAP_STEP}"] + self.phases()
        for index, amplitude in enumerate(TAP_INPUTS):
            half = amplitude / 2
            lines += [turning_source(f"vin{index}p", f"sp{index}", COMMON_MODE + half, COMMON_MODE - half),
                      turning_source(f"vin{index}n", f"sn{index}", COMMON_MODE - half, COMMON_MODE + half),
                      f"Rin{index}p sp{index} inp{index} 2k", f"Rin{index}n sn{index} inn{index} 2k",
                      f"Cin{index}p inp{index} 0 5f", f"Cin{index}n inn{index} 0 5f"]
            text += [
                f"xclkp{index} ck270 ck0 ck90 ck180 intp{index} rstbp{index} sclkp{index} stbp{index} cpgp{index} "
                "supply 0 clk_way",
                f"xsadp{index} inp{index} inn{index} sclkp{index} {zero7} dp{index} dn{index} supply 0 strongarm",
                f"xsaep{index} inp{index} inn{index} sclkp{index} {zero7} {zero6} ep{index} en{index} supply 0 "
                "strongarm_err",
                f"xlatdp{index} dp{index} dn{index} dq{index} dqb{index} supply 0 sr_latch",
                f"xlatep{index} ep{index} en{index} errq{index} errqb{index} supply 0 sr_latch",
                f"xclk{index} ck0 ck90 ck180 ck270 int{index} rstb{index} sclk{index} stb{index} cpg{index} "
                "supply 0 clk_way",
                f"xsum{index} c2p c2n dp{index} dn{index} int{index} rstb{index} stb{index} vbn vtap s{index}p s{index}n "
                "supply 0 summer",
                f"xsad{index} s{index}p s{index}n sclk{index} {zero7} od{index}p od{index}n supply 0 strongarm",
                f"xsae{index} s{index}p s{index}n sclk{index} {zero7} {zero6} oe{index}p oe{index}n supply 0 "
                "strongarm_err",
                f"xlatd{index} od{index}p od{index}n odq{index} odqb{index} supply 0 sr_latch",
                f"xlate{index} oe{index}p oe{index}n oeq{index} oeqb{index} supply 0 sr_latch",
            ]
        lines.append(mismatch.flatten(self.cells + "\n" + "\n".join(text)))
        return "\n".join(lines)

    def tap_weights(self):
        """Tap weight of each copy from one run of the tap deck."""
        vectors = []
        for index in range(len(TAP_INPUTS)):
            vectors += [f"v(s{index}p)", f"v(s{index}n)", f"v(sclk{index})"]
        folder = self.folder / "tap"
        data = self.run(folder, "tap", self.tap_deck(), vectors, SOURCE_STEPPING)
        if data.time[-1] < 0.99 * TAP_STOP:
            raise BenchError(f"{folder}: transient ended at {data.time[-1]:g} s")
        return read_tap(data, self.vdd, folder)


def read_tap(data, vdd, where):
    """Half the difference of each copy's summer output at its last sampling instant after settling before
    TAP_SWITCH and at its last one in the run, which must come TAP_TURN_PERIODS after the turn."""
    weights = []
    for index in range(len(TAP_INPUTS)):
        instants = measure.sampling_instants(data.time, data[f"v(sclk{index})"], vdd)
        high = instants[(instants > INPLACE_SETTLE) & (instants < TAP_SWITCH)]
        low = instants[instants > TAP_SWITCH + (TAP_TURN_PERIODS - 0.5) * PERIOD]
        if not high.size or not low.size:
            raise BenchError(f"{where}: copy {index} has {high.size} slicer clocks after settling before the turn "
                             f"and {low.size} after it")
        differential = data[f"v(s{index}p)"] - data[f"v(s{index}n)"]
        up, down = measure.sample_at(data.time, differential, [high[-1], low[-1]])
        weights.append(float(up - down) / 2)
    return weights


def turning_source(name, node, before, after):
    """Voltage source that steps from one level to the other over TURN_EDGE at TAP_SWITCH."""
    return (f"{name} {node} 0 pwl(0 {before:.7f} {TAP_SWITCH:.6g} {before:.7f} "
            f"{TAP_SWITCH + TURN_EDGE:.6g} {after:.7f})")


INPLACE_VECTORS = [name for way in range(4) for name in
                   (f"v(xrx.s{way}p)", f"v(xrx.s{way}n)", f"v(xrx.sclk{way})", f"v(xrx.dp{way})", f"v(xrx.dn{way})",
                    f"v(xrx.ep{way})", f"v(xrx.en{way})")]
# ngspice can go on after an aborted transient, so its output is read as well
NGSPICE_FAILED = re.compile(r"(?im)^(ngspice \d+ -> )?\s*(error|fatal)|timestep too small|simulation\(s\) aborted")


def trim_levels(codes, vdd):
    """Level of each trim input at the codes, by port name: a code for each of the eight slicers, or a
    code by index into WAY_SLICERS for some of them."""
    if not isinstance(codes, dict):
        if len(codes) != len(WAY_SLICERS):
            raise BenchError(f"{len(codes)} trim codes for {len(WAY_SLICERS)} slicers")
        codes = dict(enumerate(codes))
    levels = {}
    for index, code in codes.items():
        _, way, kind = WAY_SLICERS[index]
        for bit, value in enumerate(offset.trim_word(code)):
            levels[f"tr{kind}{way}_{bit}"] = vdd if value else 0.0
    return levels


def read_inplace(data, vdd, start, where):
    """Summer output at each way's last sampling instant after start, each slicer's ones density over those
    instants whose decision lies inside the run, and the summer outputs' mean common mode there."""
    summer = []
    ones = [0.0] * len(WAY_SLICERS)
    order = {(way, kind): index for index, (_, way, kind) in enumerate(WAY_SLICERS)}
    levels = []
    for way in range(4):
        instants = measure.sampling_instants(data.time, data[f"v(xrx.sclk{way})"], vdd)
        instants = instants[(instants > start) & (instants + DECISION_DELAY < data.time[-1])]
        if not instants.size:
            raise BenchError(f"{where}: way {way} has no slicer clock after {start:g} s with its decision in the run")
        differential = data[f"v(xrx.s{way}p)"] - data[f"v(xrx.s{way}n)"]
        summer.append(float(measure.sample_at(data.time, differential, instants[-1:])[0]))
        levels.append(measure.common_mode_at(data.time, data[f"v(xrx.s{way}p)"], data[f"v(xrx.s{way}n)"], instants))
        for side in ("d", "e"):
            outp = measure.sample_at(data.time, data[f"v(xrx.{side}p{way})"], instants + DECISION_DELAY)
            outn = measure.sample_at(data.time, data[f"v(xrx.{side}n{way})"], instants + DECISION_DELAY)
            ones[order[(way, side)]] = float(np.mean(outp > outn))
    return summer, ones, float(np.mean(levels))


def read_summer(data, vdd, start, where):
    """Summer output at each way's last sampling instant after start."""
    summer = []
    for way in range(4):
        instants = measure.sampling_instants(data.time, data[f"v(xrx.sclk{way})"], vdd)
        instants = instants[instants > start]
        if not instants.size:
            raise BenchError(f"{where}: way {way} has no slicer clock after {start:g} s")
        differential = data[f"v(xrx.s{way}p)"] - data[f"v(xrx.s{way}n)"]
        summer.append(float(measure.sample_at(data.time, differential, instants[-1:])[0]))
    return summer


def read_decision(data, vdd, way, expected, where):
    """A way's slicer clock within a tenth of a period of expected, the summer output there, and the
    decisions of the way's slicers DECISION_DELAY later, in the order of WAY_SLICERS."""
    rises = measure.sampling_instants(data.time, data[f"v(xrx.sclk{way})"], vdd)
    near = rises[np.abs(rises - expected) < 0.1 * PERIOD]
    if near.size != 1 or near[0] + DECISION_DELAY > data.time[-1]:
        raise BenchError(f"{where}: way {way} has no slicer clock with its decision near {expected:g} s")
    instant = float(near[0])
    differential = data[f"v(xrx.s{way}p)"] - data[f"v(xrx.s{way}n)"]
    summer = float(measure.sample_at(data.time, differential, [instant])[0])
    decisions = []
    for _, slicer_way, side in WAY_SLICERS:
        if slicer_way == way:
            outp = measure.sample_at(data.time, data[f"v(xrx.{side}p{way})"], [instant + DECISION_DELAY])[0]
            outn = measure.sample_at(data.time, data[f"v(xrx.{side}n{way})"], [instant + DECISION_DELAY])[0]
            decisions.append(float(outp > outn))
    return instant, summer, decisions


class InplaceSession:
    """An in-place deck in ngspice's pipe mode, whose transient stops, takes new trim levels and resumes.

    The first segment is the in-place run to INPLACE_STOP.
    """

    name = "session"

    def __init__(self, folder, header, deck, options, vdd):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
        text = [f"* slicer bench {self.name}", f".include {header}", options, deck, ".end"]
        (folder / f"{self.name}.sp").write_text("\n".join(text) + "\n")
        self.folder = folder
        self.vdd = vdd
        self.marks = 0
        self.stop = None
        self.log = open(folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{self.name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            self.command(["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                          "save " + " ".join(INPLACE_VECTORS)])
            self.first = self.advance(INPLACE_STOP)
        except BenchError:
            self.close()
            raise

    def command(self, lines):
        """ngspice's output for the lines, read up to a mark echoed after them."""
        self.marks += 1
        mark = f"segment_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError as error:
            raise BenchError(f"ngspice in {self.folder} took no input: {error}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        else:
            raise BenchError(f"ngspice ended early in {self.folder / self.name}.log")
        text = "".join(output)
        if NGSPICE_FAILED.search(text):
            raise BenchError(f"ngspice failed in {self.folder / self.name}.log")
        return text

    def advance(self, stop):
        """Run or resume the transient to stop; the waveforms from the start."""
        self.command(["delete all", f"stop when time > {stop:.9g}", "run" if self.stop is None else "resume"])
        self.stop = stop
        self.command([f"wrdata {self.name}.dat " + " ".join(INPLACE_VECTORS)])
        data = waves.read_wrdata(self.folder / f"{self.name}.dat", INPLACE_VECTORS)
        if data.time[-1] < stop:
            raise BenchError(f"{self.folder}: transient ended at {data.time[-1]:g} s, short of {stop:g} s")
        self.data = data
        return data

    def switch(self, codes):
        """Trims of some slicers, a code by index into WAY_SLICERS, switched where the run stands."""
        levels = trim_levels(codes, self.vdd)
        self.command([f"alter v{net} dc={level:g}" for net, level in levels.items()])

    def decide(self, way, expected):
        """Run on to the decision of a way's slicers on its clock near expected: the actual instant, the
        summer output there, and the decisions of the way's slicers in the order of WAY_SLICERS."""
        data = self.advance(expected + DECISION_DELAY + SEGMENT_GUARD)
        return read_decision(data, self.vdd, way, expected, self.folder)

    def zero(self):
        """Summer outputs and ones densities of the first segment, read as an in-place run's."""
        summer, ones, _ = read_inplace(self.first, self.vdd, INPLACE_SETTLE, self.folder)
        return summer, ones

    def last_clocks(self):
        """Each way's last slicer clock in the run so far."""
        clocks = []
        for way in range(4):
            rises = measure.sampling_instants(self.data.time, self.data[f"v(xrx.sclk{way})"], self.vdd)
            if not rises.size:
                raise BenchError(f"{self.folder}: way {way} has no slicer clock")
            clocks.append(float(rises[-1]))
        return clocks

    def close(self):
        """End ngspice, with its CPU account in the log."""
        try:
            if self.process.poll() is None:
                self.command(["rusage all"])
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.log.write(self.process.stdout.read())
        except (OSError, BenchError):
            self.process.kill()
        finally:
            code = self.process.wait()
            self.log.close()
        if code != 0:
            raise BenchError(f"ngspice in {self.folder} exited with {code}")


# Nodes a nodeset does not help: the static trim and level logic of each slicer and the bench inputs.
UNSET_NODE = re.compile(r"\.(trimp|trimn|enp|enn|levelp|leveln)\d+\)|^v\((sp|sn|inp|inn)\d+\)|^v\(resolved\)")


def reset_nodesets(slicers, vdd):
    """Nodesets of a bisection deck with every slicer in reset: clock low, integrating and latch nodes at
    vdd, outputs low, the trim side select from the code's sign and the tail near the input common mode."""
    lines = [f".nodeset v(supply) = {vdd:g}"]
    for index, slicer in enumerate(slicers):
        inside = f"u{index}.{slicer.path}"
        lines += [f".nodeset v(ck{index}) = {vdd:g}", f".nodeset v(clk{index}) = 0",
                  f".nodeset v(outp{index}) = 0", f".nodeset v(outn{index}) = 0",
                  f".nodeset v({inside}.tail) = {COMMON_MODE:g}",
                  f".nodeset v({inside}.signb) = {0 if slicer.code > 0 else vdd:g}"]
        lines += [f".nodeset v({inside}.{node}) = {vdd:g}" for node in ("intp", "intn", "latp", "latn")]
    return "\n".join(lines) + "\n"


def nodesets(path):
    """The .ic lines of an ngspice wrnodev file as .nodeset lines, for the nodes that need one.

    ngspice spends on each nodeset a search over every node in each iteration that holds them, which
    made the operating point of a 56-slicer deck cost as much as half its transient. Without those of
    UNSET_NODE it still converges in five iterations, at half the CPU time. The node of the resolved
    source is left out in any case, because KLU cannot take a nodeset on a node that only a voltage
    source drives and ngspice then fails the run.
    """
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise BenchError(f"no operating point written: {error}") from None
    if not lines:
        raise BenchError(f"{path} holds no node voltages")
    return "".join(".nodeset " + line[4:] + "\n" for line in lines if not UNSET_NODE.search(line[4:]))


def front_subckt():
    """The lane's front end and slicers as rx_front: rx_slice's own lines for the cells it keeps."""
    subckts, _, _ = mismatch.parse((ROOT / "cells" / "rx_slice.sp").read_text())
    lane = subckts.get("rx_slice")
    if lane is None:
        raise BenchError("cells/rx_slice.sp defines no rx_slice")
    kept = []
    for _, line in lane.body:
        parts = mismatch.tokens(line)
        if parts[0].lower().startswith("x") and parts[-1].lower() in FRONT_CELLS:
            kept.append(" ".join(parts))
    found = {mismatch.tokens(line)[0].lower() for line in kept}
    missing = {name for name, _, _ in WAY_SLICERS} - found
    if missing:
        raise BenchError(f"rx_slice lacks {sorted(missing)}")
    ports = lane.ports + ["ck0", "ck90", "ck180", "ck270"]
    text = "\n".join([".subckt rx_front " + " ".join(ports)] + kept + [".ends rx_front"])
    front = type("Front", (), {})()
    front.ports = ports
    front.text = text
    return front


def lane_slicers(seed, codes, span):
    return [Slicer("strongarm" if kind == "d" else "strongarm_err", seed, f"xrx.{name}", code, span)
            for (name, _, kind), code in zip(WAY_SLICERS, codes)]


class LaneTrim:
    """Foreground trim of the lane's die: its code-zero figures, the searches, and the run past the codes."""

    def __init__(self, zero, searches, trials, skipped, beyond, summer, ones):
        self.zero = zero
        self.searches = searches
        self.trials = trials
        self.skipped = skipped
        self.beyond = beyond
        self.summer = summer
        self.ones = ones


def lane_trim(bench, own, trim_step):
    """Trim search of the lane's die in one in-place session, from its code-zero segment and the slicers'
    own thresholds at code zero."""
    session = bench.session(bench.folder / "trim", LANE_SEED)
    try:
        zero_summer, zero_ones = session.zero()
        searches = [offset.TrimSearch() for _ in WAY_SLICERS]
        for search, density in zip(searches, zero_ones):
            search.record(density)

        # The top bits are left out where every slicer's code from its total offset and the mean trim step,
        # with TRIM_MARGIN, lies below them. Those runs would find every flip below the bit, so the search
        # goes on exactly as it would have; the run past the codes checks it.
        totals = [zero_summer[way] - own[index] for index, (_, way, _) in enumerate(WAY_SLICERS)]
        reach = max(abs(total) for total in totals) / trim_step + TRIM_MARGIN
        skipped = 0
        while 2 ** searches[0].bit > reach:
            for search in searches:
                search.skip()
            skipped += 1
        # The search leaves each flip between its code and the next one toward it, which a run one step
        # past every code confirms in place. The residual is then at most that trim step, measured on the
        # slicer alone, because the absolute threshold alone is several mV off its threshold in place. A
        # slicer whose flip is not inside the step, because the trims of the others moved its summer
        # output, also takes the difference, and is counted in trim_unbracketed.
        beyond = [None] * len(WAY_SLICERS)

        def next_codes(slicers):
            if not searches[slicers[0]].done:
                return {index: searches[index].trial() for index in slicers}
            for index in slicers:
                search = searches[index]
                beyond[index] = search.beyond if search.beyond is not None else search.code
            return {index: beyond[index] for index in slicers}

        # Each way goes on to its next trial as soon as its slicers have decided, and ends with the run
        # past the codes.
        way_slicers = [[index for index, (_, way, _) in enumerate(WAY_SLICERS) if way == number] for number in range(4)]
        start = session.stop + SWITCH_SETTLE + (TRIAL_CLOCKS - 1) * PERIOD
        session.switch({index: code for slicers in way_slicers for index, code in next_codes(slicers).items()})
        expected = {way: clock + PERIOD * math.ceil((start - clock) / PERIOD)
                    for way, clock in enumerate(session.last_clocks())}
        trials = [0] * 4
        summer = [None] * 4
        ones = [None] * len(WAY_SLICERS)
        while expected:
            way = min(expected, key=expected.get)
            instant, value, decisions = session.decide(way, expected[way])
            slicers = way_slicers[way]
            if beyond[slicers[0]] is not None:
                summer[way] = value
                for index, decision in zip(slicers, decisions):
                    ones[index] = decision
                del expected[way]
                continue
            for index, decision in zip(slicers, decisions):
                searches[index].record(decision)
            trials[way] += 1
            session.switch(next_codes(slicers))
            expected[way] = instant + TRIAL_CLOCKS * PERIOD
        if len(set(trials)) != 1:
            raise BenchError(f"the ways took {trials} trials, not one count")
    finally:
        session.close()
    return LaneTrim((zero_summer, zero_ones), searches, trials[0], skipped, beyond, summer, ones)


def main():
    bench = Bench()
    cputime.record_at_exit(bench.folder, "slicer")
    figures = {}
    phases = {}
    mark = [cputime.used_seconds()]

    def account(name):
        now = cputime.used_seconds()
        phases[name] = now - mark[0]
        mark[0] = now

    # raw StrongARM, its trim range and the lane slicers of the total offset, alone
    zero = [0] * len(WAY_SLICERS)
    raw = [Slicer("strongarm", seed, "xsa", 0, RAW_SPAN) for seed in RAW_SEEDS]
    ends = [Slicer("strongarm", None, "xsa", code, RANGE_SPAN) for code in (offset.TRIM_FULL, -offset.TRIM_FULL)]
    lane = [slicer for seed in TOTAL_SEEDS for slicer in lane_slicers(seed, zero, RAW_SPAN)]
    found = bench.thresholds("alone", raw + ends + lane, ALONE_RESOLUTION)
    own = found[len(raw) + len(ends):]
    high, low = found[len(raw):len(raw) + len(ends)]
    found = found[:len(raw) + len(ends)]
    account("alone")
    figures["offset_raw_sigma_mv"] = offset.sigma(found[:len(raw)]) * 1e3
    figures["trim_range_mv"] = min(abs(high), abs(low)) * 1e3
    # The trim search takes a positive code as raising the ones density.
    if not high < 0 < low:
        raise BenchError(f"full trim codes give thresholds {high:g} and {low:g} V, not below and above zero")

    # Total offset in place with the trims at zero. The lane's die runs as a session that goes on with its
    # foreground trim, beside the runs of the other dies.
    count = len(WAY_SLICERS)
    position = list(TOTAL_SEEDS).index(LANE_SEED)
    trim_step = (low - high) / (2 * offset.TRIM_FULL)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        lane_future = pool.submit(lane_trim, bench, own[position * count:(position + 1) * count], trim_step)
        others = {seed: pool.submit(bench.inplace, bench.folder / "total" / f"s{seed}", seed, zero, decisions=False)
                  for seed in TOTAL_SEEDS if seed != LANE_SEED}
        lane = lane_future.result()
        results = [lane.zero if seed == LANE_SEED else others[seed].result() for seed in TOTAL_SEEDS]
    account("inplace")
    totals = []
    for position, (summer, _) in enumerate(results):
        for index, (_, way, _) in enumerate(WAY_SLICERS):
            totals.append(summer[way] - own[position * count + index])
    figures["offset_total_sigma_mv"] = offset.sigma(totals) * 1e3
    figures["seeds_total"] = len(TOTAL_SEEDS)

    searches, beyond, summer, ones = lane.searches, lane.beyond, lane.summer, lane.ones
    codes = [search.code for search in searches]
    bracketed = [search.beyond is not None and search.bracketed(density) for search, density in zip(searches, ones)]
    own = bench.thresholds("trimmed_own", lane_slicers(LANE_SEED, codes, TRIMMED_SPAN)
                           + lane_slicers(LANE_SEED, beyond, TRIMMED_SPAN))
    account("trimmed_own")
    residual = []
    for index, inside in enumerate(bracketed):
        if inside:
            residual.append(own[count + index] - own[index])
        else:
            residual.append(summer[WAY_SLICERS[index][1]] - own[index])
    figures["trim_unbracketed"] = sum(1 for search, inside in zip(searches, bracketed)
                                      if search.beyond is not None and not inside)
    figures["offset_trimmed_max_mv"] = abs(offset.worst(residual)[1]) * 1e3
    figures["trim_codes_at_limit"] = sum(abs(code) == offset.TRIM_FULL for code in codes)
    # tap weight against the way n-1 input
    weights = bench.tap_weights()
    account("tap")
    figures["tap_weight_spread_pct"] = offset.spread_pct(weights)
    figures["tap_weight_full_mv"] = max(abs(value) for value in weights) * 1e3
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60

    with open(bench.folder / "slicer_detail.txt", "w") as handle:
        handle.write("raw_mv " + " ".join(f"{value * 1e3:.3f}" for value in found[:len(raw)]) + "\n")
        handle.write("range_mv " + " ".join(f"{value * 1e3:.3f}" for value in found[len(raw):]) + "\n")
        handle.write("total_mv " + " ".join(f"{value * 1e3:.3f}" for value in totals) + "\n")
        handle.write("trim_codes " + " ".join(str(code) for code in codes) + "\n")
        handle.write(f"trim_trials {lane.trials} after code zero, {lane.skipped} top bits left out\n")
        handle.write("trim_summer_mv " + " ".join(f"{value * 1e3:.3f}" for value in summer) + "\n")
        handle.write("trim_residual_mv " + " ".join(f"{value * 1e3:.3f}" for value in residual) + "\n")
        handle.write("tap_weight_mv " + " ".join(f"{value * 1e3:.3f}" for value in weights) + "\n")
        handle.write("difference_at_code_mv " + " ".join(
            f"{(summer[way] - own[index]) * 1e3:.3f}" for index, (_, way, _) in enumerate(WAY_SLICERS)) + "\n")
        handle.write("cpu_seconds " + " ".join(f"{name}={value:.1f}" for name, value in phases.items()) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, offset.OffsetError, mismatch.NetlistError, waves.WaveError, measure.MeasureError, OSError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        sys.exit(1)
