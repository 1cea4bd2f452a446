import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("tap_code", "eye_height_mv", "eye_width_ui", "bit_errors", "bits_checked", "model_eye_lane_bits_mv",
           "model_error_pct")
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class ScanError(Exception):
    pass


def figures(text):
    """Every "name = number" line of a bench's output."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise ScanError(f"{match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise ScanError(f"{match[1]} is {match[2]}")
            found[match[1]] = value
    return found


def run_figures(folder):
    """The lane figures of one run folder of signoff sim, with the code the training found."""
    logs = sorted(Path(folder).rglob("command.log"))
    if len(logs) != 1:
        raise ScanError(f"{folder} holds {len(logs)} command.log files, not one")
    values = figures(logs[0].read_text())
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ScanError(f"{logs[0]} has no {', '.join(missing)}")
    row = {name: values[name] for name in FIGURES}
    row["trained_tap_code"] = values.get("trained_tap_code", values["tap_code"])
    return row


def summary(rows):
    """Best lane code, the trained code and the model's agreement over the codes run."""
    if not rows:
        raise ScanError("no run to compare")
    trained = {row["trained_tap_code"] for row in rows}
    if len(trained) != 1:
        raise ScanError(f"the runs trained different codes: {sorted(trained)}")
    codes = [row["tap_code"] for row in rows]
    if len(set(codes)) != len(codes):
        raise ScanError(f"a tap code was run twice: {codes}")
    best = max(rows, key=lambda row: row["eye_height_mv"])
    model_best = max(rows, key=lambda row: row["model_eye_lane_bits_mv"])
    trained = trained.pop()
    return dict(trained=trained, lane_best=best["tap_code"], model_best=model_best["tap_code"],
                within_one=abs(best["tap_code"] - trained) <= 1,
                worst_error_pct=max(row["model_error_pct"] for row in rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m donbridge.tapscan")
    parser.add_argument("folders", nargs="+", help="signoff sim output folders of the lane bench")
    options = parser.parse_args(argv)
    try:
        rows = sorted((run_figures(folder) for folder in options.folders), key=lambda row: -row["tap_code"])
        result = summary(rows)
    except (ScanError, OSError) as error:
        print(f"tapscan: {error}", file=sys.stderr)
        return 1
    print("| Tap code | Lane eye (mV) | Lane width (UI) | Bits wrong / compared | Model eye (mV) | Model error (%) |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['tap_code']:.0f} | {row['eye_height_mv']:.1f} | {row['eye_width_ui']:.2f} | "
              f"{row['bit_errors']:.0f} / {row['bits_checked']:.0f} | {row['model_eye_lane_bits_mv']:.1f} | "
              f"{row['model_error_pct']:.1f} |")
    print(f"trained_tap_code = {result['trained']:.0f}")
    print(f"lane_best_tap_code = {result['lane_best']:.0f}")
    print(f"model_best_tap_code = {result['model_best']:.0f}")
    print(f"lane_best_within_one_code = {int(result['within_one'])}")
    print(f"worst_model_error_pct = {result['worst_error_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
