import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from donbridge import comparator, stimulus
from donbridge import mismatch_bench as bench
from donbridge.mismatch_bench import Device, MismatchError
from donbridge.spice import ROOT

VDD = 0.7

NETLIST = """
.subckt pair a b vss
NMa a a vss vss nmos_lvt l=20n nfin=4 m=1
NMb b a vss vss nmos_lvt l=20n nfin=16
Rload a b 1k
.ends
.subckt top a b vdd vss
Xone a b vss pair
Xtwo b a vss pair
NMp a b vdd vdd pmos_lvt l=20n nfin=1 m=1
+ asej=1e-15
Cw a vss 1f
.ends
"""


# SEEDS

def write(tmp_path, text):
    path = tmp_path / "seeds.toml"
    path.write_text(text)
    return path


def test_committed_seeds_read_in_order():
    seeds = bench.read_seeds()
    assert len(seeds) == bench.SEED_COUNT
    assert seeds[0] == ("seed01", 1) and seeds[-1] == ("seed20", 20)


@pytest.mark.parametrize("text, match", [
    ("[seeds]\nfirst = 1\nsecond = 2\n", "not 3"),
    ("[seeds]\nfirst = 1\nsecond = 1\nthird = 3\n", "share"),
    ("[seeds]\nfirst = 1\nsecond = -2\nthird = 3\n", "whole number"),
    ("[seeds]\nfirst = 1\nsecond = 2.5\nthird = 3\n", "whole number"),
    ("[seeds]\nfirst = 1\nsecond = true\nthird = 3\n", "whole number"),
    ("[seeds]\nfirst = 1\nSecond-one = 2\nthird = 3\n", "cannot name"),
    ("[other]\nfirst = 1\n", "no \\[seeds\\]"),
    ("[seeds\nfirst = 1\n", "seeds.toml"),
])
def test_bad_seed_files_fail(tmp_path, text, match):
    with pytest.raises(MismatchError, match=match):
        bench.read_seeds(write(tmp_path, text), count=3)


def test_missing_seed_file_fails(tmp_path):
    with pytest.raises(MismatchError):
        bench.read_seeds(tmp_path / "none.toml")


# DEVICES

def test_device_list_walks_the_hierarchy_in_order():
    devices = bench.device_list(NETLIST, top=("xdut", "top"))
    assert devices == [
        Device("xdut.xone.nma", "nmos_lvt", 4), Device("xdut.xone.nmb", "nmos_lvt", 16),
        Device("xdut.xtwo.nma", "nmos_lvt", 4), Device("xdut.xtwo.nmb", "nmos_lvt", 16),
        Device("xdut.nmp", "pmos_lvt", 1),
    ]


@pytest.mark.parametrize("change, match", [
    (("nfin=16", "nfin=16 m=2"), "m=2"),
    (("nfin=16", ""), "nfin"),
    (("nfin=16", "nfin=1.5"), "nfin"),
    (("nmos_lvt l=20n nfin=16", "nokit l=20n nfin=16"), "known model"),
    (("Xtwo b a vss pair", "Xtwo b a vss pairs"), "does not define"),
    (("Rload a b 1k", "Dload a b diode"), "no rule"),
    (("Xtwo b a vss pair", "Xtwo b a vss pair m=2"), "multiple"),
    ((".ends\n.subckt top", ".subckt top"), "starts inside"),
])
def test_a_netlist_it_cannot_read_fails(change, match):
    with pytest.raises(MismatchError, match=match):
        bench.device_list(NETLIST.replace(*change, 1), top=("xdut", "top"))


def test_the_driver_netlist_gives_every_device():
    netlist = ROOT / "build/netlist"
    if not (netlist / "bridge_cell.spice").is_file():
        pytest.fail("build/netlist is missing; run make netlist")
    # signoff renames M devices to N and drops w, as here
    text = "\n".join(re.sub(r"^M", "NM", (netlist / f"{cell}.spice").read_text(), flags=re.M).replace(" w=1 ", " ")
                     for cell in ("predrv", "bridge_cell", "term", "cmfb", "vcm_divider", "bias_dac", "zq_replica", "cal_replica",
                                  "zq_comp", "esd", "tcoil"))
    devices = bench.device_list(text + "\n" + (ROOT / "spice/driver.spice").read_text())
    cells = [device for device in devices if ".xcell" in device.path]
    assert len(cells) == 9 * stimulus.CELLS
    comparator_lines = [line for line in (netlist / "zq_comp.spice").read_text().splitlines() if line.startswith("M")]
    assert len([device for device in devices if ".xcomp." in device.path]) == len(comparator_lines)
    assert Device("xdrv.xcore.xcell0.nmsrcpa", "pmos_lvt", 192) in devices
    assert len({device.path for device in devices}) == len(devices)


# OFFSETS

