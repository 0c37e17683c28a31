"""Two-tone intercept."""

import numpy as np
import pytest

from aalsig.intermod import intercept, power_dbm, tone_amplitudes

LOW, HIGH = 3.99e9, 4.01e9
SPAN = 100e-9


def two_tone(amplitude, cubic, step=8e-12):
    time = np.arange(0, SPAN + step / 2, step)
    x = amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
    return time, x + cubic * x**3


def measured_levels(cubic, pins):
    levels = []
    for pin in pins:
        amplitude = np.sqrt(2 * 50 * 10 ** (pin / 10) / 1e3)
        time, wave = two_tone(amplitude, cubic)
        im_low, low, high, im_high = power_dbm(
            tone_amplitudes(time, wave, (3.97e9, LOW, HIGH, 4.03e9), 0.0, SPAN))
        levels.append((pin, (low + high) / 2, (im_low + im_high) / 2))
    return levels


def test_cubic_gives_textbook_intercept():
    # For y = x + c3 x^3 the IM3 equals the tone where A^2 = 4 / (3 |c3|).
    cubic = -20.0
    expected = 10 * np.log10(4 / (3 * abs(cubic)) / (2 * 50) * 1e3)
    iip3, per_level, slope = intercept(measured_levels(cubic, (-40, -34)))
    assert iip3 == pytest.approx(expected, abs=0.02)
    assert slope == pytest.approx(3.0, abs=0.01)
    assert per_level.size == 2


def test_window_must_hold_whole_periods():
    time, wave = two_tone(0.01, -20.0)
    with pytest.raises(ValueError, match="exact bin"):
        tone_amplitudes(time, wave, (3.995e9,), 0.0, SPAN)


def test_short_run_is_refused():
    time, wave = two_tone(0.01, -20.0)
    keep = time < 60e-9
    with pytest.raises(ValueError, match="whole window"):
        tone_amplitudes(time[keep], wave[keep], (LOW,), 0.0, SPAN)


def test_levels_outside_cubic_region_are_refused():
    levels = [(-40.0, -25.0, -90.0), (-34.0, -19.0, -80.0)]
    with pytest.raises(ValueError, match="not 3"):
        intercept(levels)
