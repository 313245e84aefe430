#!/usr/bin/env python3
import argparse
import csv
import io
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Run as a script, only doc/ is on the path, so the root goes ahead of it for rf and benches.
if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

import rf
from benches import figures as bench_figures
from benches import p1db_post, power_post, steps, testmode_post
from benches.runlog import printed_figures
from rf import MeasurementError
from rf.sweep import ascending

CONFIG = ROOT / "signoff/lna.toml"
CALIBRATION = ROOT / testmode_post.CALIBRATION
RUN_FIGURES = ("s11_gain", "nf", "p1db", "trim", "testmode")
RECORD_FIGURES = ("two_tone", "trim_sweep")
POWER_FIGURES = ("wake",)
GROUPS = {"run": RUN_FIGURES, "records": RECORD_FIGURES, "power": POWER_FIGURES}

DPI = 120
PRINTED_TOLERANCE = 2e-3        # the post logs print three decimals
NOISE_AGREEMENT_DB = 0.01       # noise bench against the model bench's transistor run at the centre
LINEAR_SPAN_DB = 10             # two-tone inputs this close to the lowest set the extrapolated lines
CODES = list(range(32))
IIP3_COLUMNS = ("pin_dbm", "fundamental_dbm", "im3_dbm")
TRIM_COLUMNS = ("code", "model_gain_db", "model_current_ma", "transistor_gain_db", "transistor_current_ma")

CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
OTHER_COLOURS = ("tab:orange", "tab:purple", "tab:brown", "tab:cyan")
LIMIT_COLOUR = "0.45"
BAND_COLOUR = "0.93"
EXTRACTED = "Extracted layout of the drawn core (Magic, C only); bias, comparator and detector schematic."


class Corner(NamedTuple):
    name: str
    label: str
    colour: str


class Intercept(NamedTuple):
    iip3_dbm: float
    gain_db: float          # offset of the slope-1 line, output minus input
    im3_offset_db: float    # offset of the slope-3 line, IM3 minus three times the input


# CONFIGURATION AND LIMITS

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_config(config=CONFIG):
    """Corners and spec rows by name of a sign-off configuration and the files it includes."""
    config = Path(config)
    tables = [(config, read_toml(config))]
    include = tables[0][1].get("include", [])

    # include paths are given from the project's root, the folder above signoff/
    for name in [include] if isinstance(include, str) else include:
        path = config.resolve().parent.parent / name
        tables.append((path, read_toml(path)))

    corners, rows = [], {}
    for path, table in tables:
        for index, corner in enumerate(table.get("corner", [])):
            try:
                label = f"{corner['name']} ({corner['vdd']:.2f} V, {corner['temp']:g} °C)"
            except (KeyError, TypeError, ValueError):
                raise MeasurementError(f"{path}: corner {index + 1} lacks a name, vdd or temp") from None
            colour = CORNER_COLOURS.get(corner["name"], OTHER_COLOURS[len(corners) % len(OTHER_COLOURS)])
            corners.append(Corner(corner["name"], label, colour))
        for row in table.get("spec", []):
            if row.get("name") in rows:
                raise MeasurementError(f"{path}: spec row {row.get('name')!r} is given twice")
            rows[row.get("name")] = row
    if not corners:
        raise MeasurementError(f"{config}: no corners in the configuration or its includes")
    return corners, rows


def limit(rows, name, bound):
    """The min or max of a spec row."""
    if name not in rows:
        raise MeasurementError(f"no spec row {name!r} in the configuration")
    if bound not in rows[name]:
        raise MeasurementError(f"spec row {name!r} has no {bound} limit")
    return float(rows[name][bound])


# RUN FOLDER

