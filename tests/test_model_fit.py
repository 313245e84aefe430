import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

import rf
from benches import model as bench
from model import fit

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURE = 300.15

# the card of tests/cases/model_osdi.sp, whose stack leaves saturation above code 20
CARD = dict(fit.FIXED, cin=160e-15, c01=1.3e-12, c1=0.41e-12, r1=1247.0, c12=0.57e-12, c2=0.76e-12,
            r2=730.0, cgs=0.73e-12, gm=67e-3, code=20, core_current=4.2e-3, current_exponent=0.9,
            gm_exponent=0.6, cl=0.63e-12, cascode_knee=0.95, m1_knee=0.85, knee_width=0.05,
            pass_voltage=0.1, pass_exponent=1.2, sag_voltage=0.8, g2=26e-3, vlim=0.25, rout=59.0,
            cout=0.22e-12, noise_voltage=0.4e-9, noise_current=5e-12, supply=1.8, cg=0.3e-12, lrf=0.5e-9,
            csrc=0.15e-12, cgd=15e-15, alpha=0.93, gin2=1e-3, cmix=0.5e-12, noise_drain=30e-12, ggs=1.5e-3,
            gmb=15e-3, gm_delay=9e-12, out1_delay=20e-12, alpha_exponent=1.3, cdd=10e-12,
            rdd=8.0, ldd=0.5e-9)
# the same in the first model's structure, which the whole-macro fit keeps
FITTED = dict(CARD, **fit.NEUTRAL)
FREQ = np.linspace(2.0e9, 2.9e9, 46)
CODES = np.arange(32)


def nodes_of(params, freq, code):
    """Node voltages of NODES for 1 V of EMF, mix into a 150 ohm load."""
    front = fit.front_end(params, freq, code)[:, :, 0]
    out1 = front[:, fit.OUT1]
    return dict(zip(fit.NODES, (front[:, fit.PAD], front[:, fit.RES2], out1,
                                out1 * fit.out_per_out1(params, freq, np.full(freq.size, 150.0)))))


def synthetic_data(params):
    """Fit data made from the model's own equations, with the mixer making 1 % of F."""
    code = params["code"]
    load = np.full(FREQ.size, 150.0 + 0j)
    noise_freq = np.linspace(2.0e9, 2.9e9, 19)
    mixer = np.full(noise_freq.size, 0.01)
    return {"freq": FREQ, "nodes": nodes_of(params, FREQ, code), "load": load,
            "output_freq": FREQ, "zout": fit.output_impedance(params, FREQ), "code": code,
            "codes": CODES, "code_gains_db": code_gains(params), "code_currents_a": fit.code_law(params, CODES)[0],
            "supply_v": params["supply"], "noise_freq": noise_freq,
            "noise_factor": fit.noise_factor(params, noise_freq, mixer, code, TEMPERATURE),
            "mixer_factor": mixer, "temperature": TEMPERATURE, "ip1db_dbm": -20.0}


def code_gains(params, load=150.0):
    return np.array([fit.db(fit.gain(params, [fit.CENTRE], [load], code))[0] for code in CODES])


# MATCH AND FIRST STAGE OF A KNOWN RLC NETWORK
@pytest.fixture
def rlc_network(run_deck):
    deck = run_deck("model_rlc.sp")
    freq, vectors = rf.read_wrdata(deck.folder / "model_rlc.txt", required=("v(rf_in)", "v(res2)", "v(out1)"))
    nodes = {"rf_in": vectors["v(rf_in)"], "res2": vectors["v(res2)"], "out1": vectors["v(out1)"]}
    return freq, nodes, deck.params


def rlc_fixed(params):
    return dict(fit.FIXED, **{name: params[name] for name in ("l1", "r1", "l2", "ls", "c23", "rb", "rl")})


def test_front_end_recovers_rlc_network(rlc_network):
    freq, nodes, params = rlc_network
    found = fit.fit_front_end(freq, nodes, 16, rlc_fixed(params))
    for name in fit.FRONT_END:
        assert found[name] == pytest.approx(params[name], rel=2e-3), name


