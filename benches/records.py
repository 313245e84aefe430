#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Run as a script, benches/ heads the path, where this file would shadow the
# model package, so the root takes its place.
if __name__ == "__main__":
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

import rf
from benches import model as bench
from benches.corners import specification_corners
from model import blocks, fit
from rf import intermod

ROOT = Path(__file__).resolve().parent.parent
CORNERS = tuple(specification_corners())
CARD = bench.CARD
SWEEP = bench.SWEEP
BLOCK_SWEEP = bench.BLOCK_SWEEP
OSDI = ROOT / "build/model/lna.osdi"

TRIM_COLUMNS = ("code", "model_gain_db", "model_current_ma", "transistor_gain_db", "transistor_current_ma")
IIP3_COLUMNS = ("pin_dbm", "fundamental_dbm", "im3_dbm")

# TWO TONES
# 2449.5 and 2450.5 MHz and their products at 2448.5 and 2451.5 MHz all repeat
# every 2 us, so the DFT window is two periods of the 1 MHz spacing. It opens
# after 2 us: the gate bias and Co into the mixer's IF resistors settle with
# time constants near 200 ns, and at tt the window from 0 to 2 us read 0.6 dB
# less IM3 than every later one.
# The mixer fixture makes products of its own, near -112 dBm at -50 dBm a tone
# and growing 2 dB/dB, as large as the model's at the lowest powers. Every power
# is therefore run again with stage 2 made linear (vlim = 1 kV) and that
# background is taken from the products. The floor run repeats the top power
# with the upper tone off; the IM3 of the lowest power must clear its products
# by FLOOR_MARGIN_DB.
TONES_HZ = (2.4495e9, 2.4505e9)
POWERS_DBM = (-50, -47, -44, -41, -38, -35)
STEP_S = 4e-12
SETTLE_S = 2e-6
WINDOW_S = 2e-6
LINEAR_VLIM = 1e3
FLOOR_FILE = "record_iip3_floor.txt"
FLOOR_MARGIN_DB = 20.0


class RecordError(Exception):
    """A record's input is missing or garbled, or its run failed."""


# INPUTS FROM A SIGN-OFF RUN
def corner_folder(run, corner):
    folder = (Path(run) / "spec" / "model" / corner).resolve()
    if not folder.is_dir():
        raise RecordError(f"{folder}: no model bench folder for {corner} in the run")
    return folder


def header_of(folder):
    """The corner's header: kit models, temperature and .param vdd."""
    header = folder / "header.spice"
    try:
        text = header.read_text()
    except OSError as error:
        raise RecordError(f"{header}: cannot be read ({error})") from None
    supplies = sum(line.replace(" ", "").lower().startswith(".paramvdd=") for line in text.splitlines())
    if supplies != 1:
        raise RecordError(f"{header}: holds {supplies} .param vdd lines, not one")
    return header


def card_of(folder):
    try:
        return fit.read_card(folder / CARD)
    except fit.FitError as error:
        raise RecordError(str(error)) from None


def sweep_of(folder):
    try:
        return fit.read_sweep(folder / SWEEP)
    except fit.FitError as error:
        raise RecordError(str(error)) from None


