# ----------------------------------------------------------------------------
# model.py: block-cascade model of gain, noise figure and IIP3
# ----------------------------------------------------------------------------

import numpy as np
import skrf as rf

from gazlna import MeasurementError

BOLTZMANN = 1.380649e-23      # J/K
T0        = 290.0             # K
RS        = 50.0              # ohm


# ---------------------------------------------------------------- blocks

def abcd_from_y(y):
    """ABCD matrices of two-ports given by their Y matrices, shape (n, 2, 2)."""
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    if np.any(y21 == 0):
        raise MeasurementError("a block has no forward transfer (Y21 = 0)")
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22, -np.ones_like(y21)], -1),
                     np.stack([-det, -y11], -1)], -2) / y21[:, None, None]


def chain_noise(y, cy):
    """Chain (ABCD) noise correlation matrix from the short-circuit one.

    C_A = T C_Y T^H with T = [[0, B], [1, D]], both one-sided in A^2/Hz and
    V^2/Hz. ngspice's .sp gives C_Y at the circuit's own temperature, which
    is the physical noise, so no reference temperature enters here; T0 only
    enters as the source's temperature in the noise figure.
    """
    abcd = abcd_from_y(y)
    t = np.zeros_like(abcd)
    t[:, 0, 1] = abcd[:, 0, 1]
    t[:, 1, 0] = 1.0
    t[:, 1, 1] = abcd[:, 1, 1]
    return t @ cy @ np.conj(np.swapaxes(t, 1, 2))


def block(freqs, s, cy, name, z0=RS):
    """A noisy skrf two-port from S-parameters and the C_Y of one block."""
    freqs = np.asarray(freqs, dtype=float)
    s, cy = np.asarray(s, dtype=complex), np.asarray(cy, dtype=complex)
    if s.shape != (freqs.size, 2, 2) or cy.shape != s.shape:
        raise MeasurementError(f"block {name}: S and C_Y must be ({freqs.size}, 2, 2)")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(cy))):
        raise MeasurementError(f"block {name}: S or C_Y is not finite")
    frequency = rf.Frequency.from_f(freqs, unit="Hz")
    network = rf.Network(frequency=frequency, s=s, z0=z0, name=name)
    network.noise = chain_noise(network.y, cy)
    network.noise_freq = frequency
    return network


# ---------------------------------------------------------------- cascade

def cascade(blocks):
    """The amplifier: its blocks in signal order, port 2 of each on port 1 of the next.

    Leaves out any coupling between blocks other than at the cut nets; a
    wiring capacitor across a cut is split to vss at both ends.
    """
    total = blocks[0]
    for following in blocks[1:]:
        total = total ** following
    return total


def noise_figure_db(network, zs=RS):
    """NF for a source zs at T0: F = Fmin + Rn / Gs |Ys - Yopt|^2."""
    return 10.0 * np.log10(np.real(network.nf(zs)))


def voltage_gain(network):
    """V2 / V1 with port 2 open, so the load is what the last block holds: 1 / A."""
    return 1.0 / network.a[:, 0, 0]


def voltage_gain_db(network):
    return 20.0 * np.log10(np.abs(voltage_gain(network)))


def input_impedance_open(network):
    """Z1 with port 2 open: A / C."""
    return network.a[:, 0, 0] / network.a[:, 1, 0]


# ---------------------------------------------------------------- input drive

def gate_drive(first, rest, h_in, h_d1, zs=RS):
    """vgs of M1 per volt of source EMF, vgs / Vs.

    By superposition vgs = h_in V1 + h_d1 V2 inside the first block, with
    h_in and h_d1 its responses to 1 V at each port while the other is
    shorted. V1 and V2 follow from the block's Y matrix, the source zs and
    the load Y_L = 1 / Z1 of the rest of the cascade with its port 2 open:
        0  = Y21 V1 + (Y22 + Y_L) V2
        V1 = Vs / (1 + zs (Y11 - Y12 Y21 / (Y22 + Y_L)))
    """
    y = first.y
    y_load = 1.0 / input_impedance_open(rest)
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    v1 = 1.0 / (1.0 + zs * (y11 - y12 * y21 / (y22 + y_load)))
    v2 = -y21 * v1 / (y22 + y_load)
    return h_in * v1 + h_d1 * v2


# ---------------------------------------------------------------- distortion

def taylor(vgs, ids, bias, span, order=5):
    """gm, gm2, gm3 of ids = I0 + gm v + gm2 v^2 + gm3 v^3 + ... about bias.

    A least-squares polynomial over bias +- span of a DC sweep, so that the
    third coefficient does not come from differences of nearly equal
    currents.
    """
    vgs, ids = np.asarray(vgs, dtype=float), np.asarray(ids, dtype=float)
    inside = np.abs(vgs - bias) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 3 * order:
        raise MeasurementError(f"DC sweep holds {np.count_nonzero(inside)} points within "
                               f"{span * 1e3:.4g} mV of the bias, need {3 * order}")
    scale = span
    coef = np.polynomial.polynomial.polyfit((vgs[inside] - bias) / scale, ids[inside], order)
    return coef[1] / scale, coef[2] / scale ** 2, coef[3] / scale ** 3


def iip3_gate_v(gm, gm3):
    """Amplitude at the gate, per tone, where IM3 meets the fundamental: sqrt(4/3 |gm / gm3|).

    Leaves out the feedback of Ls, which lowers the vgs swing for a given
    drive, the gm2 products that Ls returns to the gate, the nonlinear
    output conductance of M1 and the cascode and load, which the transistor
    two-tone includes.
    """
    if gm3 == 0:
        raise MeasurementError("gm3 of M1 is zero, so its IIP3 is unbounded")
    return np.sqrt(4.0 / 3.0 * abs(gm / gm3))


def available_dbm(emf, rs=RS):
    """Available power of an EMF amplitude behind rs: Vs^2 / (8 rs)."""
    return 10.0 * np.log10(np.asarray(emf) ** 2 / (8.0 * rs) / 1e-3)


def iip3_dbm(gm, gm3, drive, rs=RS):
    """Input IIP3 in available power: the gate amplitude over |vgs / Vs|."""
    return float(available_dbm(iip3_gate_v(gm, gm3) / abs(drive), rs))


def tone_gate_amplitude(levels_dbm, drive, rs=RS):
    emf = np.sqrt(8.0 * rs * 1e-3 * 10.0 ** (np.asarray(levels_dbm, dtype=float) / 10.0))
    return abs(drive) * emf


def one_tone(levels_dbm, gm, gm3, drive, transfer, rs=RS):
    """Fundamental at the output for one tone: drain current gm A + 3/4 gm3 A^3."""
    a = tone_gate_amplitude(levels_dbm, drive, rs)
    return abs(transfer) * np.abs(gm * a + 3.0 / 4.0 * gm3 * a ** 3)


def two_tone(levels_dbm, gm, gm3, drive, transfer, rs=RS):
    """Fundamental and IM3 amplitude at the output for two equal tones.

    Each tone of EMF Vs gives vgs = |drive| Vs at the gate. The drain current
    at each tone is gm A + 9/4 gm3 A^3 and at 2 f1 - f2 it is 3/4 gm3 A^3,
    and transfer is the output volts per ampere of drain current (gain over
    gm drive). Same omissions as iip3_gate_v.
    """
    a = tone_gate_amplitude(levels_dbm, drive, rs)
    fundamental = abs(transfer) * np.abs(gm * a + 9.0 / 4.0 * gm3 * a ** 3)
    im3 = abs(transfer) * 3.0 / 4.0 * abs(gm3) * a ** 3
    return fundamental, im3