def bench_folder(run, bench, where):
    """Folder of one bench run (a corner or corner_sample_N) of a sign-off run."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise MeasurementError(f"{run}: not a sign-off run folder (no spec/ in it)")
    folder = spec / bench / where
    if not folder.is_dir():
        raise MeasurementError(f"{run}: no {bench} run at {where} ({folder} is missing)")
    return folder


def sample_folders(run, bench, corner):
    """Mismatch sample folders of one corner, numbered 1 to N without a gap."""
    parent = bench_folder(run, bench, corner).parent
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    numbers = sorted(int(found.group(1)) for found in map(pattern.fullmatch, (path.name for path in parent.iterdir()))
                     if found)
    if not numbers:
        raise MeasurementError(f"{run}: no {bench} mismatch samples at {corner}")
    missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
    if missing:
        raise MeasurementError(f"{run}: {bench} samples {missing} at {corner} are missing")
    return [parent / f"{corner}_sample_{number}" for number in numbers]


def read_printed(folder, log, names):
    """Figures printed in a bench log, the listed ones required."""
    path = Path(folder) / log
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    figures = printed_figures(text, str(path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} not printed")
    return figures


def check_printed(path, computed, printed):
    """Figures measured here must equal what the run printed, so that the curves are those of the run."""
    for name, value in computed.items():
        if abs(value - printed[name]) > PRINTED_TOLERANCE:
            raise MeasurementError(
                f"{path}: {name} = {printed[name]} as printed but {value:.4f} from the run's files, "
                "so the run was measured differently")


# MEASUREMENTS FROM THE RUN

def match_curves(folder):
    """Frequency, S11 (dB) and pad-to-mix gain (dB) of an ac run."""
    path = Path(folder) / "ac_match.txt"
    printed = read_printed(folder, "post.log", ("s11_db", "gain_db", "gain_edge_db"))
    check_printed(Path(folder) / "post.log", bench_figures.match_figures(path), printed)
    freq, vectors = rf.read_wrdata(path, required=("v(rf_in)", "v(mix)"))
    freq, (pad, mix) = ascending(freq, vectors["v(rf_in)"], vectors["v(mix)"])
    gain = np.array([rf.gain_db(freq, mix, pad, f0) for f0 in freq])
    return freq, rf.s11_db(pad), gain


def noise_figure_curve(path):
    """Frequency and NF (dB) at every point of a .noise run."""
    freq, vectors = bench_figures.read_noise(path)
    nf = np.array([bench_figures.noise_figure_db(freq, vectors, f0=f0) for f0 in freq])
    freq, (nf,) = ascending(freq, nf)
    return freq, nf


def noise_curves(run, corner):
    """NF across the band from the model bench's transistor run, and at the noise bench's own points."""
    folder = bench_folder(run, "noise", corner)
    points = noise_figure_curve(folder / "noise.txt")
    centre = float(np.interp(bench_figures.CENTRE, *points))
    check_printed(folder / "post.log", {"nf_db": centre}, read_printed(folder, "post.log", ("nf_db",)))

    # The noise bench sweeps 2.44 to 2.46 GHz only. The model bench runs the same
    # extracted core with the same noiseless source across the band.
    band = noise_figure_curve(bench_folder(run, "model", corner) / "model_noise.txt")
    band_centre = float(np.interp(bench_figures.CENTRE, *band))
    if abs(band_centre - centre) > NOISE_AGREEMENT_DB:
        raise MeasurementError(f"{run}: NF at {corner} is {centre:.3f} dB in the noise bench but "
                               f"{band_centre:.3f} dB in the model bench's transistor run")
    return band, points


def compression_curve(folder):
    """Input power (dBm), gain from the source EMF to mix (dB) of each step, and the input P1dB (dBm) of a p1db run."""
    path = Path(folder) / "p1db.txt"
    ip1db, _ = p1db_post.compression_figures(path)
    check_printed(Path(folder) / "post.log", {"ip1db_dbm": ip1db}, read_printed(folder, "post.log", ("ip1db_dbm",)))
    time, vectors = rf.read_wrdata(path, required=("v(mix)",))
    curve = rf.step_gains_db(time, vectors["v(mix)"], steps.FREQUENCY, p1db_post.step_windows())
    power, gain = (np.array(values) for values in zip(*curve))
    return power, gain, ip1db


def output_dbv(power_dbm, gain_db):
    """Output amplitude in dBV (peak) for a source of the given available power and an EMF-to-output gain."""
    emf = np.array([rf.emf_amplitude(power) for power in np.atleast_1d(power_dbm)])
    return np.asarray(gain_db) + 20 * np.log10(emf).reshape(np.shape(gain_db))


def spread(values):
    """Lowest and highest of the values."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to spread")
    return min(values), max(values)


