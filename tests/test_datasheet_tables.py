import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet_tables as tables  # noqa: E402

RUN = Path(__file__).parent / "cases" / "datasheet_run"
COMPARED = (("S11 (dB)", "s11", "model_s11_edge_db"), ("gain (dB)", "gain", "model_gain_db"))


@pytest.fixture
def spec_rows():
    return tables.rows()


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


# CORNER TABLE
def test_corner_row_in_corner_order(spec_rows):
    text = tables.corner_table(spec_rows, tables.values(RUN))
    assert "| S11, worst 2.2 to 2.7 GHz (dB) | at most -8 | -19.2 | -17.2 | -15.4 | -17.0 |" in text
    assert "| gain, pad to mix, 2.45 GHz (dB) | at least 13 | 17.81 | 18.17 | 18.72 | 17.42 |" in text


def test_controller_rows_stay_out_of_the_corner_table(spec_rows):
    table = tables.values(RUN)
    assert "ss_100C_1v60" not in tables.corner_table(spec_rows, table)
    assert "| setup slack, ss_100C_1v60 (ns) | at least 0 | 9.19 |" in tables.controller_table(spec_rows, table)


def test_controller_row_without_its_figure_fails(spec_rows, tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("flow_hold_slow,")))
    with pytest.raises(tables.TableError, match="flow_hold_slow has 0 figures"):
        tables.controller_table(spec_rows, tables.values(run))


# MISMATCH
def test_samples_give_least_and_greatest_per_corner(spec_rows):
    text = tables.sample_table(spec_rows, tables.values(RUN))
    assert "| gain at 2.45 GHz (dB) | at least 13 | tt | 3 | 17.70 | 17.90 |" in text
    # greatest first at tt, least first at ss_cold
    assert "| first-stage current after trim (mA) | reported | tt | 2 | 4.10 | 4.60 |" in text
    assert "| first-stage current after trim (mA) | reported | ss_cold | 2 | 2.70 | 2.90 |" in text


# SIDE BY SIDE
def test_model_figures_stand_beside_the_extracted(tmp_path):
    text = tables.side_by_side(tables.values(RUN), None, RUN, COMPARED)
    assert "| S11 (dB) | extracted | -19.2 | -17.2 | -15.4 | -17.0 |" in text
    assert "| S11 (dB) | model | -18.6 | -16.9 | -15.6 | -15.8 |" in text
    assert "| gain (dB) | model | 17.80 | 18.16 | 18.71 | 17.41 |" in text


def test_missing_corner_of_a_compared_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/model/ss_cold/command.log").write_text("model_gain_db = 18.710\n")
    with pytest.raises(tables.TableError, match="model s11 has no figure at ss_cold"):
        tables.side_by_side(tables.values(run), None, run, COMPARED)


def test_missing_model_log_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/model/ff_cold/command.log").unlink()
    with pytest.raises(tables.TableError, match="no model bench log"):
        tables.side_by_side(tables.values(run), None, run, COMPARED)


# INPUTS
def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError, match="no values.csv"):
        tables.values(tmp_path)


def test_garbled_value_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec/values.csv"
    path.write_text(path.read_text().replace("17.81", "17.8.1"))
    with pytest.raises(tables.TableError, match="is not a number"):
        tables.values(run)


def test_values_without_header_fail(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec/values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(tables.TableError, match="no row, where and value columns"):
        tables.values(run)


def test_command_line_fails_on_a_missing_run(tmp_path):
    with pytest.raises(SystemExit, match="no values.csv"):
        tables.main(["--run", str(tmp_path)])


def test_garbled_model_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/model/tt/command.log").write_text("model_s11_edge_db = -18.600\nmodel_gain_db = 17.8.0\n")
    with pytest.raises(tables.MeasurementError, match="is not a number"):
        tables.side_by_side(tables.values(run), None, run, COMPARED)
