import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from rf import BOLTZMANN, T0, MeasurementError, emf_amplitude

SOURCE_OHM = 50.0
CENTRE = 2.45e9
NOISE_BAND = (2.2e9, 2.7e9)
ORDER = ("cin", "c01", "l1", "c1", "r1", "c12", "l2", "c2", "r2", "c23", "rb", "cg", "lrf", "cdd", "rdd", "ldd",
         "cgs", "ls",
         "csrc", "ggs", "gmb", "gm_delay", "out1_delay", "cgd", "alpha", "alpha_exponent", "gm", "code", "base_units", "core_current", "current_exponent", "gm_exponent",
         "rl", "cl", "gin2",
         "cascode_knee", "m1_knee", "knee_width", "pass_voltage", "pass_exponent", "sag_voltage",
         "g2", "vlim", "rout", "cout", "co", "cmix", "noise_voltage", "noise_current", "noise_drain")
UNITS = {"cin": "F", "c01": "F", "l1": "H", "c1": "F", "r1": "ohm", "c12": "F", "l2": "H", "c2": "F",
         "r2": "ohm", "c23": "F", "rb": "ohm", "cg": "F", "lrf": "H", "cdd": "F", "rdd": "ohm", "ldd": "H", "cgs": "F", "ls": "H", "csrc": "F",
         "cgd": "F", "alpha": "", "alpha_exponent": "", "gm": "S", "ggs": "S", "gmb": "S", "gm_delay": "s", "out1_delay": "s", "code": "", "gin2": "S",
         "base_units": "LSB", "core_current": "A", "current_exponent": "", "gm_exponent": "",
         "rl": "ohm", "cl": "F", "cascode_knee": "V", "m1_knee": "V", "knee_width": "V",
         "pass_voltage": "V", "pass_exponent": "", "sag_voltage": "V", "g2": "S", "vlim": "V",
         "rout": "ohm", "cout": "F", "co": "F", "cmix": "F", "noise_voltage": "V/rtHz",
         "noise_current": "A/rtHz", "noise_drain": "A/rtHz"}

# FIXED BY THE CIRCUIT
# The bench replaces the coils with those of coils.inc. C23, R_B, R_L and Co stay
# at their drawn values. r1 is the loss of L1 alone: left free, the fit of the
# extracted core moved all of the match loss into r2 and left r1 near 1e10 ohm.
COIL_Q = 30.0
FIXED = {"l1": 2.70e-9, "l2": 2.575e-9, "ls": 0.9e-9, "c23": 8.32e-12, "rb": 20e3, "base_units": 8.0,
         "rl": 170.0, "co": 10.19e-12}
# The whole-macro fit keeps the first model's structure: no vss_rf bond wire, no
# gate or source shunt, no feedback through the stack and no load of stage 2.
NEUTRAL = {"cg": 0.0, "lrf": 0.0, "cdd": 0.0, "rdd": 8.0, "ldd": 0.0, "csrc": 0.0, "ggs": 0.0, "gmb": 0.0, "gm_delay": 0.0, "out1_delay": 0.0,
           "cgd": 0.0, "alpha": 1.0, "alpha_exponent": 1.0, "gin2": 0.0, "cmix": 0.0, "noise_drain": 0.0}

# FRONT END, FITTED TOGETHER
# The starting point is the drawn circuit: C01, Cr1 and C12 with the pads, Cr2
# with its pad, L2's loss at Q = 30, M1 at 64 mS and 0.66 pF.
FRONT_END = ("cin", "c01", "c1", "c12", "c2", "r2", "cgs", "gm", "cl")
START = {"cin": 150e-15, "c01": 1.32e-12, "c1": 0.37e-12, "c12": 0.62e-12,
         "c2": 0.21e-12, "r2": 1.2e3, "cgs": 0.66e-12, "gm": 64e-3, "cl": 0.2e-12}
