import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def signoff_env():
    """Header, netlist and run folder that signoff hands a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset (use `signoff sim signoff/tx.toml BENCH`)")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def corner_param(name, default=None):
    """A corner parameter as signoff exports it (SIGNOFF_RSPREAD and so on)."""
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value in (None, ""):
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is unset")
        return default
    return float(value)


def spiceinit(folder, models=True):
    # OSDI models load from .spiceinit; one thread a run.
    lines = ["set num_threads=1"]
    if models:
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
        if not osdi.is_file():
            raise SimulationError(f"{osdi} is missing")
        lines.insert(0, f"osdi {osdi}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(title, body, header, netlist, includes=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


usage = {"cpu_s": 0.0, "peak_mb": 0.0}

# PROGRESS
# signoff keeps a bench's output until the bench ends, so a run started by `make lane` names a
# file in DONBRIDGE_PROGRESS, and each step is appended to it as it starts and ends.
PROGRESS = "DONBRIDGE_PROGRESS"


def progress(text):
    path = os.environ.get(PROGRESS)
    if path:
        with open(path, "a") as stream:
            stream.write(text.rstrip() + "\n")


def run(name, text, folder, tstop=None, raw=None, minutes=60, models=True):
    """Run one deck in folder; fail on any error, an abort, or a transient that stopped short.

    The CPU seconds of every run so far add up in usage, beside the largest peak memory."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, models)
    path = folder / f"{name}.sp"
    if raw is not None:
        (folder / raw).unlink(missing_ok=True)
    path.write_text(text)
    log = folder / f"{name}.log"
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    progress(f"{name}: ngspice started")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              stdout=open(log, "w"), stderr=subprocess.STDOUT, timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    usage["cpu_s"] += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    usage["peak_mb"] = max(usage["peak_mb"], after.ru_maxrss / 1024)
    progress(f"{name}: ngspice ended after {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} CPU s")
    output = log.read_text(errors="replace")
    fatal = [line for line in output.splitlines()
             if any(word in line.lower() for word in ("error", "aborted", "timestep too small", "singular matrix", "no such"))
             and "warning" not in line.lower()]
    if done.returncode != 0 or fatal:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}); {'; '.join(fatal[:3])}; see {log}")
    if raw is None:
        return output, None
    raw_path = folder / raw
    if not raw_path.is_file():
        raise SimulationError(f"{name}: {raw_path} was not written; see {log}")
    data = read_raw(raw_path)
    if tstop is not None:
        end = data["time"][-1]
        if end < tstop * (1 - 1e-6):
            raise SimulationError(f"{name}: transient stopped at {end:.4g} s of {tstop:.4g} s; see {log}")
    return output, data


# SOLVER RETRIES
# A deck that carries a set of solver options runs through run_with_options. The first set must
# run it. Each further set that a run needed is a solver retry, kept with the node that ngspice
# blamed, and every bench prints their count as solver_retries.
retries = []
BLAME = (re.compile(r'trouble with node "([^"]+)"'), re.compile(r"node (\S+) is nan"),
         re.compile(r"singular matrix:\s+check nodes? (\S+)"))


def reported_node(text):
    """The node that ngspice blamed in the log of a failed run, or None."""
    for pattern in BLAME:
        found = pattern.findall(text)
        if found:
            return found[-1]
    return None


def option_sets(options):
    """The options texts in order: a non-empty list of distinct texts, each opening with an .option line."""
    if isinstance(options, str) or not isinstance(options, (list, tuple)) or not options:
        raise SimulationError(f"solver options must be a non-empty list of .option texts, got {options!r}")
    for text in options:
        if not isinstance(text, str) or not text.strip().lower().startswith(".option"):
            raise SimulationError(f"solver options must each open with an .option line, got {text!r}")
    if len(set(options)) != len(options):
        raise SimulationError("a set of solver options is listed twice")
    return list(options)


def run_with_options(name, body, options, header, netlist, folder, title=None, includes=(), marker=None,
                     tstop=None, raw=None, retry=None, check=None):
    """Run body once for each options text in turn, in place of its marker line, until a run goes through.

    marker is the line of body that the options replace, the first options text when None.
    retry(error, options) says whether a failed run goes on to those options next (always when
    None), and check(output, data) may reject a run that ngspice finished by raising
    SimulationError. Every run after the first counts one retry. When no run goes through, the
    last error is raised."""
    options = option_sets(options)
    marker = options[0] if marker is None else marker
    if body.splitlines().count(marker) != 1:
        raise SimulationError(f"{name}: the deck must hold the line {marker!r} exactly once")
    error = None
    for index, text in enumerate(options):
        if error is not None:
            if retry is not None and not retry(error, text):
                continue
            node = reported_node(str(error)) or reported_node(log_text(folder, name)) or "no node"
            retries.append((name, node))
            progress(f"{name}: solver retry after trouble at {node}")
            print(f"{name}: solver retry after trouble at {node}", file=sys.stderr)
        lines = [text if line == marker else line for line in body.splitlines()]
        deck_text = deck(title or name, "\n".join(lines), header, netlist, includes)
        try:
            output, data = run(name, deck_text, folder, tstop=tstop, raw=raw)
            if check is not None:
                check(output, data)
            return output, data
        except SimulationError as failure:
            error = failure
    raise error


def log_text(folder, name):
    path = Path(folder) / f"{name}.log"
    return path.read_text(errors="replace") if path.is_file() else ""


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real or complex), by lower-case name."""
    blob = Path(path).read_bytes()
    names, count, points, complex_data, binary, offset = [], 0, 0, False, True, 0
    while True:
        end = blob.index(b"\n", offset)
        line = blob[offset:end].decode("latin-1")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            complex_data = "complex" in line.lower()
        elif key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(count):
                end = blob.index(b"\n", offset)
                fields = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if not names or points == 0:
        raise SimulationError(f"{path}: no vectors")
    if binary:
        kind = np.complex128 if complex_data else np.float64
        values = np.frombuffer(blob, dtype=kind, count=count * points, offset=offset)
        table = values.reshape(points, count)
    else:
        numbers = []
        for token in blob[offset:].decode("latin-1").split():
            if "," in token:
                real, imaginary = token.split(",")
                numbers.append(complex(float(real), float(imaginary)))
            else:
                try:
                    numbers.append(float(token))
                except ValueError:
                    continue
        table = np.array(numbers).reshape(points, count + 1)[:, 1:] if len(numbers) == points * (count + 1) else None
        if table is None:
            raise SimulationError(f"{path}: ascii raw file is garbled")
    data = {name: table[:, index] for index, name in enumerate(names)}
    if "time" in data:
        data["time"] = np.real(data["time"])
    if "frequency" in data:
        data["frequency"] = np.real(data["frequency"])
    return data
