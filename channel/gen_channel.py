#!/usr/bin/env python3
"""Writes the RLGC ladder of a board and package channel: channel/channel.sp, or channel/channel_NAME.sp."""

import argparse
import functools
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import least_squares, nnls

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gangtrack import channels, rlgc  # noqa: E402

CHANNEL_FILE = channels.file_of("base")

# Segment delay 2 ps keeps the LC cutoff near 160 GHz, far above the 16 GHz
# band that the model uses.
SEGMENTS = 200
SKIN_BRANCHES = 5
DIELECTRIC_BRANCHES = 5
SKIN_FIT_BAND = (10e6, 50e9)
DIELECTRIC_FIT_BAND = (10e6, 40e9)
FORMAT = "%.6g"
LOSS_POINTS = [2e9, 4e9, 8e9, 16e9]


def fit_skin(line):
    """R-L branches whose series sum follows Rs*sqrt(f)*(1+j).

    Returns the branch resistances and inductances of the whole leg and the
    extra series inductance that the fit adds.
    """
    low, high = SKIN_FIT_BAND
    f = np.logspace(np.log10(low), np.log10(high), 300)
    target = rlgc.skin_impedance(f, line)
    start_corners = np.logspace(np.log10(low) + 0.3, np.log10(high) + 0.2, SKIN_BRANCHES)

    def model(p):
        corners = np.exp(p[:SKIN_BRANCHES])
        resistance = np.exp(p[SKIN_BRANCHES:2 * SKIN_BRANCHES])
        ratio = 1j * f[:, None] / corners
        inductance = p[-1] * 1e-12
        return (resistance * ratio / (1 + ratio)).sum(axis=1) + 2j * np.pi * f * inductance

    ratio = 1j * f[:, None] / start_corners
    basis = ratio / (1 + ratio)
    start_resistance, _ = nnls(np.vstack([basis.real, basis.imag]),
                               np.concatenate([target.real, target.imag]))
    start = np.concatenate([np.log(start_corners),
                            np.log(np.maximum(start_resistance, 1e-2)), [0.0]])

    def residual(p):
        error = model(p) - target
        return np.concatenate([error.real, error.imag])

    p = least_squares(residual, start, xtol=1e-13, ftol=1e-13, gtol=1e-13).x
    corners = np.exp(p[:SKIN_BRANCHES])
    resistance = np.exp(p[SKIN_BRANCHES:2 * SKIN_BRANCHES])
    return resistance, resistance / (2 * np.pi * corners), p[-1] * 1e-12


def fit_dielectric(line):
    """Series R-C branches across the shunt C that follow the Debye dielectric.

    Returns the high-frequency capacitance and the branch capacitances and
    resistances of the whole leg.
    """
    c_inf, _ = rlgc.debye_constants(line)
    low, high = DIELECTRIC_FIT_BAND
    f = np.logspace(np.log10(low), np.log10(high), 300)
    target = 2j * np.pi * f * (rlgc.dielectric_capacitance(f, line) - c_inf)
    weight = np.sqrt(f / 1e9) / np.abs(target)

    # Start from fixed corners, one per Debye interval, then move them.
    edges = np.logspace(np.log10(rlgc.DEBYE_LOW), np.log10(rlgc.DEBYE_HIGH),
                        DIELECTRIC_BRANCHES + 1)
    start_corners = np.sqrt(edges[:-1] * edges[1:])
    basis = 2j * np.pi * f[:, None] / (1 + 1j * f[:, None] / start_corners) * weight[:, None]
    start_capacitance, _ = nnls(np.vstack([basis.real, basis.imag]),
                                np.concatenate([(target * weight).real, (target * weight).imag]))
    start = np.concatenate([np.log(start_corners),
                            np.log(np.maximum(start_capacitance, 1e-16))])

    def residual(p):
        corners = np.exp(p[:DIELECTRIC_BRANCHES])
        capacitance = np.exp(p[DIELECTRIC_BRANCHES:])
        model = (2j * np.pi * f[:, None] * capacitance / (1 + 1j * f[:, None] / corners)).sum(axis=1)
        error = (model - target) * weight
        return np.concatenate([error.real, error.imag])

    p = least_squares(residual, start, xtol=1e-13, ftol=1e-13, gtol=1e-13).x
    corners = np.exp(p[:DIELECTRIC_BRANCHES])
    capacitance = np.exp(p[DIELECTRIC_BRANCHES:])
    return c_inf, capacitance, 1 / (2 * np.pi * corners * capacitance)


