import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import tapscan

FIGURES = ("vcmref_target_mv", "vcmref_mv", "vcm_mv", "bottom_sat_margin_mv", "top_sat_margin_mv", "swing_mvppd",
           "bridge_current_ma", "vbn_mv", "tap_rdiff_4g_ohm", "trim_code", "driver_cpu_s")
POINT = re.compile(r"^([a-z]+)_vdd_([0-9.]+)_")

# The die sits a few millivolts under the 0.7 V source, so the tap lands a little under its target.
TARGET_TOLERANCE_MV = 5.0


class StudyError(Exception):
    pass


def figures(text):
    """Every "name = number" line of a bench's output, read as the tap scan reads them."""
    try:
        return tapscan.figures(text)
    except tapscan.ScanError as error:
        raise StudyError(str(error)) from None


def run_figures(folder):
    """The study's figures of one signoff sim folder of the driver bench, with its corner and supply."""
    logs = sorted(Path(folder).rglob("command.log"))
    if len(logs) != 1:
        raise StudyError(f"{folder} holds {len(logs)} command.log files, not one")
    point = POINT.match(logs[0].parent.name)
    if not point:
        raise StudyError(f"{logs[0].parent.name} names no corner and supply")
    values = figures(logs[0].read_text())
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StudyError(f"{logs[0]} has no {', '.join(missing)}")
    row = {name: values[name] for name in FIGURES}
    if abs(row["vcmref_mv"] - row["vcmref_target_mv"]) > TARGET_TOLERANCE_MV:
        raise StudyError(f"{logs[0]}: vcmref is {row['vcmref_mv']:.1f} mV against a target of "
                         f"{row['vcmref_target_mv']:.1f} mV")
    row["corner"] = point[1]
    row["vdd"] = float(point[2])
    return row


def crossing(xs, ys):
    """First x, from the low end, at which y reaches zero, by straight lines between the points.

    None when y keeps one sign over the whole range."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or len(xs) < 2:
        raise StudyError("a crossing needs two or more points, each with an x and a y")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise StudyError("a point is not finite")
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    if np.any(np.diff(xs) == 0):
        raise StudyError("two points share an x")
    for index in range(len(xs)):
        if ys[index] == 0:
            return float(xs[index])
        if index and ys[index - 1] * ys[index] < 0:
            share = ys[index - 1] / (ys[index - 1] - ys[index])
            return float(xs[index - 1] + share * (xs[index] - xs[index - 1]))
    return None


def corner_summary(rows):
    """Where the margins run out and where they balance, in vcmref, for the rows of one corner."""
    corners = {row["corner"] for row in rows}
    if len(corners) != 1:
        raise StudyError(f"one corner at a time, got {sorted(corners)}")
    vcmref = [row["vcmref_mv"] for row in rows]
    top = [row["top_sat_margin_mv"] for row in rows]
    bottom = [row["bottom_sat_margin_mv"] for row in rows]
    return dict(corner=corners.pop(),
                bottom_limit=crossing(vcmref, bottom),
                top_limit=crossing(vcmref, top),
                balance=crossing(vcmref, np.subtract(top, bottom)))


def grouped(rows):
    """Rows by corner, each list in rising vcmref; every run must share one supply."""
    if not rows:
        raise StudyError("no run to read")
    supplies = {row["vdd"] for row in rows}
    if len(supplies) != 1:
        raise StudyError(f"the runs are at different supplies: {sorted(supplies)}")
    groups = {}
    for row in rows:
        groups.setdefault(row["corner"], []).append(row)
    for corner, group in groups.items():
        targets = [row["vcmref_target_mv"] for row in group]
        if len(set(targets)) != len(targets):
            raise StudyError(f"a vcmref was run twice at {corner}")
        group.sort(key=lambda row: row["vcmref_mv"])
    return groups


def limit_text(limit, margins, side):
    """Where one source is saturated over the vcmrefs run, in words."""
    if limit is not None:
        return f"{side} {limit:.0f} mV"
    return "over the whole range" if min(margins) > 0 else "nowhere in the range"


def report(groups):
    lines = ["| Corner | vcmref (mV) | Pad common mode (mV) | Bottom margin (mV) | Top margin (mV) | Swing (mVppd) "
             "| Bridge (mA) | vbn (mV) | Tap resistance at 4 GHz (ohm) | Trim code |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, group in groups.items():
        for row in group:
            lines.append(f"| {corner} | {row['vcmref_mv']:.1f} | {row['vcm_mv']:.1f} | {row['bottom_sat_margin_mv']:.1f} "
                         f"| {row['top_sat_margin_mv']:.1f} | {row['swing_mvppd']:.0f} | {row['bridge_current_ma']:.2f} "
                         f"| {row['vbn_mv']:.0f} | {row['tap_rdiff_4g_ohm']:.0f} | {row['trim_code']:.0f} |")
    lines.append("")
    for corner, group in groups.items():
        found = corner_summary(group)
        bottom = limit_text(found["bottom_limit"], [row["bottom_sat_margin_mv"] for row in group], "above")
        top = limit_text(found["top_limit"], [row["top_sat_margin_mv"] for row in group], "below")
        balance = "nowhere in the range" if found["balance"] is None else f"at {found['balance']:.0f} mV"
        lines.append(f"{corner}: bottom source saturated {bottom}, top source saturated {top}, margins equal {balance}")
    cpu = sum(row["driver_cpu_s"] for group in groups.values() for row in group)
    lines.append(f"study_cpu_s = {cpu:.0f}")
    return "\n".join(lines)


def plot(groups, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    figure, (margins, swing, resistance) = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
    for corner, group in groups.items():
        color = colors.get(corner, "black")
        vcmref = [row["vcmref_mv"] for row in group]
        margins.plot(vcmref, [row["bottom_sat_margin_mv"] for row in group], "o-", color=color,
                     label=f"bottom, {corner}")
        margins.plot(vcmref, [row["top_sat_margin_mv"] for row in group], "s--", color=color, label=f"top, {corner}")
        swing.plot(vcmref, [row["swing_mvppd"] for row in group], "o-", color=color, label=corner)
        resistance.plot(vcmref, [row["tap_rdiff_4g_ohm"] for row in group], "o-", color=color, label=corner)
    margins.axhline(0, color="gray", linewidth=0.8)
    margins.set_xlabel("vcmref (mV)")
    margins.set_ylabel("saturation margin (mV)")
    margins.legend(fontsize=7)
    swing.set_xlabel("vcmref (mV)")
    swing.set_ylabel("swing (mVppd)")
    swing.legend(fontsize=7)
    resistance.set_xlabel("vcmref (mV)")
    resistance.set_ylabel("tap resistance at 4 GHz (ohm)")
    resistance.legend(fontsize=7)
    vdd = next(iter(groups.values()))[0]["vdd"]
    for axes in (margins, swing, resistance):
        axes.axvline(vdd / 2 * 1e3, color="gray", linewidth=0.8, linestyle=":")
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"driver bench at {vdd:g} V, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m donbridge.cm_study")
    parser.add_argument("folders", nargs="+", help="signoff sim output folders of the driver bench")
    parser.add_argument("--plot", help="write the margins and the swing against vcmref to this PNG")
    options = parser.parse_args(argv)
    try:
        groups = grouped([run_figures(folder) for folder in options.folders])
        print(report(groups))
        if options.plot:
            plot(groups, options.plot)
    except (StudyError, OSError) as error:
        print(f"cm_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
