import os
from pathlib import Path

import numpy as np

import rf
from benches.runlog import held_temperature

FREQUENCY = 2.45e9
STEP_S = 6e-9
POWERS_DBM = [-40, -34, -30, -27, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6, -4, -2, 0]
SWING_AT_DBM = -22

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
held_temperature(folder)
time, vectors = rf.read_wrdata(folder / "p1db.txt", required=("v(xdut.g1)", "v(xdut.out1)", "v(mix)"))

# last half of each step, after the bias has settled
steps = [(k * STEP_S + STEP_S / 2, (k + 1) * STEP_S, power) for k, power in enumerate(POWERS_DBM)]
print(f"ip1db_dbm = {rf.input_p1db_dbm(time, vectors['v(mix)'], FREQUENCY, steps):.3f}")

start, stop, _ = steps[POWERS_DBM.index(SWING_AT_DBM)]
window = (time >= start) & (time <= stop)
for node, name in (("v(xdut.g1)", "g1"), ("v(xdut.out1)", "out1"), ("v(mix)", "mix")):
    wave = vectors[node][window]
    if wave.size < 20:
        raise SystemExit(f"too few points of {node} in the {SWING_AT_DBM} dBm step")
    print(f"{name}_peak_mv = {1e3 * np.max(np.abs(wave - wave.mean())):.2f}")
