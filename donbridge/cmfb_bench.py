import sys

import numpy as np

from donbridge import spice
from donbridge.loopgain import double_injection, margins
from donbridge.measure import MeasureError
from donbridge.spice import ROOT, SimulationError
from donbridge.stimulus import (DRIVER_LEVELS as LEVELS, DRIVER_OPTIONS as OPTIONS, calibrated_trim, driver_lines,
                                supply_lines)

LANE_PARTS = [ROOT / "bench/channel.spice", ROOT / "bench/farend.spice"]
START_HZ = 1.0
STOP_HZ = 20e9
POINTS_PER_DECADE = 20

# COMMON-MODE LOADS
# The driver bench has ctap's 20 pF and the pads; in the lane the far end floats, so the
# common mode also sees both open lines.
LOADS = {
    "driver": ["rfar txp txn 100"],
    "lane": ["xchannel txp txn farp farn 0 channel", "xfarend farp farn 0 farend"],
}


def bench_body(trim, load):
    """The driver held in data state 1, with the CMFB loop broken at vbn by a probe.

    vprobe sits in series between the OTA output (vbn_ota) and the bridge gates (vbn), and
    iprobe injects into vbn_ota. The first run drives vprobe, the second iprobe; the DC
    operating point is untouched because both carry no DC.
    """
    lines = supply_lines()
    lines.append("* DATA STATE 1")
    lines += ["v_main main 0 {vdd}", "v_mainb mainb 0 0", "v_post post 0 0", "v_postb postb 0 {vdd}"]
    lines += driver_lines(trim, instance="driver_core", vbn_pins="vbn_ota vbn ")
    lines.append("* LOOP BREAK")
    lines.append("vprobe vbn vbn_ota dc 0 ac 1")
    lines.append("iprobe 0 vbn_ota dc 0 ac 0")
    lines.append(f"* LOAD: {load}")
    lines += LOADS[load]
    lines.append(OPTIONS)
    lines.append(".control")
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    lines.append(sweep)
    lines.append(f"write voltage_{load}.raw v(vbn) v(vbn_ota)")
    lines.append("alter @vprobe[acmag] = 0")
    lines.append("alter @iprobe[acmag] = 1")
    lines.append(sweep)
    lines.append(f"write current_{load}.raw i(vprobe)")
    lines.append(".endc")
    return "\n".join(lines)


def loop_gain(voltage, current):
    """Loop gain at the vbn break from the two injection runs."""
    frequency = voltage["frequency"]
    if current["frequency"].shape != frequency.shape or not np.allclose(current["frequency"], frequency):
        raise SimulationError("the two injection sweeps have different frequencies")
    voltage_ratio = -voltage["v(vbn_ota)"] / voltage["v(vbn)"]
    probe = -current["i(vprobe)"]
    current_ratio = (1 - probe) / probe
    return frequency, double_injection(voltage_ratio, current_ratio)


def run_load(header, netlist, folder, trim, load):
    includes = LEVELS + (LANE_PARTS if load == "lane" else [])
    for path in includes:
        if not path.is_file():
            raise SimulationError(f"{path.relative_to(ROOT)} is missing")
    text = spice.deck(f"cmfb loop gain, {load} load", bench_body(trim, load), header, netlist, includes)

    # Raw files left by an earlier run in this folder must not pass for this run's.
    raws = [folder / f"voltage_{load}.raw", folder / f"current_{load}.raw"]
    for path in raws:
        path.unlink(missing_ok=True)
    spice.run(f"loop_{load}", text, folder)

    for path in raws:
        if not path.is_file():
            raise SimulationError(f"{path.name} was not written; see loop_{load}.log")
    voltage, current = (spice.read_raw(path) for path in raws)
    frequency, loop = loop_gain(voltage, current)
    np.savez_compressed(folder / f"loop_{load}.npz", frequency=frequency, loop=loop)
    return margins(frequency, loop)


def main():
    header, netlist, folder = spice.signoff_env()
    vdd = spice.corner_param("vdd")
    trim, _, _ = calibrated_trim(header, netlist, folder, vdd)

    figures = {}
    for load in LOADS:
        crossover, phase_margin, gain_margin = run_load(header, netlist, folder, trim, load)
        figures[f"crossover_mhz_{load}"] = crossover / 1e6
        figures[f"pm_deg_{load}"] = phase_margin
        figures[f"gm_db_{load}"] = gain_margin
    figures["trim_code"] = trim
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        sys.exit(1)
