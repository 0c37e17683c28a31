"""Rollett K and B1."""

import numpy as np
import pytest

from aalsig.stability import rollett


def made_up_s():
    s = np.empty((3, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.3 - 0.2j, 0.5 + 0.1j, -0.4 + 0.3j]
    s[:, 0, 1] = [0.05 + 0.02j, 0.08 - 0.03j, 0.02 + 0.06j]
    s[:, 1, 0] = [2.5 - 1.0j, -1.8 + 2.2j, 3.1 + 0.4j]
    s[:, 1, 1] = [0.2 + 0.4j, -0.35 - 0.1j, 0.1 - 0.5j]
    return s


def test_swapping_s12_and_s21_leaves_k_and_b1():
    s = made_up_s()
    swapped = s.copy()
    swapped[:, 0, 1], swapped[:, 1, 0] = s[:, 1, 0], s[:, 0, 1]
    k, b1 = rollett(s)
    k_swapped, b1_swapped = rollett(swapped)
    np.testing.assert_allclose(k_swapped, k, rtol=1e-12)
    np.testing.assert_allclose(b1_swapped, b1, rtol=1e-12)


def test_matched_attenuator():
    # A matched 6 dB pad has S21 = S12 = 0.5, so K = (1 + 0.0625) / 0.5 and B1 = 1 - 0.0625.
    s = np.array([[[0.0, 0.5], [0.5, 0.0]]], dtype=complex)
    k, b1 = rollett(s)
    assert k[0] == pytest.approx(2.125, abs=1e-12)
    assert b1[0] == pytest.approx(0.9375, abs=1e-12)


def test_hand_computed_mismatched_case():
    # S11 = 0.5, S22 = 0.2, S21 = 2, S12 = 0.1, so D = 0.1 - 0.2 = -0.1.
    s = np.array([[[0.5, 0.1], [2.0, 0.2]]], dtype=complex)
    k, b1 = rollett(s)
    assert k[0] == pytest.approx((1 - 0.25 - 0.04 + 0.01) / 0.4, abs=1e-12)
    assert k[0] == pytest.approx(1.8, abs=1e-12)
    assert b1[0] == pytest.approx(1 + 0.25 - 0.04 - 0.01, abs=1e-12)


def test_zero_feedback_and_bad_shape_raise():
    with pytest.raises(ValueError, match="S12"):
        rollett(np.array([[[0.1, 0.0], [2.0, 0.1]]], dtype=complex))
    with pytest.raises(ValueError, match="shape"):
        rollett(np.zeros((3, 2)))
