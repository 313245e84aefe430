import math
import re

import numpy as np
from scipy.optimize import least_squares

from model import fit
from model.fit import CENTRE, FitError, _array, _at, _frequencies, _covers

# BOARD
# The model holds the board parts that sit between its pins: the coils at Q = 30,
# the 150 fF pads on rf_in, res1, res2 and src, and the vss_rf bond wire, as in
# benches/fixtures/board.sp.
PAD_F = 150e-15
BOND_H = 0.5e-9
BOARD = re.compile(r"(?im)^(Cpad_rf|Cpad_res1|Cpad_res2|Cpad_src|Lbond_vss_rf|Lbond_vdd)\s+\S+\s+\S+\s+(\S+)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# CHECKS ON THE BLOCK DATA
# A MIM network is a capacitance: its conductance stays under a twentieth of its
# susceptance and its capacitance moves less than 3 % across the band.
CAPACITIVE = 0.05
FLAT = 0.03
# M1's transconductance and stage 2's transfer may turn by up to 60 degrees from
# the ideal; a swapped sign turns them by 180.
PHASE_LIMIT_DEG = 60.0
# The code law is fitted on the even codes and checked on the odd ones. Code 31 lies
# past the last fitted code and misses the block's current by up to 2.1 % (ss_cold).
HELD_OUT_TOLERANCE_DB = 0.3
HELD_OUT_CURRENT_PCT = 3.0

PRINTED = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def board_values(text):
    """Pad capacitances and the vss_rf bond wire read from the board fixture.

    A value may name a .param of the fixture in braces, as the bond wires do ({bond_h}).
    """
    params = {name.lower(): value for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text)}
    found = {}
    for name, value in BOARD.findall(text):
        braced = re.fullmatch(r"\{(\w+)\}", value)
        if braced:
            if braced.group(1).lower() not in params:
                raise FitError(f"board fixture: {name} names {value}, which no .param gives")
            value = params[braced.group(1).lower()]
        number = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", value.lower())
        if not number:
            raise FitError(f"board fixture: cannot read {name} = {value}")
        found[name.lower()] = float(number.group(1)) * SUFFIX.get(number.group(2), 1.0)
    missing = [name for name in ("cpad_rf", "cpad_res1", "cpad_res2", "cpad_src", "lbond_vss_rf", "lbond_vdd")
               if name not in found]
    if missing:
        raise FitError(f"board fixture gives no {', '.join(missing)}")
    return found


# PRINTED FIGURES
def printed(log, names):
    """Figures printed once each as `name = number`."""
    values = {}
    for name, value in PRINTED.findall(log):
        if name not in names:
            continue
        if name in values:
            raise FitError(f"{name} printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise FitError(f"{name} = {value} is not a number") from None
        if not math.isfinite(values[name]):
            raise FitError(f"{name} is {value}")
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"no {', '.join(missing)} printed")
    return values


def code_rows(log, names):
    """{code: {name: value}} from `model code = N` lines each followed by the named figures."""
    rows, code = {}, None
    for name, value in re.findall(r"(?m)^(model code|\w+) = (\S+)\s*$", log):
        if name == "model code":
            code = int(value)
            if code in rows:
                raise FitError(f"code {code} run twice")
            rows[code] = {}
            continue
        if name not in names:
            continue
        if code is None:
            raise FitError(f"{name} printed before any code")
        try:
            rows[code][name] = float(value)
        except ValueError:
            raise FitError(f"{name} = {value} at code {code} is not a number") from None
    if not rows:
        raise FitError("no code was run")
    for code, row in rows.items():
        missing = [name for name in names if name not in row]
        if missing:
            raise FitError(f"no {', '.join(missing)} at code {code}")
    return rows