def many(fins, count=4000):
    return [Device(f"xdut.n{index}", "nmos_lvt", fins) for index in range(count)]


@pytest.mark.parametrize("fins, sigma", [(1, 0.025), (4, 0.0125), (16, 0.00625)])
def test_offsets_scale_with_the_square_root_of_the_fins(fins, sigma):
    values = np.array(list(bench.offsets(many(fins), 7, 0.025).values()))
    assert np.std(values) == pytest.approx(sigma, rel=0.05)
    assert abs(np.mean(values)) < 4 * sigma / math.sqrt(len(values))


def test_offsets_are_reproducible_and_differ_between_seeds():
    devices = many(2, 50)
    first, again, other = (bench.offsets(devices, seed, 0.025) for seed in (3, 3, 4))
    assert first == again
    assert all(first[path] != other[path] for path in first)


def test_a_device_keeps_its_offset_when_the_list_changes():
    devices = many(2, 50)
    before = bench.offsets(devices, 3, 0.025)
    after = bench.offsets([Device("xdut.new", "pmos_lvt", 8)] + devices[10:], 3, 0.025)
    assert all(after[device.path] == before[device.path] for device in devices[10:])
    resized = bench.offsets([Device(devices[0].path, "nmos_lvt", 8)], 3, 0.025)
    assert resized[devices[0].path] == pytest.approx(before[devices[0].path] / 2)


def test_negative_sigma_fails():
    with pytest.raises(MismatchError):
        bench.offsets(many(1, 2), 1, -0.025)


def test_alter_lines_map_a_block_onto_its_own_instance():
    drawn = {"xdrv.xcore.xcomp.nminp": 0.0015, "xdrv.xcore.xcell0.nmsrcpa": -0.002}
    assert bench.alter_lines(drawn, "xdrv.xcore.xcomp", "xcomp") == ["alter @n.xcomp.nminp[delvtrand] = 1.500000e-03"]
    assert bench.alter_lines(drawn, "xdrv", "xdrv")[1] == "alter @n.xdrv.xcore.xcell0.nmsrcpa[delvtrand] = -2.000000e-03"
    with pytest.raises(MismatchError):
        bench.alter_lines(drawn, "xdrv.xcore.xbias", "xbias")


# CALIBRATION SWEEP

def test_code_sources_give_the_bits_of_every_code():
    body = bench.calibration_body([], VDD)
    sources = re.findall(r"^b_tc(\d) tc\d 0 v = \{vdd\} \* (.+)$", body, flags=re.M)
    assert len(sources) == 6
    for code in range(bench.CODES):
        point = code + 0.5
        levels = [eval(expression.replace("v(code)", repr(point)), {"floor": math.floor})
                  for _, expression in sorted(sources)]
        assert levels == stimulus.bits(code, 6)


def sweep_lines(name, rep, rext):
    lines = []
    for swap in (0, 1):
        lines.append(f"sweep {name} {swap} rep " + " ".join(f"{value:.6g}" for value in rep))
        lines.append(f"sweep {name} {swap} rext " + " ".join(f"{value:.6g}" for value in rext))
    return lines


REP = 0.5 - 0.004 * np.arange(64)
REXT = np.full(64, 0.37)


def test_sweeps_read_back():
    sweeps = bench.read_sweeps("\n".join(["noise"] + sweep_lines("seed01", REP, REXT)), ["seed01"])
    rep, rext = sweeps[("seed01", 1)]
    assert rep[10] == pytest.approx(0.46) and rext[63] == pytest.approx(0.37)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines + lines[-1:],
    lambda lines: [lines[0].rsplit(" ", 1)[0]] + lines[1:],
    lambda lines: [lines[0].replace("0.5 ", "0.5x ", 1)] + lines[1:],
    lambda lines: [lines[0].replace("0.5 ", "nan ", 1)] + lines[1:],
    lambda lines: sweep_lines("seed01", REP[::-1], REXT),
])
def test_a_garbled_sweep_fails(edit):
    with pytest.raises(MismatchError):
        bench.read_sweeps("\n".join(edit(sweep_lines("seed01", REP, REXT))), ["seed01"])


def test_first_below_and_its_clamps():
    assert bench.first_below(REP, REXT) == 33  # 0.5 - 0.004 * 33 = 0.368
    assert bench.first_below(REP, REXT, 0.01) == 31  # 0.376 at code 31, 0.380 at 30
    assert bench.first_below(REP, REXT, 1.0) == 1
    assert bench.first_below(REP, REXT, -1.0) == 63


# SEQUENCER

@pytest.mark.parametrize("decisions, code", [
    ([(31, 1), (32, 1), (33, 0)], 33),
    ([(33, 0), (32, 1), (31, 1)], 33),
    ([(31, 0), (30, 0), (29, 1)], 30),
    ([(29, 1), (30, 0), (31, 0)], 30),
])
def test_sequencer_code_is_the_first_below_after_an_above(decisions, code):
    assert bench.sequencer_code(decisions) == code


