import numpy as np

from .errors import MeasureError


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a complex loop gain L, closed loop 1 / (1 + L).

    L must have its low-frequency phase near 0 degrees, as -v(return) / v(injected) of a broken negative loop gives.
    """
    frequency, loop_gain = np.asarray(frequency, dtype=float), np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain need the same length, two points at least")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is not above 1 at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if not len(below):
        raise MeasureError("the loop gain never falls below 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the low-frequency phase is {phase[0]:.0f} deg, not near 0: is the sign of L right?")
    # Interpolate on a log scale between the points either side of unity.
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return float(180 + phase[k - 1] + share * (phase[k] - phase[k - 1])), float(unity)


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from a series voltage injection and a shunt current injection at one break point.

    voltage_ratio is Tv = -v(return side) / v(forward side) with the voltage source driving, and current_ratio is
    Ti = -i(from the return side) / i(into the forward side) with the current source driving. The loop gain is
    Middlebrook's combination T = (Tv Ti - 1) / (Tv + Ti + 2), which Tian and others show keeps every load at the
    break and the path back through it.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape:
        raise MeasureError("the voltage and current runs need the same points")
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0) or not np.all(np.isfinite(voltage_ratio) & np.isfinite(current_ratio)):
        raise MeasureError("the injection runs give no loop gain: a ratio is nan or the two cancel")
    return (voltage_ratio * current_ratio - 1) / denominator
