import numpy as np
import pytest

from rf import (MeasurementError, gain_db, one_port_network, read_wrdata, s11_db, s11_one_port,
                two_port_from_wrdata, two_port_network, worst_gain_db, worst_s11_db)

Z0 = 50.0
TIGHT = dict(rtol=1e-6, atol=1e-9)


def series_s(z):
    """Closed-form S-parameters of a series impedance between two z0 ports."""
    return z / (z + 2 * Z0), 2 * Z0 / (z + 2 * Z0)


def shunt_s(y):
    """Closed-form S-parameters of a shunt admittance between two z0 ports."""
    return -y * Z0 / (2 + y * Z0), 2 / (2 + y * Z0)


def network_of(run_deck, deck):
    folder, values = run_deck(deck)
    return two_port_from_wrdata(folder / "forward.txt", folder / "reverse.txt"), values


def assert_symmetric(network, s11, s21):
    np.testing.assert_allclose(network.s[:, 0, 0], s11, **TIGHT)
    np.testing.assert_allclose(network.s[:, 1, 1], s11, **TIGHT)
    np.testing.assert_allclose(network.s[:, 1, 0], s21, **TIGHT)
    np.testing.assert_allclose(network.s[:, 0, 1], s21, **TIGHT)


# KNOWN NETWORKS

def test_series_resistor(run_deck):
    network, values = network_of(run_deck, "series_r.sp")
    assert network.nports == 2 and np.all(network.z0 == Z0)
    assert_symmetric(network, *series_s(values["rseries"]))


def test_shunt_capacitor(run_deck):
    network, values = network_of(run_deck, "shunt_c.sp")
    omega = 2 * np.pi * network.f
    assert_symmetric(network, *shunt_s(1j * omega * values["cshunt"]))


def test_series_rc(run_deck):
    network, values = network_of(run_deck, "series_rc.sp")
    z = values["rseries"] + 1 / (2j * np.pi * network.f * values["cseries"])
    assert_symmetric(network, *series_s(z))


def test_non_reciprocal_two_port(run_deck):
    network, values = network_of(run_deck, "active_feedback.sp")
    feedback = 1 / values["rfeedback"]
    y11, y12 = 1 / values["rin"] + feedback, -feedback
    y21, y22 = -values["gm"] - feedback, 1 / values["rout"] + feedback
    determinant = (1 + y11 * Z0) * (1 + y22 * Z0) - y12 * y21 * Z0**2
    expected = np.array([[(1 - y11 * Z0) * (1 + y22 * Z0) + y12 * y21 * Z0**2, -2 * y12 * Z0],
                         [-2 * y21 * Z0, (1 + y11 * Z0) * (1 - y22 * Z0) + y12 * y21 * Z0**2]]) / determinant
    np.testing.assert_allclose(network.s, np.broadcast_to(expected, network.s.shape), **TIGHT)
    assert abs(network.s[0, 1, 0]) > 10 * abs(network.s[0, 0, 1])


def test_one_port_rc_load(run_deck):
    folder, values = run_deck("one_port_rc.sp")
    freq, vectors = read_wrdata(folder / "port.txt", required=("v(p1)",))
    z = 1 / (1 / values["rload"] + 2j * np.pi * freq * values["cload"])
    expected = (z - Z0) / (z + Z0)
    np.testing.assert_allclose(s11_one_port(vectors["v(p1)"]), expected, **TIGHT)
    np.testing.assert_allclose(one_port_network(freq, vectors["v(p1)"]).s[:, 0, 0], expected, **TIGHT)


def test_emf_scaling():
    np.testing.assert_allclose(s11_one_port(np.array([0.25, 0.5]), emf=0.5), [0.0, 1.0])
    with pytest.raises(MeasurementError):
        s11_one_port(np.array([0.5]), emf=0.0)


def test_s11_in_db_at_every_point():
    # a port at 0.25 of the EMF is a 16.7 ohm load, S11 = -0.5; at 0.6 it is 75 ohm, S11 = +0.2
    v_port = np.array([0.25, 0.6, 0.5 + 0.25j])
    expected = 20 * np.log10([0.5, 0.2, 0.5])
    np.testing.assert_allclose(s11_db(v_port), expected, rtol=0, atol=1e-12)
    np.testing.assert_allclose(s11_db(v_port / 2, emf=0.5), expected, rtol=0, atol=1e-12)
    with pytest.raises(MeasurementError, match="zero magnitude"):
        s11_db(np.array([0.25, 0.5]))


def test_gain_of_series_resistor(run_deck):
    folder, values = run_deck("series_r.sp")
    freq, vectors = read_wrdata(folder / "forward.txt")
    r = values["rseries"]
    expected = 20 * np.log10(Z0 / (Z0 + r))
    assert gain_db(freq, vectors["v(p2)"], vectors["v(p1)"], 2.45e9) == pytest.approx(expected, abs=1e-9)


