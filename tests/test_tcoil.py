import math
import re

import numpy as np
import pytest

from donbridge import spice
from donbridge.spice import ROOT, SimulationError

NETLISTS = ROOT / "build/netlist"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SPREADS = {"rspread": 1.3, "cspread": 1.7, "lspread": 1.9}
CWIRE = 0.15e-15
COIL_ELEMENTS = {"R1", "L1", "L2", "K1", "R2", "Cb", "Cw_a", "Cw_b"}
R0 = 50.0


# NETLIST READER

def factor(token, params):
    if token in params:
        return params[token]
    match = NUMBER.fullmatch(token)
    if not match:
        raise ValueError(f"not a number or a known parameter: {token!r}")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def value(expression, params):
    """A product of numbers and parameters, as the cells write their values."""
    return float(np.prod([factor(token, params) for token in expression.strip("'").split("*")]))


def read_cell(name):
    """Pins and elements of one netlisted leaf cell: {element: (nodes, value expression)}."""
    path = NETLISTS / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make netlist"
    pins, elements = None, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            pins = fields[2:]
        elif fields[0][0] in "RLC":
            assert fields[4:] in ([], ["m=1"]), f"{name}: {line}"
            elements[fields[0]] = (tuple(fields[1:3]), fields[3])
        elif fields[0][0] == "K":
            elements[fields[0]] = (tuple(fields[1:3]), fields[3])
    assert pins is not None and elements, f"{name} holds no subcircuit"
    return pins, elements


def spread_of(expression):
    """The one spread that scales an element's value, found by moving each spread alone."""
    params = {"cwire": CWIRE, **{name: 1.0 for name in SPREADS}}
    base = value(expression, params)
    moved = [name for name in SPREADS
             if not math.isclose(value(expression, {**params, name: SPREADS[name]}), base, rel_tol=1e-9)]
    assert len(moved) <= 1, f"{expression} takes {moved}"
    if moved:
        scaled = value(expression, {**params, moved[0]: SPREADS[moved[0]]})
        assert math.isclose(scaled, base * SPREADS[moved[0]], rel_tol=1e-9), f"{expression} is not linear in {moved[0]}"
    return moved[0] if moved else None


# SPREADS

def test_coil_elements_take_their_own_spread():
    pins, elements = read_cell("tcoil")
    assert pins == ["pad", "ctr", "term", "vss"]
    assert set(elements) == COIL_ELEMENTS
    wanted = {"R": "rspread", "L": "lspread", "C": "cspread"}
    for name, (_, expression) in elements.items():
        if name[0] != "K":
            assert spread_of(expression) == wanted[name[0]], name


def test_pad_and_esd_split_the_specification_200ff():
    pad = read_cell("pad")[1]
    esd = read_cell("esd")[1]
    assert len(pad) == len(esd) == 1
    ones = {"cwire": CWIRE, **{name: 1.0 for name in SPREADS}}
    (pad_nodes, pad_value), = pad.values()
    (esd_nodes, esd_value), = esd.values()
    assert pad_nodes == esd_nodes == ("p", "vss")
    assert value(pad_value, ones) == pytest.approx(50e-15)
    assert value(esd_value, ones) == pytest.approx(150e-15)
    assert spread_of(pad_value) == spread_of(esd_value) == "cspread"


@pytest.mark.parametrize("expression, spread", [("'0.69n*lspread'", "lspread"), ("'3.5*rspread'", "rspread"),
                                                ("'cwire*cspread'", "cspread"), ("'100'", None)])
def test_spread_reader_known_answer(expression, spread):
    assert spread_of(expression) == spread


@pytest.mark.parametrize("expression", ["'0.69n*lspread*rspread'", "'0.69x*lspread'", "'3.5*rpsread'"])
def test_spread_reader_rejects_garbled_values(expression):
    with pytest.raises((AssertionError, ValueError)):
        spread_of(expression)


# CONSTANT-RESISTANCE DESIGN

def coil_values(elements, spreads=None):
    spreads = {name: 1.0 for name in SPREADS} if spreads is None else spreads
    params = {"cwire": CWIRE, **spreads}
    values = {name: value(expression, params) for name, (_, expression) in elements.items() if name[0] != "K"}
    values["k"] = float(elements["K1"][1])
    return values


