"""Start-up current and settling time."""

import numpy as np
import pytest

from aalsig.startup import settled

TIME = np.linspace(0.0, 10e-6, 10001)


def ramp_to(final, at):
    return np.where(TIME < at, final * TIME / at, final)


def test_rise_from_below_settles_at_the_right_time():
    # a linear rise to 10 mA at 2 us enters the 5 % band at 1.9 us
    final, ready = settled(TIME, ramp_to(10e-3, 2e-6))
    assert final == pytest.approx(10e-3, rel=1e-6)
    assert ready == pytest.approx(1.9e-6, abs=2e-9)


def test_fall_from_above_settles_at_the_right_time():
    current = np.where(TIME < 3e-6, 20e-3 - 10e-3 * TIME / 3e-6, 10e-3)
    final, ready = settled(TIME, current)
    assert final == pytest.approx(10e-3, rel=1e-6)
    assert ready == pytest.approx(2.85e-6, abs=2e-9)


def test_late_glitch_moves_the_ready_time():
    current = ramp_to(10e-3, 1e-6)
    current[(TIME > 6e-6) & (TIME < 6.5e-6)] = 5e-3
    assert settled(TIME, current)[1] == pytest.approx(6.5e-6, abs=2e-9)


def test_dead_bias_reports_its_small_current():
    final, _ = settled(TIME, np.full(TIME.size, 2e-10))
    assert final == pytest.approx(2e-10)


def test_unsettled_or_bad_input_fails():
    with pytest.raises(ValueError, match="not settled"):
        settled(TIME, 1e-3 * np.sin(2 * np.pi * TIME / 1e-6) + 5e-3)
    with pytest.raises(ValueError, match="increase"):
        settled(TIME[::-1], ramp_to(10e-3, 2e-6))
    with pytest.raises(ValueError, match="tail"):
        settled(TIME[:100], ramp_to(10e-3, 2e-6)[:100])