# The schematic at tt leaves 0.04 on S11 and 0.03 neper on the transfers; a
# swapped sign leaves pi.
FRONT_END_LIMITS = {"S11": 0.15, "res2 over the pad": 0.25, "out1 over res2": 0.25}
LSQ_OPTIONS = {"method": "trf", "xtol": 1e-12, "ftol": 1e-12, "gtol": 1e-12, "max_nfev": 5000}

# NODES OF THE FRONT END, AND THOSE READ FROM THE TRANSISTORS
PAD, RES1, RES2, GATE, SRC, OUT1, RFGND = range(7)
NODES = ("rf_in", "res2", "out1", "mix")


class FitError(MeasurementError):
    """Raised when the transistor data cannot give a model."""


# INPUT CHECKS
def _array(name, values, complex_ok=True):
    try:
        values = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not numeric") from None
    if values.ndim != 1 or values.size == 0:
        raise FitError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds NaN or infinity")
    return values


def _frequencies(freq, **arrays):
    freq = _array("frequency", freq, complex_ok=False)
    if freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise FitError("frequencies must be positive and ascending")
    for name, values in arrays.items():
        if np.shape(values) != freq.shape:
            raise FitError(f"{name} has {np.size(values)} points for {freq.size} frequencies")
    return freq


def _covers(freq, low, high, what):
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise FitError(f"{what} needs data from {low / 1e9:g} to {high / 1e9:g} GHz, "
                       f"got {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")


def _at(freq, values, f0):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return complex(np.interp(f0, freq, values.real), np.interp(f0, freq, values.imag))
    return float(np.interp(f0, freq, values))


def db(values):
    return 20.0 * np.log10(np.abs(values))


def coil_resistance(inductance):
    """Parallel loss resistance at the centre of a board coil."""
    return COIL_Q * 2 * np.pi * CENTRE * inductance


# TRIM CODE AND HEADROOM OF model/lna.va
def headroom_lost(knee, level, width):
    """Softplus of the part of out1's level that lies under a knee, in volts."""
    return width * np.logaddexp(0.0, np.maximum((knee - level) / width, -200.0))


def code_law(params, code):
    """Core current, M1's gm and the part of its signal current that reaches out1.

    params["supply"] is the voltage on the model's vdd pin, which no card holds.
    """
    if "supply" not in params:
        raise FitError("the code law needs the supply voltage")
    p = params
    code = np.asarray(code, dtype=float)
    saturated = p["core_current"] * ((code + p["base_units"]) / (16.0 + p["base_units"])) ** p["current_exponent"]
    level = p["supply"] - p["rl"] * saturated
    m1_lost = headroom_lost(p["m1_knee"], level, p["knee_width"])
    cascode_lost = headroom_lost(p["cascode_knee"], level, p["knee_width"])
    core = saturated / (1.0 + (m1_lost / p["sag_voltage"]) ** 2)
    passed = 1.0 / (1.0 + (cascode_lost / p["pass_voltage"]) ** p["pass_exponent"])
    gm = p["gm"] * (core / p["core_current"]) ** p["gm_exponent"]
    # The part lost at the cascode node grows as gm falls; passed is taken relative to alpha.
    alpha = p.get("alpha", 1.0)
    alpha_code = 1.0 - (1.0 - alpha) * (p["gm"] / gm) ** p.get("alpha_exponent", 1.0)
    return core, gm, passed * alpha_code / alpha


# SMALL-SIGNAL EQUATIONS OF model/lna.va
def front_end_matrix(params, freq, code):
    """Nodal matrix of the match and first stage, source resistor on the pad."""
    _, gm, passed = code_law(params, code)
    return _front_end_matrix(params, freq, gm, passed)