def test_reverse_run_must_match_forward(tmp_path):
    (tmp_path / "forward.txt").write_text(" frequency v(p1) v(p1) v(p2) v(p2)\n 1e9 1 0 0 0\n 2e9 1 0 0 0\n")
    (tmp_path / "reverse.txt").write_text(" frequency v(p1) v(p1) v(p2) v(p2)\n 1e9 1 0 0 0\n 3e9 1 0 0 0\n")
    with pytest.raises(MeasurementError, match="different frequency"):
        two_port_from_wrdata(tmp_path / "forward.txt", tmp_path / "reverse.txt")


# WORST IN BAND

FREQ = np.array([2.0e9, 2.2e9, 2.3e9, 2.45e9, 2.6e9, 2.7e9, 2.9e9])


@pytest.mark.parametrize("worst_at", [1, 5])
def test_worst_s11_at_either_band_edge(worst_at):
    s11 = np.full(FREQ.size, 0.1 + 0.05j)
    s11[worst_at] = 0.35j
    s11[0] = s11[-1] = 0.9  # outside the band, so never picked
    expected = 20 * np.log10(0.35)
    assert worst_s11_db(FREQ, s11, 2.2e9, 2.7e9) == pytest.approx(expected, abs=1e-12)
    assert worst_s11_db(FREQ[::-1], s11[::-1], 2.2e9, 2.7e9) == pytest.approx(expected, abs=1e-12)


def test_worst_s11_needs_band_in_data():
    s11 = np.full(FREQ.size, 0.1)
    with pytest.raises(MeasurementError, match="not inside"):
        worst_s11_db(FREQ, s11, 2.2e9, 3.0e9)
    with pytest.raises(MeasurementError, match="not inside"):
        worst_s11_db(FREQ, s11, 1.0e9, 1.5e9)
    with pytest.raises(MeasurementError, match="fewer than 2"):
        worst_s11_db(FREQ, s11, 2.31e9, 2.44e9)
    with pytest.raises(MeasurementError, match="empty"):
        worst_s11_db(FREQ, s11, 2.7e9, 2.2e9)
    with pytest.raises(MeasurementError, match="NaN"):
        worst_s11_db(FREQ, np.where(FREQ == 2.45e9, np.nan, 0.1), 2.2e9, 2.7e9)


def test_gain_interpolates_complex_ratio():
    freq = np.array([1e9, 2e9, 3e9])
    v_in = np.array([2.0, 2.0j, -1.0])
    ratio = np.array([4.0, 1.0 + 1.0j, 3.0j])
    # midway between 2 and 3 GHz the ratio is 0.5 + 2j, not the mean of the magnitudes
    expected = 20 * np.log10(abs(0.5 + 2.0j))
    assert gain_db(freq, ratio * v_in, v_in, 2.5e9) == pytest.approx(expected, abs=1e-12)
    assert gain_db(freq[::-1], (ratio * v_in)[::-1], v_in[::-1], 2.5e9) == pytest.approx(expected, abs=1e-12)
    assert gain_db(freq, ratio * v_in, v_in, 1e9) == pytest.approx(20 * np.log10(4.0), abs=1e-12)


def test_gain_outside_data_raises():
    freq = np.array([1e9, 2e9])
    with pytest.raises(MeasurementError, match="outside"):
        gain_db(freq, np.ones(2), np.ones(2), 2.45e9)
    with pytest.raises(MeasurementError, match="zero"):
        gain_db(freq, np.ones(2), np.array([1.0, 0.0]), 1.5e9)


def test_worst_gain_in_both_orders():
    freq = np.array([2.0e9, 2.2e9, 2.45e9, 2.7e9, 3.0e9])
    v_out = np.array([5.0, 4.0, 6.0, 3.0, 2.0])
    v_in = np.ones(5)
    expected = 20 * np.log10(3.0)
    assert worst_gain_db(freq, v_out, v_in, [2.2e9, 2.7e9]) == pytest.approx(expected, abs=1e-12)
    assert worst_gain_db(freq, v_out, v_in, [2.7e9, 2.2e9]) == pytest.approx(expected, abs=1e-12)
    v_out[1], v_out[3] = v_out[3], v_out[1]
    assert worst_gain_db(freq, v_out, v_in, [2.2e9, 2.7e9]) == pytest.approx(expected, abs=1e-12)
    with pytest.raises(MeasurementError):
        worst_gain_db(freq, v_out, v_in, [])


def test_network_from_reversed_sweep():
    freq = np.array([1e9, 2e9, 3e9])
    v1 = np.array([0.6, 0.55 + 0.1j, 0.5 + 0.2j])
    v2 = np.array([0.3, 0.25, 0.2j])
    forward = two_port_network(freq, v1, v2, v2, v1)
    backward = two_port_network(freq[::-1], v1[::-1], v2[::-1], v2[::-1], v1[::-1])
    np.testing.assert_array_equal(forward.f, backward.f)
    np.testing.assert_array_equal(forward.s, backward.s)
    assert forward.s[0, 0, 0] == pytest.approx(0.2) and forward.s[2, 1, 0] == pytest.approx(0.4j)
