#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# Run as a script, benches/ heads the path, where this file would shadow the
# model package, so the root takes its place.
if __name__ == "__main__":
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

import rf
from benches import steps
from model import blocks, fit

CENTRE = fit.CENTRE
EDGES = (2.2e9, 2.7e9)
STEP_S = steps.STEP_S
POWERS_DBM = (-40, -28, -24, -22, -20, -18, -16, -14)
MIXER = "xmixer"
CARD = "lna_blocks.mod"
MODEL = "lna_blocks"
FITTED_CARD = "lna_fitted.mod"
BLOCK_SWEEP = "block_codes.txt"
BIAS = ("bias_va", "bias_vbn", "bias_vcas", "bias_vbp", "bias_vdd", "bias_out1", "bias_core_a")
# out1's drive in stage 2's compression run, 10 mV to 0.5 V
STAGE2_DBM = (-36, -20, -14, -11, -8, -6, -4, -2)
SWEEP = "model_codes.txt"
MODEL_SWEEP = "model_response_codes.txt"
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|mismatched|can not be reused|simulation\(s\) aborted"
                    r"|timestep too small|unable to find definition of model|unknown model type")
CODE_LINE = re.compile(r"(?m)^(model code|code_core_a|code_gain_db) = (\S+)\s*$")
COILS = re.compile(r"(?im)^\.param\s+coil1=(\S+)\s+coil2=(\S+)\s+coil_src=(\S+)\s*$")


class BenchError(Exception):
    """A run failed or printed less than the bench needs."""


def run(folder, name, body, netlist=True):
    deck = folder / f"{name}.sp"
    includes = [os.environ["SIGNOFF_HEADER"]] + ([os.environ["SIGNOFF_NETLIST"]] if netlist else [])
    lines = "".join(f".include {path}\n" for path in includes)
    deck.write_text(f"* {name} at {os.environ['SIGNOFF_CORNER']}\n{lines}{body}\n.end\n")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise BenchError(f"ngspice failed on {deck}; see {name}.log")
    print(f"{name}: {time.monotonic() - started:.1f} s")
    return log


def deck_body(root, name, folder):
    """Deck text after its title, with the files that this bench writes taken from folder."""
    path = root / "benches" / f"{name}.sp"
    if name.startswith("block_"):
        path = root / "benches" / "model_blocks" / f"{name[len('block_'):]}.sp"
    body = path.read_text().split("\n", 1)[1]
    for written in ("model_steps.inc", "model_trim.inc", "block_bias.inc", "block_cascode_codes.inc",
                    "block_stage2_steps.inc", CARD):
        body = body.replace(f".include {written}", f".include {folder / written}")
    return body


# INPUT STEPS
def step_source():
    """Source EMF stepped through POWERS_DBM at node emf, one step every STEP_S."""
    times, values = steps.breakpoints(POWERS_DBM, STEP_S)
    pairs = ", ".join(f"{moment:g}, {value:.5f}" for moment, value in zip(times, values))
    omega = f"{2 * math.pi * CENTRE:.7e}".replace("e+", "e")
    return f"Bstep emf 0 V = pwl(time, {pairs}) * sin({omega} * time)\n"


def step_windows(powers=POWERS_DBM):
    """(start, stop, dBm) of the last half of each step, after the bias has settled."""
    return [(k * STEP_S + STEP_S / 2, (k + 1) * STEP_S, power) for k, power in enumerate(powers)]


def stage2_steps():
    """Drive of stage 2's compression run: out1's amplitude steps through STAGE2_DBM as an EMF."""
    times, values = steps.breakpoints(STAGE2_DBM, STEP_S)
    pairs = ", ".join(f"{moment:g}, {value:.5f}" for moment, value in zip(times, values))
    omega = f"{2 * math.pi * CENTRE:.7e}".replace("e+", "e")
    return f"Bsteps steps 0 V = pwl(time, {pairs}) * sin({omega} * time)\n"


# FIGURES SHARED BY TRANSISTORS AND MODEL
def at(freq, values, f0):
    return complex(np.interp(f0, freq, values.real), np.interp(f0, freq, values.imag))


