import numpy as np
import pytest

from benches.system import controller_code

SUPPLY = 1.8


def pins(code, done_from):
    time = np.linspace(0, 5e-6, 501)
    vectors = {"v(trim_done)": SUPPLY * (time >= done_from)}
    for bit in range(5):
        vectors[f"v(trim_code{bit})"] = np.full(time.size, SUPPLY * ((code >> bit) & 1))
    return time, vectors


@pytest.mark.parametrize("code", [0, 1, 13, 16, 30, 31])
def test_code_read_from_the_pins(code):
    assert controller_code(*pins(code, 4.8e-6), SUPPLY) == code


def test_done_that_never_rises_fails():
    with pytest.raises(SystemExit):
        controller_code(*pins(13, 1.0), SUPPLY)


def test_done_high_before_the_start_fails():
    with pytest.raises(SystemExit):
        controller_code(*pins(13, 0.0), SUPPLY)


def test_missing_pin_fails():
    time, vectors = pins(13, 4.8e-6)
    del vectors["v(trim_code3)"]
    with pytest.raises(KeyError):
        controller_code(time, vectors, SUPPLY)
