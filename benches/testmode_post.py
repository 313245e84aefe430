import math
import os
from pathlib import Path

import numpy as np

import rf
from rf.meter import Procedure, change_sigma, gain_sigma_db, read_spectrum

FREQUENCY = 2.45e9
STEP_S = 30e-9                                   # CW source switched on
OFF_WINDOW = (10e-9, 30e-9)
ON_WINDOWS = ((0.38e-6, 0.42e-6), (0.48e-6, 0.52e-6))
SETTLED_TAUS = 5                                 # the first on window opens this many time constants after the step
METER_RESOLUTION_V = 1e-4                        # the tester's DC meter, reading det - det_ref
SMOOTHING_S = 10e-9                              # many RF periods, short beside the detector's time constant
CALIBRATION = Path("benches/testmode_calibration.txt")

# TESTER'S PROCEDURE
# One meter, four readings a pair (det off, det_in off, det on, det_in on), each
# 1 ms after 0.5 ms of channel and source switching; 130 pairs take 0.78 s.
PROCEDURE = Procedure(aperture_s=1e-3, switching_s=0.5e-3, pairs=130)
NOISE_SIGMAS = 3


def reading(time, volts, window):
    """Time average over a window, as the DC meter reads it."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 20:
        raise SystemExit(f"too few points in the window {window}")
    return float(np.trapezoid(volts[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def metered(value, resolution=METER_RESOLUTION_V):
    return resolution * round(value / resolution)


def change(time, vectors, name, window, exact):
    """Change of the pin's reading against det_ref from source off to source on."""
    values = []
    for span in (OFF_WINDOW, window):
        value = reading(time, vectors[f"v({name})"], span) - reading(time, vectors["v(det_ref)"], span)
        values.append(value if exact else metered(value))
    return values[1] - values[0]


def time_constant(time, volts, step, final_window):
    """First-order time constant of a step: when the smoothed change first reaches 1 - 1/e of its final value."""
    base = reading(time, volts, (step - (OFF_WINDOW[1] - OFF_WINDOW[0]), step))
    final = reading(time, volts, final_window) - base
    if final == 0:
        raise SystemExit("the reading does not change at the step")
    for start in np.arange(step - SMOOTHING_S / 2, final_window[0], SMOOTHING_S / 10):
        if (reading(time, volts, (start, start + SMOOTHING_S)) - base) / final >= 1 - math.exp(-1):
            return start + SMOOTHING_S / 2 - step
    raise SystemExit("the reading never reached 63 % of its final change before the last window")


def overshoot(time, volts, step, final_window):
    """Largest excursion of the smoothed change past its final value, as a share of that value."""
    base = reading(time, volts, (step - (OFF_WINDOW[1] - OFF_WINDOW[0]), step))
    final = reading(time, volts, final_window) - base
    if final == 0:
        raise SystemExit("the reading does not change at the step")
    peak = max((reading(time, volts, (start, start + SMOOTHING_S)) - base) / final
               for start in np.arange(step, final_window[0], SMOOTHING_S))
    return max(peak - 1.0, 0.0)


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

    # SETTLING
    differences = {name: vectors[f"v({name})"] - vectors["v(det_ref)"] for name in ("det", "det_in")}
    tau = max(time_constant(time, volts, STEP_S, ON_WINDOWS[1]) for volts in differences.values())
    print(f"tau_ns = {1e9 * tau:.1f}")
    print(f"settled_taus = {(ON_WINDOWS[0][0] - STEP_S) / tau:.2f}")
    peak = max(overshoot(time, volts, STEP_S, ON_WINDOWS[1]) for volts in differences.values())
    print(f"overshoot_pct = {100 * peak:.2f}")
    print(f"window_gap_taus = {(ON_WINDOWS[1][0] - ON_WINDOWS[0][0]) / tau:.2f}")

    # READINGS, EXACT AND AS METERED
    exact = [ratio_db(change(time, vectors, "det", window, True), change(time, vectors, "det_in", window, True))
             for window in ON_WINDOWS]
    metered_changes = [(change(time, vectors, "det", window, False), change(time, vectors, "det_in", window, False))
                       for window in ON_WINDOWS]
    print(f"det_change_mv = {1e3 * metered_changes[0][0]:.1f}")
    print(f"det_in_change_mv = {1e3 * metered_changes[0][1]:.1f}")
    print(f"min_change_mv = {1e3 * min(metered_changes[0]):.1f}")
    print(f"ratio_db = {exact[0]:.4f}")
    print(f"ratio_drift_db = {abs(exact[1] - exact[0]):.4f}")

    pad = rf.fundamental_amplitude(time, vectors["v(rf_in)"], FREQUENCY, *ON_WINDOWS[0])
    mix = rf.fundamental_amplitude(time, vectors["v(mix)"], FREQUENCY, *ON_WINDOWS[0])
    gain_db = 20 * math.log10(mix / pad)
    print(f"pad_mix_gain_db = {gain_db:.3f}")

    # GAIN FROM THE CALIBRATION
    table = load_calibration()
    read = ratio_db(*metered_changes[0])
    print(f"gain_error_ideal_db = {abs(estimate_db(exact[0], table) - gain_db):.3f}")
    error_db = abs(estimate_db(read, table) - gain_db)
    print(f"gain_error_db = {error_db:.3f}")

    # NOISE OF A READ UNDER THE PROCEDURE
    sigmas = {}
    for name in ("det", "det_in"):
        try:
            frequency, psd = read_spectrum(folder / f"noise_{name}.txt")
            sigmas[name] = change_sigma(frequency, psd, PROCEDURE)
        except rf.MeasurementError as error:
            raise SystemExit(f"noise of {name}: {error}") from None
    det_change, det_in_change = metered_changes[0]
    print(f"det_sigma_uv = {1e6 * sigmas['det']:.1f}")
    print(f"det_in_sigma_uv = {1e6 * sigmas['det_in']:.1f}")
    print(f"sigma_share = {max(sigmas['det'] / det_change, sigmas['det_in'] / det_in_change):.4f}")
    try:
        read_sigma = gain_sigma_db(det_change, sigmas["det"], det_in_change, sigmas["det_in"])
    except rf.MeasurementError as error:
        raise SystemExit(str(error)) from None
    print(f"read_sigma_db = {read_sigma:.3f}")
    print(f"read_error_db = {error_db + NOISE_SIGMAS * read_sigma:.3f}")


if __name__ == "__main__":
    main()
