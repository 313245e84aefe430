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

# the card of tests/cases/model_osdi.sp
CARD = dict(fit.FIXED, cin=160e-15, c01=1.3e-12, c1=0.41e-12, r1=1247.0, c12=0.57e-12, c2=0.76e-12,
            r2=730.0, cgs=0.73e-12, gm=67e-3, code=20, gm_exponent=0.6, cl=0.63e-12, g2=26e-3,
            vlim=0.25, rout=59.0, cout=0.22e-12, noise_voltage=0.4e-9, noise_current=5e-12)
FREQ = np.linspace(2.0e9, 2.9e9, 46)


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
    codes = [code - 4, code + 4, code]
    return {"freq": FREQ, "nodes": nodes_of(params, FREQ, code), "load": load,
            "output_freq": FREQ, "zout": fit.output_impedance(params, FREQ), "code": code,
            "codes": codes, "code_gains_db": [fit.db(fit.gain(params, [fit.CENTRE], [150.0], c))[0]
                                              for c in codes],
            "noise_freq": noise_freq,
            "noise_factor": fit.noise_factor(params, noise_freq, mixer, code, TEMPERATURE),
            "mixer_factor": mixer, "temperature": TEMPERATURE, "ip1db_dbm": -20.0}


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


# OUTPUT, CODE AND NOISE
def test_output_recovers_known_network():
    found = fit.fit_output(FREQ, fit.output_impedance(CARD, FREQ), CARD["co"])
    assert found["rout"] == pytest.approx(CARD["rout"], rel=1e-5)
    assert found["cout"] == pytest.approx(CARD["cout"], rel=1e-4)


def test_output_with_negative_resistance_fails():
    zout = -fit.output_impedance(CARD, FREQ).conjugate()
    with pytest.raises(fit.FitError, match="no positive resistance"):
        fit.fit_output(FREQ, zout, CARD["co"])


@pytest.mark.parametrize("code", [9, 16, 24])
def test_code_exponent_recovered(code):
    params = dict(CARD, code=code)
    data = synthetic_data(params)
    trimmed = dict(params, gm=fit.gm_at_code(params, code), gm_exponent=0.0)
    found = fit.fit_code(trimmed, data["codes"], data["code_gains_db"], code, 150.0)
    assert found["gm_exponent"] == pytest.approx(0.6, abs=1e-4)
    assert found["gm"] == pytest.approx(CARD["gm"], rel=1e-4)


def test_gain_falling_with_code_stops_the_exponent_at_zero():
    params = dict(CARD, code=16)
    data = synthetic_data(params)
    trimmed = dict(params, gm=fit.gm_at_code(params, 16), gm_exponent=0.0)
    low, high, middle = data["code_gains_db"]
    found = fit.fit_code(trimmed, data["codes"], [high, low, middle], 16, 150.0)
    assert found["gm_exponent"] == pytest.approx(0.0, abs=1e-6)
    assert found["gm"] == pytest.approx(trimmed["gm"], rel=1e-6)


def test_code_fit_without_the_trimmed_code_fails():
    with pytest.raises(fit.FitError, match="trimmed code"):
        fit.fit_code(CARD, [12, 20], [18.0, 19.0], 16, 150.0)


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


def test_refine_vlim_converges_with_a_flatter_law():
    def measure(params):
        return -20.0 + 0.6 * 20 * math.log10(params["vlim"] / 0.3)

    found = fit.refine_vlim(dict(CARD, vlim=0.2), measure, -20.0)
    assert measure(found) == pytest.approx(-20.0, abs=0.02)
    assert found["vlim"] == pytest.approx(0.3, rel=0.01)


def test_refine_vlim_with_falling_p1db_fails():
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.refine_vlim(dict(CARD, vlim=0.2), lambda params: -20.0 - 8 * math.log(params["vlim"] / 0.3), -20.0)


# WHOLE FIT, CARD AND BENCH INPUTS
def test_whole_fit_recovers_its_own_model():
    params = dict(CARD, code=16)
    found = fit.fit(synthetic_data(params), fit.FIXED)
    assert fit.coil_resistance(params["l1"]) == pytest.approx(params["r1"], rel=1e-3)
    for name in fit.FRONT_END + ("gm_exponent", "g2", "rout", "cout", "noise_voltage", "noise_current"):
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
    params = fit.fit(synthetic_data(dict(CARD, code=16)))
    fit.write_card(params, tmp_path / "lna_fit.mod")
    assert fit.read_card(tmp_path / "lna_fit.mod") == pytest.approx(params, rel=1e-8)
    text = (tmp_path / "lna_fit.mod").read_text().replace("+ rout=", "+ rout=abc")
    (tmp_path / "garbled.mod").write_text(text)
    with pytest.raises(fit.FitError, match="rout"):
        fit.read_card(tmp_path / "garbled.mod")
    with pytest.raises(fit.FitError, match="cannot be read"):
        fit.read_card(tmp_path / "missing.mod")


def test_bench_inputs_missing_or_garbled(tmp_path):
    with pytest.raises(bench.BenchError, match="codes"):
        bench.printed_code("trim search: code4 kept\n")
    with pytest.raises(rf.MeasurementError, match="no such file"):
        bench.transistor_data(tmp_path, "code = 16\n")
    (tmp_path / "model_match.txt").write_text(
        " frequency v(rf_in) v(rf_in) v(res2) v(res2) v(xdut.out1) v(xdut.out1) v(mix) v(mix)\n"
        " 2.0e9 0.3 0.1 0.2 0.1 1.0 x 2.0 0.5\n")
    with pytest.raises(rf.MeasurementError, match="not a number"):
        bench.transistor_data(tmp_path, "code = 16\n")


def test_step_source_and_windows_agree():
    windows = bench.step_windows()
    assert [power for _, _, power in windows] == list(bench.POWERS_DBM)
    assert windows[-1][1] == pytest.approx(len(bench.POWERS_DBM) * bench.STEP_S)
    assert "tran 2p 48n" in (ROOT / "benches/model_compression.sp").read_text()
    assert "tran 2p 48n" in (ROOT / "benches/model_response.sp").read_text()
    assert f"{rf.emf_amplitude(-14):.5f}" in bench.step_source()
