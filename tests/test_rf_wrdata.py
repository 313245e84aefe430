import numpy as np
import pytest

from rf import MeasurementError, read_wrdata

AC_TEXT = """ frequency       v(out)          v(out)          mag(v(out))
 1.00000000e+09  9.10169838e-01 -2.85938288e-01  9.54028216e-01
 2.00000000e+09  7.16956800e-01 -4.50477243e-01  8.46733016e-01
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# READING

def test_complex_and_real_columns(tmp_path):
    freq, vectors = read_wrdata(write(tmp_path, AC_TEXT))
    np.testing.assert_array_equal(freq, [1e9, 2e9])
    assert vectors.scale_name == "frequency"
    np.testing.assert_array_equal(vectors["v(out)"], [0.910169838 - 0.285938288j, 0.7169568 - 0.450477243j])
    assert vectors["mag(v(out))"].dtype == float
    assert vectors["V( out )"] is vectors["v(out)"]
    assert vectors["out"] is vectors["v(out)"]


def test_ngspice_transient(run_deck):
    folder, _ = run_deck("rc_tran.sp")
    time, vectors = read_wrdata(folder / "tran.txt", required=("v(out)", "v(src)"))
    assert vectors.scale_name == "time"
    assert time[0] == 0.0 and time[-1] == pytest.approx(4e-9)
    assert np.all(np.diff(time) > 0.0)
    assert vectors["v(src)"].dtype == float
    assert vectors["v(src)"].max() == pytest.approx(0.4, abs=1e-4)


def test_scale_written_again_by_all(tmp_path):
    text = (" frequency  frequency  frequency  out  out  v1#branch  v1#branch\n"
            " 1e9  1e9  0  0.5  -0.25  1e-3  2e-3\n")
    freq, vectors = read_wrdata(write(tmp_path, text))
    np.testing.assert_array_equal(freq, [1e9])
    assert set(vectors) == {"out", "v1#branch"}
    assert vectors["v(out)"][0] == 0.5 - 0.25j
    assert vectors["i(v1)"][0] == 1e-3 + 2e-3j


def test_without_singlescale(tmp_path):
    text = (" frequency  v(a)  v(a)  frequency  v(b)  v(b)\n"
            " 1e9  1  2  1e9  3  4\n"
            " 2e9  5  6  2e9  7  8\n")
    freq, vectors = read_wrdata(write(tmp_path, text))
    np.testing.assert_array_equal(vectors["v(b)"], [3 + 4j, 7 + 8j])


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(write(tmp_path, text))


def test_header_only(tmp_path):
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(write(tmp_path, " frequency  v(out)  v(out)\n"))


def test_no_header(tmp_path):
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, " 1e9  0.5  0.1\n"))


@pytest.mark.parametrize("row", [" 2e9  0.5  0.1", " 2e9  0.5  0.1  0.2  0.3"])
def test_column_count_mismatch(tmp_path, row):
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(write(tmp_path, AC_TEXT.splitlines()[0] + "\n" + row + "\n"))


@pytest.mark.parametrize("token", ["9.1O1e-01", "1.2.3", "--", "0x1p3"])
def test_garbled_number(tmp_path, token):
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(write(tmp_path, AC_TEXT.replace("9.10169838e-01", token)))


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "NaN"])
def test_not_finite(tmp_path, token):
    with pytest.raises(MeasurementError, match="is " + token):
        read_wrdata(write(tmp_path, AC_TEXT.replace("-4.50477243e-01", token)))


def test_missing_vector(tmp_path):
    path = write(tmp_path, AC_TEXT)
    with pytest.raises(MeasurementError, match="no vector 'v\\(in\\)'"):
        read_wrdata(path, required=("v(out)", "v(in)"))
    _, vectors = read_wrdata(path)
    with pytest.raises(MeasurementError, match="no vector"):
        vectors["v(mix)"]
    assert "v(mix)" not in vectors and "out" in vectors


def test_vector_written_twice(tmp_path):
    text = " time  v(a)  v(b)  v(a)\n 0  1  2  3\n"
    with pytest.raises(MeasurementError, match="twice"):
        read_wrdata(write(tmp_path, text))
