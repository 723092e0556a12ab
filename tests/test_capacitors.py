import pytest

from metra import capacitors

LEAF = """* leaf
.subckt leaf a b vss scale=1
C1 a vss {2p*cap_scale}
C2 a b {(3p*scale)*cap_scale}
Cwire0 a vss {0.15f*cap_scale}
.ends leaf
"""
MIDDLE = """.subckt middle a vss scale=1
x1 a n vss leaf scale={2*scale}
x2 a n vss leaf
C3 n vss 1p
.ends middle
"""
TOP = """.subckt top a vss
xm a vss middle scale=0.5
xl a a vss leaf
.ends top
"""


def total(text, top="top"):
    library = capacitors.read(text, "case", {})
    return sum(value for *_rest, value in capacitors.contributions(library, top))


# VALUES
def test_numbers_with_suffixes_and_parameters():
    assert capacitors.evaluate("{ 10p *cap_scale}", {"cap_scale": 1.15}) == pytest.approx(11.5e-12)
    assert capacitors.evaluate("40n", {}) == pytest.approx(40e-9)
    assert capacitors.evaluate("1Meg", {}) == pytest.approx(1e6)
    assert capacitors.evaluate("{ (300/scale) *res_scale}", {"scale": 0.25, "res_scale": 1}) == pytest.approx(1200)
    assert capacitors.evaluate("2.5e-12", {}) == pytest.approx(2.5e-12)


def test_unparsable_value_or_unknown_parameter_fails():
    with pytest.raises(capacitors.CapacitorError):
        capacitors.evaluate("{10p*}", {})
    with pytest.raises(capacitors.CapacitorError, match="unknown parameter"):
        capacitors.evaluate("{10p*size}", {"cap_scale": 1})


# SUMS
def test_known_total_with_scales_through_two_levels():
    # middle at scale 0.5: its x1 leaf at 1.0 (2 + 3), x2 leaf at its default 1 (2 + 3), and 1 pF of its own;
    # the top's own leaf 5 pF. Wire loads are left out.
    assert total(LEAF + MIDDLE + TOP) == pytest.approx(16e-12)


def test_scale_reaches_the_leaf():
    scaled = TOP.replace("scale=0.5", "scale=2")
    # x1 leaf at scale 4: 2 + 12; x2: 5; C3: 1; top leaf: 5
    assert total(LEAF + MIDDLE + scaled) == pytest.approx(25e-12)


def test_cap_scale_multiplies_the_scaled_values():
    library = capacitors.read(LEAF, "case", {})
    found = capacitors.contributions(library, "leaf", {"cap_scale": 2.0})
    assert sum(value for *_rest, value in found) == pytest.approx(10e-12)


def test_contributors_are_grouped_largest_first():
    library = capacitors.read(LEAF + MIDDLE + TOP, "case", {})
    grouped = capacitors.by_device(capacitors.contributions(library, "top"))
    assert [(cell, device) for _total, _count, cell, device in grouped][:2] == [("leaf", "C2"), ("leaf", "C1")]
    assert grouped[0][0] == pytest.approx(9e-12) and grouped[0][1] == 3


# FAILURES
def test_missing_subcircuit_fails():
    with pytest.raises(capacitors.CapacitorError, match="middle"):
        total(LEAF + TOP)


def test_garbled_capacitor_value_fails():
    with pytest.raises(capacitors.CapacitorError):
        total(LEAF.replace("{2p*cap_scale}", "{2p*cap_scale") + MIDDLE + TOP)


def test_capacitor_without_value_or_unknown_instance_parameter_fails():
    with pytest.raises(capacitors.CapacitorError, match="no value"):
        capacitors.read(".subckt a x vss\nC1 x vss\n.ends a\n", "case", {})
    with pytest.raises(capacitors.CapacitorError, match="no parameter"):
        total(LEAF + MIDDLE + TOP.replace("scale=0.5", "size=0.5"))


def test_subcircuit_defined_twice_or_left_open_fails():
    with pytest.raises(capacitors.CapacitorError, match="also defined"):
        capacitors.read(LEAF + LEAF, "case", {})
    with pytest.raises(capacitors.CapacitorError, match="no .ends"):
        capacitors.read(LEAF.replace(".ends leaf", ""), "case", {})


def test_missing_file_fails(tmp_path):
    with pytest.raises(capacitors.CapacitorError, match="cannot read"):
        capacitors.load([tmp_path / "absent.spice"])


# LANE
def test_lane_capacitors_within_budget():
    found = capacitors.contributions(capacitors.load(capacitors.project_files()))
    assert found, "no capacitors found in the lane"
    lane_total = sum(value for *_rest, value in found)
    largest = capacitors.by_device(found)[:5]
    assert lane_total <= capacitors.BUDGET_PF * 1e-12, (
        f"{lane_total * 1e12:.4g} pF against {capacitors.BUDGET_PF:g} pF; largest: "
        + ", ".join(f"{cell}.{device} {value * 1e12:.4g} pF" for value, _count, cell, device in largest))


def test_lane_without_built_netlists_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    with pytest.raises(capacitors.CapacitorError, match="make netlists"):
        capacitors.project_files(tmp_path)
