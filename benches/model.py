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
from model import fit

CENTRE = fit.CENTRE
EDGES = (2.2e9, 2.7e9)
STEP_S = steps.STEP_S
POWERS_DBM = (-40, -28, -24, -22, -20, -18, -16, -14)
MIXER = "xmixer"
CARD = "lna_fit.mod"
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
    body = (root / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    for written in ("model_steps.inc", "model_trim.inc", CARD):
        body = body.replace(f".include {written}", f".include {folder / written}")
    return body


# INPUT STEPS
def step_source():
    """Source EMF stepped through POWERS_DBM at node emf, one step every STEP_S."""
    times, values = steps.breakpoints(POWERS_DBM, STEP_S)
    pairs = ", ".join(f"{moment:g}, {value:.5f}" for moment, value in zip(times, values))
    omega = f"{2 * math.pi * CENTRE:.7e}".replace("e+", "e")
    return f"Bstep emf 0 V = pwl(time, {pairs}) * sin({omega} * time)\n"


def step_windows():
    """(start, stop, dBm) of the last half of each step, after the bias has settled."""
    return [(k * STEP_S + STEP_S / 2, (k + 1) * STEP_S, power) for k, power in enumerate(POWERS_DBM)]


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


def mixer_factor(freq, vectors, factor):
    """Part of F - 1 that the mixer fixture makes, from the per-device noise.

    The devices are ranked once, at the centre, because a ranking of the whole
    netlist takes seconds a frequency; the mixer's totals are then summed.
    """
    ranking = rf.noise_contributors(freq, vectors, CENTRE)
    devices = [part.name for part in ranking if part.name.split(".")[1:2] == [MIXER]]
    if not devices:
        raise BenchError("no noise of the mixer fixture in the noise run")
    power = sum(np.asarray(vectors.get(f"onoise.{name}", vectors.get(f"onoise_{name}")), dtype=float) ** 2
                for name in devices)
    return power / vectors["onoise_spectrum"] ** 2 * (factor - 1.0)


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


# MODEL RUN
def run_model(root, folder, params):
    fit.write_card(params, folder / CARD)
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

    # TRANSISTORS
    log = run(folder, "model_transistor", deck_body(root, "model_transistor", folder))
    (folder / "model_trim.inc").write_text(
        f"set trim_code = {printed_code(log)}\nset trim_supply = {float(os.environ['SIGNOFF_VDD']):g}\n")
    codes_log = run(folder, "model_codes", deck_body(root, "model_codes", folder))
    run(folder, "model_compression", deck_body(root, "model_compression", folder))
    data, measured = transistor_data(folder, log, codes_log)

    # FIT, THEN VLIM AGAINST THE MODEL'S OWN P1DB
    params = fit.fit(data, dict(fit.FIXED, **read_coils(root)))
    params = fit.refine_vlim(params, lambda trial: run_model(root, folder, trial)[0]["ip1db_dbm"],
                             measured["ip1db_dbm"])

    # MODEL
    modelled, model_codes = run_model(root, folder, params)
    print(f"fitted parameters ({folder / CARD}):")
    print(fit.format_parameters(params))

    print(f"code = {data['code']}")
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rf.MeasurementError) as error:
        sys.exit(f"model bench: {error}")