def test_front_end_with_inverted_stage_fails(rlc_network):
    freq, nodes, params = rlc_network
    with pytest.raises(fit.FitError, match="out1 over res2"):
        fit.fit_front_end(freq, dict(nodes, out1=-nodes["out1"]), 16, rlc_fixed(params))


def test_front_end_with_garbled_node_fails(rlc_network):
    freq, nodes, params = rlc_network
    garbled = nodes["res2"].copy()
    garbled[7] = np.nan
    with pytest.raises(fit.FitError, match="NaN"):
        fit.fit_front_end(freq, dict(nodes, res2=garbled), 16, rlc_fixed(params))
    with pytest.raises(fit.FitError, match="points"):
        fit.fit_front_end(freq, dict(nodes, res2=nodes["res2"][:-1]), 16, rlc_fixed(params))


# COMPILED MODEL AGAINST THE FIT'S EQUATIONS
def test_compiled_model_follows_the_equations(run_deck, tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed, so this check cannot run")
    subprocess.run(["openvaf", str(ROOT / "model/lna.va"), "-o", str(tmp_path / "lna.osdi")],
                   check=True, capture_output=True)
    deck = run_deck("model_osdi.sp")
    params = dict(CARD, code=int(deck.params["code"]))
    freq, response = rf.read_wrdata(deck.folder / "model_osdi_ac.txt", required=("v(rf_in)", "v(mix)"))
    pad, mix = response["v(rf_in)"], response["v(mix)"]
    load = np.full(freq.size, deck.params["load"])
    assert np.allclose(mix / pad, fit.gain(params, freq, load, params["code"]), rtol=1e-3)
    assert np.allclose(rf.s11_one_port(pad), fit.s11(params, freq, params["code"]), atol=1e-4)

    noise_freq, noise = rf.read_wrdata(deck.folder / "model_osdi_noise.txt", required=("inoise_spectrum",))
    simulated = bench.noise_factors(noise_freq, noise)
    expected = fit.noise_factor(params, noise_freq, np.zeros(noise_freq.size), params["code"], TEMPERATURE)
    assert np.allclose(simulated, expected, rtol=1e-3)

    # at both codes the cascode passes only part of M1's current, and deeper M1 sags too
    deep = int(deck.params["deep_code"])
    freq, response = rf.read_wrdata(deck.folder / "model_osdi_deep_ac.txt", required=("v(rf_in)", "v(mix)"))
    assert np.allclose(response["v(mix)"] / response["v(rf_in)"], fit.gain(params, freq, load, deep), rtol=1e-3)
    for name, code in (("model_osdi_supply.txt", params["code"]), ("model_osdi_deep_supply.txt", deep)):
        _, supply = rf.read_wrdata(deck.folder / name, required=("supply_a",))
        assert supply["supply_a"][0] == pytest.approx(fit.code_law(params, code)[0], rel=1e-6)
    assert fit.code_law(params, params["code"])[2] < 0.9
    assert fit.code_law(params, deep)[2] < 0.5


# OUTPUT, CODE AND NOISE
def test_output_recovers_known_network():
    found = fit.fit_output(FREQ, fit.output_impedance(FITTED, FREQ), FITTED["co"])
    assert found["rout"] == pytest.approx(FITTED["rout"], rel=1e-5)
    assert found["cout"] == pytest.approx(FITTED["cout"], rel=1e-4)


def test_output_with_negative_resistance_fails():
    zout = -fit.output_impedance(CARD, FREQ).conjugate()
    with pytest.raises(fit.FitError, match="no positive resistance"):
        fit.fit_output(FREQ, zout, CARD["co"])


@pytest.mark.parametrize("code", [9, 16, 24])
def test_code_law_recovered(code):
    params = dict(FITTED, code=code)
    currents = fit.code_law(params, CODES)[0]
    trimmed = dict(params, gm=fit.code_law(params, code)[1])
    found = fit.fit_code(trimmed, CODES, code_gains(params), currents, code, 150.0)
    for name in fit.CODE_LAW + ("gm",):
        assert found[name] == pytest.approx(CARD[name], rel=2e-3), name


def test_gain_falling_with_code_is_followed_by_the_knee():
    # the stack of ss_hot: the gain peaks four codes under the trim and loses 9 dB by code 31
    params = dict(FITTED, code=15, supply=1.62, core_current=4.55e-3, current_exponent=0.9,
                  gm_exponent=0.85, cascode_knee=0.70, m1_knee=0.89, knee_width=0.031,
                  pass_voltage=0.029, pass_exponent=0.41, sag_voltage=1.34)
    gains = code_gains(params)
    assert gains.argmax() < 15 and gains[15] - gains[31] > 8.0
    trimmed = dict(params, gm=fit.code_law(params, 15)[1])
    found = dict(fit.fit_code(trimmed, CODES, gains, fit.code_law(params, CODES)[0], 15, 150.0), code=15)
    assert np.abs(code_gains(found) - gains).max() < 0.01
    assert found["cascode_knee"] == pytest.approx(0.70, abs=0.01)


def test_code_fit_without_the_trimmed_code_fails():
    gains, currents = code_gains(CARD), fit.code_law(CARD, CODES)[0]
    with pytest.raises(fit.FitError, match="trimmed code"):
        fit.fit_code(CARD, CODES[CODES != 16], gains[CODES != 16], currents[CODES != 16], 16, 150.0)
    with pytest.raises(fit.FitError, match="one gain and one current"):
        fit.fit_code(CARD, CODES, gains, currents[:-1], 16, 150.0)
    with pytest.raises(fit.FitError, match="supply"):
        fit.fit_code({key: value for key, value in CARD.items() if key != "supply"}, CODES, gains, currents,
                     16, 150.0)


@pytest.mark.parametrize("voltage, current", [(0.4e-9, 5e-12), (0.8e-9, 1e-12), (0.1e-9, 9e-12)])
def test_noise_sources_recovered(voltage, current):
    params = dict(CARD, noise_voltage=voltage, noise_current=current)
    data = synthetic_data(params)
    found = fit.fit_noise(params, data["noise_freq"], data["noise_factor"], data["mixer_factor"],
                          params["code"], TEMPERATURE)
    assert found["noise_voltage"] == pytest.approx(voltage, rel=1e-4)
    assert found["noise_current"] == pytest.approx(current, rel=1e-4)


def test_noise_factor_below_one_fails():
    data = synthetic_data(CARD)
    with pytest.raises(fit.FitError, match="below 1"):
        fit.fit_noise(CARD, data["noise_freq"], np.full(19, 0.9), data["mixer_factor"], 20, TEMPERATURE)


# COMPRESSION LAW
@pytest.mark.parametrize("drive", [0.05, 0.1, 0.3])
def test_tanh_gain_follows_its_series(drive):
    # tanh x = x - x^3/3 + 2x^5/15 - 17x^7/315, whose fundamental gives 1 - x^2/4 + x^4/12 - 17x^6/576
    series = 1 - drive**2 / 4 + drive**4 / 12 - 17 * drive**6 / 576
    assert fit.tanh_gain(drive)[0] == pytest.approx(series, abs=2e-6)


def test_tanh_p1db_drive_against_quadrature():
    def gain(x):
        value, _ = quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, math.pi)
        return 2 * value / (math.pi * x)

    expected = brentq(lambda x: 20 * math.log10(gain(x)) + 1, 0.1, 3.0, xtol=1e-12)
    assert fit.tanh_p1db_drive() == pytest.approx(expected, rel=1e-6)
    assert 0.65 < expected < 0.75


