"""Noise figure."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0


def noise_figure_db(inoise, rs=RS):
    inoise = np.asarray(inoise, dtype=float)
    if inoise.size == 0 or not np.all(np.isfinite(inoise)):
        raise ValueError("inoise must be a non-empty array of finite values")
    if np.any(inoise < 0):
        raise ValueError("inoise is a spectral density in V/sqrt(Hz) and cannot be negative")
    if not rs > 0:
        raise ValueError(f"source resistance must be positive, got {rs}")

    # The source resistor of the bench is noiseless, so inoise holds only the added noise.
    return 10 * np.log10(1 + inoise**2 / (4 * BOLTZMANN * T0 * rs))


def input_noise_from_output(onoise, voltage_gain_db):
    onoise = np.asarray(onoise, dtype=float)
    gain = np.asarray(voltage_gain_db, dtype=float)
    if onoise.size == 0 or not (np.all(np.isfinite(onoise)) and np.all(np.isfinite(gain))):
        raise ValueError("onoise and gain must be non-empty and finite")
    if np.any(onoise < 0):
        raise ValueError("onoise is a spectral density in V/sqrt(Hz) and cannot be negative")

    # Divide by the gain from the source EMF, because inoise_spectrum is referred to that source.
    return onoise / 10 ** (gain / 20)