def trim_results(run, corner):
    """Printed code and core current of the trim run at a corner and of each of its mismatch samples."""
    names = ("code", "core_ma")
    nominal = read_printed(bench_folder(run, "trim", corner), "run.log", names)
    samples = [read_printed(folder, "run.log", names) for folder in sample_folders(run, "trim", corner)]
    return nominal, samples


def testmode_gains(folder, table):
    """True pad-to-mix gain and the gain estimated from the metered detector changes, both in dB."""
    path = Path(folder) / "post.log"
    printed = read_printed(folder, "post.log", ("det_change_mv", "det_in_change_mv", "pad_mix_gain_db", "gain_error_db"))
    ratio = testmode_post.ratio_db(printed["det_change_mv"] / 1e3, printed["det_in_change_mv"] / 1e3)
    estimate = testmode_post.estimate_db(ratio, table)
    true = printed["pad_mix_gain_db"]
    check_printed(path, {"gain_error_db": abs(estimate - true)}, printed)
    return true, estimate


# MODEL RECORDS

def read_records(path, columns):
    """Rows of a record CSV with the given header, as an array; every cell a finite number."""
    path = Path(path)
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file (model record)") from None
    rows = [(number, row) for number, row in enumerate(rows, 1) if any(cell.strip() for cell in row)]
    if not rows or [cell.strip() for cell in rows[0][1]] != list(columns):
        raise MeasurementError(f"{path}: the header must be {','.join(columns)}")
    data = []
    for number, row in rows[1:]:
        if len(row) != len(columns):
            raise MeasurementError(f"{path}:{number}: {len(row)} cells, the header names {len(columns)}")
        try:
            values = [float(cell) for cell in row]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a cell is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a cell is not finite")
        data.append(values)
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than 2 rows")
    return np.array(data)


def read_two_tone(records, corner):
    data = read_records(Path(records) / f"iip3_{corner}.csv", IIP3_COLUMNS)
    data = data[np.argsort(data[:, 0])]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{records}/iip3_{corner}.csv: an input power is repeated")
    return data


def read_trim_sweep(records, corner):
    path = Path(records) / f"trim_{corner}.csv"
    data = read_records(path, TRIM_COLUMNS)
    data = data[np.argsort(data[:, 0])]
    if list(data[:, 0]) != CODES:
        raise MeasurementError(f"{path}: the codes must be 0 to 31, each once")
    return data


def intercept_dbm(pin, fundamental, im3, span_db=LINEAR_SPAN_DB):
    """IIP3 where a slope-1 line on the fundamental and a slope-3 line on IM3 meet, both set by the lowest inputs."""
    pin, (fundamental, im3) = ascending(pin, fundamental, im3)
    low = pin <= pin[0] + span_db
    if np.count_nonzero(low) < 2:
        raise MeasurementError(f"fewer than 2 two-tone inputs within {span_db:g} dB of the lowest")
    gain = float(np.mean(fundamental[low] - pin[low]))
    im3_offset = float(np.mean(im3[low] - 3 * pin[low]))
    return Intercept((gain - im3_offset) / 2, gain, im3_offset)


# DRAWING

def ghz(freq):
    return np.asarray(freq) / 1e9


def shade_band(axis):
    axis.axvspan(*ghz(bench_figures.BAND), color=BAND_COLOUR, zorder=0)


def limit_mark(axis, x, y, text, width=0.04):
    """Short limit bar at one frequency with its label."""
    axis.hlines(y, x - width / 2, x + width / 2, colors=LIMIT_COLOUR, linewidth=2.2, zorder=3)
    axis.annotate(text, (x, y), xytext=(0, 4), textcoords="offset points", ha="center",
                  fontsize=7.5, color=LIMIT_COLOUR)