@pytest.mark.parametrize("decisions, match", [
    ([], "no decision"),
    ([(1, 0), (0, 0)], "time out"),
    ([(62, 1), (63, 1)], "no crossing"),
    ([(30, 0), (31, 1)], "do not fall"),
    ([(30, 1), (32, 0)], "untried"),
    ([(30, 1), (30, 0)], "both"),
])
def test_sequencer_code_refuses_what_the_sweep_cannot_give(decisions, match):
    with pytest.raises(MismatchError, match=match):
        bench.sequencer_code(decisions)


def test_trim_is_the_floor_of_the_mean():
    assert bench.trim_code(29, 38) == 33
    assert bench.trim_code(38, 29) == 33
    assert bench.trim_code(33, 34) == 33
    assert bench.trim_code(32, 32) == 32


def test_trip_estimate_is_the_middle_of_its_bracket():
    assert bench.trip_estimate(REP, REXT, 33) == pytest.approx((0.368 + 0.372) / 2 - 0.37)
    with pytest.raises(MismatchError):
        bench.trip_estimate(REP, REXT, 0)


def test_a_dip_below_the_crossing_fails():
    bench.check_below(REP, REXT, 33)
    dipped = REP.copy()
    dipped[20] = 0.371
    with pytest.raises(MismatchError, match="code 20"):
        bench.check_below(dipped, REXT, 33)


# COMPARATOR WALK

def test_walk_lines_read_back_and_garbled_ones_fail():
    output = "x\nstrobe 0 1 36 0\nstrobe 1 1 35 1\n"
    assert bench.walk_decisions(output, 1) == [(0, 36, 0), (1, 35, 1)]
    for bad in ("strobe 0 0 36 0\n", "strobe 1 1 36 0\n", "strobe 0 1 36 2\n", "strobe 0 1 x 0\n", "none\n"):
        with pytest.raises(MismatchError):
            bench.walk_decisions(bad, 1)


def walk_waves(levels, step=2e-12):
    """Strobes on the walk's schedule and cmp_out at the given level after each."""
    stop = comparator.FIRST + len(levels) * comparator.PERIOD
    time = np.arange(0.0, stop, step)
    strobe, out = np.zeros_like(time), np.zeros_like(time)
    for index, level in enumerate(levels):
        start = comparator.FIRST + index * comparator.PERIOD
        strobe[(time >= start) & (time < start + comparator.STROBE_HIGH)] = VDD
        out[time >= start + 100e-12] = VDD * level
    return {"time": time, "v(cal_strobe)": strobe, "v(cmp_out)": out}


def test_the_deck_read_must_match_the_waveform():
    found = [(0, 31, 0), (1, 30, 1)]
    bench.check_walk(found, walk_waves([0, 1]), VDD)
    with pytest.raises(MismatchError, match="strobe 1"):
        bench.check_walk(found, walk_waves([0, 0]), VDD)
    data = walk_waves([0, 1])
    del data["v(cmp_out)"]
    with pytest.raises(MismatchError, match="cmp_out"):
        bench.check_walk(found, data, VDD)


# DRIVER

def test_driver_lines_read_back():
    output = "impedance seed01 49.5 0.08\npads seed01 0.49 0.27\nimpedance seed02 50 0\npads seed02 0.5 0.3\n"
    found = bench.read_driver(output, ["seed01", "seed02"])
    assert found["seed01"] == (0.49, 0.27, complex(49.5, 0.08))


@pytest.mark.parametrize("output", [
    "impedance seed01 49.5 0.08\n",
    "impedance seed01 49.5 0.08\npads seed01 0.49\n",
    "impedance seed01 49.5 0.08\npads seed01 0.49 nan\n",
    "impedance seed01 49.5 0.08\npads seed01 0.49 0.27\npads seed01 0.49 0.27\n",
])
def test_a_missing_or_garbled_driver_line_fails(output):
    with pytest.raises(MismatchError):
        bench.read_driver(output, ["seed01"])


def test_nodesets_leave_out_held_and_internal_nets():
    nodes = {"v(xdrv.a)": np.array([0.3]), "v(bench)": np.array([0.7]), "v(n.xdrv.m1#d)": np.array([0.1]),
             "v(xpackage.mid)": np.array([0.7]), "i(vmeas)": np.array([1e-3]), "v(txp)": np.array([0.45])}
    assert bench.nodesets(nodes, {"bench"}, "xdrv.") == [".nodeset v(xdrv.a)=0.3", ".nodeset v(txp)=0.45"]
    with pytest.raises(MismatchError):
        bench.nodesets({"v(txp)": np.array([0.45])}, set(), "xdrv.")
    with pytest.raises(MismatchError):
        bench.nodesets({"v(xdrv.a)": np.array([np.nan])}, set(), "xdrv.")


