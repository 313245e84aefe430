import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

import rf
from benches import ac_post, figures, held_post, noise_post, p1db_post, steps
from rf import MeasurementError

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


def printed(capsys):
    """Figures printed as name = number, in order."""
    matches = [FIGURE.match(line) for line in capsys.readouterr().out.splitlines()]
    return [(match.group(1), float(match.group(2))) for match in matches if match]


def write_wrdata(path, scale_name, scale, vectors):
    """A wrdata file as ngspice writes it with wr_vecnames and wr_singlescale."""
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        values = np.asarray(values)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        columns += parts
    header = " ".join(f"{name:<20}" for name in names)
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments=" ")
    return path


def variant(tmp_path, name, **params):
    """A copy of a deck in tests/cases with some .param values changed; run_deck takes its absolute path."""
    text = (CASES / name).read_text()
    for param, value in params.items():
        text, count = re.subn(rf"(?mi)^\.param\s+{param}\s*=.*$", f".param {param}={value}", text)
        assert count == 1, f"no .param {param} in {name}"
    path = tmp_path / f"variant_{name}"
    path.write_text(text)
    return str(path)


# SPECIFICATION NUMBERS

def test_band_limits_match_the_specification():
    assert figures.BAND == (2.2e9, 2.7e9)
    assert figures.CENTRE == 2.45e9
    assert figures.SOURCE_OHM == 50.0
    assert ac_post.MU_BAND == (0.1e9, 10e9)
    assert steps.FREQUENCY == 2.45e9


# MATCH

def rc_input(values, freq, rsource=50.0):
    """Input impedance, S11 against rsource and gain to mix of the match_rc network."""
    shunt = 1 / (1 / values["rload"] + 2j * np.pi * freq * values["cshunt"])
    impedance = values["rseries"] + shunt
    return (impedance - rsource) / (impedance + rsource), shunt / impedance


def hand_match(values, rsource=50.0, gain_sign=1):
    band = np.linspace(2.2e9, 2.7e9, 51)
    s11, _ = rc_input(values, band, rsource)
    gain = [gain_sign * 20 * np.log10(abs(rc_input(values, f, rsource)[1])) for f in (2.45e9, 2.2e9, 2.7e9)]
    return {"s11_db": 20 * np.log10(np.max(np.abs(s11))), "gain_db": gain[0], "gain_edge_db": min(gain[1:])}


def assert_match(found, expected):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.05), name


def test_match_of_rc_two_port(run_deck):
    folder, values = run_deck("match_rc.sp")
    assert_match(figures.match_figures(folder / "ac_match.txt"), hand_match(values))


def test_match_with_a_100_ohm_source_fails(run_deck, tmp_path):
    folder, values = run_deck(variant(tmp_path, "match_rc.sp", rsource=100))
    with pytest.raises(AssertionError, match="s11_db"):
        assert_match(figures.match_figures(folder / "ac_match.txt"), hand_match(values, rsource=50.0))


def test_match_against_a_swapped_gain_sign_fails(run_deck):
    folder, values = run_deck("match_rc.sp")
    with pytest.raises(AssertionError, match="gain_db"):
        assert_match(figures.match_figures(folder / "ac_match.txt"), hand_match(values, gain_sign=-1))


def test_match_of_rc_one_port(run_deck):
    folder, values = run_deck("match_one_port.sp")
    band = np.linspace(2.2e9, 2.7e9, 51)
    impedance = 1 / (1 / values["rload"] + 2j * np.pi * band * values["cload"])
    s11 = (impedance - 50) / (impedance + 50)
    expected = {"s11_db": 20 * np.log10(np.max(np.abs(s11))), "gain_db": 0.0, "gain_edge_db": 0.0}
    assert_match(figures.match_figures(folder / "ac_match.txt"), expected)

    s11_100 = (impedance - 100) / (impedance + 100)
    with pytest.raises(AssertionError):
        assert_match(figures.match_figures(folder / "ac_match.txt"),
                     dict(expected, s11_db=20 * np.log10(np.max(np.abs(s11_100)))))


# STABILITY

