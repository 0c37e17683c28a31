"""Noise figure from inoise_spectrum."""

import math

import numpy as np
import pytest

from aalsig.noise import input_noise_from_output, noise_figure_db

SOURCE_NOISE = math.sqrt(4 * 1.380649e-23 * 290.0 * 50.0)


def test_source_noise_doubles_the_noise():
    assert noise_figure_db(SOURCE_NOISE) == pytest.approx(3.0103, abs=1e-4)


def test_zero_noise_is_zero_db():
    assert noise_figure_db(0.0) == 0.0


def test_factor_of_two_is_caught():
    # A formula with inoise in place of inoise^2, or 2kT0Rs in place of 4kT0Rs,
    # misses these values by more than 1 dB.
    assert noise_figure_db(math.sqrt(3) * SOURCE_NOISE) == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db(SOURCE_NOISE / math.sqrt(2)) == pytest.approx(1.7609, abs=1e-4)


def test_arrays_and_bad_input():
    np.testing.assert_allclose(noise_figure_db(np.array([0.0, SOURCE_NOISE])), [0.0, 3.0103], atol=1e-4)
    with pytest.raises(ValueError, match="negative"):
        noise_figure_db(np.array([-1e-9]))
    with pytest.raises(ValueError, match="finite"):
        noise_figure_db(np.array([np.nan]))


def test_output_noise_referred_through_gain():
    assert input_noise_from_output(10 * SOURCE_NOISE, 20.0) == pytest.approx(SOURCE_NOISE)
    assert noise_figure_db(input_noise_from_output(10 * SOURCE_NOISE, 20.0)) == pytest.approx(3.0103, abs=1e-4)
