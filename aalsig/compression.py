"""Input 1-dB compression point."""

import numpy as np

SMALL_SIGNAL_POINTS = 3
SMALL_SIGNAL_SPREAD_DB = 0.1
S21_TOLERANCE_DB = 0.5


def input_p1db(pin_dbm, pout_dbm, s21_db=None, s21_tolerance_db=S21_TOLERANCE_DB):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise ValueError(f"pin and pout must be 1-D arrays of one length, got {pin.shape} and {pout.shape}")
    if pin.size < SMALL_SIGNAL_POINTS + 1:
        raise ValueError(f"need at least {SMALL_SIGNAL_POINTS + 1} sweep points, got {pin.size}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise ValueError("pin and pout must be finite")

    # sort the sweep
    order = np.argsort(pin, kind="stable")
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) == 0):
        raise ValueError("input power sweep has repeated points")
    gain = pout - pin

    # average the lowest points
    lowest = gain[:SMALL_SIGNAL_POINTS]
    if lowest.max() - lowest.min() > SMALL_SIGNAL_SPREAD_DB:
        raise ValueError(
            f"sweep starts in compression: gain of the {SMALL_SIGNAL_POINTS} lowest points "
            f"spreads {lowest.max() - lowest.min():.3f} dB")
    gain_ss = float(lowest.mean())
    if s21_db is not None and abs(gain_ss - s21_db) > s21_tolerance_db:
        raise ValueError(
            f"small-signal gain {gain_ss:.3f} dB differs from S21 {s21_db:.3f} dB "
            f"by more than {s21_tolerance_db} dB")

    # interpolate the first 1-dB crossing
    target = gain_ss - 1.0
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise ValueError(
            f"sweep never compresses by 1 dB: least gain {gain.min():.3f} dB, "
            f"small-signal gain {gain_ss:.3f} dB")
    i = below[0]
    fraction = (gain[i - 1] - target) / (gain[i - 1] - gain[i])
    return float(pin[i - 1] + fraction * (pin[i] - pin[i - 1])), gain_ss
