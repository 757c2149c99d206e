import numpy as np
import pytest

from stadac_measure import MeasureError
from stadac_measure.powerdown import pulse_widths, release_errors, thermometer_code


# CLOCK PULSES

def square(edges, until, step=1e-11):
    time = np.arange(0, until, step)
    level = np.zeros_like(time)
    for start, stop in edges:
        level[(time >= start) & (time < stop)] = 1.8
    return time, level


def test_pulse_widths_of_a_clean_clock():
    time, level = square([(k * 50e-9, k * 50e-9 + 25e-9) for k in range(1, 6)], 320e-9)
    widths = pulse_widths(time, level, 0.9)
    assert widths.min() == pytest.approx(25e-9, abs=2e-11)
    assert len(widths) == 9


def test_pulse_widths_find_a_runt():
    time, level = square([(50e-9, 75e-9), (100e-9, 103e-9), (150e-9, 175e-9)], 220e-9)
    assert pulse_widths(time, level, 0.9).min() == pytest.approx(3e-9, abs=2e-11)


def test_pulse_widths_refuse_a_quiet_clock():
    time, level = square([(50e-9, 75e-9)], 120e-9)
    with pytest.raises(MeasureError):
        pulse_widths(time, level, 0.9)


# CELL PATTERNS

def pattern(code):
    msb, nsb = divmod(code, 16)
    nsb, binary = divmod(nsb, 4)
    return [1] * msb + [0] * (15 - msb) + [1] * nsb + [0] * (3 - nsb) + [binary >> 1, binary & 1]


@pytest.mark.parametrize("code", [0, 1, 2, 3, 4, 15, 16, 17, 128, 181, 254, 255])
def test_thermometer_code_reads_every_segment(code):
    assert thermometer_code(pattern(code)) == code


def test_thermometer_code_refuses_a_broken_pattern():
    bits = pattern(48)
    bits[0], bits[3] = 0, 1
    assert thermometer_code(bits) is None
    with pytest.raises(MeasureError):
        thermometer_code(bits[:19])


def test_release_counts_nothing_when_codes_follow():
    expected = [7, 9, 200, 31, 255]
    patterns = [pattern(0), pattern(0), pattern(200), pattern(31), pattern(255)]
    assert release_errors(patterns, expected) == (0, 2)


@pytest.mark.parametrize("first", [7, 200, 201])
def test_release_catches_a_wrong_first_code(first):
    expected = [7, 9, 200, 31]
    assert release_errors([pattern(0), pattern(first), pattern(200), pattern(31)], expected)[0] == 1


def test_release_catches_a_code_dropped_back_to_zero():
    expected = [7, 9, 200, 31]
    assert release_errors([pattern(0), pattern(9), pattern(0), pattern(31)], expected) == (1, 1)


def test_release_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        release_errors([pattern(0)], [1, 2])
