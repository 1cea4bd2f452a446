import numpy as np
import pytest

from donbridge import cmfb_bench, spice
from donbridge.loopgain import margins
from donbridge.spice import SimulationError

FREQUENCY = np.logspace(0, 10, 201)
POLE = 1e3


def known_loop(gain):
    """gain / (1 + jf / 1 kHz), with the second pole of the probe vectors at 1.6 THz."""
    s = 2j * np.pi * FREQUENCY
    return gain / (1 + s / (2 * np.pi * POLE)) / (1 + s * 1e-19 / 1e-6)


def probe_vectors(gain):
    """Probe vectors of a one-sided break whose loop gain is known_loop(gain)."""
    s = 2j * np.pi * FREQUENCY
    y11 = 1e-6
    y12 = gain * y11 / (1 + s / (2 * np.pi * POLE))
    y22 = s * 1e-19
    total = y11 + y12 + y22
    ota = -(y12 + y22) / total
    voltage = {"v(vbn)": ota + 1, "v(vbn_ota)": ota}
    current = {"i(vprobe)": -y22 / total}
    return voltage, current


def write_raw(path, vectors, points=None):
    """An ngspice ascii raw file of an AC sweep over FREQUENCY."""
    names = ["frequency"] + list(vectors)
    columns = [FREQUENCY.astype(complex)] + [np.asarray(values, dtype=complex) for values in vectors.values()]
    lines = ["Title: cmfb loop gain", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(FREQUENCY)):
        for index, column in enumerate(columns):
            prefix = f" {row}" if index == 0 else ""
            lines.append(f"{prefix}\t{column[row].real:.17e},{column[row].imag:.17e}")
    path.write_text("\n".join(lines) + "\n")


def fake_run(written, gain=1000.0, points=None):
    """Stands in for ngspice: writes the named raw files of a loop with the given gain, or none."""
    def run(name, text, folder, **options):
        voltage, current = probe_vectors(gain)
        load = name.removeprefix("loop_")
        if "voltage" in written:
            write_raw(folder / f"voltage_{load}.raw", voltage, points)
        if "current" in written:
            write_raw(folder / f"current_{load}.raw", current, points)
        return "", None
    return run


def leave_stale_files(folder, load, gain=100.0):
    voltage, current = probe_vectors(gain)
    write_raw(folder / f"voltage_{load}.raw", voltage)
    write_raw(folder / f"current_{load}.raw", current)


def run_load(folder, load):
    return cmfb_bench.run_load(folder / "header.spice", folder / "cells.spice", folder, 32, load)


# KNOWN LOOP

@pytest.mark.parametrize("load", ["driver", "lane"])
def test_margins_of_a_known_loop(tmp_path, monkeypatch, load):
    monkeypatch.setattr(spice, "run", fake_run({"voltage", "current"}))
    crossover, phase_margin, gain_margin = run_load(tmp_path, load)
    assert crossover == pytest.approx(POLE * np.sqrt(1000.0 ** 2 - 1), rel=2e-3)
    assert phase_margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000.0 ** 2 - 1))), abs=0.2)
    assert np.isinf(gain_margin)
    saved = np.load(tmp_path / f"loop_{load}.npz")
    assert np.allclose(saved["loop"], known_loop(1000.0), rtol=1e-9)


def test_deck_writes_the_files_that_are_read():
    for load in cmfb_bench.LOADS:
        body = cmfb_bench.bench_body(32, load)
        assert f"write voltage_{load}.raw v(vbn) v(vbn_ota)" in body
        assert f"write current_{load}.raw i(vprobe)" in body


# FILES OF AN EARLIER RUN

def test_this_runs_files_are_read(tmp_path, monkeypatch):
    leave_stale_files(tmp_path, "driver")
    monkeypatch.setattr(spice, "run", fake_run({"voltage", "current"}))
    crossover, _, _ = run_load(tmp_path, "driver")
    assert crossover == pytest.approx(1e6, rel=2e-3)


@pytest.mark.parametrize("written", [set(), {"voltage"}, {"current"}])
def test_stale_files_are_never_read(tmp_path, monkeypatch, written):
    leave_stale_files(tmp_path, "lane")
    monkeypatch.setattr(spice, "run", fake_run(written))
    with pytest.raises(SimulationError, match="was not written"):
        run_load(tmp_path, "lane")


def test_stale_files_of_the_other_load_are_not_read(tmp_path, monkeypatch):
    leave_stale_files(tmp_path, "driver")
    monkeypatch.setattr(spice, "run", fake_run(set()))
    with pytest.raises(SimulationError):
        run_load(tmp_path, "lane")
    assert (tmp_path / "voltage_driver.raw").is_file()


