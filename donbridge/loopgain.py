import numpy as np

from donbridge.measure import MeasureError


def double_injection(voltage_ratio, current_ratio):
    """Combine the voltage and current injection ratios into the loop gain.

    voltage_ratio is -v(driving side) / v(loaded side) with the series voltage source active,
    current_ratio is (i_injected - i_probe) / i_probe with the shunt current source active,
    both taken at the same break. The result is positive at low frequency for negative feedback.
    """
    tv = _complex_array(voltage_ratio, "voltage ratio")
    ti = _complex_array(current_ratio, "current ratio")
    if tv.shape != ti.shape:
        raise MeasureError(f"voltage and current ratios differ in length ({tv.size} and {ti.size})")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) == 0):
        raise MeasureError("voltage and current ratios cancel; the injections are not at one break")
    return (tv * ti - 1) / denominator


def margins(frequency, loop):
    """Crossover (Hz), phase margin (deg) and gain margin (dB) of a loop gain sampled in frequency.

    The phase margin is 180 degrees plus the unwrapped phase at the first downward unity
    crossing, wrapped into (-180, 180], so a loop that is positive at low frequency shows a
    negative margin. The gain margin is the least distance below 0 dB at any later phase of
    -180 degrees (modulo 360), and infinite if the sweep never reaches one.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = _complex_array(loop, "loop gain")
    if frequency.ndim != 1 or frequency.shape != loop.shape:
        raise MeasureError("frequency and loop gain must be 1-D arrays of one length")
    if frequency.size < 3:
        raise MeasureError("too few frequency points")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive, finite and increasing")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")

    decibel = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # CROSSOVER
    above = decibel > 0
    if not above[0]:
        raise MeasureError(f"loop gain is {decibel[0]:.1f} dB at {frequency[0]:.3g} Hz and never crosses 0 dB downward")
    falling = np.where(above[:-1] & ~above[1:])[0]
    if falling.size == 0:
        raise MeasureError(f"loop gain stays above 0 dB up to {frequency[-1]:.3g} Hz")
    index = falling[0]
    crossover, phase_at_crossover = _interpolate_log(frequency, decibel, phase, index, 0.0)
    phase_margin = _wrap(180.0 + phase_at_crossover)

    # GAIN MARGIN
    gain_margin = np.inf
    shifted = phase + 180.0
    turns = np.floor(shifted / 360.0)
    for k in range(index, frequency.size - 1):
        if turns[k] != turns[k + 1]:
            level = 360.0 * max(turns[k], turns[k + 1])
            _, gain = _interpolate_log(frequency, shifted, decibel, k, level)
            gain_margin = min(gain_margin, -gain)
    return crossover, phase_margin, gain_margin


def _complex_array(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    try:
        array = array.astype(complex)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _interpolate_log(frequency, x, y, index, level):
    """Frequency and y where x passes level between samples index and index + 1 (log frequency)."""
    x0, x1 = x[index], x[index + 1]
    share = 0.0 if x1 == x0 else (level - x0) / (x1 - x0)
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    return 10 ** log_f, y[index] + share * (y[index + 1] - y[index])


def _wrap(angle):
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped
