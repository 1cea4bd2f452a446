import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve
from scipy.stats import norm

from donbridge import channel, measure

UI = 62.5e-12
CELLS = 32
TAP_CODES = range(12)

# LANE EYE DEFINITION
# The lane's own slicer and eye, with the lane's bit pattern and settling bits.
SETTLE_BITS = 32
STEPS_PER_UI = 64

# FAR END (bench/farend.spice)
FAR_RESISTANCE = 100.0         # ohm, differential, floating
FAR_CAPACITANCE = 200e-15      # F, pad and ESD at each pin

# PULSE GRID
PULSE_SPAN = 32e-9
PRE_BITS = int(round(PULSE_SPAN / UI))

# STATISTICAL EYE
RANDOM_JITTER = 300e-15        # s rms
TARGET_BER = 1e-12


class ModelError(ValueError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    corner: str
    cell_current: float            # A, one unit cell into the bench load
    edge: float                    # s, 0-100% of the raised-cosine current edge
    frequency: tuple               # Hz, rising, of the measured output admittance
    conductance: tuple             # S, differential, driver with termination and pads
    capacitance: tuple             # F, differential, imaginary part over 2 pi f
    capacitance_scale: float       # share of the small-signal capacitance that a full step sees
    ripple: float                  # V peak-to-peak on the die supply during PRBS
    supply_sensitivity: float      # relative change of the output current per volt of die supply

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"corner must be a name, got {self.corner!r}")
        limits = {"cell_current": (1e-6, 1e-3), "edge": (0.1e-12, 200e-12), "capacitance_scale": (0.1, 3.0),
                  "ripple": (0.0, 0.7), "supply_sensitivity": (-100.0, 100.0)}
        for name, (low, high) in limits.items():
            check_number(name, getattr(self, name), low, high)
        lengths = {len(getattr(self, name)) if isinstance(getattr(self, name), (list, tuple)) else -1
                   for name in ("frequency", "conductance", "capacitance")}
        if len(lengths) != 1 or lengths.pop() < 2:
            raise ModelError("parameters frequency, conductance and capacitance must be lists of one length, "
                             "at least 2")
        for f in self.frequency:
            check_number("frequency", f, 1.0, 1e12)
        for g in self.conductance:
            check_number("conductance", g, 1e-5, 1.0)
        for c in self.capacitance:
            check_number("capacitance", c, -1e-9, 1e-9)
        if any(later <= earlier for earlier, later in zip(self.frequency, self.frequency[1:])):
            raise ModelError("parameter frequency must rise")
        for name in ("frequency", "conductance", "capacitance"):
            object.__setattr__(self, name, tuple(float(value) for value in getattr(self, name)))

    def conductance_at(self, f):
        return float(np.interp(np.log(f), np.log(self.frequency), self.conductance))

    def capacitance_at(self, f):
        return float(np.interp(np.log(f), np.log(self.frequency), self.capacitance))

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ModelError(f"model parameters must be a mapping, got {type(values).__name__}")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"model parameter missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown model parameter: {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path} is missing")
        try:
            values = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        return cls.from_dict(values)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def check_number(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise ModelError(f"parameter {name} = {value!r} is outside {low:g} to {high:g}")


# CHANNEL AND OUTPUT NETWORK

def output_admittance(f, parameters):
    """Differential output admittance of the driver and pads, G(f) + j 2 pi f k C(f).

    G and C are interpolated on log f between the measured points and held at the end
    points outside them. k is the capacitance scale that the driver's full step shows.
    """
    f = np.asarray(f, dtype=float)
    position = np.log(np.maximum(f, 1e-3))
    grid = np.log(parameters.frequency)
    conductance = np.interp(position, grid, parameters.conductance)
    capacitance = np.interp(position, grid, parameters.capacitance)
    return conductance + 2j * np.pi * f * parameters.capacitance_scale * capacitance


def far_end_transfer(f, parameters):
    """Far-end differential volts per ampere of differential current from the bridge.

    The odd-mode half circuit has the current into one pin, twice the differential
    output admittance to ground, one line of
    the channel (ABCD of the RLGC line from scikit-rf), and 50 ohm with the far pad.
    """
    f = np.asarray(f, dtype=float)
    line = channel.exact_line(f).a
    a, b, c, d = line[:, 0, 0], line[:, 0, 1], line[:, 1, 0], line[:, 1, 1]
    w = 2j * np.pi * f
    near = 2 * output_admittance(f, parameters)
    far = 2 / FAR_RESISTANCE + w * FAR_CAPACITANCE
    return 2 / ((a + b * far) * near + c + d * far)


def edge_spectrum(f, edge):
    """Spectrum of the derivative of a raised-cosine edge of duration edge, centred at 0."""
    x = np.asarray(f, dtype=float) * edge
    near_pole = np.abs(np.abs(x) - 1) < 1e-9
    safe = np.where(near_pole, 0.5, x)
    value = np.sinc(safe) / (1 - safe ** 2)
    return np.where(near_pole, 0.5, value)


def pulse_response(parameters, transfer=None, step=UI / STEPS_PER_UI, span=PULSE_SPAN):
    """p(t): far-end volts per ampere for a one-UI current pulse.

    The pulse's current crosses half height at t = edge and at t = edge + UI. transfer(f)
    replaces the far-end transfer (tests use a flat one).
    """
    count = int(round(span / step))
    f = np.fft.rfftfreq(count, step)
    # the RLGC formulas divide by f
    f[0] = 1.0
    shape = UI * np.sinc(f * UI) * edge_spectrum(f, parameters.edge)
    centre = parameters.edge + UI / 2
    spectrum = shape * np.exp(-2j * np.pi * f * centre)
    response = far_end_transfer(f, parameters) if transfer is None else transfer(f)
    pulse = np.fft.irfft(spectrum * response, count) / step
    return np.arange(count) * step, pulse


def tap_weights(bits, tap_code):
    """(32 - n) * b(k) - n * b(k - 1), with b = +-1 and the bits before the first at 0."""
    if isinstance(tap_code, bool) or not isinstance(tap_code, (int, np.integer)) or tap_code not in TAP_CODES:
        raise ModelError(f"tap code must be a whole number 0 to 11, got {tap_code!r}")
    b = 2 * np.asarray(bits, dtype=float) - 1
    previous = np.concatenate(([-1.0], b[:-1]))
    return (CELLS - tap_code) * b - tap_code * previous


def waveform(parameters, bits, tap_code, transfer=None):
    """Far-end differential voltage of the bit pattern, from bit 0 to the end of the last bit.

    y(t) = sum over k of I_cell * w(k) * p(t - kT). The bits before the first are zeros,
    long enough for p to die out, which is the lane's start from rest with main low.
    """
    bits = measure._bits(bits)
    step = UI / STEPS_PER_UI
    _, pulse = pulse_response(parameters, transfer, step)
    history = np.zeros(PRE_BITS, dtype=int)
    weights = tap_weights(np.concatenate((history, bits)), tap_code)
    train = np.zeros(len(weights) * STEPS_PER_UI + 1)
    train[:-1:STEPS_PER_UI] = weights
    y = parameters.cell_current * fftconvolve(train, pulse)[:len(train)]
    start = PRE_BITS * STEPS_PER_UI
    volts = y[start:start + len(bits) * STEPS_PER_UI + 1]
    time = np.arange(len(volts)) * step
    return time, volts


# EYE

def lane_eye(time, volts, bits, window=None):
    """The lane's eye (measure.check_prbs, then measure.eye) of one far-end waveform.

    Bit 0 is launched at time 0. window = (first_bit, last_bit) takes the lane's compared
    bits in place of the ones that this waveform's own latency leaves.
    """
    result = measure.check_prbs(time, volts, bits, UI, 0.0, SETTLE_BITS)
    first, last = (result["first_bit"], result["last_bit"]) if window is None else window
    opening = measure.eye(time, volts, bits, UI, 0.0, result["latency_ui_whole"], first, last)
    return dict(opening, bit_errors=result["bit_errors"], bits_checked=result["bits_checked"],
                latency_ui_whole=result["latency_ui_whole"], first_bit=first, last_bit=last)


def model_eye(parameters, bits, tap_code, window=None):
    time, volts = waveform(parameters, bits, tap_code)
    return lane_eye(time, volts, bits, window)


def statistical_eye(time, volts, bits, latency_ui_whole, first_bit, last_bit, ripple_share,
                    jitter=RANDOM_JITTER, ber=TARGET_BER, steps=128):
    """Eye height (V) at a bit error ratio, on the phase grid of measure.eye.

    Each sample keeps a bounded supply term of ripple_share times its own level, and a
    Gaussian term of its slope times the rms jitter, taken Q(ber) deep. The worst one and
    the worst zero set the height at each phase, and the best phase is returned.
    """
    time, volts = measure._series(time, volts)
    bits = measure._bits(bits)
    ripple_share = measure._number("ripple_share", ripple_share)
    jitter = measure._number("jitter", jitter)
    if ripple_share < 0 or jitter < 0:
        raise measure.MeasureError("ripple share and jitter must not be negative")
    if not 0 < ber < 0.5:
        raise measure.MeasureError(f"bit error ratio must be between 0 and 0.5, got {ber!r}")
    latency_ui_whole = measure._count("latency_ui_whole", latency_ui_whole, 0)
    first_bit = measure._count("first_bit", first_bit, 0)
    last_bit = measure._count("last_bit", last_bit, 0)
    if not first_bit <= last_bit < len(bits):
        raise measure.MeasureError(f"bits {first_bit} to {last_bit} are not within the {len(bits)} bits sent")
    depth = norm.isf(ber)

    phases = np.arange(-(steps // 2), steps + steps // 2) / steps
    slots = np.arange(first_bit, last_bit + 1) + latency_ui_whole
    moments = (slots[None, :] + phases[:, None]) * UI
    valid = (moments >= time[0]) & (moments <= time[-1])
    samples = np.interp(moments, time, volts)
    slope = np.interp(moments, time, np.gradient(volts, time))
    spread = ripple_share * np.abs(samples) + depth * jitter * np.abs(slope)

    ones = bits[first_bit:last_bit + 1] == 1
    if ones.all() or not ones.any():
        raise measure.MeasureError("the statistical eye needs both ones and zeros")
    lowest_one = np.where(valid & ones, samples - spread, np.inf).min(axis=1)
    highest_zero = np.where(valid & ~ones, samples + spread, -np.inf).max(axis=1)
    height = lowest_one - highest_zero
    height[~np.isfinite(height)] = -np.inf
    best = int(np.argmax(height))
    return dict(height=float(height[best]), phase_ui=float(phases[best]), depth=float(depth))


def eye_at_ber(parameters, bits, tap_code, window=None):
    """Model estimate of the eye at 1e-12 with 300 fs rms jitter and the measured ripple.

    The ripple enters as a bounded amplitude term: the die supply can sit half its
    peak-to-peak away from the level at which the cell current was measured, and every
    level scales by the measured supply sensitivity of the output current.
    """
    time, volts = waveform(parameters, bits, tap_code)
    eye = lane_eye(time, volts, bits, window)
    share = abs(parameters.supply_sensitivity) * parameters.ripple / 2
    return statistical_eye(time, volts, bits, eye["latency_ui_whole"], eye["first_bit"], eye["last_bit"], share)


def model_error_pct(model_height, lane_height):
    lane_height = measure._number("lane eye height", lane_height)
    model_height = measure._number("model eye height", model_height)
    if lane_height <= 0:
        raise measure.MeasureError(f"the lane eye is closed ({lane_height * 1e3:.1f} mV), so no agreement can be formed")
    return 100 * abs(model_height - lane_height) / lane_height
