import re
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

import rf
from benches import figures as bench_figures
from benches import p1db_post, testmode_post
from doc import datasheet_figures as sheet
from rf import MeasurementError
from test_bench_posts import tanh_run, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
RECORDS = Path(__file__).parent / "cases" / "records"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
GAIN = 8.0                      # pad to mix of the synthetic ac run
REFLECTION = 0.1                # |S11| of the synthetic ac run
NOISE_FACTOR = 2.0
TABLE = np.array([[0.9319, 16.7601]])


# SYNTHETIC CONFIGURATION AND RUN

def config_with(tmp_path, corners=("tt",), s11_max=None):
    """Copy of the sign-off configuration and its limits with the given corners, all at tt conditions."""
    limits = (ROOT / "signoff/lna.limits.toml").read_text()
    blocks = "".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n' for name in corners)
    limits, count = re.subn(r"(?ms)^# CORNERS\n.*?(?=^# RF ROWS)", "# CORNERS\n" + blocks, limits)
    assert count == 1
    if s11_max is not None:
        limits, count = re.subn(r'(?m)^(name = "s11"\nfigure = "ac.s11_db"\n)max = \S+', rf"\g<1>max = {s11_max}", limits)
        assert count == 1
    folder = tmp_path / "project" / "signoff"
    folder.mkdir(parents=True)
    (folder / "lna.limits.toml").write_text(limits)
    (folder / "lna.toml").write_text((ROOT / "signoff/lna.toml").read_text())
    return folder / "lna.toml"


def write_log(path, figures, digits=3):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value:.{digits}f}\n" for name, value in figures.items()))


def noise_file(path, freq, factor):
    added = np.full(freq.size, (factor - 1) * 4 * rf.BOLTZMANN * rf.T0 * bench_figures.SOURCE_OHM)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_wrdata(path, "frequency", freq, {"inoise_spectrum": np.sqrt(added), "onoise_spectrum": np.sqrt(added)})


def write_testmode_log(folder, det_mv, det_in_mv, true_db):
    estimate = testmode_post.estimate_db(testmode_post.ratio_db(det_mv / 1e3, det_in_mv / 1e3),
                                         testmode_post.load_calibration(sheet.CALIBRATION))
    write_log(folder / "post.log", {"det_change_mv": det_mv, "det_in_change_mv": det_in_mv,
                                    "pad_mix_gain_db": true_db, "gain_error_db": abs(estimate - true_db)})


def synthetic_run(tmp_path, corner="tt", codes=(15, 17, 16)):
    """One corner of a sign-off run with every bench that the run figures read."""
    spec = tmp_path / "run" / "spec"

    # AC
    folder = spec / "ac" / corner
    folder.mkdir(parents=True)
    freq = np.linspace(2.0e9, 3.0e9, 11)
    pad = 0.5 * (1 + REFLECTION * np.exp(2j * np.pi * freq / 1e9))
    write_wrdata(folder / "ac_match.txt", "frequency", freq, {"v(rf_in)": pad, "v(mix)": GAIN * pad})
    write_log(folder / "post.log", bench_figures.match_figures(folder / "ac_match.txt"))

    # NOISE, AND THE MODEL BENCH'S TRANSISTOR RUN
    noise_file(spec / "noise" / corner / "noise.txt", np.array([2.44e9, 2.45e9, 2.46e9]), NOISE_FACTOR)
    write_log(spec / "noise" / corner / "post.log", {"nf_db": 10 * np.log10(NOISE_FACTOR)})
    noise_file(spec / "model" / corner / "model_noise.txt", np.linspace(2.0e9, 2.9e9, 19), NOISE_FACTOR)

    # COMPRESSION
    folder = spec / "p1db" / corner
    folder.mkdir(parents=True)
    tanh_run(folder / "p1db.txt")
    write_log(folder / "post.log", {"ip1db_dbm": p1db_post.compression_figures(folder / "p1db.txt")[0]})

    # TRIM, THE CORNER AND ITS SAMPLES
    write_log(spec / "trim" / corner / "run.log", {"code": 16, "core_ma": 4.2})
    for number, code in enumerate(codes, 1):
        write_log(spec / "trim" / f"{corner}_sample_{number}" / "run.log", {"code": code, "core_ma": 4.0 + code / 100})

    # TEST MODE
    write_testmode_log(spec / "testmode" / corner, 6.1, 4.9, 17.692)
    for number in (1, 2):
        write_testmode_log(spec / "testmode" / f"{corner}_sample_{number}", 6.0 + number / 10, 4.9, 17.7)
    return tmp_path / "run"


