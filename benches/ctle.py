#!/usr/bin/env python3
"""CTLE bench: small-signal response of both stages loaded by four summers, and their tail headroom over PRBS7."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from gangtrack import cputime, headroom, prbs, rlgc, txsource, waves  # noqa: E402
from gangtrack.measure import MeasureError  # noqa: E402
from model import spice  # noqa: E402

ROOT = spice.ROOT
UI = 62.5e-12
LAUNCH = 100e-12
# bits sent before the measured PRBS7 period, so that the channel's long tail has filled in
LEAD_BITS = 24
STEP = 2e-12
SOLVER = "method=gear"
# devices by group, each with its drain and source nets
GROUPS = {
    "tail1": {"xctle1.n3": ("xctle1.sp", "xctle1.degp"), "xctle1.n4": ("xctle1.sn", "xctle1.degn")},
    "tail2": {"xctle2.n3": ("xctle2.sp", "xctle2.degp"), "xctle2.n4": ("xctle2.sn", "xctle2.degn")},
    "pair1": {"xctle1.n1": ("mid1n", "xctle1.sp"), "xctle1.n2": ("mid1p", "xctle1.sn")},
    "pair2": {"xctle2.n1": ("ctlen", "xctle2.sp"), "xctle2.n2": ("ctlep", "xctle2.sn")},
}
AC_FIGURES = ("out_cm_v", "mid_cm_v", "vcm_v", "ctle_power_mw", "bias_power_mw", "tail1_vds_mv", "tail2_vds_mv",
              "tail1_vdsat_mv", "tail2_vdsat_mv", "dc_gain_db", "gain_8g_db", "gain_max_db", "peaking_db",
              "bandwidth_hz", "zout_low_db", "out_pole_hz")
FIGURE = re.compile(r"^figure (\w+) = (\S+)\s*$", re.M)


def fail(message):
    print(f"ctle bench: {message}", file=sys.stderr)
    sys.exit(1)


def load_lines():
    """Both stages after rx_term, loaded by four summers held at the start of their windows."""
    lines = ["vctle supply vddctle 0", "vsum supply vddsum 0", "vcal cal 0 0",
             "xbias vbn vbp supply 0 bias_gen", "xterm padp padn cal supply 0 rx_term",
             "xctle1 padp padn vbn mid1p mid1n vddctle 0 ctle_stage",
             "xctle2 mid1p mid1n vbn ctlep ctlen vddctle 0 ctle_stage",
             "croutep ctlep 0 '1f*cap_scale*wire_scale'", "crouten ctlen 0 '1f*cap_scale*wire_scale'"]
    # integrate on, precharge on, tap off, so that each input pair is biased as in operation
    lines += [f"xsum{way} ctlep ctlen 0 0 vddsum 0 0 vbn 0 s{way}p s{way}n vddsum 0 summer" for way in range(4)]
    return lines


def echo(name, expression=None):
    return f'echo "figure {name} = $&{expression or name}"'


def ac_deck(corner):
    lines = ["ctle small-signal response", f".include {corner.header}", f".include {corner.netlist}",
             f"vsup supply 0 {corner.vdd}"]
    lines += load_lines()
    # differential source, 50 ohm a leg, coupled as at the transmitter
    lines += ["vsrcp srcp 0 dc 0 ac 0.5", "vsrcn srcn 0 dc 0 ac -0.5",
              "rsrcp srcp txp '50*res_scale'", "rsrcn srcn txn '50*res_scale'",
              "ccplp txp padp 100n", "ccpln txn padn 100n",
              "cesdp padp 0 '200f*cap_scale'", "cesdn padn 0 '200f*cap_scale'"]
    # output pole probe, off in the main run
    lines += ["iprobep 0 ctlep dc 0 ac 0", "iproben 0 ctlen dc 0 ac 0"]
    lines += [".control", "op",
              "let out_cm_v = (v(ctlep) + v(ctlen))/2", "let mid_cm_v = (v(mid1p) + v(mid1n))/2",
              "let vcm_v = v(xterm.vcm)", "let ctle_power_mw = 1e3 * i(vctle) * v(supply)",
              "let bias_power_mw = -1e3 * (i(vsup) + i(vctle) + i(vsum)) * v(supply)",
              "let tail1_vds_mv = 1e3 * (v(xctle1.sp) - v(xctle1.degp))",
              "let tail2_vds_mv = 1e3 * (v(xctle2.sp) - v(xctle2.degp))",
              "let tail1_vdsat_mv = 1e3 * @n.xctle1.n3[vdssat]",
              "let tail2_vdsat_mv = 1e3 * @n.xctle2.n3[vdssat]"]
    lines += [echo(name) for name in AC_FIGURES[:9]]
    lines += ["ac dec 50 1meg 100g",
              "let gain = db(v(ctlep, ctlen) / v(padp, padn))",
              "meas ac dc_gain_db find gain at=10meg",
              "meas ac gain_8g_db find gain at=8g",
              "meas ac gain_max_db max gain",
              "let peaking_db = gain_8g_db - dc_gain_db",
              "let above_max = gain - gain_max_db + 3",
              "meas ac bandwidth_hz when above_max=0 fall=last"]
    lines += [echo(name) for name in ("dc_gain_db", "gain_8g_db", "gain_max_db", "peaking_db", "bandwidth_hz")]
    # output pole: differential current into the stage 2 outputs, source quiet
    lines += ["alter vsrcp acmag=0", "alter vsrcn acmag=0", "alter iprobep acmag=1", "alter iproben acmag=-1",
              "ac dec 50 100meg 500g",
              "let zout = db(v(ctlep, ctlen))",
              "meas ac zout_low_db find zout at=100meg",
              "let below_low = zout - zout_low_db + 3",
              "meas ac out_pole_hz when below_low=0 fall=1"]
    lines += [echo(name) for name in ("zout_low_db", "out_pole_hz")]
    return lines + [".endc", ".end"]


def read_figures(path, names):
    """Every named figure from the deck's echo lines; one missing or unreadable fails the bench."""
    found = {}
    for name, value in FIGURE.findall(path.read_text(errors="replace")):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path.name}: {name} reads {value!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path.name}: no figure for {', '.join(missing)}")
    return {name: found[name] for name in names}


