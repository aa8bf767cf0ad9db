#!/usr/bin/env python3
"""PI bench: ck0 phase table over 128 codes, INL, DNL, I/Q spacing, headroom, code-step glitch and four-phase spacing."""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from gangtrack import cputime  # noqa: E402
from gangtrack.measure import MeasureError  # noqa: E402
from gangtrack.phases import phase_edges, spacing_error, trapezoid_source  # noqa: E402

PERIOD = 250e-12
SOURCE_DELAY = 100e-12
REF_CROSS = SOURCE_DELAY + 20e-12
# ck0 lags the I crossing by about this much at code 0 (72 ps at tt). It only places
# the code changes, and the analysis checks that they landed clear of the edges.
CHAIN_DELAY = 80e-12
# The converters' AC coupling settles to 0.02 deg within five cycles of the operating point, but the
# varactors' AC-coupled gates take longer: at ss the first step (31 to 32) read 8.96 deg after five.
START_CYCLES = 8
# Maximum time steps. The bench clocks set no breakpoints, so nearly every time point sits at this
# step. At tt a table at 5 ps gave INL, DNL and quadrature error within 0.09 deg of a table at 2 ps
# with PULSE clocks, where a PULSE table at 4 ps came within 0.09 deg as well.
TABLE_STEP = 5e-12
STEP_STEP = 4e-12
CLOCK_EDGE = 40e-12
# abstol and vntol as in the lane bench, well below the mixer's currents and swings
SOLVER = "klu abstol=1e-10 vntol=1e-5"
STEP_CYCLES = 3
STEP_CODES = [31, 32, 33, 32, 31, 63, 63, 64, 63, 95, 95, 96, 95, 127, 127, 0, 127, 16, 16, 17, 16]
STEP_DEG = 360.0 / 128
CODE_TIME = PERIOD / 128
TABLE_LEAD = 80e-12
TABLE_SETTLE = 100e-12
RETIME_MARGIN = 60e-12
# A settled cycle's four spacings add up to the period within this; one-code steps came within
# 0.21 ps at the locked and crossed corners.
SETTLED_DRIFT = 0.5e-12
RDAC_CODE = 8
BUSES = ("busi", "busq")


def fail(message):
    print(f"pi bench: {message}", file=sys.stderr)
    sys.exit(1)


def decode(code):
    """Ideal unit map: Q units, I polarity negative, Q polarity negative."""
    k = code & 31
    c5 = (code >> 5) & 1
    c6 = code >> 6
    q_units = (31 - k if c5 else k) + c5
    return q_units, c6 ^ c5, c6


def gray_to_binary(gray):
    value = gray
    for shift in (1, 2, 4):
        value ^= value >> shift
    return value


def core_levels(code):
    """Steering lines of pi_mixer_core for one code, as the cell's decoder drives them."""
    gray = code ^ (code >> 1)
    column = gray_to_binary(gray & 7)
    position = gray_to_binary(gray & 31)
    levels = {}
    for k in range(7):
        levels[f"l{k}"] = int(column > k)
        levels[f"lb{k}"] = 1 - levels[f"l{k}"]
    for row in (8, 16, 24):
        levels[f"r{row}"] = int(position >= row)
        levels[f"rb{row}"] = 1 - levels[f"r{row}"]
    quadrant = code >> 5
    for name, q in (("uqip", 0), ("uqqp", 1), ("uqin", 2), ("uqqn", 3)):
        levels[name] = int(quadrant == q)

    # a bus without array units opens both of its polarity switches
    i_open, q_open = int(position != 31), int(position != 0)
    levels["polin"] = ((gray >> 5) & 1) * i_open
    levels["polip"] = (1 - ((gray >> 5) & 1)) * i_open
    levels["polqn"] = (gray >> 6) * q_open
    levels["polqp"] = (1 - (gray >> 6)) * q_open
    return levels