def hand_min_mu(values, z0=50.0):
    freq = np.linspace(0.1e9, 10e9, 991)
    series = values["rseries"]
    shunt = 1 / values["rload"] + 2j * np.pi * freq * values["cshunt"]
    a, b, c, d = 1 + series * shunt, series, shunt, 1.0
    total = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / total
    s22 = (-a + b / z0 - c * z0 + d) / total
    s21 = s12 = 2 / total
    delta = s11 * s22 - s12 * s21
    return np.min((1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21)))


def test_mu_of_rc_two_port(run_deck):
    folder, values = run_deck("match_rc.sp")
    found = ac_post.min_mu(folder / "ac_forward.txt", folder / "ac_reverse.txt")
    assert found == pytest.approx(hand_min_mu(values), rel=1e-3)
    assert found != pytest.approx(hand_min_mu(values, z0=100.0), rel=1e-2)


def test_ac_post_prints_its_figures(run_deck, capsys):
    folder, values = run_deck("match_rc.sp")
    ac_post.main(folder)
    found = printed(capsys)
    assert [name for name, _ in found] == ["s11_db", "gain_db", "gain_edge_db", "mu_min"]
    assert found[-1][1] == pytest.approx(hand_min_mu(values), abs=1e-4)


# WORST OF THE BAND

def match_file(path, s11_edges, gain_edges_db):
    freq = np.linspace(2.0e9, 3.0e9, 101)
    s11 = np.full(freq.size, 0.1 + 0j)
    gain = np.full(freq.size, 10.0 + 0j)
    at = {round(f / 1e7): index for index, f in enumerate(freq)}
    for f in (219, 271):
        s11[at[f]] = 0.9  # outside the band
    for f in (221, 269):
        gain[at[f]] = 1.0  # inside the band, not an edge
    for f, s11_db, gain_db in zip((220, 270), s11_edges, gain_edges_db):
        s11[at[f]] = 10 ** (s11_db / 20)
        gain[at[f]] = 10 ** (gain_db / 20)
    pad = (1 + s11) / 2
    return write_wrdata(path, "frequency", freq, {"v(rf_in)": pad, "v(mix)": gain * pad})