def noise_factors(freq, vectors):
    inoise = vectors["inoise_spectrum"]
    return np.array([rf.noise_factor(freq, inoise, fit.SOURCE_OHM, f0, noiseless_source=True)
                     for f0 in freq])


def figures(freq, pad, mix, noise_freq, factor, time_points, wave):
    s11 = rf.s11_one_port(pad)
    nf_db = 10 * np.log10(factor)
    return {"gain_db": rf.gain_db(freq, mix, pad, CENTRE),
            "gain_edge_db": rf.worst_gain_db(freq, mix, pad, EDGES),
            "s11_edge_db": max(20 * math.log10(abs(at(freq, s11, edge))) for edge in EDGES),
            "nf_db": float(np.interp(CENTRE, noise_freq, nf_db)),
            "nf_edge_db": max(float(np.interp(edge, noise_freq, nf_db)) for edge in EDGES),
            "ip1db_dbm": rf.input_p1db_dbm(time_points, wave, CENTRE, step_windows())}


# TRANSISTOR DATA
def printed_code(log):
    found = re.findall(r"(?m)^code = (\d+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the trim search printed {len(found)} codes")
    return int(found[0])


def code_sweep(log):
    """(code, gain_db, core_current_a) of each code run, in the order run."""
    rows = []
    for name, value in CODE_LINE.findall(log):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if name == "model code":
            rows.append([int(number), None, None])
        elif not rows:
            raise BenchError(f"{name} printed before any code")
        elif rows[-1][1 if name == "code_gain_db" else 2] is not None:
            raise BenchError(f"{name} printed twice at code {rows[-1][0]}")
        else:
            rows[-1][1 if name == "code_gain_db" else 2] = number
    if not rows:
        raise BenchError("no code run was printed")
    unfinished = [row[0] for row in rows if None in row]
    if unfinished:
        raise BenchError(f"no gain or core current at code {unfinished[0]}")
    return [tuple(row) for row in rows]


def mixer_power(freq, vectors):
    """Output noise power of the mixer fixture's devices over freq.

    The devices are ranked once, at the centre, because a ranking of the whole
    netlist takes seconds a frequency; the mixer's totals are then summed.
    """
    ranking = rf.noise_contributors(freq, vectors, CENTRE)
    devices = [part.name for part in ranking if part.name.split(".")[1:2] == [MIXER]]
    if not devices:
        raise BenchError("no noise of the mixer fixture in the noise run")
    return sum(np.asarray(vectors.get(f"onoise.{name}", vectors.get(f"onoise_{name}")), dtype=float) ** 2
               for name in devices)


def mixer_factor(freq, vectors, factor):
    """Part of F - 1 that the mixer fixture makes, from the per-device noise."""
    return mixer_power(freq, vectors) / vectors["onoise_spectrum"] ** 2 * (factor - 1.0)


def read_coils(root):
    found = COILS.search((root / "benches/fixtures/coils.inc").read_text())
    if not found:
        raise BenchError("benches/fixtures/coils.inc gives no coil1, coil2 and coil_src")
    return dict(zip(("l1", "l2", "ls"), (float(value) for value in found.groups())))


