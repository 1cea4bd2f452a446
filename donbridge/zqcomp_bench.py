import sys

from donbridge import comparator, spice
from donbridge.measure import MeasureError
from donbridge.spice import SimulationError


def figures(found):
    return {
        "wrong_decisions": found["wrong_decisions"],
        "start_state": found["start_state"],
        "start_state_towards_high": found["start_state_towards_high"],
        "start_state_towards_low": found["start_state_towards_low"],
        "decision_delay_ps": found["decision_delay"] * 1e12,
        "offset_mv": found["offset"] * 1e3,
        "residual_offset_mv": found["residual"] * 1e3,
        "half_step_mv": found["half_step"] * 1e3,
    }


def main():
    header, netlist, folder = spice.signoff_env()
    found = comparator.measure(header, netlist, folder, spice.corner_param("vdd"), spice.corner_param("rspread"))
    values = figures(found)
    values["solver_retries"] = len(spice.retries)
    values["zqcomp_cpu_s"] = spice.usage["cpu_s"]
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"zqcomp: {error}", file=sys.stderr)
        sys.exit(1)
