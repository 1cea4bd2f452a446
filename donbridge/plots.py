import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 62.5e-12


def eye_plot(waves, output, title):
    data = np.load(waves)
    time, diff = data["time"], data["diff"]
    first_launch, latency, phase = float(data["first_launch"]), int(data["latency"]), float(data["phase"])
    settle = 32
    start = first_launch + (settle + latency) * UI
    keep = time >= start
    # two UI wide, with the slicing phase in the middle
    position = ((time[keep] - first_launch) / UI - latency - phase + 1.0) % 2.0
    cuts = np.flatnonzero(np.diff(position) < 0) + 1

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for segment_time, segment_volts in zip(np.split(position, cuts), np.split(diff[keep], cuts)):
        axes.plot((segment_time - 1.0) * UI * 1e12, segment_volts * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axvline(0, color="gray", linewidth=0.8, linestyle="--")
    axes.axhline(0, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the slicing phase (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def training_plot(trace, output, title, answers=()):
    """Calibration replica code (tc) of both sweeps and tap code of the search against the clk500
    cycle, and beside them the far end's fe_metric at each tap code that the search asked for."""
    rows = [tuple(row) for row in trace]
    if not rows or any(len(row) != 3 for row in rows):
        raise ValueError("a training trace is a list of (cycle, phase, code) rows")
    phases = {"cal_a": ("tc, cal_swap low", "tab:blue"), "cal_b": ("tc, cal_swap high", "tab:orange"),
              "search": ("tap code", "tab:green")}
    unknown = sorted({row[1] for row in rows} - set(phases))
    if unknown:
        raise ValueError(f"unknown training phase: {', '.join(map(str, unknown))}")
    answers = [tuple(row) for row in answers]
    if any(len(row) != 2 or not all(isinstance(value, int) for value in row) for row in answers):
        raise ValueError("far-end answers are (tap code, fe_metric) pairs of whole numbers")

    figure, panels = plt.subplot_mosaic([["trim", "trim"], ["tap", "metric"]], figsize=(7, 4.5), dpi=80)
    for phase, (label, color) in phases.items():
        cycles = [row[0] for row in rows if row[1] == phase]
        codes = [row[2] for row in rows if row[1] == phase]
        if cycles:
            axes = panels["tap"] if phase == "search" else panels["trim"]
            axes.step(cycles, codes, where="post", color=color, label=label)
    panels["trim"].set_ylabel("tc")
    panels["trim"].set_xlabel("clk500 cycle")
    panels["tap"].set_ylabel("tap code")
    panels["tap"].set_xlabel("clk500 cycle")
    panels["trim"].set_title(title)
    for axes in (panels["trim"], panels["tap"]):
        axes.legend(loc="best", fontsize=8)

    metric = panels["metric"]
    if answers:
        codes, metrics = zip(*answers)
        metric.plot(codes, metrics, marker="o", color="tab:green", label="fe_metric")
        best = max(answers, key=lambda row: row[1])
        metric.axvline(best[0], color="gray", linewidth=0.8, linestyle="--")
        metric.legend(loc="best", fontsize=8)
    metric.set_xlabel("tap code")
    metric.set_ylabel("fe_metric (mV)")
    for axes in panels.values():
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": None})
    plt.close(figure)


def margin_plot(scan, output, title):
    """Eye height against the sampling phase, bare and at 1e-12, from model.margin_scan."""
    phases = np.asarray(scan["phase_ui"], dtype=float)
    curves = {"bare eye": np.asarray(scan["bare"], dtype=float), "1e-12, 300 fs rms and ripple": np.asarray(scan["at_ber"], dtype=float)}
    if phases.ndim != 1 or len(phases) < 2 or any(curve.shape != phases.shape for curve in curves.values()):
        raise ValueError("a margin scan needs one height for every phase")
    if not np.isfinite(curves["bare eye"]).any():
        raise ValueError("the margin scan has no open phase")

    # phase from the bare eye's best, one UI either side
    centre = phases[np.argmax(curves["bare eye"])]
    top = np.nanmax(curves["bare eye"][np.isfinite(curves["bare eye"])]) * 1e3

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for (label, curve), color in zip(curves.items(), ("tab:blue", "tab:red")):
        shown = np.where(np.isfinite(curve), curve, np.nan)
        axes.plot(phases - centre, shown * 1e3, color=color, label=label)
    axes.axhline(0, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlim(-1.0, 1.0)
    axes.set_ylim(-0.5 * abs(top), 1.2 * abs(top))
    axes.set_xlabel("sampling phase from the best (UI)")
    axes.set_ylabel("far-end eye height (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="donbridge.plots")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--eye", help="lane_waves.npz of a lane run")
    source.add_argument("--training", help="rtl/train.json of a train run")
    source.add_argument("--margin", help="model.json of a train run; its rtl/train.json gives the tap code")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title")
    options = parser.parse_args(argv)
    path = options.eye or options.training or options.margin
    if not Path(path).is_file():
        print(f"plots: {path} is missing; run the bench first", file=sys.stderr)
        return 1
    if options.margin:
        from donbridge import model, train

        trained = Path(path).parent / "rtl" / "train.json"
        if not trained.is_file():
            print(f"plots: {trained} is missing; run the bench first", file=sys.stderr)
            return 1
        parameters = model.Parameters.load(path)
        tap = json.loads(trained.read_text())["tap_code"]
        scan = model.margin_scan(parameters, train.lane_bits(), tap)
        margin_plot(scan, options.output, options.title or f"margin scan, link model, tap code {tap}")
    elif options.eye:
        eye_plot(options.eye, options.output, options.title or "far-end eye, tt, schematic lane")
    else:
        trained = json.loads(Path(path).read_text())
        if "answers" not in trained:
            print(f"plots: {path} holds no far-end answers", file=sys.stderr)
            return 1
        training_plot(trained["trace"], options.output, options.title or "training on the link model, tt",
                      trained["answers"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
