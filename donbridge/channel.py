import argparse
import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares, nnls

from donbridge import spice
from donbridge.spice import ROOT, SimulationError

# LINE
LENGTH = 0.25                  # m
IMPEDANCE = 50.0               # ohm at the reference frequency
PERMITTIVITY = 4.2             # at the reference frequency
LOSS_TANGENT = 0.02
REFERENCE = 1e9                # Hz
DC_RESISTANCE = 10.0           # ohm/m
SKIN_RESISTANCE = 103.0        # ohm/m at the reference frequency
DEBYE_BAND = (1e3, 1e12)       # Hz
LIGHT = 299792458.0

INDUCTANCE = IMPEDANCE * np.sqrt(PERMITTIVITY) / LIGHT
CAPACITANCE = np.sqrt(PERMITTIVITY) / (IMPEDANCE * LIGHT)

# LADDER
# Six sections already hold |S21| within 0.1 dB to 16 GHz, but they reflect at -14 dB.
# Sixteen bring the reflection down to the exact line's own -21 dB, and more add only nodes.
SECTIONS = 16
SKIN_POLES = np.logspace(np.log10(3e6), 11, 8)           # Hz, one per R-L pair
DIELECTRIC_POLES = np.logspace(8, np.log10(60e9), 8)     # Hz, one per R-C branch
FIT_BAND = (10e6, 30e9)
PULL = 10.0
DIGITS = 5
REPORT_FREQUENCIES = np.array([4e9, 8e9, 16e9])

# PULSE
UNIT_INTERVAL = 62.5e-12
EDGE = 10e-12
PULSE_START = 100e-12
PULSE_STOP = 5e-9
PULSE_STEP = 1e-12


# PER-METRE RLGC

def permittivity(f):
    """Relative permittivity, complex, with a loss tangent that stays flat across DEBYE_BAND.

    A constant C with G = w*C*tan_d is not causal, and a passive ladder fitted to it
    misses its phase by 8 degrees at 8 GHz once the delay is removed. The wideband
    Debye form of "Wideband frequency-domain characterization of FR-4 and time-domain
    causality" (Djordjevic, Biljic, Likar-Smiljanic and Sarkar) keeps tan_d at 0.02
    and lets C fall by about 3% a decade.
    """
    low, high = 2 * np.pi * np.array(DEBYE_BAND)
    shape = lambda w: np.log((high + 1j * w) / (low + 1j * w))
    at_reference = shape(2 * np.pi * REFERENCE)
    strength = LOSS_TANGENT * PERMITTIVITY / -at_reference.imag
    return PERMITTIVITY + strength * (shape(2 * np.pi * np.asarray(f)) - at_reference.real)


def resistance(f):
    return DC_RESISTANCE + SKIN_RESISTANCE * np.sqrt(np.asarray(f) / REFERENCE)


def internal_inductance(f):
    # the skin impedance is R_skin * (1 + j)
    return (resistance(f) - DC_RESISTANCE) / (2 * np.pi * np.asarray(f))


def capacitance(f):
    return CAPACITANCE * permittivity(f).real / PERMITTIVITY


def conductance(f):
    epsilon = permittivity(f)
    return 2 * np.pi * np.asarray(f) * capacitance(f) * (-epsilon.imag / epsilon.real)


def series_impedance(f):
    return resistance(f) + 2j * np.pi * np.asarray(f) * (INDUCTANCE + internal_inductance(f))


def shunt_admittance(f):
    return conductance(f) + 2j * np.pi * np.asarray(f) * capacitance(f)


def exact_line(f):
    """The RLGC line as a scikit-rf network between 50 ohm ports."""
    frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
    z, y = series_impedance(frequency.f), shunt_admittance(frequency.f)
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=IMPEDANCE, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    return media.line(LENGTH, "m")


def insertion_loss(network):
    return -20 * np.log10(np.abs(network.s[:, 1, 0]))


def loss_split(f):
    """Conductor and dielectric attenuation in dB, each with the other loss left out."""
    w = 2j * np.pi * np.asarray(f)
    attenuation = lambda z, y: 20 * np.log10(np.e) * np.real(np.sqrt(z * y)) * LENGTH
    return attenuation(series_impedance(f), w * capacitance(f)), attenuation(w * INDUCTANCE, shunt_admittance(f))


# LADDER NETWORK

