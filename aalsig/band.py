"""Band figures."""

import numpy as np

# ngspice sweep points carry rounding error, so a point within this relative
# distance of a band edge counts as inside.
EDGE_TOLERANCE = 1e-9


def _check_pair(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.size == 0:
        raise ValueError(f"freq must be a non-empty 1-D array, got shape {freq.shape}")
    if values.shape != freq.shape:
        raise ValueError(f"values shape {values.shape} does not match freq shape {freq.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError("freq and values must be finite")
    return freq, values


def _band_edges(band):
    try:
        lo, hi = (float(edge) for edge in band)
    except (TypeError, ValueError):
        raise ValueError(f"band must be a pair (lo, hi), got {band!r}") from None
    if not lo <= hi:
        raise ValueError(f"band lower edge {lo} is above upper edge {hi}")
    return lo, hi


def in_band(freq, band):
    """Mask of the points from the lower to the upper band edge, edges included."""
    freq = np.asarray(freq, dtype=float)
    lo, hi = _band_edges(band)
    return (freq >= lo - EDGE_TOLERANCE * abs(lo)) & (freq <= hi + EDGE_TOLERANCE * abs(hi))


def band_worst(freq, values, band, worst):
    freq, values = _check_pair(freq, values)
    lo, hi = _band_edges(band)
    if worst not in ("min", "max"):
        raise ValueError(f"worst must be 'min' or 'max', got {worst!r}")

    inside = np.flatnonzero(in_band(freq, band))
    if inside.size == 0:
        raise ValueError(f"no point lies in the band {lo:g} to {hi:g}")

    pick = np.argmin if worst == "min" else np.argmax
    index = inside[pick(values[inside])]
    return float(values[index]), float(freq[index])


def covers_band(freq, band):
    freq = np.asarray(freq, dtype=float)
    lo, hi = _band_edges(band)
    if freq.size == 0:
        return False
    return bool(freq.min() <= lo + EDGE_TOLERANCE * abs(lo)
                and freq.max() >= hi - EDGE_TOLERANCE * abs(hi))


def value_at(freq, values, target):
    freq, values = _check_pair(freq, values)
    order = np.argsort(freq)
    freq, values = freq[order], values[order]
    if np.any(np.diff(freq) == 0):
        raise ValueError("freq contains repeated points")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(target, freq, values))