def transistor_data(folder, log, codes_log):
    code = printed_code(log)
    sweep = code_sweep(codes_log)
    if sweep[-1][0] != code:
        raise BenchError(f"the code runs ended at code {sweep[-1][0]}, not at the trimmed {code}")
    fit.write_sweep(folder / SWEEP, sweep)
    codes = fit.read_sweep(folder / SWEEP)
    names = ("v(rf_in)", "v(res2)", "v(xdut.out1)", "v(mix)")
    freq, match = rf.read_wrdata(folder / "model_match.txt", required=names)
    output_freq, output = rf.read_wrdata(folder / "model_output.txt", required=("v(mix)",))
    load_freq, load = rf.read_wrdata(folder / "model_load.txt", required=("v(mixer_in)",))
    if load_freq.shape != freq.shape or not np.allclose(load_freq, freq, rtol=1e-9, atol=0.0):
        raise BenchError("model_load.txt and model_match.txt have different frequencies")
    noise_freq, noise = rf.read_wrdata(folder / "model_noise.txt", required=("inoise_spectrum",))
    factor = noise_factors(noise_freq, noise)
    reflection = rf.s11_one_port(output["v(mix)"])
    steps_time, steps = rf.read_wrdata(folder / "model_compression.txt", required=("v(mix)",))

    measured = figures(freq, match["v(rf_in)"], match["v(mix)"], noise_freq, factor, steps_time,
                       steps["v(mix)"])
    data = {"freq": freq, "nodes": dict(zip(fit.NODES, (match[name] for name in names))),
            "load": load["v(mixer_in)"], "output_freq": output_freq,
            "zout": fit.SOURCE_OHM * (1 + reflection) / (1 - reflection),
            "code": code, "codes": codes["code"], "code_gains_db": codes["gain_db"],
            "code_currents_a": codes["core_current_a"],
            "supply_v": float(os.environ["SIGNOFF_VDD"]),
            "noise_freq": noise_freq, "noise_factor": factor,
            "mixer_factor": mixer_factor(noise_freq, noise, factor),
            "temperature": float(os.environ["SIGNOFF_TEMP"]) + 273.15,
            "ip1db_dbm": measured["ip1db_dbm"]}
    return data, measured


# BLOCK RUNS
def write_bias(folder, values):
    lines = [f".param {name}={value:.9g}" for name, value in values.items()]
    (folder / "block_bias.inc").write_text("\n".join(lines) + "\n")


def port_admittances(folder, files, names):
    """Admittance matrix from one wrdata file a driven port, each holding every port's current."""
    freq, columns = None, []
    for path in files:
        found, vectors = rf.read_wrdata(folder / path, required=names)
        if freq is not None and (found.shape != freq.shape or not np.allclose(found, freq, rtol=1e-9)):
            raise BenchError(f"{path} has other frequencies than {files[0]}")
        freq = found
        columns.append([vectors[name] for name in names])
    return blocks.admittances(freq, columns)


def cascode_codes(va_by_code):
    """Control lines of the cascode run at every code's va."""
    lines = []
    for code, va in sorted(va_by_code.items()):
        lines += [f"alter @vb1[dc] = {va:.9g}", f'echo "model code = {code}"', "op",
                  "let code_core_a = i(vcore)", 'echo "code_core_a = $&code_core_a"', "destroy all",
                  "ac lin 1 2.45e9 2.45e9"]
        for port in ("src", "out1"):
            for part in ("real", "imag"):
                lines += [f"let code_{port}_{part} = {part}(i(vport_{port}))",
                          f'echo "code_{port}_{part} = $&code_{port}_{part}"']
        # out1's own admittance, which rises once the stack leaves saturation
        lines += ["destroy all", "alter @vport_g1[acmag] = 0", "alter @vport_out1[acmag] = 1",
                  "ac lin 1 2.45e9 2.45e9"]
        for part in ("real", "imag"):
            lines += [f"let code_load_{part} = {part}(i(vport_out1))", f'echo "code_load_{part} = $&code_load_{part}"']
        lines += ["destroy all", "alter @vport_out1[acmag] = 0", "alter @vport_g1[acmag] = 1"]
    return "\n".join(lines) + "\n"


def stage2_noise(folder, gain_at_centre):
    """Stage 2's noise referred to its drive at the centre, the mixer's own taken out (V/rtHz)."""
    freq, vectors = rf.read_wrdata(folder / "block_stage2_noise.txt", required=("onoise_spectrum",))
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    own = float(np.interp(CENTRE, freq, total - mixer_power(freq, vectors)))
    if own <= 0.0:
        raise BenchError("stage 2 makes no noise of its own beside the mixer's")
    return math.sqrt(own) / abs(gain_at_centre)


