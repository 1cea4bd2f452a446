import re

import pytest

from donbridge.segments import DRIVER, SegmentError, groups, includes, merged_driver, scaled, subckt
from donbridge.stimulus import tap_levels

CELLS = """.subckt predrv main mainb post postb sel gp gpb gn gnb vdd vss
NMa gp sel vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1e-15
NMb gn main vss vss nmos_lvt l=20n nfin=3
Cw_gp gp vss 'cwire*cspread*wire_scale' m=2
.ends predrv
.subckt bridge_cell gp gpb gn gnb vbp vbn txp txn vddb vss
NMs txp gp top vddb pmos_lvt l=20n nfin=64 m=1
Rb top vddb 1k m=1
.ends bridge_cell
"""


def core(select, vbp=None):
    """driver_core lines with one segment for each select pin."""
    vbp = vbp or ["vbp"] * len(select)
    lines = [".subckt driver_core main mainb post postb tap0 tap1 txp txn vbp vbp2 vdd vddb vss"]
    for index, pin in enumerate(select):
        lines.append(f"Xpre{index} main mainb post postb {pin} gp{index} gpb{index} gn{index} gnb{index} vdd vss predrv")
    for index, net in enumerate(vbp):
        lines.append(f"Xcell{index} gp{index} gpb{index} gn{index} gnb{index} {net} vbn txp txn vddb vss bridge_cell")
    lines += ["Cw_vbp vbp vss 1f", ".ends", ".subckt driver a", "Xcore a driver_core", ".ends"]
    return "\n".join(lines) + "\n"


def members(text, levels):
    return merged_driver(CELLS, levels, text)[1]


def test_segments_at_one_level_merge():
    assert members(core(["tap0", "tap1", "vss", "vss"]), {"tap0": 1, "tap1": 0}) == [[0], [1, 2, 3]]
    assert members(core(["tap0", "tap1", "vss", "vss"]), {"tap0": 0, "tap1": 1}) == [[0, 2, 3], [1]]


def test_a_segment_wired_otherwise_stays_apart():
    found = members(core(["vss", "vss", "vss"], vbp=["vbp", "vbp2", "vbp"]), {})
    assert found == [[0, 2], [1]]
    found = members(core(["vss", "vss", "vss"], vbp=["vbp2", "vbp", "vbp"]), {})
    assert found == [[0], [1, 2]]


def test_merged_lines_and_scaled_cells():
    text, _ = merged_driver(CELLS, {"tap0": 1, "tap1": 0}, core(["tap0", "tap1", "vss", "vss"]))
    assert "Xpre0 main mainb post postb tap0 gp0 gpb0 gn0 gnb0 vdd vss predrv_x1" in text
    assert "Xcell1 gp1 gpb1 gn1 gnb1 vbp vbn txp txn vddb vss bridge_cell_x3" in text
    assert not re.search(r"^X(pre|cell)[23] ", text, re.MULTILINE)
    three = subckt(text, "predrv_x3")
    assert "NMa gp sel vdd vdd pmos_lvt l=20n nfin=2 m=3 asej=1e-15" in three
    assert "NMb gn main vss vss nmos_lvt l=20n nfin=3 m=3" in three
    assert "Cw_gp gp vss 'cwire*cspread*wire_scale' m=6" in three
    assert "Rb top vddb 1k m=3" in subckt(text, "bridge_cell_x3")
    assert "Cw_vbp vbp vss 1f" in text and "Xcore a driver_core" in text


@pytest.mark.parametrize("line", ["Vx a b 0", "Xsub a b cell", "NMc a b c d nmos_lvt m=2 m=3", "NMd a b c d nmos_lvt m=two"])
def test_an_element_without_a_rule_fails(line):
    cell = [".subckt predrv a b", line, ".ends predrv"]
    with pytest.raises(SegmentError):
        scaled(cell, "predrv_x2", 2)


def test_a_select_pin_without_a_level_groups_by_its_net():
    assert members(core(["tap0", "tap1", "tap1"]), {}) == [[0], [1, 2]]


def test_a_segment_without_its_cell_fails():
    text = core(["vss", "vss"]).replace("Xcell1 ", "Xother1 ")
    with pytest.raises(SegmentError):
        members(text, {})


def test_a_missing_cell_definition_fails():
    with pytest.raises(SegmentError):
        merged_driver(CELLS.replace(".subckt bridge_cell", ".subckt other_cell"), {}, core(["vss"]))


@pytest.mark.parametrize("tap_code, sizes", [(0, [32]), (5, [5, 27]), (11, [11, 21]), (12, [12, 20])])
def test_the_driver_at_tap_codes(tap_code, sizes):
    driver = DRIVER.read_text()
    found = groups([line for line in driver.splitlines()], tap_levels(tap_code))
    assert sorted(len(indices) for indices, _, _ in found) == sorted(sizes)
    assert sorted(index for indices, _, _ in found for index in indices) == list(range(32))


def test_the_merged_driver_holds_every_fin():
    real = """.subckt predrv main mainb post postb sel gp gpb gn gnb vdd vss
NMa gp sel vdd vdd pmos_lvt l=20n nfin=2 m=1
.ends predrv
.subckt bridge_cell gp gpb gn gnb vbp vbn txp txn vddb vss
NMs txp gp top vddb pmos_lvt l=20n nfin=64 m=1
.ends bridge_cell
"""
    text, _ = merged_driver(real, tap_levels(11))
    fins = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Xpre"):
            body = subckt(text, fields[-1])
            fins += sum(float(re.search(r"nfin=(\S+)", device).group(1)) * float(re.search(r"m=(\S+)", device).group(1))
                        for device in body[1:-1])
    assert fins == 32 * 2


def test_includes_swap_the_driver_for_the_merged_one(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    other = tmp_path / "package.spice"
    levels, found = includes(tmp_path, cells, 11, [DRIVER, other])
    assert levels == [tmp_path / "driver_tap11.spice", other]
    assert sorted(len(indices) for indices in found) == [11, 21]
    assert "predrv_x21" in levels[0].read_text()
    with pytest.raises(SegmentError):
        includes(tmp_path, cells, 11, [other])


def test_switching_tap_pins_form_their_own_group(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    switching = ["tap7", "tap8", "tap9", "tap10"]
    levels, found = includes(tmp_path, cells, 7, [DRIVER], switching)
    assert sorted(sorted(indices) for indices in found) == [list(range(7)), [7, 8, 9, 10], list(range(11, 32))]
    assert levels == [tmp_path / "driver_tap7_tap7_tap8_tap9_tap10.spice"]
    assert "bridge_cell_x4" in levels[0].read_text()
    with pytest.raises(SegmentError):
        includes(tmp_path, cells, 7, [DRIVER], ["tap12"])