def draw(tmp_path, *arguments):
    out = tmp_path / "out"
    sheet.main(["--out", str(out), *map(str, arguments)])
    return out


# FIGURES FROM TINY INPUTS

def test_run_figures_are_written(tmp_path):
    run = synthetic_run(tmp_path)
    out = draw(tmp_path, "--run", run, "--config", config_with(tmp_path), "--only", "run")
    for name in sheet.RUN_FIGURES:
        path = out / f"{name}.png"
        assert path.stat().st_size < 80_000
        with Image.open(path) as image:
            assert image.format == "PNG" and max(image.size) <= 10 * sheet.DPI
    assert not (out / "two_tone.png").exists()


def test_record_figures_are_written(tmp_path):
    out = draw(tmp_path, "--records", RECORDS, "--only", "records")
    assert sorted(path.name for path in out.iterdir()) == ["trim_sweep.png", "two_tone.png"]
    assert all(path.stat().st_size < 80_000 for path in out.iterdir())


# READERS

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a sign-off run folder"):
        draw(tmp_path, "--run", tmp_path / "absent", "--only", "s11_gain")


def test_missing_corner_fails(tmp_path):
    run = synthetic_run(tmp_path)
    with pytest.raises(MeasurementError, match="no ac run at ss_hot"):
        sheet.draw_s11_gain(run, *sheet.read_config(config_with(tmp_path, ("tt", "ss_hot"))), tmp_path)


def test_missing_sample_fails(tmp_path):
    run = synthetic_run(tmp_path, codes=(15, 16, 17, 16))
    (run / "spec/trim/tt_sample_3/run.log").unlink()
    (run / "spec/trim/tt_sample_3").rmdir()
    with pytest.raises(MeasurementError, match=r"samples \[3\] at tt are missing"):
        sheet.trim_results(run, "tt")


def test_garbled_wrdata_fails(tmp_path):
    run = synthetic_run(tmp_path)
    (run / "spec/ac/tt/ac_match.txt").write_text(" frequency v(rf_in) v(mix)\n 2.4e9 0.5 --\n")
    with pytest.raises(MeasurementError, match="not a number"):
        sheet.match_curves(run / "spec/ac/tt")


def test_figure_printed_otherwise_fails(tmp_path):
    run = synthetic_run(tmp_path)
    write_log(run / "spec/ac/tt/post.log", {"s11_db": -19.5, "gain_db": 20 * np.log10(GAIN), "gain_edge_db": 18.062})
    with pytest.raises(MeasurementError, match="measured differently"):
        sheet.match_curves(run / "spec/ac/tt")


def test_missing_printed_figure_fails(tmp_path):
    run = synthetic_run(tmp_path)
    write_log(run / "spec/trim/tt/run.log", {"code": 16})
    with pytest.raises(MeasurementError, match="core_ma not printed"):
        sheet.trim_results(run, "tt")


def test_noise_benches_that_disagree_fail(tmp_path):
    run = synthetic_run(tmp_path)
    noise_file(run / "spec/model/tt/model_noise.txt", np.linspace(2.0e9, 2.9e9, 19), 2.2)
    with pytest.raises(MeasurementError, match="model bench's transistor run"):
        sheet.noise_curves(run, "tt")


def test_missing_record_fails_when_asked_for(tmp_path):
    with pytest.raises(SystemExit, match=r"iip3_tt\.csv: no such file"):
        draw(tmp_path, "--records", tmp_path / "absent", "--only", "two_tone")


