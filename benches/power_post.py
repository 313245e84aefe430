import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import rf
from rf.errors import MeasurementError

FREQUENCY = 2.45e9
RISE_S = 100e-6               # en rises; t_rise in the deck
BURST_STARTS_S = RISE_S + np.concatenate((np.arange(16) * 100e-9, 2e-6 + np.arange(4) * 400e-9))
BURST_S = 4.5e-9              # to the start of the falling edge
READ_S = 2e-9                 # read at the end of each burst, once the match has filled
SETTLED_BURSTS = 2            # the last two reads, 400 ns apart, give the settled gain
TOLERANCE_DB = 0.5
FALL_S = 1e-6
STEP_SPAN_S = 3e-6            # the mix DC step is looked for this long after each edge
QUIET_S = 2.5e-9              # after a burst, before mix is read as DC again
LIBRARY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBRARY_NAME = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib$")
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


# GAIN THROUGH THE WAKE

def burst_gains(time, pad, mix, starts, length, read, frequency=FREQUENCY):
    """Gain in dB over the end of each burst: (time read, gain) for bursts starting at starts."""
    starts = np.asarray(starts, dtype=float)
    if not length > read > 0:
        raise MeasurementError("bursts need length > read > 0")
    if starts.size == 0 or np.any(np.diff(starts) <= length):
        raise MeasurementError("burst starts must ascend by more than a burst")
    times, pads, mixes = [], [], []
    for start in starts:
        end = start + length
        times.append(end)
        pads.append(rf.fundamental_amplitude(time, pad, frequency, end - read, end))
        mixes.append(rf.fundamental_amplitude(time, mix, frequency, end - read, end))

    # A burst that the time steps jumped leaves no tone at the pad (5e-5 of the
    # others when it happened). The pad itself falls to half while M1 wakes.
    pads = np.array(pads)
    weak = np.flatnonzero(~(pads > 0.1 * np.median(pads)))
    if weak.size:
        raise MeasurementError(f"no tone at the pad in the burst at {starts[weak[0]]:g} s")
    return np.array(times), 20 * np.log10(np.array(mixes) / pads)


def wake_time(times, gains, edge, settled_count=SETTLED_BURSTS, tolerance=TOLERANCE_DB):
    """Time from edge to the first read after which every gain stays within tolerance of the settled gain.

    The settled gain is the mean of the last settled_count reads, which must
    agree within a tenth of the tolerance. The mix DC step after en rises moves
    the gain by a few hundredths of a dB for a microsecond or more, so only the
    last reads can serve.
    """
    times = np.asarray(times, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if times.size != gains.size or times.size < settled_count + 2:
        raise MeasurementError("too few gain reads for a wake time")
    if not np.all(np.isfinite(gains)):
        raise MeasurementError("a gain read is not finite")
    tail = gains[-settled_count:]
    if np.ptp(tail) > tolerance / 10:
        raise MeasurementError(f"the gain has not settled by the end of the run ({np.ptp(tail):.3f} dB across the last reads)")
    settled = float(np.mean(tail))
    outside = np.flatnonzero(np.abs(gains - settled) > tolerance)
    if outside.size == 0:
        return float(times[0] - edge), settled
    last = outside[-1]
    if last + 1 >= times.size - settled_count:
        raise MeasurementError("the gain enters the tolerance only among the settled reads")
    return float(times[last + 1] - edge), settled


# MIX DC STEP

def quiet_mask(time, starts, length, quiet=QUIET_S):
    """True where no burst is on (nor just over), so mix can be read as DC."""
    time = np.asarray(time, dtype=float)
    in_burst = np.zeros(time.shape, dtype=bool)
    for start in starts:
        in_burst |= (time >= start) & (time < start + length + quiet)
    return ~in_burst


def dc_step(time, volts, edge, span, quiet=None):
    """Largest deviation of volts from its last value before edge, within span after it, signed."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if quiet is None:
        quiet = np.ones(time.shape, dtype=bool)
    ahead = time < edge
    after = (time >= edge) & (time <= edge + span) & quiet
    if not ahead.any() or after.sum() < 2:
        raise MeasurementError(f"too few points around the edge at {edge:g} s")
    deviation = volts[after] - volts[ahead][-1]
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index])


# CONTROLLER LEAKAGE FROM LIBERTY

def nearest_library(process, temp, vdd, directory=LIBRARY_DIR):
    """The library of the same process with the nearest temperature, then the nearest voltage."""
    candidates = []
    for path in sorted(Path(directory).glob("*.lib")):
        match = LIBRARY_NAME.search(path.name)
        if not match or match.group(1) != process:
            continue
        lib_temp = -int(match.group(3)) if match.group(2) else int(match.group(3))
        lib_vdd = int(match.group(4)) + int(match.group(5)) / 100
        candidates.append((abs(lib_temp - temp), abs(lib_vdd - vdd), path.name, path, lib_vdd))
    if not candidates:
        raise MeasurementError(f"no {process} library in {directory}")
    best = min(candidates)
    return best[3], best[4]


def cell_leakage_nw(text, cells):
    """cell_leakage_power of each named cell, in nW, from a Liberty file's text."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?1(n|u|p)W"?', text)
    if not unit:
        raise MeasurementError("the library states no leakage_power_unit")
    scale = {"p": 1e-3, "n": 1.0, "u": 1e3}[unit.group(1)]
    leakage = {}
    for name in cells:
        start = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(name), text)
        if not start:
            raise MeasurementError(f"cell {name} is not in the library")
        value = re.compile(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;").search(text, start.end())
        following = re.compile(r'\bcell\s*\(').search(text, start.end())
        if not value or (following and following.start() < value.start()):
            raise MeasurementError(f"cell {name} has no cell_leakage_power")
        leakage[name] = float(value.group(1)) * scale
    return leakage


def controller_leakage_ua(counts, library_text, library_vdd):
    """Summed leakage current of the mapped cells at the library's own voltage."""
    if not counts:
        raise MeasurementError("the synthesised controller has no cells")
    leakage = cell_leakage_nw(library_text, counts)
    power_nw = sum(leakage[name] * number for name, number in counts.items())
    return power_nw * 1e-3 / library_vdd


def synthesised_cells(rtl, library):
    """Cell counts of the controller mapped to the library by Yosys."""
    with tempfile.TemporaryDirectory() as work:
        netlist = Path(work) / "sar_trim.json"
        script = (f"read_slang {rtl}; synth -top sar_trim -flatten; dfflibmap -liberty {library}; "
                  f"abc -liberty {library}; opt_clean; write_json {netlist}")
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                              env={**os.environ, "TMPDIR": "/tmp", "TERM": os.environ.get("TERM", "dumb")})
        if done.returncode != 0:
            raise MeasurementError(f"yosys failed: {done.stderr[-500:]}")
        return cell_counts(json.loads(netlist.read_text()))


