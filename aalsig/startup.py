"""Start-up figures from a supply transient."""

import numpy as np


def final_current(time, current, tail=0.5e-6):
    """Mean current over the tail of the run, weighted by time step."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 3:
        raise ValueError("time and current must be equal 1-d arrays of three or more points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    if time[-1] - time[0] <= tail:
        raise ValueError(f"the run ({time[-1] - time[0]:g} s) is no longer than its tail ({tail:g} s)")

    window = time >= time[-1] - tail
    return np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def settled(time, current, tolerance=0.05, tail=0.5e-6):
    """Final current (mean over the tail) and the time after which the current stays within tolerance of it."""
    final = final_current(time, current, tail)
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)

    # find the last sample outside the band
    outside = np.abs(current - final) > tolerance * abs(final)
    if outside[-1]:
        raise ValueError("the current has not settled by the end of the run")
    if not outside.any():
        return final, time[0]
    last = np.flatnonzero(outside)[-1]
    return final, time[last + 1]
