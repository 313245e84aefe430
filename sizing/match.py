#!/usr/bin/env python3
"""Size the two-resonator input match of capacitive admittance inverters and write circuit/lna_match.sp.

The synthesis follows the band-pass matching method of the doctoral thesis on high-frequency
low-noise amplifiers in standard CMOS (Chapter 4, part 1, section 2.2): a second-order Chebyshev
prototype, J inverters built from pi networks of capacitors, negative shunt capacitors absorbed into
the resonators, and both ends reduced to a series capacitor with a scaled termination. The load is
the degenerated input transistor, whose gate impedance is taken from ngspice at the trimmed centre
and at both ends of the trimmed range.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

# DESIGN TARGETS
BAND = (2.10e9, 2.85e9)          # ripple band, with margin for MIM spread around 2.2 to 2.7 GHz
RIPPLE_DB = 0.2                  # in-band return loss of 13.5 dB with the nominal load
SOURCE_OHM = 50.0
COIL1_NH = 2.7                   # off-chip coil of resonator 1, Q = 30
COIL_Q = 30.0
C3_SHARE = 0.85                  # C23 in series with Cgs keeps 85 % of the gate capacitance

# INPUT STAGE LOAD
COIL_SRC_NH = 0.9                # off-chip degeneration Ls, Q = 30; below 1 nH the gate sits nearer its noise optimum
REPLICA_A = 200e-6               # M_A current at the trimmed centre (M1 = 30 x M_A), code 17 at tt
CASCODE_GATE_V = 1.29            # vcas from the bias block at tt
LOAD_SPREAD = (0.8, 1.0, 1.2)    # replica current scales; wT*Ls after trim follows R_S only

# FIXTURE PARASITICS
PAD_F = 150e-15
WIRE_F = 8e-15                   # estimated wiring on each match node
BOND_H = 0.5e-9
TRIM_RANGE = 0.3                 # refinement moves each capacitor by at most this share

# MIM cap_mim_m3_1 at typical: C = CA*(w + DW)*(l + DW) + CP*2*(w + l + 2*DW)
MIM_CA_F_PER_UM2 = 2.0e-15
MIM_CP_F_PER_UM = 0.19e-15
MIM_DW_UM = -0.025
MIM_MAX_UM = 30.0                # lmax and wmax of the kit's device generator in Magic

# Magic's sky130A.tech, "defaultoverlap allm4 metal4 allm3 metal3 84.03": the extraction adds this
# between a MIM's met4 and met3 across the capm area as well, where capm shields met3 from met4
MAGIC_M4_M3_F_PER_UM2 = 84.03e-18
CAPACITORS = {                   # first terminal is the top plate (met4)
    "c01": ("rf_in", "res1"),
    "cr1": ("res1", "vss_rf"),
    "c12": ("res2", "res1"),
    "cr2": ("res2", "vss_rf"),
    "c23": ("res2", "g1"),
}


def chebyshev_g(order, ripple_db):
    """Low-pass prototype values g0..g(n+1) of a Chebyshev response."""
    beta = math.log(1 / math.tanh(ripple_db / 17.37))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [1.0, 2 * a[0] / gamma]
    for k in range(2, order + 1):
        g.append(4 * a[k - 2] * a[k - 1] / (b[k - 2] * g[k - 1]))
    g.append(1.0 if order % 2 else 1 / math.tanh(beta / 4) ** 2)
    return g


GATE_DECK = """* gate impedance of lna_cascode with its degeneration
.lib {lib} tt
.include {cascode}
Vdd vdd 0 1.8
Xc g1 src out1 vb1 vcas vdd 0 lna_cascode
Ls src ls_tap {coil_src}
Rls ls_tap 0 {coil_loss}
Cpad_src src 0 150f
XMA vb1 vb1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad=4.64 as=5.22 pd=36.6 ps=38.7
Ia vdd vb1 {current}
Vcas vcas 0 {cascode_gate}
Iin 0 g1 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
ac lin 121 1.9e9 3.1e9
wrdata {out} v(g1)
.endc
.end
"""


def gate_impedance(folder, cascode):
    """Impedance into g1 (M1, R_B and Ls) from ngspice at the trimmed centre and both ends of its range."""
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    loads = []
    for scale in LOAD_SPREAD:
        out = folder / f"gate_{scale}.dat"
        deck = folder / f"gate_{scale}.sp"
        deck.write_text(GATE_DECK.format(lib=lib, cascode=Path(cascode).resolve(), coil_src=COIL_SRC_NH * 1e-9,
                                         coil_loss=2 * math.pi * 2.45e9 * COIL_SRC_NH * 1e-9 / 30,
                                         current=REPLICA_A * scale, cascode_gate=CASCODE_GATE_V, out=out))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        if run.returncode != 0 or not out.exists():
            sys.exit(f"ngspice failed on {deck}:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
        data = np.loadtxt(out)
        if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
            sys.exit(f"unreadable gate impedance in {out}")
        loads.append((data[:, 0], data[:, 1] + 1j * data[:, 2]))
    return loads


def load_at(load, freq):
    grid, impedance = load
    return np.interp(freq, grid, impedance.real) + 1j * np.interp(freq, grid, impedance.imag)


def synthesise(f0, omega0, load):
    """Normalised J parameters, then capacitors and coils in farads and henries."""
    g0, g1, g2, g3 = chebyshev_g(2, RIPPLE_DB)
    b = (BAND[1] - BAND[0]) / f0

    # source end: J1 and R0 follow from the first coil
    lam1 = 1.0
    for _ in range(60):
        j1 = math.sqrt(b / (lam1 * g0 * g1))
        r0 = SOURCE_OHM * (1 + j1 ** 2)
        lam1 = COIL1_NH * 1e-9 * omega0 / r0

    # load end: the gate's series R and C at f0 set rho_e, then gamma3 = C3 sets lambda2 and rho2
    gate = load_at(load, f0)
    r_in = gate.real
    ceff = -1 / (omega0 * gate.imag)
    c3 = C3_SHARE * ceff
    rho_e = r_in / r0
    q_load = 1 / (omega0 * c3 * r_in)
    x = 1 / (1 + q_load ** 2)
    lam2 = rho_e * b / (x * g2 * g3)
    rho2 = rho_e / (1 - x)
    j3 = math.sqrt(b / (rho2 * lam2 * g2 * g3))
    j2 = b / math.sqrt(lam1 * lam2 * g1 * g2)

    gamma1 = j1 * (1 + j1 ** 2)
    res1 = 1 / lam1 - j1 - j2
    res2 = 1 / lam2 - j2 - j3

    # denormalise to R0 at omega0
    def farad(susceptance):
        return susceptance / (omega0 * r0)

    values = {
        "c01": farad(gamma1), "cr1": farad(res1), "c12": farad(j2), "cr2": farad(res2),
        "c23": 1 / (1 / c3 - 1 / ceff), "coil1": lam1 * r0 / omega0, "coil2": lam2 * r0 / omega0, "ls": COIL_SRC_NH * 1e-9,
    }
    normalised = {"g": (g0, g1, g2, g3), "b": b, "lambda": (lam1, lam2), "j": (j1, j2, j3), "rho2": rho2, "rho_e": rho_e,
                  "r0": r0, "r_in": r_in, "c_gate": ceff}
    return values, normalised


def absorb_parasitics(values, omega0):
    """Resonators give up the pad and wire capacitance, and C01 takes the series part of the pad at rf_in."""
    out = dict(values)
    out["cr1"] -= PAD_F + WIRE_F
    out["cr2"] -= PAD_F + WIRE_F
    q = omega0 * PAD_F * SOURCE_OHM
    series = (1 + q ** 2) / (omega0 * q * SOURCE_OHM)
    out["c01"] = 1 / (1 / values["c01"] - 1 / series)
    return out


def input_reflection(values, freq, load):
    """S11 at rf_in by nodal analysis of the match and fixture, loaded by the simulated gate impedance."""
    nodes = ["pad", "res1", "res2", "gate", "rf_ground"]
    index = {name: n for n, name in enumerate(nodes)}
    gate_load = load_at(load, freq)
    reflection = []
    for f, z_gate in zip(freq, gate_load):
        w = 2 * math.pi * f
        y = np.zeros((len(nodes), len(nodes)), complex)

        # None is board ground
        def element(a, b, admittance):
            ia = index.get(a)
            ib = index.get(b)
            if ia is not None:
                y[ia, ia] += admittance
            if ib is not None:
                y[ib, ib] += admittance
            if ia is not None and ib is not None:
                y[ia, ib] -= admittance
                y[ib, ia] -= admittance

        def coil(henry):
            return 1 / (1j * w * henry + 2 * math.pi * 2.45e9 * henry / COIL_Q)

        element("pad", None, 1 / SOURCE_OHM)
        element("pad", "rf_ground", 1j * w * (PAD_F + WIRE_F))
        element("pad", "res1", 1j * w * values["c01"])
        element("res1", None, coil(values["coil1"]))
        element("res1", "rf_ground", 1j * w * (values["cr1"] + PAD_F + WIRE_F))
        element("res1", "res2", 1j * w * values["c12"])
        element("res2", None, coil(values["coil2"]))
        element("res2", "rf_ground", 1j * w * (values["cr2"] + PAD_F + WIRE_F))
        element("res2", "gate", 1j * w * values["c23"])
        element("gate", None, 1 / z_gate)
        element("rf_ground", None, 1 / (1j * w * BOND_H))

        current = np.zeros(len(nodes), complex)
        current[index["pad"]] = 1 / SOURCE_OHM
        volts = np.linalg.solve(y, current)
        reflection.append(2 * volts[index["pad"]] - 1)
    return np.array(reflection)


def worst_db(values, loads, band):
    freq = np.linspace(band[0], band[1], 76)
    return max(20 * np.log10(np.abs(input_reflection(values, freq, load))).max() for load in loads)


def refine(values, loads):
    """Absorb the vss_rf bond wire and the load spread: scale the five capacitors within TRIM_RANGE."""
    names = ("c01", "cr1", "c12", "cr2", "c23")

    def scaled(point):
        out = dict(values)
        for name, p in zip(names, point):
            out[name] = values[name] * (1 + TRIM_RANGE * math.tanh(p))
        return out

    best = minimize(lambda point: worst_db(scaled(point), loads, BAND), np.zeros(len(names)),
                    method="Nelder-Mead", options={"maxfev": 600, "xatol": 1e-3, "fatol": 1e-3})
    return scaled(best.x)


def mim_farad(side):
    effective = side + MIM_DW_UM
    return MIM_CA_F_PER_UM2 * effective ** 2 + 4 * MIM_CP_F_PER_UM * effective


def mim(farad):
    """Side of a square MIM of the given value, the area and perimeter terms both counted."""
    a, b = MIM_CA_F_PER_UM2, 4 * MIM_CP_F_PER_UM
    effective = (-b + math.sqrt(b * b + 4 * a * farad)) / (2 * a)
    return round(effective - MIM_DW_UM, 2)


def mim_units(farad):
    """Count and side of equal square units that add up to the value, each within the kit's largest plate."""
    largest = mim_farad(MIM_MAX_UM)
    count = math.ceil(farad / largest * (1 - 1e-9))
    return count, mim(farad / count)


