import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from donbridge.spice import PROGRESS, ROOT

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
PENDING = ROOT / "signoff/pending"
POLL_S = 2.0


class FollowError(ValueError):
    pass


def rows(output):
    """(name, status, figure) of every judged row that signoff printed."""
    found = []
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if match is None:
            raise FollowError(f"unreadable row line: {line!r}")
        found.append(match.groups())
    return found


def pending_keys(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def summary(label, output, status, pending):
    """The last line of a run: whether the bench ran, and the rows that it missed."""
    found = rows(output)
    if not found:
        return f"{label} did not run to the end (exit {status}), so no row was judged"
    missed = [(name, figure) for name, state, figure in found if not state.startswith("met")]
    if not missed:
        if status != 0:
            return f"{label} ran and met all {len(found)} rows, but signoff exited {status}"
        return f"{label} ran and met all {len(found)} rows"
    listed = sum(f"tx:spec:{name}" in pending for name, _ in missed)
    names = "; ".join(f"{name} ({figure.split(' at ')[0]})" for name, figure in missed)
    return (f"{label} ran and missed {len(missed)} of {len(found)} rows, {listed} of them listed in "
            f"signoff/pending: {names}")


def follow(command, progress, log, label):
    """Run command with its steps shown as they are appended to progress, then its output and a summary."""
    progress.parent.mkdir(parents=True, exist_ok=True)
    progress.write_text("")
    shown = 0
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                   env=os.environ | {PROGRESS: str(progress.resolve())})
        while True:
            done = process.poll() is not None
            lines = progress.read_text().splitlines()
            for line in lines[shown:]:
                print(f"{label}: {line}", flush=True)
            shown = len(lines)
            if done:
                break
            time.sleep(POLL_S)
    output = Path(log).read_text(errors="replace")
    print(output, end="" if output.endswith("\n") else "\n")
    pending = pending_keys(PENDING.read_text()) if PENDING.is_file() else set()
    print(summary(label, output, process.returncode, pending))
    return process.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m donbridge.follow")
    parser.add_argument("--label", required=True)
    parser.add_argument("--progress", type=Path, required=True)
    parser.add_argument("--log", type=Path, required=True)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command to run")
    return follow(command, options.progress, options.log, options.label)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FollowError as error:
        print(f"follow: {error}", file=sys.stderr)
        sys.exit(1)
