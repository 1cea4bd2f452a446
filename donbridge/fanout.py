import re
from pathlib import Path

LOAD = re.compile(r"^C\w*\s+(\S+)\s+\S+\s+'(\d+)\*cwire\*cspread'", re.IGNORECASE)


class FanoutError(ValueError):
    pass


def subcircuits(text):
    """Ports and device terminals (drain, gate, source) of every .subckt in a netlist."""
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = (fields[2:], [])
        elif keyword.startswith(".ends"):
            name = None
        elif name is not None and keyword[0] in "mn":
            if len(fields) < 5:
                raise FanoutError(f"device line too short: {line}")
            cells[name][1].append(set(fields[1:4]))
    return cells


def device_counts(top, cells):
    """Devices that each net of a .subckt body reaches through its instances and own devices."""
    counts = {}
    for line in top.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            cell, pins = fields[-1], fields[1:-1]
            if cell not in cells:
                raise FanoutError(f"{fields[0]} uses {cell}, which no netlist defines")
            ports, devices = cells[cell]
            if len(ports) != len(pins):
                raise FanoutError(f"{fields[0]} gives {len(pins)} pins to {cell}, which has {len(ports)}")
            for port, net in zip(ports, pins):
                counts[net] = counts.get(net, 0) + sum(1 for terminals in devices if port in terminals)
        elif kind in "mn":
            for net in set(fields[1:4]):
                counts[net] = counts.get(net, 0) + 1
    return counts


def declared_loads(text):
    """Fan-out loads written as N*cwire*cspread, by net."""
    loads = {}
    for line in text.splitlines():
        match = LOAD.match(line.strip())
        if match:
            net, count = match.group(1), int(match.group(2))
            if net in loads:
                raise FanoutError(f"{net} has two fan-out loads")
            loads[net] = count
    return loads


def netlist_cells(folder):
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        cells.update(subcircuits(path.read_text()))
    return cells