def cell_counts(netlist):
    counts = {}
    for cell in netlist["modules"]["sar_trim"]["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    unmapped = [name for name in counts if not name.startswith("sky130_fd_sc_hd__")]
    if unmapped:
        raise MeasurementError(f"cells left unmapped: {', '.join(sorted(unmapped))}")
    return counts


def read_figures(log):
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    for name in ("core_off_ua", "core_off_drift_ua", "ibias_off_mv"):
        if name not in figures:
            raise MeasurementError(f"run.log prints no {name}")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = read_figures((folder / "run.log").read_text())
    time, vectors = rf.read_wrdata(folder / "power.txt", required=("v(rf_in)", "v(mix)"))

    # OFF CURRENT
    process = os.environ["SIGNOFF_PROCESS"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    library, library_vdd = nearest_library(process, temp, vdd)
    tt_library, _ = nearest_library("tt", 25, 1.8)
    counts = synthesised_cells(Path.cwd() / "rtl/sar_trim.sv", tt_library)
    controller = controller_leakage_ua(counts, library.read_text(), library_vdd)
    print(f"controller library: {library.name}, {sum(counts.values())} cells")
    print(f"controller_leak_ua = {controller:.4f}")
    print(f"off_ua = {figures['core_off_ua'] + controller:.4f}")

    # WAKE
    times, gains = burst_gains(time, vectors["v(rf_in)"], vectors["v(mix)"], BURST_STARTS_S, BURST_S, READ_S)
    wake, settled = wake_time(times, gains, RISE_S)
    first = gains[0]
    print(f"settled_gain_db = {settled:.3f}")
    print(f"first_gain_db = {first:.3f}")
    print(f"wake_us = {1e6 * wake:.3f}")

    # MIX DC STEP
    quiet = quiet_mask(time, BURST_STARTS_S, BURST_S)
    fall = dc_step(time, vectors["v(mix)"], FALL_S, STEP_SPAN_S, quiet)
    rise = dc_step(time, vectors["v(mix)"], RISE_S, STEP_SPAN_S, quiet)
    print(f"mix_step_fall_mv = {1000 * fall:.1f}")
    print(f"mix_step_rise_mv = {1000 * rise:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"power: {error}")
