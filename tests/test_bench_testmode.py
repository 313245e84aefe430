import numpy as np
import pytest

from benches import testmode_post as testmode

END_S = testmode.ON_WINDOWS[-1][1]                # the bench's run length


def test_meter_rounds_to_its_resolution():
    assert testmode.METER_RESOLUTION_V == pytest.approx(0.1e-3)
    assert testmode.metered(1.234e-3) == pytest.approx(1.2e-3)
    assert testmode.metered(-1.26e-3) == pytest.approx(-1.3e-3)
    assert testmode.metered(123.4e-6, resolution=1e-5) == pytest.approx(120e-6)


def test_ratio_of_changes_in_db():
    assert testmode.ratio_db(2e-4, 1e-4) == pytest.approx(3.0103, abs=1e-4)
    assert testmode.ratio_db(1e-4, 2e-4) == pytest.approx(-3.0103, abs=1e-4)


@pytest.mark.parametrize("det, det_in", [(0.0, 1e-4), (1e-4, 0.0), (-1e-4, 1e-4)])
def test_a_change_that_is_not_positive_fails(det, det_in):
    with pytest.raises(SystemExit):
        testmode.ratio_db(det, det_in)


def test_estimate_adds_the_calibrated_offset():
    table = np.array([[2.0, 20.0]])
    assert testmode.estimate_db(2.0, table) == pytest.approx(22.0)
    assert testmode.estimate_db(5.0, table) == pytest.approx(25.0)
    table = np.array([[0.0, 10.0], [4.0, 12.0]])
    assert testmode.estimate_db(2.0, table) == pytest.approx(13.0)


def test_change_uses_det_ref_and_both_windows():
    time = np.linspace(0, END_S, 5001)
    on = time >= testmode.STEP_S + 1e-9
    vectors = {
        "v(det)": 0.575 + 6e-3 * on,
        "v(det_in)": 0.575 + 3e-3 * on,
        "v(det_ref)": 0.570 + 0.03e-3 * on,
    }
    window = testmode.ON_WINDOWS[0]
    assert testmode.change(time, vectors, "det", window, True) == pytest.approx(5.97e-3)
    assert testmode.change(time, vectors, "det_in", window, True) == pytest.approx(2.97e-3)
    assert testmode.change(time, vectors, "det_in", window, False) == pytest.approx(3.0e-3)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 101)
    vectors = {"v(det)": np.zeros(101), "v(det_ref)": np.zeros(101)}
    with pytest.raises(SystemExit):
        testmode.change(time, vectors, "det", testmode.ON_WINDOWS[0], True)


def first_order(tau, ripple=0.0):
    time = np.linspace(0, END_S, 50001)
    rise = np.where(time >= testmode.STEP_S, 1 - np.exp(-(time - testmode.STEP_S) / tau), 0.0)
    return time, 5e-3 * rise + ripple * np.sin(2 * np.pi * 2.45e9 * time)


@pytest.mark.parametrize("tau", [20e-9, 40e-9, 60e-9])
def test_time_constant_of_a_first_order_step(tau):
    time, volts = first_order(tau, ripple=2e-3)
    found = testmode.time_constant(time, volts, testmode.STEP_S, testmode.ON_WINDOWS[1])
    assert found == pytest.approx(tau, rel=0.08)


def test_time_constant_of_a_falling_step():
    time, volts = first_order(40e-9)
    found = testmode.time_constant(time, -volts, testmode.STEP_S, testmode.ON_WINDOWS[1])
    assert found == pytest.approx(40e-9, rel=0.08)


def test_overshoot_of_a_second_order_step():
    time = np.linspace(0, END_S, 50001)
    after = np.clip(time - testmode.STEP_S, 0, None)
    zeta, omega = 0.5, 2 * np.pi * 10e6
    damped = omega * np.sqrt(1 - zeta**2)
    rise = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * after))
    expected = np.exp(-zeta * np.pi / np.sqrt(1 - zeta**2))
    found = testmode.overshoot(time, 5e-3 * rise, testmode.STEP_S, testmode.ON_WINDOWS[1])
    assert found == pytest.approx(expected, abs=0.01)
    time, volts = first_order(40e-9)
    assert testmode.overshoot(time, volts, testmode.STEP_S, testmode.ON_WINDOWS[1]) == pytest.approx(0.0, abs=1e-3)


def test_a_reading_that_never_moves_fails():
    time = np.linspace(0, END_S, 501)
    with pytest.raises(SystemExit):
        testmode.time_constant(time, np.zeros(time.size), testmode.STEP_S, testmode.ON_WINDOWS[1])


def test_missing_or_garbled_calibration_fails(tmp_path):
    with pytest.raises(SystemExit):
        testmode.load_calibration(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 2.0 3.0\n")
    with pytest.raises(SystemExit):
        testmode.load_calibration(garbled)


def test_procedure_fits_one_second_with_four_readings_a_pair():
    procedure = testmode.PROCEDURE
    assert procedure.total_s <= 1.0
    assert procedure.pair_s == pytest.approx(4 * (procedure.aperture_s + procedure.switching_s))
    assert testmode.NOISE_SIGMAS == 3
