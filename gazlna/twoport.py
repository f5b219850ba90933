# ----------------------------------------------------------------------------
# twoport.py: input match and stability from S-parameters
# ----------------------------------------------------------------------------

import numpy as np
import skrf as rf

from gazlna import MeasurementError
from gazlna.noise import at_frequency

BAND_LOW   = 2.40e9          # Hz
BAND_HIGH  = 2.48e9          # Hz
EDGE_SLACK = 1e-9            # relative, so swept band edges count as inside


# ---------------------------------------------------------------- network

def network(freqs, s11, s12, s21, s22, z0=50.0):
    """A two-port skrf Network from the four S-parameter vectors, sorted by frequency."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    s = np.empty((freqs.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    order = np.argsort(freqs, kind="stable")
    freqs, s = freqs[order], s[order]
    if freqs.size == 0 or not np.all(np.isfinite(s)):
        raise MeasurementError("S-parameters are empty or not finite")
    return rf.Network(frequency=rf.Frequency.from_f(freqs, unit="Hz"), s=s, z0=z0)


def gamma_in_open(ntw):
    """Input reflection with port 2 open: S11 + S12 S21 / (1 - S22)."""
    gamma = ntw.s11 + ntw.s12 * ntw.s21 / (1 - ntw.s22)
    return gamma.s[:, 0, 0]


def rollett_k(ntw):
    return ntw.stability


def delta(ntw):
    s = ntw.s
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


# ---------------------------------------------------------------- worst picks

def pick(values, freqs, largest):
    """(value, frequency) of the largest or least value; first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no points to pick from")
    if np.any(np.isnan(values)):
        raise MeasurementError("a value to pick from is not a number")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), float(np.asarray(freqs)[index])


def worst_s11_db(ntw, low=BAND_LOW, high=BAND_HIGH):
    """Largest |Gamma_in| (port 2 open) in dB over [low, high], edges included."""
    freqs  = ntw.f
    inside = (freqs >= low * (1 - EDGE_SLACK)) & (freqs <= high * (1 + EDGE_SLACK))
    if not np.any(inside):
        raise MeasurementError(
            f"the sweep holds no point from {low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    magnitude = np.abs(gamma_in_open(ntw))[inside]
    with np.errstate(divide="ignore"):
        return pick(20.0 * np.log10(magnitude), freqs[inside], largest=True)


def least_k(ntw):
    return pick(rollett_k(ntw), ntw.f, largest=False)


def largest_delta(ntw):
    return pick(np.abs(delta(ntw)), ntw.f, largest=True)


def delta_at_lowest(ntw):
    index = int(np.argmin(ntw.f))
    return float(np.abs(delta(ntw))[index]), float(ntw.f[index])


def real_zin_at(ntw, frequency, z0=50.0, tolerance=1e-6):
    """Re(Zin) at one frequency of the sweep, from Gamma_in with port 2 open."""
    index = at_frequency(ntw.f, frequency, "S-parameter sweep", tolerance)
    gamma = gamma_in_open(ntw)[index]
    return float(np.real(z0 * (1 + gamma) / (1 - gamma)))


def s21_db_at(ntw, frequency, tolerance=1e-6):
    """|S21| in dB at one frequency of the sweep."""
    index = at_frequency(ntw.f, frequency, "S-parameter sweep", tolerance)
    with np.errstate(divide="ignore"):
        return float(20.0 * np.log10(np.abs(ntw.s[index, 1, 0])))
