"""Phase table of the clock chain: bench I crossing to way 0's integrate edge at every PI code."""

import re

import numpy as np

from gangtrack import measure, waves
from model import spice

UI = 62.5e-12
PERIOD = 4 * UI
CODES = 128
CODE_TIME = PERIOD / CODES
# Each code of the sweep is read on all four ways, and way k at I code c stands for way 0 at c + 32k,
# so 38 codes cover the 128 with six to spare for the skews, in less than half the CPU time of
# stepping every code through way 0. Two spare codes left the skews 1.26 ps from closing at tt, because
# neighbouring codes of the I and Q mixers differ by up to 1 ps; six gave 0.54, 0.09 and 0.20 ps at
# tt, ss and ff.
SWEEP = 38
# Way k's clk_way takes the phases in this order, as in the lane, and is driven by this mixer edge.
WAY_PHASES = [("ck0", "ck90", "ck180", "ck270"), ("ck90", "ck180", "ck270", "ck0"),
              ("ck180", "ck270", "ck0", "ck90"), ("ck270", "ck0", "ck90", "ck180")]
WAY_SOURCES = [("i", "rising"), ("q", "rising"), ("i", "falling"), ("q", "falling")]
# The bench I clock of lane.clock_lines crosses zero half its 40 ps edge after each period starts.
SOURCE_CROSSING = 20e-12
# The I mixer's output crosses about this long after the bench I crossing at code 0 (61 ps at tt).
# Codes change CHANGE_AFTER later, clear of the mixer's edges, every two periods, so that each code
# sees a rising and a falling mixer edge SETTLE or more after its change. With the varactors'
# AC-coupled gates the edges settle more slowly, and at ss a code held for one and a half periods left
# the way skews 1.03 ps from closing, against 0.04 ps when held for two.
MIXER_DELAY = 60e-12
CHANGE_AFTER = 25e-12
CODE_PERIODS = 2.0
SETTLE = 200e-12
GUARD = 12e-12
CHAIN_WINDOW = (-40e-12, 100e-12)
LEAD_PERIODS = 4
CONTROL_EDGE = 20e-12
# Maximum step, with the trapezoidal rule. Against gear at 2 ps at tt, trap at 3 ps moved the table by
# 0.09 ps rms (0.001 ps on average) with 24 % fewer Newton iterations. Trap at 3.5 ps moved it by
# 0.16 ps rms, 0.13 ps on average, which moved the link model's jitter tolerance with the assist on by
# 0.025 UIpp. Gear at 3 ps moved the table by 0.33 ps rms and trap at 4 ps by 0.29 ps rms. KLU stopped
# at a singular matrix on a varactor gate.
STEP = 3e-12
METHOD = "trap"
# The lane's current and voltage tolerances took 4 % off the Newton iterations at tt and moved the
# table by at most 0.007 ps.
TOLERANCES = "abstol=1e-10 vntol=1e-5"
CLOSURE_LIMIT = 1.0e-12
# Gate fins on each phase besides way 0's clk_way and the retiming inverters: the three other clk_ways
# (43 fins a phase in all, of which way 0 takes 20 on ck0, 8 on ck90, 9 on ck180 and 6 on ck270), demux2
# with its dummies (14 on each phase) and pbpd (6 on each)
PHASE_LOADS = {"ck0": 43, "ck90": 55, "ck180": 54, "ck270": 57}


class TableError(ValueError):
    """Edges from which no phase table can be read."""


def sweep_codes():
    return list(range(SWEEP))


def change_times(codes):
    """Time at which each code of the I mixer is applied; the first is there from the start."""
    times = [0.0]
    for index in range(1, len(codes)):
        start = (LEAD_PERIODS + (index - 1) * CODE_PERIODS) * PERIOD
        times.append(start + SOURCE_CROSSING + MIXER_DELAY + CHANGE_AFTER + codes[index - 1] * CODE_TIME)
    return np.array(times)


