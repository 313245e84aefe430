import shutil

import numpy as np
import pytest
import skrf

import rf
from benches import touchstone
from benches.ac_post import macro_network
from benches.corners import specification_corners
from rf import MeasurementError

Z0 = 50.0
DRAWN = ["lna_match", "lna_cascode"]
RUN_SP = """* run at tt, 1.8 V, 27 C
.param coil1=2.7e-09 coil2=2.575e-09 coil_src=9e-10
Lbond_vdd vdd_board vdd 0.5n
Lbond_vss vss 0 0.5n
"""
CELLS = """* The cells of bench ac
* lna_match, extracted by Magic
.subckt lna_match rf_in res1 res2 g1 vss_rf
.ends lna_match

* lna_cascode, extracted by Magic
.subckt lna_cascode g1 src out1 vb1 vcas vdd vss_rf
.ends lna_cascode

* bias
.subckt bias vdd vss ibias vbn vbn_cmp vcas vbp
.ends bias
"""


def lpad_s(rseries, rshunt):
    """Closed-form S-parameters of a series resistor then a shunt resistor at port 2."""
    a, b, c, d = 1 + rseries / rshunt, rseries, 1 / rshunt, 1.0
    total = a + b / Z0 + c * Z0 + d
    return np.array([[(a + b / Z0 - c * Z0 - d) / total, 2 * (a * d - b * c) / total],
                     [2 / total, (-a + b / Z0 - c * Z0 + d) / total]])


def assert_lpad(network, values):
    expected = lpad_s(values["rseries"], values["rshunt"])
    np.testing.assert_allclose(network.s, np.broadcast_to(expected, network.s.shape), rtol=1e-9, atol=1e-9)


def write(network, path):
    return touchstone.write_touchstone(network, path, ["test two-port"])


def fake_run(tmp_path, folder, corner="tt", cells=CELLS):
    """A run folder that holds one corner's ac bench files, made from a deck's output."""
    target = tmp_path / "run" / "spec" / "ac" / corner
    target.mkdir(parents=True)
    for name in ("ac_forward.txt", "ac_reverse.txt"):
        shutil.copy(folder / name, target / name)
    (target / "run.sp").write_text(RUN_SP)
    (target / "run.log").write_text("trim search: code4 kept, cmp at 1.2 V\ncode = 16\n")
    (target / "cells.spice").write_text(cells)
    return tmp_path / "run"


# KNOWN TWO-PORT

def test_lpad_known_answer(run_deck, tmp_path):
    folder, values = run_deck("touchstone_lpad.sp")
    written = write(macro_network(folder / "ac_forward.txt", folder / "ac_reverse.txt"), tmp_path / "lpad.s2p")
    assert written.nports == 2 and np.all(written.z0 == Z0)
    assert written.f.size == 991 and written.f[0] == pytest.approx(0.1e9) and written.f[-1] == pytest.approx(10e9)
    # 50 ohm in series, then 50 ohm to ground
    np.testing.assert_allclose(lpad_s(50, 50), [[0.2, 0.4], [0.4, -0.2]], rtol=1e-15)
    assert_lpad(written, values)


def test_known_answer_catches_swapped_ports_and_a_factor_of_two(run_deck, tmp_path):
    folder, values = run_deck("touchstone_lpad.sp")
    freq, forward = rf.read_wrdata(folder / "ac_forward.txt")
    _, reverse = rf.read_wrdata(folder / "ac_reverse.txt")
    halved = rf.two_port_network(freq, forward["v(rf_in)"], forward["v(mix)"], reverse["v(rf_in)"],
                                 reverse["v(mix)"], emf=2.0)
    swapped = macro_network(folder / "ac_forward.txt", folder / "ac_reverse.txt").flipped()
    for name, network in (("halved", halved), ("swapped", swapped)):
        with pytest.raises(AssertionError):
            assert_lpad(write(network, tmp_path / f"{name}.s2p"), values)