def _front_end_matrix(params, freq, gm, passed):
    """The same for a given gm and passed part; both may be arrays as long as freq."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    p = dict(NEUTRAL, **params)
    y = np.zeros((s.size, 7, 7), dtype=complex)

    def shunt(node, admittance):
        y[:, node, node] += admittance

    def series(a, b, admittance):
        y[:, a, a] += admittance
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance

    shunt(PAD, 1.0 / SOURCE_OHM)
    series(PAD, RFGND, s * p["cin"])
    series(PAD, RES1, s * p["c01"])
    series(RES1, RFGND, s * p["c1"])
    shunt(RES1, 1.0 / (s * p["l1"]) + 1.0 / p["r1"])
    series(RES1, RES2, s * p["c12"])
    series(RES2, RFGND, s * p["c2"])
    shunt(RES2, 1.0 / (s * p["l2"]) + 1.0 / p["r2"])
    series(RES2, GATE, s * p["c23"])
    shunt(GATE, 1.0 / p["rb"])
    series(GATE, RFGND, s * p["cg"])
    series(GATE, SRC, s * p["cgs"] + p["ggs"])
    shunt(SRC, 1.0 / (s * p["ls"]))
    series(SRC, RFGND, s * p["csrc"])
    series(GATE, OUT1, s * p["cgd"])
    # All of M1's channel current flows in Ls; the cascode passes part of it to out1.
    reaching = p["alpha"] * np.asarray(passed)
    body = p["gmb"] * gm / p["gm"]
    total = gm * (1.0 - s * p["gm_delay"])
    passing = reaching * gm * (1.0 - s * p["out1_delay"])
    y[:, SRC, GATE] -= total
    y[:, SRC, SRC] += total + body
    y[:, SRC, RFGND] -= body
    y[:, OUT1, GATE] += passing
    y[:, OUT1, SRC] -= passing + reaching * body
    y[:, OUT1, RFGND] += reaching * body
    shunt(OUT1, 1.0 / p["rl"] + p["gin2"] + s * p["cl"])
    if p["lrf"] > 0.0:
        shunt(RFGND, 1.0 / (s * p["lrf"]))
        if p["cdd"] > 0.0:
            shunt(RFGND, 1.0 / (p["rdd"] + 1.0 / (s * p["cdd"]) + s * p["ldd"]))
        return y
    # without the bond wire vss_rf is ground, and its row goes
    return y[:, :RFGND, :RFGND]


def front_end(params, freq, code):
    """Node voltages for 1 V of source EMF (column 0), for 1 A into out1 (1), res2 (2)
    and res1 (3), and for 1 A from src to out1 (4)."""
    return _solve(front_end_matrix(params, freq, code))


def _solve(y):
    drive = np.zeros((y.shape[0], y.shape[1], 5), dtype=complex)
    drive[:, PAD, 0] = 1.0 / SOURCE_OHM
    drive[:, OUT1, 1] = 1.0
    drive[:, RES2, 2] = 1.0
    drive[:, RES1, 3] = 1.0
    # M1's channel noise, from src to out1
    drive[:, OUT1, 4] = 1.0
    drive[:, SRC, 4] = -1.0
    return np.linalg.solve(y, drive)


def s11(params, freq, code):
    return 2.0 * front_end(params, freq, code)[:, PAD, 0] - 1.0


def out_per_out1(params, freq, load):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    load = 1.0 / (1.0 / np.asarray(load) + s * params.get("cmix", 0.0))
    series = 1.0 / (s * params["co"]) + load
    drain = 1.0 / (1.0 / params["rout"] + s * params["cout"] + 1.0 / series)
    return -params["g2"] * drain * load / series


def output_impedance(params, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    inner = 1.0 / (1.0 / params["rout"] + s * params["cout"]) + 1.0 / (s * params["co"])
    return 1.0 / (1.0 / inner + s * params.get("cmix", 0.0))


def gain(params, freq, load, code):
    """Pad-to-out voltage ratio into the load impedance."""
    nodes = front_end(params, freq, code)[:, :, 0]
    return nodes[:, OUT1] / nodes[:, PAD] * out_per_out1(params, freq, load)


# OUTPUT IMPEDANCE
def fit_output(freq, zout, co=FIXED["co"]):
    """rout and cout behind the fixed Co, from the macro's output impedance at the centre."""
    freq = _frequencies(freq, zout=zout)
    zout = _array("output impedance", zout)
    _covers(freq, CENTRE, CENTRE, "the output fit")
    at_centre = _at(freq, zout, CENTRE)
    parallel = 1.0 / (at_centre - 1.0 / (2j * np.pi * CENTRE * co))
    if parallel.real <= 0.0:
        raise FitError(f"output impedance {at_centre:.1f} ohm has no positive resistance behind Co")
    return {"rout": 1.0 / parallel.real, "cout": max(parallel.imag, 0.0) / (2 * np.pi * CENTRE)}


