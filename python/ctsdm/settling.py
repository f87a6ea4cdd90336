"""Settling of a waveform after an event, averaged over clock periods."""

import numpy as np


def window_means(time, value, starts, length):
    """Mean of a piecewise linear waveform over [start, start + length] for each start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError(f"time has {time.size} samples and the waveform {value.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    if starts.size == 0 or starts.min() < time[0] or starts.max() + length > time[-1]:
        raise ValueError("the windows do not lie inside the record")

    # Integrate once, then difference the running integral
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    return (np.interp(starts + length, time, integral) - np.interp(starts, time, integral)) / length


def settling_time(time, value, target, band, start, stop, period, steps=8):
    """Time from `start` until the one-period mean of `value` stays within `band` of `target`.

    Windows one period long start every period/steps from `start` and end by
    `stop`. The figure is the end of the last window outside the band,
    counted from `start`, or zero when none is. A waveform whose last window
    is still outside the band has not settled, and raises ValueError.
    """
    if not stop - start > period > 0:
        raise ValueError(f"the span {start} s to {stop} s is shorter than one period of {period} s")
    count = int(np.floor((stop - start - period) / (period / steps))) + 1
    starts = start + np.arange(count) * period / steps
    error = np.abs(window_means(time, value, starts, period) - target)
    outside = np.nonzero(error > band)[0]
    if outside.size and outside[-1] == count - 1:
        raise ValueError(
            f"still {error[-1]:.4g} away from {target:.4g} in the last period before {stop:.6g} s, "
            f"outside the band of {band:.4g}")
    return 0.0 if outside.size == 0 else starts[outside[-1]] + period - start