def save(figure, out, name, source):
    """PNG with a footnote naming the source, reduced to a 256-colour palette to keep it small."""
    width, height = figure.get_size_inches()
    lines = textwrap.wrap(source, int(width * 17))
    figure.text(0.01, 0.06 / height, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom",
                linespacing=1.3)
    figure.tight_layout(rect=(0, (0.1 + 0.14 * len(lines)) / height, 1, 1))
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=DPI, facecolor="white")
    plt.close(figure)
    path = Path(out) / f"{name}.png"
    Image.open(rendered).convert("RGB").quantize(256).save(path, optimize=True)
    return path


def draw_s11_gain(run, corners, rows, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.0))
    for corner in corners:
        freq, s11, gain = match_curves(bench_folder(run, "ac", corner.name))
        top.plot(ghz(freq), s11, color=corner.colour, label=corner.label)
        bottom.plot(ghz(freq), gain, color=corner.colour, label=corner.label)

    low, high = ghz(bench_figures.BAND)
    centre = ghz(bench_figures.CENTRE)
    s11_max = limit(rows, "s11", "max")
    top.hlines(s11_max, low, high, colors=LIMIT_COLOUR, linestyles="--", linewidth=1.5)
    top.annotate(f"limit {s11_max:g} dB, {low:g} to {high:g} GHz", (centre, s11_max), xytext=(0, 4),
                 textcoords="offset points", ha="center", fontsize=7.5, color=LIMIT_COLOUR)
    limit_mark(bottom, centre, limit(rows, "gain", "min"), f"min {limit(rows, 'gain', 'min'):g} dB")
    for edge in (low, high):
        limit_mark(bottom, edge, limit(rows, "gain_edges", "min"), f"min {limit(rows, 'gain_edges', 'min'):g} dB")

    for axis in (top, bottom):
        shade_band(axis)
        axis.grid(True, color="0.85", linewidth=0.6)
    top.set_ylabel("S11 (dB)")
    top.set_title("Input match and gain from the pad to the mixer", fontsize=10)
    bottom.set_ylabel("gain, rf_in to mix (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(ghz(2.0e9), ghz(3.0e9))
    bottom.set_ylim(bottom=min(bottom.get_ylim()[0], limit(rows, "gain_edges", "min") - 2))
    top.legend(fontsize=7.5, loc="lower right")
    return save(figure, out, "s11_gain", f"ac bench at the trimmed code; shaded: {low:g} to {high:g} GHz. {EXTRACTED}")


def draw_nf(run, corners, rows, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    highest = 0.0
    for corner in corners:
        band, points = noise_curves(run, corner.name)
        axis.plot(ghz(band[0]), band[1], color=corner.colour, label=corner.label)
        axis.plot(ghz(points[0]), points[1], "o", color=corner.colour, markersize=4)
        highest = max(highest, float(np.max(band[1])))

    nf_max = limit(rows, "nf", "max")
    limit_mark(axis, ghz(bench_figures.CENTRE), nf_max, f"max {nf_max:g} dB")
    shade_band(axis)
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.set_xlim(ghz(2.0e9), ghz(band[0][-1]))
    axis.set_ylim(0, math.ceil(max(highest, nf_max) + 0.5))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure, 50 ohm source at 290 K", fontsize=10)
    axis.legend(fontsize=7.5, loc="lower right")
    return save(figure, out, "nf", "Lines: transistor run of the model bench; dots: noise bench. "
                                   f"Trimmed code. {EXTRACTED}")


def draw_p1db(run, corners, rows, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.8))
    ip1db_min = limit(rows, "ip1db", "min")
    for corner in corners:
        power, gain, ip1db = compression_curve(bench_folder(run, "p1db", corner.name))
        left.plot(power, output_dbv(power, gain), ".-", color=corner.colour, markersize=4,
                  label=f"{corner.name}: {ip1db:.1f} dBm")
        line = np.array([power[0], ip1db + 8])
        left.plot(line, output_dbv(line, np.full(2, gain[0])), ":", color=corner.colour, linewidth=0.9)
        left.plot(ip1db, output_dbv(ip1db, gain[0] - 1.0), "o", color=corner.colour, markerfacecolor="white",
                  markersize=6, zorder=4)
        right.plot(power, gain, ".-", color=corner.colour, markersize=4)
        right.plot(ip1db, gain[0] - 1.0, "o", color=corner.colour, markerfacecolor="white", markersize=6, zorder=4)

    for axis in (left, right):
        axis.axvline(ip1db_min, color=LIMIT_COLOUR, linestyle="--", linewidth=1.2)
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.set_xlabel("available input power (dBm)")
        axis.annotate(f"limit {ip1db_min:g} dBm", (ip1db_min, 0.03), xycoords=("data", "axes fraction"),
                      xytext=(-3, 0), textcoords="offset points", ha="right", fontsize=7.5, color=LIMIT_COLOUR)
    left.set_ylabel("output amplitude at mix (dBV, peak)")
    left.set_title("Output at 2.45 GHz, IP1dB circled", fontsize=10)
    right.set_ylabel("gain, source EMF to mix (dB)")
    right.set_title("Compression", fontsize=10)
    left.legend(fontsize=7, loc="lower right", title="IP1dB", title_fontsize=7)
    return save(figure, out, "p1db", "p1db bench, CW steps read over the settled half of each step; "
                                     f"dotted: small-signal line. {EXTRACTED}")


def draw_trim(run, corners, rows, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.6))
    counts = set()
    for index, corner in enumerate(corners):
        nominal, samples = trim_results(run, corner.name)
        counts.add(len(samples))
        for axis, name in ((left, "code"), (right, "core_ma")):
            low, high = spread(sample[name] for sample in samples)
            axis.vlines(index, low, high, color=corner.colour, linewidth=1.2)
            axis.hlines((low, high), index - 0.12, index + 0.12, color=corner.colour, linewidth=1.2)
            axis.plot(index, nominal[name], "o", color=corner.colour, markersize=6)

    code_min, code_max = limit(rows, "trim_code_range", "min"), limit(rows, "trim_code_range", "max")
    left.axhspan(code_min, code_max, color=BAND_COLOUR, zorder=0)
    left.axhline(code_min, color=LIMIT_COLOUR, linestyle="--", linewidth=1.2)
    left.axhline(code_max, color=LIMIT_COLOUR, linestyle="--", linewidth=1.2)
    left.set_ylim(0, CODES[-1])
    left.set_yticks(range(0, CODES[-1] + 1, 4))
    left.set_ylabel("trim code")
    left.set_title(f"Trim code, limits {code_min:g} to {code_max:g}", fontsize=10)
    right.set_ylabel("first-stage core current (mA)")
    right.set_title("Core current after trim", fontsize=10)
    right.set_ylim(bottom=0)
    for axis in (left, right):
        axis.set_xticks(range(len(corners)), [corner.name for corner in corners])
        axis.set_xlim(-0.6, len(corners) - 0.4)
        axis.grid(True, axis="y", color="0.85", linewidth=0.6)
    samples = "/".join(str(count) for count in sorted(counts))
    return save(figure, out, "trim", f"trim bench; dot: corner, bar: lowest to highest of {samples} mismatch samples. "
                                     f"{EXTRACTED}")


