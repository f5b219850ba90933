# ----------------------------------------------------------------------------
# test_spectrum.py: tones, gain, IIP3 and waveform figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gazlna import MeasurementError
from gazlna.post import (compression_point, droop_pct, level_tag, overshoot_pct,
                         settle_after, wake_time)
from gazlna.spectrum import (available_dbm, gain_db, im3_slope, peak_swing, phasor,
                             running_mean, running_phasor, settle_time, two_tone,
                             window_max, window_mean, window_min)

F1 = 2.44e9
F2 = 2.45e9
T0 = 0.2e-6
T1 = 0.4e-6


def uneven_time(start, stop, points_per_period, freq=F2, seed=1):
    """Time points jittered by up to 40 % of a step, points_per_period per cycle of freq."""
    rng    = np.random.default_rng(seed)
    count  = int(points_per_period * freq * (stop - start))
    step   = (stop - start) / count
    jitter = rng.uniform(-0.4, 0.4, count + 1) * step
    jitter[[0, -1]] = 0.0
    return start + step * np.arange(count + 1) + jitter


def cosines(time, parts):
    """Sum of amplitude * cos(2 pi f t + phase) over (freq, amplitude, phase)."""
    return sum(amp * np.cos(2 * np.pi * freq * time + phase) for freq, amp, phase in parts)


# ---------------------------------------------------------------- DFT and gain

def test_phasor_and_gain_on_uneven_grid():
    time  = uneven_time(0.15e-6, 0.45e-6, 60)
    v_in  = cosines(time, [(F1, 0.1, 0.3), (F2, 0.05, 0.0)]) + 0.4
    v_out = cosines(time, [(F1, -0.35, 1.2), (2 * F1, 0.02, 0.0)]) + 0.9

    tone = phasor(time, v_in, F1, T0, T1)
    assert abs(tone) == pytest.approx(0.1, rel=1e-5)
    # phase is referred to T0, a whole number of cycles from t = 0
    assert np.angle(tone) == pytest.approx(0.3, abs=1e-4)
    assert gain_db(time, v_in, v_out, F1, T0, T1) == pytest.approx(20 * np.log10(3.5), abs=1e-3)


def test_window_without_whole_cycles_fails():
    time = uneven_time(0.15e-6, 0.45e-6, 40)
    wave = cosines(time, [(F1, 1.0, 0.0)])
    with pytest.raises(MeasurementError, match="not a whole number"):
        phasor(time, wave, F1, T0, T0 + 100.5 / F1)
    # whole cycles of F1 but not of F2
    with pytest.raises(MeasurementError, match="not a whole number"):
        two_tone(time, wave, F1, F2, T0, T0 + 100 / F1, 0.1)


def test_window_outside_data_fails():
    time = uneven_time(0.15e-6, 0.45e-6, 40)
    wave = cosines(time, [(F1, 1.0, 0.0)])
    with pytest.raises(MeasurementError, match="outside the data"):
        phasor(time, wave, F1, 0.1e-6, 0.3e-6)
    with pytest.raises(MeasurementError, match="outside the data"):
        window_mean(time, wave, 0.3e-6, 0.5e-6)


# ---------------------------------------------------------------- two-tone

A1 = 4.0
A3 = -40.0
A_IIP3 = np.sqrt(4.0 / 3.0 * abs(A1 / A3))


def cubic_run(amplitude):
    time = uneven_time(0.15e-6, 0.45e-6, 60)
    x = cosines(time, [(F1, amplitude, 0.0), (F2, amplitude, 0.0)])
    return time, A1 * x + A3 * x ** 3


def test_iip3_of_a_cubic():
    low, high = (two_tone(*cubic_run(A_IIP3 / level), F1, F2, T0, T1, A_IIP3 / level)
                 for level in (30.0, 10.0))
    assert low.iip3_dbm == pytest.approx(available_dbm(A_IIP3), abs=0.1)
    assert im3_slope(low, high) == pytest.approx(3.0, abs=0.05)


def test_available_power():
    # 1 V EMF into 50 ohm: 1 / 400 W = 3.979 dBm
    assert available_dbm(1.0) == pytest.approx(10 * np.log10(2.5), abs=1e-9)
    with pytest.raises(MeasurementError):
        available_dbm(0.0)


