import os
import sys
from pathlib import Path

from . import logic_cases, rtl

MODULES = {
    "training_cases": [case["name"] for case in logic_cases.CASES],
    "reset_cases": list(logic_cases.RESET_CASES),
}
OUT_OF_RANGE = {case["name"] for case in logic_cases.CASES if case.get("out_of_range")}


def tally(results, records):
    """Figures and misses from {module: results} and {module: records}."""
    failures = []
    cal_timeouts = 0
    unknown_bits = 0
    for module, names in MODULES.items():
        outcome = results[module]
        entries = records[module]
        extra = sorted(set(outcome) - set(names))
        if extra:
            raise rtl.RtlError(f"{module} ran cases that the bench does not list: {', '.join(extra)}")
        for name in names:
            if name not in outcome:
                failures.append((name, "did not run"))
                continue
            passed, message = outcome[name]
            entry = entries.get(name)
            if passed and entry is None:
                raise rtl.RtlError(f"{name} passed but left no record")
            if entry is not None and entry.get("passed") != passed:
                raise rtl.RtlError(f"{name}: its record and cocotb's result disagree")
            if not passed:
                failures.append((name, message))
            if passed and name in OUT_OF_RANGE and entry.get("cal_timeout") == 1:
                cal_timeouts += 1
            if module == "reset_cases":
                if entry is None or not isinstance(entry.get("unknown_bits"), int):
                    raise rtl.RtlError(f"{name} gave no count of unknown bits")
                unknown_bits += entry["unknown_bits"]
    return {"failures": len(failures), "cal_timeouts": cal_timeouts, "reset_unknown_bits": unknown_bits,
            "cases": sum(len(names) for names in MODULES.values())}, failures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise rtl.RtlError("SIGNOFF_DIR is unset (run through `signoff sim signoff/tx.toml logic`)")
    folder = Path(folder)
    runner, _ = rtl.build(folder)
    results, records = {}, {}
    for module in MODULES:
        results[module] = rtl.run(module, folder, runner=runner)
        records[module] = rtl.read_records(folder / f"{module}.records.jsonl")

    figures, failures = tally(results, records)
    for name, message in failures:
        print(f"logic: missed {name}: {message.splitlines()[0] if message else 'failed'}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except rtl.RtlError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