@dataclass(frozen=True)
class Ladder:
    sections: int
    dc_resistance: float
    skin_resistance: tuple
    skin_inductance: tuple
    dielectric_resistance: tuple
    dielectric_capacitance: tuple
    delay: float                   # of the lossless line behind the sections

    def series_impedance(self, f):
        s = 2j * np.pi * np.asarray(f)[:, None]
        r, inductance = np.array(self.skin_resistance), np.array(self.skin_inductance)
        return self.dc_resistance + (r * s * inductance / (r + s * inductance)).sum(axis=1)

    def shunt_admittance(self, f):
        s = 2j * np.pi * np.asarray(f)[:, None]
        r, c = np.array(self.dielectric_resistance), np.array(self.dielectric_capacitance)
        return (s * c / (1 + s * r * c)).sum(axis=1)

    def abcd(self, f):
        f = np.asarray(f, dtype=float)
        z, y = self.series_impedance(f), self.shunt_admittance(f)
        section = np.moveaxis(np.array([[1 + z * y, z], [y, np.ones_like(z)]]), -1, 0)
        phase = 2 * np.pi * f * self.delay
        line = np.moveaxis(np.array([[np.cos(phase), 1j * IMPEDANCE * np.sin(phase)],
                                     [1j * np.sin(phase) / IMPEDANCE, np.cos(phase)]]), -1, 0)
        return np.linalg.matrix_power(section, self.sections) @ line

    def s(self, f):
        return skrf.network.a2s(self.abcd(f), IMPEDANCE)

    def network(self, f):
        frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
        return skrf.Network(frequency=frequency, s=self.s(frequency.f), z0=IMPEDANCE)

    def netlist(self):
        exact = insertion_loss(exact_line(REPORT_FREQUENCIES))
        fitted = insertion_loss(self.network(REPORT_FREQUENCIES))
        lines = ["* Generated by donbridge/channel.py, do not edit by hand.",
                 "* Regenerate with `.venv/bin/python -m donbridge.channel --write bench/channel.spice`.",
                 f"* {LENGTH * 1e3:g} mm of {IMPEDANCE:g} ohm stripline as {self.sections} lossy sections "
                 f"and a lossless line of {self.delay * 1e9:.5g} ns.",
                 "* Insertion loss of one line between 50 ohm ports:",
                 "*   frequency   exact line   this ladder"]
        lines += [f"*   {f / 1e9:4.0f} GHz   {a:7.2f} dB   {b:8.2f} dB" for f, a, b in zip(REPORT_FREQUENCIES, exact, fitted)]
        lines += ["",
                  ".subckt channel inp inn outp outn vss",
                  "xlinep inp outp vss channel_line",
                  "xlinen inn outn vss channel_line",
                  ".ends channel",
                  "",
                  ".subckt channel_line in out ref"]
        nodes = ["in"] + [f"n{k}" for k in range(1, self.sections + 1)]
        lines += [f"xsection{k} {nodes[k - 1]} {nodes[k]} ref channel_section" for k in range(1, self.sections + 1)]
        lines += [f"Tdelay {nodes[-1]} ref out ref z0={IMPEDANCE:g} td={spice_number(self.delay)} rel=10",
                  ".ends channel_line",
                  "",
                  ".subckt channel_section a b ref",
                  "* SKIN",
                  f"Rdc a s0 {spice_number(self.dc_resistance)}"]
        chain = [f"s{k}" for k in range(len(self.skin_resistance))] + ["b"]
        for k, (r, inductance) in enumerate(zip(self.skin_resistance, self.skin_inductance)):
            lines.append(f"Rskin{k + 1} {chain[k]} {chain[k + 1]} {spice_number(r)}")
            lines.append(f"Lskin{k + 1} {chain[k]} {chain[k + 1]} {spice_number(inductance)}")
        lines.append("* DIELECTRIC")
        for k, (r, c) in enumerate(zip(self.dielectric_resistance, self.dielectric_capacitance)):
            lines.append(f"Rdiel{k + 1} b d{k + 1} {spice_number(r)}")
            lines.append(f"Cdiel{k + 1} d{k + 1} ref {spice_number(c)}")
        lines.append(".ends channel_section")
        return "\n".join(lines) + "\n"


