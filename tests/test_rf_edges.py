import numpy as np
import pytest

import rf


def square(edges_at, stop=10e-6, points=10001, high=1.8):
    time = np.linspace(0, stop, points)
    level = np.zeros(points)
    for edge in edges_at:
        level = np.where(time >= edge, high - level, level)
    return time, level


def test_counts_only_the_edges_after_the_time():
    time, signal = square([1e-6, 2e-6, 6e-6, 7e-6, 8e-6])
    assert rf.edges_after(time, signal, 0.9, 0.0) == 5
    assert rf.edges_after(time, signal, 0.9, 5e-6) == 3
    assert rf.edges_after(time, signal, 0.9, 9e-6) == 0


def test_counts_falling_and_rising_edges_alike():
    time, signal = square([3e-6, 4e-6])
    assert rf.edges_after(time, signal, 0.9, 0.0) == 2
    assert rf.edges_after(time, 1.8 - signal, 0.9, 0.0) == 2


def test_first_rise_skips_a_fall_and_the_time_before():
    time, signal = square([2e-6, 3e-6, 5e-6])
    assert rf.first_rise(time, signal, 0.9) == pytest.approx(2e-6, abs=2e-9)
    assert rf.first_rise(time, signal, 0.9, after=2.5e-6) == pytest.approx(5e-6, abs=2e-9)
    assert rf.first_rise(time, 1.8 - signal, 0.9) == pytest.approx(3e-6, abs=2e-9)


def test_a_signal_that_never_rises_fails():
    time, signal = square([])
    with pytest.raises(rf.MeasurementError):
        rf.first_rise(time, signal, 0.9)


@pytest.mark.parametrize("after", [-1e-6, 11e-6])
def test_a_time_outside_the_data_fails(after):
    time, signal = square([1e-6])
    with pytest.raises(rf.MeasurementError):
        rf.edges_after(time, signal, 0.9, after)


def test_garbled_input_fails():
    time, signal = square([1e-6])
    signal[10] = np.nan
    with pytest.raises(rf.MeasurementError):
        rf.edges_after(time, signal, 0.9, 0.0)
    with pytest.raises(rf.MeasurementError):
        rf.edges_after(time[:-1], signal, 0.9, 0.0)
