import shutil
from pathlib import Path

import pytest

from model import table
from model.fit import FitError

CASES = Path(__file__).parent / "cases"

CARDS = {"tt": CASES / "card_tt.mod", "ff_cold": CASES / "card_ff_cold.mod"}
EXPECTED = """| parameter | tt | ff_cold |
|---|---|---|
| c01 | 1.3694 pF | 1.2021 pF |
| r1 | 1.2469 kohm | 1 kohm |
| gm | 75.434 mS | 58.714 mS |
| code | 16 | 15 |
| gm_exponent | 412.57e-3 | 0 |
| noise_current | 923.93 fA/rtHz | 0 A/rtHz |
| spare | -250e-9 | 12 |"""


def copy_cards(tmp_path):
    return {corner: shutil.copy(path, tmp_path / path.name) for corner, path in CARDS.items()}


def test_known_table():
    assert table.parameter_table(CARDS) == EXPECTED


@pytest.mark.parametrize("value, unit, text", [
    (1.5e-12, "F", "1.5 pF"), (999.9996e-15, "F", "1 pF"), (20e3, "ohm", "20 kohm"), (-0.05, "V", "-50 mV"),
    (2.5e-7, "", "250e-9"), (3.0, "", "3"), (1e-21, "A", "1e-21 A"), (0.0, "S", "0 S"),
])
def test_engineering_notation(value, unit, text):
    assert table.engineering(value, unit) == text


def test_run_folder(tmp_path, capsys):
    for corner, path in CARDS.items():
        folder = tmp_path / "spec/model" / corner
        folder.mkdir(parents=True)
        shutil.copy(path, folder / "lna_blocks.mod")
    table.main([str(tmp_path), "--corner", "tt", "--corner", "ff_cold"])
    assert capsys.readouterr().out == EXPECTED + "\n"
    with pytest.raises(SystemExit, match="no model card .*ss_hot/lna_blocks.mod.*signoff sim signoff/lna.toml model"):
        table.main([str(tmp_path), "--corner", "tt", "--corner", "ss_hot"])


@pytest.mark.parametrize("old, new, message", [
    ("+ spare=12\n", "", "card_ff_cold.mod: lacks spare"),
    ("+ spare=12\n", "+ spare=12\n+ rs=3\n", "card_ff_cold.mod: has rs that tt lacks"),
])
def test_mismatched_parameter_sets_fail(tmp_path, old, new, message):
    cards = copy_cards(tmp_path)
    cards["ff_cold"].write_text(cards["ff_cold"].read_text().replace(old, new))
    with pytest.raises(FitError, match=message):
        table.parameter_table(cards)


@pytest.mark.parametrize("old, new, message", [
    ("+ gm=0.058714", "+ gm=0.0587.14", "cannot read '\\+ gm=0.0587.14'"),
    ("+ gm=0.058714", "+ gm 0.058714", "cannot read"),
    ("+ gm=0.058714", "+ gm=nan", "gm is nan"),
    ("+ code=15", "+ code=15\n+ code=16", "code given twice"),
    (".model lna_fit lna", "* fitted card", "not a model card"),
])
def test_garbled_card_fails(tmp_path, old, new, message):
    cards = copy_cards(tmp_path)
    text = cards["ff_cold"].read_text()
    assert old in text
    cards["ff_cold"].write_text(text.replace(old, new))
    with pytest.raises(FitError, match=message):
        table.parameter_table(cards)