# MATCH AND FIRST STAGE
def _log_ratio(model, data):
    ratio = np.log(model / data)
    return np.concatenate([ratio.real, ratio.imag])


def _chain(pad, res2, out1):
    """The transfers that the front end is fitted on, stage by stage."""
    return res2 / pad, out1 / res2


def fit_front_end(freq, nodes, code, fixed, passed=1.0):
    """Match, Cgs, gm at the trimmed code and the out1 pole.

    nodes holds the complex voltages of NODES for 1 V of source EMF. fixed holds
    the coils, r1, C23, rb and rl; passed is the part of M1's signal current that
    the cascode passes to out1 at this code. gm comes back as M1's gm at the
    trimmed code.
    """
    freq = _frequencies(freq, **{name: nodes.get(name, ()) for name in NODES[:-1]})
    data = [_array(name, nodes[name]) for name in NODES[:-1]]
    s11_data = 2.0 * data[0] - 1.0
    if np.any(np.abs(s11_data) > 1.0 + 1e-6):
        raise FitError("|S11| above 1: the port data are not from a passive input")
    chain = _chain(*data)
    if any(np.any(~np.isfinite(part) | (part == 0)) for part in chain):
        raise FitError("a node voltage of the transistor data is zero")
    if not 0.0 < passed <= 1.0:
        raise FitError(f"passed part {passed!r} is not in (0, 1]")

    def unpack(x):
        params = dict(fixed)
        for name, value in zip(FRONT_END, x):
            params[name] = START[name] * math.exp(value)
        return params

    def residual(x):
        params = unpack(x)
        model = _solve(_front_end_matrix(params, freq, params["gm"], passed))[:, :, 0]
        mismatch = 2.0 * model[:, PAD] - 1.0 - s11_data
        parts = _chain(model[:, PAD], model[:, RES2], model[:, OUT1])
        return np.concatenate([mismatch.real, mismatch.imag]
                              + [_log_ratio(part, target) for part, target in zip(parts, chain)])

    solution = least_squares(residual, np.zeros(len(FRONT_END)), **LSQ_OPTIONS)
    if not solution.success:
        raise FitError(f"front-end fit did not converge: {solution.message}")

    # RMS misfit of each complex quantity, against its limit
    count = freq.size
    for index, (name, limit) in enumerate(FRONT_END_LIMITS.items()):
        part = solution.fun[2 * count * index:2 * count * (index + 1)]
        misfit = math.sqrt(2.0 * np.mean(part ** 2))
        if misfit > limit:
            raise FitError(f"the model cannot follow {name} of the transistor data "
                           f"(RMS misfit {misfit:.3f}, limit {limit})")
    params = unpack(solution.x)
    return {name: params[name] for name in FRONT_END}


# TRIM CODE
# The knees start low, in the middle and high in out1's range. Where the stack
# keeps its headroom the knees are poorly defined and the fit creeps along a flat
# valley, hence the count of evaluations.
CODE_LAW = ("core_current", "current_exponent", "gm_exponent", "cascode_knee", "knee_width",
            "pass_voltage", "pass_exponent", "m1_knee", "sag_voltage")