def device_vectors():
    vectors = {}
    for devices in GROUPS.values():
        for device, (drain, source) in devices.items():
            vectors[device] = (f"v({drain})", f"v({source})", f"@n.{device}[vdssat]",
                               f"@n.{device}[ids]")
    return vectors


def prbs_deck(corner, bits, stop):
    lines = ["ctle tails over PRBS7 through the channel", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'channel' / 'channel.sp'}", f"vsup supply 0 {corner.vdd}"]
    # The channel's coupling capacitors take up the difference between the TX and pad common modes at the
    # operating point, so the TX's own common mode does not matter.
    lines += txsource.pwl_sources(bits, start=LAUNCH, breakpoints=False)
    lines += ["xch txp txn padp padn channel"] + load_lines()
    # ngspice reads BSIM-CMG's saturation voltage (vdssat) of the OSDI devices as an operating-point
    # variable at every time point, so no separate DC sweep is needed.
    saved = ["v(padp)", "v(padn)", "v(ctlep)", "v(ctlen)"]
    for vectors in device_vectors().values():
        saved += [vector for vector in vectors if vector not in saved]
    lines += [f".options {SOLVER}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(saved), f"tran 1p {stop:.5e} 0 {STEP:g}",
              "wrdata prbs.dat " + " ".join(saved), ".endc", ".end"]
    return lines, saved


def headroom_figures(data, start, stop):
    figures = {}
    tails = {}
    vectors = device_vectors()
    for group, devices in GROUPS.items():
        results = {}
        for device in devices:
            drain, source, vdsat, _ = vectors[device]
            results[device] = headroom.headroom(data.time, data[drain] - data[source], data[vdsat], start, stop)
        _, worst = headroom.worst(results)
        figures[f"{group}_headroom_mv"] = 1e3 * worst.worst_v
        figures[f"{group}_below_vdsat_pct"] = 100 * max(result.below_fraction for result in results.values())
        if group.startswith("tail"):
            tails.update(results)
    _, worst = headroom.worst(tails)
    figures["tail_headroom_mv"] = 1e3 * worst.worst_v
    dips = [headroom.current_dip(data.time, data[vectors[device][3]], start, stop) for device in tails]
    figures["tail_current_min_pct"] = 100 * min(dips)
    return figures


def main():
    try:
        corner = spice.Corner.from_signoff()
    except spice.SimulationError as error:
        fail(str(error))
    cputime.record_at_exit(corner.folder, "ctle")
    corner.folder.mkdir(parents=True, exist_ok=True)

    # one full PRBS7 period, measured once the first bits have reached the pads
    bits = prbs.prbs7(LEAD_BITS + prbs.PERIOD)
    start = LAUNCH + rlgc.LINE_DELAY + LEAD_BITS * UI
    stop = start + prbs.PERIOD * UI
    try:
        spice.run(corner.folder, "ac", ac_deck(corner))
        figures = read_figures(corner.folder / "ac.log", AC_FIGURES)
        lines, saved = prbs_deck(corner, bits, stop)
        spice.run(corner.folder, "prbs", lines)
        data = waves.read_wrdata(corner.folder / "prbs.dat", saved)
        figures.update(headroom_figures(data, start, stop))
        output = data["v(ctlep)"] - data["v(ctlen)"]
        inside = (data.time >= start) & (data.time <= stop)
        figures["out_swing_mvppd"] = 1e3 * float(output[inside].max() - output[inside].min())
    except (spice.SimulationError, MeasureError, waves.WaveError) as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