def bus_units(levels):
    """Array units on the I and Q buses of pi_mixer_core for these steering lines, quadrant unit left out."""
    node_on_q = {"nq": 1, "ni": 0, "n8": levels["r8"], "n16": levels["r16"], "n24": levels["r24"]}
    rows = (("nq", "n8"), ("n16", "n8"), ("n16", "n24"), ("ni", "n24"))
    on_q = 0
    for row, (upper, lower) in enumerate(rows):
        for column in range(8):
            if (row, column) == (3, 0):
                continue
            if row % 2 == 0:
                node = lower if column == 7 else (upper if levels[f"l{column}"] else lower)
            else:
                node = upper if column == 0 else (upper if levels[f"l{column - 1}"] else lower)
            on_q += node_on_q[node]
    return 31 - on_q, on_q


def core_weights(levels):
    """Signed unit weights of the I and Q pairs; ValueError where a bus with units has no single polarity."""
    weights = []
    for bus, units in zip("iq", bus_units(levels)):
        straight, crossed = levels[f"pol{bus}p"], levels[f"pol{bus}n"]
        if straight and crossed or units and not (straight or crossed):
            raise ValueError(f"bus {bus} with {units} units has polarity lines {straight} and {crossed}")
        weights.append(units * (straight - crossed) + levels[f"uq{bus}p"] - levels[f"uq{bus}n"])
    return tuple(weights)


def core_devices(text):
    """Unit sources and input pair devices of pi_mixer_core in the netlist text.

    A unit source is a device whose source is the core's vss port and whose gate is its vbn port or the
    gate of a diode to vss, the diodes left out; an input pair device is one whose gate is fed through a
    resistor from one of the four clock ports.
    Each comes as (name, drain, source), lower case.
    """
    match = re.search(r"(?ims)^\.subckt[ \t]+pi_mixer_core[ \t]+(.*?)\n(?!\+)(.*?)^\.ends\b", text)
    if not match:
        raise ValueError("no pi_mixer_core in the netlist")
    ports = match.group(1).replace("\n+", " ").lower().split()
    if not {"vbn", "vss", "ckip", "ckin", "ckqp", "ckqn"} <= set(ports):
        raise ValueError("pi_mixer_core lacks vbn, vss or a clock port")
    filtered = set()
    biased = {"vbn"}
    devices = []
    for line in match.group(2).lower().splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 3 and words[0].startswith("r"):
            if words[1] in ("ckip", "ckin", "ckqp", "ckqn"):
                filtered.add(words[2])
            elif words[2] in ("ckip", "ckin", "ckqp", "ckqn"):
                filtered.add(words[1])
        elif len(words) >= 5 and words[0].startswith("n"):
            devices.append(words[:4])
            if words[1] == words[2] and words[3] == "vss":
                biased.add(words[1])
    units = [(name, drain, source) for name, drain, gate, source in devices
             if gate in biased and gate != drain and source == "vss"]
    pairs = [(name, drain, source) for name, drain, gate, source in devices if gate in filtered]
    if not units or len(pairs) != 8:
        raise ValueError(f"pi_mixer_core has {len(units)} unit sources and {len(pairs)} input pair devices")
    return units, pairs


def tail_units(code):
    """Units that each pair tail of pi_mixer_core carries at a code, from the steering map."""
    levels = core_levels(code)
    on_bus = dict(zip("iq", bus_units(levels)))
    return {f"t{bus}{pole}": on_bus[bus] * levels[f"pol{bus}{pole}"] + levels[f"uq{bus}{pole}"]
            for bus in "iq" for pole in "pn"}


def worst_headroom(time, vds, vdsat, windows, active):
    """Least Vds less vdsat over the windows, and the device and window index where it falls.

    vds and vdsat map device names to waveforms on time; active[k] names the devices that carry current
    in window k. A window without samples or a device without waveforms is an error.
    """
    time = np.asarray(time, dtype=float)
    worst, where = None, None
    for index, ((lo, hi), names) in enumerate(zip(windows, active)):
        inside = (time >= lo) & (time <= hi)
        if not inside.any():
            raise ValueError(f"window {index} holds no time point")
        for name in names:
            if name not in vds or name not in vdsat:
                raise ValueError(f"no waveform for {name}")
            margin = np.asarray(vds[name], dtype=float)[inside] - np.asarray(vdsat[name], dtype=float)[inside]
            if not np.isfinite(margin).all():
                raise ValueError(f"{name} has a non-finite headroom")
            low = float(np.min(margin))
            if worst is None or low < worst:
                worst, where = low, (name, index)
    if worst is None:
        raise ValueError("no device was active in any window")
    return worst, where[0], where[1]


