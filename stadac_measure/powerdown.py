import numpy as np

from .errors import MeasureError

WEIGHTS = [16] * 15 + [4] * 3 + [2, 1]


def pulse_widths(time, value, threshold):
    """Widths of the whole high and low pulses of a clock, between successive crossings of threshold."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value > threshold
    index = np.flatnonzero(above[:-1] != above[1:])
    if len(index) < 3:
        raise MeasureError("the clock makes fewer than two whole pulses")
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    crossings = time[index] + share * (time[index + 1] - time[index])
    return np.diff(crossings)


def thermometer_code(bits):
    """The code that a cell pattern t0 to t19 stands for, or None where it is no valid thermometer pattern."""
    bits = [int(bit) for bit in bits]
    if len(bits) != len(WEIGHTS):
        raise MeasureError(f"a cell pattern has {len(WEIGHTS)} bits, not {len(bits)}")
    msb, nsb = bits[:15], bits[15:18]
    if msb != sorted(msb, reverse=True) or nsb != sorted(nsb, reverse=True):
        return None
    return int(np.dot(bits, WEIGHTS))


def release_errors(patterns, expected):
    """Samples of the cell pattern after power-down falls, checked against the codes that should follow release.

    Before release every pattern must be code 0. The first non-zero pattern and every one after it must equal
    the expected code of its sample. Returns (errors, index of the first non-zero sample or None).
    """
    if len(patterns) != len(expected):
        raise MeasureError("one expected code is needed for each sampled pattern")
    codes = [thermometer_code(bits) for bits in patterns]
    first = next((k for k, code in enumerate(codes) if code != 0), None)
    errors = sum(1 for k, code in enumerate(codes) if code is None or (first is not None and k >= first and code != expected[k]))
    return errors, first
