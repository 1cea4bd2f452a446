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
TAP_CODES = range(13)

# LANE EYE DEFINITION
# The lane's own slicer and eye, with the lane's bit pattern and settling bits.
SETTLE_BITS = 32
STEPS_PER_UI = 64
STEP = UI / STEPS_PER_UI

# FAR END (bench/farend.spice)
FAR_RESISTANCE = 100.0         # ohm, differential, floating
FAR_CAPACITANCE = 200e-15      # F, pad and ESD at each pin

# PAD LOAD OF THE BLOCK RUNS
PAD_LOAD = 100.0               # ohm, differential, across the pads in the static, step and pad runs

# RESPONSE GRID
# Edges are computed this much late and moved back, so that an early edge never wraps round
# the FFT's period.
RESPONSE_SPAN = 32e-9
EDGE_LEAD = 4 * UI

# STATISTICAL EYE
RANDOM_JITTER = 300e-15        # s rms
TARGET_BER = 1e-12

# PATTERNS
# The level L(b(k-1), b(k)) holds over bit k, and the edge into it is keyed by the pattern
# (b(k-2), b(k-1), b(k)). 000 and 111 move nothing.
LEVEL_KEYS = ((0, 0), (0, 1), (1, 0), (1, 1))
MOVING = ((0, 0, 1), (1, 1, 0), (0, 1, 1), (1, 0, 0), (0, 1, 0), (1, 0, 1))
MAIN_ONLY = MOVING[0:2]
POST_ONLY = MOVING[2:4]
BOTH_TAPS = MOVING[4:6]
MAIN_TAP = MAIN_ONLY + BOTH_TAPS  # the patterns that move the pads at every code


class ModelError(ValueError):
    pass


def name(pattern):
    return "".join(str(bit) for bit in pattern)


def top_node_charge(pattern, code):
    """Top-node charge that an edge of this pattern moves, in cell-units a volt of its own swing."""
    if pattern in MAIN_ONLY:
        return 2 * code
    if pattern in POST_ONLY:
        return 2 * (CELLS - code)
    if pattern in BOTH_TAPS:
        return 0
    raise ModelError(f"pattern {pattern!r} moves nothing")


# BRIDGE CURRENT AT ONE CODE

@dataclass(frozen=True)
class Terms:
    """The driver's differential bridge current at one tap code."""
    levels: tuple                  # A, L(b(k-1), b(k)) in the order of LEVEL_KEYS
    delays: tuple                  # s, edge delay of each pattern in MOVING
    slow_shares: tuple             # share of each pattern's edge that settles slowly
    edge: float                    # s, 0-100% of the raised-cosine fast part
    slow_time: float               # s, time constant of the slow part
    excess_capacitance: float = 0.0  # F, small-signal capacitance at the bridge nets that a full swing does not see

    def __post_init__(self):
        for label, values, count in (("levels", self.levels, 4), ("delays", self.delays, 6),
                                     ("slow_shares", self.slow_shares, 6)):
            if len(values) != count or not all(math.isfinite(value) for value in values):
                raise ModelError(f"{label} needs {count} finite numbers, got {values!r}")
            object.__setattr__(self, label, tuple(float(value) for value in values))
        check_number("edge", self.edge, 0.0, 200e-12)
        check_number("slow_time", self.slow_time, 1e-12, 2e-9)
        check_number("excess_capacitance", self.excess_capacitance, -2e-12, 2e-12)
        if min(self.delays) < -EDGE_LEAD + self.edge:
            raise ModelError(f"an edge delay of {min(self.delays) * 1e12:.1f} ps is earlier than the response grid allows")

    def level(self, key):
        return self.levels[LEVEL_KEYS.index(tuple(key))]


def linear_terms(cell_current, code, edge, slow_time=50e-12):
    """Terms of the ideal two-tap driver: L = I_cell ((32 - n) b(k) - n b(k - 1)), b = +-1."""
    check_code(code)
    levels = [cell_current * ((CELLS - code) * (2 * now - 1) - code * (2 * before - 1)) for before, now in LEVEL_KEYS]
    return Terms(levels=tuple(levels), delays=(0.0,) * 6, slow_shares=(0.0,) * 6, edge=edge, slow_time=slow_time)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in TAP_CODES:
        raise ModelError(f"tap code must be a whole number 0 to {TAP_CODES[-1]}, got {code!r}")
    return int(code)