# NGSPICE
def run_deck(work, name, header, card, netlist=None):
    """Run a deck of benches/ on the block-built card (and the run's cells where a netlist
    is given), as the sign-off runs the model bench.

    A failed run leaves its log in work and raises RecordError."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    # the sign-off's own settings for every ngspice run of signoff/lna.toml
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        f"osdi '{OSDI}'\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    text = text.replace(f".include {CARD}", f".include {card}")
    text = text.replace(f".include {name}.inc", f".include {work / name}.inc")
    deck = work / f"{name}.sp"
    cells = f".include {netlist}\n" if netlist else ""
    deck.write_text(f"* {name} at {work.name}\n.include {header}\n{cells}{text}\n.end\n")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0 or bench.ERRORS.search(log):
        raise RecordError(f"ngspice failed on {deck}; see {name}.log")
    print(f"{work.name}: {name} took {time.monotonic() - started:.0f} s")
    return log


# TRIM RECORD
def write_csv(path, columns, rows, formats):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format(value, spec) for value, spec in zip(row, formats)])


def read_csv(path, columns, least):
    """Rows of numbers under exactly the given header, least rows or more."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in csv.reader(handle) if line]
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    if not lines or tuple(cell.strip() for cell in lines[0]) != columns:
        raise RecordError(f"{path}: the header must be {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(cell) for cell in line]
        except ValueError:
            raise RecordError(f"{path}, line {number}: cannot read {','.join(line)!r}") from None
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}, line {number}: needs {len(columns)} finite numbers")
        rows.append(row)
    if len(rows) < least:
        raise RecordError(f"{path}: {len(rows)} rows, the record needs {least}")
    return np.array(rows)


def trim_errors(rows):
    """Worst gain error (dB) and worst current error (%) of TRIM_COLUMNS rows, with their codes."""
    rows = np.asarray(rows, dtype=float)
    gain = np.abs(rows[:, 1] - rows[:, 3])
    current = np.abs(rows[:, 2] / rows[:, 4] - 1.0) * 100.0
    return (float(gain.max()), int(rows[gain.argmax(), 0]),
            float(current.max()), int(rows[current.argmax(), 0]))


def trim_record(run, corner, out):
    folder = corner_folder(run, corner)
    header, card, transistors = header_of(folder), card_of(folder), sweep_of(folder)
    work = out / corner
    path = out / f"trim_{corner}.csv"
    failure = None
    try:
        log = run_deck(work, "record_trim", header, folder / CARD)
    except RecordError as error:
        failure = error
        log = (work / "record_trim.log").read_text() if (work / "record_trim.log").exists() else ""

    # Codes that the model ran in full go to the CSV even when the run broke off.
    model = {}
    for name, value in bench.CODE_LINE.findall(log):
        if name == "model code":
            code = int(value)
            model[code] = {}
        elif model:
            model[code][name] = float(value)
    done = [code for code in sorted(model) if len(model[code]) == 2]
    rows = [(code, model[code]["code_gain_db"], 1e3 * model[code]["code_core_a"],
             transistors["gain_db"][code], 1e3 * transistors["core_current_a"][code]) for code in done]
    write_csv(path, TRIM_COLUMNS, rows, ("d", ".4f", ".5f", ".4f", ".5f"))
    if failure is not None or len(done) < fit.CODES:
        raise RecordError(f"{failure or 'the model run printed too few codes'}; "
                          f"{path} holds {len(done)} of {fit.CODES} codes")
    gain, gain_code, current, current_code = trim_errors(read_csv(path, TRIM_COLUMNS, fit.CODES))
    line = (f"{corner}: code {card['code']}, worst gain error {gain:.3f} dB (code {gain_code}), "
            f"worst current error {current:.3f} % (code {current_code})")
    return line + "; " + held_out_check(folder, card)


def held_out_check(folder, card):
    """The card's code law against the block runs at the codes left out of its fit.

    Raises RecordError when either error passes its tolerance."""
    try:
        table = blocks.read_block_sweep(folder / BLOCK_SWEEP)
    except fit.FitError as error:
        raise RecordError(str(error)) from None
    supply = float(re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header_of(folder).read_text()).group(1))
    codes = blocks.held_out(table["code"].astype(int), card["code"])
    rows = np.isin(table["code"], codes)
    transfer, transfer_code, current, current_code = blocks.law_errors(
        dict(card, supply=supply), codes, table["core_current_a"][rows], table["reaching_s"][rows])
    line = (f"code law on the {codes.size} codes left out of its fit: transconductance to out1 "
            f"{transfer:.3f} dB (code {transfer_code}, tolerance {blocks.HELD_OUT_TOLERANCE_DB:g} dB), "
            f"core current {current:.3f} % (code {current_code}, tolerance {blocks.HELD_OUT_CURRENT_PCT:g} %)")
    if transfer > blocks.HELD_OUT_TOLERANCE_DB or current > blocks.HELD_OUT_CURRENT_PCT:
        raise RecordError(line)
    return line