@functools.lru_cache(maxsize=None)
def segment_values(name="base"):
    """Per-segment element values of one leg.

    Each branch sits on every fifth segment only, scaled up fivefold, so a
    segment carries one skin branch and one dielectric branch. The DC
    resistance rides with the first skin branch. The period of 10 ps puts its
    stop band near 50 GHz, well clear of the band we use.
    """
    line = rlgc.LINES[name]
    skin_r, skin_l, extra_l = fit_skin(line)
    c_inf, diel_c, diel_r = fit_dielectric(line)
    n = SEGMENTS
    series = []
    for i in range(n):
        k = i % SKIN_BRANCHES
        share = n // SKIN_BRANCHES
        series.append({
            "l": (rlgc.external_inductance(line) + extra_l) / n,
            "rdc": line.dc_resistance / share if k == 0 else 0.0,
            "rs": skin_r[k] / share,
            "ls": skin_l[k] / share,
        })

    # Interior nodes 1..n-1 carry full shunts, the two end nodes half a C
    # and no dielectric branch.
    counts = np.zeros(DIELECTRIC_BRANCHES)
    for j in range(1, n):
        counts[(j - 1) % DIELECTRIC_BRANCHES] += 1
    shunt = []
    for j in range(n + 1):
        if j in (0, n):
            shunt.append({"c": c_inf / n / 2, "cd": 0.0, "rd": 0.0})
            continue
        k = (j - 1) % DIELECTRIC_BRANCHES
        shunt.append({"c": c_inf / n, "cd": diel_c[k] / counts[k], "rd": diel_r[k] * counts[k]})
    return series, shunt


def _value(x):
    return FORMAT % x


def leg_lines(leg, first, last, name="base"):
    series, shunt = segment_values(name)
    n = len(series)
    node = [first] + ["%s%d" % (leg, j) for j in range(1, n)] + [last]
    lines = []
    for i, s in enumerate(series):
        a, b = node[i], node[i + 1]
        mid = "%s%da" % (leg, i)
        lines.append("L%s%d %s %s %s" % (leg, i, a, mid, _value(s["l"])))
        if s["rdc"]:
            dc = "%s%db" % (leg, i)
            lines.append("Rdc%s%d %s %s %s" % (leg, i, mid, dc, _value(s["rdc"])))
            mid = dc
        lines.append("Rsk%s%d %s %s %s" % (leg, i, mid, b, _value(s["rs"])))
        lines.append("Lsk%s%d %s %s %s" % (leg, i, mid, b, _value(s["ls"])))
    for j, s in enumerate(shunt):
        lines.append("C%s%d %s 0 %s" % (leg, j, node[j], _value(s["c"])))
        if s["cd"]:
            inner = "%s%dg" % (leg, j)
            lines.append("Rdi%s%d %s %s %s" % (leg, j, node[j], inner, _value(s["rd"])))
            lines.append("Cdi%s%d %s 0 %s" % (leg, j, inner, _value(s["cd"])))
    return lines


def command(name):
    return "channel/gen_channel.py" + ("" if name == "base" else " --channel %s" % name)


