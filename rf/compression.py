import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

Z0 = 50.0
POINTS_PER_PERIOD = 256  # uniform resampling grid of the DFT


def available_power_dbm(amplitude, z0=Z0):
    """Available power in dBm of a sine source of EMF amplitude behind z0."""
    if not amplitude > 0.0:
        raise MeasurementError(f"EMF amplitude {amplitude!r} must be positive")
    return float(10.0 * np.log10(amplitude**2 / (8.0 * z0) / 1e-3))


def emf_amplitude(power_dbm, z0=Z0):
    """EMF amplitude behind z0 of a sine source with the given available power in dBm."""
    return float(np.sqrt(8.0 * z0 * 1e-3 * 10.0 ** (power_dbm / 10.0)))


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be one-dimensional, equally long, 2 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("time or signal holds NaN or infinity")
    if np.any(np.diff(time) < 0.0):
        raise MeasurementError("time is not ascending")

    # repeated time points: keep the later sample
    keep = np.append(np.diff(time) > 0.0, True)
    return time[keep], signal[keep]


def fundamental_amplitude(time, signal, frequency, start, stop):
    """Amplitude at frequency by a DFT over the whole periods of [start, stop] that end at stop."""
    time, signal = _waveform(time, signal)
    if not frequency > 0.0:
        raise MeasurementError(f"frequency {frequency!r} must be positive")
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s is not inside the data ({time[0]:g} to {time[-1]:g} s)")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 2:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds fewer than 2 whole periods")

    # The transient step is not uniform, so the signal is resampled by a cubic
    # spline on a grid of whole periods. A linear resampling would lose about
    # (w h)^2 / 12 of the amplitude at time step h. The window closes at stop, so
    # the settling at the start of a step is skipped.
    count = periods * POINTS_PER_PERIOD
    grid = stop - periods / frequency + np.arange(count) * (periods / frequency / count)
    grid = np.clip(grid, time[0], time[-1])
    first = max(np.searchsorted(time, grid[0]) - 3, 0)
    last = min(np.searchsorted(time, grid[-1]) + 3, time.size)
    if last - first < 4:
        samples = np.interp(grid, time, signal)
    else:
        samples = CubicSpline(time[first:last], signal[first:last])(grid)
    phasor = 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
    return float(abs(phasor))


def _steps(steps):
    steps = [(float(start), float(stop), float(power)) for start, stop, power in steps]
    if len(steps) < 2:
        raise MeasurementError("compression needs 2 input steps or more")
    steps.sort(key=lambda step: step[2])
    powers = [step[2] for step in steps]
    if len(set(powers)) != len(powers):
        raise MeasurementError("two steps have the same input power")
    return steps


def step_gains_db(time, signal, frequency, steps, z0=Z0):
    """(input dBm, gain dB) of each (start, stop, dBm) step, in ascending power."""
    curve = []
    for start, stop, power in _steps(steps):
        amplitude = fundamental_amplitude(time, signal, frequency, start, stop)
        if not amplitude > 0.0:
            raise MeasurementError(f"no output at {frequency:g} Hz in step {start:g} to {stop:g} s")
        curve.append((power, 20.0 * np.log10(amplitude / emf_amplitude(power, z0))))
    return curve


def input_p1db_dbm(time, signal, frequency, steps, z0=Z0):
    """Input power in dBm where the gain falls 1 dB below that of the lowest step."""
    curve = step_gains_db(time, signal, frequency, steps, z0)
    small_signal = curve[0][1]
    for (power_below, gain_below), (power, gain) in zip(curve, curve[1:]):
        drop_below = gain_below - small_signal
        drop = gain - small_signal
        if drop <= -1.0:
            return float(power_below + (-1.0 - drop_below) * (power - power_below) / (drop - drop_below))
    raise MeasurementError(
        f"gain falls only {small_signal - min(gain for _, gain in curve):.2f} dB within the steps, "
        "so there is no 1 dB compression point")