SUFFIXES = [(1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
            (1e-12, "p"), (1e-15, "f")]


def spice_number(value):
    for scale, suffix in SUFFIXES:
        if abs(value) >= scale:
            return f"{float(f'{value / scale:.{DIGITS}g}'):g}{suffix}"
    return f"{value:.{DIGITS}g}"


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


# FIT

def fit_frequencies():
    low, high = FIT_BAND
    return np.unique(np.concatenate([np.logspace(np.log10(low), 9, 40), np.linspace(1e9, high, 146)]))


def skin_pairs(f):
    """R of each R-L pair (ohm/m) so that the chain follows R_skin * (1 + j)."""
    s = 1j * np.asarray(f)[:, None]
    target = (resistance(f) - DC_RESISTANCE) * (1 + 1j)
    basis = s / (SKIN_POLES + s) / np.abs(target)[:, None]
    values, _ = nnls(np.vstack([basis.real, basis.imag]), np.ones(2 * len(f)))
    return values


def dielectric_branches():
    """Conductance of each R-C branch (S/m): the Debye relaxations of its own slice of the band."""
    low, high = 2 * np.pi * np.array(DEBYE_BAND)
    at_reference = np.log((high + 2j * np.pi * REFERENCE) / (low + 2j * np.pi * REFERENCE))
    strength = LOSS_TANGENT * PERMITTIVITY / -at_reference.imag
    width = np.log(DIELECTRIC_POLES[1] / DIELECTRIC_POLES[0])
    return 2 * np.pi * DIELECTRIC_POLES * CAPACITANCE * strength * width / PERMITTIVITY


def build_ladder(sections, skin, dielectric, delay, exact=False):
    """Section values from per-metre pair resistances and branch conductances, rounded as printed."""
    share = LENGTH / sections
    keep = float if exact else rounded
    return Ladder(sections, keep(DC_RESISTANCE * share),
                  tuple(keep(r * share) for r in skin),
                  tuple(keep(r * share / (2 * np.pi * pole)) for r, pole in zip(skin, SKIN_POLES)),
                  tuple(keep(1 / (g * share)) for g in dielectric),
                  tuple(keep(g * share / (2 * np.pi * pole)) for g, pole in zip(dielectric, DIELECTRIC_POLES)),
                  keep(delay))


@functools.cache
def fit_ladder(sections=SECTIONS, pull=PULL):
    """Tune the skin pairs, the dielectric branches and the line delay on S21, S11 and S22.

    The sections hold only the delay that comes with their loss, so their series and
    shunt losses no longer balance as in a uniform line. Each value is therefore tuned
    on the S-parameters of the whole line, and pull holds it near its per-metre value.
    """
    f = fit_frequencies()
    exact = exact_line(f).s
    skin, dielectric = skin_pairs(f), dielectric_branches()
    pairs = len(skin)
    to16, to8 = f <= 16e9, f <= 8e9

    def ladder(p, exact_values=True):
        return build_ladder(sections, skin * np.exp(p[:pairs]), dielectric * np.exp(p[pairs:-1]), p[-1] * 1e-9,
                            exact_values)

    def residual(p):
        s = ladder(p).s(f)
        magnitude = 20 * np.log10(np.abs(s[:, 1, 0]) / np.abs(exact[:, 1, 0]))
        phase = np.degrees(np.angle(s[:, 1, 0] / exact[:, 1, 0]))
        reflection = np.abs(s[:, [0, 1], [0, 1]] - exact[:, [0, 1], [0, 1]])[to16]
        return np.concatenate([magnitude[to16] / 0.05, magnitude[~to16] / 0.3, phase[to8] / 0.5,
                               phase[to16 & ~to8] / 5, reflection.ravel() / 0.03, pull * p[:-1]])

    start = np.zeros(pairs + len(dielectric) + 1)
    start[-1] = LENGTH * np.sqrt(INDUCTANCE * CAPACITANCE) * 1e9
    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise SimulationError(f"ladder fit did not converge: {result.message}")
    return ladder(result.x, exact_values=False)


# PULSE CHECK

def pulse_spectrum(f):
    """Fourier transform of the 1 V NRZ pulse, one UI wide at half height with linear edges."""
    f = np.asarray(f)
    centre = PULSE_START + EDGE + (UNIT_INTERVAL - EDGE) / 2
    return UNIT_INTERVAL * np.sinc(f * UNIT_INTERVAL) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)


def exact_pulse(step=0.25e-12, span=32e-9):
    """Far-end pulse of the exact line between 50 ohm ports, by FFT."""
    count = int(round(span / step))
    f = np.fft.rfftfreq(count, step)
    # DC bin at 1 Hz, since the RLGC formulas divide by f
    f[0] = 1.0
    s21 = exact_line(f).s[:, 1, 0]
    voltage = np.fft.irfft(pulse_spectrum(f) * s21 / 2, count) / step
    return np.arange(count) * step, voltage


def peak(time, voltage):
    """Height and time of the highest sample, refined by a parabola through its neighbours."""
    k = int(np.argmax(voltage))
    if k == 0 or k == len(voltage) - 1:
        return voltage[k], time[k]
    left, centre, right = voltage[k - 1:k + 2]
    curvature = left - 2 * centre + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return centre - 0.25 * (left - right) * offset, time[k] + offset * (time[1] - time[0])