# GARBLED FILES

def test_truncated_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run({"voltage", "current"}, points=len(FREQUENCY) + 5))
    with pytest.raises(SimulationError):
        run_load(tmp_path, "driver")


def test_empty_raw_file_fails(tmp_path, monkeypatch):
    def run(name, text, folder, **options):
        fake_run({"voltage"})(name, text, folder)
        (folder / "current_driver.raw").write_text("")
        return "", None
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises((SimulationError, ValueError)):
        run_load(tmp_path, "driver")


def test_margins_agree_with_the_loop_read(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run({"voltage", "current"}, gain=300.0))
    found = run_load(tmp_path, "driver")
    expected = margins(FREQUENCY, known_loop(300.0))
    assert found == pytest.approx(expected, rel=1e-9)


# COMMON-MODE RECOVERY

def pwl_levels(body, name):
    line = next(line for line in body.splitlines() if line.startswith(f"v_{name}_src "))
    fields = line.split("pwl(")[1].rstrip(")").split()
    return fields[1], fields[-1]


@pytest.mark.parametrize("trim", [49, 17])
def test_recovery_steps_the_trim_from_the_reset_code(trim):
    body = cmfb_bench.recovery_body(trim)
    for bit in range(6):
        before = "{vdd}" if (cmfb_bench.RESET_TRIM >> bit) & 1 else "0"
        after = "{vdd}" if (trim >> bit) & 1 else "0"
        assert pwl_levels(body, f"t{bit}") == (before, after)
        assert pwl_levels(body, f"tc{bit}") == (after, "0")
    assert pwl_levels(body, "cal_en") == ("{vdd}", "0")
    assert pwl_levels(body, "cal_swap") == ("{vdd}", "0")
    drive = next(line for line in body.splitlines() if line.startswith("xdrv "))
    assert " t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tc4 tc5 " in drive
    assert " cal_en cal_swap cal_strobe iref rext cmp_out " in drive
    assert "write recovery.raw v(xdrv.xcore.ctap) v(xdrv.xcore.vcmref) i(vmeas_vddb)" in body


def recovery_data(tau, stop):
    time = np.linspace(0, stop, 20001)
    after = time >= cmfb_bench.STEP_AT
    ctap = np.where(after, 0.356 + 0.085 * np.exp(-(time - cmfb_bench.STEP_AT) / tau), 0.441)
    current = np.where(after, 4.0e-3 - 0.6e-3 * np.exp(-(time - cmfb_bench.STEP_AT) / tau), 3.4e-3)
    vcmref = np.where(time > cmfb_bench.STEP_AT + 1e-9, 0.355, 0.440)
    return {"time": time, "v(xdrv.xcore.ctap)": ctap, "v(xdrv.xcore.vcmref)": vcmref, "i(vmeas_vddb)": current}


def test_recovery_known_answer(tmp_path, monkeypatch):
    # ctap's 2 mV of 85 mV comes after the current's 1% (40 uA of 600 uA)
    data = recovery_data(2e-6, cmfb_bench.RECOVERY_STOP)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", lambda *args: (cmfb_bench.LEVELS, []))
    settle, step = cmfb_bench.recovery(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)
    assert settle == pytest.approx(2e-6 * np.log(85 / 2), rel=2e-3)
    assert step == pytest.approx(0.085, rel=1e-6)


def test_recovery_that_never_settles_fails(tmp_path, monkeypatch):
    # ctap still slews at 3 mV/us when the run ends
    data = recovery_data(2e-6, cmfb_bench.RECOVERY_STOP)
    data["v(xdrv.xcore.ctap)"] = 0.441 - 3e3 * np.clip(data["time"] - cmfb_bench.STEP_AT, 0, None)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", lambda *args: (cmfb_bench.LEVELS, []))
    with pytest.raises(Exception, match="before it settled"):
        cmfb_bench.recovery(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)


def test_recovery_runs_again_with_the_tighter_tolerance(tmp_path, monkeypatch):
    data = recovery_data(2e-6, cmfb_bench.RECOVERY_STOP)
    seen = []

    def run(name, text, *args, **kwargs):
        seen.append(next(line for line in text.splitlines() if line.startswith(".option")))
        if len(seen) == 1:
            raise SimulationError("recovery: doAnalyses: TRAN:  Timestep too small; time = 2.00049e-07")
        return "", data

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(cmfb_bench.segments, "includes", lambda *args: (cmfb_bench.LEVELS, []))
    cmfb_bench.recovery(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)
    assert seen == list(cmfb_bench.RECOVERY_OPTIONS)


