import json
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in
           ("tx_gearbox.sv", "tx_prbs.sv", "tx_seq.sv", "tx_regs.sv", "tx_top.sv")]
BENCH_DIR = ROOT / "tests" / "logic"
TOP = "tx_top"
TIMESCALE = ("1ps", "1ps")


class RtlError(RuntimeError):
    pass


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RtlError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RtlError(f"cocotb is not installed ({error})") from None
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    for path in (str(BENCH_DIR), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return get_runner("icarus")


def build(folder):
    """Compile the RTL with Icarus into folder/sim_build; never inside the source tree."""
    folder = Path(folder).resolve()
    if folder == ROOT or ROOT / "rtl" in (folder, *folder.parents) or BENCH_DIR in (folder, *folder.parents):
        raise RtlError(f"{folder} lies in the source tree")
    for source in SOURCES:
        if not source.is_file():
            raise RtlError(f"{source} is missing")
    runner = _runner()
    build_dir = folder / "sim_build"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build_dir, build_args=["-g2012"],
                     timescale=TIMESCALE, always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise RtlError(f"the RTL did not build (see {folder / 'build.log'}): {error}") from None
    return runner, build_dir


def run(module, folder, plant=None, env=None, runner=None):
    """Run every cocotb test of a module in tests/logic; returns {test name: (passed, message)}.

    plant, a plant JSON file, reaches the tests as DONBRIDGE_PLANT. Cases also append their own
    records to folder/MODULE.records.jsonl (DONBRIDGE_RECORDS)."""
    folder = Path(folder).resolve()
    env = dict(env or {})
    if plant is not None:
        from . import plant as plant_model

        plant = Path(plant).resolve()
        plant_model.load(plant)
        env["DONBRIDGE_PLANT"] = str(plant)
    if runner is None:
        runner, build_dir = build(folder)
    else:
        build_dir = folder / "sim_build"
    records = folder / f"{module}.records.jsonl"
    results = folder / f"{module}.results.xml"
    for path in (records, results):
        path.unlink(missing_ok=True)
    extra_env = {"DONBRIDGE_RECORDS": str(records), "COCOTB_RANDOM_SEED": "1", **env}
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=folder,
                    results_xml=str(results), extra_env=extra_env, timescale=TIMESCALE,
                    log_file=folder / f"{module}.log")
    except (RuntimeError, SystemExit) as error:
        raise RtlError(f"the simulation of {module} failed (see {folder / (module + '.log')}): {error}") from None
    return parse_results(results)


def parse_results(path):
    """{test name: (passed, message)} from cocotb's xUnit file; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"{path} is missing, so the simulation gave no result")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RtlError(f"{path} is not readable xUnit ({error})") from None
    outcome = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise RtlError(f"{path} holds a test case with no name")
        bad = [child for child in case if child.tag in ("failure", "error", "skipped")]
        message = "; ".join(filter(None, (child.get("message") or (child.text or "").strip()[:300] for child in bad)))
        outcome[name] = (not bad, message or (bad[0].tag if bad else ""))
    if not outcome:
        raise RtlError(f"{path} lists no test case")
    return outcome


def read_records(path):
    path = Path(path)
    if not path.is_file():
        return {}
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            entries[entry["case"]] = entry
        except (json.JSONDecodeError, KeyError, TypeError):
            raise RtlError(f"{path}:{number} is not a case record") from None
    return entries


def train(plant_path, folder):
    """Full training (calibration, then the tap search) of the RTL on one plant file.

    Returns trim_code, tap_code, cal_timeout, seq_timeout, code_a, code_b, trace, a list of
    (clk500 cycle, phase, code) rows with phase cal_a, cal_b or search, and answers, the far end's
    (tap code, fe_metric) in the order asked; also folder/train.json."""
    plant_path = Path(plant_path).resolve()
    folder = Path(folder).resolve()
    output = folder / "train.json"
    output.unlink(missing_ok=True)
    outcome = run("train_run", folder, plant=plant_path, env={"DONBRIDGE_TRAIN_OUT": str(output)})
    passed, message = outcome.get("train_run", (False, "no result"))
    if not passed or not output.is_file():
        raise RtlError(f"training on {plant_path} did not run to its end: {message}")
    result = json.loads(output.read_text())
    result["trace"] = [tuple(row) for row in result["trace"]]
    result["answers"] = [tuple(row) for row in result["answers"]]
    return result


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m donbridge.rtl PLANT.json FOLDER")
    try:
        print(json.dumps({key: value for key, value in train(sys.argv[1], sys.argv[2]).items() if key not in ("trace", "answers")}))
    except (RtlError, ValueError) as error:
        sys.exit(f"rtl: {error}")