def stop_time(codes):
    return change_times(codes)[-1] + CODE_PERIODS * PERIOD + UI + CHAIN_WINDOW[1]


# Deck

def control_source(name, node, levels, times, vdd, shift=0.0):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            moment = times[index] + shift
            points += [(moment - CONTROL_EDGE / 2, levels[index - 1]), (moment + CONTROL_EDGE / 2, levels[index])]
    text = " ".join(f"{moment:.5e} {level * vdd:.4f}" for moment, level in points)
    return f"{name} {node} 0 pwl({text})"


def core_ports(netlist_text):
    """Ports of pi_mixer_core in the netlist, in order."""
    match = re.search(r"(?ims)^\.subckt\s+pi_mixer_core\s+(.*?)\n(?!\+)", netlist_text)
    if not match:
        raise spice.SimulationError("pi_mixer_core is not in the netlist")
    return match.group(1).replace("\n+", " ").lower().split()


BANK_PORTS = ["node", "vctrl", "vrdac", "k0", "k1", "k2", "k3", "vdd", "vss"]
SELECT_NETS = ["kb0", "kb1", "kb2", "kb3"]


def shared_select_banks(netlist_text):
    """varactor_bank split into its four kp select inverters and the rest, so that one set of
    inverters can drive the static select nets of every bank."""
    match = re.search(r"(?ims)^\.subckt\s+varactor_bank\s+(.*?)\n(?!\+)(.*?)^\.ends", netlist_text)
    if not match:
        raise spice.SimulationError("varactor_bank is not in the netlist")
    if match.group(1).lower().split() != BANK_PORTS:
        raise spice.SimulationError(f"varactor_bank has ports {match.group(1).split()}, not {BANK_PORTS}")
    inverters, rest = [], []
    if re.search(r"(?m)^\s*\+", match.group(2)):
        raise spice.SimulationError("varactor_bank has continuation lines, which the split does not follow")
    for line in match.group(2).splitlines():
        words = line.lower().split()
        if words and words[0][0] == "n" and words[1] in SELECT_NETS:
            inverters.append(line)
        else:
            rest.append(line)
    drains = sorted(line.lower().split()[1] for line in inverters)
    if drains != sorted(SELECT_NETS * 2):
        raise spice.SimulationError(f"varactor_bank's select inverters drive {drains}, not two devices on each of {SELECT_NETS}")
    for line in inverters:
        _, drain, gate = line.lower().split()[:3]
        if gate != f"k{drain[-1]}":
            raise spice.SimulationError(f"varactor_bank's select inverter {line.split()[0]} drives {drain} from {gate}")
    selects = " ".join(BANK_PORTS[3:] + SELECT_NETS)
    ports = " ".join(BANK_PORTS + SELECT_NETS)
    return ([f".subckt pi_varactor_selects {selects}"] + inverters + [".ends pi_varactor_selects",
            f".subckt pi_varactor_bank {ports}"] + rest + [".ends pi_varactor_bank"])


def core_levels(pi, code):
    """Levels of pi_mixer_core's steering pins at a code, from the pi bench's own map of the cell."""
    if hasattr(pi, "core_levels"):
        return dict(pi.core_levels(code))
    q_units, i_negative, q_negative = pi.decode(code)
    levels = {f"selq{unit}": int(unit < q_units) for unit in range(32)}
    levels.update({f"seli{unit}": int(unit >= q_units) for unit in range(32)})
    levels.update({"polin": i_negative, "polip": 1 - i_negative, "polqn": q_negative, "polqp": 1 - q_negative})
    return levels


def rdac_deck(corner, code):
    """Operating point of the rdac alone at the lane's code, as the pi bench runs it."""
    return spice.bench_module("pi").rdac_deck(corner.header, corner.netlist, corner.vdd, code)


def rdac_level(log_text, vdd):
    try:
        return spice.bench_module("pi").rdac_level(log_text, vdd)
    except ValueError as error:
        raise TableError(str(error)) from None