KNEE_STARTS = 3
LAW_OPTIONS = {"method": "trf", "xtol": 1e-8, "ftol": 1e-8, "gtol": 1e-8, "max_nfev": 4000}


def centre_gains(params, load, gm, passed):
    """Centre gain into the load for arrays of M1's gm and the passed part."""
    gm = np.atleast_1d(np.asarray(gm, dtype=float))
    passed = np.broadcast_to(np.asarray(passed, dtype=float), gm.shape)
    freq = np.full(gm.size, CENTRE)
    out1 = _solve(_front_end_matrix(params, freq, gm, passed))[:, :, 0]
    return out1[:, OUT1] / out1[:, PAD] * out_per_out1(params, [CENTRE], [load])[0]


def fit_code(params, codes, gains_db, currents_a, trimmed, load, start=None):
    """Code law from the centre gain and the core current at every code.

    params["gm"] is taken as M1's gm at the trimmed code and comes back at code
    16 with the stack saturated, as the card holds it. start, a law fitted
    before, replaces the starting points.
    """
    codes = _array("codes", codes, complex_ok=False)
    gains_db = _array("code gains", gains_db, complex_ok=False)
    currents_a = _array("code currents", currents_a, complex_ok=False)
    if codes.shape != gains_db.shape or codes.shape != currents_a.shape:
        raise FitError("one gain and one current are needed for every code")
    if np.any(codes < 0) or np.any(codes > 31) or np.any(codes != np.round(codes)):
        raise FitError("codes must be integers from 0 to 31")
    if trimmed not in codes:
        raise FitError(f"no gain at the trimmed code {trimmed}")
    if np.unique(codes).size < len(CODE_LAW) + 1:
        raise FitError(f"the code law needs {len(CODE_LAW) + 1} codes or more, got {np.unique(codes).size}")
    if np.any(currents_a <= 0.0):
        raise FitError("a core current is not positive")
    if "supply" not in params:
        raise FitError("the code law needs the supply voltage")
    at_trim = int(np.flatnonzero(codes == trimmed)[0])
    gm_trim = params["gm"]

    def unpack(x):
        law = dict(params, **dict(zip(CODE_LAW, x)), gm=1.0)
        core, gm, passed = code_law(law, codes)
        law["gm"] = gm_trim / gm[at_trim]
        return law, core, gm * law["gm"], passed

    # The stack keeps its headroom at the lowest code, so the law may lose neither
    # signal nor current there; without this the fit can use the knee's tail as a
    # slope across every code and move M1's gm at the trim.
    lowest = int(np.argmin(codes))

    def residual(x):
        law, core, gm, passed = unpack(x)
        model = db(centre_gains(params, load, gm, passed))
        saturated = code_law(dict(law, m1_knee=0.0, sag_voltage=np.inf), codes[lowest])[0]
        return np.concatenate([model - model[at_trim] - (gains_db - gains_db[at_trim]),
                               db(core / currents_a), db([passed[lowest], core[lowest] / saturated])])

    # BOUNDS AND STARTS
    supply, rl = params["supply"], params["rl"]
    middle = float(np.interp(16, codes, currents_a)) if codes.min() <= 16 <= codes.max() else currents_a[at_trim]
    levels = supply - rl * currents_a
    lower = [0.2 * middle, 0.3, 0.0, 0.0, 0.005, 1e-3, 0.3, 0.0, 0.02]
    upper = [5.0 * middle, 1.5, 2.0, supply, 0.5, 5.0, 5.0, supply, 50.0]
    if start is None:
        knees = np.linspace(max(levels.min(), 0.0), min(levels.max(), supply), KNEE_STARTS)
        starts = [[middle, 0.9, 0.7, knee, 0.05, 0.1, 1.5, knee, 0.7] for knee in knees]
    else:
        starts = [[start[name] for name in CODE_LAW]]
    best = None
    for guess in starts:
        solution = least_squares(residual, np.clip(guess, lower, upper), bounds=(lower, upper),
                                 x_scale="jac", **LAW_OPTIONS)
        if best is None or solution.cost < best.cost:
            best = solution
    if best.status <= 0:
        raise FitError(f"code law fit did not converge: {best.message}")
    law, *_ = unpack(best.x)
    return law


