import math
from dataclasses import replace
from pathlib import Path

from . import plant as plant_model

ROOT = Path(__file__).resolve().parent.parent
PLANT_FILES = ROOT / "tests" / "cases"

# zq_comp's decision delay at half a trim step, measured at ss (the slowest corner) by the
# zqcomp bench, and twice it; the longest sits just inside the default wait.
DECISION_DELAY_PS = plant_model.REFERENCE_DECISION_DELAY_PS
LONGEST_DECISION_PS = 5900.0

# Common-mode recovery after cal_done, measured at ss (the slowest corner) by the cmfb bench,
# and one just inside the default CM_WAIT of 32 x 256 clk500 cycles (16.38 us).
CM_RECOVERY_PS = plant_model.REFERENCE_CM_RECOVERY_PS
LONGEST_RECOVERY_PS = 16.0e6

CROSSINGS = (20.1, 20.5, 20.6, 20.9)
OFFSET_STEPS = (0.0, 0.45, -0.45, 3.0, -3.0)

# Crossings near each end of the trim range. An offset of 1.5 steps still leaves both sweeps a
# crossing (one of them at code 1 or 63), and one of 3 steps pushes a sweep off the range, which
# must end in cal_timeout.
RANGE_ENDS = {
    "low": (1.6, {1.5: None, -1.5: None, 3.0: "b", -3.0: "a"}),
    "high": (61.4, {1.5: None, -1.5: None, 3.0: "a", -3.0: "b"}),
}

CORNERS = ("tt", "ss", "ff")

# reset values of TRIM_DEFAULT and TAP_DEFAULT, which a time-out must leave
TRIM_DEFAULT = 32
TAP_DEFAULT = 9

SEARCH_TABLES = {
    "search_best_inside": plant_model.REFERENCE_EYE_MV,
    "search_best_at_0": (90.0, 80.0, 72.0, 65.0, 60.0, 52.0, 47.0, 40.0, 33.0, 25.0, 18.0, 10.0, 5.0),
    "search_best_at_11": (10.0, 18.0, 25.0, 33.0, 40.0, 47.0, 52.0, 60.0, 65.0, 72.0, 80.0, 90.0, 86.0),
    "search_best_at_12": (10.0, 18.0, 25.0, 33.0, 40.0, 47.0, 52.0, 60.0, 65.0, 72.0, 80.0, 90.0, 91.0),
    "search_tie": (40.0, 50.0, 60.0, 70.0, 80.0, 85.0, 88.0, 86.0, 88.0, 70.0, 60.0, 50.0, 40.0),
    "search_flat": (64.0,) * 13,
    "search_saturated": (100.0, 150.0, 200.0, 260.0, 300.0, 255.0, 200.0, 150.0, 100.0, 50.0, 20.0, 0.0, 0.0),
    "search_rounding": (50.0, 60.0, 70.0, 87.4, 87.5, 86.0, 80.0, 70.0, 60.0, 50.0, 40.0, 30.0, 20.0),
    "search_closed_eyes": (-20.0, -10.0, -5.0, -1.0, -30.0, -40.0, -2.0, -3.0, -50.0, -60.0, -70.0, -80.0, -90.0),
}


def _offset_name(crossing, steps):
    sign = "p" if steps >= 0 else "m"
    return f"offset_{crossing:.1f}_{sign}{abs(steps):.2f}".replace(".", "_")


