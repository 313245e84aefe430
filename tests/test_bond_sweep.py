import pytest

from benches import bond_sweep

LIMITS = {"s11": (None, -8), "gain": (13, None)}


def values(s11, gain, bonds=(0.5, 0.6, 0.7)):
    table = {}
    for bond, a, b in zip(bonds, s11, gain):
        table[("s11", "tt", bond)] = a
        table[("gain", "tt", bond)] = b
    return table


def test_largest_bond_where_every_row_holds():
    assert bond_sweep.largest_holding(values([-15, -10, -7], [17, 16, 15]), LIMITS, "tt", (0.5, 0.6, 0.7)) == 0.6
    assert bond_sweep.largest_holding(values([-15, -12, -9], [17, 16, 12]), LIMITS, "tt", (0.5, 0.6, 0.7)) == 0.6
    assert bond_sweep.largest_holding(values([-15, -12, -9], [17, 16, 15]), LIMITS, "tt", (0.7, 0.5, 0.6)) == 0.7


def test_a_failure_at_a_smaller_bond_ends_the_range():
    # a row that fails at 0.6 nH and holds again at 0.7 nH does not extend the range
    assert bond_sweep.largest_holding(values([-15, -7, -9], [17, 16, 15]), LIMITS, "tt", (0.5, 0.6, 0.7)) == 0.5
    assert bond_sweep.largest_holding(values([-7, -9, -9], [17, 16, 15]), LIMITS, "tt", (0.5, 0.6, 0.7)) is None


def test_missing_figure_fails():
    table = values([-15, -10, -9], [17, 16, 15])
    del table[("gain", "tt", 0.6)]
    with pytest.raises(SystemExit, match="no figure for gain"):
        bond_sweep.largest_holding(table, LIMITS, "tt", (0.5, 0.6, 0.7))


def test_values_file_is_read_and_garbled_lines_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns11,tt bond_h=0.5n,-19.2,dB,schematic\n"
                    "gain,ss_hot bond_h=1n,19.5,dB,schematic\n")
    assert bond_sweep.read_values(path) == {("s11", "tt", 0.5): -19.2, ("gain", "ss_hot", 1.0): 19.5}
    path.write_text("row,where,value\ns11,tt,-19.2\n")
    with pytest.raises(SystemExit, match="unreadable place"):
        bond_sweep.read_values(path)
    path.write_text("row,where,value\ns11,tt bond_h=0.5n,abc\n")
    with pytest.raises(SystemExit, match="unreadable line"):
        bond_sweep.read_values(path)
    path.write_text("name,value\n")
    with pytest.raises(SystemExit, match="no row, where and value"):
        bond_sweep.read_values(path)


def test_locked_limits_carry_the_specification_rows():
    limits = bond_sweep.locked_limits()
    assert limits["s11"] == (None, -8) and limits["gain"] == (13, None) and limits["nf"] == (None, 5.0)