# PORT ADMITTANCES
def admittances(freq, columns):
    """Admittance matrix of a block, over freq, from one run a port.

    columns[j][i] is the current that port i's source took in while port j was
    driven with 1 V (ngspice's i(V), out of the block), so Y[i, j] = -columns[j][i].
    """
    size = len(columns)
    if size == 0 or any(len(column) != size for column in columns):
        raise FitError(f"admittances need a square set of port currents, got {[len(c) for c in columns]}")
    freq = _frequencies(freq, **{f"current {i + 1} of run {j + 1}": columns[j][i]
                                for j in range(size) for i in range(size)})
    y = np.zeros((freq.size, size, size), dtype=complex)
    for j in range(size):
        for i in range(size):
            y[:, i, j] = -_array(f"current {i + 1} of run {j + 1}", columns[j][i])
    return freq, y


def _capacitance(freq, admittance, what):
    """Capacitance of an admittance that must be one, at the centre."""
    omega = 2 * np.pi * freq
    farads = admittance.imag / omega
    at_centre = float(np.interp(CENTRE, freq, farads))
    if not at_centre > 0.0:
        raise FitError(f"{what} is {at_centre * 1e15:.1f} fF, not a capacitance")
    if np.any(np.abs(admittance.real) > CAPACITIVE * np.abs(admittance.imag)):
        raise FitError(f"{what} has a conductance above {CAPACITIVE:g} of its susceptance")
    if np.ptp(farads) > FLAT * at_centre:
        raise FitError(f"{what} moves by {np.ptp(farads) / at_centre:.1%} across the band, not a capacitance")
    return at_centre


# MATCH
def match_parameters(freq, y):
    """Capacitors of lna_match alone from its 4-port admittances (rf_in, res1, res2, g1 over vss_rf)."""
    if y.shape[1:] != (4, 4):
        raise FitError(f"the match needs 4 ports, got {y.shape[1]}")
    _covers(freq, CENTRE, CENTRE, "the match")
    found = {"c01": _capacitance(freq, -y[:, 0, 1], "C01 (rf_in to res1)"),
             "c12": _capacitance(freq, -y[:, 1, 2], "C12 (res1 to res2)"),
             "c23": _capacitance(freq, -y[:, 2, 3], "C23 (res2 to g1)")}
    for index, name in enumerate(("rf_in", "res1", "res2", "g1")):
        found[f"shunt_{name}"] = _capacitance(freq, y[:, index, :].sum(axis=1), f"the match's shunt on {name}")
    # couplings that the model leaves out, against the smallest it keeps
    omega = 2 * np.pi * CENTRE
    others = [abs(_at(freq, y[:, a, b], CENTRE).imag) / omega for a, b in ((0, 2), (0, 3), (1, 3))]
    found["left_out"] = max(others)
    return found