def test_unknown_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="no figure 'gain'"):
        draw(tmp_path, "--only", "gain")


IIP3_HEADER = "pin_dbm,fundamental_dbm,im3_dbm\n"
GARBLED_RECORDS = {
    "header": "pin,fundamental,im3\n-40,-22,-86\n-37,-19,-77\n",
    "text": IIP3_HEADER + "-40,-22,-86\n-37,minus 19,-77\n",
    "short row": IIP3_HEADER + "-40,-22,-86\n-37,-19\n",
    "nan": IIP3_HEADER + "-40,-22,-86\n-37,nan,-77\n",
    "one row": IIP3_HEADER + "-40,-22,-86\n",
    "repeated input": IIP3_HEADER + "-40,-22,-86\n-37,-19,-77\n-40,-22,-86\n",
}


@pytest.mark.parametrize("case", GARBLED_RECORDS)
def test_garbled_two_tone_record_fails(tmp_path, case):
    (tmp_path / "iip3_tt.csv").write_text(GARBLED_RECORDS[case])
    with pytest.raises(MeasurementError, match=r"iip3_tt\.csv"):
        sheet.read_two_tone(tmp_path, "tt")


def test_trim_record_without_every_code_fails(tmp_path):
    lines = (RECORDS / "trim_tt.csv").read_text().splitlines()
    (tmp_path / "trim_tt.csv").write_text("\n".join(lines[:10] + lines[11:]) + "\n")
    with pytest.raises(MeasurementError, match="codes must be 0 to 31"):
        sheet.read_trim_sweep(tmp_path, "tt")


def test_limits_come_from_the_included_file(tmp_path):
    corners, rows = sheet.read_config(config_with(tmp_path, CORNERS, s11_max=-12))
    assert [corner.name for corner in corners] == list(CORNERS)
    assert sheet.limit(rows, "s11", "max") == -12
    assert sheet.limit(rows, "trim_code_range", "max") == 28
    with pytest.raises(MeasurementError, match="no min limit"):
        sheet.limit(rows, "s11", "min")
    with pytest.raises(MeasurementError, match="no spec row 'iip3'"):
        sheet.limit(rows, "iip3", "min")


def test_configuration_without_corners_fails(tmp_path):
    config = config_with(tmp_path, ())
    with pytest.raises(MeasurementError, match="no corners"):
        sheet.read_config(config)


# KNOWN ANSWERS

def test_match_curves_of_a_known_response(tmp_path):
    run = synthetic_run(tmp_path)
    freq, s11, gain = sheet.match_curves(run / "spec/ac/tt")
    assert freq[0] == 2.0e9 and freq[-1] == 3.0e9
    np.testing.assert_allclose(s11, 20 * np.log10(REFLECTION), atol=1e-9)
    np.testing.assert_allclose(gain, 20 * np.log10(GAIN), atol=1e-9)


def test_noise_curve_of_a_descending_sweep(tmp_path):
    freq = np.array([2.0e9, 2.45e9, 2.9e9])
    added = np.array([1.0, 3.0, 0.5]) * 4 * rf.BOLTZMANN * rf.T0 * bench_figures.SOURCE_OHM
    path = write_wrdata(tmp_path / "noise.txt", "frequency", freq[::-1],
                        {"inoise_spectrum": np.sqrt(added[::-1]), "onoise_spectrum": np.sqrt(added[::-1])})
    curve_freq, nf = sheet.noise_figure_curve(path)
    np.testing.assert_array_equal(curve_freq, freq)
    np.testing.assert_allclose(nf, 10 * np.log10([2.0, 4.0, 1.5]), atol=1e-9)


