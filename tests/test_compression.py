"""Input P1dB."""

import numpy as np
import pytest

from aalsig.compression import input_p1db

GAIN_DB = 15.0
PSAT_DBM = 5.0
SMOOTHNESS = 2.0


def rapp_sweep(pin):
    x = 10 ** ((pin + GAIN_DB - PSAT_DBM) / 10)
    return pin + GAIN_DB - (10 / SMOOTHNESS) * np.log10(1 + x**SMOOTHNESS)


def rapp_p1db():
    # Solve 10/p * log10(1 + x^p) = 1 for the normalised drive x.
    x = (10 ** (SMOOTHNESS / 10) - 1) ** (1 / SMOOTHNESS)
    return PSAT_DBM - GAIN_DB + 10 * np.log10(x)


def test_rapp_curve_gives_known_point():
    pin = np.arange(-40.0, 0.01, 0.5)
    p1db, gain_ss = input_p1db(pin, rapp_sweep(pin), s21_db=GAIN_DB)
    assert rapp_p1db() == pytest.approx(-11.1646, abs=1e-4)
    assert p1db == pytest.approx(rapp_p1db(), abs=0.05)
    assert gain_ss == pytest.approx(GAIN_DB, abs=0.01)


def test_unsorted_sweep_gives_same_point():
    pin = np.arange(-40.0, 0.01, 0.5)
    shuffled = np.random.default_rng(7).permutation(pin.size)
    assert input_p1db(pin[shuffled], rapp_sweep(pin)[shuffled]) == input_p1db(pin, rapp_sweep(pin))


def test_sweep_that_never_compresses_raises():
    pin = np.arange(-40.0, -20.0, 1.0)
    with pytest.raises(ValueError, match="never compresses"):
        input_p1db(pin, rapp_sweep(pin))


def test_sweep_that_starts_in_compression_raises():
    pin = np.arange(-12.0, 0.01, 1.0)
    with pytest.raises(ValueError, match="starts in compression"):
        input_p1db(pin, rapp_sweep(pin))


def test_s21_agreement_limit():
    pin = np.arange(-40.0, 0.01, 0.5)
    pout = rapp_sweep(pin)
    input_p1db(pin, pout, s21_db=GAIN_DB + 0.4)
    input_p1db(pin, pout, s21_db=GAIN_DB - 0.4)
    with pytest.raises(ValueError, match="differs from S21"):
        input_p1db(pin, pout, s21_db=GAIN_DB + 0.6)
    with pytest.raises(ValueError, match="differs from S21"):
        input_p1db(pin, pout, s21_db=GAIN_DB - 0.6)
