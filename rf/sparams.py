import numpy as np
import skrf

from .errors import MeasurementError
from .sweep import ascending, band_mask, interpolate
from .wrdata import read_wrdata

Z0 = 50.0


def _check_emf(emf):
    if not np.isfinite(emf) or emf == 0.0:
        raise MeasurementError(f"source EMF {emf!r} must be finite and non-zero")


def _frequency(freq):
    return skrf.Frequency.from_f(freq, unit="Hz")


def _db(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0.0):
        raise MeasurementError("zero magnitude has no value in dB")
    return 20.0 * np.log10(magnitude)


def s11_one_port(v_port, emf=1.0):
    """S11 from the port voltage, with the port driven by an EMF behind z0."""
    _check_emf(emf)
    return 2.0 * np.asarray(v_port) / emf - 1.0


def s11_db(v_port, emf=1.0):
    """20log10|S11| at every point of a sweep, from the port voltage."""
    return _db(np.abs(s11_one_port(v_port, emf)))


def one_port_network(freq, v_port, emf=1.0, z0=Z0):
    """One-port skrf.Network from the port voltage of one AC run."""
    freq, (v_port,) = ascending(freq, v_port)
    s = s11_one_port(v_port, emf).reshape(-1, 1, 1)
    return skrf.Network(frequency=_frequency(freq), s=s, z0=z0)


def two_port_network(freq, v1_forward, v2_forward, v1_reverse, v2_reverse, emf=1.0, z0=Z0):
    """Two-port skrf.Network from a port 1 driven and a port 2 driven AC run, the other port in z0."""
    _check_emf(emf)
    freq, (v1_forward, v2_forward, v1_reverse, v2_reverse) = ascending(
        freq, v1_forward, v2_forward, v1_reverse, v2_reverse)
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * v1_forward / emf - 1.0
    s[:, 1, 0] = 2.0 * v2_forward / emf
    s[:, 0, 1] = 2.0 * v1_reverse / emf
    s[:, 1, 1] = 2.0 * v2_reverse / emf - 1.0
    return skrf.Network(frequency=_frequency(freq), s=s, z0=z0)


def two_port_from_wrdata(forward_path, reverse_path, port1="v(p1)", port2="v(p2)", emf=1.0, z0=Z0):
    """Two-port skrf.Network from the wrdata files of the forward and reverse AC runs."""
    freq, forward = read_wrdata(forward_path, required=(port1, port2))
    reverse_freq, reverse = read_wrdata(reverse_path, required=(port1, port2))
    if freq.shape != reverse_freq.shape or not np.allclose(freq, reverse_freq, rtol=1e-9, atol=0.0):
        raise MeasurementError(f"{forward_path} and {reverse_path} have different frequency points")
    return two_port_network(freq, forward[port1], forward[port2], reverse[port1], reverse[port2],
                            emf=emf, z0=z0)


def worst_s11_db(freq, s11, f_lo, f_hi):
    """Largest 20log10|S11| over the points inside [f_lo, f_hi]."""
    freq, (s11,) = ascending(freq, s11)
    return float(np.max(_db(np.abs(s11[band_mask(freq, f_lo, f_hi)]))))


def gain_db(freq, v_out, v_in, f0):
    """Voltage gain in dB from v_in to v_out at f0, interpolating the complex ratio."""
    freq, (v_out, v_in) = ascending(freq, v_out, v_in)
    if np.any(v_in == 0.0):
        raise MeasurementError("input voltage is zero at some point")
    ratio = np.asarray(v_out, dtype=complex) / v_in
    return float(_db(abs(interpolate(freq, ratio, f0))))


def worst_gain_db(freq, v_out, v_in, frequencies):
    """Lowest voltage gain in dB over a list of frequencies."""
    frequencies = list(frequencies)
    if not frequencies:
        raise MeasurementError("no frequency given")
    return min(gain_db(freq, v_out, v_in, f0) for f0 in frequencies)


def _s_matrix(network):
    s = network.s if isinstance(network, skrf.Network) else np.asarray(network)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"stability needs two-port S-parameters, got shape {s.shape}")
    return s


def mu_factor(network):
    """Edwards-Sinsky stability factor mu at every point of a two-port (Network or N x 2 x 2 array)."""
    s = _s_matrix(network)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))
    if np.any(np.isnan(mu)):
        raise MeasurementError("mu is undefined (0/0) at some point")
    return mu


def min_mu(network, f_lo, f_hi):
    """Smallest mu of a two-port Network over the points inside [f_lo, f_hi]."""
    mu = mu_factor(network)
    freq, (order,) = ascending(network.f, np.arange(mu.size))
    return float(np.min(mu[order][band_mask(freq, f_lo, f_hi)]))