@pytest.mark.parametrize("fund", [(0.2, 0.1), (0.1, 0.2)])
@pytest.mark.parametrize("im3", [(0.002, 0.001), (0.001, 0.002)])
def test_two_tone_takes_worst_tones(fund, im3):
    time = uneven_time(0.15e-6, 0.45e-6, 60)
    wave = cosines(time, [(F1, fund[0], 0.0), (F2, fund[1], 0.5),
                          (2 * F1 - F2, im3[0], 1.0), (2 * F2 - F1, im3[1], -1.0)])
    result = two_tone(time, wave, F1, F2, T0, T1, 0.1)

    assert result.fund_db == pytest.approx(20 * np.log10(0.1), abs=1e-3)
    assert result.fund_freq == [F1, F2][fund.index(0.1)]
    assert result.im3_db == pytest.approx(20 * np.log10(0.002), abs=1e-3)
    assert result.im3_freq == [2 * F1 - F2, 2 * F2 - F1][im3.index(0.002)]
    expected = available_dbm(0.1) + (20 * np.log10(0.1) - 20 * np.log10(0.002)) / 2
    assert result.iip3_dbm == pytest.approx(expected, abs=2e-3)


def test_im3_slope_arithmetic():
    low  = two_tone(*cubic_run(0.01), F1, F2, T0, T1, 0.01)
    high = two_tone(*cubic_run(0.02), F1, F2, T0, T1, 0.02)
    expected = (high.im3_db - low.im3_db) / (high.pin_dbm - low.pin_dbm)
    assert im3_slope(low, high) == pytest.approx(expected)
    assert im3_slope(high, low) == pytest.approx(expected)
    with pytest.raises(MeasurementError):
        im3_slope(low, low)


# ---------------------------------------------------------------- waveform figures

def test_window_mean_on_uneven_grid():
    time = uneven_time(0.0, 1e-6, 20, freq=1e8)
    assert window_mean(time, 3.0 + 2e6 * time, 0.25e-6, 0.75e-6) == pytest.approx(4.0, rel=1e-12)
    assert window_mean(time, np.full(time.size, -1.5e-3), 0.1e-6, 0.9e-6) == pytest.approx(-1.5e-3)


def test_peak_swing_about_the_mean():
    time = uneven_time(0.15e-6, 0.45e-6, 200)
    wave = 0.6 + cosines(time, [(F1, 0.1, 0.0), (F2, 0.1, 0.0)])
    # both tones peak together at T0, a whole number of cycles of each
    assert peak_swing(time, wave, T0, T1) == pytest.approx(0.2, rel=2e-3)
    assert peak_swing(time, -wave, T0, T1) == pytest.approx(0.2, rel=2e-3)


def test_window_min():
    time = uneven_time(0.15e-6, 0.45e-6, 200)
    wave = 0.45 + cosines(time, [(F1, 0.1, 0.0), (F2, 0.05, 0.0)])
    # both tones reach -1 together half a cycle after T0
    assert window_min(time, wave, T0, T1) == pytest.approx(0.30, abs=2e-4)
    assert window_min(time, -wave, T0, T1) == pytest.approx(-0.60, abs=2e-4)
    with pytest.raises(MeasurementError, match="outside the data"):
        window_min(time, wave, 0.1e-6, 0.2e-6)


def test_window_max():
    time = uneven_time(0.15e-6, 0.45e-6, 200)
    wave = 0.45 + cosines(time, [(F1, 0.1, 0.0), (F2, 0.05, 0.0)])
    # both tones reach +1 together at T0
    assert window_max(time, wave, T0, T1) == pytest.approx(0.60, abs=2e-4)
    assert window_max(time, -wave, T0, T1) == pytest.approx(-0.30, abs=2e-4)
    with pytest.raises(MeasurementError, match="outside the data"):
        window_max(time, wave, 0.1e-6, 0.2e-6)


def test_running_mean_removes_the_tone():
    time = uneven_time(0.0, 50e-9, 40, freq=F1)
    wave = 2e-3 + cosines(time, [(F1, 1e-3, 0.4)])
    centres, means = running_mean(time, wave, F1, 10, 50e-9)
    assert np.allclose(means, 2e-3, atol=2e-6)
    # 320 samples of T / 32 centre on sample 159.5
    assert centres[0] == pytest.approx(time[0] + 159.5 / 32 / F1, rel=1e-9)


