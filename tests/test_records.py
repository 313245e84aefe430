import shutil
from pathlib import Path

import numpy as np
import pytest

import rf

from benches import records
from model import blocks, fit
from test_model_fit import CARD, CODES, FITTED, code_gains

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_codes_known.txt"


# SWEEP FILE AND CODE LAW ON KNOWN DATA
def test_known_sweep_is_read_and_its_law_recovered():
    # model_codes_known.txt holds the law of CARD, trimmed at code 16 and run there again at the end
    params = dict(FITTED, code=16)
    sweep = fit.read_sweep(KNOWN)
    assert list(sweep["code"]) == list(range(32))
    assert np.allclose(sweep["gain_db"], code_gains(params), atol=1e-5)
    assert np.allclose(sweep["core_current_a"], fit.code_law(params, CODES)[0], rtol=1e-8)
    trimmed = dict(params, gm=fit.code_law(params, 16)[1])
    found = fit.fit_code(trimmed, sweep["code"], sweep["gain_db"], sweep["core_current_a"], 16, 150.0)
    for name in fit.CODE_LAW + ("gm",):
        assert found[name] == pytest.approx(CARD[name], rel=5e-3), name


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:20], "no row for code 19"),
    (lambda lines: lines[:5] + ["5 17.6 abc"] + lines[6:], "cannot read"),
    (lambda lines: ["code gain core"] + lines[1:], "first line"),
    (lambda lines: lines + ["16 18.5 0.004"], "code 16 run again"),
    (lambda lines: lines[:3] + ["2 17.3 -0.001"] + lines[4:], "not positive"),
    (lambda lines: lines[:3] + ["32 17.3 0.001"] + lines[4:], "not an integer from 0 to 31"),
])
def test_garbled_sweep_fails(tmp_path, edit, message):
    path = tmp_path / "model_codes.txt"
    path.write_text("\n".join(edit(KNOWN.read_text().splitlines())) + "\n")
    with pytest.raises(fit.FitError, match=message):
        fit.read_sweep(path)
    with pytest.raises(fit.FitError, match="cannot be read"):
        fit.read_sweep(tmp_path / "missing.txt")


# WORST OVER CODES
def test_worst_errors_in_both_orders():
    transistors = {"gain_db": np.full(32, 18.0), "core_current_a": np.full(32, 4e-3)}
    model = {"gain_db": np.full(32, 18.0), "core_current_a": np.full(32, 4e-3)}
    model["gain_db"][3], model["gain_db"][20] = 18.2, 17.5
    model["core_current_a"][5], model["core_current_a"][25] = 4.04e-3, 3.98e-3
    assert fit.sweep_errors(model, transistors) == pytest.approx((0.5, 0.01))
    model["gain_db"][3], model["gain_db"][20] = 17.5, 18.2
    model["core_current_a"][5], model["core_current_a"][25] = 3.98e-3, 4.04e-3
    assert fit.sweep_errors(model, transistors) == pytest.approx((0.5, 0.01))
    assert fit.sweep_errors(transistors, model) == pytest.approx((0.5, 0.01), rel=0.01)

    rows = np.array([[code, 18.0, 4.0, 18.0, 4.0] for code in range(32)])
    rows[3, 1], rows[20, 1], rows[5, 2], rows[25, 2] = 18.2, 17.5, 4.04, 3.98
    assert records.trim_errors(rows) == pytest.approx((0.5, 20, 1.0, 5))
    rows[3, 1], rows[20, 1], rows[5, 2], rows[25, 2] = 17.5, 18.2, 3.98, 4.04
    assert records.trim_errors(rows) == pytest.approx((0.5, 3, 1.0, 25))