def block_parameters(root, folder, bias, code, load):
    """Model card from the runs of each block alone at the trimmed bias, and the block figures."""
    try:
        board = blocks.board_values((root / "benches/fixtures/board.sp").read_text())
    except OSError as error:
        raise BenchError(f"board fixture: {error}") from None
    coils = read_coils(root)
    centre_load = at(*load, CENTRE)
    write_bias(folder, dict(bias, bias_rl=fit.FIXED["rl"], bias_load_r=centre_load.real,
                            bias_load_c=-1.0 / (2 * math.pi * CENTRE * centre_load.imag)))
    (folder / "block_stage2_steps.inc").write_text(stage2_steps())

    # MATCH
    run(folder, "block_match", deck_body(root, "block_match", folder))
    names = tuple(f"i(vport{port})" for port in range(1, 5))
    match = blocks.match_parameters(*port_admittances(folder, [f"block_match_y{port}.txt" for port in range(1, 5)],
                                                      names))

    # DAC AND REPLICA, THEN THE CASCODE AT EVERY CODE
    trim = blocks.code_rows(run(folder, "block_trim", deck_body(root, "block_trim", folder)),
                            ("code_va", "code_ia"))
    if sorted(trim) != list(range(fit.CODES)):
        raise BenchError("the DAC and replica run missed codes")
    (folder / "block_cascode_codes.inc").write_text(cascode_codes({code: row["code_va"] for code, row in trim.items()}))
    log = run(folder, "block_cascode", deck_body(root, "block_cascode", folder))
    stack = blocks.printed(log, ("block_core_a", "block_out1"))
    names = ("i(vport_g1)", "i(vport_src)", "i(vport_out1)")
    freq, y = port_admittances(folder, [f"block_cascode_y_{port}.txt" for port in ("g1", "src", "out1")], names)
    stage1 = blocks.first_stage(freq, y)
    vdd_freq, vdd = rf.read_wrdata(folder / "block_cascode_vdd.txt", required=("i(vdd)",))
    stage1.update(blocks.decoupling(vdd_freq, -vdd["i(vdd)"], stage1["rl"]))
    noise_freq, noise = rf.read_wrdata(folder / "block_cascode_noise.txt", required=("onoise_spectrum",))
    cascode_noise = float(np.interp(CENTRE, noise_freq, noise["onoise_spectrum"])) * abs(at(freq, y[:, 2, 2], CENTRE))
    rows = blocks.code_rows(log, ("code_core_a", "code_src_real", "code_src_imag", "code_out1_real",
                                  "code_out1_imag", "code_load_real", "code_load_imag"))
    if sorted(rows) != list(range(fit.CODES)):
        raise BenchError("the cascode run missed codes")
    codes = np.arange(fit.CODES)
    points = [blocks.code_point((complex(rows[c]["code_src_real"], rows[c]["code_src_imag"]),
                                 complex(rows[c]["code_out1_real"], rows[c]["code_out1_imag"])),
                                stage1["ggs"]) for c in codes]
    currents = np.array([rows[c]["code_core_a"] for c in codes])
    gms, shorted = (np.array(column) for column in zip(*points))
    out1_admittances = np.array([-complex(rows[c]["code_load_real"], rows[c]["code_load_imag"]) for c in codes])

    # STAGE 2
    write_bias(folder, dict(bias, bias_rl=stage1["rl"], bias_load_r=centre_load.real,
                            bias_load_c=-1.0 / (2 * math.pi * CENTRE * centre_load.imag)))
    run(folder, "block_stage2", deck_body(root, "block_stage2", folder))
    ac_freq, ac = rf.read_wrdata(folder / "block_stage2_ac.txt",
                                 required=("v(out1)", "v(mix)", "v(xblock.d3)", "i(vdrive)"))
    out_freq, out = rf.read_wrdata(folder / "block_stage2_output.txt", required=("v(mix)", "v(xblock.d3)"))
    if out_freq.shape != ac_freq.shape or not np.allclose(out_freq, ac_freq, rtol=1e-9):
        raise BenchError("stage 2's output and ac runs have other frequencies")
    load_here = np.array([at(*load, f) for f in ac_freq])
    stage2 = blocks.stage2_parameters(ac_freq, ac["v(out1)"], ac["v(mix)"], ac["v(xblock.d3)"], ac["i(vdrive)"],
                                      out["v(mix)"], out["v(xblock.d3)"], load_here)
    drive_gain = at(ac_freq, ac["v(mix)"], CENTRE)
    time_s, wave = rf.read_wrdata(folder / "block_stage2_tran.txt", required=("v(out1)", "v(mix)"))
    windows = step_windows(STAGE2_DBM)
    drives = [rf.fundamental_amplitude(time_s, wave["v(out1)"], CENTRE, start, stop)
              for start, stop, _ in windows]
    outputs = [rf.fundamental_amplitude(time_s, wave["v(mix)"], CENTRE, start, stop)
               for start, stop, _ in windows]
    vlim = blocks.stage2_vlim(drives, outputs)

    # ASSEMBLY
    supply = float(os.environ["SIGNOFF_VDD"])
    params = dict(fit.FIXED, **coils, supply=supply,
                  cin=board["cpad_rf"] + match["shunt_rf_in"], c01=match["c01"],
                  c1=board["cpad_res1"] + match["shunt_res1"], c12=match["c12"],
                  c2=board["cpad_res2"] + match["shunt_res2"], c23=match["c23"],
                  r1=fit.coil_resistance(coils["l1"]), r2=fit.coil_resistance(coils["l2"]),
                  cg=match["shunt_g1"] + stage1["cg"], lrf=board["lbond_vss_rf"], cdd=stage1["cdd"],
                  rdd=stage1["rdd"], ldd=board["lbond_vdd"], cgs=stage1["cgs"],
                  csrc=board["cpad_src"] + stage1["csrc"], ggs=stage1["ggs"], gmb=stage1["gmb"],
                  gm_delay=stage1["gm_delay"], out1_delay=stage1["out1_delay"], cgd=stage1["cgd"], rl=stage1["rl"],
                  cl=stage1["cl"] + stage2["cin2"], gin2=stage2["gin2"], g2=stage2["g2"], rout=stage2["rout"],
                  cout=stage2["cout"], co=stage2["co"], cmix=stage2["cmix"], vlim=vlim)
    out1_load = 1.0 / stage1["rl"] + stage2["gin2"] + 2j * math.pi * CENTRE * (params["cl"] + stage1["cgd"])
    reaching = blocks.reaching_out1(shorted, out1_admittances, code, out1_load)
    blocks.write_block_sweep(folder / BLOCK_SWEEP, codes, [trim[c]["code_va"] for c in codes], currents,
                             gms, reaching)
    params, held_db, held_pct = blocks.fit_code_law(params, codes, currents, gms, reaching, code)
    params["code"] = code
    _, gm_trim, passed_trim = fit.code_law(params, code)
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    load_noise = 4 * rf.BOLTZMANN * temperature / stage1["rl"]
    params.update(blocks.noise_sources(cascode_noise, load_noise, stage2_noise(folder, drive_gain), stage1["rl"],
                                       params["alpha"], float(passed_trim), float(gm_trim)))
    params["noise_current"] = math.sqrt(4 * rf.BOLTZMANN * temperature / params["r2"])
    figures_ = {"block_core_ma": 1e3 * stack["block_core_a"],
                "block_core_error_pct": 100 * abs(stack["block_core_a"] / bias["bias_core_a"] - 1),
                "block_gm_ms": 1e3 * stage1["gm"], "block_alpha": stage1["ratio"],
                "block_cgs_ff": 1e15 * stage1["cgs"], "block_stage2_gain_db": 20 * math.log10(abs(stage2["gain"])),
                "block_co_pf": 1e12 * stage2["co"], "block_vlim_mv": 1e3 * vlim,
                "block_match_left_out_ff": 1e15 * match["left_out"],
                "code_law_held_out_db": held_db, "code_law_held_out_current_pct": held_pct}
    return params, figures_