def netlist(name="base"):
    line = rlgc.LINES[name]
    loss = ladder_loss_db(np.array([8e9]), name)[0]
    pad_value = "%gf" % (rlgc.PAD_CAPACITANCE * 1e15)
    out = [
        "* Generated by %s; do not edit by hand, run the generator." % command(name),
        "* Board and package channel, two uncoupled 50-ohm legs of %d segments, %.0f ps delay."
        % (SEGMENTS, line.delay * 1e12),
    ]
    if name != "base":
        out.append("* Line %s: %g ohm DC, skin %g ohm/sqrt(Hz), loss tangent %g at 8 GHz."
                   % (name, line.dc_resistance, line.skin_coefficient, line.loss_tangent))
    out += [
        "* Loss at 8 GHz pad to pad, 100-ohm ports, pads included: %.3f dB." % loss,
        "* The pad capacitors belong to the dies and follow cap_scale, which the deck",
        "* defines. The line and the coupling capacitors are board parts and do not scale.",
        "* Each coupling capacitor sits between the TX pad and the line.",
        ".subckt channel txp txn padp padn",
    ]
    for leg, tx, pad in (("p", "txp", "padp"), ("n", "txn", "padn")):
        start = "%s0" % leg
        out.append("")
        out.append("* leg %s" % leg)
        out.append("Cpad_%s %s 0 '%s*cap_scale'" % (tx, tx, pad_value))
        out.append("Cac_%s %s %s %s" % (leg, tx, start, _value(rlgc.COUPLING_CAPACITANCE)))
        out.extend(leg_lines(leg, start, pad, name))
        out.append("Cpad_%s %s 0 '%s*cap_scale'" % (pad, pad, pad_value))
    out.append(".ends channel")
    return "\n".join(out) + "\n"


def _multiply(a, b):
    return np.einsum("ijf,jkf->ikf", a, b)