# FIRST STAGE
def first_stage(freq, y):
    """M1 and the stack from lna_cascode's 3-port admittances (g1, src, out1).

    With M1's channel current gm (1 - jw tg) Vgs + gmb Vbs, of which alpha and the
    delay to out1 reach out1, the model's first stage gives
      Y_gs = -(ggs + jw cgs),  Y_go = -jw cgd,
      Y_sg = -(gm (1 - jw tg) + ggs + jw cgs),  Y_og = alpha gm (1 - jw to) - jw cgd,
      Y_oo = 1/rl + jw (cl + cgd),
      and row sums 1/rb + jw cg on g1 and gmb + jw csrc on src.
    """
    if y.shape[1:] != (3, 3):
        raise FitError(f"the first stage needs 3 ports, got {y.shape[1]}")
    _covers(freq, CENTRE, CENTRE, "the first stage")
    omega = 2 * np.pi * CENTRE
    at = {(i, j): _at(freq, y[:, i, j], CENTRE) for i in range(3) for j in range(3)}
    cgs, ggs = -at[0, 1].imag / omega, -at[0, 1].real
    cgd = max(-at[0, 2].imag / omega, 0.0)
    if not cgs > 0.0:
        raise FitError(f"Cgs reads {cgs * 1e15:.1f} fF, not a capacitance")
    total = -at[1, 0] - ggs - 1j * omega * cgs
    if total.real <= 0.0 or abs(math.degrees(np.angle(total))) > PHASE_LIMIT_DEG:
        raise FitError(f"M1's transconductance {total:.4g} S does not flow from drain to source")
    reaching = at[2, 0] + 1j * omega * cgd
    if reaching.real <= 0.0 or abs(math.degrees(np.angle(reaching))) > PHASE_LIMIT_DEG:
        raise FitError(f"the current reaching out1 ({reaching:.4g} S) is not M1's")
    out1 = at[2, 2]
    if out1.real <= 0.0:
        raise FitError(f"out1's conductance {out1.real:.4g} S is not positive")
    gate_row = at[0, 0] + at[0, 1] + at[0, 2]
    source_row = at[1, 0] + at[1, 1] + at[1, 2]
    gm = total.real
    return {"cgs": cgs, "ggs": max(ggs, 0.0), "cgd": cgd, "gm": gm, "ratio": reaching.real / gm,
            "gm_delay": max(-total.imag / (omega * gm), 0.0),
            "out1_delay": max(-reaching.imag / (omega * reaching.real), 0.0),
            "gmb": max(source_row.real, 0.0), "cg": max(gate_row.imag / omega, 0.0),
            "csrc": max(source_row.imag / omega, 0.0), "rl": 1.0 / out1.real,
            "cl": max(out1.imag / omega - cgd, 0.0)}


def decoupling(freq, admittance, rl):
    """Series resistance and capacitance of vdd's decoupling to vss_rf, from the admittance
    into vdd with every other pin shorted, R_L taken out."""
    freq = _frequencies(freq, admittance=admittance)
    at = _at(freq, _array("vdd admittance", admittance), CENTRE) - 1.0 / rl
    if at.imag <= 0.0 or at.real <= 0.0:
        raise FitError(f"vdd's admittance less R_L, {at:.4g} S, is not a damped capacitance")
    impedance = 1.0 / at
    if impedance.imag >= 0.0:
        raise FitError("vdd's decoupling is inductive at the centre")
    return {"rdd": impedance.real, "cdd": -1.0 / (2 * np.pi * CENTRE * impedance.imag)}


def code_point(currents, ggs):
    """M1's gm and the transconductance reaching out1 at one code, from the currents
    out of src and out1 for 1 V on the gate at the centre (ports as in first_stage),
    with the loss of Cgs at the trimmed bias."""
    source, out1 = (-complex(value) for value in currents)
    gm = -source.real - ggs
    if gm <= 0.0 or out1.real <= 0.0:
        raise FitError(f"at a code M1's transconductance ({gm:.4g} S) or the current reaching out1 "
                       f"({out1.real:.4g} S) has the wrong sign")
    return gm, out1.real


def reaching_out1(shorted, out1_admittances, trimmed, load):
    """Transconductance reaching out1 at each code as the model's fixed out1 sees it.

    shorted is the current into a shorted out1 for 1 V on the gate, out1_admittances
    out1's own admittance at each code, load the model's admittance on out1 at the
    trimmed code. Where the stack leaves saturation out1's admittance rises and takes
    the signal current that the shorted port still counted.
    """
    shorted = _array("shorted transconductance", shorted, complex_ok=False)
    out1_admittances = _array("out1 admittance", out1_admittances)
    if shorted.shape != out1_admittances.shape or not 0 <= trimmed < shorted.size:
        raise FitError("one shorted current and one out1 admittance are needed for every code")
    if not abs(load) > 0.0:
        raise FitError("out1's load is zero")
    rise = out1_admittances - out1_admittances[trimmed]
    return shorted * abs(load) / np.abs(load + rise)