def test_complex_round_trip(run_deck, tmp_path):
    folder, values = run_deck("match_rc.sp")
    network = macro_network(folder / "ac_forward.txt", folder / "ac_reverse.txt")
    written = write(network, tmp_path / "rc.s2p")
    np.testing.assert_array_equal(written.f, network.f)
    np.testing.assert_array_equal(written.s, network.s)

    # series R, then R and C to ground at port 2
    shunt = 1 / values["rload"] + 2j * np.pi * written.f * values["cshunt"]
    a, b, c, d = 1 + values["rseries"] * shunt, values["rseries"], shunt, 1.0
    total = a + b / Z0 + c * Z0 + d
    np.testing.assert_allclose(written.s[:, 0, 0], (a + b / Z0 - c * Z0 - d) / total, rtol=1e-6, atol=1e-9)
    np.testing.assert_allclose(written.s[:, 1, 0], 2 / total, rtol=1e-6, atol=1e-9)
    np.testing.assert_allclose(written.s[:, 1, 1], (-a + b / Z0 - c * Z0 + d) / total, rtol=1e-6, atol=1e-9)
    assert np.any(np.abs(written.s[:, 1, 0].imag) > 0.1)


# RUN FOLDER

def test_corner_from_a_run_folder(run_deck, tmp_path):
    folder, values = run_deck("touchstone_lpad.sp")
    run = fake_run(tmp_path, folder)
    path, check = touchstone.export_corner(run, "tt", tmp_path / "out", DRAWN)
    assert path == tmp_path / "out" / "lna_tt.s2p"
    assert touchstone.agrees(check) and check["difference"] == 0.0
    assert check["s11_file"] == pytest.approx(20 * np.log10(0.2), abs=1e-9)
    assert check["s21_file"] == pytest.approx(20 * np.log10(0.4), abs=1e-9)

    text = path.read_text()
    comments = [line for line in text.splitlines() if line.startswith("!")]
    assert "corner tt (tt, 1.8 V, 27 C), trim code 16" in comments[0]
    assert "Extracted layout" in comments[1] and "lna_match, lna_cascode" in comments[1]
    assert "Schematics of bias" in comments[1]
    assert str(run.resolve() / "spec/ac/tt") in comments[2]
    assert "port 2 is mix" in comments[3] and "50 ohm" in comments[3]
    assert "Lbond_vdd 0.5n, Lbond_vss 0.5n" in comments[4]
    assert "not the specification's gain into the mixer" in comments[5]
    assert "S11 with the mixer in place" in comments[6]
    assert "# Hz S RI R 50" in text
    assert_lpad(skrf.Network(str(path)), values)


def test_missing_files_fail_before_anything_is_written(run_deck, tmp_path, capsys):
    folder, _ = run_deck("touchstone_lpad.sp")
    run = fake_run(tmp_path, folder)
    (run / "spec/ac/tt/ac_reverse.txt").unlink()
    with pytest.raises(MeasurementError, match="no ac_reverse.txt.*signoff sim signoff/lna.toml ac --corner tt"):
        touchstone.export_corner(run, "tt", tmp_path / "out", DRAWN)
    with pytest.raises(SystemExit, match="ss_hot: no ac_forward.txt"):
        touchstone.main([str(run), "--out", str(tmp_path / "out"), "--corner", "tt", "--corner", "ss_hot"])
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name, old, new, message", [
    ("ac_forward.txt", "e-01", "e-O1", "not a number"),
    ("ac_reverse.txt", "v(mix)", "v(out)", "no vector 'v\\(mix\\)'"),
    ("run.log", "code = 16", "code = ", "no trim code"),
    ("cells.spice", "* lna_cascode, extracted by Magic", "* lna_cascode", "lna_cascode ran as schematic"),
])
def test_garbled_run_files_fail(run_deck, tmp_path, name, old, new, message):
    folder, _ = run_deck("touchstone_lpad.sp")
    run = fake_run(tmp_path, folder)
    path = run / "spec/ac/tt" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        touchstone.export_corner(run, "tt", tmp_path / "out", DRAWN)


def test_corners_and_drawn_cells_of_the_project():
    assert specification_corners() == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert {"lna_match", "lna_cascode", "lna_stage2"} <= set(touchstone.drawn_cells())
