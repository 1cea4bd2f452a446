import re
from dataclasses import dataclass

import pytest

from donbridge.spice import ROOT

PARTS = [ROOT / "bench" / name for name in ("channel.spice", "package.spice", "farend.spice")]
SPREADS = ("rspread", "cspread", "lspread", "cwire", "wire_scale")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


# NETLIST PARSER

@dataclass
class Element:
    name: str
    nodes: tuple
    value: float = None


def spice_value(token):
    match = NUMBER.fullmatch(token)
    if not match:
        raise ValueError(f"not a plain SPICE number: {token!r}")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def parse_element(line):
    """R, L and C lines take two nodes and a plain value; X and T lines are kept by name and nodes."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in "rlc":
        if len(tokens) != 4:
            raise ValueError(f"{line!r}: an {kind.upper()} line needs two nodes and one value")
        return Element(tokens[0], tuple(tokens[1:3]), spice_value(tokens[3]))
    if kind == "x" and len(tokens) >= 3 and "=" not in line:
        return Element(tokens[0], tuple(tokens[1:-1]))
    if kind == "t" and len(tokens) >= 6 and all("=" in token for token in tokens[5:]):
        return Element(tokens[0], tuple(tokens[1:5]))
    raise ValueError(f"{line!r}: not an element of a bench part")


def read_part(path):
    """Subcircuits of a bench file as {name: (pins, elements)}; fail on a missing, empty or spread file."""
    assert path.is_file(), f"{path} is missing"
    text = path.read_text()
    found = [word for word in SPREADS if word in text.lower()]
    assert not found, f"{path.name} uses a corner spread: {', '.join(found)}"

    parts, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            parts[current] = (tuple(words[2:]), [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is None:
            raise ValueError(f"{path.name}: {line!r} is outside a subcircuit")
        else:
            parts[current][1].append(parse_element(line))
    assert parts and all(elements for _, elements in parts.values()), f"{path.name} holds no element"
    return parts


# CORNER SPREADS

@pytest.mark.parametrize("path", PARTS, ids=lambda path: path.name)
def test_part_has_no_corner_spread(path):
    read_part(path)


@pytest.mark.parametrize("line, spread", [("Rterm inp inn '100*rspread'", "rspread"),
                                          ("Lpackage quiet mid '0.5n*lspread'", "lspread")])
def test_spread_is_caught(tmp_path, line, spread):
    path = tmp_path / "spread.spice"
    path.write_text(f".subckt farend inp inn vss\n{line}\n.ends farend\n")
    with pytest.raises(AssertionError, match=spread):
        read_part(path)


def test_missing_part_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        read_part(tmp_path / "package.spice")


def test_empty_part_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt package quiet die vss\n* nothing here\n.ends package\n")
    with pytest.raises(AssertionError, match="no element"):
        read_part(path)


# VALUES

def test_package_values():
    pins, elements = read_part(ROOT / "bench/package.spice")["package"]
    assert pins == ("quiet", "die", "vss")
    inductors = [e for e in elements if e.name[0] in "lL"]
    resistors = [e for e in elements if e.name[0] in "rR"]
    assert len(elements) == 2 and len(inductors) == 1 and len(resistors) == 1
    assert inductors[0].value == pytest.approx(0.5e-9)
    assert resistors[0].value == pytest.approx(50e-3)
    shared = set(inductors[0].nodes) & set(resistors[0].nodes)
    ends = set(inductors[0].nodes) ^ set(resistors[0].nodes)
    assert len(shared) == 1 and ends == {"quiet", "die"}, "package is not one series path from quiet to die"
    assert "quiet" in resistors[0].nodes, "the resistor must sit at quiet, so that quiet has a conductance at DC"


def test_farend_values():
    pins, elements = read_part(ROOT / "bench/farend.spice")["farend"]
    assert pins == ("inp", "inn", "vss")
    assert len(elements) == 3
    resistors = [e for e in elements if e.name[0] in "rR"]
    capacitors = sorted((e for e in elements if e.name[0] in "cC"), key=lambda e: e.nodes)
    assert len(resistors) == 1 and set(resistors[0].nodes) == {"inp", "inn"}
    assert resistors[0].value == pytest.approx(100.0)
    assert [set(c.nodes) for c in capacitors] == [{"inn", "vss"}, {"inp", "vss"}]
    assert [c.value for c in capacitors] == pytest.approx([200e-15, 200e-15])


# PARSER

@pytest.mark.parametrize("token, value", [("50m", 50e-3), ("0.5n", 0.5e-9), ("200f", 200e-15), ("100", 100.0),
                                          ("2meg", 2e6), ("1.5k", 1.5e3), ("1e-3", 1e-3), ("3.3U", 3.3e-6)])
def test_spice_value(token, value):
    assert spice_value(token) == pytest.approx(value)


@pytest.mark.parametrize("line", ["Rterm inp inn 1OO", "Cpadp inp 200f", "Lpackage quiet mid 0.5n 2",
                                  "Rpackage mid die {50m}", "Rpackage mid die 50mohm", "Qbad a b c"])
def test_parser_rejects_garbled_line(line):
    with pytest.raises(ValueError):
        parse_element(line)