# RECORD FILES
def test_short_or_garbled_csv_fails(tmp_path):
    path = tmp_path / "trim_tt.csv"
    rows = [(code, 18.0, 4.0, 18.1, 4.01) for code in range(32)]
    records.write_csv(path, records.TRIM_COLUMNS, rows, ("d", ".4f", ".5f", ".4f", ".5f"))
    assert records.read_csv(path, records.TRIM_COLUMNS, 32).shape == (32, 5)
    records.write_csv(path, records.TRIM_COLUMNS, rows[:30], ("d", ".4f", ".5f", ".4f", ".5f"))
    with pytest.raises(records.RecordError, match="30 rows, the record needs 32"):
        records.read_csv(path, records.TRIM_COLUMNS, 32)
    path.write_text("pin_dbm,fundamental_dbm\n-40,-20\n")
    with pytest.raises(records.RecordError, match="header must be pin_dbm,fundamental_dbm,im3_dbm"):
        records.read_csv(path, records.IIP3_COLUMNS, 3)
    path.write_text("pin_dbm,fundamental_dbm,im3_dbm\n-40,-20,-80\n-37,x,-71\n-34,-14,-62\n")
    with pytest.raises(records.RecordError, match="line 3: cannot read"):
        records.read_csv(path, records.IIP3_COLUMNS, 3)


def test_waveform_without_the_node_is_named(tmp_path):
    for linear in (False, True):
        (tmp_path / records.waveform_file(-50, linear)).write_text(
            " time v(mix)\n 0 0.5\n 4e-12 0.51\n 8e-12 0.5\n 1.2e-11 0.49\n")
        (tmp_path / records.waveform_file(-47, linear)).write_text(" time v(mix) i(vmixer_sense)\n 0 0.5 zz\n")
    (tmp_path / records.waveform_file(-44)).write_text(
        " time v(mix) i(vmixer_sense)\n 0 0.5 0\n 4e-12 0.51 1e-4\n")
    rows, errors = records.iip3_rows(tmp_path, (-50, -47, -44))
    assert rows == []
    assert "no vector 'i(vmixer_sense)'" in errors[0]
    assert "not a number" in errors[1]
    assert "record_iip3_-44dbm_linear.txt: no such file" in errors[2]


def corner_run(tmp_path, corner="tt"):
    folder = tmp_path / "run" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    fit.write_card(dict(CARD, code=16), folder / records.CARD)
    shutil.copy(KNOWN, folder / records.SWEEP)
    return folder