def _series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def _shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def ladder_sdd21(f, cap_scale=1.0, name="base"):
    """S21 of one leg of the ladder (equal to Sdd21 of the uncoupled pair)."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    series, shunt = segment_values(name)
    pad = _shunt(s * rlgc.PAD_CAPACITANCE * cap_scale)
    m = _multiply(pad, _series(1 / (s * rlgc.COUPLING_CAPACITANCE)))
    for j, sh in enumerate(shunt):
        y = s * sh["c"]
        if sh["cd"]:
            y = y + 1 / (sh["rd"] + 1 / (s * sh["cd"]))
        m = _multiply(m, _shunt(y))
        if j < len(series):
            se = series[j]
            z = s * se["l"] + se["rdc"] + se["rs"] * s * se["ls"] / (se["rs"] + s * se["ls"])
            m = _multiply(m, _series(z))
    m = _multiply(m, pad)
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    z0 = rlgc.PORT_Z0
    return 2 / (a + b / z0 + c * z0 + d)


def ladder_loss_db(f, name="base"):
    return -20 * np.log10(np.abs(ladder_sdd21(f, name=name)))


AC_DECK = """channel ladder AC
.param cap_scale={cap_scale}
.include {channel}
Vp sp 0 dc 0 ac 1
Vn sn 0 dc 0 ac -1
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn padp padn channel
Rlp padp 0 50
Rln padn 0 50
.ac lin {points} {start} {stop}
.control
run
let sdd21 = v(padp) - v(padn)
wrdata {out} sdd21
.endc
.end
"""


def run_ngspice_ac(f_start, f_stop, points, workdir, channel=CHANNEL_FILE, cap_scale=1.0):
    """AC run of the ladder with 50-ohm sources and loads on each leg.

    The legs are driven with +1 and -1, so v(padp) - v(padn) is Sdd21.
    Raises RuntimeError when ngspice is missing or its run fails.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    out = workdir / "sdd21.txt"
    if out.exists():
        out.unlink()
    deck = workdir / "ac.sp"
    deck.write_text(AC_DECK.format(cap_scale=cap_scale, channel=pathlib.Path(channel).resolve(),
                                   points=points, start=f_start, stop=f_stop, out=out.name))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                         capture_output=True, text=True, timeout=300)
    (workdir / "ac.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not out.exists():
        raise RuntimeError("ngspice AC run failed, see %s" % (workdir / "ac.log"))
    data = np.loadtxt(out)
    if data.ndim != 2 or data.shape[0] != points:
        raise RuntimeError("ngspice AC run gave %s rows, expected %d" % (data.shape, points))
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax, shape) = plt.subplots(2, 1, figsize=(6, 5.4), dpi=90, sharex=True,
                                    gridspec_kw={"height_ratios": [3, 2]})
    losses, runs = {}, {}
    for name, colour, lift in (("base", "C0", 4), ("long", "C1", -6)):
        with tempfile.TemporaryDirectory(prefix="channel_ac_") as workdir:
            f, s = run_ngspice_ac(10e6, 20e9, 2000, workdir, channel=channels.file_of(name))
        closed = rlgc.sdd21(f, line=rlgc.LINES[name])
        runs[name] = (20 * np.log10(np.abs(s)), 20 * np.log10(np.abs(closed)))
        losses[name] = -20 * np.log10(np.abs(np.interp(LOSS_POINTS, f, np.abs(s))))
        label = channels.file_of(name).name
        ax.plot(f / 1e9, runs[name][0], color=colour, label="%s, ngspice AC" % label)
        ax.plot(f / 1e9, runs[name][1], "--", color=colour, alpha=0.7,
                label="%s, closed-form line" % name)
        at_8g = losses[name][LOSS_POINTS.index(8e9)]
        ax.annotate("%s %.2f dB at 8 GHz" % (name, at_8g), (8, -at_8g),
                    xytext=(1, -at_8g - 9 + lift), color=colour)
    ax.plot([8], [-losses["base"][LOSS_POINTS.index(8e9)]], "o", color="k")
    shape.plot(f / 1e9, runs["long"][0] - runs["base"][0], color="C1", label="ladders, ngspice AC")
    shape.plot(f / 1e9, runs["long"][1] - runs["base"][1], "--", color="C1", alpha=0.7,
               label="closed-form lines")
    shape.axhline(0, color="k", linewidth=0.8)
    shape.set_ylabel("|Sdd21| long - base (dB)", fontsize=8)
    shape.legend(fontsize=7)
    shape.grid(True, alpha=0.4)
    shape.set_xlim(0, 20)
    shape.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Sdd21| (dB)")
    ax.set_title("channels pad to pad, 100-ohm ports, from channel/gen_channel.py --plot %s"
                 % path, fontsize=8)
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return losses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", default="base", choices=sorted(rlgc.LINES),
                        help="line constants of gangtrack/rlgc.py to build the ladder from")
    parser.add_argument("--stdout", action="store_true", help="print the netlist only")
    parser.add_argument("--plot", metavar="PNG",
                        help="also run ngspice AC on every committed ladder and plot |Sdd21|")
    args = parser.parse_args()
    text = netlist(args.channel)
    if args.stdout:
        sys.stdout.write(text)
        return 0
    target = channels.file_of(args.channel)
    target.write_text(text)
    elements = sum(1 for line in text.splitlines() if line[:1] and line[0] in "RLC")
    print("wrote %s: %d elements, ladder loss %.3f dB at 8 GHz, closed form %.3f dB"
          % (target.relative_to(ROOT), elements, ladder_loss_db(np.array([8e9]), args.channel)[0],
             rlgc.loss_db([8e9], line=rlgc.LINES[args.channel])[0]))
    if args.plot:
        losses = plot(args.plot)
        print("wrote %s" % args.plot)
        for name, values in losses.items():
            closed = rlgc.loss_db(LOSS_POINTS, line=rlgc.LINES[name])
            for label, row in (("ngspice AC", values), ("closed form", closed)):
                print("%s %s loss: %s" % (channels.file_of(name).relative_to(ROOT), label, ", ".join(
                    "%.3f dB at %g GHz" % (value, point / 1e9) for value, point in zip(row, LOSS_POINTS))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
