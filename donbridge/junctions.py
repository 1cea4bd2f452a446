import re
import sys
from pathlib import Path

# Each device is one row of nfin fins at the fin pitch, and each source or drain diffusion is half
# a contacted gate pitch long. Its junction is that rectangle: area width x length, perimeter
# all four sides.
FIN_PITCH = 27e-9
CPP = 54e-9
DIFFUSION = CPP / 2

DEVICE = re.compile(r"^[MN]\S*\s", re.IGNORECASE)
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.IGNORECASE)
KEYS = ("asej", "adej", "psej", "pdej")


class JunctionError(ValueError):
    pass


def junction(nfin):
    if not isinstance(nfin, int) or nfin < 1:
        raise JunctionError(f"nfin must be a whole number of fins, not {nfin!r}")
    width = nfin * FIN_PITCH
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return {"asej": area, "adej": area, "psej": perimeter, "pdej": perimeter}


def with_junctions(line):
    """A device line with its four junction parameters; other lines come back unchanged."""
    if not DEVICE.match(line):
        return line
    fins = NFIN.findall(line)
    if len(fins) != 1:
        raise JunctionError(f"device without one nfin: {line.strip()}")
    present = [key for key in KEYS if re.search(rf"\b{key}\s*=", line, re.IGNORECASE)]
    if present:
        raise JunctionError(f"device already gives {', '.join(present)}: {line.strip()}")
    values = junction(int(fins[0]))
    extra = " ".join(f"{key}={values[key]:.4g}" for key in KEYS)
    return f"{line.rstrip()} {extra}"


def rewrite(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise JunctionError(f"{path} is empty")
    path.write_text("\n".join(with_junctions(line) for line in lines) + "\n")


if __name__ == "__main__":
    try:
        for name in sys.argv[1:]:
            rewrite(name)
    except (OSError, JunctionError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        sys.exit(1)