# IIP3 RECORD
def waveform_file(power, linear=False):
    return f"record_iip3_{power:+g}dbm{'_linear' if linear else ''}.txt"


def tone_runs(powers):
    """Control lines that run the two tones at each available power per tone, then the
    same with stage 2 made linear, then the floor run."""
    runs = [(power, power, waveform_file(power)) for power in powers]
    runs += [(power, power, waveform_file(power, linear=True)) for power in powers]
    runs.append((max(powers), None, FLOOR_FILE))
    lines = []
    for index, (power, upper, name) in enumerate(runs):
        if index == len(powers):
            lines.append(f"altermod lna_blocks vlim = {LINEAR_VLIM:g}")
        amplitude = rf.emf_amplitude(power)
        upper_amplitude = 0.0 if upper is None else amplitude
        lines += [f"alter @vtone_low[sin] = [ 0 {amplitude:.9g} {TONES_HZ[0]:.7g} ]",
                  f"alter @vtone_high[sin] = [ 0 {upper_amplitude:.9g} {TONES_HZ[1]:.7g} ]",
                  f"tran {STEP_S:g} {SETTLE_S + WINDOW_S:g} {SETTLE_S:g} {STEP_S:g}",
                  "linearize v(mix) i(vmixer_sense)",
                  f"wrdata {name} v(mix) i(vmixer_sense)",
                  "destroy all"]
    return "\n".join(lines) + "\n"


def iip3_rows(work, powers):
    """Rows of (pin, fundamental, IM3, IM3 phase, background) in dBm and degrees for every
    power that could be read, and the errors."""
    rows, errors = [], []
    names = ("v(mix)", "i(vmixer_sense)")
    for power in powers:
        try:
            pair = [rf.read_wrdata(work / waveform_file(power, linear), required=names)
                       for linear in (False, True)]
            (time_s, vectors), (base_time, base) = pair
            fundamental, im3, phase, background = intermod.two_tone(
                time_s, vectors[names[0]], vectors[names[1]], *TONES_HZ, WINDOW_S,
                background=(base_time, base[names[0]], base[names[1]]), what=str(work / waveform_file(power)))
        except rf.MeasurementError as error:
            errors.append(str(error))
            continue
        rows.append((power, 10 * math.log10(fundamental / 1e-3), 10 * math.log10(im3 / 1e-3), phase,
                     10 * math.log10(max(background, 1e-30) / 1e-3)))
    return rows, errors


def floor_dbm(work):
    """The worse IM3 bin of the one-tone run, in dBm."""
    path = work / FLOOR_FILE
    try:
        time_s, vectors = rf.read_wrdata(path, required=("v(mix)", "i(vmixer_sense)"))
        low, high = TONES_HZ
        power = intermod.delivered_powers(time_s, vectors["v(mix)"], vectors["i(vmixer_sense)"],
                                             (2 * low - high, 2 * high - low), WINDOW_S, str(path))
    except rf.MeasurementError as error:
        raise RecordError(str(error)) from None
    return 10 * math.log10(max(np.abs(power).max(), 1e-30) / 1e-3)