def draw_testmode(run, corners, rows, out):
    table = testmode_post.load_calibration(CALIBRATION)
    error_max = limit(rows, "test_gain", "max")
    figure, axis = plt.subplots(figsize=(5.0, 5.0))
    gains = []
    for folder in sample_folders(run, "testmode", "tt"):
        gains.append(testmode_gains(folder, table))
        axis.plot(*gains[-1], "x", color="0.4", markersize=5, label="tt mismatch samples" if len(gains) == 1 else None)
    for corner in corners:
        gains.append(testmode_gains(bench_folder(run, "testmode", corner.name), table))
        axis.plot(*gains[-1], "o", color=corner.colour, markersize=6, label=corner.label)

    # the x range holds the points, the y range the whole limit band about them
    true = [gain for gain, _ in gains]
    low, high = math.floor(2 * min(true) - 1) / 2, math.ceil(2 * max(true) + 1) / 2
    line = np.array([low, high])
    axis.fill_between(line, line - error_max, line + error_max, color=BAND_COLOUR, zorder=0,
                      label=f"limit, within {error_max:g} dB")
    axis.plot(line, line, color=LIMIT_COLOUR, linewidth=1.0, label="estimate = true gain")
    axis.set_xlim(low, high)
    axis.set_ylim(low - error_max - 0.5, high + error_max + 0.5)
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.set_xlabel("true gain, rf_in to mix at -30 dBm (dB)")
    axis.set_ylabel("test-mode estimate of the gain (dB)")
    axis.set_title("Test-mode gain against the true gain", fontsize=10)
    axis.legend(fontsize=7, loc="upper left")
    return save(figure, out, "testmode", "testmode bench; estimate from the metered det and det_in changes and "
                                         "the calibration taken at tt. " + EXTRACTED)


