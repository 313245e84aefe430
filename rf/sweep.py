import numpy as np

from .errors import MeasurementError

EDGE_TOLERANCE = 1e-9  # relative; ngspice writes sweep points with rounding


def _finite(values, what):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasurementError(f"{what} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} holds NaN or infinity")
    return values


def ascending(scale, *vectors):
    """Scale sorted ascending and the vectors reordered alike; repeated points raise."""
    scale = _finite(np.asarray(scale, dtype=float), "scale")
    if scale.ndim != 1:
        raise MeasurementError("scale must be one-dimensional")
    order = np.argsort(scale, kind="stable")
    scale = scale[order]
    if np.any(np.diff(scale) <= 0.0):
        raise MeasurementError("scale holds a repeated point")
    reordered = []
    for index, values in enumerate(vectors):
        values = _finite(values, f"vector {index}")
        if values.shape[0] != scale.size:
            raise MeasurementError(
                f"vector {index} has {values.shape[0]} points, scale has {scale.size}")
        reordered.append(values[order])
    return scale, reordered


def _slack(value):
    return EDGE_TOLERANCE * max(abs(value), 1e-300)


def band_mask(freq, f_lo, f_hi):
    """Mask of the points of an ascending sweep inside [f_lo, f_hi], edges included."""
    if not f_lo <= f_hi:
        raise MeasurementError(f"band {f_lo:g} to {f_hi:g} Hz is empty")
    if f_lo < freq[0] - _slack(freq[0]) or f_hi > freq[-1] + _slack(freq[-1]):
        raise MeasurementError(
            f"band {f_lo:g} to {f_hi:g} Hz is not inside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    mask = (freq >= f_lo - _slack(f_lo)) & (freq <= f_hi + _slack(f_hi))
    if np.count_nonzero(mask) < 2:
        raise MeasurementError(f"band {f_lo:g} to {f_hi:g} Hz holds fewer than 2 points")
    return mask


def interpolate(scale, values, at):
    """Linear interpolation of real or complex values of an ascending scale at one point."""
    if at < scale[0] - _slack(scale[0]) or at > scale[-1] + _slack(scale[-1]):
        raise MeasurementError(f"{at:g} is outside the data ({scale[0]:g} to {scale[-1]:g})")
    if scale.size == 1:
        return values[0]
    at = min(max(at, scale[0]), scale[-1])
    if np.iscomplexobj(values):
        return complex(np.interp(at, scale, values.real), np.interp(at, scale, values.imag))
    return float(np.interp(at, scale, values))
