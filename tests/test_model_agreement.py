import re
from pathlib import Path

import pytest

from benches import model as bench
from model import fit

CASES = Path(__file__).parent / "cases"
CARD = CASES / "card_blocks_tt.mod"
MACRO = CASES / "co_10ff_macro_tt.txt"
LIMIT_DB = 1.0  # model_agreement


def macro_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found:
            raise ValueError(f"{path}: cannot read {line!r}")
        figures[found.group(1)] = float(found.group(2))
    return figures


def model_gain_db(path):
    params, load, supply = bench.read_case(path)
    return float(fit.db(fit.gain(dict(params, supply=supply), [fit.CENTRE], [load], params["code"]))[0])


def test_block_built_card_gives_the_bench_figure():
    assert model_gain_db(CARD) == pytest.approx(macro_figures(MACRO)["model_gain_db"], abs=0.05)


def test_agreement_row_fails_against_the_macro_with_co_at_10ff():
    figures = macro_figures(MACRO)
    model = model_gain_db(CARD)
    assert abs(model - figures["gain_db"]) <= LIMIT_DB
    assert abs(model - figures["co_10ff_gain_db"]) > LIMIT_DB


def test_case_without_its_command_or_load_fails(tmp_path):
    text = CARD.read_text().splitlines()
    (tmp_path / "bare.mod").write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(bench.BenchError, match="not a case written by"):
        bench.read_case(tmp_path / "bare.mod")
    (tmp_path / "no_load.mod").write_text("\n".join(text[:1] + text[2:]) + "\n")
    with pytest.raises(bench.BenchError, match="not a case written by"):
        bench.read_case(tmp_path / "no_load.mod")
