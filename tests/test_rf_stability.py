import numpy as np
import pytest

from rf import MeasurementError, min_mu, mu_factor, two_port_from_wrdata, two_port_network

Z0 = 50.0


def network_of(run_deck, deck):
    folder, values = run_deck(deck)
    return two_port_from_wrdata(folder / "forward.txt", folder / "reverse.txt"), values


def abcd_to_s(a, b, c, d):
    """Closed-form S-parameters of an ABCD matrix between two z0 ports."""
    denominator = a + b / Z0 + c * Z0 + d
    s = np.empty((np.size(denominator), 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / Z0 - c * Z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / Z0 - c * Z0 + d) / denominator
    return s


def geometric_mu(s, points=200001):
    """Distance from the chart centre to the nearest load that puts the input on the unit circle."""
    # Gamma_in = exp(j theta) is mapped back to the load plane, independently of the mu formula.
    theta = np.linspace(0.0, 2 * np.pi, points)
    result = []
    for (s11, s12), (s21, s22) in s:
        delta = s11 * s22 - s12 * s21
        gamma_in = np.exp(1j * theta)
        gamma_load = (gamma_in - s11) / (s22 * gamma_in - delta)
        result.append(np.min(np.abs(gamma_load)))
    return np.array(result)


def test_matched_attenuator(run_deck):
    network, values = network_of(run_deck, "pi_attenuator_ac.sp")
    k = 10 ** (values["loss_db"] / 20)
    np.testing.assert_allclose(network.s[:, 1, 0], 1 / k, rtol=1e-9)
    np.testing.assert_allclose(np.abs(network.s[:, 0, 0]), 0.0, atol=1e-9)
    # S11 = S22 = 0 leaves mu = 1 / |S21|^2, the power loss
    np.testing.assert_allclose(mu_factor(network), k**2, rtol=1e-8)
    assert min_mu(network, 1e8, 1e10) == pytest.approx(k**2, rel=1e-8)


def test_lossy_rc_tee(run_deck):
    network, values = network_of(run_deck, "rc_tee.sp")
    y = 2j * np.pi * network.f * values["cshunt"]
    r1, r2 = values["rseries1"], values["rseries2"]
    expected_s = abcd_to_s(1 + r1 * y, (1 + r1 * y) * r2 + r1, y, 1 + r2 * y)
    np.testing.assert_allclose(network.s, expected_s, rtol=1e-6, atol=1e-9)

    mu = mu_factor(network)
    assert np.all(mu > 1.0)
    np.testing.assert_allclose(mu, geometric_mu(expected_s), rtol=1e-6)
    band = (network.f >= 1e8) & (network.f <= 1e10)
    assert min_mu(network, 1e8, 1e10) == pytest.approx(mu[band].min(), rel=1e-12)


def test_lossless_lc_section(run_deck):
    network, _ = network_of(run_deck, "lc_lowpass.sp")
    np.testing.assert_allclose(np.abs(network.s[:, 0, 0]) ** 2 + np.abs(network.s[:, 1, 0]) ** 2, 1.0, rtol=1e-9)
    np.testing.assert_allclose(mu_factor(network), 1.0, rtol=1e-6)


def test_non_reciprocal_two_port(run_deck):
    network, _ = network_of(run_deck, "active_feedback.sp")
    mu = mu_factor(network)
    np.testing.assert_allclose(mu, geometric_mu(network.s), rtol=1e-6)
    assert np.all(mu < 1.0) and np.all(np.abs(network.s[:, 0, 0]) < 1.0)


def test_active_two_port_below_one():
    # unilateral with |S22| > 1: mu = 1 / |S22|
    s = np.array([[[0.3, 0.0], [4.0, 1.25]]], dtype=complex)
    assert mu_factor(s)[0] == pytest.approx(0.8, rel=1e-12)
    assert mu_factor(s)[0] == pytest.approx(geometric_mu(s)[0], rel=1e-6)


def test_min_mu_picks_the_worst_point_in_both_orders():
    freq = np.array([1e8, 1e9, 5e9, 1e10, 2e10])
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = [0.5, 0.9, 0.5, 0.7, 0.99]
    network = two_port_network(freq, s[:, 0, 0] / 2 + 0.5, s[:, 1, 0] / 2, s[:, 0, 1] / 2, s[:, 1, 1] / 2 + 0.5)
    reverse = two_port_network(freq[::-1], (s[:, 0, 0] / 2 + 0.5)[::-1], (s[:, 1, 0] / 2)[::-1],
                               (s[:, 0, 1] / 2)[::-1], (s[:, 1, 1] / 2 + 0.5)[::-1])
    expected = 1 / 0.9**2
    assert min_mu(network, 1e8, 1e10) == pytest.approx(expected, rel=1e-12)
    assert min_mu(reverse, 1e8, 1e10) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(MeasurementError, match="not inside"):
        min_mu(network, 1e8, 3e10)


def test_mu_rejects_one_port():
    with pytest.raises(MeasurementError, match="two-port"):
        mu_factor(np.zeros((3, 1, 1), dtype=complex))