def test_compression_recovers_vlim():
    params = dict(CARD, vlim=0.3)
    p1db = brentq(lambda power: fit.compression_db(params, 20, [power])[0] + 1.0, -40, 0, xtol=1e-12)
    assert fit.fit_compression(params, 20, p1db) == pytest.approx(0.3, rel=1e-6)
    assert fit.fit_compression(params, 20, p1db + 20 * math.log10(2)) == pytest.approx(0.6, rel=1e-9)


# WHOLE FIT, CARD AND BENCH INPUTS
def test_whole_fit_recovers_its_own_model():
    params = dict(FITTED, code=16)
    found = fit.fit(synthetic_data(params), fit.FIXED)
    assert fit.coil_resistance(params["l1"]) == pytest.approx(params["r1"], rel=1e-3)
    for name in fit.FRONT_END + fit.CODE_LAW + ("g2", "rout", "cout", "noise_voltage", "noise_current"):
        assert found[name] == pytest.approx(params[name], rel=2e-3), name
    assert found["code"] == 16


def test_fit_with_missing_data_fails():
    data = synthetic_data(dict(CARD, code=16))
    del data["zout"]
    with pytest.raises(fit.FitError, match="zout"):
        fit.fit(data)
    with pytest.raises(fit.FitError, match="trim code"):
        fit.fit(dict(synthetic_data(dict(CARD, code=16)), code=16.5))