def test_recovery_fails_on_other_errors(tmp_path, monkeypatch):
    def run(*args, **kwargs):
        raise SimulationError("recovery: singular matrix")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(cmfb_bench.segments, "includes", lambda *args: (cmfb_bench.LEVELS, []))
    with pytest.raises(SimulationError, match="singular"):
        cmfb_bench.recovery(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)


# START FROM REST

WELL_VECTORS = ["v(xdrv.xcore.xcell0.well)", "v(xdrv.xcore.xcell0.ps)", "v(xdrv.xcore.xcell0.top)",
                "v(xdrv.xcore.ctrp)", "v(xdrv.xcore.ctrn)"]


def one_group(*args):
    return cmfb_bench.LEVELS, [list(range(32))]


def test_power_up_holds_vbn_at_zero_with_calibration_off():
    body = cmfb_bench.power_up_body(49, [0])
    lines = body.splitlines()
    assert ".ic v(xdrv.vbn)=0" in lines
    assert lines.index(".ic v(xdrv.vbn)=0") < lines.index(".control")
    assert lines.index(".ic v(xdrv.xcore.xcell0.well)=0") < lines.index(".control")
    drive = next(line for line in lines if line.startswith("xdrv "))
    assert " 0 0 0 0 0 0 b0 b1 b2 b3 0 0 0 iref rext cmp_out " in drive
    for bit in range(6):
        level = "{vdd}" if (49 >> bit) & 1 else "0"
        assert f"v_t{bit} t{bit} 0 {level}" in lines
    written = next(line for line in lines if line.startswith("write power_up.raw ")).split()[2:]
    assert written[:4] == ["v(xdrv.xcore.ctap)", "v(xdrv.vbn)", "i(vmeas_vddb)", "v(vddb_pin)"]
    assert set(WELL_VECTORS) <= set(written)


def test_power_up_starts_the_well_of_every_group_at_zero():
    body = cmfb_bench.power_up_body(49, [0, 12])
    assert ".ic v(xdrv.xcore.xcell0.well)=0 v(xdrv.xcore.xcell12.well)=0" in body.splitlines()
    assert "v(xdrv.xcore.xcell12.ps)" in body and "v(xdrv.xcore.xcell12.top)" in body
    with pytest.raises(SimulationError):
        cmfb_bench.power_up_body(49, [])


def power_up_data(slew, stop=cmfb_bench.POWER_UP_STOP, well_tau=1e-6):
    """vbn rises at slew V/s to 0.334 V; ctap falls from 0.665 V and the current rises with it.

    The well rises from 0 to vddb with well_tau, under ps at 625 mV and top at 470 mV."""
    time = np.linspace(0, stop, 18001)
    vbn = np.minimum(slew * time, 0.334)
    share = np.clip((vbn - 0.234) / 0.1, 0, 1)
    ctap = 0.665 - (0.665 - 0.336) * share
    current = 4.07e-3 * share
    flat = np.ones_like(time)
    return {"time": time, "v(xdrv.xcore.ctap)": ctap, "v(xdrv.vbn)": vbn, "i(vmeas_vddb)": current,
            "v(vddb_pin)": 0.665 * flat, "v(xdrv.xcore.xcell0.well)": 0.665 * (1 - np.exp(-time / well_tau)),
            "v(xdrv.xcore.xcell0.ps)": 0.625 * flat, "v(xdrv.xcore.xcell0.top)": 0.470 * flat,
            "v(xdrv.xcore.ctrp)": 0.443 * flat, "v(xdrv.xcore.ctrn)": 0.230 * flat}


@pytest.mark.parametrize("slew", [5e3, 10e3])
def test_power_up_known_answer(tmp_path, monkeypatch, slew):
    # ctap enters its 2 mV band when vbn is 0.6 mV short of 0.334 V, after the current's 1%
    data = power_up_data(slew)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    settle, _, well, forward = cmfb_bench.power_up(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)
    expected = (0.334 - 0.1 * 2e-3 / (0.665 - 0.336)) / slew
    assert settle == pytest.approx(expected, rel=2e-3)
    # 665 mV to 1 mV at 1 us, and ps 625 mV above the well at the start
    assert well == pytest.approx(1e-6 * np.log(665), rel=2e-3)
    assert forward == pytest.approx(0.625, abs=1e-9)


