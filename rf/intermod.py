import numpy as np

from .errors import MeasurementError

SLOPE_LIMITS = {"fundamental": (1.0, 0.1), "im3": (3.0, 0.3)}  # (slope, tolerance) in dB/dB


def _uniform(time, signal, what):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise MeasurementError(f"{what}: time and signal must be one-dimensional, equally long, 4 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError(f"{what}: time or signal holds NaN or infinity")
    # Written times carry a few digits only, so the grid is checked to 0.1 % of a
    # step and the DFT takes its times from the first point and the step.
    steps = np.diff(time)
    step = float(np.median(steps))
    if not step > 0.0 or np.abs(steps - step).max() > 1e-3 * step:
        raise MeasurementError(f"{what}: the time grid is not uniform (linearize the waveform first)")
    return time[0] + step * np.arange(time.size), signal, step


def tone_phasors(time, signal, frequencies, span, what="waveform"):
    """Complex amplitudes at frequencies over the last span seconds of a uniform record.

    Every frequency must make a whole number of periods in span, so that the
    tones and their products fall on the DFT's bins and do not leak.
    """
    time, signal, step = _uniform(time, signal, what)
    count = int(round(span / step))
    if count < 4 or abs(count * step - span) > 1e-6 * span:
        raise MeasurementError(f"{what}: span {span:g} s is not a whole number of {step:g} s steps")
    if count > time.size:
        raise MeasurementError(f"{what}: span {span:g} s is longer than the record "
                               f"({time[-1] - time[0] + step:g} s)")
    for frequency in frequencies:
        periods = frequency * span
        if abs(periods - round(periods)) > 1e-6:
            raise MeasurementError(f"{what}: {frequency:g} Hz makes {periods:.4f} periods in {span:g} s, "
                                   "not a whole number")
    window = time[-count:]
    samples = signal[-count:]
    return np.array([2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * window))
                     for frequency in frequencies])


def delivered_powers(time, voltage, current, frequencies, span, what="waveform"):
    """Power in watts delivered at each frequency, the current flowing into the load."""
    volts = tone_phasors(time, voltage, frequencies, span, what)
    amps = tone_phasors(time, current, frequencies, span, what)
    return 0.5 * np.real(volts * np.conj(amps))


def two_tone(time, voltage, current, low, high, span, background=None, what="waveform"):
    """Powers delivered at the upper tone and at the worse third-order product.

    voltage and current are taken at the same port, the current flowing into
    the load. background, a (time, voltage, current) record of the same tones
    with the amplifier made linear, holds the products of the load alone; its
    phasors at the product frequencies are taken from the record's before the
    powers are formed.

    Returns (fundamental_w, im3_w, im3_phase_deg, background_w): im3_phase_deg
    is the worse product's phase against that of the tones' own product (2
    phi(f2) - phi(f1) above, 2 phi(f1) - phi(f2) below), near 180 degrees where
    the products compress the tones and near 0 where they expand them.
    background_w is the load's own worse product, 0 without a background.
    """
    spacing = high - low
    if not 0.0 < spacing < low:
        raise MeasurementError(f"{what}: tones at {low:g} and {high:g} Hz are not two ascending tones")
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    volts = tone_phasors(time, voltage, frequencies, span, what)
    amps = tone_phasors(time, current, frequencies, span, what)
    background_w = 0.0
    if background is not None:
        base_volts = tone_phasors(background[0], background[1], frequencies, span, f"{what} (background)")
        base_amps = tone_phasors(background[0], background[2], frequencies, span, f"{what} (background)")
        background_w = float(np.abs(0.5 * np.real(base_volts[2:] * np.conj(base_amps[2:]))).max())
        volts[2:] -= base_volts[2:]
        amps[2:] -= base_amps[2:]
    power = 0.5 * np.real(volts * np.conj(amps))
    if not power[0] > 0.0 or not power[1] > 0.01 * power[0]:
        raise MeasurementError(f"{what}: no power delivered at {low:g} Hz or {high:g} Hz, "
                               "or the two tones lie more than 20 dB apart")
    lower_product = abs(power[2]) >= abs(power[3])
    product = 2 if lower_product else 3
    reference = (2 * np.angle(volts[0]) - np.angle(volts[1]) if lower_product
                 else 2 * np.angle(volts[1]) - np.angle(volts[0]))
    phase = np.degrees(np.angle(np.exp(1j * (np.angle(volts[product]) - reference))))
    return float(power[1]), float(abs(power[product])), float(abs(phase)), background_w


def intercept(input_db, fundamental_db, im3_db):
    """Input-referred third-order intercept and the fitted slopes of both products.

    All three are in dB of the same kind (dBm, or dB of an amplitude). The
    intercept is that of lines of slope 1 and 3 through the points, which is the
    mean of input + (fundamental - im3) / 2.
    """
    values = [np.asarray(array, dtype=float) for array in (input_db, fundamental_db, im3_db)]
    if any(array.ndim != 1 for array in values) or len({array.size for array in values}) != 1:
        raise MeasurementError("input, fundamental and IM3 levels must be equally long lists")
    inputs, fundamental, im3 = values
    if inputs.size < 3:
        raise MeasurementError(f"the intercept needs 3 input levels or more, got {inputs.size}")
    if not all(np.all(np.isfinite(array)) for array in values):
        raise MeasurementError("an input, fundamental or IM3 level is not finite")
    if np.unique(inputs).size != inputs.size:
        raise MeasurementError("two points have the same input level")
    fundamental_slope = float(np.polyfit(inputs, fundamental, 1)[0])
    im3_slope = float(np.polyfit(inputs, im3, 1)[0])
    return float(np.mean(inputs + (fundamental - im3) / 2.0)), fundamental_slope, im3_slope


def slope_misses(fundamental_slope, im3_slope, limits=SLOPE_LIMITS):
    """Sentences for each slope outside its limits; empty when both hold."""
    misses = []
    for name, slope in (("fundamental", fundamental_slope), ("im3", im3_slope)):
        nominal, tolerance = limits[name]
        if not abs(slope - nominal) <= tolerance:
            misses.append(f"{name} slope {slope:.3f} is outside {nominal:g} +/- {tolerance:g}")
    return misses