def mim_plate_farad(w, l):
    """Kit model of one cap_mim_m3_1 plate of w by l um, as sized above."""
    return (MIM_CA_F_PER_UM2 * (w + MIM_DW_UM) * (l + MIM_DW_UM)
            + 2 * MIM_CP_F_PER_UM * (w + l + 2 * MIM_DW_UM))


def extracted_table(values, text):
    """Target, drawn and extracted capacitance of each match capacitor from Magic's netlist of lna_match.

    Extracted is the kit model of the extracted plates plus the wiring capacitance Magic puts between the
    same two nets; part of that wiring term is the met4 to met3 overlap across the capm area.
    """
    found = re.search(r"(?ims)^\.subckt\s+lna_match\b[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise ValueError("no subcircuit lna_match in the extracted netlist")
    plates, wiring = {}, {}
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and "sky130_fd_pr__cap_mim_m3_1" in words:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(words) < 4 or "w" not in params or "l" not in params:
                raise ValueError(f"unreadable MIM line: {line!r}")
            plates.setdefault(frozenset(words[1:3]), []).append((float(params["w"]), float(params["l"])))
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"unreadable capacitor line: {line!r}")
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + float(words[3])
        else:
            raise ValueError(f"unexpected line in the extracted match: {line!r}")

    rows = []
    for name, nodes in CAPACITORS.items():
        pair = frozenset(nodes)
        if pair not in plates:
            raise ValueError(f"no MIM between {nodes[0]} and {nodes[1]} in the extracted netlist")
        count, side = mim_units(values[name])
        drawn = count * mim_plate_farad(side, side)
        model = sum(mim_plate_farad(w, l) for w, l in plates[pair])
        overlap = MAGIC_M4_M3_F_PER_UM2 * sum(w * l for w, l in plates[pair])
        extracted = model + wiring.get(pair, 0.0)
        rows.append({"name": name, "target": values[name], "drawn": drawn, "extracted": extracted,
                     "overlap": overlap, "gap": extracted / values[name] - 1,
                     "gap_less_overlap": (extracted - overlap) / values[name] - 1})
    return rows


