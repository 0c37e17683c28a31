"""Two-tone third-order intercept."""

import numpy as np

LOAD_OHM = 50.0
SLOPE_TOLERANCE = 0.3
LEAST_SPACING_DB = 3.0


def tone_amplitudes(time, values, freqs, start, span):
    """Peak amplitude of each tone, from a window that holds a whole number of its periods."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    window = (time >= start - 1e-15) & (time <= start + span + 1e-15)
    if np.count_nonzero(window) < 8 * len(freqs):
        raise ValueError(f"too few points in the window {start:g} to {start + span:g} s")
    time, values = time[window], values[window]
    if time[0] > start + 1e-13 or time[-1] < start + span - 1e-13:
        raise ValueError(f"run covers {time[0]:g} to {time[-1]:g} s, not the whole window")

    amplitudes = []
    for freq in freqs:
        cycles = freq * span
        if abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"{freq:g} Hz is no exact bin of a {span:g} s window")
        product = values * np.exp(-2j * np.pi * freq * time)
        amplitudes.append(abs(2.0 / span * np.trapezoid(product, time)))
    return np.array(amplitudes)


def power_dbm(amplitude, load_ohm=LOAD_OHM):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * load_ohm) * 1e3)


def intercept(levels):
    """IIP3 from (tone dBm, fundamental dBm, IM3 dBm) at two or more levels."""
    levels = sorted(levels)
    if len(levels) < 2:
        raise ValueError("need two tone levels")
    pin = np.array([level[0] for level in levels])
    fundamental = np.array([level[1] for level in levels])
    im3 = np.array([level[2] for level in levels])
    if np.min(np.diff(pin)) < LEAST_SPACING_DB:
        raise ValueError(f"tone levels closer than {LEAST_SPACING_DB} dB")

    # check the cubic law between the levels
    slope = float(np.polyfit(pin, im3, 1)[0])
    if abs(slope - 3.0) > SLOPE_TOLERANCE:
        raise ValueError(f"IM3 rises {slope:.2f} dB per dB, not 3, so the levels are "
                         "outside the cubic region or under the numerical floor")

    per_level = pin + (fundamental - im3) / 2
    return float(np.mean(per_level)), per_level, slope
