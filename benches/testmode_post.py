import math
import os
from pathlib import Path

import numpy as np

import rf

FREQUENCY = 2.45e9
OFF_WINDOW = (80e-9, 100e-9)
ON_WINDOW = (370e-9, 400e-9)
METER_RESOLUTION_V = 1e-5         # 4.5-digit meter on its 200 mV range, reading det - det_ref
CALIBRATION = Path("benches/testmode_calibration.txt")


def reading(time, volts, window):
    """Mean over a window, as the DC meter reads it, rounded to its resolution."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 20:
        raise SystemExit(f"too few points in the window {window}")
    return volts[inside].mean()


def metered(value):
    return METER_RESOLUTION_V * round(value / METER_RESOLUTION_V)


folder = Path(os.environ.get("SIGNOFF_DIR", "."))
time, vectors = rf.read_wrdata(folder / "testmode.txt", required=("v(rf_in)", "v(mix)", "v(det)", "v(det_in)", "v(det_ref)"))

# the tester's four readings
changes = {}
for name, exact in (("det", False), ("det_in", False), ("det", True), ("det_in", True)):
    readings = []
    for window in (OFF_WINDOW, ON_WINDOW):
        value = reading(time, vectors[f"v({name})"], window) - reading(time, vectors["v(det_ref)"], window)
        readings.append(value if exact else metered(value))
    changes[name, exact] = readings[1] - readings[0]

print(f"det_change_mv = {1e3 * changes['det', True]:.4f}")
print(f"det_in_change_mv = {1e3 * changes['det_in', True]:.4f}")

pad = rf.fundamental_amplitude(time, vectors["v(rf_in)"], FREQUENCY, *ON_WINDOW)
mix = rf.fundamental_amplitude(time, vectors["v(mix)"], FREQUENCY, *ON_WINDOW)
gain_db = 20 * math.log10(mix / pad)
print(f"pad_mix_gain_db = {gain_db:.3f}")

for exact in (True, False):
    if changes["det_in", exact] <= 0 or changes["det", exact] <= 0:
        raise SystemExit(f"a detector change is not positive: {changes}")
ratio_db = 10 * math.log10(changes["det", True] / changes["det_in", True])
print(f"ratio_db = {ratio_db:.4f}")

if not CALIBRATION.exists():
    raise SystemExit(f"no calibration table {CALIBRATION}: run make calibrate")
table = np.loadtxt(CALIBRATION, ndmin=2)


def estimate_db(ratio):
    return ratio + float(np.interp(ratio, table[:, 0], table[:, 1]))


metered_ratio_db = 10 * math.log10(changes["det", False] / changes["det_in", False])
print(f"gain_error_ideal_db = {abs(estimate_db(ratio_db) - gain_db):.3f}")
print(f"gain_error_db = {abs(estimate_db(metered_ratio_db) - gain_db):.3f}")