def code_steps(codes):
    """Signed code steps, wrapped to the shorter way round."""
    return [0] + [(codes[k] - codes[k - 1] + 64) % 128 - 64 for k in range(1, len(codes))]


def edge_times(codes, first, cycles):
    """Change times that keep the same distance from the ck0 edge of the outgoing code."""
    steps = code_steps(codes)
    times = [0.0, first]
    for k in range(2, len(codes) + 1):
        times.append(times[-1] + cycles * PERIOD + steps[k - 1] * CODE_TIME)
    return times


def pwl(levels, times, vdd, edge):
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points.append((times[k] - edge / 2, levels[k - 1]))
            points.append((times[k] + edge / 2, levels[k]))
    return "PWL(" + " ".join(f"{t:.5e} {v * vdd:.4f}" for t, v in points) + ")"


def rdac_deck(header, netlist, vdd, code):
    """Operating point of the rdac alone at a code."""
    bits = " ".join("vddb" if (code >> b) & 1 else "0" for b in range(4))
    return ["pi bench rdac level", f".include {header}", f".include {netlist}", f"vbias vddb 0 {vdd}",
            f"xrdac {bits} vrdac vddb 0 rdac", ".control", "op", "print v(vrdac)", ".endc", ".end"]


def rdac_level(text, vdd):
    """v(vrdac) printed by the rdac deck; ValueError unless the log holds exactly one level inside the supply."""
    found = re.findall(r"(?im)^\s*v\(vrdac\)\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} values of v(vrdac) in the rdac log")
    try:
        level = float(found[0])
    except ValueError:
        raise ValueError(f"unreadable v(vrdac) '{found[0]}' in the rdac log") from None
    if not 0.0 < level < vdd:
        raise ValueError(f"v(vrdac) of {level:g} V lies outside the supply")
    return level


def common_lines(title, header, netlist, vdd, vrdac):
    lines = [title, f".include {header}", f".include {netlist}",
             f"vpi vddpi 0 {vdd}", f"vc2c vddc 0 {vdd}", f"vbias vddb 0 {vdd}"]

    # bench I/Q clocks, 50 ohm a leg
    for name, delay in (("i", SOURCE_DELAY), ("q", SOURCE_DELAY + PERIOD / 4)):
        lines.append(trapezoid_source(f"s{name}p", f"s{name}p", 0.35, 0.65, delay, CLOCK_EDGE, PERIOD))
        lines.append(trapezoid_source(f"s{name}n", f"s{name}n", 0.65, 0.35, delay, CLOCK_EDGE, PERIOD))
        lines.append(f"Rs{name}p s{name}p ck{name}p 50")
        lines.append(f"Rs{name}n s{name}n ck{name}n 50")
    lines.append("xbias vbn vbp vddb 0 bias_gen")

    # lane load of one PI output pair, varactors at kp = 1111 with vctrl parked on vrdac
    # The rdac carries no signal here, so a source holds vrdac at the rdac's own operating point
    # and its 68 devices stay out of every time point.
    lines += [f"vrdac vrdac 0 {vrdac:.6f}", held_varactors(open(netlist).read()),
              "xvarp outp vrdac vrdac vddb vddb vddb vddb vddb 0 varactor_bank_held",
              "xvarn outn vrdac vrdac vddb vddb vddb vddb vddb 0 varactor_bank_held",
              "xc0 outp outn ck0 vddc 0 cml2cmos", "xc180 outn outp ck180 vddc 0 cml2cmos",
              "Cl0 ck0 0 2f", "Cl180 ck180 0 2f",
              # The operating point puts the self-biased cml2cmos at mid-rail, and with the code flops clocked
              # from ck0 at mid-rail the first time step failed at ff. The phases start at the rails instead.
              f".ic v(ck0)=0 v(ck180)={vdd}"]
    return lines


