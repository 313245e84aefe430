import math

import pytest

from benches import noise_groups
from rf.errors import MeasurementError
from rf.noise import Contribution

RUN = """* noise: grouped contributors
.subckt amp in out vdd vss
X1 out in s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 s in out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 vdd out sky130_fd_pr__res_generic_po w=1 l=2
X4 out vdd sky130_fd_pr__res_generic_po w=1 l=2
Cw0 out vss 1f
.ends amp
Xdut in out vdd 0 amp
Rbias vdd 0 1k
.control
quit 1
.endc
.end
"""

SCHEMATIC = """.subckt amp in out vdd vss
XM1_1 out in s vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XM1_2 out in s vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XRL vdd out sky130_fd_pr__res_generic_po w=1 l=4
.ends amp
"""

NAMES = ["m.xdut.x1.msky130_fd_pr__nfet_01v8", "m.xdut.x2.msky130_fd_pr__nfet_01v8",
         "r.xdut.x3.x0.rbody", "r.xdut.x4.x0.rbody", "rbias"]


def ranking(shares):
    total = 1e-17
    return [Contribution(name, share, math.sqrt(share * total)) for name, share in zip(NAMES, shares)]


def test_instances_summed_under_schematic_names():
    labels = noise_groups.device_labels(NAMES, RUN, {"amp": SCHEMATIC})
    assert labels[NAMES[0]] == labels[NAMES[1]] == "xdut.xm1"
    assert labels[NAMES[2]] == labels[NAMES[3]] == "xdut.xrl"
    assert labels["rbias"] == "rbias"

    groups = noise_groups.group_contributors(ranking([0.3, 0.2, 0.15, 0.25, 0.1]), labels)
    assert [g.name for g in groups] == ["xdut.xm1", "xdut.xrl", "rbias"]
    assert groups[0].share == pytest.approx(0.5) and groups[0].count == 2
    assert groups[1].share == pytest.approx(0.4) and groups[1].count == 2
    assert groups[0].density == pytest.approx(math.sqrt(0.5e-17))


def test_order_does_not_matter():
    labels = noise_groups.device_labels(NAMES, RUN, {"amp": SCHEMATIC})
    forward = noise_groups.group_contributors(ranking([0.1, 0.1, 0.3, 0.3, 0.2]), labels)
    backward = noise_groups.group_contributors(list(reversed(ranking([0.1, 0.1, 0.3, 0.3, 0.2]))), labels)
    assert forward == backward
    assert [g.name for g in forward] == ["xdut.xrl", "rbias", "xdut.xm1"]


def test_without_schematic_each_device_stands_alone():
    labels = noise_groups.device_labels(NAMES, RUN)
    assert [labels[name] for name in NAMES] == ["xdut.x1", "xdut.x2", "xdut.x3", "xdut.x4", "rbias"]


def test_unknown_device_fails():
    with pytest.raises(MeasurementError, match="no instance 'x9'"):
        noise_groups.device_labels(["m.xdut.x9.msky130_fd_pr__nfet_01v8"], RUN)


def test_contributor_without_group_fails():
    with pytest.raises(MeasurementError, match="no group"):
        noise_groups.group_contributors(ranking([1.0]), {})


def test_garbled_netlist_fails():
    with pytest.raises(MeasurementError, match="no nets"):
        noise_groups.device_labels(NAMES, RUN.replace("X3 vdd out sky130_fd_pr__res_generic_po w=1 l=2", "X3"))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no deck"):
        noise_groups.run_netlist(tmp_path)