# STAGE 2
def stage2_parameters(freq, out1, mix, d3, drive_current, mix_out, d3_out, load):
    """Stage 2's transconductance, drain network, Co, mix's shunt and load on out1, from
    its two runs alone.

    In the ac run into the mixer (impedance load) out1, mix and d3 are node voltages and
    drive_current the current that the drive source took in (out of out1). In the
    output run, mixer removed, 1 A goes into mix and mix_out and d3_out are the node
    voltages. The two runs give the three admittances at mix and d3 at the centre, and
    the drain's balance of currents gives the transconductance.
    """
    arrays = dict(out1=out1, mix=mix, d3=d3, drive=drive_current, mix_out=mix_out, d3_out=d3_out, load=load)
    freq = _frequencies(freq, **arrays)
    _covers(freq, CENTRE, CENTRE, "stage 2")
    at = {name: _at(freq, _array(name, values), CENTRE) for name, values in arrays.items()}
    if at["load"].real <= 0.0:
        raise FitError("the load impedance has no positive real part")
    omega = 2 * np.pi * CENTRE

    # mix's shunt and Co from the currents into mix in both runs
    system = np.array([[at["mix_out"], at["mix_out"] - at["d3_out"]],
                       [at["mix"], at["mix"] - at["d3"]]])
    shunt, coupling = np.linalg.solve(system, [1.0, -at["mix"] / at["load"]])
    drain = (at["mix_out"] - at["d3_out"]) * coupling / at["d3_out"]
    co = coupling.imag / omega
    if not co > 0.0:
        raise FitError(f"Co reads {co * 1e12:.3g} pF, not a capacitance")
    if drain.real <= 0.0:
        raise FitError(f"the drain's conductance {drain.real:.4g} S is not positive")
    transconductance = -(drain * at["d3"] + (at["d3"] - at["mix"]) * coupling) / at["out1"]
    turn = math.degrees(abs(np.angle(transconductance)))
    if turn > PHASE_LIMIT_DEG:
        raise FitError(f"stage 2's transconductance turns {turn:.0f} degrees from an inverting one")
    admittance = -at["drive"] / at["out1"]
    if admittance.real < 0.0:
        raise FitError(f"stage 2's input conductance {admittance.real:.4g} S is negative")
    found = {"g2": abs(transconductance), "rout": 1.0 / drain.real, "cout": max(drain.imag / omega, 0.0),
             "co": co, "cmix": max(shunt.imag / omega, 0.0), "gin2": admittance.real,
             "cin2": max(admittance.imag / omega, 0.0), "gain": at["mix"] / at["out1"]}
    return found


def stage2_vlim(input_amplitudes, output_amplitudes):
    """tanh limit of stage 2 from its output against its drive amplitude at each step.

    The gain of the smallest step is the small-signal one; vlim puts the model's
    1 dB point on the drive where the block's gain falls 1 dB.
    """
    drive = _array("drive amplitudes", input_amplitudes, complex_ok=False)
    output = _array("output amplitudes", output_amplitudes, complex_ok=False)
    if drive.shape != output.shape or drive.size < 2:
        raise FitError("compression needs an output for each of 2 drive steps or more")
    if np.any(drive <= 0.0) or np.any(output <= 0.0):
        raise FitError("a step has no drive or no output")
    order = np.argsort(drive)
    drive, output = drive[order], output[order]
    drop = 20 * np.log10(output / drive) - 20 * math.log10(output[0] / drive[0])
    below = np.flatnonzero(drop <= -1.0)
    if below.size == 0:
        raise FitError(f"stage 2 compresses only {-drop.min():.2f} dB within the steps")
    k = int(below[0])
    if k == 0:
        raise FitError("stage 2 is compressed at its smallest step")
    low, high = math.log(drive[k - 1]), math.log(drive[k])
    at = low + (-1.0 - drop[k - 1]) * (high - low) / (drop[k] - drop[k - 1])
    return math.exp(at) / fit.tanh_p1db_drive()


