import math

import numpy as np
import pytest

from benches import model as bench
from model import blocks, fit
from test_model_fit import CARD, CODES

MATCH_PORTS = tuple(f"i(vport{port})" for port in range(1, 5))
STAGE_PORTS = ("i(vport_g1)", "i(vport_src)", "i(vport_out1)")
FREQ = np.linspace(2.0e9, 2.9e9, 19)


def match_run(run_deck):
    deck = run_deck("block_match_known.sp")
    files = [f"block_match_y{port}.txt" for port in range(1, 5)]
    return bench.port_admittances(deck.folder, files, MATCH_PORTS), deck.params


def stage_run(run_deck):
    deck = run_deck("block_stage_known.sp")
    files = [f"block_cascode_y_{port}.txt" for port in ("g1", "src", "out1")]
    return bench.port_admittances(deck.folder, files, STAGE_PORTS), deck.params


# MATCH
def test_match_capacitors_recovered(run_deck):
    (freq, y), params = match_run(run_deck)
    found = blocks.match_parameters(freq, y)
    for name in ("c01", "c12", "c23", "shunt_rf_in", "shunt_res1", "shunt_res2", "shunt_g1"):
        assert found[name] == pytest.approx(params[name], rel=1e-6), name
    assert found["left_out"] < 1e-18


def test_match_with_swapped_sign_or_an_inductor_fails(run_deck):
    (freq, y), _ = match_run(run_deck)
    with pytest.raises(fit.FitError, match="not a capacitance"):
        blocks.match_parameters(freq, -y)
    # C12 replaced by the inductor that has its admittance at the centre
    omega = 2 * np.pi * freq
    coupling = -y[:, 1, 2]
    inductor = 1.0 / (1j * omega * (1.0 / (2 * np.pi * fit.CENTRE) ** 2 / (coupling.imag / omega)))
    y = y.copy()
    for a, b in ((1, 2), (2, 1)):
        y[:, a, b] = inductor
    with pytest.raises(fit.FitError, match="C12"):
        blocks.match_parameters(freq, y)


def test_admittances_with_garbled_or_missing_runs_fail(run_deck, tmp_path):
    deck = run_deck("block_match_known.sp")
    files = [f"block_match_y{port}.txt" for port in range(1, 5)]
    with pytest.raises(fit.FitError, match="square"):
        blocks.admittances(FREQ, [[np.zeros(19)] * 4] * 3)
    text = (deck.folder / files[2]).read_text().splitlines()
    text[3] = text[3].replace("e-0", "x-0", 1)
    (deck.folder / files[2]).write_text("\n".join(text) + "\n")
    with pytest.raises(bench.rf.MeasurementError, match="not a number"):
        bench.port_admittances(deck.folder, files, MATCH_PORTS)
    (deck.folder / files[2]).unlink()
    with pytest.raises(bench.rf.MeasurementError, match="no such file"):
        bench.port_admittances(deck.folder, files, MATCH_PORTS)


# FIRST STAGE
def test_first_stage_recovered(run_deck):
    (freq, y), params = stage_run(run_deck)
    found = blocks.first_stage(freq, y)
    assert found["gm"] == pytest.approx(params["gm"], rel=1e-6)
    assert found["ratio"] == pytest.approx(params["alpha"], rel=1e-6)
    for name in ("cgs", "cgd", "rl", "ggs", "gmb"):
        assert found[name] == pytest.approx(params[name], rel=1e-6), name
    for name in ("cg", "csrc", "cl"):
        assert found[name] == pytest.approx(params[name], rel=1e-3), name
    assert found["gm_delay"] < 1e-15 and found["out1_delay"] < 1e-15


def test_first_stage_delays_recovered():
    # the model's own first stage with both delays, from its 3-port equations
    omega = 2 * np.pi * FREQ
    s = 1j * omega
    gm, alpha, cgs, ggs, cgd, gmb, csrc = 0.064, 0.95, 1.1e-12, 1.7e-3, 12e-15, 0.015, 0.5e-12
    total, reaching = gm * (1 - s * 9e-12), alpha * gm * (1 - s * 25e-12)
    y = np.zeros((FREQ.size, 3, 3), dtype=complex)
    y[:, 0] = np.column_stack([1 / 20e3 + s * 0.4e-12 + ggs + s * cgs + s * cgd, -(ggs + s * cgs), -s * cgd])
    y[:, 1] = np.column_stack([-(total + ggs + s * cgs), total + gmb + ggs + s * (cgs + csrc), np.zeros(FREQ.size)])
    y[:, 2] = np.column_stack([reaching - s * cgd, -reaching - alpha * gmb, 1 / 170 + s * (0.3e-12 + cgd)])
    found = blocks.first_stage(FREQ, y)
    assert found["gm_delay"] == pytest.approx(9e-12, rel=1e-6)
    assert found["out1_delay"] == pytest.approx(25e-12, rel=1e-6)
    assert found["gm"] == pytest.approx(gm, rel=1e-9)
    assert found["ratio"] == pytest.approx(alpha, rel=1e-9)
    assert found["gmb"] == pytest.approx(gmb, rel=1e-9)
    assert found["csrc"] == pytest.approx(csrc, rel=1e-6)