def check_number(label, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {label} is not a number: {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise ModelError(f"parameter {label} = {value!r} is outside {low:g} to {high:g}")


# PARAMETERS
# Levels are given at the level codes (0 from the step run, then the fit codes), every other
# term at the fit codes alone. Between two codes each term is interpolated linearly in the
# code, and below the first fit code the fitted terms hold their values there. The slow
# share of 010 and 101, which move no top-node charge, is the base of every pattern's share.
# What a main-only or post-only pattern has above that base is interpolated per unit of its
# top-node charge and scaled by the charge at the code, so that the post-only part follows
# 64 - 2n and the main-only part 2n, none at code 0.

@dataclass(frozen=True)
class Parameters:
    corner: str
    level_codes: tuple             # tap codes with measured levels, rising from 0
    levels: tuple                  # A, four levels in the order of LEVEL_KEYS for each level code
    fit_codes: tuple               # tap codes of the pad fit, rising
    delays: tuple                  # s, six for each fit code, relative to the mean of the main-tap patterns
    slow_shares: tuple             # six for each fit code
    edges: tuple                   # s, one for each fit code
    slow_times: tuple              # s, one for each fit code
    excess_capacitances: tuple     # F, one for each fit code
    frequency: tuple               # Hz, rising, of the measured output admittance
    conductance: tuple             # S, differential, driver with termination and pads
    capacitance: tuple             # F, differential, imaginary part over 2 pi f
    bridge_frequency: tuple        # Hz, rising, of the bridge-to-pad transfer
    bridge_magnitude: tuple        # ohm, differential pad volts per ampere of bridge current, PAD_LOAD across
    bridge_phase: tuple            # rad, unwrapped
    bridge_impedance_magnitude: tuple  # ohm, differential driving-point impedance at the bridge nets, PAD_LOAD across
    bridge_impedance_phase: tuple  # rad, unwrapped
    ripple: float                  # V peak-to-peak on the die supply during PRBS
    supply_sensitivity: float      # relative change of the output current per volt of die supply

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"corner must be a name, got {self.corner!r}")
        check_number("ripple", self.ripple, 0.0, 0.7)
        check_number("supply_sensitivity", self.supply_sensitivity, -100.0, 100.0)
        self._codes("level_codes", first=0)
        self._codes("fit_codes")
        if not set(self.fit_codes) <= set(self.level_codes):
            raise ModelError("every fit code must have its levels")
        self._rows("levels", self.level_codes, 4, -0.1, 0.1)
        self._rows("delays", self.fit_codes, 6, -EDGE_LEAD / 2, EDGE_LEAD / 2)
        self._rows("slow_shares", self.fit_codes, 6, -1.0, 1.0)
        self._values("edges", self.fit_codes, 0.0, 200e-12)
        self._values("slow_times", self.fit_codes, 1e-12, 2e-9)
        self._values("excess_capacitances", self.fit_codes, -2e-12, 2e-12)
        if self.fit_codes[0] < 1:
            raise ModelError("the fit codes start above 0, where a main-only edge moves top-node charge")
        self._grid("frequency", ("conductance", (1e-5, 1.0)), ("capacitance", (-1e-9, 1e-9)))
        self._grid("bridge_frequency", ("bridge_magnitude", (1e-3, 1e4)), ("bridge_phase", (-1e3, 1e3)),
                   ("bridge_impedance_magnitude", (1e-3, 1e4)), ("bridge_impedance_phase", (-1e3, 1e3)))

    def _codes(self, label, first=None):
        codes = getattr(self, label)
        if (not isinstance(codes, (list, tuple)) or not codes
                or any(isinstance(code, bool) or not isinstance(code, int) or code not in TAP_CODES for code in codes)
                or list(codes) != sorted(set(codes)) or (first is not None and codes[0] != first)):
            raise ModelError(f"{label} must be rising tap codes{'' if first is None else f' from {first}'}, got {codes!r}")
        object.__setattr__(self, label, tuple(codes))

    def _rows(self, label, codes, width, low, high):
        rows = getattr(self, label)
        if not isinstance(rows, (list, tuple)) or len(rows) != len(codes):
            raise ModelError(f"{label} needs one row for each of the codes {codes}")
        checked = []
        for row in rows:
            if not isinstance(row, (list, tuple)) or len(row) != width:
                raise ModelError(f"each row of {label} needs {width} numbers, got {row!r}")
            for value in row:
                check_number(label, value, low, high)
            checked.append(tuple(float(value) for value in row))
        object.__setattr__(self, label, tuple(checked))

    def _values(self, label, codes, low, high):
        values = getattr(self, label)
        if not isinstance(values, (list, tuple)) or len(values) != len(codes):
            raise ModelError(f"{label} needs one value for each of the codes {codes}")
        for value in values:
            check_number(label, value, low, high)
        object.__setattr__(self, label, tuple(float(value) for value in values))

    def _grid(self, label, *columns):
        grid = getattr(self, label)
        lengths = {len(getattr(self, name)) if isinstance(getattr(self, name), (list, tuple)) else -1
                   for name in (label, *[column for column, _ in columns])}
        if len(lengths) != 1 or lengths.pop() < 2:
            raise ModelError(f"parameters {label}, {', '.join(column for column, _ in columns)} must be lists of "
                             f"one length, at least 2")
        for f in grid:
            check_number(label, f, 1.0, 1e13)
        if any(later <= earlier for earlier, later in zip(grid, grid[1:])):
            raise ModelError(f"parameter {label} must rise")
        for column, (low, high) in columns:
            for value in getattr(self, column):
                check_number(column, value, low, high)
        for column in (label, *[column for column, _ in columns]):
            object.__setattr__(self, column, tuple(float(value) for value in getattr(self, column)))

    def terms(self, code):
        """The bridge current's terms at one tap code, interpolated in the code."""
        code = check_code(code)
        levels = [float(np.interp(code, self.level_codes, column)) for column in zip(*self.levels)]
        fits = self.fit_codes

        def along(values):
            return float(np.interp(code, fits, values))

        both = [MOVING.index(pattern) for pattern in BOTH_TAPS]
        bases = [float(np.mean([row[index] for index in both])) for row in self.slow_shares]
        shares = []
        for index, pattern in enumerate(MOVING):
            fitted = [row[index] for row in self.slow_shares]
            if pattern in BOTH_TAPS:
                shares.append(along(fitted))
            else:
                per_charge = [(share - base) / top_node_charge(pattern, fit)
                              for share, base, fit in zip(fitted, bases, fits)]
                shares.append(along(bases) + along(per_charge) * top_node_charge(pattern, code))
        return Terms(levels=tuple(levels),
                     delays=tuple(along([row[index] for row in self.delays]) for index in range(6)),
                     slow_shares=tuple(shares), edge=along(self.edges), slow_time=along(self.slow_times),
                     excess_capacitance=along(self.excess_capacitances))

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ModelError(f"model parameters must be a mapping, got {type(values).__name__}")
        names = [field.name for field in fields(cls)]
        missing = [label for label in names if label not in values]
        if missing:
            raise ModelError(f"model parameter missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown model parameter: {', '.join(unknown)}")
        return cls(**{label: values[label] for label in names})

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


# OUTPUT NETWORK AND CHANNEL

def output_admittance(f, parameters):
    """Differential output admittance at the pads, G(f) + j 2 pi f C(f).

    G and C are interpolated on log f between the measured points and held at the end
    points outside them."""
    f = np.asarray(f, dtype=float)
    position = np.log(np.maximum(f, 1e-3))
    grid = np.log(parameters.frequency)
    conductance = np.interp(position, grid, parameters.conductance)
    capacitance = np.interp(position, grid, parameters.capacitance)
    return conductance + 2j * np.pi * f * capacitance


def bridge_transfer(f, parameters):
    """Pad volts per ampere of differential bridge current, with PAD_LOAD across the pads.

    The magnitude is interpolated on log f and the unwrapped phase on f. Below the first point
    both hold. Above the last the magnitude falls as 1/f, as a capacitive pad does, and the
    phase holds."""
    return interpolated(f, parameters.bridge_frequency, parameters.bridge_magnitude, parameters.bridge_phase)


def interpolated(f, grid, magnitude, phase):
    f = np.asarray(f, dtype=float)
    grid = np.asarray(grid, dtype=float)
    size = np.exp(np.interp(np.log(np.maximum(f, 1e-3)), np.log(grid), np.log(magnitude)))
    size = np.where(f > grid[-1], size * grid[-1] / np.maximum(f, grid[-1]), size)
    return size * np.exp(1j * np.interp(f, grid, phase))


def bridge_impedance(f, parameters):
    """Differential driving-point impedance at the bridge nets, with PAD_LOAD across the pads."""
    return interpolated(f, parameters.bridge_frequency, parameters.bridge_impedance_magnitude,
                        parameters.bridge_impedance_phase)


def swing_current(f, excess_capacitance, impedance):
    """Bridge current of the model per ampere of the fitted terms' current.

    The small-signal capacitance at the bridge nets holds excess_capacitance that a full swing
    does not charge, so the swing gets back j 2 pi f C_x V_b, with V_b = Z_b I at the nets."""
    return 1 / (1 - 2j * np.pi * np.asarray(f, dtype=float) * excess_capacitance * impedance)


def far_end_transfer(f, parameters):
    """Far-end differential volts per ampere of differential bridge current.

    The Norton current at the pads is the bridge current times N(f) = T(f) (Y_out(f) + 1 /
    PAD_LOAD), with T the measured bridge-to-pad transfer into PAD_LOAD. The odd-mode half circuit
    has that current into one pin, twice Y_out to ground, one line of the channel (ABCD of
    the RLGC line from scikit-rf), and 50 ohm with the far pad."""
    f = np.asarray(f, dtype=float)
    line = channel.exact_line(f).a
    a, b, c, d = line[:, 0, 0], line[:, 0, 1], line[:, 1, 0], line[:, 1, 1]
    w = 2j * np.pi * f
    admittance = output_admittance(f, parameters)
    norton = bridge_transfer(f, parameters) * (admittance + 1 / PAD_LOAD)
    far = 2 / FAR_RESISTANCE + w * FAR_CAPACITANCE
    return norton * 2 / ((a + b * far) * 2 * admittance + c + d * far)


# WAVEFORM
# y(t) = L(start) H(0) + sum over k of [L(b(k-1), b(k)) - L(b(k-2), b(k-1))] s_p(t - kT),
# p = (b(k-2), b(k-1), b(k)), with s_p the response to a unit step of bridge current whose
# fast part (1 - sigma_p) is a raised cosine of duration t_e and whose slow part sigma_p
# follows it with time constant T_s, both delayed by tau_p.

def edge_spectrum(f, edge):
    """Spectrum of the derivative of a raised-cosine edge of duration edge, centred at 0."""
    x = np.asarray(f, dtype=float) * edge
    near_pole = np.abs(np.abs(x) - 1) < 1e-9
    safe = np.where(near_pole, 0.5, x)
    value = np.sinc(safe) / (1 - safe ** 2)
    return np.where(near_pole, 0.5, value)


def edge_impulses(terms, transfer, span=RESPONSE_SPAN):
    """Derivative of s_p for each pattern in MOVING, V/A/s on the STEP grid, EDGE_LEAD late.

    Also returns the transfer at 0 Hz (taken at 1 Hz, since the RLGC formulas divide by f)."""
    count = int(round(span / STEP))
    f = np.fft.rfftfreq(count, STEP)
    f[0] = 1.0
    response = np.asarray(transfer(f), dtype=complex)
    if response.shape != f.shape or not np.all(np.isfinite(response)):
        raise ModelError("the transfer is not finite on the response grid")
    fast = edge_spectrum(f, terms.edge) * response
    slow = 1 / (1 + 2j * np.pi * f * terms.slow_time)
    impulses = []
    for delay, share in zip(terms.delays, terms.slow_shares):
        spectrum = fast * ((1 - share) + share * slow) * np.exp(-2j * np.pi * f * (delay + EDGE_LEAD))
        impulses.append(np.fft.irfft(spectrum, count) / STEP)
    return np.array(impulses), complex(response[0]).real


def edge_responses(terms, bits, transfer, span=RESPONSE_SPAN, samples=None):
    """U_p(t) for each pattern: the sum of s_p(t - kT) over the edges k of pattern p in bits.

    Sample m is at t = m T / STEPS_PER_UI, bit k starts at t = kT, and the first edge is k = 2.
    The samples run to the end of the last bit unless more are asked for. Returns U as one
    row a pattern and the transfer at 0 Hz."""
    bits = measure._bits(bits)
    if len(bits) < 3:
        raise ModelError("a waveform needs at least three bits")
    impulses, dc = edge_impulses(terms, transfer, span)
    samples = len(bits) * STEPS_PER_UI + 1 if samples is None else samples
    lead = int(round(EDGE_LEAD / STEP))
    keys = bits[:-2] * 4 + bits[1:-1] * 2 + bits[2:]
    responses = np.zeros((len(MOVING), samples))
    for index, pattern in enumerate(MOVING):
        edges = np.flatnonzero(keys == pattern[0] * 4 + pattern[1] * 2 + pattern[2]) + 2
        if len(edges) == 0:
            continue
        train = np.zeros(samples + lead)
        train[edges * STEPS_PER_UI] = 1.0
        rate = fftconvolve(train, impulses[index])[:samples + lead]
        # trapezoidal running sum, which a plain sum would put half a step early
        responses[index] = (np.cumsum(rate) - rate / 2)[lead:] * STEP
    return responses, dc


def level_steps(terms):
    """L(new key) - L(old key) of each pattern in MOVING."""
    return np.array([terms.level(pattern[1:]) - terms.level(pattern[:2]) for pattern in MOVING])


def bridge_waveform(terms, bits, transfer, span=RESPONSE_SPAN, samples=None):
    """y(t) through transfer for these bits, from the level of the first two held before them."""
    responses, dc = edge_responses(terms, bits, transfer, span, samples)
    bits = measure._bits(bits)
    return terms.level(bits[:2]) * dc + level_steps(terms) @ responses


def waveform(parameters, bits, tap_code, transfer=None):
    """Far-end differential voltage of the bit pattern, from bit 0 to the end of the last bit.

    Two zeros go before the first bit, so that the far end starts at rest at L(0, 0), as the
    lane starts with main and post low."""
    bits = measure._bits(bits)
    terms = parameters.terms(tap_code)
    if transfer is None:
        def transfer(f):
            excess = swing_current(f, terms.excess_capacitance, bridge_impedance(f, parameters))
            return far_end_transfer(f, parameters) * excess
    y = bridge_waveform(terms, np.concatenate(([0, 0], bits)), transfer)
    start = 2 * STEPS_PER_UI
    volts = y[start:]
    return np.arange(len(volts)) * STEP, volts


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


def statistical_heights(time, volts, bits, latency_ui_whole, first_bit, last_bit, ripple_share,
                        jitter=RANDOM_JITTER, ber=TARGET_BER, steps=128):
    """Eye height (V) at a bit error ratio against the sampling phase (UI), on the phase grid of measure.eye.

    Each sample keeps a bounded supply term of ripple_share times its own level, and a
    Gaussian term of its slope times the rms jitter, taken Q(ber) deep. The worst one and
    the worst zero set the height at each phase.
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
    return phases, height, depth


def statistical_eye(time, volts, bits, latency_ui_whole, first_bit, last_bit, ripple_share,
                    jitter=RANDOM_JITTER, ber=TARGET_BER, steps=128):
    """Eye height (V) at a bit error ratio at the best phase of statistical_heights."""
    phases, height, depth = statistical_heights(time, volts, bits, latency_ui_whole, first_bit, last_bit,
                                                ripple_share, jitter, ber, steps)
    best = int(np.argmax(height))
    return dict(height=float(height[best]), phase_ui=float(phases[best]), depth=float(depth))


def margin_scan(parameters, bits, tap_code, window=None, steps=128):
    """Far-end eye height against the sampling phase, bare and at 1e-12 with jitter and the ripple.

    The 1e-12 curve carries the terms of eye_at_ber. Phases are in UI from the lane's slicing
    grid, as in measure.eye."""
    time, volts = waveform(parameters, bits, tap_code)
    eye = lane_eye(time, volts, bits, window)
    where = (time, volts, bits, eye["latency_ui_whole"], eye["first_bit"], eye["last_bit"])
    share = abs(parameters.supply_sensitivity) * parameters.ripple / 2
    phases, bare, _ = statistical_heights(*where, 0.0, jitter=0.0, steps=steps)
    _, at_ber, depth = statistical_heights(*where, share, steps=steps)
    return dict(phase_ui=phases, bare=bare, at_ber=at_ber, depth=depth, ripple_share=share)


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