# NOISE
def noise_sources(cascode_current, load_power, stage2_voltage, drive_ohm, alpha, passed, gm):
    """The model's noise sources from the blocks' noise at the centre.

    cascode_current is the noise current into a shorted out1 with g1 and src shorted
    (A/rtHz), load_power R_L's part of its square, stage2_voltage stage 2's noise
    referred to its drive behind drive_ohm (V/rtHz), without the mixer. The rest of
    the cascode's noise is M1's channel, which the model puts between src and out1;
    R_L and stage 2 enter out1 and are referred to the gate by alpha passed gm.
    """
    for name, value in (("cascode noise", cascode_current), ("R_L noise", load_power),
                        ("stage 2 noise", stage2_voltage), ("drive resistance", drive_ohm), ("alpha", alpha),
                        ("passed part", passed), ("gm", gm)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value >= 0.0):
            raise FitError(f"{name} {value!r} is not a number of zero or more")
    if not (gm * alpha * passed > 0.0 and drive_ohm > 0.0):
        raise FitError("noise referral needs a positive gm, alpha, passed part and drive resistance")
    channel = cascode_current ** 2 - load_power
    if channel <= 0.0:
        raise FitError("the cascode makes less noise than its load resistor alone")
    out1 = load_power + (stage2_voltage / drive_ohm) ** 2
    return {"noise_drain": math.sqrt(channel) / (alpha * passed),
            "noise_voltage": math.sqrt(out1) / (alpha * passed * gm)}


# CODE LAW
FIT_CODES = tuple(range(0, 32, 2))


LAW = fit.CODE_LAW + ("alpha_exponent",)


def fit_code_law(params, codes, currents_a, gms, reaching, trimmed, fit_codes=FIT_CODES):
    """Code law from the blocks: core current, M1's gm and the transconductance reaching
    out1 at each code.

    The law is fitted on fit_codes and the trimmed code, and anchored so that it gives
    the block's gm and transconductance to out1 at the trimmed code. Returns the law
    and its worst errors on the codes left out (transconductance to out1 in dB, core
    current in %).
    """
    codes = np.asarray(_array("codes", codes, complex_ok=False), dtype=int)
    currents_a = _array("code currents", currents_a, complex_ok=False)
    gms = _array("code gm", gms, complex_ok=False)
    reaching = _array("code transfer", reaching, complex_ok=False)
    if not (codes.shape == currents_a.shape == gms.shape == reaching.shape):
        raise FitError("one current, gm and transfer are needed for every code")
    if trimmed not in codes:
        raise FitError(f"no block data at the trimmed code {trimmed}")
    if np.any(currents_a <= 0.0) or np.any(gms <= 0.0) or np.any(reaching <= 0.0):
        raise FitError("a code's current, gm or transfer is not positive")
    chosen = np.isin(codes, list(fit_codes) + [trimmed])
    held = ~chosen
    if np.unique(codes[chosen]).size < len(LAW) + 1:
        raise FitError(f"the code law needs {len(LAW) + 1} fitted codes or more")
    at_trim = int(np.flatnonzero(codes == trimmed)[0])
    ratio = min(float(reaching[at_trim] / gms[at_trim]), 1.0)

    def unpack(x):
        law = dict(params, **dict(zip(LAW, x)), gm=1.0, alpha=1.0)
        _, gm, knee = fit.code_law(law, codes)
        law["gm"] = gms[at_trim] / gm[at_trim]
        trimmed_alpha = min(ratio / knee[at_trim], 1.0)
        law["alpha"] = 1.0 - (1.0 - trimmed_alpha) * (gms[at_trim] / law["gm"]) ** law["alpha_exponent"]
        core, gm, passing = fit.code_law(law, codes)
        return law, core, gm, law["alpha"] * passing * gm

    def residual(x):
        law, core, gm, passing = unpack(x)
        return np.concatenate([np.log(core / currents_a)[chosen], np.log(gm / gms)[chosen],
                               np.log(passing / reaching)[chosen]])

    supply, rl = params["supply"], params["rl"]
    middle = float(np.interp(16, codes, currents_a))
    levels = supply - rl * currents_a
    lower = [0.2 * middle, 0.3, 0.0, 0.0, 0.005, 1e-3, 0.3, 0.0, 0.02, 0.0]
    upper = [5.0 * middle, 1.5, 2.0, supply, 0.5, 5.0, 5.0, supply, 50.0, 4.0]
    best = None
    for knee in np.linspace(max(levels.min(), 0.0), min(levels.max(), supply), fit.KNEE_STARTS):
        guess = np.clip([middle, 0.9, 0.7, knee, 0.05, 0.1, 1.5, knee, 0.7, 1.0], lower, upper)
        solution = least_squares(residual, guess, bounds=(lower, upper), x_scale="jac", **fit.LAW_OPTIONS)
        if best is None or solution.cost < best.cost:
            best = solution
    if best.status <= 0:
        raise FitError(f"code law fit did not converge: {best.message}")
    law, *_ = unpack(best.x)
    if not 0.0 < law["alpha"] <= 1.0:
        raise FitError(f"the code law puts alpha at {law['alpha']:.3f}, outside 0 to 1")
    if not held.any():
        return law, 0.0, 0.0
    transfer, _, current, _ = law_errors(law, codes[held], currents_a[held], reaching[held])
    return law, transfer, current


