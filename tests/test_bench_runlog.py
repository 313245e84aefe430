import pytest

from benches.runlog import held_temperature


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
