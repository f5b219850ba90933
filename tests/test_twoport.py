# ----------------------------------------------------------------------------
# test_twoport.py: input match, Rollett K and delta
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gazlna import MeasurementError
from gazlna.rawfile import read_raw
from gazlna.twoport import (delta, delta_at_lowest, gamma_in_open, largest_delta, least_k,
                            network, rollett_k, s21_db_at, worst_s11_db)


def one_point(s11, s12, s21, s22, freq=2.44e9):
    return network([freq], [s11], [s12], [s21], [s22])


# ---------------------------------------------------------------- hand-built matrices

def test_unilateral_k_and_delta():
    # S12 = 0: K has a zero denominator and is infinite,
    # delta = S11 S22 = 0.5 * 0.4j = 0.2j, |delta| = 0.2
    ntw = one_point(0.5, 0.0, 3.0, 0.4j)
    assert rollett_k(ntw)[0] == np.inf
    assert delta(ntw)[0] == pytest.approx(0.2j)


def test_real_matrix_k_and_delta():
    # delta = 0.5 * 0.5 - 0.1 * 2 = 0.05
    # K = (1 - 0.25 - 0.25 + 0.0025) / (2 * 0.1 * 2) = 0.5025 / 0.4 = 1.25625
    ntw = one_point(0.5, 0.1, 2.0, 0.5)
    assert delta(ntw)[0] == pytest.approx(0.05)
    assert rollett_k(ntw)[0] == pytest.approx(1.25625, rel=1e-12)


def test_complex_matrix_k_and_delta():
    # delta = 0.6j * 0.3 - 0.1 * (-2) = 0.2 + 0.18j, |delta|^2 = 0.0724
    # K = (1 - 0.36 - 0.09 + 0.0724) / (2 * 0.1 * 2) = 0.6224 / 0.4 = 1.556
    ntw = one_point(0.6j, 0.1, -2.0, 0.3)
    assert delta(ntw)[0] == pytest.approx(0.2 + 0.18j)
    assert rollett_k(ntw)[0] == pytest.approx(1.556, rel=1e-12)


def test_potentially_unstable_matrix():
    # delta = 0.81 - 0.2 * 4 = 0.01
    # K = (1 - 0.81 - 0.81 + 0.0001) / (2 * 0.2 * 4) = -0.6199 / 1.6 = -0.3874375
    ntw = one_point(0.9, 0.2, 4.0, 0.9)
    assert rollett_k(ntw)[0] == pytest.approx(-0.3874375, rel=1e-12)


def test_gamma_in_with_port_2_open():
    # 0.2 + 0.1 * 2 / (1 - 0.5) = 0.6
    assert gamma_in_open(one_point(0.2, 0.1, 2.0, 0.5))[0] == pytest.approx(0.6)
    # 0.1j + 0.05 * 4 / (1 + 0.6) = 0.125 + 0.1j
    assert gamma_in_open(one_point(0.1j, 0.05, 4.0, -0.6))[0] == pytest.approx(0.125 + 0.1j)
    # 0.2 + 0.2 / (1 - 0.5j) = 0.2 + 0.2 (1 + 0.5j) / 1.25 = 0.36 + 0.08j
    assert gamma_in_open(one_point(0.2, 0.1, 2.0, 0.5j))[0] == pytest.approx(0.36 + 0.08j)
    # unilateral: S11 alone
    assert gamma_in_open(one_point(-0.3j, 0.0, 5.0, 0.7))[0] == pytest.approx(-0.3j)


# ---------------------------------------------------------------- worst picks

GHZ = 1e9


def sweep(freqs_ghz, s11=None, s12=None, s21=None, s22=None):
    count = len(freqs_ghz)
    fill = lambda values, default: np.full(count, default, complex) if values is None else values
    return network(np.asarray(freqs_ghz) * GHZ, fill(s11, 0.1), fill(s12, 0.01),
                   fill(s21, 2.0), fill(s22, 0.0))


