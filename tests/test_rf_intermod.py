import math

import numpy as np
import pytest

from rf import MeasurementError, intermod

LOW, HIGH = 2.4495e9, 2.4505e9
STEP = 4e-12
SPAN = 2e-6
A1, A3 = 10.0, 40.0
AMPLITUDES = (0.003, 0.006, 0.012, 0.024)  # 27 to 45 dB under the intercept


def known_iip3_db(a1=A1, a3=A3):
    """Intercept of y = a1 x - a3 x^3 in dB of the power of one tone into 1 ohm."""
    return 10 * math.log10(0.5 * 4 * a1 / (3 * a3))


def cubic_record(amplitude, a1=A1, a3=A3, upper=True, load=0.0):
    """Two tones through y = a1 x - a3 x^3, plus load x |x| of a load whose own products
    grow 2 dB/dB, as the mixer fixture's do."""
    time = np.arange(int(round(1.5 * SPAN / STEP))) * STEP
    tones = amplitude * (np.cos(2 * np.pi * LOW * time) + upper * np.cos(2 * np.pi * HIGH * time + 0.7))
    return time, a1 * tones - a3 * tones ** 3 + load * tones * np.abs(tones)


def extract(a1=A1, a3=A3, load=0.0, background=False):
    """IIP3 in dB, the slopes and the worst IM3 phase from cubic records, current = voltage (1 ohm)."""
    levels, fundamentals, products, phases = [], [], [], []
    for amplitude in AMPLITUDES:
        time, output = cubic_record(amplitude, a1, a3, load=load)
        linear = cubic_record(amplitude, a1, 0.0, load=load) if background else None
        fundamental, im3, phase, _ = intermod.two_tone(
            time, output, output, LOW, HIGH, SPAN,
            background=None if linear is None else (linear[0], linear[1], linear[1]))
        levels.append(10 * math.log10(0.5 * amplitude ** 2))
        fundamentals.append(10 * math.log10(fundamental))
        products.append(10 * math.log10(im3))
        phases.append(phase)
    return (*intermod.intercept(levels, fundamentals, products), min(phases))


def known_answer_holds(result, a1=A1, a3=A3):
    iip3, fundamental_slope, im3_slope, phase = result
    return (abs(iip3 - known_iip3_db(a1, a3)) < 0.1 and phase > 170.0
            and not intermod.slope_misses(fundamental_slope, im3_slope))


# KNOWN CUBIC
def test_cubic_gives_its_intercept():
    result = extract()
    assert result[0] == pytest.approx(known_iip3_db(), abs=0.1)
    assert result[1] == pytest.approx(1.0, abs=0.01)
    assert result[2] == pytest.approx(3.0, abs=0.01)
    assert known_answer_holds(result)


def test_doubled_cubic_term_is_told_apart():
    result = extract(a3=2 * A3)
    assert result[0] == pytest.approx(known_iip3_db() - 10 * math.log10(2), abs=0.1)
    assert not known_answer_holds(result)


def test_expanding_cubic_term_is_told_apart():
    # the same |a3| with the other sign gives the same IM3 power, in phase with the tones
    result = extract(a3=-A3)
    assert result[3] < 10.0
    assert not known_answer_holds(result)


def test_products_of_the_load_are_taken_out():
    # at the lowest amplitude the load's own product is as large as the cubic's
    assert not known_answer_holds(extract(load=0.3))
    assert known_answer_holds(extract(load=0.3, background=True))
    time, output = cubic_record(AMPLITUDES[0], load=0.3)
    _, linear = cubic_record(AMPLITUDES[0], a3=0.0, load=0.3)
    _, im3, _, background = intermod.two_tone(time, output, output, LOW, HIGH, SPAN,
                                              background=(time, linear, linear))
    assert 0.3 < background / im3 < 3.0


def test_intercept_of_straight_lines():
    levels = np.array([-50.0, -45.0, -40.0])
    iip3, fundamental_slope, im3_slope = intermod.intercept(levels, levels + 20, 3 * levels + 60)
    assert (iip3, fundamental_slope, im3_slope) == pytest.approx((-20.0, 1.0, 3.0))


# SLOPE CHECK
def test_products_with_slope_two_fail_the_check():
    levels = np.array([-50.0, -45.0, -40.0, -35.0])
    _, fundamental_slope, im3_slope = intermod.intercept(levels, levels + 20, 2 * levels + 30)
    misses = intermod.slope_misses(fundamental_slope, im3_slope)
    assert len(misses) == 1 and "im3 slope 2.000" in misses[0]
    assert intermod.slope_misses(1.0, 3.0) == []
    assert intermod.slope_misses(1.11, 3.0) and intermod.slope_misses(1.0, 2.69)


# GARBLED RECORDS
def test_record_that_cannot_give_products_fails():
    time, output = cubic_record(0.01)
    with pytest.raises(MeasurementError, match="not a whole number"):
        intermod.tone_phasors(time, output, [LOW + 0.3e6], SPAN)
    with pytest.raises(MeasurementError, match="not uniform"):
        bent = time.copy()
        bent[100] += 0.5 * STEP
        intermod.tone_phasors(bent, output, [LOW], SPAN)
    with pytest.raises(MeasurementError, match="longer than the record"):
        intermod.tone_phasors(time, output, [LOW], 2 * SPAN)
    with pytest.raises(MeasurementError, match="NaN"):
        intermod.tone_phasors(time, np.where(time > 1e-6, np.nan, output), [LOW], SPAN)
    time, output = cubic_record(0.01, upper=False)
    with pytest.raises(MeasurementError, match="no power delivered"):
        intermod.two_tone(time, output, output, LOW, HIGH, SPAN)
    with pytest.raises(MeasurementError, match="3 input levels"):
        intermod.intercept([-40, -30], [-20, -10], [-60, -30])
    with pytest.raises(MeasurementError, match="same input level"):
        intermod.intercept([-40, -40, -30], [-20, -20, -10], [-60, -60, -30])
