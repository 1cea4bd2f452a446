import math
import os
import re
from pathlib import Path

import pytest

from donbridge import segments, spice
from donbridge.junctions import JunctionError, junction, with_junctions

ROOT = Path(__file__).resolve().parent.parent


# Areas in m2 and capacitances in F sit far below pytest.approx's default absolute
# tolerance of 1e-12, so every comparison of them gives abs=0.


def test_known_device():
    # 48 fins: 1.296 um of diffusion width, 27 nm long
    values = junction(48)
    assert values["asej"] == pytest.approx(1.296e-6 * 27e-9, rel=1e-6, abs=0)
    assert values["adej"] == values["asej"]
    assert values["psej"] == pytest.approx(2 * (1.296e-6 + 27e-9), rel=1e-6, abs=0)
    assert values["pdej"] == values["psej"]


def test_scales_with_fins():
    one, two = junction(1), junction(2)
    assert two["asej"] == pytest.approx(2 * one["asej"], rel=1e-6, abs=0)
    assert two["psej"] - one["psej"] == pytest.approx(2 * 27e-9, rel=1e-6, abs=0)


def test_line_gains_four_parameters():
    line = with_junctions("Mn1 d g s b nmos_lvt w=1 l=20n nfin=4 m=1")
    assert re.search(r"asej=2\.916e-15 adej=2\.916e-15 psej=2\.7e-07 pdej=2\.7e-07$", line)
    assert with_junctions("R1 a b 1k") == "R1 a b 1k"


@pytest.mark.parametrize("line", [
    "Mn1 d g s b nmos_lvt w=1 l=20n m=1",
    "Mn1 d g s b nmos_lvt nfin=0",
    "Mn1 d g s b nmos_lvt nfin=4 nfin=2",
    "Mn1 d g s b nmos_lvt nfin=4 pdej=1u",
])
def test_bad_device_fails(line):
    with pytest.raises(JunctionError):
        with_junctions(line)


def device_lines():
    paths = sorted((ROOT / "build/netlist").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))
    assert len(paths) > 10, "run make netlist first"
    for path in paths:
        for line in path.read_text().splitlines():
            if re.match(r"^[MN]\S*\s", line, re.IGNORECASE):
                yield path.name, line


def test_every_device_follows_the_rule():
    count = 0
    for name, line in device_lines():
        fins = int(re.search(r"\bnfin=(\d+)", line).group(1))
        for key, value in junction(fins).items():
            found = re.search(rf"\b{key}=(\S+)", line)
            assert found, f"{name}: {line}"
            assert float(found.group(1)) == pytest.approx(value, rel=1e-3, abs=0), f"{name}: {line}"
        count += 1
    assert count > 300


# QUIET WELL
# BSIM-CMG puts the junction charges between source or drain and the body pin, so the top-side
# devices' junctions move with their well only while each device keeps them on its own body.

WELL_DEVICES = ("Msrcpb", "Mswp", "Mswpb")
WELL_ELEMENTS = {"Rwell": ("vddb", "well"), "Cwell": ("well", "vss"), "Cnwell": ("well", "vss"),
                 "Cw_well": ("well", "vss")}
PARAMS = {"rspread": 1.2, "cspread": 1.1, "cwire": 0.15e-15, "wire_scale": 1.0}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def bridge_cell():
    path = ROOT / "build/netlist/bridge_cell.spice"
    assert path.is_file(), "run make netlist first"
    return path.read_text()


def elements(text):
    return {fields[0]: fields for fields in (line.split() for line in text.splitlines())
            if fields and fields[0][0].upper() in "MNRC"}


def test_top_side_devices_have_the_well_as_body():
    found = elements(bridge_cell())
    for name in WELL_DEVICES:
        fields = found[name]
        assert fields[4] == "well" and fields[5] == "pmos_lvt", fields
        fins = int(re.search(r"\bnfin=(\d+)", " ".join(fields)).group(1))
        for key, value in junction(fins).items():
            given = [float(field.split("=")[1]) for field in fields if field.startswith(f"{key}=")]
            assert given == [pytest.approx(value, rel=1e-3, abs=0)], (name, key)
    assert found["Msrcpa"][4] == "vddb"
    bodies = {name: fields[4] for name, fields in found.items() if name[0] in "MN"}
    assert sorted(name for name, body in bodies.items() if body == "well") == sorted(WELL_DEVICES)
    for name, nodes in WELL_ELEMENTS.items():
        assert tuple(found[name][1:3]) == nodes, name


def test_junction_rule_keeps_the_body_pin():
    line = "Mswp txp gp top well pmos_lvt w=1 l=20n nfin=64 m=1"
    assert with_junctions(line).split()[:5] == line.split()[:5]


def value_of(expression):
    product = 1.0
    for token in expression.strip("'").split("*"):
        if token in PARAMS:
            product *= PARAMS[token]
        else:
            number = re.fullmatch(r"([\d.]+(?:e[+-]?\d+)?)(meg|[fpnumk])?", token, re.IGNORECASE)
            assert number, token
            product *= float(number.group(1)) * SCALE.get((number.group(2) or "").lower(), 1.0)
    return product


