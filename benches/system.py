#!/usr/bin/env python3
"""Whole-macro bench: the operating-point trim search, then the macro with its controller in d_cosim."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import rf

FREQUENCY = 2.45e9
# M1's gate settles from the last code change through R_B into C23. The first window opens five of its
# time constants after trim_done and the second one later; the step bench holds the constant to GATE_TAU_S.
WINDOWS = ((8.00e-6, 8.05e-6), (8.35e-6, 8.40e-6))
GATE_TAU_S = 320e-9
START_S = 1.3e-6
DISABLE_S = 100e-9  # the disabled comparator pulls cmp low within this of trim_done
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|mismatched|can not be reused|simulation\(s\) aborted|timestep too small")

def controller_code(time, vectors, supply):
    """Final trim code on the pins, once trim_done has risen after the start and not before it."""
    done = vectors["v(trim_done)"] > supply / 2
    if done[time < START_S].any() or not done[-1]:
        raise SystemExit("trim_done did not rise after the start, or was high before it")
    return sum(int(vectors[f"v(trim_code{bit})"][-1] > supply / 2) << bit for bit in range(5))


def run(folder, name, body):
    deck = folder / f"{name}.sp"
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck.write_text(f"* {name} at {os.environ['SIGNOFF_CORNER']}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        sys.exit(f"ngspice failed on {deck}; see {name}.log")
    return log


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # ngspice lowers the case of sim_args paths, so the compiled controller is linked here
    vvp = folder / "sar_trim.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(root / "build/rtl/sar_trim.vvp")

    # REFERENCE SEARCH, ONE OPERATING POINT A BIT
    log = run(folder, "system_search", (root / "benches/system_search.sp").read_text().split("\n", 1)[1])
    found = re.findall(r"(?m)^code = (\d+)\s*$", log)
    if len(found) != 1:
        sys.exit(f"the operating-point search printed {len(found)} codes")
    reference = int(found[0])

    # WHOLE MACRO WITH THE CONTROLLER
    body = (root / "benches/system.sp").read_text().split("\n", 1)[1]
    cosim = (root / "circuit/sar_trim_cosim.sp").read_text().replace("$ROOT/build/rtl/sar_trim.vvp", "./sar_trim.vvp")
    (folder / "sar_trim_cosim.sp").write_text(cosim)
    body = body.replace(".include circuit/sar_trim_cosim.sp", f".include {folder / 'sar_trim_cosim.sp'}")
    run(folder, "system", body)

    time, vectors = rf.read_wrdata(folder / "system.txt", required=(
        "v(rf_in)", "v(mix)", "v(trim_done)", "v(xdut.cmp)", *(f"v(trim_code{bit})" for bit in range(5))))
    code = controller_code(time, vectors, supply)
    print(f"search_code = {reference}")
    print(f"code = {code}")
    if abs(code - reference) > 1:
        sys.exit(f"the controller found code {code}, the operating-point search {reference}")

    done_at = rf.first_rise(time, vectors["v(trim_done)"], supply / 2, after=START_S)
    print(f"done_us = {1e6 * done_at:.3f}")
    print(f"late_toggles = {rf.edges_after(time, vectors['v(xdut.cmp)'], supply / 2, done_at + DISABLE_S)}")

    opens = WINDOWS[0][0] - done_at
    gap = WINDOWS[1][0] - WINDOWS[0][0]
    print(f"window_open_taus = {opens / GATE_TAU_S:.2f}")
    print(f"window_gap_taus = {gap / GATE_TAU_S:.2f}")
    if opens < 5 * GATE_TAU_S:
        sys.exit(f"trim_done at {1e6 * done_at:.3f} us leaves the first window {1e9 * opens:.0f} ns, under five time constants")

    gains = []
    for window in WINDOWS:
        pad = rf.fundamental_amplitude(time, vectors["v(rf_in)"], FREQUENCY, *window)
        mix = rf.fundamental_amplitude(time, vectors["v(mix)"], FREQUENCY, *window)
        gains.append(20 * math.log10(mix / pad))
    print(f"gain_db = {gains[0]:.3f}")
    print(f"gain_late_db = {gains[1]:.3f}")
    print(f"gain_drift_db = {abs(gains[1] - gains[0]):.4f}")


if __name__ == "__main__":
    main()
