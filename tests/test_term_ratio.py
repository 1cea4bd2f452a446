import re

import pytest

from test_tcoil import CWIRE, NETLISTS, SPREADS, value


# TERMINATION RATIO

TERM_RATIO = 0.93


def devices(name):
    """Resistor values (spreads at 1) and device fins of one netlisted cell, by element name."""
    path = NETLISTS / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make netlist"
    ones = {"cwire": CWIRE, **{spread: 1.0 for spread in SPREADS}}
    resistors, fins = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] == "R":
            resistors[fields[0]] = value(fields[3], ones)
        elif fields and fields[0][0] == "M":
            fins[fields[0]] = int(re.search(r"\bnfin=(\d+)", line).group(1))
    return resistors, fins


def term_pairs():
    """(term element, replica element) for every resistor and switch of both term halves."""
    pairs = []
    for side in "pn":
        pairs.append((f"R{side}fix", "Rfix"))
        pairs += [(f"R{side}{bit}", f"Rleg{bit}") for bit in range(6)]
        pairs += [(f"M{side}{bit}", f"Msw{bit}") for bit in range(6)]
    return pairs


def test_term_legs_are_one_ratio_of_the_replica():
    term_resistors, term_fins = devices("term")
    replica_resistors, replica_fins = devices("zq_replica")
    pairs = term_pairs()
    assert {name for name, _ in pairs} == set(term_resistors) | set(term_fins)
    for term, replica in pairs:
        if term[0] == "R":
            assert term_resistors[term] / replica_resistors[replica] == pytest.approx(TERM_RATIO / 200, rel=5e-4), term
        else:
            assert term_fins[term] == pytest.approx(replica_fins[replica] * 200 / TERM_RATIO, abs=0.5), term