def held_varactors(text):
    """varactor_bank of the netlist text as varactor_bank_held, its select inverters replaced by sources.

    Every deck here holds the selects at kp = 1111, so the inverters carry no signal, and a source
    holds each kb net low as they do. Their 8 devices a bank leave every time point.
    """
    match = re.search(r"(?ims)^\.subckt[ \t]+varactor_bank[ \t]+(.*?)$(.*?)^\.ends\b", text)
    if not match:
        raise ValueError("no varactor_bank in the netlist")
    ports = match.group(1).split()
    if len(ports) != 9 or [port.lower() for port in ports[:7]] != ["node", "vctrl", "vrdac", "k0", "k1", "k2", "k3"]:
        raise ValueError(f"varactor_bank has ports {' '.join(ports)}")
    body = []
    inverters = {}
    dropped = False
    for line in match.group(2).splitlines():
        parts = line.split()
        if parts and re.fullmatch(r"(?i)nkinv[0-3][pn]", parts[0]):
            inverters[parts[0].lower()] = [net.lower() for net in parts[1:3]]
            dropped = True
            continue
        if dropped and parts and parts[0].startswith("+"):
            raise ValueError("a select inverter of varactor_bank runs on a continuation line")
        dropped = False
        body.append(line)
    wanted = {f"nkinv{bit}{kind}": [f"kb{bit}", f"k{bit}"] for bit in range(4) for kind in "pn"}
    if inverters != wanted:
        raise ValueError("varactor_bank's select inverters are not kb0 to kb3 driven from k0 to k3")
    body += [f"vkb{bit} kb{bit} {ports[8]} 0" for bit in range(4)]
    return "\n".join([".subckt varactor_bank_held " + " ".join(ports)] + body + [".ends varactor_bank_held"])


def steered_core(prefix, outp, outn, codes, times, vdd):
    """pi_mixer_core with its steering lines driven from the ideal map, one code after another."""
    names = [f"l{k}" for k in range(7)] + [f"lb{k}" for k in range(7)]
    names += ["r8", "r16", "r24", "rb8", "rb16", "rb24", "uqip", "uqin", "uqqp", "uqqn"]
    names += ["polip", "polin", "polqp", "polqn"]
    levels = {n: [] for n in names}
    for code in codes:
        wanted = core_levels(code)
        q_units, i_neg, q_neg = decode(code)
        ideal = ((32 - q_units) * (1 - 2 * i_neg), q_units * (1 - 2 * q_neg))
        try:
            weights = core_weights(wanted)
        except ValueError as error:
            fail(f"steering map at code {code}: {error}")
        if weights != ideal:
            fail(f"steering map disagrees with the ideal map at code {code}")
        for n in names:
            levels[n].append(wanted[n])
    lines = [f"v{prefix}{n} {prefix}{n} 0 {pwl(levels[n], times, vdd, 15e-12)}" for n in names]
    pins = " ".join(prefix + n for n in names)
    lines.append(f"x{prefix}pi ckip ckin ckqp ckqn {pins} vbn {outp} {outn} vddpi 0 pi_mixer_core")
    return lines


def table_deck(header, netlist, vdd, vrdac):
    codes = list(range(128))
    first = START_CYCLES * PERIOD + REF_CROSS + CHAIN_DELAY + TABLE_LEAD
    times = edge_times(codes, first, 1)
    stop = times[-1] + 20e-12
    lines = common_lines("pi phase table on the mixer core", header, netlist, vdd, vrdac)

    # The table drives the core's steering lines from the ideal map, because the decoder
    # is exercised by the step deck and the whole cell costs more a time step.
    # Each code holds for one period and is read on the first ck0 edge after its change.
    lines += steered_core("", "outp", "outn", codes, times, vdd)
    lines += ["Cw_outp outp 0 0.15f", "Cw_outn outn 0 0.15f"]

    # ck0 also clocks the mixer's retiming in the lane
    lines.append("xckr ck0 ckrb vddpi 0 pi_mixer_ckinv")
    return lines, ["v(ck0)"] + headroom_vectors(open(netlist).read().lower()), codes, times, stop


def headroom_vectors(text):
    """Drain, tail and vdssat vectors of the table deck's unit sources and pairs, after v(ck0).

    ngspice reads vdssat of the OSDI BSIM-CMG devices as an operating-point variable in the transient
    (@n.xpi.nu00[vdssat]), so no DC sweep stands in for it.
    """
    units, pairs = core_devices(text)
    nets = sorted({drain for _, drain, _ in units} | {source for _, _, source in pairs})
    for bus in BUSES:
        if not re.search(rf"(?m)^n\S*\s+{bus}\s", text):
            raise ValueError(f"pi_mixer_core has no bus {bus}")
    vectors = [f"v(xpi.{net})" for net in nets + list(BUSES)] + ["v(outp)", "v(outn)"]
    vectors += [f"@n.xpi.{name}[vdssat]" for name, _, _ in units + pairs]
    return vectors


