import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from rf import (MeasurementError, available_power_dbm, emf_amplitude, fundamental_amplitude,
                input_p1db_dbm, read_wrdata, step_gains_db)

F0 = 2.45e9
PERIOD = 1 / F0
SATURATION = 0.2  # V
SMALL_GAIN = 5.0


def tanh_fundamental(x):
    """Fundamental amplitude of tanh(x sin(wt))."""
    return 2 / np.pi * quad(lambda theta: np.tanh(x * np.sin(theta)) * np.sin(theta), 0, np.pi,
                            epsabs=1e-14, epsrel=1e-13)[0]


def tanh_p1db_dbm():
    """Available input power where SATURATION tanh(SMALL_GAIN e / SATURATION) has lost 1 dB of gain."""
    x = brentq(lambda x: tanh_fundamental(x) / x - 10 ** (-1 / 20), 0.1, 3.0, xtol=1e-14)
    return available_power_dbm(x * SATURATION / SMALL_GAIN)


def stepped_sine(powers, periods_per_step=12, transfer=None, seed=1):
    """Jittered time points and the output of a stepped-power sine, with (start, stop, dBm) windows."""
    rng = np.random.default_rng(seed)
    step_time = periods_per_step * PERIOD
    time = np.linspace(0.0, len(powers) * step_time, len(powers) * periods_per_step * 40 + 1)
    time[1:-1] += rng.uniform(-0.4, 0.4, time.size - 2) * (time[1] - time[0])
    index = np.minimum((time // step_time).astype(int), len(powers) - 1)
    emf = np.array([emf_amplitude(p) for p in powers])[index] * np.sin(2 * np.pi * F0 * time)
    output = transfer(emf) if transfer else SMALL_GAIN * emf
    # the first two periods of each step are left to settle
    windows = [(i * step_time + 2 * PERIOD, (i + 1) * step_time, p) for i, p in enumerate(powers)]
    return time, output, windows


def tanh_transfer(emf):
    return SATURATION * np.tanh(SMALL_GAIN * emf / SATURATION)


# POWER AND AMPLITUDE

def test_available_power():
    # 1 mW available from 50 ohm needs an EMF of 2 * sqrt(2 * 50 * 1e-3) = 0.632 V peak
    assert available_power_dbm(2 * np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-12)
    assert emf_amplitude(-30.0) == pytest.approx(2 * np.sqrt(0.1) / np.sqrt(1000), rel=1e-12)
    assert available_power_dbm(emf_amplitude(-22.0)) == pytest.approx(-22.0, abs=1e-12)
    with pytest.raises(MeasurementError):
        available_power_dbm(0.0)


def test_fundamental_ignores_offset_and_harmonics():
    time = np.linspace(0, 10 * PERIOD, 4001)
    signal = 0.7 + 0.25 * np.cos(2 * np.pi * F0 * time + 0.4) + 0.1 * np.sin(4 * np.pi * F0 * time)
    assert fundamental_amplitude(time, signal, F0, 0.3 * PERIOD, 9.9 * PERIOD) == pytest.approx(0.25, rel=1e-4)


def test_rc_lowpass_transient(run_deck):
    folder, values = run_deck("rc_tran.sp")
    time, vectors = read_wrdata(folder / "tran.txt")
    expected = 0.1 / abs(1 + 2j * np.pi * F0 * values["rseries"] * values["cshunt"])
    assert fundamental_amplitude(time, vectors["v(src)"], F0, 2e-9, 4e-9) == pytest.approx(0.1, rel=1e-3)
    assert fundamental_amplitude(time, vectors["v(out)"], F0, 2e-9, 4e-9) == pytest.approx(expected, rel=1e-3)


def test_window_checks():
    time = np.linspace(0, 10 * PERIOD, 2001)
    signal = np.sin(2 * np.pi * F0 * time)
    with pytest.raises(MeasurementError, match="fewer than 2"):
        fundamental_amplitude(time, signal, F0, 0.0, 1.9 * PERIOD)
    with pytest.raises(MeasurementError, match="not inside"):
        fundamental_amplitude(time, signal, F0, 5 * PERIOD, 11 * PERIOD)
    with pytest.raises(MeasurementError, match="empty"):
        fundamental_amplitude(time, signal, F0, 5 * PERIOD, 5 * PERIOD)
    with pytest.raises(MeasurementError, match="NaN"):
        fundamental_amplitude(time, np.where(time > 5 * PERIOD, np.nan, signal), F0, 0.0, 4 * PERIOD)
    with pytest.raises(MeasurementError, match="ascending"):
        fundamental_amplitude(time[::-1], signal, F0, 0.0, 4 * PERIOD)


# COMPRESSION POINT

def test_tanh_p1db():
    expected = tanh_p1db_dbm()
    powers = list(np.arange(-45.0, -5.0, 1.7))
    time, output, windows = stepped_sine(powers, transfer=tanh_transfer)
    found = input_p1db_dbm(time, output, F0, windows)
    assert found == pytest.approx(expected, abs=0.2)

    # same answer from the steps in any order
    assert input_p1db_dbm(time, output, F0, windows[::-1]) == found
    assert input_p1db_dbm(time, output, F0, windows[3::2] + windows[::2]) == found


def test_small_signal_gain_of_steps():
    powers = [-40.0, -35.0, -30.0]
    time, output, windows = stepped_sine(powers)
    curve = step_gains_db(time, output, F0, windows[::-1])
    assert [power for power, _ in curve] == powers
    for _, gain in curve:
        assert gain == pytest.approx(20 * np.log10(SMALL_GAIN), abs=1e-3)


def test_linear_signal_never_compresses():
    time, output, windows = stepped_sine([-40.0, -30.0, -20.0, -10.0, 0.0])
    with pytest.raises(MeasurementError, match="no 1 dB compression"):
        input_p1db_dbm(time, output, F0, windows)


def test_compression_bad_steps():
    time, output, windows = stepped_sine([-40.0, -30.0], transfer=tanh_transfer)
    with pytest.raises(MeasurementError, match="2 input steps"):
        input_p1db_dbm(time, output, F0, windows[:1])
    with pytest.raises(MeasurementError, match="same input power"):
        input_p1db_dbm(time, output, F0, [windows[0], (windows[1][0], windows[1][1], -40.0)])
    with pytest.raises(MeasurementError, match="not inside"):
        input_p1db_dbm(time, output, F0, windows + [(time[-1], time[-1] + 5 * PERIOD, -20.0)])
    with pytest.raises(MeasurementError, match="no output"):
        input_p1db_dbm(time, np.zeros_like(output), F0, windows)