def well_network(folder, cell_text, name):
    """R and C that ngspice sees from vddb into the well, and Cn, of one (possibly merged) cell.

    The devices are left out: the deck holds the cell's resistors and capacitors alone."""
    kept = [line for line in cell_text.splitlines() if not line.split() or line.split()[0][0].upper() not in "MN"]
    frequency = 1e6
    deck = "\n".join(["* well network of a bridge cell",
                      ".param " + " ".join(f"{key}={value:g}" for key, value in PARAMS.items())] + kept + [
        "vsupply vddb 0 dc 0 ac 1", "vbias vbp 0 dc 0 ac 0",
        f"x1 0 0 0 0 vbp 0 0 0 vddb 0 {name}",
        ".control", f"ac lin 1 {frequency:g} {frequency:g}",
        "print v(x1.well) i(vsupply)",
        "alter vsupply acmag = 0", "alter vbias acmag = 1", f"ac lin 1 {frequency:g} {frequency:g}",
        "print v(x1.bot) i(vbias)", ".endc", ".end", ""])
    output, _ = spice.run("well", deck, folder, models=False)
    numbers = {}
    for key in ("v(x1.well)", "i(vsupply)", "v(x1.bot)", "i(vbias)"):
        match = re.search(rf"^{re.escape(key)} = ([-\d.e+]+),([-\d.e+]+)", output, re.MULTILINE)
        assert match, f"{key} missing from the ngspice output"
        numbers[key] = complex(float(match.group(1)), float(match.group(2)))
    omega = 2 * math.pi * frequency
    current = -numbers["i(vsupply)"]
    resistance = ((1 - numbers["v(x1.well)"]) / current).real
    capacitance = (current / numbers["v(x1.well)"]).imag / omega
    bias_current = -numbers["i(vbias)"]
    coupling = (bias_current / (1 - numbers["v(x1.bot)"])).imag / omega
    return resistance, capacitance, coupling


@pytest.mark.parametrize("count", [1, 12, 20, 32])
def test_merged_cells_scale_the_well_network(tmp_path, count):
    text = bridge_cell()
    found = elements(text)
    lines = segments.subckt("\n".join(segments.joined(text)), "bridge_cell")
    merged = "\n".join(segments.scaled(lines, f"bridge_cell_x{count}", count))
    resistance, capacitance, coupling = well_network(tmp_path, merged, f"bridge_cell_x{count}")
    well_capacitance = sum(value_of(found[name][3]) for name in WELL_ELEMENTS if name[0] == "C")
    assert resistance == pytest.approx(value_of(found["Rwell"][3]) / count, rel=1e-3)
    assert capacitance == pytest.approx(count * well_capacitance, rel=1e-3, abs=0)
    assert coupling == pytest.approx(count * value_of(found["Cn"][3]), rel=1e-3, abs=0)


def test_a_merge_that_leaves_the_resistor_whole_is_caught(tmp_path):
    text = bridge_cell()
    lines = segments.subckt("\n".join(segments.joined(text)), "bridge_cell")
    merged = "\n".join(segments.scaled(lines, "bridge_cell_x12", 12))
    whole = re.sub(r"^(Rwell .*) m=12$", r"\1 m=1", merged, flags=re.MULTILINE)
    assert whole != merged
    resistance, _, _ = well_network(tmp_path, whole, "bridge_cell_x12")
    assert resistance == pytest.approx(value_of(elements(text)["Rwell"][3]), rel=1e-3)


def drain_to_body(folder, device_line):
    """Capacitance from drain to body pin of one device at an operating point of the drain-side source."""
    fields = device_line.split()
    line = " ".join(["N1", "d", "g", "s", "b"] + [field for field in fields[5:] if field != "w=1"])
    deck = "\n".join(["* junction charge at the body pin",
                      f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk'))}/asap7/models/ngspice/7nm_TT.pm",
                      line, "vd d 0 dc 0.48 ac 1", "vg g 0 0.415", "vs s 0 0.667", "vb b 0 0.7",
                      ".control", "ac lin 1 1e9 1e9", "print i(vb)", ".endc", ".end", ""])
    output, _ = spice.run("body", deck, folder)
    match = re.search(r"^i\(vb\) = ([-\d.e+]+),([-\d.e+]+)", output, re.MULTILINE)
    assert match, "i(vb) missing from the ngspice output"
    return float(match.group(2)) / (2 * math.pi * 1e9)


def test_junction_charge_returns_through_the_body_pin(tmp_path):
    line = " ".join(elements(bridge_cell())["Msrcpb"])
    bare = re.sub(r" (asej|adej|psej|pdej)=\S+", "", line)
    assert bare != line
    # about 4.9 fF of drain junction at 220 mV of reverse bias, and next to nothing without it
    assert drain_to_body(tmp_path / "rule", line) == pytest.approx(4.9e-15, rel=0.1, abs=0)
    assert abs(drain_to_body(tmp_path / "bare", bare)) < 0.1e-15