def headroom_figures(data, vectors, text, codes, times):
    """Worst headroom (Vds less vdsat) of the unit sources and of the active pair devices in the table deck.

    Each code is judged over the last 140 ps of its hold, clear of its steering edges. A pair device is
    active at a code when its tail carries a unit; every unit source carries one at every code. The
    levels of the bus left without array units and of the other bus come back as (lowest, highest)
    means over those codes.
    """
    units, pairs = core_devices(text)
    column = {vector: 2 * index + 1 for index, vector in enumerate(vectors)}
    voltage = {net: data[:, column[f"v(xpi.{net})"]] for net in {d for _, d, _ in units} | {s for _, _, s in pairs}}
    voltage["outp"], voltage["outn"] = data[:, column["v(outp)"]], data[:, column["v(outn)"]]
    vdsat = {name: data[:, column[f"@n.xpi.{name}[vdssat]"]] for name, _, _ in units + pairs}
    windows = [(times[k + 1] - 150e-12, times[k + 1] - 10e-12) for k in range(len(codes))]
    unit_vds = {name: voltage[drain] for name, drain, _ in units}
    pair_vds = {name: voltage[drain] - voltage[source] for name, drain, source in pairs}
    loads = [tail_units(code) for code in codes]
    for _, _, source in pairs:
        if source not in loads[0]:
            fail(f"pair tail {source} is not in the steering map")
    active = [[name for name, _, source in pairs if load[source] >= 1] for load in loads]
    try:
        unit = worst_headroom(data[:, 0], unit_vds, vdsat, windows, [list(unit_vds)] * len(codes))
        pair = worst_headroom(data[:, 0], pair_vds, vdsat, windows, active)
        loaded = worst_headroom(data[:, 0], pair_vds, vdsat, windows,
                                [[name for name, _, source in pairs if load[source] >= 16] for load in loads])
    except ValueError as error:
        fail(f"headroom: {error}")
    for label, (margin, name, index) in (("unit source", unit), ("pair", pair), ("pair of 16 or more units", loaded)):
        print(f"pi bench: worst {label} headroom {margin * 1e3:.1f} mV on {name} at code {codes[index]}", file=sys.stderr)

    # the bus without array units against the other, at the codes where one is open
    open_bus, other_bus = [], []
    for k, code in enumerate(codes):
        on_bus = bus_units(core_levels(code))
        if 0 in on_bus:
            inside = (data[:, 0] >= windows[k][0]) & (data[:, 0] <= windows[k][1])
            idle, busy = ("busi", "busq") if on_bus[0] == 0 else ("busq", "busi")
            open_bus.append(np.mean(data[inside, column[f"v(xpi.{idle})"]]))
            other_bus.append(np.mean(data[inside, column[f"v(xpi.{busy})"]]))
    if not open_bus:
        fail("headroom: no code leaves a bus without array units")
    return unit[0], pair[0], loaded[0], (min(open_bus), max(open_bus)), (min(other_bus), max(other_bus))


