# ----------------------------------------------------------------------------
# test_model.py: cascade, noise figure, gain and IIP3 of the model
# ----------------------------------------------------------------------------

import numpy as np
import pytest
import skrf as rf

from conftest import run_deck
from gazlna import MeasurementError
from gazlna import model
from gazlna.model_bench import s_and_cy

FREQS = np.array([2.3e9, 2.44e9, 2.6e9])
K     = np.sqrt(2.0)                             # voltage ratio of a 3.01 dB pad
RA    = 50.0 * (K - 1) / (K + 1)
RB    = 100.0 * K / (K * K - 1)


def t_pad_y(ra, rb):
    """Y matrix of a T pad: series ra, shunt rb, series ra."""
    z = np.array([[ra + rb, rb], [rb, ra + rb]], dtype=complex)
    return np.broadcast_to(np.linalg.inv(z), (FREQS.size, 2, 2)).copy()


def passive(y, temperature):
    """A noisy block of a passive network at temperature: C_Y = 4 k T Re(Y)."""
    s = rf.network.y2s(y, z0=50.0)
    cy = 4.0 * model.BOLTZMANN * temperature * y.real
    return model.block(FREQS, s, cy, "pad")


def amplifier(gain, nf_db):
    """Matched unilateral block with S21 = gain and Fmin at Gamma_opt = 0."""
    s = np.zeros((FREQS.size, 2, 2), dtype=complex)
    s[:, 1, 0] = gain
    network = rf.Network(frequency=rf.Frequency.from_f(FREQS, unit="Hz"), s=s, z0=50.0)
    network.set_noise_a(network.frequency, nfmin_db=nf_db, gamma_opt=0.0, rn=20.0)
    return network


# ---------------------------------------------------------------- noise figure

def test_pad_at_t0_has_nf_equal_to_its_loss():
    pad = passive(t_pad_y(RA, RB), model.T0)
    assert model.noise_figure_db(pad) == pytest.approx(10 * np.log10(2.0), abs=1e-5)


def test_pad_at_85c_is_referred_to_t0():
    # F - 1 scales by 358.15 / 290: 3.49 dB for the 3.01 dB pad
    pad = passive(t_pad_y(RA, RB), 358.15)
    expected = 10 * np.log10(1 + (2.0 - 1) * 358.15 / 290.0)
    assert model.noise_figure_db(pad) == pytest.approx(expected, abs=1e-5)
    assert expected == pytest.approx(3.49, abs=0.005)


def test_friis_in_both_orders():
    pad, gain = passive(t_pad_y(RA, RB), model.T0), amplifier(10.0, 10 * np.log10(2.0))
    # pad first: F = L + (F2 - 1) L = 4; amplifier first: F = 2 + (2 - 1) / 100
    assert model.noise_figure_db(model.cascade([pad, gain])) == pytest.approx(
        10 * np.log10(4.0), abs=1e-6)
    assert model.noise_figure_db(model.cascade([gain, pad])) == pytest.approx(
        10 * np.log10(2.01), abs=1e-6)


def test_sp_noise_of_ngspice_pad_at_two_temperatures(tmp_path):
    for temp, factor in (("16.85", 2.0), ("85", 1 + 358.15 / 290.0)):
        folder = run_deck("pad_sp_noise.sp", tmp_path / temp, replace=(("@TEMP@", temp),))
        freqs, s, cy = s_and_cy(folder / "pad.raw")
        pad = model.block(freqs, s, cy, "pad")
        assert model.noise_figure_db(pad) == pytest.approx(10 * np.log10(factor), abs=2e-3)


def test_block_rejects_bad_shapes_and_values():
    s = np.zeros((FREQS.size, 2, 2), dtype=complex)
    with pytest.raises(MeasurementError, match="must be"):
        model.block(FREQS, s[:2], s[:2], "short")
    bad = s.copy()
    bad[0, 0, 0] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model.block(FREQS, bad, s, "nan")