def test_power_up_reads_the_well_of_every_group(tmp_path, monkeypatch):
    data = power_up_data(5e3)
    data["v(xdrv.xcore.xcell12.well)"] = 0.665 * (1 - np.exp(-data["time"] / 3e-6))
    data["v(xdrv.xcore.xcell12.ps)"] = data["v(xdrv.xcore.xcell0.ps)"] + 0.01
    data["v(xdrv.xcore.xcell12.top)"] = data["v(xdrv.xcore.xcell0.top)"]
    decks = []

    def run(name, text, *args, **kwargs):
        decks.append(text)
        return "", data

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(cmfb_bench.segments, "includes", lambda *args: (cmfb_bench.LEVELS, [[0, 1], [12, 13]]))
    _, _, well, forward = cmfb_bench.power_up(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)
    assert ".ic v(xdrv.xcore.xcell0.well)=0 v(xdrv.xcore.xcell12.well)=0" in decks[0]
    assert well == pytest.approx(3e-6 * np.log(665), rel=2e-3)
    assert forward == pytest.approx(0.635, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_slower_well_sets_the_time(order):
    time = np.linspace(0, 40e-6, 40001)
    wells = [0.7 * (1 - np.exp(-time / tau)) for tau in (1e-6, 2e-6)][::order]
    settle = cmfb_bench.well_settling(time, 0.7 * np.ones_like(time), wells, tolerance=1e-3)
    assert settle == pytest.approx(2e-6 * np.log(700), rel=1e-3)


def test_a_well_below_vddb_for_good_fails():
    time = np.linspace(0, 40e-6, 4001)
    well = 0.69 * (1 - np.exp(-time / 1e-6))
    with pytest.raises(SimulationError, match="still"):
        cmfb_bench.well_settling(time, 0.7 * np.ones_like(time), [well])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_junction_sets_the_forward_bias(order):
    time = np.linspace(0, 1e-6, 101)
    well = 0.7 * np.ones_like(time)
    low = 0.66 * np.ones_like(time)
    high = np.where(time > 0.5e-6, 0.72, 0.66)
    pairs = [(well, [low]), (well - 0.01, [high])][::order]
    assert cmfb_bench.forward_bias(time, pairs) == pytest.approx(0.03)
    assert cmfb_bench.forward_bias(time, [(well, [low, high][::order])]) == pytest.approx(0.02)


def test_reverse_bias_reads_negative():
    time = np.linspace(0, 1e-6, 11)
    assert cmfb_bench.forward_bias(time, [(0.7 * np.ones(11), [0.66 * np.ones(11)])]) == pytest.approx(-0.04)


@pytest.mark.parametrize("garble", ["nan", "short", "none"])
def test_garbled_well_vectors_fail(garble):
    time = np.linspace(0, 1e-6, 11)
    well = 0.7 * np.ones(11)
    net = {"nan": np.where(time > 0.5e-6, np.nan, 0.66), "short": 0.66 * np.ones(10), "none": None}[garble]
    with pytest.raises(SimulationError):
        cmfb_bench.forward_bias(time, [(well, [net] if net is not None else [])])
    with pytest.raises(SimulationError):
        cmfb_bench.well_settling(time, well, [net] if net is not None else [])


def test_power_up_without_the_well_vectors_fails(tmp_path, monkeypatch):
    data = power_up_data(5e3)
    del data["v(xdrv.xcore.xcell0.well)"]
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    with pytest.raises(SimulationError, match="gave no v\\(xdrv.xcore.xcell0.well\\)"):
        cmfb_bench.power_up(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)


def test_power_up_that_does_not_start_at_rest_fails(tmp_path, monkeypatch):
    data = power_up_data(5e3)
    data["v(xdrv.vbn)"] = data["v(xdrv.vbn)"] + 0.2
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    with pytest.raises(SimulationError, match="not at rest"):
        cmfb_bench.power_up(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)


def test_power_up_that_never_settles_fails(tmp_path, monkeypatch):
    # vbn slews at 3.8 mV/us and reaches its value only inside the final window
    data = power_up_data(3.8e3)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    with pytest.raises(Exception, match="before it settled"):
        cmfb_bench.power_up(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)


def test_power_up_with_no_bridge_current_fails(tmp_path, monkeypatch):
    data = power_up_data(5e3)
    data["i(vmeas_vddb)"] = np.zeros_like(data["time"])
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    with pytest.raises(SimulationError, match="draws"):
        cmfb_bench.power_up(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)


# SUPPLY RAMP

def test_ramp_raises_every_source_at_the_supply_and_nothing_else():
    lines, count = cmfb_bench.ramped(["vquiet quiet 0 {vdd}", "vbench bench 0 {vdd}", "v_t0 t0 0 {vdd}",
                                      "iref bench iref 2.5e-05", "v_t1 t1 0 0", "vmeas_vdd die vdd_pin 0",
                                      "rfar txp txn 100"], ramp=10e-6)
    assert count == 4
    assert lines[0] == "vquiet quiet 0 pwl(0 0 10u {vdd})"
    assert lines[2] == "v_t0 t0 0 pwl(0 0 10u {vdd})"
    assert lines[3] == ("biref bench iref i = 2.5e-05 * v(bench) / {vdd} "
                        "* (1 - exp(-max(v(bench) - v(iref), 0) / 0.026))")
    assert lines[4:] == ["v_t1 t1 0 0", "vmeas_vdd die vdd_pin 0", "rfar txp txn 100"]


def test_ramp_without_a_supply_source_fails():
    with pytest.raises(SimulationError):
        cmfb_bench.ramped(["vbench bench 0 {vdd}", "vquiet quiet 0 0.7"])


def test_ramp_body_starts_from_rest():
    body = cmfb_bench.ramp_body(49, [0])
    assert "vquiet quiet 0 pwl(0 0 10u {vdd})" in body.splitlines()
    assert any(line.startswith("biref bench iref i = 2.5e-05 * v(bench)") for line in body.splitlines())
    assert not any(line.startswith("iref ") for line in body.splitlines())
    assert not any(line.endswith(" {vdd}") for line in body.splitlines() if line.startswith("v"))
    assert next(line for line in body.splitlines() if line.startswith("tran ")).endswith(" uic")
    with pytest.raises(SimulationError):
        cmfb_bench.ramp_body(49, [])


def ramp_data(tau, ps_drop=0.0, stop=cmfb_bench.RAMP_STOP):
    """vddb rises at 70 mV/us to 0.7 V, and a well follows it with tau; ps sits ps_drop below vddb."""
    time = np.linspace(0, stop, 24001)
    slope = 0.7 / cmfb_bench.SUPPLY_RAMP
    supply = np.minimum(slope * time, 0.7)
    # the lag of a first-order follower of a ramp: slope * tau * (1 - exp(-t / tau)), then its decay
    lag = np.where(time <= cmfb_bench.SUPPLY_RAMP, slope * tau * (1 - np.exp(-time / tau)),
                   slope * tau * (1 - np.exp(-cmfb_bench.SUPPLY_RAMP / tau))
                   * np.exp(-(time - cmfb_bench.SUPPLY_RAMP) / tau))
    flat = np.ones_like(time)
    return {"time": time, "v(vddb_pin)": supply, "v(xdrv.xcore.xcell0.well)": supply - lag,
            "v(xdrv.xcore.xcell0.ps)": supply - ps_drop, "v(xdrv.xcore.xcell0.top)": supply - 0.2,
            "v(xdrv.xcore.ctrp)": supply / 2, "v(xdrv.xcore.ctrn)": supply / 2,
            "v(xdrv.xcore.ctap)": 0.3 * flat, "v(xdrv.vbn)": 0.3 * flat, "i(vmeas_vddb)": 4e-3 * flat}


@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6])
def test_ramp_known_answer(tmp_path, monkeypatch, tau):
    # a ramp of 70 mV/us leaves the well 70 mV/us x tau behind, and ps at vddb that far above it
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", ramp_data(tau)))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    forward, lag = cmfb_bench.supply_ramp(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)
    assert lag == pytest.approx(0.07 * tau * 1e6, rel=1e-3)
    assert forward == pytest.approx(0.07 * tau * 1e6, rel=1e-3)


def test_ramp_forward_bias_is_the_lag_less_the_drop(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", ramp_data(0.1e-6, ps_drop=0.004)))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    forward, _ = cmfb_bench.supply_ramp(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)
    assert forward == pytest.approx(0.003, rel=1e-2)


def test_ramp_that_does_not_start_from_rest_fails(tmp_path, monkeypatch):
    data = ramp_data(0.1e-6)
    data["v(vddb_pin)"] = data["v(vddb_pin)"] + 0.05
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    with pytest.raises(SimulationError):
        cmfb_bench.supply_ramp(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)


def test_ramp_missing_a_well_fails(tmp_path, monkeypatch):
    data = ramp_data(0.1e-6)
    del data["v(xdrv.xcore.xcell0.well)"]
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", data))
    monkeypatch.setattr(cmfb_bench.segments, "includes", one_group)
    with pytest.raises(SimulationError):
        cmfb_bench.supply_ramp(spice.ROOT / "no_header", spice.ROOT / "no_cells", tmp_path, 49)