def draw_wake(run, corners, rows, out):
    """Gain of each burst and M1's bias after en rises, from the power configuration's runs."""
    figure, (gain_axis, bias_axis) = plt.subplots(2, 1, figsize=(6.4, 6.2), sharex=True)
    for corner in corners:
        folder = bench_folder(run, "power", corner.name)
        time, vectors = rf.read_wrdata(folder / "power.txt", required=("v(rf_in)", "v(mix)", "v(xdut.va)"))
        times, gains = power_post.burst_gains(time, vectors["v(rf_in)"], vectors["v(mix)"],
                                              power_post.BURST_STARTS_S, power_post.BURST_S, power_post.READ_S)
        wake, settled = power_post.wake_time(times, gains, power_post.RISE_S)
        after = 1e6 * (times - power_post.RISE_S)
        gain_axis.plot(after, gains - settled, "o-", color=corner.colour, markersize=3, linewidth=0.8,
                       label=f"{corner.label}, {1e6 * wake:.2f} us")
        shown = (time > power_post.RISE_S - 0.2e-6) & (time < power_post.BURST_STARTS_S[-1] + 0.1e-6)
        bias_axis.plot(1e6 * (time[shown] - power_post.RISE_S), 1e3 * vectors["v(xdut.va)"][shown],
                       color=corner.colour, linewidth=0.8)
    tolerance = power_post.TOLERANCE_DB
    gain_axis.axhspan(-tolerance, tolerance, color=BAND_COLOUR, zorder=0, label=f"within {tolerance:g} dB")
    gain_axis.set_ylim(-4 * tolerance, 2 * tolerance)
    gain_axis.set_ylabel("gain less settled gain (dB)")
    gain_axis.set_title("Wake from en rising, code held", fontsize=10)
    gain_axis.legend(fontsize=7, loc="lower right")
    bias_axis.set_ylabel("va, M1's bias (mV)")
    bias_axis.set_xlabel("time after en rises (us)")
    for axis in (gain_axis, bias_axis):
        axis.grid(True, color="0.85", linewidth=0.6)
    return save(figure, out, "wake", "power bench of signoff/power.toml; gain of -30 dBm bursts at 2.45 GHz after "
                                     "100 us with en low. " + EXTRACTED)


