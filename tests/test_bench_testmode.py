import numpy as np
import pytest

from benches import testmode_post as testmode


def test_meter_rounds_to_its_resolution():
    assert testmode.metered(123.4e-6) == pytest.approx(120e-6)
    assert testmode.metered(-126e-6) == pytest.approx(-130e-6)
    assert testmode.metered(0.2e-3, resolution=1e-4) == pytest.approx(0.2e-3)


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
    time = np.linspace(0, 400e-9, 4001)
    on = time >= 200e-9
    vectors = {
        "v(det)": 0.375 + 2e-4 * on,
        "v(det_in)": 0.375 + 1e-4 * on,
        "v(det_ref)": 0.370 + 0.03e-4 * on,
    }
    assert testmode.change(time, vectors, "det", True) == pytest.approx(1.97e-4)
    assert testmode.change(time, vectors, "det_in", True) == pytest.approx(0.97e-4)
    assert testmode.change(time, vectors, "det_in", False) == pytest.approx(1.0e-4)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 101)
    vectors = {"v(det)": np.zeros(101), "v(det_ref)": np.zeros(101)}
    with pytest.raises(SystemExit):
        testmode.change(time, vectors, "det", True)


def test_missing_or_garbled_calibration_fails(tmp_path):
    with pytest.raises(SystemExit):
        testmode.load_calibration(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 2.0 3.0\n")
    with pytest.raises(SystemExit):
        testmode.load_calibration(garbled)
