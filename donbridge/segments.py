import re
from collections import defaultdict
from pathlib import Path

from donbridge.spice import ROOT, SimulationError
from donbridge.stimulus import tap_levels

# MERGED SEGMENTS
# With no mismatch in a run, the 32 predriver and bridge-cell pairs whose tap pins sit at one
# level see the same inputs and make the same currents, so a run may hold each such group as
# one pair with every element multiplied by the group's size. ngspice does not pass an
# instance's m to the OSDI devices inside it, so the copies are written out with each
# element's own m scaled. Pairs whose lines differ in anything but their own nets stay apart.
DRIVER = ROOT / "spice/driver.spice"
PAIRS = (("Xpre", "predrv"), ("Xcell", "bridge_cell"))
SCALED = "NMRC"
LOW_PINS = ("vss", "0")


class SegmentError(SimulationError):
    pass


def subckt(text, name):
    """Lines of one subcircuit, .subckt and .ends included, from a netlist without continuation lines."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SegmentError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    for index in range(starts[0], len(lines)):
        if lines[index].split()[:1] == [".ends"]:
            return lines[starts[0]:index + 1]
    raise SegmentError(f"{name} has no .ends")


def scaled(lines, name, count):
    """A copy of a subcircuit under name with each element's m multiplied by count."""
    out = [" ".join([".subckt", name] + lines[0].split()[2:])]
    for line in lines[1:-1]:
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise SegmentError("continuation lines are not read here")
        if line[0].upper() not in SCALED:
            raise SegmentError(f"no rule to scale the element {line.split()[0]}")
        found = re.findall(r"(?<=\s)m=(\S+)", line)
        if len(found) > 1:
            raise SegmentError(f"{line.split()[0]} gives m twice")
        if found:
            try:
                factor = float(found[0])
            except ValueError:
                raise SegmentError(f"{line.split()[0]} has m={found[0]}, not a number") from None
            line = re.sub(r"(?<=\s)m=\S+", f"m={factor * count:g}", line)
        else:
            line = f"{line} m={count}"
        out.append(line)
    out.append(f".ends {name}")
    return out


def joined(text):
    """Netlist lines with continuation lines joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def groups(core, levels):
    """Segments of driver_core grouped by what their pair of lines does at the given pin levels.

    core holds driver_core's lines; levels gives the level (0 or 1) of each static pin that a
    segment may take, such as the tap pins. Returns (indices, pre line, cell line) for each
    group, with the fields of the group's first segment."""
    segments = defaultdict(dict)
    for line in core:
        fields = line.split()
        for prefix, cell in PAIRS:
            if fields and fields[0].startswith(prefix) and fields[0][len(prefix):].isdigit():
                if fields[-1] != cell:
                    raise SegmentError(f"{fields[0]} is a {fields[-1]}, not a {cell}")
                segments[int(fields[0][len(prefix):])][prefix] = fields
    if not segments or any(len(pair) != len(PAIRS) for pair in segments.values()):
        raise SegmentError("driver_core holds no segments, or a segment without both of its lines")
    counts = defaultdict(int)
    for line in core:
        if not line.startswith("*"):
            for net in set(line.split()[1:]):
                counts[net] += 1
    grouped = {}
    for index in sorted(segments):
        pre, cell = segments[index]["Xpre"], segments[index]["Xcell"]
        shape = signature(pre, cell, counts, levels)
        grouped.setdefault(shape, []).append((index, pre, cell))
    return [([index for index, _, _ in members], members[0][1], members[0][2]) for members in grouped.values()]


def signature(pre, cell, counts, levels):
    """What a segment's two lines connect to: its own nets by order of appearance, static pins by level."""
    own = {}
    shape = []
    for fields in (pre, cell):
        row = [fields[-1]]
        for net in fields[1:-1]:
            if counts[net] == 2 and net in pre and net in cell:
                row.append(own.setdefault(net, f"own{len(own)}"))
            elif net in levels:
                row.append(f"level{levels[net]}")
            elif net in LOW_PINS:
                row.append("level0")
            else:
                row.append(net)
        shape.append(tuple(row))
    return tuple(shape)


def merged_driver(cells_text, levels, driver_text=None):
    """driver.spice with equal segments merged for these static pin levels, and the scaled cells it needs.

    Returns the netlist's text and the groups' segment indices."""
    driver_text = DRIVER.read_text() if driver_text is None else driver_text
    lines = joined(driver_text)
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "driver_core"]]
    if len(start) != 1:
        raise SegmentError("driver.spice must define driver_core once")
    end = next((index for index in range(start[0], len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise SegmentError("driver_core has no .ends")
    core = lines[start[0] + 1:end]
    cells = {cell: subckt("\n".join(joined(cells_text)), cell) for _, cell in PAIRS}

    found = groups(core, levels)
    body, definitions = [], []
    for members, pre, cell in found:
        count = len(members)
        body.append(f"* segments {' '.join(str(index) for index in members)}")
        body.append(" ".join(pre[:-1] + [f"predrv_x{count}"]))
        body.append(" ".join(cell[:-1] + [f"bridge_cell_x{count}"]))
    for count in sorted({len(members) for members, _, _ in found}):
        for _, cell in PAIRS:
            definitions += scaled(cells[cell], f"{cell}_x{count}", count) + [""]
    segment_line = re.compile(r"^(Xpre|Xcell)\d+\s")
    kept = [line for line in core if not segment_line.match(line)]
    header = ["* DRIVER WITH MERGED SEGMENTS",
              f"* Made by donbridge/segments.py from spice/driver.spice and the cells, {len(found)} groups.", ""]
    merged = header + definitions + lines[:start[0] + 1] + body + kept + lines[end:]
    return "\n".join(merged) + "\n", [members for members, _, _ in found]


def includes(folder, cells_path, tap_code, levels, switching=()):
    """A deck's include list with spice/driver.spice replaced by the driver merged at this tap code.

    Tap pins named in switching change level during the run, all together, so their segments
    form a group of their own. The merged netlist is written into folder. Returns the list and
    the groups' segment indices."""
    if DRIVER not in levels:
        raise SegmentError(f"the includes hold no {DRIVER.name} to merge")
    pins = tap_levels(tap_code)
    unknown = sorted(set(switching) - set(pins))
    if unknown:
        raise SegmentError(f"no tap pin {', '.join(unknown)} to switch")
    pins.update({pin: "switching" for pin in switching})
    text, found = merged_driver(Path(cells_path).read_text(), pins)
    name = f"driver_tap{tap_code}" + "".join(f"_{pin}" for pin in sorted(switching, key=lambda pin: int(pin[3:])))
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return [path if level == DRIVER else level for level in levels], found
