import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from devices import read_subckt  # noqa: E402

NETLIST = Path(__file__).parent / "cases" / "layout_cell.sp"


def test_instances_without_inline_comments():
    ports, instances = read_subckt(NETLIST, "cell")
    assert ports == ["a", "b", "vss"]
    assert [(i.name, i.nodes, i.model) for i in instances] == [
        ("XR1", ("a", "mid", "vss"), "sky130_fd_pr__res_generic_po"),
        ("XC1", ("mid", "b"), "sky130_fd_pr__cap_mim_m3_1"),
    ]
    assert instances[0].params == {"w": 4.0, "l": 8.3}
    assert instances[1].params == {"w": 10.0, "l": 12.0}


def test_drawn_ports_must_match():
    read_subckt(NETLIST, "cell", ["a", "b", "vss"])
    with pytest.raises(ValueError, match="drawn as"):
        read_subckt(NETLIST, "cell", ["b", "a", "vss"])


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        read_subckt(NETLIST, "nocell")