def test_block_without_transfer_fails():
    y = np.zeros((FREQS.size, 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 0.02
    with pytest.raises(MeasurementError, match="no forward transfer"):
        model.chain_noise(y, y)


# ---------------------------------------------------------------- gain and drive

def test_open_circuit_gain_and_impedance_of_a_pad():
    pad = passive(t_pad_y(30.0, 120.0), model.T0)
    assert np.allclose(model.voltage_gain(pad), 120.0 / 150.0)
    assert np.allclose(model.input_impedance_open(pad), 150.0)
    assert np.allclose(model.voltage_gain_db(pad), 20 * np.log10(0.8))


def test_gate_drive_against_nodal_analysis():
    # First block a T pad (ra1, rb1) whose middle node stands for vgs, the
    # rest a T pad (ra2, rb2) with port 2 open, so the first sees ra2 + rb2.
    ra1, rb1, ra2, rb2 = 20.0, 80.0, 35.0, 60.0
    first = passive(t_pad_y(ra1, rb1), model.T0)
    rest = passive(t_pad_y(ra2, rb2), model.T0)
    mid = 1 / (1 / ra1 + 1 / ra1 + 1 / rb1)
    h_in = np.full(FREQS.size, mid / ra1, dtype=complex)
    h_d1 = np.full(FREQS.size, mid / ra1, dtype=complex)

    g = np.array([[1 / 50 + 1 / ra1, -1 / ra1, 0],
                  [-1 / ra1, 2 / ra1 + 1 / rb1, -1 / ra1],
                  [0, -1 / ra1, 1 / ra1 + 1 / (ra2 + rb2)]])
    nodes = np.linalg.solve(g, [1 / 50, 0, 0])
    drive = model.gate_drive(first, rest, h_in, h_d1)
    assert np.allclose(drive, nodes[1], rtol=1e-9)


# ---------------------------------------------------------------- distortion

def test_taylor_of_a_known_cubic():
    vgs = np.linspace(0.3, 0.5, 201)
    v = vgs - 0.4
    ids = 1e-3 + 0.02 * v + 0.1 * v ** 2 + 0.3 * v ** 3
    gm, gm2, gm3 = model.taylor(vgs, ids, 0.4, 0.06)
    assert (gm, gm2, gm3) == pytest.approx((0.02, 0.1, 0.3), rel=1e-6)


def test_taylor_needs_points():
    with pytest.raises(MeasurementError, match="need"):
        model.taylor(np.linspace(0, 1, 5), np.zeros(5), 0.5, 0.1)


def test_intercept_where_im3_meets_the_linear_fundamental():
    gm, gm3, drive = 0.02, -0.3, 0.7
    iip3 = model.iip3_dbm(gm, gm3, drive)
    gate = np.sqrt(4 / 3 * 0.02 / 0.3)
    assert model.iip3_gate_v(gm, gm3) == pytest.approx(gate)
    assert iip3 == pytest.approx(float(model.available_dbm(gate / drive)))

    _, im3 = model.two_tone([iip3], gm, gm3, drive, 1.0)
    amplitude = drive * np.sqrt(8 * 50 * 1e-3 * 10 ** (iip3 / 10))
    assert im3[0] == pytest.approx(gm * amplitude, rel=1e-9)
    with pytest.raises(MeasurementError, match="unbounded"):
        model.iip3_gate_v(gm, 0.0)


def test_available_power_of_the_iip3_bench_levels():
    assert float(model.available_dbm(11.25e-3)) == pytest.approx(-35.0, abs=0.01)
    assert float(model.available_dbm(28.25e-3)) == pytest.approx(-27.0, abs=0.01)


def test_one_tone_compresses_a_third_as_much_as_two_tones():
    gm, gm3, drive = 0.02, -0.3, 0.7
    levels = np.array([-40.0, -20.0])
    amplitude = drive * np.sqrt(8 * 50 * 1e-3 * 10 ** (levels / 10))
    single = model.one_tone(levels, gm, gm3, drive, 2.0)
    fundamental, _ = model.two_tone(levels, gm, gm3, drive, 2.0)
    assert single == pytest.approx(2.0 * (gm * amplitude + 0.75 * gm3 * amplitude ** 3))
    assert gm * amplitude * 2.0 - single == pytest.approx(
        (gm * amplitude * 2.0 - fundamental) / 3, rel=1e-9)
