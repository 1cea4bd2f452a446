import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="donbridge.plots")
    parser.add_argument("--eye", required=True, help="lane_waves.npz of a lane run")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", default="far-end eye, tt, schematic lane")
    options = parser.parse_args(argv)
    if not Path(options.eye).is_file():
        print(f"plots: {options.eye} is missing; run the lane first", file=sys.stderr)
        return 1
    eye_plot(options.eye, options.output, options.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
