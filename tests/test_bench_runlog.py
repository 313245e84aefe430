import pytest

from benches.runlog import held_temperature, printed_figures
from rf import MeasurementError


def write_log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_held_temperature_read_from_the_analyses(tmp_path):
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nheld at 105 C\nDoing analysis at TEMP = 105.000000 and TNOM = 27.000000\n"
    assert held_temperature(write_log(tmp_path, log)) == 105


def test_held_temperature_cold(tmp_path):
    log = "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nheld at -40 C\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    assert held_temperature(write_log(tmp_path, log)) == -40


def test_analysis_left_at_the_trim_temperature_fails(tmp_path):
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nheld at 105 C\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(SystemExit):
        held_temperature(write_log(tmp_path, log))


def test_no_analysis_after_the_move_fails(tmp_path):
    with pytest.raises(SystemExit):
        held_temperature(write_log(tmp_path, "Doing analysis at TEMP = 27.000000\nheld at -40 C\n"))


def test_run_that_never_moved(tmp_path):
    assert held_temperature(write_log(tmp_path, "Doing analysis at TEMP = 27.000000\n")) is None


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        held_temperature(tmp_path)


# PRINTED FIGURES

TRIM_LOG = """trim search: code0 cleared, cmp at 0.00660074 V
code = 16
No. of Data Rows : 1
core_untrimmed_ma = 4.20973
core_ma = 4.20973
va_minus_vb_mv = -3.37383
cmp_v = 1.24444E-05
Note: Simulation executed from .control section
"""


def test_printed_figures_by_name():
    assert printed_figures(TRIM_LOG) == {"code": 16.0, "core_untrimmed_ma": 4.20973, "core_ma": 4.20973,
                                         "va_minus_vb_mv": -3.37383, "cmp_v": 1.24444e-05}


@pytest.mark.parametrize("line, message", [("code = 17", "printed twice"), ("vbp_v = nan", "is nan"),
                                           ("vbp_v = 0.9V", "not a number")])
def test_printed_figure_that_cannot_be_read_fails(line, message):
    with pytest.raises(MeasurementError, match=message):
        printed_figures(TRIM_LOG + line + "\n", "trim/tt/run.log")