# STAGE 2
def fit_stage2(params, freq, gain_data, load, code):
    """g2 that puts the model's centre gain at the transistor's."""
    freq = _frequencies(freq, gain=gain_data, load=load)
    gain_data = _array("gain", gain_data)
    load = _array("load", load)
    _covers(freq, CENTRE, CENTRE, "the stage-2 fit")
    if np.any(load.real <= 0.0):
        raise FitError("the load impedance has no positive real part")
    unit = abs(gain(dict(params, g2=1.0), [CENTRE], [_at(freq, load, CENTRE)], code)[0])
    return abs(_at(freq, gain_data, CENTRE)) / unit


# NOISE
def _noise_terms(params, freq, code, temperature):
    nodes = front_end(params, freq, code)[:, OUT1, :]
    source = 4 * BOLTZMANN * T0 * SOURCE_OHM * np.abs(nodes[:, 0]) ** 2
    loss = 4 * BOLTZMANN * temperature / params["r1"] * np.abs(nodes[:, 3]) ** 2
    _, gm, passed = code_law(params, code)
    voltage = (params.get("alpha", 1.0) * passed * gm) ** 2 * np.abs(nodes[:, 1]) ** 2
    return source, voltage, np.abs(nodes[:, 2]) ** 2, loss, np.abs(nodes[:, 4]) ** 2


def fit_noise(params, freq, factor, fixed_factor, code, temperature, band=NOISE_BAND):
    """noise_voltage and noise_current from the noise factor over the band.

    noise_voltage stands for the noise of M1's drain, the cascode, R_L and stage 2,
    referred to the gate by gm; noise_current for that of the coils and the match.

    fixed_factor is the part of F - 1 that the model's deck makes outside the
    model (the mixer fixture), taken from the transistor run. r1 adds its thermal
    noise at the run's temperature.
    """
    freq = _frequencies(freq, factor=factor, fixed=fixed_factor)
    factor = _array("noise factor", factor, complex_ok=False)
    fixed_factor = _array("fixed noise factor", fixed_factor, complex_ok=False)
    _covers(freq, *band, "the noise fit")
    if np.any(factor < 1.0):
        raise FitError("a noise factor is below 1")
    if not temperature > 0.0:
        raise FitError(f"temperature {temperature!r} K is not positive")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    freq, factor, fixed_factor = freq[inside], factor[inside], fixed_factor[inside]

    source, voltage, current, loss, drain = _noise_terms(params, freq, code, temperature)
    target = factor - 1.0 - fixed_factor - (loss + params.get("noise_drain", 0.0) ** 2 * drain) / source
    basis = np.column_stack([voltage / source, current / source])

    # Rows are relative, so every frequency counts about alike in dB.
    weight = 1.0 / (factor - 1.0)
    scale = basis.max(axis=0)
    powers, _ = nnls(basis * weight[:, None] / scale, target * weight)
    powers = powers / scale
    return {"noise_voltage": math.sqrt(powers[0]), "noise_current": math.sqrt(powers[1])}


def noise_factor(params, freq, fixed_factor, code, temperature):
    source, voltage, current, loss, drain = _noise_terms(params, freq, code, temperature)
    added = (params["noise_voltage"] ** 2 * voltage + params["noise_current"] ** 2 * current + loss
             + params.get("noise_drain", 0.0) ** 2 * drain)
    return 1.0 + added / source + np.asarray(fixed_factor, dtype=float)


# COMPRESSION
def tanh_gain(drive):
    """Fundamental gain of tanh(x sin t) relative to x, for each amplitude x."""
    theta = (np.arange(4096) + 0.5) * np.pi / 4096
    sine = np.sin(theta)
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    gains = np.ones(drive.shape)
    for index, x in enumerate(drive):
        if x > 1e-6:
            gains[index] = 2.0 / x * np.mean(np.tanh(x * sine) * sine)
    return gains