def test_card_round_trip_and_garbled_card(tmp_path):
    params = fit.fit(synthetic_data(dict(FITTED, code=16)))
    fit.write_card(params, tmp_path / "lna_fit.mod")
    # the supply is the voltage on the vdd pin, not a parameter of the card
    card = {name: value for name, value in params.items() if name != "supply"}
    assert fit.read_card(tmp_path / "lna_fit.mod") == pytest.approx(card, rel=1e-8)
    text = (tmp_path / "lna_fit.mod").read_text()
    (tmp_path / "garbled.mod").write_text(text.replace("+ rout=", "+ rout=abc"))
    with pytest.raises(fit.FitError, match="rout"):
        fit.read_card(tmp_path / "garbled.mod")
    (tmp_path / "unknown.mod").write_text(text + "+ gm_slope=0.3\n")
    with pytest.raises(fit.FitError, match="unknown parameter gm_slope"):
        fit.read_card(tmp_path / "unknown.mod")
    (tmp_path / "twice.mod").write_text(text + "+ rout=50\n")
    with pytest.raises(fit.FitError, match="rout given twice"):
        fit.read_card(tmp_path / "twice.mod")
    with pytest.raises(fit.FitError, match="cannot be read"):
        fit.read_card(tmp_path / "missing.mod")


def test_bench_inputs_missing_or_garbled(tmp_path):
    with pytest.raises(bench.BenchError, match="codes"):
        bench.printed_code("trim search: code4 kept\n")
    sweep = "".join(f"model code = {code}\ncode_gain_db = 17.5\ncode_core_a = 4e-3\n" for code in range(32))
    with pytest.raises(bench.BenchError, match="ended at code 31, not at the trimmed 16"):
        bench.transistor_data(tmp_path, "code = 16\n", sweep)
    with pytest.raises(bench.BenchError, match="no gain or core current at code 16"):
        bench.transistor_data(tmp_path, "code = 16\n", sweep + "model code = 16\ncode_gain_db = 17.5\n")
    sweep += "model code = 16\ncode_gain_db = 17.5\ncode_core_a = 4e-3\n"
    with pytest.raises(rf.MeasurementError, match="no such file"):
        bench.transistor_data(tmp_path, "code = 16\n", sweep)
    (tmp_path / "model_match.txt").write_text(
        " frequency v(rf_in) v(rf_in) v(res2) v(res2) v(xdut.out1) v(xdut.out1) v(mix) v(mix)\n"
        " 2.0e9 0.3 0.1 0.2 0.1 1.0 x 2.0 0.5\n")
    with pytest.raises(rf.MeasurementError, match="not a number"):
        bench.transistor_data(tmp_path, "code = 16\n", sweep)


def test_step_source_and_windows_agree():
    windows = bench.step_windows()
    assert [power for _, _, power in windows] == list(bench.POWERS_DBM)
    assert windows[-1][1] == pytest.approx(len(bench.POWERS_DBM) * bench.STEP_S)
    assert "tran 2p 48n" in (ROOT / "benches/model_compression.sp").read_text()
    assert "tran 2p 48n" in (ROOT / "benches/model_response.sp").read_text()
    assert f"{rf.emf_amplitude(-14):.5f}" in bench.step_source()
