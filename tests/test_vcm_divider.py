import pytest

from test_tcoil import NETLISTS


# DIVIDER RATIO

def elements(name):
    """Element name to (nodes, value text) of one netlisted cell."""
    path = NETLISTS / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make netlist"
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "RC":
            found[fields[0]] = (fields[1:3], fields[3])
    return found


def test_vcmref_is_half_of_vdd_at_every_spread():
    found = elements("vcm_divider")
    assert found["Rtop"][0] == ["vdd", "vcmref"]
    assert found["Rbottom"][0] == ["vcmref", "vss"]
    assert found["Rtop"][1] == found["Rbottom"][1]
    assert "rspread" in found["Rtop"][1]


def test_the_divider_has_no_other_resistor_and_a_filter_to_vss():
    found = elements("vcm_divider")
    assert {name for name in found if name[0] == "R"} == {"Rtop", "Rbottom"}
    assert found["Cfilter"][0] == ["vcmref", "vss"]


def test_a_missing_netlist_fails():
    with pytest.raises(AssertionError, match="run make netlist"):
        elements("no_such_cell")