def tanh_p1db_drive():
    """tanh drive amplitude at 1 dB of compression."""
    return brentq(lambda x: 20 * math.log10(tanh_gain(x)[0]) + 1.0, 0.1, 3.0, xtol=1e-12)


def _out1_per_emf(params, code):
    return abs(front_end(params, [CENTRE], code)[0, OUT1, 0])


def fit_compression(params, code, ip1db_dbm):
    """vlim that puts the model's input P1dB at the transistor's."""
    if not math.isfinite(ip1db_dbm):
        raise FitError(f"input P1dB {ip1db_dbm!r} is not a number")
    return _out1_per_emf(params, code) * emf_amplitude(ip1db_dbm) / tanh_p1db_drive()


def compression_db(params, code, powers_dbm):
    """Gain change of the model at each input power, from its tanh law."""
    drive = _out1_per_emf(params, code) * np.array([emf_amplitude(p) for p in powers_dbm])
    return 20.0 * np.log10(tanh_gain(drive / params["vlim"]))


# WHOLE FIT
DATA = ("freq", "nodes", "load", "output_freq", "zout", "code", "codes", "code_gains_db",
        "code_currents_a", "supply_v", "noise_freq", "noise_factor", "mixer_factor", "temperature",
        "ip1db_dbm")


def fit(data, fixed=FIXED):
    """Model parameters from the transistor data of one corner.

    data holds, over freq, the voltages of NODES for 1 V of source EMF and the
    mixer's impedance (load); the output impedance zout over output_freq; the
    trimmed code, and the centre gain and core current at codes; the supply
    voltage; the noise factor and the mixer's part of it over noise_freq; the
    temperature in K and the input P1dB in dBm.
    """
    missing = [key for key in DATA if key not in data]
    if missing:
        raise FitError(f"fit data lack {', '.join(missing)}")
    code = data["code"]
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise FitError(f"trim code {code!r} is not an integer from 0 to 31")
    load = _array("load", data["load"])
    supply = data["supply_v"]
    if not isinstance(supply, (int, float, np.floating)) or not 0.0 < supply < 10.0:
        raise FitError(f"supply voltage {supply!r} is not a number of volts")

    params = dict(NEUTRAL, **fixed, g2=1.0, vlim=1.0, noise_voltage=0.0, noise_current=0.0,
                  r1=coil_resistance(fixed["l1"]), supply=float(supply))
    params.update(fit_output(data["output_freq"], data["zout"], fixed["co"]))
    nodes = data["nodes"]
    missing = [name for name in NODES if name not in nodes]
    if missing:
        raise FitError(f"fit data lack the voltages of {', '.join(missing)}")
    params.update(fit_front_end(data["freq"], nodes, code, params))
    centre_load = _at(data["freq"], load, CENTRE)
    law = (data["codes"], data["code_gains_db"], data["code_currents_a"], code, centre_load)
    first = fit_code(params, *law)

    # The front end again, now that the cascode passes only part of M1's current at the trim
    passed = float(code_law(first, code)[2])
    params.update(fit_front_end(data["freq"], nodes, code, params, passed))
    params = fit_code(params, *law, start=first)
    gain_data = _array("mix", nodes["mix"]) / _array("rf_in", nodes["rf_in"])
    params["g2"] = fit_stage2(params, data["freq"], gain_data, load, code)
    params.update(fit_noise(params, data["noise_freq"], data["noise_factor"], data["mixer_factor"],
                            code, data["temperature"]))
    params["vlim"] = fit_compression(params, code, data["ip1db_dbm"])
    params["code"] = int(code)
    return params


# CODE SWEEP FILE
SWEEP_COLUMNS = ("code", "gain_db", "core_current_a")
CODES = 32
# A code run again at the end must give back its first figures.
REPEAT_GAIN_DB = 0.01
REPEAT_CURRENT = 1e-3


