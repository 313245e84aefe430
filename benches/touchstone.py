#!/usr/bin/env python3
"""Write Touchstone files of the extracted macro from the ac bench of a sign-off run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

import rf
from rf.sweep import ascending, interpolate
from benches.ac_post import MU_BAND, macro_network, min_mu
from benches.corners import specification_corners
from benches.figures import BAND, CENTRE, SOURCE_OHM

ROOT = Path(__file__).resolve().parent.parent
RUN_FILES = ("ac_forward.txt", "ac_reverse.txt", "run.sp", "run.log", "cells.spice")
TOLERANCE = 1e-9  # on every S-parameter; the file holds full double precision
DB_TOLERANCE = 1e-6


def drawn_cells(config=ROOT / "signoff/lna.toml"):
    with open(config, "rb") as file:
        return [cell["name"] for cell in tomllib.load(file).get("cell", []) if "layout" in cell]


# RUN FOLDER
def corner_folder(run, corner):
    folder = Path(run) / "spec" / "ac" / corner
    missing = [name for name in RUN_FILES if not (folder / name).is_file()]
    if missing:
        raise rf.MeasurementError(
            f"{folder}: no {', '.join(missing)}; the ac bench makes them, in a whole "
            f"`signoff run signoff/lna.toml` or alone with `signoff sim signoff/lna.toml ac "
            f"--corner {corner} --samples 0 --out RUN`")
    return folder


def _match(pattern, path, what):
    found = re.findall(pattern, Path(path).read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise rf.MeasurementError(f"{path}: no {what}")
    return found[-1]


def run_notes(folder, drawn):
    """Conditions, trim code, cells and board of one corner's ac run."""
    cells = Path(folder) / "cells.spice"
    text = cells.read_text(errors="replace")
    extracted = re.findall(r"^\* (\w+), extracted by Magic\s*$", text, re.MULTILINE)
    schematics = [cell for cell in re.findall(r"^\.subckt (\w+)", text, re.MULTILINE) if cell not in extracted]
    not_extracted = [cell for cell in drawn if cell not in extracted]
    if not_extracted:
        raise rf.MeasurementError(f"{cells}: {', '.join(not_extracted)} ran as schematic, not as extracted layout")
    coils = {name: float(_match(rf"^\.param\b.*\b{name}=(\S+)", folder / "run.sp", f"{name} parameter"))
             for name in ("coil1", "coil2", "coil_src")}
    bond_wires = re.findall(r"^(Lbond_\w+) \S+ \S+ (\S+)", (folder / "run.sp").read_text(errors="replace"),
                            re.MULTILINE)
    return {"conditions": _match(r"^\* run at (.+?)\s*$", folder / "run.sp", "corner line"),
            "code": int(_match(r"^code = (\d+)\s*$", folder / "run.log", "trim code")),
            "extracted": extracted, "schematics": schematics, "bond_wires": bond_wires, **coils}


def comments(corner, run, notes):
    return [
        f"sucrose-lna 2.45 GHz LNA macro on SKY130, corner {corner} ({notes['conditions']}), "
        f"trim code {notes['code']}",
        f"Extracted layout (Magic, capacitance only) of {', '.join(notes['extracted'])}. "
        f"Schematics of {', '.join(notes['schematics']) or 'none'}",
        f"From the ac bench's forward and reverse runs in {Path(run).resolve()}/spec/ac/{corner}",
        f"Port 1 is rf_in (the RF pad), port 2 is mix. Reference impedance {SOURCE_OHM:g} ohm at both ports",
        f"The board is included: L1 {notes['coil1'] * 1e9:.3f} nH, L2 {notes['coil2'] * 1e9:.3f} nH "
        f"and Ls {notes['coil_src'] * 1e9:.3f} nH at Q = 30, the pads, and the bond wires "
        f"({', '.join(f'{name} {value}' for name, value in notes['bond_wires']) or 'none'})",
        "The mixer is removed, so S21 is the gain into 50 ohm and not the specification's gain into the mixer",
        "S11 depends on the load at mix through S12 (the bond wires), so it differs from the specification's "
        "S11 with the mixer in place",
    ]


# WRITE AND READ BACK
def write_touchstone(network, path, lines):
    """Write a Network as Touchstone 1.0 (real and imaginary parts) and read it back with skrf."""
    network = network.copy()
    network.comments = "\n".join(" " + line for line in lines)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path), form="ri")
    return skrf.Network(str(path))


def s21_db(network, f0=CENTRE):
    freq, (s21,) = ascending(network.f, network.s[:, 1, 0])
    return 20.0 * np.log10(abs(interpolate(freq, s21, f0)))


def compare(written, forward_path, reverse_path):
    """S11, S21 and mu of the written file beside the rf package's own from the same run."""
    freq, forward = rf.read_wrdata(forward_path, required=("v(rf_in)",))
    network = macro_network(forward_path, reverse_path)
    if written.f.shape != network.f.shape or not np.allclose(written.f, network.f, rtol=1e-12, atol=0.0):
        raise rf.MeasurementError("the written frequencies differ from the run's")
    return {
        "s11_file": rf.worst_s11_db(written.f, written.s[:, 0, 0], *BAND),
        "s11_rf": rf.worst_s11_db(freq, rf.s11_one_port(forward["v(rf_in)"]), *BAND),
        "s21_file": s21_db(written),
        "s21_rf": s21_db(network),
        "mu_file": rf.min_mu(written, *MU_BAND),
        "mu_rf": min_mu(forward_path, reverse_path),
        "difference": float(np.max(np.abs(written.s - network.s))),
    }


def export_corner(run, corner, out, drawn):
    folder = corner_folder(run, corner)
    notes = run_notes(folder, drawn)
    forward, reverse = folder / "ac_forward.txt", folder / "ac_reverse.txt"
    path = Path(out) / f"lna_{corner}.s2p"
    written = write_touchstone(macro_network(forward, reverse), path, comments(corner, run, notes))
    return path, compare(written, forward, reverse)


def agrees(check):
    return check["difference"] <= TOLERANCE and all(
        abs(check[f"{name}_file"] - check[f"{name}_rf"]) <= DB_TOLERANCE for name in ("s11", "s21", "mu"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder that holds spec/ac/<corner>")
    parser.add_argument("--out", type=Path, default=Path("build/touchstone"))
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    args = parser.parse_args(argv)
    corners = args.corner or specification_corners()
    drawn = drawn_cells()

    # every corner is checked for its files before any is written
    missing = []
    for corner in corners:
        try:
            corner_folder(args.run, corner)
        except rf.MeasurementError as error:
            missing.append(f"touchstone: {error}")
    if missing:
        sys.exit("\n".join(missing))

    print("| corner | file | worst S11, 2.2 to 2.7 GHz (dB): file, rf | S21 at 2.45 GHz (dB): file, rf "
          "| min mu: file, stability row | largest S difference | agrees |")
    print("|---|---|---|---|---|---|---|")
    failed = False
    for corner in corners:
        try:
            path, check = export_corner(args.run, corner, args.out, drawn)
        except rf.MeasurementError as error:
            sys.exit(f"touchstone: {corner}: {error}")
        ok = agrees(check)
        failed |= not ok
        print(f"| {corner} | {path} | {check['s11_file']:.4f}, {check['s11_rf']:.4f} "
              f"| {check['s21_file']:.4f}, {check['s21_rf']:.4f} | {check['mu_file']:.4f}, {check['mu_rf']:.4f} "
              f"| {check['difference']:.1e} | {'yes' if ok else 'NO'} |")
    if failed:
        sys.exit("touchstone: a written file does not agree with the run")


if __name__ == "__main__":
    main()
