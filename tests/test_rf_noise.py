import numpy as np
import pytest

from rf import (BOLTZMANN, T0, MeasurementError, format_contributors, nf_db, noise_contributors,
                noise_factor, read_wrdata)

RS = 50.0


def attenuator_values(values):
    k = 10 ** (values["loss_db"] / 20)
    return k, RS * (k + 1) / (k - 1), RS * (k * k - 1) / (2 * k)


def test_attenuator_nf_equals_loss(run_deck):
    folder, values = run_deck("pi_attenuator_noise.sp")
    freq, vectors = read_wrdata(folder / "noise.txt")
    loss_db = values["loss_db"]
    assert nf_db(freq, vectors["inoise_spectrum"], RS, 1e9) == pytest.approx(loss_db, abs=0.05)
    assert nf_db(freq, vectors["inoise_spectrum"], RS, 1e9) == pytest.approx(loss_db, abs=1e-4)


def test_noiseless_source_when_hot(run_deck):
    # with the source resistor silent, F = 1 + (L - 1) T / T0 for a passive network at T
    folder, values = run_deck("pi_attenuator_noise_hot.sp")
    freq, vectors = read_wrdata(folder / "noise.txt")
    k, _, _ = attenuator_values(values)
    expected = 1 + (k**2 - 1) * (105 + 273.15) / T0
    for f0 in (0.5e9, 1.7e9, 2.5e9):
        assert noise_factor(freq, vectors["inoise_spectrum"], RS, f0, noiseless_source=True) == \
            pytest.approx(expected, rel=1e-6)


def test_closed_form_and_power_density():
    inoise = np.sqrt(4 * BOLTZMANN * T0 * RS * np.array([2.0, 4.0]))
    freq = np.array([1e9, 3e9])
    assert noise_factor(freq, inoise, RS, 1e9) == pytest.approx(2.0, rel=1e-12)
    # interpolated in power: 3, not the square of the mean amplitude
    assert noise_factor(freq, inoise, RS, 2e9) == pytest.approx(3.0, rel=1e-12)
    assert noise_factor(freq[::-1], inoise[::-1], RS, 2e9) == pytest.approx(3.0, rel=1e-12)
    assert noise_factor(freq, inoise**2, RS, 2e9, squared=True) == pytest.approx(3.0, rel=1e-12)
    assert nf_db(freq, inoise, RS, 3e9) == pytest.approx(10 * np.log10(4.0), abs=1e-12)
    assert nf_db(freq, inoise, RS, 3e9, noiseless_source=True) == pytest.approx(10 * np.log10(5.0), abs=1e-12)


def test_nf_bad_input():
    freq = np.array([1e9, 3e9])
    inoise = np.full(2, np.sqrt(4 * BOLTZMANN * T0 * RS * 2.0))
    with pytest.raises(MeasurementError, match="outside"):
        nf_db(freq, inoise, RS, 2.45e10)
    with pytest.raises(MeasurementError, match="below 1"):
        nf_db(freq, inoise, 4 * RS, 2e9)
    with pytest.raises(MeasurementError, match="positive"):
        nf_db(freq, inoise, 0.0, 2e9)
    with pytest.raises(MeasurementError, match="NaN"):
        nf_db(freq, np.array([np.nan, 1e-9]), RS, 2e9)


# CONTRIBUTORS

def expected_shares(values):
    """Output noise power shares of the attenuator's resistors from a nodal solution."""
    _, shunt, series = attenuator_values(values)
    # nodes in, out; the source node is an AC ground and the load is silent
    admittance = np.array([[1 / RS + 1 / shunt + 1 / series, -1 / series],
                           [-1 / series, 1 / series + 1 / shunt + 1 / RS]])
    impedance = np.linalg.inv(admittance)
    to_out = {"in": impedance[1, 0], "out": impedance[1, 1], "0": 0.0}
    resistors = {"rs": ("in", "0", RS), "rsh1": ("in", "0", shunt),
                 "rse": ("in", "out", series), "rsh2": ("out", "0", shunt)}
    powers = {name: abs(to_out[a] - to_out[b]) ** 2 / r for name, (a, b, r) in resistors.items()}
    total = sum(powers.values())
    return {name: power / total for name, power in powers.items()}


def test_attenuator_contributors(run_deck):
    folder, values = run_deck("pi_attenuator_noise.sp")
    freq, vectors = read_wrdata(folder / "noise.txt")
    expected = expected_shares(values)
    ranking = noise_contributors(freq, vectors, 1e9)
    assert [item.name for item in ranking] == sorted(expected, key=expected.get, reverse=True)
    for item in ranking:
        assert item.share == pytest.approx(expected[item.name], rel=1e-6)
        assert item.density == pytest.approx(vectors["onoise_" + item.name][0], rel=1e-9)
    assert sum(item.share for item in ranking) == pytest.approx(1.0, rel=1e-9)
    assert [item.name for item in noise_contributors(freq, vectors, 1e9, count=2)] == \
        [item.name for item in ranking[:2]]

    generators = noise_contributors(freq, vectors, 1e9, generators=True)
    assert {item.name for item in generators} == {f"{name}_{kind}" for name in expected
                                                  for kind in ("thermal", "1overf")}
    assert generators[0].name == ranking[0].name + "_thermal"
    assert "share" in format_contributors(ranking) and ranking[0].name in format_contributors(ranking)


def test_contributors_of_bsim_and_subcircuit_names():
    vectors = {"onoise_spectrum": np.sqrt([25.0]), "inoise_spectrum": np.array([1.0]),
               "onoise.m.x1.m1": np.sqrt([16.0]), "onoise.m.x1.m1.id": np.sqrt([12.0]),
               "onoise.m.x1.m1.rg": np.sqrt([4.0]), "onoise.m.x1.m10": np.sqrt([0.0]),
               "onoise_r.x1.rl": np.sqrt([9.0]), "onoise_r.x1.rl_thermal": np.sqrt([9.0])}
    ranking = noise_contributors(np.array([2.45e9]), vectors, 2.45e9)
    assert [(item.name, item.share) for item in ranking] == \
        [("m.x1.m1", pytest.approx(0.64)), ("r.x1.rl", pytest.approx(0.36)), ("m.x1.m10", 0.0)]
    reordered = dict(reversed(list(vectors.items())))
    assert noise_contributors(np.array([2.45e9]), reordered, 2.45e9) == ranking


def test_contributors_bad_input():
    freq = np.array([1e9])
    with pytest.raises(MeasurementError, match="pts_per_summary"):
        noise_contributors(freq, {"onoise_spectrum": np.ones(1), "inoise_spectrum": np.ones(1)}, 1e9)
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        noise_contributors(freq, {"onoise_r1": np.ones(1)}, 1e9)
    with pytest.raises(MeasurementError, match="add up"):
        noise_contributors(freq, {"onoise_spectrum": np.ones(1), "onoise_r1": np.ones(1),
                                  "onoise_r2": np.ones(1)}, 1e9)
    with pytest.raises(MeasurementError, match="outside"):
        noise_contributors(freq, {"onoise_spectrum": np.ones(1), "onoise_r1": np.ones(1)}, 2e9)
