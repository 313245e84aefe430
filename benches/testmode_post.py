import math
import os
from pathlib import Path

import numpy as np

import rf

FREQUENCY = 2.45e9
OFF_WINDOW = (80e-9, 100e-9)
ON_WINDOW = (370e-9, 400e-9)
METER_RESOLUTION_V = 1e-5       # 4.5-digit meter on its 200 mV range, reading det - det_ref
CALIBRATION = Path("benches/testmode_calibration.txt")


def reading(time, volts, window):
    """Mean over a window, as the DC meter reads it."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 20:
        raise SystemExit(f"too few points in the window {window}")
    return float(volts[inside].mean())


def metered(value, resolution=METER_RESOLUTION_V):
    return resolution * round(value / resolution)


def change(time, vectors, name, exact):
    """Change of the pin's reading against det_ref from source off to source on."""
    values = []
    for window in (OFF_WINDOW, ON_WINDOW):
        value = reading(time, vectors[f"v({name})"], window) - reading(time, vectors["v(det_ref)"], window)
        values.append(value if exact else metered(value))
    return values[1] - values[0]


def ratio_db(det_change, det_in_change):
    if det_change <= 0 or det_in_change <= 0:
        raise SystemExit(f"a detector change is not positive: det {det_change:.3g} V, det_in {det_in_change:.3g} V")
    return 10 * math.log10(det_change / det_in_change)


def estimate_db(ratio, table):
    """Gain from the reading ratio and the calibration table of ratio_db against offset_db."""
    return ratio + float(np.interp(ratio, table[:, 0], table[:, 1]))


def load_calibration(path=CALIBRATION):
    if not Path(path).exists():
        raise SystemExit(f"no calibration table {path}: run make calibrate")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path} is not a table of ratio_db and offset_db")
    return table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, vectors = rf.read_wrdata(folder / "testmode.txt", required=("v(rf_in)", "v(mix)", "v(det)", "v(det_in)", "v(det_ref)"))

    det_change = change(time, vectors, "det", True)
    det_in_change = change(time, vectors, "det_in", True)
    exact = ratio_db(det_change, det_in_change)
    print(f"det_change_mv = {1e3 * det_change:.4f}")
    print(f"det_in_change_mv = {1e3 * det_in_change:.4f}")

    pad = rf.fundamental_amplitude(time, vectors["v(rf_in)"], FREQUENCY, *ON_WINDOW)
    mix = rf.fundamental_amplitude(time, vectors["v(mix)"], FREQUENCY, *ON_WINDOW)
    gain_db = 20 * math.log10(mix / pad)
    print(f"pad_mix_gain_db = {gain_db:.3f}")
    print(f"ratio_db = {exact:.4f}")

    table = load_calibration()
    read = ratio_db(change(time, vectors, "det", False), change(time, vectors, "det_in", False))
    print(f"gain_error_ideal_db = {abs(estimate_db(exact, table) - gain_db):.3f}")
    print(f"gain_error_db = {abs(estimate_db(read, table) - gain_db):.3f}")


if __name__ == "__main__":
    main()