def format_table(rows):
    lines = ["cap   target fF  drawn fF  extracted fF  m4-m3 over capm fF  gap %  gap less overlap %"]
    for row in rows:
        lines.append(f"{row['name']:<5} {row['target'] * 1e15:9.1f} {row['drawn'] * 1e15:9.1f} {row['extracted'] * 1e15:13.1f}"
                     f" {row['overlap'] * 1e15:19.1f} {100 * row['gap']:6.2f} {100 * row['gap_less_overlap']:19.2f}")
    return "\n".join(lines)


def write_netlist(path, values, normalised, f0, predicted):
    j1, j2, j3 = normalised["j"]
    lines = [
        "* generated by: python3 sizing/match.py (do not edit by hand; change the script and run make match)",
        f"* Chebyshev order 2, {RIPPLE_DB} dB ripple over {BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz, f0 = {f0 / 1e9:.3f} GHz, b = {normalised['b']:.3f}",
        f"* g = {', '.join(f'{g:.4f}' for g in normalised['g'])}; lambda1 = {normalised['lambda'][0]:.4f}, lambda2 = {normalised['lambda'][1]:.4f}, R0 = {normalised['r0']:.1f} ohm",
        f"* J1 = {j1:.4f}, J2 = {j2:.4f}, J3 = {j3:.4f}, rho2 = {normalised['rho2']:.4f}, rho_e = {normalised['rho_e']:.4f}",
        f"* off-chip: L1 = {values['coil1'] * 1e9:.2f} nH, L2 = {values['coil2'] * 1e9:.2f} nH, Ls = {values['ls'] * 1e9:.3f} nH (Q = 30)",
        f"* predicted worst S11 over the ripple band with the replica current at x0.8, x1 and x1.2: {predicted:.1f} dB",
        f"* routing is drawn, and the sizing allowed {WIRE_F * 1e15:.0f} fF of it on each node",
        ".subckt lna_match rf_in res1 res2 g1 vss_rf",
    ]

    # The first terminal is the top plate (met4). Bottom plates (met3) carry the larger
    # parasitic, so they go to vss_rf, res1 or g1 and never to res2, where Cr2 is small.
    reasons = {
        "c01": ("rf_in", "res1", "J1 end reduction, less the series part of the rf_in pad"),
        "cr1": ("res1", "vss_rf", "resonator 1: 1/lambda - J1 - J2, less pad and wire"),
        "c12": ("res2", "res1", "J2 coupling"),
        "cr2": ("res2", "vss_rf", "resonator 2: 1/lambda - J2 - J3, less pad and wire"),
        "c23": ("res2", "g1", "J3 end reduction in series with Cgs of M1"),
    }
    for name, (top, bottom, reason) in reasons.items():
        count, side = mim_units(values[name])
        if count == 1:
            lines.append(f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}   $ {values[name] * 1e15:.0f} fF, {reason}")
            continue
        lines.append(f"X{name}_1 {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}   $ {values[name] * 1e15:.0f} fF in {count} equal units, {reason}")
        lines += [f"X{name}_{unit} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}   $ unit {unit} of {count}"
                  for unit in range(2, count + 1)]
    lines.append(".ends lna_match")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cascode", default="circuit/lna_cascode.sp")
    parser.add_argument("--out", default="circuit/lna_match.sp")
    parser.add_argument("--coils", default="benches/fixtures/coils.inc")
    parser.add_argument("--extracted", help="Magic's netlist of lna_match: print drawn and extracted against target")
    args = parser.parse_args()

    f0 = math.sqrt(BAND[0] * BAND[1])
    omega0 = 2 * math.pi * f0
    with tempfile.TemporaryDirectory() as scratch:
        loads = gate_impedance(Path(scratch), args.cascode)
    values, normalised = synthesise(f0, omega0, loads[1])
    values = absorb_parasitics(values, omega0)
    for name in ("c01", "cr1", "c12", "cr2", "c23"):
        if values[name] <= 0:
            sys.exit(f"{name} came out negative: {values[name]:.3g} F")
    analytic = worst_db(values, loads, BAND)
    values = refine(values, loads)
    predicted = worst_db(values, loads, BAND)

    print(f"gate at f0: R = {normalised['r_in']:.1f} ohm, C = {normalised['c_gate'] * 1e15:.0f} fF")
    for name, value in values.items():
        unit = "nH" if name in ("coil1", "coil2", "ls") else "fF"
        print(f"{name} = {value * (1e9 if unit == 'nH' else 1e15):.2f} {unit}")
    print(f"s11_analytic_db = {analytic:.2f}")
    print(f"s11_worst_db = {predicted:.2f}")
    write_netlist(Path(args.out), values, normalised, f0, predicted)
    if args.extracted:
        print(format_table(extracted_table(values, Path(args.extracted).read_text())))
    Path(args.coils).write_text(
        "* generated by: python3 sizing/match.py (board coils for the match it sized)\n"
        f".param coil1={values['coil1']:.4g} coil2={values['coil2']:.4g} coil_src={values['ls']:.4g}\n")


if __name__ == "__main__":
    main()
