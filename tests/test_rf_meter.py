import math

import numpy as np
import pytest

from rf import MeasurementError
from rf.meter import Procedure, change_sigma, change_variance, gain_sigma_db, read_spectrum

FREQUENCY = np.geomspace(0.01, 1e8, 101)


def flicker_variance(k, procedure):
    """Closed form for a K/f spectrum: -K/T^2 sum c_i c_j psi(t_i - t_j) over the readings."""

    def x2lnx(x):
        x = abs(x)
        return 0.0 if x == 0 else x * x * math.log(x)

    def psi(lag, aperture):
        return 0.5 * x2lnx(lag + aperture) + 0.5 * x2lnx(lag - aperture) - x2lnx(lag)

    readings = []
    for pair in range(procedure.pairs):
        start = pair * procedure.pair_s
        readings += [(start, -1 / procedure.pairs), (start + procedure.gap_s, 1 / procedure.pairs)]
    total = sum(ci * cj * psi(ti - tj, procedure.aperture_s) for ti, ci in readings for tj, cj in readings)
    return -k / procedure.aperture_s**2 * total


# KNOWN ANSWERS

@pytest.mark.parametrize("procedure", [Procedure(1e-3, 0.25e-3, 8), Procedure(20e-3, 1e-3, 3),
                                       Procedure(1e-3, 0.0, 1)])
def test_white_spectrum_gives_s_over_n_t(procedure):
    psd = 4e-14
    expected = psd / (procedure.pairs * procedure.aperture_s)
    assert change_variance(FREQUENCY, np.full_like(FREQUENCY, psd), procedure) == pytest.approx(expected, rel=1e-3)


def test_one_pair_of_flicker_readings_two_apertures_apart():
    # no switching time puts a channel's two readings 2T apart, which gives
    # 2K ((3^2/2) ln 3 - 4 ln 2) for a K/f spectrum
    k = 3e-9
    expected = 2 * k * (4.5 * math.log(3) - 4 * math.log(2))
    assert flicker_variance(k, Procedure(2e-3, 0.0, 1)) == pytest.approx(expected)
    assert change_variance(FREQUENCY, k / FREQUENCY, Procedure(2e-3, 0.0, 1)) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("procedure", [Procedure(1e-3, 0.25e-3, 1), Procedure(1e-3, 0.25e-3, 12),
                                       Procedure(5e-3, 2e-3, 40)])
def test_flicker_spectrum_gives_its_closed_form(procedure):
    k = 2e-9
    found = change_variance(FREQUENCY, k / FREQUENCY, procedure)
    assert found == pytest.approx(flicker_variance(k, procedure), rel=1e-3)


def test_flicker_one_pair_does_not_depend_on_the_aperture():
    k = 1e-9
    short = change_variance(FREQUENCY, k / FREQUENCY, Procedure(1e-3, 1e-3, 1))
    long = change_variance(FREQUENCY, k / FREQUENCY, Procedure(10e-3, 10e-3, 1))
    assert short == pytest.approx(long, rel=1e-3)


def test_sigma_is_the_root_of_the_variance():
    procedure = Procedure(1e-3, 0.25e-3, 8)
    psd = np.full_like(FREQUENCY, 1e-12)
    assert change_sigma(FREQUENCY, psd, procedure) == pytest.approx(math.sqrt(1e-12 / 8e-3), rel=1e-3)


def test_procedure_times():
    procedure = Procedure(1e-3, 0.25e-3, 100)
    assert procedure.slot_s == pytest.approx(1.25e-3)
    assert procedure.gap_s == pytest.approx(2.5e-3)
    assert procedure.pair_s == pytest.approx(5e-3)
    assert procedure.total_s == pytest.approx(0.5)


# GAIN SPREAD

def test_gain_sigma_from_both_changes():
    # 10 % on one change alone is 0.434 dB; the two add in power
    assert gain_sigma_db(8e-3, 0.8e-3, 4e-3, 0.0) == pytest.approx(0.4343, abs=1e-4)
    assert gain_sigma_db(8e-3, 0.0, 4e-3, 0.4e-3) == pytest.approx(0.4343, abs=1e-4)
    assert gain_sigma_db(8e-3, 0.8e-3, 4e-3, 0.4e-3) == pytest.approx(0.4343 * math.sqrt(2), abs=1e-4)


@pytest.mark.parametrize("det, det_in", [(0.0, 1e-3), (1e-3, -1e-3)])
def test_gain_sigma_needs_positive_changes(det, det_in):
    with pytest.raises(MeasurementError):
        gain_sigma_db(det, 1e-5, det_in, 1e-5)


# BAD INPUTS

def test_spectrum_that_has_not_fallen_off_fails():
    frequency = np.geomspace(0.01, 1e3, 51)
    with pytest.raises(MeasurementError, match="fallen off"):
        change_variance(frequency, np.full_like(frequency, 1e-12), Procedure(1e-6, 0.0, 1))


@pytest.mark.parametrize("psd", [np.full(101, -1e-12), np.full(101, np.nan)])
def test_bad_density_fails(psd):
    with pytest.raises(MeasurementError):
        change_variance(FREQUENCY, psd, Procedure(1e-3, 0.0, 1))


@pytest.mark.parametrize("aperture, switching, pairs", [(0.0, 0.0, 1), (1e-3, -1e-3, 1), (1e-3, 0.0, 0),
                                                        (1e-3, 0.0, 2.5)])
def test_bad_procedure_fails(aperture, switching, pairs):
    with pytest.raises(MeasurementError):
        Procedure(aperture, switching, pairs)


SPECTRUM = """ frequency onoise_spectrum
 1.0e-02 1.0e-03
 1.0e+00 1.0e-04
 1.0e+02 1.0e-05
"""


def test_reads_a_spectrum_file(tmp_path):
    path = tmp_path / "noise_det.txt"
    path.write_text(SPECTRUM)
    frequency, psd = read_spectrum(path)
    np.testing.assert_allclose(frequency, [1e-2, 1.0, 1e2])
    np.testing.assert_allclose(psd, [1e-6, 1e-8, 1e-10])


@pytest.mark.parametrize("text, message", [
    (" frequency inoise_spectrum\n 1.0 1.0e-4\n 2.0 1.0e-4\n", "onoise_spectrum"),
    (" frequency onoise_spectrum\n 1.0 1.0e-4\n 2.0 abc\n", "not a number"),
    (" frequency onoise_spectrum\n 1.0 1.0e-4\n 2.0\n", "columns"),
    (" time onoise_spectrum\n 1.0 1.0e-4\n 2.0 1.0e-4\n", "not frequency"),
])
def test_missing_or_garbled_column_fails(tmp_path, text, message):
    path = tmp_path / "noise_det.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_spectrum(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_spectrum(tmp_path / "noise_det.txt")