def build():
    cases = []
    for corner in CORNERS:
        cases.append({"name": f"plant_{corner}", "kind": "training", "corner": corner, "expect": "bracket"})

    for name, rext in (("rext_high", 1600.0), ("rext_low", 700.0), ("rext_open", None)):
        cases.append({"name": name, "kind": "training", "rext_ohm": rext, "expect": "timeout",
                      "timeout_sweep": "a", "out_of_range": True})
    cases.append({"name": "cycle_limit", "kind": "training", "crossing": 20.6, "cal_limit": 1,
                  "expect": "timeout", "timeout_sweep": "a"})

    for crossing in CROSSINGS:
        for steps in OFFSET_STEPS:
            cases.append({"name": _offset_name(crossing, steps), "kind": "training", "crossing": crossing,
                          "offset_steps": steps, "expect": "bracket"})

    for end, (crossing, offsets) in RANGE_ENDS.items():
        for steps, sweep in offsets.items():
            case = {"name": _offset_name(crossing, steps).replace("offset", f"end_{end}"), "kind": "training",
                    "crossing": crossing, "offset_steps": steps, "expect": "timeout" if sweep else "bracket"}
            if sweep:
                case["timeout_sweep"] = sweep
            cases.append(case)

    for name, mismatch in (("mismatch_plus", 0.015), ("mismatch_minus", -0.015)):
        cases.append({"name": name, "kind": "training", "crossing": 20.6, "ical_mismatch": mismatch,
                      "expect": "bracket"})

    # The last delay sits just inside the default wait, (DECIDE + 2) clk500 cycles after the strobe.
    for delay in (DECISION_DELAY_PS, 2 * DECISION_DELAY_PS, LONGEST_DECISION_PS):
        cases.append({"name": f"decision_delay_{delay:.0f}ps", "kind": "training", "crossing": 20.6,
                      "offset_steps": 0.45, "decision_delay_ps": delay, "expect": "bracket"})

    for name, recovery in (("cm_recovery_measured", CM_RECOVERY_PS), ("cm_recovery_longest", LONGEST_RECOVERY_PS)):
        cases.append({"name": name, "kind": "training", "crossing": 20.6, "cm_recovery_ps": recovery,
                      "eye_mv": SEARCH_TABLES["search_best_at_0"], "expect": "bracket"})

    cases.append({"name": "fe_valid_missing", "kind": "training", "crossing": 20.5, "far_end": "silent",
                  "expect": "bracket", "requests": [0]})
    cases.append({"name": "fe_valid_stuck_high", "kind": "training", "crossing": 20.5, "far_end": "stuck_high",
                  "expect": "bracket", "requests": []})
    cases.append({"name": "fe_valid_never_falls", "kind": "training", "crossing": 20.5, "far_end": "never_falls",
                  "expect": "bracket", "requests": [0]})
    cases.append({"name": "fe_valid_stale", "kind": "training", "crossing": 20.5, "far_end": "stale",
                  "eye_mv": SEARCH_TABLES["search_best_at_12"], "expect": "bracket"})
    for mode in ("early_pulse", "early_held"):
        cases.append({"name": f"fe_valid_{mode}", "kind": "training", "crossing": 20.5, "far_end": mode,
                      "eye_mv": SEARCH_TABLES["search_best_at_12"], "expect": "bracket"})
    for name, table in SEARCH_TABLES.items():
        cases.append({"name": name, "kind": "training", "crossing": 20.5, "eye_mv": table, "expect": "bracket"})

    cases.append({"name": "data_during_search", "kind": "training", "crossing": 20.5, "source": "data",
                  "data_word": 0x0000FFFF, "expect": "bracket"})

    for name in ("prbs_generator", "gearbox_order", "gearbox_pattern", "data_input_order",
                 "prbs_checker_clean", "prbs_checker_single", "prbs_checker_dead", "prbs_checker_seed_error",
                 "prbs_checker_slip", "prbs_checker_count", "prbs_checker_saturate",
                 "registers_defaults", "registers_write_read", "tap_clamp"):
        cases.append({"name": name, "kind": name})
    return cases


CASES = build()
RESET_CASES = ("reset_clock_stopped", "reset_clock_stopped_after_run")


def case_plant(case):
    """The plant that a training case runs on; a corner case reads its file."""
    if "corner" in case:
        return plant_model.load(PLANT_FILES / f"plant_{case['corner']}.json")
    base = plant_model.reference()
    changes = {}
    if "crossing" in case:
        changes["rext_ohm"] = plant_model.rext_for_crossing(base, case["crossing"])
        changes["comparator_offset_v"] = case.get("offset_steps", 0.0) * base.step_v(math.floor(case["crossing"]))
    if "rext_ohm" in case:
        changes["rext_ohm"] = case["rext_ohm"]
    for key in ("ical_mismatch", "decision_delay_ps", "cm_recovery_ps", "eye_mv"):
        if key in case:
            changes[key] = tuple(case[key]) if key == "eye_mv" else case[key]
    return replace(base, **changes)
