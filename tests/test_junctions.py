import re
from pathlib import Path

import pytest

from donbridge.junctions import JunctionError, junction, with_junctions

ROOT = Path(__file__).resolve().parent.parent


def test_known_device():
    # 48 fins: 1.296 um of diffusion width, 27 nm long
    values = junction(48)
    assert values["asej"] == pytest.approx(1.296e-6 * 27e-9)
    assert values["adej"] == values["asej"]
    assert values["psej"] == pytest.approx(2 * (1.296e-6 + 27e-9))
    assert values["pdej"] == values["psej"]


def test_scales_with_fins():
    one, two = junction(1), junction(2)
    assert two["asej"] == pytest.approx(2 * one["asej"])
    assert two["psej"] - one["psej"] == pytest.approx(2 * 27e-9)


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
            assert float(found.group(1)) == pytest.approx(value, rel=1e-3), f"{name}: {line}"
        count += 1
    assert count > 300