# MODEL RUN
def run_model(root, folder, params):
    fit.write_card(params, folder / CARD, MODEL)
    log = run(folder, "model_response", deck_body(root, "model_response", folder), netlist=False)
    freq, response = rf.read_wrdata(folder / "model_response_ac.txt", required=("v(rf_in)", "v(mix)"))
    noise_freq, noise = rf.read_wrdata(folder / "model_response_noise.txt", required=("inoise_spectrum",))
    steps_time, steps = rf.read_wrdata(folder / "model_response_tran.txt", required=("v(mix)",))
    result = figures(freq, response["v(rf_in)"], response["v(mix)"], noise_freq,
                     noise_factors(noise_freq, noise), steps_time, steps["v(mix)"])
    sweep = code_sweep(log)
    fit.write_sweep(folder / MODEL_SWEEP, sweep)
    return result, fit.read_sweep(folder / MODEL_SWEEP)


def main():
    started = time.monotonic()
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "model_steps.inc").write_text(step_source())

    # MACRO: TRIM, BIAS, AC, NOISE, CODES AND COMPRESSION
    log = run(folder, "model_transistor", deck_body(root, "model_transistor", folder))
    bias = blocks.printed(log, BIAS)
    (folder / "model_trim.inc").write_text(
        f"set trim_code = {printed_code(log)}\nset trim_supply = {float(os.environ['SIGNOFF_VDD']):g}\n")
    codes_log = run(folder, "model_codes", deck_body(root, "model_codes", folder))
    run(folder, "model_compression", deck_body(root, "model_compression", folder))
    data, measured = transistor_data(folder, log, codes_log)

    # BLOCKS ALONE AT THE TRIMMED BIAS
    params, block_figures = block_parameters(root, folder, bias, data["code"], (data["freq"], data["load"]))

    # A CARD FITTED TO THE WHOLE MACRO, FOR RECEIVER TEAMS; NOT COMPARED
    fitted = fit.fit(data, dict(fit.FIXED, **read_coils(root)))
    fit.write_card(fitted, folder / FITTED_CARD, "lna_fitted")

    # MODEL BUILT FROM THE BLOCKS
    modelled, model_codes = run_model(root, folder, params)
    print(f"block-built parameters ({folder / CARD}):")
    print(fit.format_parameters(params))

    print(f"code = {data['code']}")
    for name, value in block_figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in measured.items():
        print(f"{name} = {value:.3f}")
    for name, value in modelled.items():
        print(f"model_{name} = {value:.3f}")
    for name in measured:
        print(f"{name.rsplit('_', 1)[0]}_error_db = {abs(modelled[name] - measured[name]):.3f}")
    gain_error, current_error = fit.sweep_errors(model_codes, fit.read_sweep(folder / SWEEP))
    print(f"code_gain_error_db = {gain_error:.3f}")
    print(f"code_current_error_pct = {100 * current_error:.3f}")
    print(f"model bench: {time.monotonic() - started:.0f} s")


