import math

import numpy as np
import pytest

from benches.power_post import (burst_gains, cell_counts, cell_leakage_nw, controller_leakage_ua, dc_step,
                                nearest_library, quiet_mask, read_figures, wake_time)
from rf.errors import MeasurementError

FREQUENCY = 2.45e9
FIRST, PERIOD, LENGTH, READ = 1e-6, 100e-9, 4.5e-9, 2e-9


def starts(count):
    return FIRST + np.arange(count) * PERIOD


def bursts(gains_db, pad_amplitude=0.01):
    """Pad and mix with a tone in each burst, the mix gain of burst k being gains_db[k]."""
    time = np.arange(0.0, FIRST + len(gains_db) * PERIOD, 10e-12)
    pad = np.zeros(time.size)
    mix = np.zeros(time.size)
    for index, gain in enumerate(gains_db):
        start = FIRST + index * PERIOD
        inside = (time >= start) & (time < start + LENGTH + 0.5e-9)  # the deck's falling edge
        tone = pad_amplitude * np.sin(2 * np.pi * FREQUENCY * time[inside])
        pad[inside] = tone
        mix[inside] = 10 ** (gain / 20) * tone + 0.5
    return time, pad, mix


def test_burst_gains_known_answer():
    known = [10.0, 14.0, 17.0, 18.0]
    time, pad, mix = bursts(known)
    times, gains = burst_gains(time, pad, mix, starts(len(known)), LENGTH, READ)
    assert gains == pytest.approx(known, abs=0.02)
    assert times[0] == pytest.approx(FIRST + LENGTH)


def test_burst_gains_sign_follows_the_ports():
    time, pad, mix = bursts([12.0, 12.0])
    _, gains = burst_gains(time, mix - 0.5, pad, starts(2), LENGTH, READ)
    assert gains == pytest.approx([-12.0, -12.0], abs=0.02)


def test_burst_without_tone_fails():
    time, pad, mix = bursts([12.0, 12.0])
    with pytest.raises(MeasurementError):
        burst_gains(time, np.zeros(time.size), mix, starts(2), LENGTH, READ)


def wake_reads(start_db, settled_db=18.0, tau=300e-9):
    """Reads every 100 ns for 1.6 us and every 400 ns from 2 to 3.2 us after en rises at 1 us, as in the bench."""
    times = 1e-6 + np.concatenate((np.arange(16) * 100e-9, 2e-6 + np.arange(4) * 400e-9))
    gains = settled_db + (start_db - settled_db) * np.exp(-(times - 1e-6) / tau)
    return times, gains


@pytest.mark.parametrize("start_db", [8.0, 28.0])
def test_wake_time_from_below_and_above(start_db):
    times, gains = wake_reads(start_db)
    wake, settled = wake_time(times, gains, 1e-6)
    exact = 300e-9 * math.log(10.0 / 0.5)
    assert settled == pytest.approx(18.0, abs=1e-3)
    assert exact <= wake < exact + 100e-9


def test_wake_time_takes_the_last_excursion():
    times, gains = wake_reads(8.0)
    gains[12] += 1.0
    wake, _ = wake_time(times, gains, 1e-6)
    assert wake == pytest.approx(times[13] - 1e-6)


def test_wake_time_already_settled():
    times, gains = wake_reads(18.2)
    assert wake_time(times, gains, 0.9e-6)[0] == pytest.approx(times[0] - 0.9e-6)


def test_wake_time_fails_while_still_moving():
    times, gains = wake_reads(8.0, tau=1e-6)
    with pytest.raises(MeasurementError):
        wake_time(times, gains, 1e-6)


def test_wake_time_fails_on_too_few_reads():
    with pytest.raises(MeasurementError):
        wake_time([1e-6, 2e-6], [18.0, 18.0], 0.0)


def test_burst_missing_at_the_pad_fails():
    time, pad, mix = bursts([12.0, 12.0, 12.0])
    pad[(time > FIRST + PERIOD) & (time < FIRST + 2 * PERIOD)] = 0.0
    with pytest.raises(MeasurementError):
        burst_gains(time, pad, mix, starts(3), LENGTH, READ)


def test_burst_with_the_pad_at_a_third_is_read():
    time, pad, mix = bursts([12.0, 12.0, 12.0])
    second = (time > FIRST + PERIOD) & (time < FIRST + 2 * PERIOD)
    pad[second] /= 3.0
    _, gains = burst_gains(time, pad, mix, starts(3), LENGTH, READ)
    assert gains[1] == pytest.approx(12.0 + 20 * np.log10(3.0), abs=0.02)


def test_burst_starts_that_overlap_fail():
    time, pad, mix = bursts([12.0, 12.0])
    with pytest.raises(MeasurementError):
        burst_gains(time, pad, mix, [FIRST, FIRST + 1e-9], LENGTH, READ)


def test_quiet_mask_leaves_out_bursts():
    time = np.array([0.5e-6, FIRST + 1e-9, FIRST + 6e-9, FIRST + 8e-9, FIRST + PERIOD + 3e-9])
    assert list(quiet_mask(time, starts(2), LENGTH)) == [True, False, False, True, False]


def step(volts_first, volts_second):
    time = np.linspace(0.0, 4e-6, 4001)
    volts = np.full(time.size, 0.5)
    volts[(time >= 1e-6) & (time < 2e-6)] += volts_first
    volts[time >= 2e-6] += volts_second * np.exp(-(time[time >= 2e-6] - 2e-6) / 200e-9)
    return time, volts