def test_first_stage_with_swapped_transconductance_fails(run_deck):
    (freq, y), _ = stage_run(run_deck)
    swapped = y.copy()
    omega = 2 * np.pi * freq
    # M1's current reversed in both the source and out1 rows
    gate = 1.6e-3 + 1j * omega * 0.6e-12
    swapped[:, 1, 0] = -(y[:, 1, 0] + gate) - gate
    with pytest.raises(fit.FitError, match="drain to source"):
        blocks.first_stage(freq, swapped)
    swapped = y.copy()
    swapped[:, 2, 0] = -y[:, 2, 0]
    with pytest.raises(fit.FitError, match="not M1's"):
        blocks.first_stage(freq, swapped)


def test_decoupling_recovered_and_inductive_fails():
    s = 2j * np.pi * FREQ
    admittance = 1.0 / (8.0 + 1.0 / (s * 10e-12)) + 1.0 / 160.0
    found = blocks.decoupling(FREQ, admittance, 160.0)
    assert found["rdd"] == pytest.approx(8.0, rel=1e-9)
    assert found["cdd"] == pytest.approx(10e-12, rel=1e-9)
    with pytest.raises(fit.FitError, match="not a damped capacitance"):
        blocks.decoupling(FREQ, admittance.conjugate(), 160.0)


def test_code_point_on_the_known_stage(run_deck):
    (freq, y), params = stage_run(run_deck)
    currents = [-np.interp(fit.CENTRE, freq, y[:, row, 0].real) - 1j * np.interp(fit.CENTRE, freq, y[:, row, 0].imag)
                for row in (1, 2)]
    gm, reaching = blocks.code_point(currents, params["ggs"])
    assert gm == pytest.approx(params["gm"], rel=1e-6)
    assert reaching == pytest.approx(params["alpha"] * params["gm"], rel=1e-6)
    with pytest.raises(fit.FitError, match="wrong sign"):
        blocks.code_point([-currents[0], currents[1]], params["ggs"])


def test_reaching_out1_follows_the_rise_of_out1_admittance():
    shorted = np.array([0.03, 0.06, 0.08])
    admittances = np.array([6e-3 + 1e-3j, 6e-3 + 1e-3j, 12e-3 + 1e-3j])
    found = blocks.reaching_out1(shorted, admittances, 1, 8e-3)
    assert found[:2] == pytest.approx(shorted[:2], rel=1e-12)
    assert found[2] == pytest.approx(0.08 * 8 / 14, rel=1e-12)
    with pytest.raises(fit.FitError, match="every code"):
        blocks.reaching_out1(shorted, admittances[:2], 1, 8e-3)


# STAGE 2
def stage2_data(g2, co=10.19e-12, cmix=0.6e-12):
    """The two runs of the stage-2 bench on the model's output network, at FREQ."""
    params = dict(rout=55.0, cout=0.4e-12, co=co, cmix=cmix, g2=g2)
    s = 2j * np.pi * FREQ
    load = np.full(FREQ.size, 140.0 - 65.0j)
    out1 = np.full(FREQ.size, 0.8 + 0.1j)
    mix = out1 * fit.out_per_out1(params, FREQ, load)
    d3 = mix + mix * (1.0 / load + s * cmix) / (s * co)
    drive_current = -out1 * (2e-3 + s * 0.15e-12)
    mix_out = fit.output_impedance(params, FREQ)
    drain = 1.0 / (1.0 / params["rout"] + s * params["cout"])
    d3_out = mix_out * drain / (drain + 1.0 / (s * co))
    return out1, mix, d3, drive_current, mix_out, d3_out, load