# FIGURES

@pytest.mark.parametrize("driver", [100.0, 90.0, 112.0])
def test_driver_impedance_takes_the_load_out(driver):
    measured = driver * 100.0 / (driver + 100.0)
    assert bench.driver_impedance(complex(measured, 0)) == pytest.approx(driver)


def test_a_measured_impedance_above_the_load_fails():
    with pytest.raises(MismatchError):
        bench.driver_impedance(120.0)
    with pytest.raises(MismatchError):
        bench.driver_impedance(complex(np.nan, 0))


@pytest.mark.parametrize("values, target, worst", [
    ([0.330, 0.360], 0.35, 0.330), ([0.360, 0.330], 0.35, 0.330),
    ([0.372, 0.340], 0.35, 0.372), ([0.340, 0.372], 0.35, 0.372),
    ([96.4, 100.9], 100.0, 96.4), ([100.9, 96.4], 100.0, 96.4),
])
def test_farthest_picks_the_worst_in_either_order(values, target, worst):
    assert bench.farthest(values, target) == pytest.approx(worst)


@pytest.mark.parametrize("values", [[0.4, 0.336], [0.336, 0.4]])
def test_lowest_picks_the_worst_in_either_order(values):
    assert bench.lowest(values) == pytest.approx(0.336)


@pytest.mark.parametrize("values", [[], [0.3, np.nan]])
def test_no_worst_of_nothing(values):
    with pytest.raises(MismatchError):
        bench.farthest(values, 0.35)
    with pytest.raises(MismatchError):
        bench.lowest(values)


def test_seed_figures_known_answer():
    found = bench.seed_figures((0.45, 0.25, 50.0), (0.26, 0.46, complex(48.0, 0)))
    assert found["swing"] == pytest.approx(0.2 + 0.2)
    assert found["vcm"] == pytest.approx(0.36)
    assert found["zdiff"] == pytest.approx(48.0 * 100 / 52.0)


def test_seed_figures_with_swapped_polarity_fail():
    with pytest.raises(MismatchError):
        bench.seed_figures((0.25, 0.45, 50.0), (0.45, 0.25, 50.0))


def margins(worst_cell, worst):
    data = {}
    for cell in range(stimulus.CELLS):
        path = f"xdrv.xcore.xcell{cell}"
        data[f"v({path}.ps)"] = np.array([0.60])
        data[f"v({path}.top)"] = np.array([0.45 - (worst if cell == worst_cell else 0.0)])
        data[f"v(@n.{path}.nmsrcpb[vdssat])"] = np.array([-0.12])
    return data


@pytest.mark.parametrize("cell", [0, 31])
def test_top_margin_is_the_worst_cell(cell):
    assert bench.top_margin(margins(cell, 0.0)) == pytest.approx(0.03)
    assert bench.top_margin(margins(cell, -0.04)) == pytest.approx(-0.01)


def test_top_margin_without_a_cell_fails():
    data = margins(0, 0.0)
    del data["v(xdrv.xcore.xcell5.top)"]
    with pytest.raises(Exception):
        bench.top_margin(data)


# SLOW CORNER

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
HEADER = f"""* tt vt_sigma=0.025
.include {MODELS}/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1.0
.param cwire=1.5e-16
.param vt_sigma=0.025
"""


def test_corner_header_takes_the_corner_table():
    corner = bench.corner_table("ss")
    assert corner["process"] == "ss" and corner["vdd"] == pytest.approx(0.665)
    text = bench.corner_header(HEADER, corner)
    assert f"{MODELS}/7nm_SS.pm" in text and "7nm_TT" not in text
    assert ".temp 100\n" in text and ".temp 25" not in text
    assert ".param vdd=0.665\n" in text and ".param rspread=1.2\n" in text and "vdd=0.7" not in text
    assert ".param vt_sigma=0.025\n" in text and ".option seed=1" in text


def test_a_corner_it_cannot_build_fails():
    with pytest.raises(MismatchError):
        bench.corner_table("nokit")
    corner = dict(bench.corner_table("ss"), process="nokit")
    with pytest.raises(MismatchError, match="missing"):
        bench.corner_header(HEADER, corner)
    with pytest.raises(MismatchError, match="model files"):
        bench.corner_header(HEADER.replace("7nm_TT.pm", "models.lib"), bench.corner_table("ss"))


def test_walk_options_keep_the_comparator_benchs_accuracy():
    assert bench.WALK_OPTIONS[:len(comparator.OPTIONS)] == comparator.OPTIONS
    assert all("trtol=1" in option for option in bench.WALK_OPTIONS)
    assert len(set(bench.WALK_OPTIONS)) == len(bench.WALK_OPTIONS)