def deck(corner, codes, controls, vrdac):
    """Both PI mixer cores with the lane's loads: varactors, converters, way 0's clk_way and the phase loads."""
    lane = spice.bench_module("lane")
    pi = spice.bench_module("pi")
    vdd = corner.vdd
    times = change_times(codes)
    stop = stop_time(codes)
    lines = ["* pi phase table", f".include {corner.header}", f".include {corner.netlist}", f"vsup supply 0 {vdd}"]
    lines += lane.clock_lines(0.0)
    lines += ["xbias vbn vbp supply 0 bias_gen"]
    lines += [f"vkp{bit} kp{bit} 0 {vdd if (controls['kp'] >> bit) & 1 else 0}" for bit in range(4)]

    # With the assist off the charge pump parks vctrl on vrdac, and the rdac and the pump carry no signal.
    # Their 128 devices would cost a fifth of every time point, so a source holds both nets at the rdac's
    # own operating point.
    lines += [f"vrdac vrdac 0 {vrdac:.6f}", "vvctrl vctrl vrdac 0"]

    # The steering pins of both cores follow the pi bench's map of the cell, with real edges. The
    # decoder and its retiming cost three times the core a time point, so only their clock load is kept.
    ports = core_ports(corner.netlist.read_text())
    fixed = {"ckip", "ckin", "ckqp", "ckqn", "vbn", "outp", "outn", "vdd", "vss"}
    for mixer, offset, shift in (("i", 0, 0.0), ("q", 32, UI)):
        maps = [core_levels(pi, (code + offset) % CODES) for code in codes]
        steering = [port for port in ports if port not in fixed]
        missing = [port for port in steering if any(port not in levels for levels in maps)]
        if missing or not steering:
            raise spice.SimulationError(f"the pi bench's map gives no level for pi_mixer_core pins {missing}")
        for port in steering:
            lines.append(control_source(f"v{mixer}{port}", f"{mixer}{port}", [levels[port] for levels in maps],
                                        times, vdd, shift))
        nets = {"ckip": "ckip", "ckin": "ckin", "ckqp": "ckqp", "ckqn": "ckqn", "vbn": "vbn",
                "outp": f"pi_{mixer}p", "outn": f"pi_{mixer}n", "vdd": "supply", "vss": "0"}
        nets.update({port: f"{mixer}{port}" for port in steering})
        lines.append(f"xpi{mixer} " + " ".join(nets[port] for port in ports) + " pi_mixer_core")
        lines.append(f"xckr{mixer} {'ck0' if mixer == 'i' else 'ck90'} ckr{mixer} supply 0 pi_mixer_ckinv")
    # rx_slice's copies of the retiming inverter on the other two phases
    lines += ["xckr180 ck180 ckr180 supply 0 pi_mixer_ckinv", "xckr270 ck270 ckr270 supply 0 pi_mixer_ckinv"]

    # The banks' kp select inverters hold static nets, so one set of them drives all four banks.
    lines += shared_select_banks(corner.netlist.read_text())
    kp = "kp0 kp1 kp2 kp3 supply 0 kpb0 kpb1 kpb2 kpb3"
    lines += [
        f"xselect {kp} pi_varactor_selects",
        f"xvar_ip pi_ip vctrl vrdac {kp} pi_varactor_bank",
        f"xvar_in pi_in vctrl vrdac {kp} pi_varactor_bank",
        f"xvar_qp pi_qp vctrl vrdac {kp} pi_varactor_bank",
        f"xvar_qn pi_qn vctrl vrdac {kp} pi_varactor_bank",
        "xc2c0 pi_ip pi_in ck0 supply 0 cml2cmos",
        "xc2c90 pi_qp pi_qn ck90 supply 0 cml2cmos",
        "xc2c180 pi_in pi_ip ck180 supply 0 cml2cmos",
        "xc2c270 pi_qn pi_qp ck270 supply 0 cml2cmos",
    ]
    # Way 0's clk_way; the other ways are read on their phases, because clk_way is one cell a way and
    # way 0 gives its delay from a phase to the integrate edge.
    lines.append(f"xclk0 {' '.join(WAY_PHASES[0])} int0 rstb0 sclk0 stb0 cpg0 supply 0 clk_way")

    # the phases' other gates, as one inverter each
    for phase, fins in PHASE_LOADS.items():
        lines.append(spice.fet(f"Nload{phase}n", f"load{phase}", phase, "0", "0", "nmos_lvt", fins // 2))
        lines.append(spice.fet(f"Nload{phase}p", f"load{phase}", phase, "supply", "supply", "pmos_lvt", fins - fins // 2))
        lines.append(f"Cload{phase} load{phase} 0 '2f*cap_scale'")

    # The phases start at the rails: a self-biased cml2cmos at mid-rail clocks its loads badly.
    lines.append(f".ic v(ck0)=0 v(ck90)=0 v(ck180)={vdd} v(ck270)={vdd}")
    vectors = ["v(ckip_s)", "v(ckin_s)", "v(pi_ip)", "v(pi_in)", "v(pi_qp)", "v(pi_qn)"]
    vectors += ["v(int0)"] + [f"v({phases[0]})" for phases in WAY_PHASES]
    # Source stepping from the start: the full mixers' flops otherwise send the operating point into a
    # long dynamic gmin stepping.
    lines += [f".options method={METHOD} {TOLERANCES} noopiter gminsteps=0", ".control", "save " + " ".join(vectors), f"tran 1p {stop:.5e} 0 {STEP:g}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "wrdata pi.dat " + " ".join(vectors),
              "rusage all", ".endc", ".end"]
    return lines, vectors, times, stop


# Measures

def settled_readings(times, crossings_same, crossings_any, edges, stop, settle=SETTLE, window=CHAIN_WINDOW):
    """Edge time of each code: the integrate edge that follows the last settled mixer crossing of the code.

    times are the code change times (the first code from the start), crossings_same the mixer crossings of
    the polarity that drives this way and crossings_any those of both polarities.
    """
    times = np.asarray(times, dtype=float)
    same = np.asarray(crossings_same, dtype=float)
    every = np.asarray(crossings_any, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0):
        raise TableError("code change times must rise")
    for moment in times[1:]:
        if every.size and np.min(np.abs(every - moment)) < GUARD:
            raise TableError(f"a code change at {moment:.4e} s lands on a mixer edge")
    ends = np.append(times[1:], stop)
    readings = []
    for index, (start, end) in enumerate(zip(times, ends)):
        found = same[(same >= start + settle) & (same < end)]
        if not found.size:
            raise TableError(f"code index {index}: no mixer edge {settle * 1e12:.0f} ps after its change")
        crossing = found[-1]
        following = edges[(edges > crossing + window[0]) & (edges < crossing + window[1])]
        if following.size != 1:
            raise TableError(f"code index {index}: {following.size} integrate edges after its mixer edge")
        readings.append(following[0])
    return np.array(readings)


def wrap(value, period=PERIOD):
    """Into (-period/2, period/2]."""
    return -((-np.asarray(value, dtype=float) + period / 2) % period - period / 2)


def phase_delays(edges, references, period=PERIOD):
    """Each edge less the latest reference crossing before it, into [0, period)."""
    edges = np.asarray(edges, dtype=float)
    references = np.asarray(references, dtype=float)
    if not references.size or edges.min() <= references.min():
        raise TableError("an edge comes before the first reference crossing")
    latest = references[np.searchsorted(references, edges, side="right") - 1]
    return (edges - latest) % period


def assemble(readings, sweep_start=0, period=PERIOD, closure_limit=CLOSURE_LIMIT):
    """Way 0's delay at all codes, and each way's skew, from the four ways' readings over the sweep.

    readings[k][j] is way k's delay (bench I crossing to its integrate edge, modulo the period) with the
    I mixer at code sweep_start + j. Way k then shows way 0's delay at code + 32k, plus its own skew; the
    codes read by two neighbouring ways give each skew, and the four skews must close.
    """
    readings = np.asarray(readings, dtype=float)
    if readings.ndim != 2 or readings.shape[0] != 4 or readings.shape[1] < 33:
        raise TableError(f"need four ways of at least 33 codes, got {readings.shape}")
    if not np.isfinite(readings).all():
        raise TableError("a reading is not finite")
    overlap = readings.shape[1] - 32
    shifted = list(readings)

    # skew chain around the four ways, through the overlap codes
    skews = [0.0]
    for way in range(1, 5):
        here = shifted[way % 4][:overlap]
        there = shifted[way - 1][32:32 + overlap]
        skews.append(skews[-1] + float(np.mean(wrap(here - there, period))))
    closure = skews[4]
    if abs(closure) > closure_limit:
        raise TableError(f"way skews do not close: {closure * 1e12:.2f} ps around the four ways")

    table = np.empty(CODES)
    for code in range(CODES):
        offset = (code - sweep_start) % CODES
        way = min(offset // 32, 3)
        if offset < readings.shape[1]:
            way = 0
        column = offset - 32 * way
        table[code] = (shifted[way][column] - skews[way]) % period

    # unwrapped along the codes, code 0 within the first period
    unwrapped = np.concatenate([[table[0]], table[0] + np.cumsum(wrap(np.diff(table), period))])
    span = unwrapped[-1] - unwrapped[0]
    if abs(abs(span) - period * (CODES - 1) / CODES) > 0.1 * period:
        raise TableError(f"the table spans {span * 1e12:.1f} ps over the codes, not a period")
    return unwrapped, np.array(skews[:4]), closure


def inl_degrees(delays, period=PERIOD):
    codes = np.arange(len(delays))
    fit = np.polyval(np.polyfit(codes, delays, 1), codes)
    return float(np.max(np.abs(delays - fit)) / period * 360.0)


def measure_run(path, times, stop, vdd):
    data = waves.read_wrdata(path, ["v(ckip_s)", "v(ckin_s)", "v(pi_ip)", "v(pi_in)", "v(pi_qp)", "v(pi_qn)",
                                    "v(int0)"] + [f"v({phases[0]})" for phases in WAY_PHASES])
    if data.time[-1] < 0.999 * stop:
        raise TableError(f"the transient ended at {data.time[-1]:g} s, short of {stop:g} s")
    t = data.time
    references = measure.crossings(t, data["v(ckip_s)"] - data["v(ckin_s)"], 0.0, "rising")
    mixers = {}
    for mixer in ("i", "q"):
        differential = data[f"v(pi_{mixer}p)"] - data[f"v(pi_{mixer}n)"]
        rising = measure.crossings(t, differential, 0.0, "rising")
        falling = measure.crossings(t, differential, 0.0, "falling")
        mixers[mixer] = {"rising": rising, "falling": falling, "any": np.sort(np.concatenate([rising, falling]))}
    readings = []
    for way, (mixer, edge) in enumerate(WAY_SOURCES):
        shift = 0.0 if mixer == "i" else UI
        edges = measure.crossings(t, data[f"v({WAY_PHASES[way][0]})"], vdd / 2, "rising")
        found = settled_readings(np.asarray(times) + np.where(np.arange(len(times)) > 0, shift, 0.0),
                                 mixers[mixer][edge], mixers[mixer]["any"], edges, stop - CHAIN_WINDOW[1])
        readings.append(found)

    # phase to integrate edge of way 0, which every way's clk_way adds
    phase = np.array(readings[0])
    integrate = measure.crossings(t, data["v(int0)"], vdd / 2, "rising")
    following = [integrate[(integrate > edge) & (integrate < edge + PERIOD / 2)] for edge in phase]
    if any(found.size != 1 for found in following):
        raise TableError("way 0's integrate edge does not follow each of its phase edges once")
    clock_delay = np.array([found[0] for found in following]) - phase
    return np.array([phase_delays(np.array(found) + clock_delay, references) for found in readings]), clock_delay