def test_coil_is_a_constant_resistance_design():
    _, elements = read_cell("tcoil")
    coil = coil_values(elements)
    assert elements["K1"][0] == ("L1", "L2")
    assert coil["L1"] == pytest.approx(coil["L2"])
    assert coil["k"] == pytest.approx(1 / 3, abs=1e-3)
    tap = (coil["L1"] + coil["L2"] + 2 * coil["k"] * coil["L1"]) / R0 ** 2
    assert coil["Cb"] == pytest.approx(tap / 8, rel=0.02)


def test_both_halves_run_from_pad_to_term():
    _, elements = read_cell("tcoil")
    assert elements["R1"][0] == ("pad", "a") and elements["L1"][0] == ("a", "ctr")
    assert elements["L2"][0] == ("ctr", "b") and elements["R2"][0] == ("b", "term")
    assert set(elements["Cb"][0]) == {"pad", "term"}


# AC AGAINST A NODAL CALCULATION

def nodal_input_impedance(frequency, coil, tap, load):
    """Input impedance at pad of an aiding T-coil, tap capacitance at ctr and load at term.

    Unknowns are the node voltages pad, a, ctr, b, term and the currents of L1 (a to ctr) and
    L2 (ctr to b); 1 A flows into pad."""
    mutual = coil["k"] * np.sqrt(coil["L1"] * coil["L2"])
    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * np.pi * f
        matrix = np.zeros((7, 7), dtype=complex)
        pad, a, ctr, b, term, first, second = range(7)

        def admittance(n1, n2, y):
            matrix[n1, n1] += y
            if n2 is not None:
                matrix[n2, n2] += y
                matrix[n1, n2] -= y
                matrix[n2, n1] -= y

        admittance(pad, a, 1 / coil["R1"])
        admittance(b, term, 1 / coil["R2"])
        admittance(pad, term, s * coil["Cb"])
        admittance(a, None, s * coil["Cw_a"])
        admittance(b, None, s * coil["Cw_b"])
        admittance(ctr, None, s * tap)
        admittance(term, None, 1 / load)
        for branch, (plus, minus) in ((first, (a, ctr)), (second, (ctr, b))):
            matrix[plus, branch] += 1
            matrix[minus, branch] -= 1
            matrix[branch, plus] += 1
            matrix[branch, minus] -= 1
        matrix[first, first] -= s * coil["L1"]
        matrix[first, second] -= s * mutual
        matrix[second, first] -= s * mutual
        matrix[second, second] -= s * coil["L2"]
        source = np.zeros(7, dtype=complex)
        source[pad] = 1
        result.append(np.linalg.solve(matrix, source)[pad])
    return np.array(result)


def simulated_input_impedance(folder, cell_text, spreads, tap, load):
    params = " ".join(f"{name}={level:g}" for name, level in spreads.items())
    deck = "\n".join([
        "* tcoil against a nodal calculation",
        f".param {params} cwire={CWIRE:g}",
        cell_text,
        "iin 0 pad dc 0 ac 1",
        "xcoil pad ctr term 0 tcoil",
        f"ctap ctr 0 {tap:g}",
        f"rload term 0 {load:g}",
        ".control",
        "ac dec 10 1g 20g",
        "write tcoil.raw v(pad)",
        ".endc",
        ".end",
    ])
    _, data = spice.run("tcoil", deck + "\n", folder, raw="tcoil.raw", minutes=2, models=False)
    return data["frequency"], data["v(pad)"]


def return_loss(impedance):
    return -20 * np.log10(np.abs((impedance - R0) / (impedance + R0)))


@pytest.mark.parametrize("spreads", [{"rspread": 1.0, "cspread": 1.0, "lspread": 1.0},
                                     {"rspread": 1.2, "cspread": 1.1, "lspread": 1.1},
                                     {"rspread": 0.8, "cspread": 0.9, "lspread": 0.9}])
