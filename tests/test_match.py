import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import match  # noqa: E402


def test_chebyshev_prototype_values():
    # 0.1 dB ripple, order 2, from the standard tables
    assert match.chebyshev_g(2, 0.1) == pytest.approx([1.0, 0.8431, 0.6220, 1.3554], abs=2e-4)
    # 0.5 dB ripple, order 3
    assert match.chebyshev_g(3, 0.5) == pytest.approx([1.0, 1.5963, 1.0967, 1.5963, 1.0], abs=2e-4)


def test_mim_side_for_a_capacitance():
    # 2 fF/um2 and 0.19 fF/um of perimeter on a plate 0.025 um smaller than drawn
    assert match.mim(1e-12) == pytest.approx(22.20, abs=0.01)
    assert match.mim(4e-12) == pytest.approx(44.56, abs=0.01)
    assert match.mim_farad(match.mim(80e-15)) == pytest.approx(80e-15, rel=5e-3)


def test_large_capacitor_is_split_into_equal_units():
    count, side = match.mim_units(7.6e-12)
    assert count == 5
    assert side <= match.MIM_MAX_UM
    assert count * match.mim_farad(side) == pytest.approx(7.6e-12, rel=2e-3)
    assert match.mim_units(1e-12) == (1, match.mim(1e-12))


def committed_values():
    text = (ROOT / "circuit/lna_match.sp").read_text()
    values = {}
    # a plate beyond the kit's limit is written as units c23_1, c23_2, ...
    for name, side in re.findall(r"(?m)^X(c[a-z0-9]+?)(?:_\d+)? \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=", text):
        values[name] = values.get(name, 0.0) + match.mim_farad(float(side))
    coils = dict(re.findall(r"(\w+)=(\S+)", (ROOT / "benches/fixtures/coils.inc").read_text().split("\n")[1]))
    values.update(coil1=float(coils["coil1"]), coil2=float(coils["coil2"]), ls=float(coils["coil_src"]))
    if set(values) != {"c01", "cr1", "c12", "cr2", "c23", "coil1", "coil2", "ls"}:
        raise AssertionError(f"unreadable match netlist: {sorted(values)}")
    return values


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    return match.gate_impedance(tmp_path_factory.mktemp("gate"), ROOT / "circuit/lna_cascode.sp")


def test_gate_load_is_a_lossy_capacitance(loads):
    for load in loads:
        gate = match.load_at(load, 2.45e9)
        assert 10 < gate.real < 200
        assert gate.imag < 0


def test_committed_match_holds_its_ripple_with_each_trimmed_load(loads):
    values = committed_values()
    for load in loads:
        assert match.worst_db(values, [load], match.BAND) < -12.0


def test_omega_slip_ruins_the_match(loads):
    values = committed_values()
    slipped = {name: value * (2 * math.pi if name in ("c01", "cr1", "c12", "cr2") else 1) for name, value in values.items()}
    assert match.worst_db(slipped, loads, match.BAND) > -5.0


EXTRACTED = """* lna_match, extracted by Magic
.subckt lna_match rf_in res1 res2 g1 vss_rf
X0 rf_in res1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 res1 vss_rf sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 res2 res1 sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X3 res2 vss_rf sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 res2 g1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X5 res2 g1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 g1 res2 1e-13
Cw1 res1 vss_rf 2e-14
.ends lna_match
"""


def known_values():
    return {name: count * match.mim_plate_farad(side, side) for name, (count, side) in
            {"c01": (1, 20), "cr1": (1, 10), "c12": (1, 15), "cr2": (1, 5), "c23": (2, 25)}.items()}


def test_extracted_table_against_known_plates():
    values = known_values()
    rows = {row["name"]: row for row in match.extracted_table(values, EXTRACTED)}
    assert rows["c12"]["gap"] == pytest.approx(0.0, abs=1e-9)
    assert rows["c23"]["overlap"] == pytest.approx(2 * 625 * 84.03e-18)
    assert rows["c23"]["extracted"] == pytest.approx(values["c23"] + 1e-13)
    assert rows["c23"]["gap"] == pytest.approx(1e-13 / values["c23"])
    assert rows["cr1"]["gap"] == pytest.approx(2e-14 / values["cr1"])
    assert rows["cr1"]["gap_less_overlap"] == pytest.approx((2e-14 - 100 * 84.03e-18) / values["cr1"])


def test_extracted_table_fails_on_missing_or_garbled_input():
    with pytest.raises(ValueError, match="no subcircuit"):
        match.extracted_table(known_values(), "* nothing here\n")
    with pytest.raises(ValueError, match="no MIM between res2 and g1"):
        match.extracted_table(known_values(), EXTRACTED.replace("res2 g1 sky130", "res2 vss_rf sky130"))
    with pytest.raises(ValueError, match="unreadable capacitor"):
        match.extracted_table(known_values(), EXTRACTED.replace("Cw1 res1 vss_rf 2e-14", "Cw1 res1"))
