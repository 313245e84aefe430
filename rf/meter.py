import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .wrdata import read_wrdata

READINGS_PER_PAIR = 4                  # det and det_in with the source off, then both with it on
FINE_APERTURES = 50                    # exact weighting up to this many times 1/aperture
TOOTH_STEPS = 40                       # grid steps across one tooth of the pair comb
CHUNK = 1_000_000
TAIL_SHARE = 0.01                      # the part above the spectrum's last point must stay below this


@dataclass(frozen=True)
class Procedure:
    """One DC meter taking four readings a pair: det off, det_in off, det on, det_in on.

    Every reading is an average over the aperture after a switching time, in which the
    meter's channel or the CW source changes and the detector settles. A change is the
    on reading less the off reading of the same channel, averaged over the pairs.
    """

    aperture_s: float
    switching_s: float
    pairs: int

    def __post_init__(self):
        if not (self.aperture_s > 0 and math.isfinite(self.aperture_s)):
            raise MeasurementError(f"aperture {self.aperture_s!r} s must be positive")
        if not (self.switching_s >= 0 and math.isfinite(self.switching_s)):
            raise MeasurementError(f"switching time {self.switching_s!r} s must not be negative")
        if int(self.pairs) != self.pairs or self.pairs < 1:
            raise MeasurementError(f"number of pairs {self.pairs!r} must be a whole number of 1 or more")

    @property
    def slot_s(self):
        return self.switching_s + self.aperture_s

    @property
    def gap_s(self):
        """Time from a channel's off reading to its on reading."""
        return 2 * self.slot_s

    @property
    def pair_s(self):
        return READINGS_PER_PAIR * self.slot_s

    @property
    def total_s(self):
        return self.pairs * self.pair_s


def weight(frequency, procedure):
    """|H(f)|^2 of an averaged change: aperture sinc, off-to-on difference and the pair comb."""
    f = np.asarray(frequency, dtype=float)
    aperture = np.sinc(f * procedure.aperture_s) ** 2
    difference = 4 * np.sin(np.pi * f * procedure.gap_s) ** 2
    x = f * procedure.pair_s
    n = procedure.pairs
    denominator = n * np.sin(np.pi * x)
    near_tooth = np.abs(denominator) < 1e-12
    comb = np.ones_like(f)
    comb[~near_tooth] = (np.sin(np.pi * n * x[~near_tooth]) / denominator[~near_tooth]) ** 2
    return aperture * difference * comb


def _spectrum(frequency, psd):
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape:
        raise MeasurementError("frequency and spectrum must be vectors of one length")
    if f.size < 2:
        raise MeasurementError("a spectrum needs two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise MeasurementError("the spectrum holds a value that is not a number")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasurementError("spectrum frequencies must be positive and rising")
    if np.any(s <= 0):
        raise MeasurementError("a noise power density is zero or negative")
    return np.log(f), np.log(s)


def _interpolate(log_f, log_s, f):
    # log-log interpolation; outside the points the end segments' slopes go on
    lf = np.log(f)
    inside = np.interp(lf, log_f, log_s)
    low_slope = (log_s[1] - log_s[0]) / (log_f[1] - log_f[0])
    high_slope = (log_s[-1] - log_s[-2]) / (log_f[-1] - log_f[-2])
    below = lf < log_f[0]
    above = lf > log_f[-1]
    inside[below] = log_s[0] + low_slope * (lf[below] - log_f[0])
    inside[above] = log_s[-1] + high_slope * (lf[above] - log_f[-1])
    return np.exp(inside)


def change_variance(frequency, psd, procedure):
    """Variance (V^2) of one averaged change for a one-sided noise power density (V^2/Hz)."""
    log_f, log_s = _spectrum(frequency, psd)
    f_last = float(np.exp(log_f[-1]))

    # EXACT WEIGHTING ON A FINE GRID
    # The comb's teeth are 1/(pairs * pair time) wide, so the grid resolves them.
    step = 1 / (TOOTH_STEPS * procedure.total_s)
    f_fine = min(FINE_APERTURES / procedure.aperture_s, f_last)
    points = int(math.ceil(f_fine / step))
    total = 0.0
    for start in range(0, points, CHUNK):
        index = np.arange(start, min(start + CHUNK, points)) + 0.5
        f = index * step
        total += float(np.sum(_interpolate(log_f, log_s, f) * weight(f, procedure))) * step

    # AVERAGED WEIGHTING ABOVE
    # Far above 1/aperture the sinc^2 averages to 1/(2 (pi f T)^2) and the
    # difference and comb together to 2/pairs.
    def averaged(f):
        return 1 / (procedure.pairs * (np.pi * f * procedure.aperture_s) ** 2)

    if f_fine < f_last:
        f = np.geomspace(f_fine, f_last, 2000)
        integrand = _interpolate(log_f, log_s, f) * averaged(f)
        total += float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(f)))

    # Above the last point the last slope goes on; it must have fallen off by then.
    slope = (log_s[-1] - log_s[-2]) / (log_f[-1] - log_f[-2])
    if slope >= 1:
        raise MeasurementError(f"the spectrum still rises at {f_last:.3g} Hz")
    tail = float(np.exp(log_s[-1]) * averaged(f_last) * f_last / (1 - slope))
    if tail > TAIL_SHARE * (total + tail):
        raise MeasurementError(
            f"the spectrum has not fallen off by {f_last:.3g} Hz: {100 * tail / (total + tail):.1f} % "
            "of the variance lies above it")
    return total + tail


def change_sigma(frequency, psd, procedure):
    return math.sqrt(change_variance(frequency, psd, procedure))


def gain_sigma_db(det_change, det_sigma, det_in_change, det_in_sigma):
    """Sigma of 10 log10(det change / det_in change), the two changes taken as independent."""
    if det_change <= 0 or det_in_change <= 0:
        raise MeasurementError(f"a change is not positive: det {det_change:.3g} V, det_in {det_in_change:.3g} V")
    if det_sigma < 0 or det_in_sigma < 0:
        raise MeasurementError("a sigma is negative")
    return 10 / math.log(10) * math.hypot(det_sigma / det_change, det_in_sigma / det_in_change)


def read_spectrum(path, name="onoise_spectrum"):
    """Frequency and one-sided power density (V^2/Hz) from a wrdata file of ngspice's output noise density."""
    frequency, vectors = read_wrdata(path, required=(name,))
    if vectors.scale_name != "frequency":
        raise MeasurementError(f"{path}: the scale is {vectors.scale_name}, not frequency")
    density = vectors[name]
    if np.iscomplexobj(density):
        raise MeasurementError(f"{path}: {name} is complex, not a noise density")
    if np.any(density < 0):
        raise MeasurementError(f"{path}: {name} holds a negative density")
    return frequency, density**2