@pytest.mark.parametrize("co", [10.19e-12, 10e-15])
def test_stage2_recovered(co):
    found = blocks.stage2_parameters(FREQ, *stage2_data(0.03, co))
    assert found["g2"] == pytest.approx(0.03, rel=1e-6)
    assert found["co"] == pytest.approx(co, rel=1e-6)
    assert found["cmix"] == pytest.approx(0.6e-12, rel=1e-6)
    assert found["rout"] == pytest.approx(55.0, rel=1e-6)
    assert found["cout"] == pytest.approx(0.4e-12, rel=1e-6)
    assert found["gin2"] == pytest.approx(2e-3, rel=1e-3)
    assert found["cin2"] == pytest.approx(0.15e-12, rel=1e-3)


def test_stage2_with_swapped_sign_or_a_negative_input_fails():
    out1, mix, d3, current, mix_out, d3_out, load = stage2_data(0.03)
    with pytest.raises(fit.FitError, match="turns 180 degrees"):
        blocks.stage2_parameters(FREQ, -out1, mix, d3, -current, mix_out, d3_out, load)
    with pytest.raises(fit.FitError, match="input conductance"):
        blocks.stage2_parameters(FREQ, out1, mix, d3, -current.conjugate(), mix_out, d3_out, load)
    with pytest.raises(fit.FitError, match="points"):
        blocks.stage2_parameters(FREQ, out1, mix[:-1], d3, current, mix_out, d3_out, load)
    with pytest.raises(fit.FitError, match="NaN"):
        blocks.stage2_parameters(FREQ, out1, mix, d3 * np.nan, current, mix_out, d3_out, load)


@pytest.mark.parametrize("vlim", [0.12, 0.25, 0.5])
def test_stage2_vlim_recovered_in_either_order(vlim):
    drives = np.array([0.01, 0.06, 0.12, 0.18, 0.25, 0.32, 0.4, 0.5]) * vlim / 0.25
    outputs = 0.9 * drives * fit.tanh_gain(drives / vlim)
    assert blocks.stage2_vlim(drives, outputs) == pytest.approx(vlim, rel=0.01)
    assert blocks.stage2_vlim(drives[::-1], outputs[::-1]) == pytest.approx(vlim, rel=0.01)


def test_stage2_vlim_without_compression_fails():
    drives = np.array([0.01, 0.02, 0.04])
    with pytest.raises(fit.FitError, match="compresses only"):
        blocks.stage2_vlim(drives, 0.9 * drives)
    with pytest.raises(fit.FitError, match="no drive or no output"):
        blocks.stage2_vlim(drives, [0.009, 0.0, 0.036])


# NOISE
def test_noise_sources_known_answer():
    # cascode 40 pA with R_L's 10 pA; stage 2 at 0.3 nV behind 150 ohm is 2 pA at out1
    found = blocks.noise_sources(40e-12, (10e-12) ** 2, 0.3e-9, 150.0, 0.9, 0.8, 0.05)
    assert found["noise_drain"] == pytest.approx(math.sqrt(1500) * 1e-12 / 0.72, rel=1e-12)
    assert found["noise_voltage"] == pytest.approx(math.sqrt(104) * 1e-12 / (0.72 * 0.05), rel=1e-12)
    with pytest.raises(fit.FitError, match="not a number"):
        blocks.noise_sources(float("nan"), 1e-22, 0.3e-9, 150.0, 0.9, 1.0, 0.05)
    with pytest.raises(fit.FitError, match="less noise than its load"):
        blocks.noise_sources(5e-12, (10e-12) ** 2, 0.3e-9, 150.0, 0.9, 1.0, 0.05)


# CODE LAW
@pytest.mark.parametrize("trimmed", [9, 16, 23])
def test_code_law_from_blocks_recovered_and_checked_on_held_out_codes(trimmed):
    params = dict(CARD, alpha=0.92, alpha_exponent=1.3)
    currents, gms, passed = fit.code_law(params, CODES)
    start = {name: value for name, value in params.items() if name not in blocks.LAW}
    law, held_db, held_pct = blocks.fit_code_law(start, CODES, currents, gms, 0.92 * gms * passed, trimmed)
    assert law["alpha"] == pytest.approx(0.92, rel=1e-3)
    assert law["alpha_exponent"] == pytest.approx(1.3, rel=1e-2)
    assert held_db < 0.02 and held_pct < 0.1
    core, gm, _ = fit.code_law(law, CODES)
    assert np.allclose(core, currents, rtol=2e-3)
    assert gm[trimmed] == pytest.approx(gms[trimmed], rel=1e-9)