def test_noise_curves_of_a_known_factor(tmp_path):
    run = synthetic_run(tmp_path)
    (band_freq, band_nf), (freq, nf) = sheet.noise_curves(run, "tt")
    assert band_freq.size == 19 and freq.size == 3
    np.testing.assert_allclose(np.concatenate([band_nf, nf]), 10 * np.log10(NOISE_FACTOR), atol=1e-9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_iip3_where_the_extrapolated_lines_meet(order):
    # above -22 dBm both tones compress, so only the lowest 10 dB may set the lines
    pin = np.arange(-40.0, -9.0, 3.0)
    compression = np.where(pin > -22, 0.05 * (pin + 22) ** 2, 0.0)
    fundamental = pin + 17 - compression
    im3 = 3 * pin + 17 - 2 * (-8) - 2 * compression
    found = sheet.intercept_dbm(pin[order], fundamental[order], im3[order])
    assert found.iip3_dbm == pytest.approx(-8.0, abs=1e-9)
    assert found.gain_db == pytest.approx(17.0, abs=1e-9)
    assert found.im3_offset_db == pytest.approx(33.0, abs=1e-9)


def test_iip3_needs_two_low_inputs():
    with pytest.raises(MeasurementError, match="fewer than 2"):
        sheet.intercept_dbm(np.array([-40.0, -20.0]), np.array([-23.0, -3.0]), np.array([-90.0, -30.0]))


def test_record_files_give_their_intercepts():
    expected = {"tt": -8.0, "ss_hot": -9.5, "ss_cold": -9.0, "ff_cold": -7.5}
    for corner, iip3 in expected.items():
        pin, fundamental, im3 = sheet.read_two_tone(RECORDS, corner).T
        assert sheet.intercept_dbm(pin, fundamental, im3).iip3_dbm == pytest.approx(iip3, abs=1e-3)


@pytest.mark.parametrize("values", [[4.2, 3.9, 4.6], [4.6, 3.9, 4.2], [3.9, 4.6, 4.2]])
def test_spread_is_lowest_and_highest(values):
    assert sheet.spread(values) == (3.9, 4.6)


def test_spread_of_nothing_fails():
    with pytest.raises(MeasurementError):
        sheet.spread([])


@pytest.mark.parametrize("codes", [(15, 17, 16), (17, 15, 16)])
def test_trim_bars_span_the_samples_only(tmp_path, codes):
    nominal, samples = sheet.trim_results(synthetic_run(tmp_path, codes=codes), "tt")
    assert nominal == {"code": 16, "core_ma": 4.2}
    assert sheet.spread(sample["code"] for sample in samples) == (15, 17)
    assert sheet.spread(sample["core_ma"] for sample in samples) == pytest.approx((4.15, 4.17))


def test_testmode_estimate_above_the_true_gain(tmp_path):
    # ss_hot of the sign-off run: 6.0 and 4.1 mV read 1.654 dB, 0.442 dB above the true 17.972 dB
    write_log(tmp_path / "post.log", {"det_change_mv": 6.0, "det_in_change_mv": 4.1, "pad_mix_gain_db": 17.972,
                                      "gain_error_db": 0.442})
    true, estimate = sheet.testmode_gains(tmp_path, TABLE)
    assert true == 17.972
    assert estimate == pytest.approx(10 * np.log10(6.0 / 4.1) + 16.7601, abs=1e-9)
    assert estimate - true == pytest.approx(0.442, abs=1e-3)


def test_testmode_estimate_that_misses_the_printed_error_fails(tmp_path):
    write_log(tmp_path / "post.log", {"det_change_mv": 6.0, "det_in_change_mv": 4.1, "pad_mix_gain_db": 17.972,
                                      "gain_error_db": 0.019})
    with pytest.raises(MeasurementError, match="gain_error_db"):
        sheet.testmode_gains(tmp_path, TABLE)


def test_output_amplitude_of_a_known_source():
    # -40 dBm available behind 50 ohm is an EMF of 6.325 mV peak, -43.98 dBV
    assert sheet.output_dbv(-40.0, 0.0) == pytest.approx(-43.9794, abs=1e-4)
    np.testing.assert_allclose(sheet.output_dbv(np.array([-40.0, -20.0]), np.array([10.0, 9.0])),
                               [-33.9794, -14.9794], atol=1e-4)
