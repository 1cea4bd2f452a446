from pathlib import Path

import pytest

from donbridge.fanout import FanoutError, declared_loads, device_counts, netlist_cells, subcircuits

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build/netlist"

INVERTER = """.subckt inv a y vdd vss
Mn y a vss vss nmos_lvt w=1 l=20n nfin=2
Mp y a vdd vdd pmos_lvt w=1 l=20n nfin=2
.ends
"""


def test_counts_known_chain():
    top = "x1 a b vdd vss inv\nx2 b c vdd vss inv\nx3 b d vdd vss inv\nNkeep b c vss vss nmos_lvt l=20n nfin=1\n"
    counts = device_counts(top, subcircuits(INVERTER))
    assert counts["b"] == 7
    assert counts["a"] == 2
    assert counts["c"] == 3


def test_bulk_is_not_a_reach():
    counts = device_counts("Nx d g s sub nmos_lvt l=20n nfin=1\n", {})
    assert "sub" not in counts


def test_unknown_cell_fails():
    with pytest.raises(FanoutError):
        device_counts("x1 a b vdd vss nokit_inv\n", subcircuits(INVERTER))


def test_wrong_pin_count_fails():
    with pytest.raises(FanoutError):
        device_counts("x1 a b vdd inv\n", subcircuits(INVERTER))


def test_declared_loads_read_and_repeat():
    assert declared_loads("Cfan_k0 k0 vss '10*cwire*cspread'\nCw1 x vss 'cwire*cspread'\n") == {"k0": 10}
    with pytest.raises(FanoutError):
        declared_loads("Ca k0 vss '10*cwire*cspread'\nCb k0 vss '12*cwire*cspread'\n")


def test_serializer_loads_match_the_cells():
    if not (NETLISTS / "mux41.spice").is_file():
        pytest.fail("build/netlist is missing; run make netlist")
    text = (ROOT / "spice/serializer.spice").read_text()
    body = text.split(".subckt serializer", 1)[1].split(".ends serializer", 1)[0]
    counts = device_counts(body, netlist_cells(NETLISTS))
    loads = declared_loads(body)
    clocks = [f"k{j}" for j in range(4)] + [f"kb{j}" for j in range(4)]
    for net in clocks + ["clk2g", "c2gb", "q0", "q1", "q2", "q3", "q3d"]:
        assert loads.get(net) == counts[net], net
    for net, count in counts.items():
        if count >= 8 and net not in ("vdd", "vss"):
            assert net in loads, f"{net} reaches {count} devices and has no fan-out load"