@pytest.mark.parametrize("first, second, expected", [(-0.04, 0.02, -0.04), (0.02, -0.04, -0.04),
                                                     (0.04, -0.02, 0.04), (-0.02, 0.04, 0.04)])
def test_dc_step_largest_signed_either_order(first, second, expected):
    time, volts = step(first, second)
    assert dc_step(time, volts, 1e-6, 2.5e-6) == pytest.approx(expected, abs=1e-6)


def test_dc_step_without_points_before_the_edge_fails():
    time, volts = step(0.04, 0.0)
    with pytest.raises(MeasurementError):
        dc_step(time, volts, 0.0, 1e-6)


LIBERTY = """library (test) {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        cell_leakage_power : 0.002;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 0.010;
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.75;
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        cell_leakage_power : 0.5;
    }
}
"""


def test_leakage_known_answer():
    counts = {"sky130_fd_sc_hd__inv_1": 10, "sky130_fd_sc_hd__dfrtp_1": 20}
    # 0.22 nW at 2 V is 0.11 nA
    assert controller_leakage_ua(counts, LIBERTY, 2.0) == pytest.approx(0.11e-3)


def test_leakage_unit_is_read():
    counts = {"sky130_fd_sc_hd__inv_1": 1}
    micro = LIBERTY.replace('"1nW"', '"1uW"')
    assert controller_leakage_ua(counts, micro, 1.0) == pytest.approx(1000 * controller_leakage_ua(counts, LIBERTY, 1.0))


def test_leakage_of_a_cell_is_not_taken_from_the_next():
    with pytest.raises(MeasurementError):
        cell_leakage_nw(LIBERTY, ["sky130_fd_sc_hd__conb_1"])


@pytest.mark.parametrize("text", [LIBERTY.replace('leakage_power_unit : "1nW";', ""), "garbled"])
def test_leakage_without_unit_fails(text):
    with pytest.raises(MeasurementError):
        controller_leakage_ua({"sky130_fd_sc_hd__inv_1": 1}, text, 1.8)


def test_leakage_of_a_missing_cell_fails():
    with pytest.raises(MeasurementError):
        controller_leakage_ua({"sky130_fd_sc_hd__nand2_1": 1}, LIBERTY, 1.8)


def test_leakage_of_no_cells_fails():
    with pytest.raises(MeasurementError):
        controller_leakage_ua({}, LIBERTY, 1.8)


@pytest.fixture
def libraries(tmp_path):
    for name in ("ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v95", "ss_100C_1v60", "ss_n40C_1v60",
                 "tt_025C_1v80", "tt_100C_1v80"):
        (tmp_path / f"sky130_fd_sc_hd__{name}.lib").write_text("")
    (tmp_path / "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib").write_text("")
    return tmp_path


@pytest.mark.parametrize("process, temp, vdd, expected", [
    ("ff", 105, 1.62, "ff_100C_1v65"), ("ff", 105, 1.98, "ff_100C_1v95"), ("ff", -40, 1.98, "ff_n40C_1v95"),
    ("ss", 105, 1.62, "ss_100C_1v60"), ("ss", -40, 1.62, "ss_n40C_1v60"), ("tt", 27, 1.8, "tt_025C_1v80")])
def test_nearest_library(libraries, process, temp, vdd, expected):
    path, lib_vdd = nearest_library(process, temp, vdd, libraries)
    assert path.name == f"sky130_fd_sc_hd__{expected}.lib"
    assert lib_vdd == pytest.approx(float(expected[-4] + "." + expected[-2:]))


def test_nearest_library_of_a_missing_process_fails(libraries):
    with pytest.raises(MeasurementError):
        nearest_library("sf", 27, 1.8, libraries)


def test_cell_counts_and_unmapped_cells():
    netlist = {"modules": {"sar_trim": {"cells": {
        "a": {"type": "sky130_fd_sc_hd__inv_1"}, "b": {"type": "sky130_fd_sc_hd__inv_1"},
        "c": {"type": "sky130_fd_sc_hd__dfrtp_1"}}}}}
    assert cell_counts(netlist) == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__dfrtp_1": 1}
    netlist["modules"]["sar_trim"]["cells"]["d"] = {"type": "$_DFF_P_"}
    with pytest.raises(MeasurementError):
        cell_counts(netlist)


def test_figures_read_from_the_log():
    log = "core_off_ua = 0.25\ncore_off_drift_ua = 0.001\nibias_off_mv = 0.0\nnoise\n"
    assert read_figures(log)["core_off_ua"] == 0.25
    with pytest.raises(MeasurementError):
        read_figures(log.replace("core_off_ua", "core_on_ua"))


def test_burst_vertices_cover_every_burst():
    from benches import power_bursts, power_post
    points = power_bursts.vertices()
    times = [time for time, _ in points]
    assert times == sorted(times)
    for start in power_post.BURST_STARTS_S:
        top = [level for time, level in points if start + 0.5e-9 - 1e-15 <= time <= start + 4.5e-9 + 1e-15]
        assert len(top) == 41 and set(top) == {1.0}
    assert sum(1 for _, level in points if level == 1.0) == 41 * len(power_post.BURST_STARTS_S)


def test_burst_fixture_is_what_its_generator_writes(tmp_path):
    from benches import power_bursts
    power_bursts.write(tmp_path / "bursts.inc")
    assert (tmp_path / "bursts.inc").read_text() == power_bursts.FIXTURE.read_text()