# TEST CASE FROM A RUN
CASE_COMMAND = "python3 benches/model.py --case"
LOAD_LINE = re.compile(r"^\* mixer load at 2\.45 GHz: (\S+) (\S+) ohm, supply (\S+) V$", re.MULTILINE)


def write_case(folder, path):
    """The block-built card of a model bench run with the mixer load and supply that its
    gain needs, headed by the command that wrote it."""
    folder, path = Path(folder), Path(path)
    params = fit.read_card(folder / CARD)
    freq, load = rf.read_wrdata(folder / "model_load.txt", required=("v(mixer_in)",))
    centre = at(freq, load["v(mixer_in)"], CENTRE)
    supply = float(re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", (folder / "header.spice").read_text()).group(1))
    fit.write_card(params, path, MODEL)
    path.write_text(f"* generated by: {CASE_COMMAND} {folder} {path}\n"
                    f"* mixer load at 2.45 GHz: {centre.real:.6g} {centre.imag:.6g} ohm, supply {supply:g} V\n"
                    + path.read_text())


def read_case(path):
    """Card, mixer load at the centre and supply of a case written by write_case."""
    text = Path(path).read_text()
    found = LOAD_LINE.search(text)
    if not text.startswith(f"* generated by: {CASE_COMMAND} ") or not found:
        raise BenchError(f"{path}: not a case written by {CASE_COMMAND}")
    params = fit.read_card(path)
    return params, complex(float(found.group(1)), float(found.group(2))), float(found.group(3))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--case"]:
            if len(sys.argv) != 4:
                sys.exit(f"usage: {CASE_COMMAND} RUN_FOLDER CARD")
            write_case(*sys.argv[2:])
        else:
            main()
    except (BenchError, rf.MeasurementError) as error:
        sys.exit(f"model bench: {error}")