def write_sweep(path, rows):
    """Rows of (code, gain_db, core_current_a), in the order run."""
    lines = [" ".join(SWEEP_COLUMNS)]
    lines += [f"{int(code)} {gain_db:.9g} {current:.9g}" for code, gain_db, current in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """Gain and core current at codes 0 to 31, as arrays in code order."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot be read ({error})") from None
    if not lines or tuple(lines[0]) != SWEEP_COLUMNS:
        raise FitError(f"{path}: the first line must be {' '.join(SWEEP_COLUMNS)}")
    found = {}
    for number, tokens in enumerate(lines[1:], 2):
        try:
            code, gain_db, current = (float(token) for token in tokens)
        except ValueError:
            raise FitError(f"{path}, line {number}: cannot read {' '.join(tokens)!r}") from None
        if not (math.isfinite(gain_db) and math.isfinite(current)):
            raise FitError(f"{path}, line {number}: a figure is not finite")
        if code != round(code) or not 0 <= code < CODES:
            raise FitError(f"{path}, line {number}: code {code:g} is not an integer from 0 to 31")
        if current <= 0.0:
            raise FitError(f"{path}, line {number}: core current {current:g} A is not positive")
        code = int(code)
        if code in found:
            first_gain, first_current = found[code]
            if abs(gain_db - first_gain) > REPEAT_GAIN_DB or abs(current / first_current - 1) > REPEAT_CURRENT:
                raise FitError(f"{path}, line {number}: code {code} run again gives {gain_db:.3f} dB and "
                               f"{current * 1e3:.4f} mA, first {first_gain:.3f} dB and {first_current * 1e3:.4f} mA")
            continue
        found[code] = (gain_db, current)
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise FitError(f"{path}: no row for code {', '.join(map(str, missing))}")
    codes = np.arange(CODES)
    return {"code": codes, "gain_db": np.array([found[code][0] for code in codes]),
            "core_current_a": np.array([found[code][1] for code in codes])}


def sweep_errors(model, transistors):
    """Worst gain error in dB and worst relative current error over the codes of two sweeps."""
    gain = np.abs(np.asarray(model["gain_db"]) - np.asarray(transistors["gain_db"]))
    current = np.abs(np.asarray(model["core_current_a"]) / np.asarray(transistors["core_current_a"]) - 1.0)
    return float(gain.max()), float(current.max())


# MODEL CARD
CARD_LINE = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$")


def write_card(params, path, name="lna_blocks"):
    lines = [f".model {name} lna"]
    for key in ORDER:
        value = params[key]
        lines.append(f"+ {key}={int(value)}" if key == "code" else f"+ {key}={value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_card_values(path):
    """Every parameter of a model card, in the card's order, whatever its names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"{path}: cannot be read ({error})") from None
    # comment lines ahead of the card say where it came from
    while lines and lines[0].startswith("*"):
        lines = lines[1:]
    if not lines or not lines[0].lower().startswith(".model"):
        raise FitError(f"{path}: not a model card")
    params = {}
    for line in lines[1:]:
        match = CARD_LINE.match(line)
        try:
            name, value = match.group(1), float(match.group(2))
        except (AttributeError, ValueError):
            raise FitError(f"{path}: cannot read {line!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}: {name} is {match.group(2)}")
        if name in params:
            raise FitError(f"{path}: {name} given twice")
        params[name] = value
    return params


def read_card(path):
    params = read_card_values(path)
    unknown = [key for key in params if key not in ORDER]
    if unknown:
        raise FitError(f"{path}: unknown parameter {', '.join(unknown)}")
    missing = [key for key in ORDER if key not in params]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    params["code"] = int(params["code"])
    return params


def format_parameters(params):
    return "\n".join(f"{key:<17} {params[key]:<14.6g} {UNITS[key]}" for key in ORDER)