def test_code_law_error_on_held_out_codes_is_reported():
    params = dict(CARD, alpha=0.92)
    currents, gms, passed = fit.code_law(params, CODES)
    bent = currents.copy()
    bent[CODES % 2 == 1] *= 1.05
    start = {name: value for name, value in params.items() if name not in blocks.LAW}
    _, _, held_pct = blocks.fit_code_law(start, CODES, bent, gms, 0.92 * gms * passed, 16)
    assert 4.0 < held_pct < 6.0


def test_code_law_without_the_trimmed_code_fails():
    currents, gms, passed = fit.code_law(CARD, CODES)
    with pytest.raises(fit.FitError, match="trimmed code 16"):
        blocks.fit_code_law(CARD, CODES[CODES != 16], currents[CODES != 16], gms[CODES != 16],
                            passed[CODES != 16], 16)


# PRINTED FIGURES AND FILES
def test_printed_figures_missing_twice_or_garbled():
    assert blocks.printed("bias_va = 0.73\nbias_vcas = 1.29\n", ("bias_va", "bias_vcas")) == {
        "bias_va": 0.73, "bias_vcas": 1.29}
    with pytest.raises(fit.FitError, match="no bias_vcas"):
        blocks.printed("bias_va = 0.73\n", ("bias_va", "bias_vcas"))
    with pytest.raises(fit.FitError, match="printed twice"):
        blocks.printed("bias_va = 0.73\nbias_va = 0.74\n", ("bias_va",))
    with pytest.raises(fit.FitError, match="not a number"):
        blocks.printed("bias_va = 0.7.3\n", ("bias_va",))


def test_code_rows_missing_or_garbled():
    log = "model code = 0\ncode_va = 0.7\ncode_ia = 1e-4\nmodel code = 1\ncode_va = 0.71\ncode_ia = 1.1e-4\n"
    assert blocks.code_rows(log, ("code_va", "code_ia"))[1] == {"code_va": 0.71, "code_ia": 1.1e-4}
    with pytest.raises(fit.FitError, match="no code_ia at code 1"):
        blocks.code_rows(log.rsplit("\n", 2)[0] + "\n", ("code_va", "code_ia"))
    with pytest.raises(fit.FitError, match="before any code"):
        blocks.code_rows("code_va = 0.7\n" + log, ("code_va", "code_ia"))
    with pytest.raises(fit.FitError, match="not a number"):
        blocks.code_rows(log.replace("0.71", "0,71"), ("code_va", "code_ia"))
    with pytest.raises(fit.FitError, match="no code was run"):
        blocks.code_rows("", ("code_va",))


def test_board_values_read_and_missing():
    text = (bench.Path(__file__).resolve().parent.parent / "benches/fixtures/board.sp").read_text()
    found = blocks.board_values(text)
    assert found["cpad_src"] == pytest.approx(150e-15)
    assert found["lbond_vss_rf"] == pytest.approx(0.5e-9)
    assert found["lbond_vdd"] == pytest.approx(0.5e-9)
    with pytest.raises(fit.FitError, match="lbond_vss_rf"):
        blocks.board_values(text.replace("Lbond_vss_rf", "* Lbond_vss_rf"))
    with pytest.raises(fit.FitError, match="which no .param gives"):
        blocks.board_values(text.replace(".param bond_h", "* .param bond_h"))
    assert blocks.board_values(text.replace("bond_h=0.5n", "bond_h=0.8n"))["lbond_vdd"] == pytest.approx(0.8e-9)


def test_block_sweep_round_trip_and_garbled(tmp_path):
    path = tmp_path / "block_codes.txt"
    values = [np.linspace(0.6, 0.8, 32), np.linspace(1e-3, 6e-3, 32), np.linspace(0.03, 0.09, 32),
              np.linspace(0.027, 0.081, 32)]
    blocks.write_block_sweep(path, CODES[::-1], *(column[::-1] for column in values))
    table = blocks.read_block_sweep(path)
    assert np.allclose(table["gm_s"], values[2])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(fit.FitError, match="one row for each code"):
        blocks.read_block_sweep(path)
    path.write_text("\n".join(lines[:5] + ["4 0.7 x 0.05 0.04"] + lines[6:]) + "\n")
    with pytest.raises(fit.FitError, match="cannot read"):
        blocks.read_block_sweep(path)
    with pytest.raises(fit.FitError, match="cannot be read"):
        blocks.read_block_sweep(tmp_path / "missing.txt")