def iip3_record(run, corner, out, powers=POWERS_DBM):
    """Summary line and whether the slopes hold; the CSV is written either way."""
    folder = corner_folder(run, corner)
    header, _ = header_of(folder), card_of(folder)
    work = out / corner
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("record_iip3_*.txt"):
        stale.unlink()
    (work / "record_iip3.inc").write_text(tone_runs(powers))
    failure = None
    try:
        run_deck(work, "record_iip3", header, folder / CARD)
    except RecordError as error:
        failure = error
    rows, errors = iip3_rows(work, powers)
    path = out / f"iip3_{corner}.csv"
    write_csv(path, IIP3_COLUMNS, [row[:3] for row in rows], ("g", ".4f", ".4f"))
    if failure is not None or errors:
        raise RecordError(f"{failure or errors[0]}; {path} holds {len(rows)} of {len(powers)} powers")
    table = read_csv(path, IIP3_COLUMNS, len(powers))
    try:
        iip3, fundamental_slope, im3_slope = intermod.intercept(*table.T)
    except rf.MeasurementError as error:
        raise RecordError(f"{path}: {error}") from None
    misses = intermod.slope_misses(fundamental_slope, im3_slope)
    floor = floor_dbm(work)
    clearance = float(table[:, 2].min()) - floor
    if not clearance >= FLOOR_MARGIN_DB:
        misses.append(f"the lowest IM3 clears the one-tone floor of {floor:.1f} dBm by {clearance:.1f} dB, "
                      f"less than {FLOOR_MARGIN_DB:g}")
    phases = [row[3] for row in rows]
    line = (f"{corner}: IIP3 {iip3:.2f} dBm from {table[:, 0].min():g} to {table[:, 0].max():g} dBm a tone, "
            f"slopes {fundamental_slope:.3f} and {im3_slope:.3f}, "
            f"IM3 at {min(phases):.0f} to {max(phases):.0f} degrees from the tones' product, "
            f"mixer's own products {rows[0][4]:.1f} to {rows[-1][4]:.1f} dBm taken out, "
            f"{clearance:.0f} dB over the one-tone floor ({floor:.1f} dBm)")
    if misses:
        line += "; FAILED: " + "; ".join(misses)
    return line, not misses


# TWO TONES ON THE TRANSISTORS
# 2.44 and 2.46 GHz and their products at 2.42 and 2.48 GHz repeat every 50 ns, so
# the DFT takes two periods of the spacing, after 150 ns of settling from the trim's
# operating point. Into the mixer itself the products at -40 dBm a tone held the
# switch pair's own, and the IM3 slope came out 3.45. The extracted macro runs about
# 5 minutes a power at tt, so this record stays outside CI.
TRANSISTOR_TONES_HZ = (2.44e9, 2.46e9)
TRANSISTOR_POWERS_DBM = (-42, -38, -34)
TRANSISTOR_STEP_S = 5e-12
TRANSISTOR_SETTLE_S = 150e-9
TRANSISTOR_WINDOW_S = 100e-9
TRANSISTOR_COLUMNS = ("pin_dbm", "fundamental_db", "im3_db")


def transistor_tone_runs(powers, load):
    """Control lines: the mixer swapped for its impedance at 2.45 GHz as a series RC,
    then the two tones at each power."""
    if not (load.real > 0.0 and load.imag < 0.0):
        raise RecordError(f"the mixer's impedance {load:.4g} ohm is not a resistance with a capacitance")
    capacitance = -1.0 / (2 * math.pi * bench.CENTRE * load.imag)
    lines = ["alter @rmixer_link[resistance] = 1e12", "alter @rlinear_link[resistance] = 1m",
             f"alter @rlinear[resistance] = {load.real:.9g}", f"alter @clinear[capacitance] = {capacitance:.9g}"]
    for power in powers:
        amplitude = rf.emf_amplitude(power)
        lines += [f"alter @vtone_low[sin] = [ 0 {amplitude:.9g} {TRANSISTOR_TONES_HZ[0]:.7g} ]",
                  f"alter @vtone_high[sin] = [ 0 {amplitude:.9g} {TRANSISTOR_TONES_HZ[1]:.7g} ]",
                  f"tran {TRANSISTOR_STEP_S:g} {TRANSISTOR_SETTLE_S + TRANSISTOR_WINDOW_S:g} "
                  f"{TRANSISTOR_SETTLE_S:g} 10p",
                  "linearize v(mix)",
                  f"wrdata record_iip3_transistor_{power:+g}dbm.txt v(mix)",
                  "destroy all"]
    return "\n".join(lines) + "\n"