def compare_pulses(time, reference, simulated):
    """Peak error and RMS error relative to the reference peak, and the arrival error of the peak.

    A positive arrival error means the simulated peak comes late. The RMS error covers
    0.5 ns before the reference peak to 2 ns after it.
    """
    time, reference, simulated = (np.asarray(a, dtype=float) for a in (time, reference, simulated))
    if time.ndim != 1 or time.size < 16 or reference.shape != time.shape or simulated.shape != time.shape:
        raise SimulationError("pulse comparison needs three 1-D arrays of one length, at least 16 points")
    if not (np.isfinite(time).all() and np.isfinite(reference).all() and np.isfinite(simulated).all()):
        raise SimulationError("pulse comparison got a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("pulse comparison needs a rising time axis")

    grid = np.arange(time[0], time[-1], 0.25e-12)
    reference, simulated = np.interp(grid, time, reference), np.interp(grid, time, simulated)
    reference_peak, reference_time = peak(grid, reference)
    simulated_peak, simulated_time = peak(grid, simulated)
    if reference_peak <= 0:
        raise SimulationError("reference pulse has no positive peak")
    if grid[0] > reference_time - 0.5e-9 or grid[-1] < reference_time + 2e-9:
        raise SimulationError("pulse record does not cover 0.5 ns before to 2 ns after the peak")

    window = (grid >= reference_time - 0.5e-9) & (grid <= reference_time + 2e-9)
    rms = np.sqrt(np.mean((simulated[window] - reference[window]) ** 2))
    return {"peak": reference_peak, "arrival": reference_time,
            "peak_error": simulated_peak / reference_peak - 1,
            "arrival_error": simulated_time - reference_time,
            "rms_error": rms / reference_peak}


def pulse_deck(netlist):
    width = spice_number(UNIT_INTERVAL - EDGE)
    return f"""* channel pulse check
.include {Path(netlist).resolve()}
vsource source 0 pulse(0 1 {spice_number(PULSE_START)} {spice_number(EDGE)} {spice_number(EDGE)} {width} 1)
rsource source inp {IMPEDANCE:g}
rsourcen inn 0 {IMPEDANCE:g}
xchannel inp inn outp outn 0 channel
rload outp 0 {IMPEDANCE:g}
rloadn outn 0 {IMPEDANCE:g}
.tran {spice_number(PULSE_STEP)} {spice_number(PULSE_STOP)} 0 {spice_number(PULSE_STEP)}
.control
run
write pulse.raw v(outp)
.endc
.end
"""


def pulse_check(folder, netlist=ROOT / "bench/channel.spice"):
    if not Path(netlist).is_file():
        raise SimulationError(f"{netlist} is missing")
    _, data = spice.run("pulse", pulse_deck(netlist), folder, tstop=PULSE_STOP, raw="pulse.raw", minutes=10, models=False)
    time, reference = exact_pulse()
    keep = time <= PULSE_STOP
    simulated = np.interp(time[keep], data["time"], np.real(data["v(outp)"]))
    return compare_pulses(time[keep], reference[keep], simulated)


# PLOT

def plot(ladder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 20e9, 400)
    exact = insertion_loss(exact_line(f))
    fitted = insertion_loss(ladder.network(f))
    at8 = insertion_loss(exact_line([8e9]))[0]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, exact, color="black", linewidth=2.5, label="RLGC line")
    axes.plot(f / 1e9, fitted, color="tab:orange", linewidth=1.2, linestyle="--",
              label=f"{ladder.sections}-section ladder and T line")
    axes.plot([8], [at8], "o", color="tab:red")
    axes.annotate(f"{at8:.1f} dB at 8 GHz", (8, at8), textcoords="offset points", xytext=(12, 6))
    axes.set_xlim(0, 20)
    axes.set_ylim(0, max(exact.max(), fitted.max()) * 1.05)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title(f"{LENGTH * 1e3:g} mm stripline, one line between 50 ohm ports", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m donbridge.channel")
    parser.add_argument("--write", type=Path, help="write the channel subcircuit to this file")
    parser.add_argument("--plot", type=Path, help="write the insertion-loss plot to this PNG")
    parser.add_argument("--pulse", type=Path, help="run the ngspice pulse check in this folder")
    args = parser.parse_args(argv)

    ladder = fit_ladder()
    exact = insertion_loss(exact_line(REPORT_FREQUENCIES))
    fitted = insertion_loss(ladder.network(REPORT_FREQUENCIES))
    for frequency, a, b in zip(REPORT_FREQUENCIES, exact, fitted):
        print(f"loss_{frequency / 1e9:.0f}ghz_exact = {a:.3f}")
        print(f"loss_{frequency / 1e9:.0f}ghz_ladder = {b:.3f}")
    print(f"line_delay = {ladder.delay:.5g}")

    if args.write:
        args.write.write_text(ladder.netlist())
    if args.plot:
        plot(ladder, args.plot)
    if args.pulse:
        for name, value in pulse_check(args.pulse).items():
            print(f"pulse_{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"channel: {error}")