def test_missing_or_garbled_run_inputs_fail(tmp_path):
    out = tmp_path / "records"
    with pytest.raises(records.RecordError, match="no model bench folder for ss_hot"):
        records.trim_record(tmp_path / "run", "ss_hot", out)
    folder = corner_run(tmp_path)
    card = (folder / records.CARD).read_text()
    (folder / records.CARD).write_text(card + "+ gm_slope=0.3\n")
    with pytest.raises(records.RecordError, match="unknown parameter gm_slope"):
        records.trim_record(tmp_path / "run", "tt", out)
    (folder / records.CARD).unlink()
    with pytest.raises(records.RecordError, match="lna_blocks.mod: cannot be read"):
        records.iip3_record(tmp_path / "run", "tt", out)
    (folder / records.CARD).write_text(card)
    (folder / records.SWEEP).write_text("\n".join(KNOWN.read_text().splitlines()[:12]) + "\n")
    with pytest.raises(records.RecordError, match="no row for code 11"):
        records.trim_record(tmp_path / "run", "tt", out)
    (folder / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(records.RecordError, match="0 .param vdd lines"):
        records.trim_record(tmp_path / "run", "tt", out)


def test_record_command_fails_on_a_missing_corner(tmp_path, capsys, monkeypatch):
    # a stand-in for the compiled model, so the corner check is reached without a build
    osdi = tmp_path / "lna.osdi"
    osdi.write_bytes(b"")
    monkeypatch.setattr(records, "OSDI", osdi)
    corner_run(tmp_path)
    status = records.main(["trim", "--run", str(tmp_path / "run"), "--corners", "ff_cold",
                           "--out", str(tmp_path / "records")])
    assert status == 1
    printed = capsys.readouterr()
    assert "FAILED" in printed.err
    assert "ff_cold" in printed.out + printed.err


def test_tone_runs_cover_every_power_its_background_and_the_floor():
    text = records.tone_runs((-50, -35))
    runs = text.split("destroy all")
    assert text.count("tran ") == 5
    assert f"{records.SETTLE_S + records.WINDOW_S:g} {records.SETTLE_S:g}" in text
    assert [name in text for name in ("record_iip3_-50dbm.txt", "record_iip3_-35dbm_linear.txt",
                                      records.FLOOR_FILE)] == [True] * 3
    assert "altermod lna_blocks vlim" in runs[2] and "altermod" not in runs[0] + runs[1]
    assert "@vtone_high[sin] = [ 0 0 " in runs[4]


# CODE LAW ON THE CODES LEFT OUT OF ITS FIT
def block_run(tmp_path, bend=1.0):
    folder = corner_run(tmp_path)
    currents, gms, passed = fit.code_law(dict(CARD, code=16), CODES)
    currents = np.where(CODES % 2 == 1, currents * bend, currents)
    blocks.write_block_sweep(folder / records.BLOCK_SWEEP, CODES, np.full(32, 0.7), currents, gms,
                             CARD["alpha"] * gms * passed)
    return folder


def test_held_out_codes_within_tolerance(tmp_path):
    folder = block_run(tmp_path)
    line = records.held_out_check(folder, fit.read_card(folder / records.CARD))
    assert "16 codes left out" in line and "tolerance 0.3 dB" in line and "tolerance 3 %" in line


def test_held_out_codes_outside_tolerance_fail(tmp_path):
    folder = block_run(tmp_path, bend=1.06)
    with pytest.raises(records.RecordError, match=r"core current 5\.660 % \(code \d+, tolerance 3 %\)"):
        records.held_out_check(folder, fit.read_card(folder / records.CARD))
    (folder / records.BLOCK_SWEEP).write_text("code va_v\n")
    with pytest.raises(records.RecordError, match="first line"):
        records.held_out_check(folder, fit.read_card(folder / records.CARD))


# TWO TONES ON THE TRANSISTORS
def test_transistor_levels_known_answer_and_missing_file(tmp_path):
    low, high = records.TRANSISTOR_TONES_HZ
    time_s = np.arange(0, records.TRANSISTOR_SETTLE_S + records.TRANSISTOR_WINDOW_S, records.TRANSISTOR_STEP_S)
    for power, upper_im3 in ((-40, 1e-4), (-36, 3e-4)):
        wave = (0.1 * np.cos(2 * np.pi * high * time_s) + 0.1 * np.cos(2 * np.pi * low * time_s + 0.3)
                + 0.5e-4 * np.cos(2 * np.pi * (2 * low - high) * time_s)
                + upper_im3 * np.sin(2 * np.pi * (2 * high - low) * time_s))
        rows = "".join(f" {moment:.12e} {value:.12e}\n" for moment, value in zip(time_s, wave))
        (tmp_path / f"record_iip3_transistor_{power:+g}dbm.txt").write_text(" time v(mix)\n" + rows)
    levels = records.transistor_levels(tmp_path, (-40, -36))
    assert levels[0] == pytest.approx((-40, -20.0, -80.0), abs=1e-3)
    assert levels[1] == pytest.approx((-36, -20.0, 20 * np.log10(3e-4)), abs=1e-3)
    with pytest.raises(records.RecordError, match=r"\+-32dbm.txt: no such file|-32dbm.txt: no such file"):
        records.transistor_levels(tmp_path, (-40, -32))


def test_transistor_tone_runs_set_both_tones_at_every_power():
    text = records.transistor_tone_runs((-40, -32), 280.0 - 75.0j)
    assert text.count("tran ") == 2 and text.count("linearize v(mix)") == 2
    assert f"{rf.emf_amplitude(-32):.9g} 2.46e+09" in text
    assert "record_iip3_transistor_-40dbm.txt" in text
    assert "alter @rlinear[resistance] = 280" in text
    assert f"alter @clinear[capacitance] = {1 / (2 * np.pi * 2.45e9 * 75.0):.9g}" in text
    with pytest.raises(records.RecordError, match="not a resistance with a capacitance"):
        records.transistor_tone_runs((-40,), 280.0 + 75.0j)