def step_deck(header, netlist, vdd, vrdac):
    codes = STEP_CODES
    falling = (REF_CROSS + CHAIN_DELAY + PERIOD / 2 + codes[0] * CODE_TIME) % PERIOD
    times = edge_times(codes, START_CYCLES * PERIOD + falling, STEP_CYCLES)
    stop = times[-1] + PERIOD / 4 + 20e-12
    lines = common_lines("pi code steps on the whole cell", header, netlist, vdd, vrdac)

    # Codes change near ck0 falling of the outgoing code, as a logic clocked from the PI
    # clocks delivers them, so the retiming flops never see a bit move at their edge.
    for b in range(7):
        lines.append(f"vc{b} c{b} 0 {pwl([(c >> b) & 1 for c in codes], times, vdd, 20e-12)}")

    # ckr is the cell's own ck0, as in the lane
    lines.append("xpi ckip ckin ckqp ckqn c0 c1 c2 c3 c4 c5 c6 ck0 vbn outp outn vddpi 0 pi_mixer")

    # the Q mixer at the code plus 32 with the lane's loads, for the spacing of the four phases
    for b in (5, 6):
        lines.append(f"vq{b} cq{b} 0 {pwl([((c + 32) % 128 >> b) & 1 for c in codes], times, vdd, 20e-12)}")
    lines += ["xpiq ckip ckin ckqp ckqn c0 c1 c2 c3 c4 cq5 cq6 ck90 vbn outqp outqn vddpi 0 pi_mixer",
              "xvarqp outqp vrdac vrdac vddb vddb vddb vddb vddb 0 varactor_bank_held",
              "xvarqn outqn vrdac vrdac vddb vddb vddb vddb vddb 0 varactor_bank_held",
              "xc90 outqp outqn ck90 vddc 0 cml2cmos", "xc270 outqn outqp ck270 vddc 0 cml2cmos",
              "Cl90 ck90 0 2f", "Cl270 ck270 0 2f", f".ic v(ck90)=0 v(ck270)={vdd}"]
    return lines, ["vod", "v(ck0)", "v(ck180)", "v(ck90)", "v(ck270)"], codes, times, stop


