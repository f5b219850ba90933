# ----------------------------------------------------------------------------
# spectrum.py: tones, gain, two-tone IIP3 and waveform figures
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from gazlna import MeasurementError

RS_SOURCE         = 50.0     # ohm, two-tone source
POINTS_PER_PERIOD = 32       # least, for the highest frequency asked
CYCLE_TOLERANCE   = 1e-6     # relative, whole cycles in the window


# ---------------------------------------------------------------- window checks

def clean_time(time, values):
    """Time and values as float arrays with repeated time points dropped."""
    time   = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("waveform and time differ in length or hold under two points")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError("time points are not in increasing order")
    keep = np.concatenate(([True], step > 0))
    return time[keep], values[keep]


def check_window(time, t0, t1):
    if not t1 > t0:
        raise MeasurementError(f"window {t0:.6g} to {t1:.6g} s is empty")
    slack = 1e-9 * (t1 - t0)
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasurementError(
            f"window {t0:.6g} to {t1:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")


def check_cycles(freqs, t0, t1):
    for freq in freqs:
        cycles = freq * (t1 - t0)
        if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE * cycles:
            raise MeasurementError(
                f"window {t0:.6g} to {t1:.6g} s holds {cycles:.6f} cycles of "
                f"{freq:.6g} Hz, not a whole number")


# ---------------------------------------------------------------- single-bin DFT