@pytest.mark.parametrize("worst_at", [0, 1])
def test_largest_s11_in_band_with_edges(worst_at):
    # S12 = 0, so Gamma_in is S11; outside points are worse and must be ignored
    freqs = [2.39, 2.40, 2.44, 2.48, 2.49]
    s11 = np.array([0.9, 0.2, 0.1, 0.2, 0.9], complex)
    s11[[1, 3][worst_at]] = 0.5
    ntw = sweep(freqs, s11=s11, s12=np.zeros(5))
    value, freq = worst_s11_db(ntw)
    assert value == pytest.approx(20 * np.log10(0.5))
    assert freq == pytest.approx([2.40, 2.48][worst_at] * GHZ)


def test_s11_band_with_no_point():
    ntw = sweep([2.0, 2.39, 2.49, 3.0])
    with pytest.raises(MeasurementError, match="no point"):
        worst_s11_db(ntw)


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_least_k_in_either_order(order):
    # S11 = S22 = 0, S21 = 2: delta = -2 S12, K = (1 + 4 S12^2) / (4 S12)
    # S12 = 0.1 gives K = 2.6, S12 = 0.2 gives K = 1.45, S12 = 0 gives infinity
    freqs = [0.1, 1.0, 5.0, 10.0]
    s12 = np.array([0.0, order[0], order[1], 0.0], complex)
    ntw = sweep(freqs, s11=np.zeros(4), s12=s12, s21=np.full(4, 2.0), s22=np.zeros(4))
    value, freq = least_k(ntw)
    assert value == pytest.approx(1.45, rel=1e-12)
    assert freq == pytest.approx(freqs[1 + order.index(0.2)] * GHZ)


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_largest_delta_in_either_order(order):
    # S12 = 0 and S22 = 1 make delta equal to S11
    freqs = [0.1, 2.0, 6.0]
    s11 = np.array([0.1, order[0], order[1]], complex) * np.exp(1j * np.array([0.3, 1.0, -2.0]))
    ntw = sweep(freqs, s11=s11, s12=np.zeros(3), s22=np.ones(3))
    value, freq = largest_delta(ntw)
    assert value == pytest.approx(0.7)
    assert freq == pytest.approx(freqs[1 + order.index(0.7)] * GHZ)


@pytest.mark.parametrize("freqs", [[0.1, 2.0, 6.0], [6.0, 2.0, 0.1]])
def test_delta_at_lowest_frequency(freqs):
    s11 = np.array([0.25, 0.5, 0.75], complex)
    ntw = sweep(freqs, s11=s11, s12=np.zeros(3), s22=np.ones(3))
    value, freq = delta_at_lowest(ntw)
    assert freq == pytest.approx(0.1 * GHZ)
    assert value == pytest.approx(s11[freqs.index(0.1)].real)


def test_s21_at_one_frequency():
    # |S21| of 4 at 2.44 GHz is 12.04 dB, whatever its phase or its neighbours
    s21 = np.array([1.0, 4.0j, 0.5], complex)
    ntw = sweep([2.40, 2.44, 2.48], s21=s21)
    assert s21_db_at(ntw, 2.44 * GHZ) == pytest.approx(20 * np.log10(4.0))
    with pytest.raises(MeasurementError):
        s21_db_at(ntw, 2.45 * GHZ)


# ---------------------------------------------------------------- ngspice .sp

def test_pad_from_ngspice(pad_sp_run):
    # matched pad of loss 2: S11 = S22 = 0, S12 = S21 = 1 / sqrt(2)
    # Gamma_in open = 0.5, K = (1 + 0.25) / 1 = 1.25, |delta| = 0.5
    vectors, _ = read_raw(pad_sp_run / "sp.raw")
    ntw = network(vectors["frequency"], vectors["s_1_1"], vectors["s_1_2"],
                  vectors["s_2_1"], vectors["s_2_2"])
    assert worst_s11_db(ntw)[0] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert least_k(ntw)[0] == pytest.approx(1.25, rel=1e-6)
    assert largest_delta(ntw)[0] == pytest.approx(0.5, rel=1e-6)
