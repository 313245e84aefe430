from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from .errors import MeasurementError
from .sweep import ascending, interpolate

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, reference temperature of the noise figure
SUM_TOLERANCE = 1e-3  # relative; contributions must add up to onoise_spectrum


class Contribution(NamedTuple):
    """One device's (or generator's) output noise at f0."""

    name: str
    share: float  # of the total output noise power
    density: float  # V/sqrt(Hz)


def _power_density(values, squared):
    values = np.asarray(values, dtype=float)
    if np.any(values < 0.0) and not squared:
        raise MeasurementError("a noise amplitude density is negative")
    return values if squared else values**2


def noise_factor(freq, inoise, rs, f0, noiseless_source=False, squared=False):
    """Noise factor at f0 from ngspice's input-referred noise density of a source with resistor rs."""
    if not rs > 0.0:
        raise MeasurementError(f"source resistance {rs!r} must be positive")
    freq, (density,) = ascending(freq, _power_density(inoise, squared))
    added_or_total = interpolate(freq, density, f0) / (4.0 * BOLTZMANN * T0 * rs)

    # With a noisy source resistor at T0 the input noise holds the source itself,
    # so a factor below 1 means the source was not at T0 or rs is wrong.
    factor = 1.0 + added_or_total if noiseless_source else added_or_total
    if factor < 1.0 - 1e-6:
        raise MeasurementError(
            f"noise factor {factor:.6g} is below 1; check rs and the source temperature")
    return factor


def nf_db(freq, inoise, rs, f0, noiseless_source=False, squared=False):
    """Noise figure in dB at f0 (see noise_factor)."""
    return float(10.0 * np.log10(noise_factor(freq, inoise, rs, f0, noiseless_source, squared)))


def _vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise MeasurementError(f"no vector {name!r} in the noise data") from None


def _is_child(name, parent):
    return len(name) > len(parent) and name.startswith(parent) and name[len(parent)] in "._"


def noise_contributors(freq, vectors, f0, count=None, generators=False, squared=False):
    """Devices (or single generators) ranked by share of the total output noise power at f0."""
    if not isinstance(vectors, Mapping):
        raise MeasurementError("noise vectors must be a mapping of name to values")

    # ngspice names device totals onoise_<device> (onoise.<device> for BSIM) and
    # their generators <total>_<kind> or <total>.<kind>
    stored = {str(name).lower(): name for name in vectors}
    names = [name for name in stored
             if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"
             and not name.startswith("onoise_total")]
    if not names:
        raise MeasurementError("no per-device noise vectors; run .noise with pts_per_summary 1")
    if generators:
        chosen = [name for name in names if not any(_is_child(other, name) for other in names)]
    else:
        chosen = [name for name in names if not any(_is_child(name, other) for other in names)]

    total = _vector(vectors, stored.get("onoise_spectrum", "onoise_spectrum"))
    parts = [_vector(vectors, stored[name]) for name in chosen]
    freq, (total, *parts) = ascending(
        freq, *[_power_density(values, squared) for values in [total] + parts])
    total = interpolate(freq, total, f0)
    if not total > 0.0:
        raise MeasurementError("total output noise is zero")
    powers = [interpolate(freq, part, f0) for part in parts]
    if abs(sum(powers) / total - 1.0) > SUM_TOLERANCE:
        raise MeasurementError(
            f"contributions add up to {sum(powers) / total:.4f} of onoise_spectrum, "
            "so the device names may be ambiguous")

    ranking = sorted(
        (Contribution(name[len("onoise_"):], power / total, float(np.sqrt(power)))
         for name, power in zip(chosen, powers)),
        key=lambda contribution: (-contribution.share, contribution.name))
    return ranking if count is None else ranking[:count]


def format_contributors(ranking):
    """Contributor table as text lines for a bench log."""
    width = max((len(contribution.name) for contribution in ranking), default=6)
    lines = [f"{'device':<{width}}  share  density (V/rtHz)"]
    for contribution in ranking:
        share = 100.0 * contribution.share
        lines.append(f"{contribution.name:<{width}}  {share:4.1f} %  {contribution.density:.3e}")
    return "\n".join(lines)