def test_settle_time():
    time = np.linspace(0.0, 1e-6, 100001)
    wave = 1.0 - np.exp(-time / 20e-9)
    assert settle_time(time, wave, 1.0, 0.02, 0.0, 1e-6) == pytest.approx(20e-9 * np.log(50), abs=2e-11)
    assert settle_time(time, np.ones(time.size), 1.0, 0.02, 5e-8, 1e-6) == 5e-8


@pytest.mark.parametrize("taus", [(20e-9, 10e-9), (10e-9, 30e-9)])
def test_wake_takes_the_later_of_current_and_bias(taus):
    # current settles to 2 % after tau ln 50, vb2 to 1 % after tau ln 100
    time  = np.linspace(0.0, 0.75e-6, 150001)
    after = np.clip(time - 50e-9, 0.0, None)
    i_vdd = -1.5e-3 * (1 - np.exp(-after / taus[0])) * (time > 50e-9)
    v_b2  = 0.8 * (1 - np.exp(-after / taus[1])) * (time > 50e-9)
    expected = max(taus[0] * np.log(50), taus[1] * np.log(100))
    assert wake_time(time, i_vdd, v_b2) - 50e-9 == pytest.approx(expected, abs=0.3e-9)


# ---------------------------------------------------------------- sliding DFT

def test_running_phasor_follows_an_amplitude_step():
    time = uneven_time(0.0, 100e-9, 50, freq=F1)
    amplitude = np.where(time < 50e-9, 0.2, 0.05)
    centres, values = running_phasor(time, amplitude * np.cos(2 * np.pi * F1 * time + 0.7)
                                     + 0.3, F1, 10, 100e-9)
    early = centres < 45e-9
    late  = centres > 55e-9
    assert np.abs(values[early]) == pytest.approx(0.2, rel=2e-3)
    assert np.abs(values[late]) == pytest.approx(0.05, rel=2e-3)
    assert np.angle(values[late]) == pytest.approx(0.7, abs=0.01)


def test_running_phasor_needs_whole_cycles_of_data():
    time = np.linspace(0.0, 2e-9, 200)
    with pytest.raises(MeasurementError, match="shorter than"):
        running_phasor(time, np.cos(2 * np.pi * F1 * time), F1, 10, 2e-9)


# ---------------------------------------------------------------- compression point

def test_compression_point_between_levels():
    levels = [-30, -27.5, -25, -22.5, -20]
    gains  = [20.0, 20.1, 19.6, 18.6, 17.0]
    # falls of -0.1, 0.4, 1.4: 1 dB lies 0.6 of the way from -25 to -22.5
    assert compression_point(levels, gains) == (pytest.approx(-25 + 0.6 * 2.5), False)


def test_compression_point_on_a_level():
    assert compression_point([-30, -25, -20], [10.0, 9.0, 7.0]) == (-25.0, False)


def test_compression_point_above_the_range():
    assert compression_point([-30, -25, -20], [10.0, 9.5, 9.1]) == (-20.0, True)


def test_level_tags():
    assert [level_tag(level) for level in (-30, -27.5, -5, 0, 2.5)] == \
        ["m30", "m27p5", "m5", "p0", "p2p5"]


# ---------------------------------------------------------------- edge figures

def test_settle_after_takes_the_last_excursion():
    time   = np.linspace(0.0, 1e-6, 1001)
    values = np.zeros(time.size)
    values[[100, 300, 301]] = [2.0, -0.6, 0.4]
    assert settle_after(time, values, 0.0, 0.5, 50e-9) == pytest.approx(300e-9)
    assert settle_after(time, values, 0.0, 0.5, 400e-9) == 400e-9


def test_droop_and_overshoot_ignore_the_tone():
    time  = np.arange(int(200e-9 * F1 * 40) + 1) / (40 * F1)
    tone  = 0.05 * np.cos(2 * np.pi * F1 * time)
    dip   = np.where((time > 80e-9) & (time < 100e-9), 0.1, 0.0)
    assert droop_pct(time, 1.0 - dip + tone, (25e-9, 50e-9), 50e-9, 200e-9) == \
        pytest.approx(10.0, abs=1e-6)
    assert overshoot_pct(time, 2.0 + 2 * dip + tone, 50e-9, (150e-9, 200e-9)) == \
        pytest.approx(10.0, abs=1e-6)