@pytest.mark.parametrize("s11_edges, gain_edges_db", [((-9, -12), (12, 15)), ((-12, -9), (15, 12))])
def test_match_takes_the_worst_edge(tmp_path, s11_edges, gain_edges_db):
    found = figures.match_figures(match_file(tmp_path / "ac_match.txt", s11_edges, gain_edges_db))
    assert found["s11_db"] == pytest.approx(-9.0, abs=1e-6)
    assert found["gain_edge_db"] == pytest.approx(12.0, abs=1e-6)
    assert found["gain_db"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("edges", [(1.2, 1.5), (1.5, 1.2)])
def test_mu_takes_the_worst_edge(tmp_path, edges):
    freq = np.arange(1, 241) * 0.05e9
    mu = np.full(freq.size, 4.0)
    mu[[0, 200]] = 0.5  # outside the band
    mu[[1, 199]] = edges
    through = np.sqrt(1 / mu) + 0j
    half = np.full(freq.size, 0.5 + 0j)
    forward = write_wrdata(tmp_path / "forward.txt", "frequency", freq, {"v(rf_in)": half, "v(mix)": through / 2})
    reverse = write_wrdata(tmp_path / "reverse.txt", "frequency", freq, {"v(rf_in)": through / 2, "v(mix)": half})
    assert ac_post.min_mu(forward, reverse) == pytest.approx(1.2, rel=1e-9)


# NOISE

def test_nf_of_attenuator_equals_its_loss(run_deck):
    folder, values = run_deck("pi_attenuator_noise_bench.sp")
    freq, vectors = figures.read_noise(folder / "noise.txt")
    assert figures.noise_figure_db(freq, vectors) == pytest.approx(values["loss_db"], abs=0.02)


def test_nf_without_the_source_correction_fails(run_deck):
    folder, values = run_deck("pi_attenuator_noise_bench.sp")
    freq, vectors = figures.read_noise(folder / "noise.txt")
    uncorrected = figures.noise_figure_db(freq, vectors, noiseless_source=False)
    assert abs(uncorrected - values["loss_db"]) > 1.0


def test_nf_with_a_100_ohm_source_fails(run_deck, monkeypatch):
    folder, values = run_deck("pi_attenuator_noise_bench.sp")
    monkeypatch.setattr(figures, "SOURCE_OHM", 100.0)
    freq, vectors = figures.read_noise(folder / "noise.txt")
    assert abs(figures.noise_figure_db(freq, vectors) - values["loss_db"]) > 1.0


def test_nf_at_a_frequency_other_than_the_centre(tmp_path):
    # F - 1 of 1, 3 and 0.5 at the three points; the source's own 290 K adds the 1
    freq = np.array([2.2e9, 2.45e9, 2.7e9])
    added = np.array([1.0, 3.0, 0.5]) * 4 * rf.BOLTZMANN * rf.T0 * figures.SOURCE_OHM
    path = write_wrdata(tmp_path / "noise.txt", "frequency", freq,
                        {"inoise_spectrum": np.sqrt(added), "onoise_spectrum": np.sqrt(added)})
    freq, vectors = figures.read_noise(path)
    assert figures.noise_figure_db(freq, vectors) == pytest.approx(10 * np.log10(4.0), abs=1e-9)
    assert figures.noise_figure_db(freq, vectors, f0=2.2e9) == pytest.approx(10 * np.log10(2.0), abs=1e-9)
    assert figures.noise_figure_db(freq, vectors, f0=2.7e9) == pytest.approx(10 * np.log10(1.5), abs=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        figures.noise_figure_db(freq, vectors, f0=3.0e9)


def test_noise_post_prints_nf_and_contributors(run_deck, capsys):
    folder, values = run_deck("pi_attenuator_noise_bench.sp")
    # a sign-off run folder holds the deck that ran as run.sp
    shutil.copy(CASES / "pi_attenuator_noise_bench.sp", folder / "run.sp")
    noise_post.main(folder)
    out = capsys.readouterr().out
    assert re.search(r"(?m)^nf_db = 6\.000$", out)
    assert set(re.findall(r"(?m)^(rs\w+)\s+1\s+[0-9.]+ %", out)) == {"rse", "rsh1", "rsh2"}


# COMPRESSION

GAIN = 10.0
LIMIT_V = 0.5


def tanh_run(path):
    """Pad and mix of an amplifier of voltage gain GAIN that limits as LIMIT_V tanh, driven by the step fixture."""
    time = np.arange(0, len(steps.POWERS_DBM) * steps.STEP_S + 1e-15, 4e-12)
    pad = steps.envelope(time) * np.sin(2 * np.pi * steps.FREQUENCY * time) / 2
    mix = LIMIT_V * np.tanh(GAIN * pad / LIMIT_V)
    return write_wrdata(path, "time", time,
                        {"v(rf_in)": pad, "v(xdut.g1)": 0.6 + pad, "v(xdut.out1)": 0.9 - 2 * pad, "v(mix)": mix})


def tanh_p1db_dbm():
    """1 dB point of the tanh limiter against the lowest step, from its describing function."""
    def gain(power):
        a = GAIN * rf.emf_amplitude(power) / 2 / LIMIT_V
        return quad(lambda theta: np.tanh(a * np.sin(theta)) * np.sin(theta), 0, 2 * np.pi, limit=200)[0] / a

    reference = gain(steps.POWERS_DBM[0])
    return brentq(lambda power: gain(power) / reference - 10 ** (-1 / 20), -40, 0, xtol=1e-6)


def test_p1db_of_a_tanh_limiter(tmp_path):
    ip1db, swings = p1db_post.compression_figures(tanh_run(tmp_path / "p1db.txt"))
    assert ip1db == pytest.approx(tanh_p1db_dbm(), abs=0.2)
    pad_mv = 1e3 * rf.emf_amplitude(p1db_post.SWING_AT_DBM) / 2
    assert swings["g1"] == pytest.approx(pad_mv, rel=0.01)
    assert swings["out1"] == pytest.approx(2 * pad_mv, rel=0.01)


def test_p1db_with_windows_half_a_step_late_fails(tmp_path):
    path = tanh_run(tmp_path / "p1db.txt")
    late = [(start + steps.STEP_S / 2, stop + steps.STEP_S / 2, power) for start, stop, power in p1db_post.step_windows()]
    with pytest.raises(MeasurementError, match="not inside the data"):
        p1db_post.compression_figures(path, late)
    ip1db, _ = p1db_post.compression_figures(path, late[:-1])
    assert abs(ip1db - tanh_p1db_dbm()) > 1.0


def test_p1db_windows_are_the_settled_half_of_each_step():
    windows = p1db_post.step_windows()
    assert [power for _, _, power in windows] == steps.POWERS_DBM
    for index, (start, stop, _) in enumerate(windows):
        assert start == pytest.approx((index + 0.5) * steps.STEP_S)
        assert stop == pytest.approx((index + 1) * steps.STEP_S)


@pytest.mark.parametrize("deck", ["p1db.sp", "held_p1db.sp"])
def test_p1db_decks_run_past_the_last_step(deck):
    stop = re.search(r"(?m)^tran\s+\S+\s+(\d+)n\b", (BENCHES / deck).read_text())
    assert stop, f"no tran line with a stop time in ns in {deck}"
    assert float(stop.group(1)) * 1e-9 >= p1db_post.step_windows()[-1][1] * (1 - 1e-9)


def test_p1db_post_prints_its_figures(tmp_path, capsys):
    tanh_run(tmp_path / "p1db.txt")
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    p1db_post.main(tmp_path)
    assert [name for name, _ in printed(capsys)] == ["ip1db_dbm", "g1_peak_mv", "out1_peak_mv", "mix_peak_mv"]


# STEP FIXTURE

def test_step_fixture_is_generated():
    assert steps.FIXTURE.read_text() == steps.fixture_text()
    assert steps.FIXTURE.read_text().startswith("* generated by: python3 benches/steps.py")


def test_step_envelope_gives_the_listed_powers():
    middles = (np.arange(len(steps.POWERS_DBM)) + 0.5) * steps.STEP_S
    for power, amplitude in zip(steps.POWERS_DBM, steps.envelope(middles)):
        assert rf.available_power_dbm(amplitude) == pytest.approx(power, abs=0.01)


# HELD CODE

def test_held_post_prints_match_and_nf(run_deck, capsys):
    folder, _ = run_deck("match_rc.sp")
    shutil.copy(folder / "ac_match.txt", folder / "held_ac.txt")
    run_deck("pi_attenuator_noise_bench.sp")
    shutil.copy(folder / "noise.txt", folder / "held_noise.txt")
    (folder / "run.log").write_text("held at 105 C\nDoing analysis at TEMP = 105.000000 and TNOM = 27.000000\n")
    held_post.main(folder)
    assert [name for name, _ in printed(capsys)] == ["s11_db", "gain_db", "gain_edge_db", "nf_db"]


def test_held_post_fails_when_never_moved(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(SystemExit, match="never moved"):
        held_post.main(tmp_path)


# BAD INPUT

READERS = {
    "match": figures.match_figures,
    "noise": figures.read_noise,
    "mu": lambda path: ac_post.min_mu(path, path),
    "p1db": p1db_post.compression_figures,
}


@pytest.mark.parametrize("reader", READERS)
def test_missing_file_fails(tmp_path, reader):
    with pytest.raises(MeasurementError, match="no such file"):
        READERS[reader](tmp_path / "absent.txt")


@pytest.mark.parametrize("reader", READERS)
def test_garbled_file_fails(tmp_path, reader):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency v(rf_in) v(mix)\n 2.4e9 0.5 --\n")
    with pytest.raises(MeasurementError, match="not a number"):
        READERS[reader](garbled)


@pytest.mark.parametrize("reader", READERS)
def test_file_without_the_vectors_fails(tmp_path, reader):
    other = write_wrdata(tmp_path / "other.txt", "frequency", np.linspace(1e9, 3e9, 5), {"v(out)": np.ones(5)})
    with pytest.raises(MeasurementError, match="no vector"):
        READERS[reader](other)