def start(name, lines, vectors, stop, workdir, step):
    rundir = os.path.join(workdir, name)
    os.makedirs(rundir, exist_ok=True)
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "osdi", "bsimcmg.osdi")
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {osdi}\n")
    wave = os.path.join(rundir, f"{name}.txt")
    if os.path.exists(wave):
        os.remove(wave)
    saves = [vector for vector in vectors if vector.startswith("@")]
    lines = lines + [f".options {SOLVER}", ".control"] + (["save all " + " ".join(saves)] if saves else [])
    lines += [f"tran 0.5p {stop:.5e} 0 {step:g}",
                     "let vod = v(outp) - v(outn)",
                     f"wrdata {name}.txt " + " ".join(vectors), "rusage all", ".endc", ".end"]
    deck = os.path.join(rundir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = open(os.path.join(rundir, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=rundir, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log, rundir, stop


def run_rdac(header, netlist, vdd, workdir):
    rundir = os.path.join(workdir, "pi_rdac")
    os.makedirs(rundir, exist_ok=True)
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "osdi", "bsimcmg.osdi")
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {osdi}\n")
    deck = os.path.join(rundir, "pi_rdac.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(rdac_deck(header, netlist, vdd, RDAC_CODE)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(rundir, "pi_rdac.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)|aborted", text):
        fail("the rdac operating point failed")
    return text


def wait(job):
    name, process, log, rundir, stop = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    print(f"pi bench: {name} took {usage.ru_utime + usage.ru_stime:.1f} CPU s", file=sys.stderr)


def finish(job):
    name, process, log, rundir, stop = job
    code = process.returncode
    text = open(os.path.join(rundir, f"{name}.log")).read().lower()
    for word in ("interrupted", "timestep too small", "error", "fatal", "aborted"):
        if word in text:
            fail(f"{name}: '{word}' in its log")
    if code != 0:
        fail(f"{name} simulation failed")
    wave = os.path.join(rundir, f"{name}.txt")
    if not os.path.exists(wave):
        fail(f"{name} wrote no waveform")
    data = np.loadtxt(wave)
    if data.ndim != 2 or data[-1, 0] < 0.99 * stop:
        fail(f"{name} stopped early")
    return data


def crossings(t, v, threshold, rising):
    s = v - threshold
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def phase_of(edge, falling):
    ref = REF_CROSS + (PERIOD / 2 if falling else 0.0)
    return ((edge - ref) % PERIOD) / PERIOD * 360.0


def settled_phases(edges, codes, windows, falling, label):
    phases = []
    for code, (lo, hi) in zip(codes, windows):
        found = edges[(edges >= lo) & (edges < hi)]
        if len(found) != 1:
            fail(f"{label}: {len(found)} edges for code {code}")
        phases.append(phase_of(found[0], falling))
    return np.array(phases)


def wrap_near(value, centre):
    return centre + ((value - centre + 180.0) % 360.0 - 180.0)


def table_figures(data, codes, times, vdd):
    t, ck0 = data[:, 0], data[:, 1]
    rising = crossings(t, ck0, vdd / 2, True)
    windows = [(times[k + 1] - PERIOD, times[k + 1]) for k in range(len(codes))]
    raw = settled_phases(rising, codes, windows, False, "table")

    # Each code is read on the first edge after its change, so that edge must come late enough.
    for k in range(1, len(codes)):
        edge = rising[(rising >= windows[k][0]) & (rising < windows[k][1])][0]
        if edge - times[k] < TABLE_SETTLE:
            fail(f"table: code {codes[k]} read {(edge - times[k]) * 1e12:.0f} ps after its change")

    phases = np.degrees(np.unwrap(np.radians(raw)))
    x = np.arange(128)
    slope, offset = np.polyfit(x, phases, 1)
    if abs(slope - STEP_DEG) > 0.5:
        fail(f"phase moves {slope:.3f} deg a code")
    inl = phases - (slope * x + offset)
    steps = np.diff(np.append(phases, phases[0] + 360.0))
    if abs(np.sum(steps) - 360.0) > 1e-6:
        fail("phase table does not close over 360 deg")
    dnl = steps - STEP_DEG
    spacing = phases[(x + 32) % 128] + np.where(x + 32 >= 128, 360.0, 0.0) - phases
    for code in range(0, 128, 16):
        print(f"pi bench: code {code} ck0 at {raw[code]:.2f} deg, inl {inl[code]:+.2f}", file=sys.stderr)
    return np.max(np.abs(inl)), np.max(np.abs(dnl)), np.max(np.abs(spacing - 90.0))


def glitch_figure(data, codes, times, vdd):
    t = data[:, 0]
    steps = code_steps(codes)

    # the cell's retiming flops must see every code change well away from ck0 rising
    ck0_rising = crossings(t, data[:, 3], vdd / 2, True)
    for k in range(1, len(codes)):
        gap = np.min(np.abs(ck0_rising - times[k]))
        if gap < RETIME_MARGIN:
            fail(f"step to {codes[k]} comes {gap * 1e12:.0f} ps from a ck0 edge")

    settled = [(times[k + 1] - 0.75 * PERIOD, times[k + 1] + 0.25 * PERIOD) for k in range(len(codes))]
    worst = 0.0
    for column, threshold in ((1, 0.0), (3, vdd / 2), (5, vdd / 2)):
        for falling in (False, True):
            edges = crossings(t, data[:, column], threshold, not falling)
            phases = settled_phases(edges, codes, settled, falling, "step")
            for k in range(1, len(codes)):
                if abs(steps[k]) != 1:
                    continue
                old = phases[k - 1]
                new = wrap_near(phases[k], old)
                if abs(new - old - steps[k] * STEP_DEG) > 2 * STEP_DEG:
                    fail(f"step {codes[k - 1]} to {codes[k]} moved {new - old:.2f} deg")

                # every edge between the old code's settled edge and the new one's
                lo, hi = min(old, new), max(old, new)
                window = edges[(edges >= settled[k - 1][1]) & (edges < settled[k][0])]
                if len(window) != STEP_CYCLES - 1:
                    fail(f"step {codes[k - 1]} to {codes[k]}: {len(window)} edges in transit")
                for edge in window:
                    p = wrap_near(phase_of(edge, falling), old)
                    worst = max(worst, lo - p, p - hi)
    return worst


def worst_spacing(edges, codes, times):
    """Worst spacing error on codes reached by one step or held, its code, and the worst after a jump."""
    steps = code_steps(codes)
    worst, worst_code, after_jump = 0.0, None, None
    for k, code in enumerate(codes[:-1]):
        # the last ck0 edge of each code opens a cycle that ends before either mixer moves
        lo, hi = times[k + 1] - 0.75 * PERIOD, times[k + 1] + 0.25 * PERIOD
        try:
            result = spacing_error(edges, PERIOD, start=lo, stop=hi)
        except MeasureError as error:
            raise ValueError(f"spacing at code {code}: {error}") from None
        if result.spacings.shape[0] != 1:
            raise ValueError(f"spacing at code {code}: {result.spacings.shape[0]} cycles in its window")

        # The CDR moves the code one step an update, so a code reached by a jump is read apart. Its
        # clocks still drift by up to 2.2 ps a cycle three cycles after a 32-code jump at ss.
        if abs(steps[k]) > 1:
            after_jump = result.worst if after_jump is None else max(after_jump, result.worst)
            continue
        drift = abs(np.sum(result.spacings[0]) - PERIOD)
        if drift > SETTLED_DRIFT:
            raise ValueError(f"spacing at code {code}: its cycle is {drift * 1e12:.2f} ps off the period")
        if worst_code is None or result.worst > worst:
            worst, worst_code = result.worst, code
    if worst_code is None:
        raise ValueError("spacing: no code reached by one step or held")
    if after_jump is None:
        raise ValueError("spacing: no code reached by a jump")
    return worst, worst_code, after_jump


def spacing_figure(data, codes, times, vdd):
    """Worst spacing error of the four CMOS phases on settled codes, and after jumps."""
    t = data[:, 0]
    waves = {"ck0": data[:, 3], "ck180": data[:, 5], "ck90": data[:, 7], "ck270": data[:, 9]}
    try:
        worst, code, after_jump = worst_spacing(phase_edges(t, waves, vdd / 2), codes, times)
    except ValueError as error:
        fail(str(error))
    print(f"pi bench: worst phase spacing at code {code}", file=sys.stderr)
    return worst, after_jump


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and workdir and vdd):
        fail("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    cputime.record_at_exit(workdir, "pi")
    vdd = float(vdd)
    text = open(netlist).read().lower()
    for cell in ("bias_gen", "pi_mixer_core", "pi_mixer_ckinv", "pi_mixer", "cml2cmos", "varactor_bank", "rdac"):
        if f".subckt {cell} " not in text:
            fail(f"{cell} is not in the netlist")
    os.makedirs(workdir, exist_ok=True)
    try:
        vrdac = rdac_level(run_rdac(header, netlist, vdd, workdir), vdd)
    except ValueError as error:
        fail(str(error))

    # table and steps run side by side, one ngspice each
    try:
        table = table_deck(header, netlist, vdd, vrdac)
        steps = step_deck(header, netlist, vdd, vrdac)
    except ValueError as error:
        fail(str(error))
    lines, table_vectors, table_codes, table_times, stop = table
    table_job = start("pi_table", lines, table_vectors, stop, workdir, TABLE_STEP)
    lines, vectors, step_codes, step_times, stop = steps
    step_job = start("pi_steps", lines, vectors, stop, workdir, STEP_STEP)
    for job in (table_job, step_job):
        wait(job)
    table_data = finish(table_job)
    step_data = finish(step_job)

    inl, dnl, quad = table_figures(table_data, table_codes, table_times, vdd)
    unit_room, pair_room, loaded_room, open_bus, other_bus = headroom_figures(table_data, table_vectors, text,
                                                                             table_codes, table_times)
    glitch = glitch_figure(step_data, step_codes, step_times, vdd)
    spacing, spacing_after_jump = spacing_figure(step_data, step_codes, step_times, vdd)

    print(f"inl_deg = {inl:.3f}")
    print(f"dnl_deg = {dnl:.3f}")
    print(f"quad_error_deg = {quad:.3f}")
    print(f"step_glitch_deg = {glitch:.3f}")
    print(f"phase_spacing_error_ps = {spacing * 1e12:.3f}")
    print(f"phase_spacing_after_jump_ps = {spacing_after_jump * 1e12:.3f}")
    print(f"pi_headroom_mv = {min(unit_room, pair_room) * 1e3:.1f}")
    print(f"unit_headroom_mv = {unit_room * 1e3:.1f}")
    print(f"pair_headroom_mv = {pair_room * 1e3:.1f}")
    print(f"loaded_pair_headroom_mv = {loaded_room * 1e3:.1f}")
    print(f"open_bus_low_v = {open_bus[0]:.3f}")
    print(f"open_bus_high_v = {open_bus[1]:.3f}")
    print(f"other_bus_low_v = {other_bus[0]:.3f}")
    print(f"other_bus_high_v = {other_bus[1]:.3f}")


if __name__ == "__main__":
    main()
