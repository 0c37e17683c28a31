"""Band-worst picker."""

import numpy as np
import pytest

from aalsig.band import band_worst, value_at

BAND = (3.0e9, 5.0e9)

# The points at 2.9 and 5.1 GHz are the most extreme and must be ignored.
FREQ = np.array([2.9e9, 3.0e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9, 5.1e9])
LOW_EDGE_WORST = np.array([-50.0, 1.0, 2.0, 3.0, 4.0, 5.0, 50.0])
HIGH_EDGE_WORST = np.array([50.0, 5.0, 4.0, 3.0, 2.0, 1.0, -50.0])


@pytest.mark.parametrize("descending", [False, True], ids=["ascending", "descending"])
@pytest.mark.parametrize(
    "values, worst, expected",
    [
        (LOW_EDGE_WORST, "min", (1.0, 3.0e9)),
        (LOW_EDGE_WORST, "max", (5.0, 5.0e9)),
        (HIGH_EDGE_WORST, "min", (1.0, 5.0e9)),
        (HIGH_EDGE_WORST, "max", (5.0, 3.0e9)),
    ],
    ids=["min-at-lower-edge", "max-at-upper-edge", "min-at-upper-edge", "max-at-lower-edge"],
)
def test_worst_at_band_edges(values, worst, expected, descending):
    freq = FREQ[::-1] if descending else FREQ
    values = values[::-1] if descending else values
    assert band_worst(freq, values, BAND, worst) == expected


def test_worst_inside_band():
    values = np.array([0.0, 3.0, 1.0, 2.0, 3.0, 4.0, 0.0])
    assert band_worst(FREQ, values, BAND, "min") == (1.0, 3.5e9)


def test_edge_tolerates_sweep_rounding():
    freq = np.array([2.9999999999e9, 4.0e9, 5.0000000001e9])
    assert band_worst(freq, np.array([1.0, 2.0, 3.0]), BAND, "min") == (1.0, freq[0])
    assert band_worst(freq, np.array([1.0, 2.0, 3.0]), BAND, "max") == (3.0, freq[2])


def test_empty_band_and_bad_arguments_raise():
    with pytest.raises(ValueError, match="no point"):
        band_worst(np.array([1e9, 2e9]), np.array([1.0, 2.0]), BAND, "min")
    with pytest.raises(ValueError, match="worst"):
        band_worst(FREQ, LOW_EDGE_WORST, BAND, "mean")
    with pytest.raises(ValueError, match="shape"):
        band_worst(FREQ, LOW_EDGE_WORST[:-1], BAND, "min")
    with pytest.raises(ValueError, match="above"):
        band_worst(FREQ, LOW_EDGE_WORST, (5e9, 3e9), "min")


def test_value_at_interpolates_and_refuses_extrapolation():
    assert value_at(FREQ, LOW_EDGE_WORST, 3.25e9) == pytest.approx(1.5)
    assert value_at(FREQ[::-1], LOW_EDGE_WORST[::-1], 3.25e9) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="outside"):
        value_at(FREQ, LOW_EDGE_WORST, 6e9)