def test_netlisted_coil_matches_the_nodal_calculation(tmp_path, spreads):
    _, elements = read_cell("tcoil")
    coil = coil_values(elements, spreads)
    tap = (coil["L1"] + coil["L2"] + 2 * coil["k"] * coil["L1"]) / R0 ** 2
    text = (NETLISTS / "tcoil.spice").read_text()
    frequency, simulated = simulated_input_impedance(tmp_path, text, spreads, tap, R0)
    expected = nodal_input_impedance(frequency, coil, tap, R0)
    assert np.abs(simulated / expected - 1).max() < 2e-3
    assert np.abs(return_loss(simulated) - return_loss(expected)).max() < 0.03


def test_reversed_half_is_caught(tmp_path):
    _, elements = read_cell("tcoil")
    coil = coil_values(elements)
    tap = (coil["L1"] + coil["L2"] + 2 * coil["k"] * coil["L1"]) / R0 ** 2
    text = (NETLISTS / "tcoil.spice").read_text()
    reversed_text = re.sub(r"^L2 ctr b ", "L2 b ctr ", text, flags=re.MULTILINE)
    assert reversed_text != text
    frequency, simulated = simulated_input_impedance(tmp_path, reversed_text, {name: 1.0 for name in SPREADS}, tap, R0)
    expected = nodal_input_impedance(frequency, coil, tap, R0)
    at_8g = np.argmin(np.abs(frequency - 8e9))
    assert abs(return_loss(simulated[at_8g]) - return_loss(expected[at_8g])) > 3


def test_ideal_coil_is_matched():
    _, elements = read_cell("tcoil")
    coil = coil_values(elements)
    coil.update(R1=1e-6, R2=1e-6, Cw_a=0.0, Cw_b=0.0)
    tap = (coil["L1"] + coil["L2"] + 2 * coil["k"] * coil["L1"]) / R0 ** 2
    frequency = np.linspace(0.5e9, 16e9, 32)
    assert return_loss(nodal_input_impedance(frequency, coil, tap, R0)).min() > 30


def test_coil_capacitance_to_the_substrate_costs_little():
    """The cell leaves the coil's own capacitance to the substrate out; up to 40 fF of it, a
    quarter at each end and half at the tap, must not lower the return loss by 0.5 dB or more."""
    _, elements = read_cell("tcoil")
    coil = coil_values(elements)
    tap = (coil["L1"] + coil["L2"] + 2 * coil["k"] * coil["L1"]) / R0 ** 2
    frequency = np.linspace(0.1e9, 8e9, 80)

    def worst(substrate):
        losses = []
        for f in frequency:
            s = 2j * np.pi * f
            load = 1 / (1 / (R0 - coil["R1"] - coil["R2"]) + s * substrate / 4)
            inner = nodal_input_impedance([f], coil, tap + substrate / 2, load)[0]
            losses.append(return_loss(1 / (1 / inner + s * (50e-15 + substrate / 4))))
        losses = np.array(losses)
        return losses[frequency <= 4e9].min(), losses[frequency >= 4e9].min()

    bare = worst(0.0)
    for substrate in (20e-15, 40e-15):
        assert np.subtract(worst(substrate), bare).min() > -0.5


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulated_input_impedance(tmp_path, "* no cell here", {name: 1.0 for name in SPREADS}, 700e-15, R0)


# DRIVER CORE

def core_lines():
    text = (ROOT / "spice/driver.spice").read_text()
    start = text.index(".subckt driver_core")
    return text[start:text.index(".ends", start)].splitlines()


def test_driver_core_puts_the_bridge_and_esd_on_the_taps():
    lines = [line.split() for line in core_lines()]
    cells = [fields for fields in lines if fields and fields[-1] == "bridge_cell"]
    assert len(cells) == 32 and all(fields[7:9] == ["ctrp", "ctrn"] for fields in cells)
    instances = {fields[0]: fields[1:] for fields in lines if fields and fields[0].startswith("X")}
    assert instances["Xcoilp"] == ["txp", "ctrp", "termp", "vss", "tcoil"]
    assert instances["Xcoiln"] == ["txn", "ctrn", "termn", "vss", "tcoil"]
    assert instances["Xesdp"] == ["ctrp", "vss", "esd"] and instances["Xesdn"] == ["ctrn", "vss", "esd"]
    assert instances["Xterm"][6:8] == ["termp", "termn"]
    loaded = {fields[1] for fields in lines if fields and fields[0].startswith("Cw_")}
    assert {"ctrp", "ctrn"} <= loaded and not {"txp", "txn"} & loaded