def phasors(time, values, freqs, t0, t1, points_per_period=POINTS_PER_PERIOD):
    """Complex peak amplitudes at freqs over [t0, t1].

    The ngspice time points are uneven, so the waveform is put on a uniform
    grid by a cubic spline first. A spline is used rather than straight lines
    because the step control follows the two-tone envelope, and the straight
    line error would then land on the IM3 frequencies.
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    time, values = clean_time(time, values)
    check_window(time, t0, t1)
    check_cycles(freqs, t0, t1)

    count = int(np.ceil(points_per_period * freqs.max() * (t1 - t0)))
    grid  = t0 + (t1 - t0) * np.arange(count) / count
    inside  = (time >= t0) & (time <= t1)
    first   = max(int(np.argmax(inside)) - 2, 0)
    last    = min(len(time) - int(np.argmax(inside[::-1])) + 2, len(time))
    samples = CubicSpline(time[first:last], values[first:last])(grid)

    basis = np.exp(-2j * np.pi * np.outer(freqs, grid - t0))
    return 2.0 * (basis @ samples) / count


def phasor(time, values, freq, t0, t1, points_per_period=POINTS_PER_PERIOD):
    return complex(phasors(time, values, [freq], t0, t1, points_per_period)[0])


def gain_db(time, v_in, v_out, freq, t0, t1):
    """Voltage gain |V_out / V_in| in dB at freq."""
    x_in  = phasor(time, v_in, freq, t0, t1)
    x_out = phasor(time, v_out, freq, t0, t1)
    if abs(x_in) == 0:
        raise MeasurementError(f"input holds no tone at {freq:.6g} Hz")
    return float(20.0 * np.log10(abs(x_out) / abs(x_in)))


# ---------------------------------------------------------------- two-tone

@dataclass
class TwoTone:
    pin_dbm:   float         # available power per tone
    fund_db:   float         # smaller output fundamental, dB of volts peak
    fund_freq: float
    im3_db:    float         # larger output IM3, dB of volts peak
    im3_freq:  float
    iip3_dbm:  float


def available_dbm(emf, rs=RS_SOURCE):
    """Available power of a source with EMF amplitude emf, in dBm."""
    if not emf > 0:
        raise MeasurementError(f"tone EMF amplitude {emf} V is not positive")
    return float(10.0 * np.log10(emf ** 2 / (8.0 * rs) / 1e-3))


def source_emf(level_dbm, rs=RS_SOURCE):
    """EMF amplitude that makes level_dbm available from rs, the inverse of available_dbm."""
    return float(np.sqrt(8.0 * rs * 1e-3 * 10.0 ** (level_dbm / 10.0)))


def two_tone(time, v_out, f1, f2, t0, t1, emf, rs=RS_SOURCE):
    """IIP3 from the output of a two-tone run with EMF amplitude emf per tone."""
    if not f1 < f2:
        raise MeasurementError(f"tones must satisfy f1 < f2, got {f1:.6g} and {f2:.6g} Hz")
    lower = 2 * f1 - f2
    upper = 2 * f2 - f1
    if not lower > 0:
        raise MeasurementError(f"IM3 at 2 f1 - f2 = {lower:.6g} Hz is not a positive frequency")

    freqs = np.array([f1, f2, lower, upper])
    level = 20.0 * np.log10(np.maximum(np.abs(phasors(time, v_out, freqs, t0, t1)), 1e-300))

    fund = 0 if level[0] <= level[1] else 1
    im3  = 2 if level[2] >= level[3] else 3
    pin  = available_dbm(emf, rs)
    return TwoTone(pin_dbm=pin,
                   fund_db=float(level[fund]), fund_freq=float(freqs[fund]),
                   im3_db=float(level[im3]), im3_freq=float(freqs[im3]),
                   iip3_dbm=float(pin + (level[fund] - level[im3]) / 2.0))


def im3_slope(low, high):
    """dB of IM3 per dB of input between two TwoTone results."""
    if high.pin_dbm == low.pin_dbm:
        raise MeasurementError("the two input levels are equal")
    return float((high.im3_db - low.im3_db) / (high.pin_dbm - low.pin_dbm))


# ---------------------------------------------------------------- waveform figures

def window_points(time, values, t0, t1):
    """Points inside [t0, t1] with the window ends interpolated in."""
    time, values = clean_time(time, values)
    check_window(time, t0, t1)
    inside = (time > t0) & (time < t1)
    ends   = np.interp([t0, t1], time, values)
    return (np.concatenate(([t0], time[inside], [t1])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def window_mean(time, values, t0, t1):
    """Time average over [t0, t1] by the trapezoid rule on the original points."""
    t, v = window_points(time, values, t0, t1)
    return float(np.trapezoid(v, t) / (t1 - t0))


def peak_swing(time, values, t0, t1):
    """Largest |v - mean(v)| over [t0, t1], mean taken over time."""
    t, v = window_points(time, values, t0, t1)
    return float(np.max(np.abs(v - window_mean(time, values, t0, t1))))


def window_min(time, values, t0, t1):
    """Least value over [t0, t1]."""
    _, v = window_points(time, values, t0, t1)
    return float(np.min(v))


def window_max(time, values, t0, t1):
    """Largest value over [t0, t1]."""
    _, v = window_points(time, values, t0, t1)
    return float(np.max(v))


def sliding_grid(time, values, freq, cycles, t_end, points_per_period):
    """Samples on a uniform grid of points_per_period a cycle, with the span of cycles."""
    time, values = clean_time(time, values)
    check_window(time, time[0], t_end)
    step  = 1.0 / (freq * points_per_period)
    span  = int(round(cycles * points_per_period))
    grid  = time[0] + step * np.arange(int(np.floor((t_end - time[0]) / step)) + 1)
    if grid.size <= span:
        raise MeasurementError(f"data shorter than {cycles} cycles of {freq:.6g} Hz")
    return grid, np.interp(grid, time, values), step, span


def running_mean(time, values, freq, cycles, t_end, points_per_period=POINTS_PER_PERIOD):
    """Mean over a sliding span of whole cycles of freq, on a uniform grid.

    Returns (centre times, means) up to t_end. Straight-line interpolation
    is used here because the enable edge would make a spline ring.
    """
    grid, samples, step, span = sliding_grid(time, values, freq, cycles, t_end, points_per_period)
    sums    = np.cumsum(np.concatenate(([0.0], samples)))
    means   = (sums[span:] - sums[:-span]) / span
    centres = grid[: means.size] + step * (span - 1) / 2.0
    return centres, means


def settle_time(time, values, reference, tolerance, t_start, t_end):
    """Last time in [t_start, t_end] at which values lie outside reference +- tolerance.

    tolerance is relative to |reference|. Returns t_start when the waveform
    never leaves the band.
    """
    time   = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    band   = tolerance * abs(reference)
    span   = (time >= t_start) & (time <= t_end)
    outside = span & (np.abs(values - reference) > band)
    if not np.any(outside):
        return float(t_start)
    return float(time[np.nonzero(outside)[0][-1]])


def running_phasor(time, values, freq, cycles, t_end, points_per_period=POINTS_PER_PERIOD):
    """Complex peak amplitude at freq over a sliding span of whole cycles.

    Returns (centre times, phasors) up to t_end, on the grid of running_mean.
    """
    grid, samples, step, span = sliding_grid(time, values, freq, cycles, t_end, points_per_period)
    mixed   = samples * np.exp(-2j * np.pi * freq * grid)
    sums    = np.cumsum(np.concatenate(([0.0], mixed)))
    means   = 2.0 * (sums[span:] - sums[:-span]) / span
    centres = grid[: means.size] + step * (span - 1) / 2.0
    return centres, means