def draw_two_tone(records, corners, rows, out):
    figure, axes = plt.subplots(2, math.ceil(len(corners) / 2), figsize=(7.6, 6.4), sharex=True, sharey=True,
                                squeeze=False)
    for axis, corner in zip(axes.flat, corners):
        pin, fundamental, im3 = read_two_tone(records, corner.name).T
        found = intercept_dbm(pin, fundamental, im3)
        line = np.array([pin[0], max(pin[-1], found.iip3_dbm) + 2])
        axis.plot(pin, fundamental, "o", color=corner.colour, markersize=3.5, label="fundamental")
        axis.plot(pin, im3, "s", color=corner.colour, markerfacecolor="white", markersize=3.5, label="IM3")
        axis.plot(line, line + found.gain_db, "-", color=corner.colour, linewidth=0.9)
        axis.plot(line, 3 * line + found.im3_offset_db, "--", color=corner.colour, linewidth=0.9)
        axis.plot(found.iip3_dbm, found.iip3_dbm + found.gain_db, "*", color=corner.colour, markersize=9)
        axis.set_title(f"{corner.label}: IIP3 {found.iip3_dbm:.1f} dBm", fontsize=8.5)
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.legend(fontsize=7, loc="lower right")
    for axis in axes[-1]:
        axis.set_xlabel("input power per tone (dBm)")
    for axis in axes[:, 0]:
        axis.set_ylabel("output power (dBm)")
    for axis in axes.flat[len(corners):]:
        axis.set_visible(False)
    return save(figure, out, "two_tone", "Model records iip3_<corner>.csv (Verilog-A model); lines fitted at slopes 1 "
                                         f"and 3 on the inputs within {LINEAR_SPAN_DB} dB of the lowest.")


def draw_trim_sweep(records, corners, rows, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.8))
    for corner in corners:
        data = read_trim_sweep(records, corner.name)
        code = data[:, 0]
        left.plot(code, data[:, 1], "-", color=corner.colour, label=corner.label)
        left.plot(code, data[:, 3], "o", color=corner.colour, markersize=3, markerfacecolor="white")
        right.plot(code, data[:, 2], "-", color=corner.colour)
        right.plot(code, data[:, 4], "o", color=corner.colour, markersize=3, markerfacecolor="white")
    for axis in (left, right):
        axis.set_xlabel("trim code")
        axis.set_xlim(CODES[0] - 0.5, CODES[-1] + 0.5)
        axis.set_xticks(range(0, CODES[-1] + 1, 4))
        axis.grid(True, color="0.85", linewidth=0.6)
    left.set_ylabel("gain at 2.45 GHz (dB)")
    left.set_title("Gain against trim code", fontsize=10)
    right.set_ylabel("first-stage core current (mA)")
    right.set_title("Core current against trim code", fontsize=10)
    left.legend(fontsize=7, loc="upper left")
    right.plot([], [], "-", color="0.3", label="Verilog-A model")
    right.plot([], [], "o", color="0.3", markersize=3, markerfacecolor="white", label="transistors")
    right.legend(fontsize=7, loc="upper left")
    return save(figure, out, "trim_sweep", "Model records trim_<corner>.csv; lines: Verilog-A model, "
                                           "circles: transistors.")


DRAW = {"s11_gain": draw_s11_gain, "nf": draw_nf, "p1db": draw_p1db, "trim": draw_trim, "testmode": draw_testmode,
        "two_tone": draw_two_tone, "trim_sweep": draw_trim_sweep, "wake": draw_wake}


def selected(names):
    chosen = []
    for name in names:
        for figure in GROUPS.get(name, (name,)):
            if figure not in DRAW:
                raise MeasurementError(f"no figure {figure!r}; the figures are {', '.join(DRAW)}")
            if figure not in chosen:
                chosen.append(figure)
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off run and the model records.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/lna"), help="sign-off run folder")
    parser.add_argument("--records", type=Path, default=Path("build/records"), help="model records folder")
    parser.add_argument("--power-run", type=Path, default=Path("build/signoff/power"),
                        help="sign-off run folder of signoff/power.toml")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration with the limits")
    parser.add_argument("--only", nargs="+", default=["run", "records"], metavar="FIGURE",
                        help=f"figures or groups to draw: {', '.join(list(GROUPS) + list(DRAW))} (default: all)")
    args = parser.parse_args(argv)
    try:
        figures = selected(args.only)
        corners, rows = read_config(args.config)
        args.out.mkdir(parents=True, exist_ok=True)
        for name in figures:
            source = (args.records if name in RECORD_FIGURES else args.power_run if name in POWER_FIGURES
                      else args.run)
            path = DRAW[name](source, corners, rows, args.out)
            print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    except MeasurementError as error:
        sys.exit(f"datasheet figures: {error}")


if __name__ == "__main__":
    main()