def transistor_levels(work, powers):
    """(pin, upper tone, worse product) in dBm and dB of the mix amplitude for each power."""
    low, high = TRANSISTOR_TONES_HZ
    rows = []
    for power in powers:
        path = work / f"record_iip3_transistor_{power:+g}dbm.txt"
        try:
            time_s, vectors = rf.read_wrdata(path, required=("v(mix)",))
            tone, lower, upper = np.abs(intermod.tone_phasors(
                time_s, vectors["v(mix)"], (high, 2 * low - high, 2 * high - low), TRANSISTOR_WINDOW_S, str(path)))
        except rf.MeasurementError as error:
            raise RecordError(str(error)) from None
        rows.append((power, 20 * math.log10(tone), 20 * math.log10(max(lower, upper))))
    return rows


def transistor_iip3_record(run, corner, out, powers=TRANSISTOR_POWERS_DBM):
    folder = corner_folder(run, corner)
    header, netlist = header_of(folder), folder / "cells.spice"
    if not netlist.is_file():
        raise RecordError(f"{netlist}: no netlist of the cells in the run")
    work = out / f"transistor_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    try:
        freq, load = rf.read_wrdata(folder / "model_load.txt", required=("v(mixer_in)",))
    except rf.MeasurementError as error:
        raise RecordError(str(error)) from None
    (work / "record_iip3_transistor.inc").write_text(transistor_tone_runs(powers, bench.at(freq, load["v(mixer_in)"], bench.CENTRE)))
    run_deck(work, "record_iip3_transistor", header, folder / CARD, netlist=netlist)
    rows = transistor_levels(work, powers)
    path = out / f"iip3_transistor_{corner}.csv"
    write_csv(path, TRANSISTOR_COLUMNS, rows, ("g", ".4f", ".4f"))
    try:
        iip3, fundamental_slope, im3_slope = intermod.intercept(*np.array(rows).T)
    except rf.MeasurementError as error:
        raise RecordError(f"{path}: {error}") from None
    misses = intermod.slope_misses(fundamental_slope, im3_slope)
    line = (f"{corner}: transistors' IIP3 {iip3:.2f} dBm a tone from {min(powers):g} to {max(powers):g} dBm, "
            f"tones {TRANSISTOR_TONES_HZ[0] / 1e9:g} and {TRANSISTOR_TONES_HZ[1] / 1e9:g} GHz, "
            f"slopes {fundamental_slope:.3f} and {im3_slope:.3f}")
    if misses:
        line += "; FAILED: " + "; ".join(misses)
    return line, not misses


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Records on the fitted model, read from a sign-off run.")
    parser.add_argument("record", choices=("trim", "iip3", "iip3-transistor"))
    parser.add_argument("--run", default="build/signoff/lna", help="sign-off run folder (RUN/spec/model/CORNER)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        print(f"record {arguments.record}: {OSDI} is missing; run make model", file=sys.stderr)
        return 1

    def one_corner(corner):
        """(summary line, held) of one corner; a failed input or run is a failed record."""
        try:
            if arguments.record == "trim":
                return trim_record(arguments.run, corner, out), True
            if arguments.record == "iip3-transistor":
                return transistor_iip3_record(arguments.run, corner, out)
            return iip3_record(arguments.run, corner, out)
        except RecordError as error:
            return f"{corner}: FAILED: {error}", False

    # one ngspice run a corner, so jobs is the count of runs at once
    with ThreadPoolExecutor(max_workers=max(arguments.jobs, 1)) as pool:
        results = list(pool.map(one_corner, arguments.corners))
    lines = [line for line, _ in results]
    failed = [corner for corner, (_, held) in zip(arguments.corners, results) if not held]
    print(f"record {arguments.record} ({arguments.run}):")
    for line in lines:
        print(f"  {line}")
    if failed:
        print(f"record {arguments.record} FAILED at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
