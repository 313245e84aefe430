import numpy as np

from .compression import _waveform
from .errors import MeasurementError


def edges_after(time, signal, threshold, after):
    """Crossings of threshold, either way, at times later than after."""
    time, signal = _waveform(time, signal)
    if not np.isfinite(threshold):
        raise MeasurementError(f"threshold {threshold!r} is not a number")
    if not time[0] <= after <= time[-1]:
        raise MeasurementError(f"time {after:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")
    late = time >= after
    high = signal[late] > threshold
    return int(np.count_nonzero(high[1:] != high[:-1]))


def first_rise(time, signal, threshold, after=None):
    """Time of the first rising crossing of threshold, after a given time if one is given."""
    time, signal = _waveform(time, signal)
    high = signal > threshold
    rising = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if after is not None:
        rising = rising[time[rising] >= after]
    if rising.size == 0:
        raise MeasurementError(f"the signal never rises through {threshold:g}")
    return float(time[rising[0]])