def law_errors(law, codes, currents_a, reaching):
    """Worst error of a card's code law against block data at the given codes: the
    transconductance reaching out1 in dB and the core current in %, each with its code."""
    core, gm, passing = fit.code_law(law, np.asarray(codes, dtype=float))
    transfer = np.abs(20 * np.log10(law["alpha"] * gm * passing / np.asarray(reaching)))
    current = 100 * np.abs(core / np.asarray(currents_a) - 1.0)
    return (float(transfer.max()), int(codes[int(transfer.argmax())]),
            float(current.max()), int(codes[int(current.argmax())]))


def held_out(codes, trimmed, fit_codes=FIT_CODES):
    """Codes that the law was not fitted on."""
    return np.array([code for code in codes if code not in fit_codes and code != trimmed], dtype=int)


# BLOCK SWEEP FILE
BLOCK_COLUMNS = ("code", "va_v", "core_current_a", "gm_s", "reaching_s")


def write_block_sweep(path, codes, vas, currents, gms, reaching):
    lines = [" ".join(BLOCK_COLUMNS)]
    lines += [f"{int(code)} {va:.9g} {current:.9g} {gm:.9g} {passed:.9g}"
              for code, va, current, gm, passed in zip(codes, vas, currents, gms, reaching)]
    path.write_text("\n".join(lines) + "\n")


def read_block_sweep(path):
    """Columns of BLOCK_COLUMNS as arrays, one row for each code from 0 to 31."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot be read ({error})") from None
    if not lines or tuple(lines[0]) != BLOCK_COLUMNS:
        raise FitError(f"{path}: the first line must be {' '.join(BLOCK_COLUMNS)}")
    rows = []
    for number, tokens in enumerate(lines[1:], 2):
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise FitError(f"{path}, line {number}: cannot read {' '.join(tokens)!r}") from None
        if len(row) != len(BLOCK_COLUMNS) or not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}, line {number}: needs {len(BLOCK_COLUMNS)} finite numbers")
        rows.append(row)
    table = np.array(rows)
    if sorted(table[:, 0].tolist()) != list(range(fit.CODES)):
        raise FitError(f"{path}: needs exactly one row for each code from 0 to {fit.CODES - 1}")
    table = table[np.argsort(table[:, 0])]
    return {name: table[:, index] for index, name in enumerate(BLOCK_COLUMNS)}
