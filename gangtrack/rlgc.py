"""Line parameters and closed-form model of the board and package channels."""

import dataclasses

import numpy as np
import skrf

# Each leg is an uncoupled 50-ohm line. The delay is kept short to save
# transient time, so the loss per unit delay (and the loss tangent) is that
# of a longer board trace with its bulk delay removed.
LINE_Z0 = 50.0
LINE_DELAY = 400e-12
DC_RESISTANCE = 3.0
SKIN_COEFFICIENT = 1.2023e-3
LOSS_TANGENT = 0.06

# Wideband Debye dielectric, flat loss tangent between these corners
DEBYE_LOW = 100e6
DEBYE_HIGH = 100e9
REFERENCE_FREQUENCY = 8e9

PAD_CAPACITANCE = 200e-15
COUPLING_CAPACITANCE = 100e-9
PORT_Z0 = 50.0


@dataclasses.dataclass(frozen=True)
class Line:
    dc_resistance: float
    skin_coefficient: float
    loss_tangent: float
    delay: float = LINE_DELAY
    z0: float = LINE_Z0


# The long line has 14 % more resistance and skin loss, as a longer trace, on a
# laminate of lower loss tangent, so it has the same loss at 8 GHz with more
# below and less above. It keeps the 400 ps delay, with its bulk delay removed
# as for the base line, so every bench's timing stays as it is.
LINES = {
    "base": Line(DC_RESISTANCE, SKIN_COEFFICIENT, LOSS_TANGENT),
    "long": Line(3.42, 1.3706e-3, 0.0463),
}
BASE = LINES["base"]


def external_inductance(line=BASE):
    return line.z0 * line.delay


def debye_constants(line=BASE):
    """High-frequency capacitance and Debye step of the whole leg (F)."""
    w_ref = 2 * np.pi * REFERENCE_FREQUENCY
    shape = _debye_shape(w_ref)
    reference_capacitance = line.delay / line.z0
    step = line.loss_tangent * reference_capacitance / -shape.imag
    return reference_capacitance - step * shape.real, step


def _debye_shape(w):
    w_low = 2 * np.pi * DEBYE_LOW
    w_high = 2 * np.pi * DEBYE_HIGH
    return np.log((w_high + 1j * w) / (w_low + 1j * w)) / np.log(w_high / w_low)


def dielectric_capacitance(f, line=BASE):
    """Complex capacitance of the whole leg, with a real part of delay/Z0 at 8 GHz."""
    c_inf, step = debye_constants(line)
    return c_inf + step * _debye_shape(2 * np.pi * np.asarray(f, dtype=float))


def skin_impedance(f, line=BASE):
    """Causal skin-effect impedance Rs*sqrt(f)*(1+j) of the whole leg."""
    return line.skin_coefficient * np.sqrt(np.asarray(f, dtype=float)) * (1 + 1j)


def series_impedance(f, line=BASE):
    f = np.asarray(f, dtype=float)
    return line.dc_resistance + skin_impedance(f, line) + 2j * np.pi * f * external_inductance(line)


def shunt_admittance(f, line=BASE):
    f = np.asarray(f, dtype=float)
    return 2j * np.pi * f * dielectric_capacitance(f, line)


def _frequency(f):
    return skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")


def line_network(f, line=BASE):
    """Closed-form RLGC line of one leg, 50-ohm ports."""
    f = np.asarray(f, dtype=float)
    z = series_impedance(f, line)
    y = shunt_admittance(f, line)
    w = 2 * np.pi * f
    media = skrf.media.DistributedCircuit(
        _frequency(f), z0_port=PORT_Z0,
        R=z.real, L=z.imag / w, G=y.real, C=y.imag / w)
    return media.line(1.0, "m")


def leg_network(f, cap_scale=1.0, line=BASE):
    """TX pad, series coupling capacitor, line and RX pad of one leg."""
    media = skrf.media.DefinedGammaZ0(_frequency(f), z0=PORT_Z0)
    pad = media.shunt_capacitor(PAD_CAPACITANCE * cap_scale)
    coupling = media.capacitor(COUPLING_CAPACITANCE)
    return pad ** coupling ** line_network(f, line) ** pad


def channel_network(f, cap_scale=1.0, line=BASE):
    """Four-port of both legs, ports ordered txp, txn, padp, padn."""
    leg = leg_network(f, cap_scale, line)
    s = np.zeros((len(leg.f), 4, 4), dtype=complex)
    for offset in (0, 1):
        for i in range(2):
            for j in range(2):
                s[:, 2 * i + offset, 2 * j + offset] = leg.s[:, i, j]
    return skrf.Network(frequency=leg.frequency, s=s, z0=PORT_Z0)


def sdd21(f, cap_scale=1.0, line=BASE):
    """Differential insertion gain pad to pad, 100-ohm differential ports."""
    mixed = channel_network(f, cap_scale, line)
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


def loss_db(f, cap_scale=1.0, line=BASE):
    return -20 * np.log10(np.abs(sdd21(f, cap_scale, line)))
