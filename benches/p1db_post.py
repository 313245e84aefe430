import os
from pathlib import Path

import numpy as np

import rf
from benches.runlog import held_temperature
from benches.steps import FREQUENCY, POWERS_DBM, STEP_S

SWING_AT_DBM = -22
SWING_NODES = {"v(xdut.g1)": "g1", "v(xdut.out1)": "out1", "v(mix)": "mix"}


def step_windows():
    """(start, stop, dBm) of the last half of each step, after the bias has settled."""
    return [(k * STEP_S + STEP_S / 2, (k + 1) * STEP_S, power) for k, power in enumerate(POWERS_DBM)]


def peak_swings_mv(time, vectors, window):
    """Peak swing about the mean of each node in SWING_NODES over one window."""
    start, stop = window
    inside = (time >= start) & (time <= stop)
    swings = {}
    for node, name in SWING_NODES.items():
        wave = vectors[node][inside]
        if wave.size < 20:
            raise SystemExit(f"too few points of {node} in the {SWING_AT_DBM} dBm step")
        swings[name] = 1e3 * np.max(np.abs(wave - wave.mean()))
    return swings


def compression_figures(path, windows=None):
    """Input P1dB at the mix node and the peak swings in the SWING_AT_DBM step, from the wrdata file of a run."""
    windows = step_windows() if windows is None else windows
    time, vectors = rf.read_wrdata(path, required=tuple(SWING_NODES))
    ip1db = rf.input_p1db_dbm(time, vectors["v(mix)"], FREQUENCY, windows)
    start, stop, _ = next(window for window in windows if window[2] == SWING_AT_DBM)
    return ip1db, peak_swings_mv(time, vectors, (start, stop))


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    held_temperature(folder)
    ip1db, swings = compression_figures(folder / "p1db.txt")
    print(f"ip1db_dbm = {ip1db:.3f}")
    for name, swing in swings.items():
        print(f"{name}_peak_mv = {swing:.2f}")


if __name__ == "__main__":
    main()
