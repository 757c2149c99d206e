import numpy as np

from .errors import MeasureError


def sfdr(record, signal_bin, last_bin=None):
    """SFDR in dBc of a coherent record of samples, from its FFT (see dominant_spur for the bins)."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 8:
        raise MeasureError("a record needs at least eight samples in one dimension")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds nan or inf")
    half = len(record) // 2
    last_bin = half if last_bin is None else last_bin
    if not 1 <= signal_bin <= last_bin <= half:
        raise MeasureError(f"need 1 <= signal bin ({signal_bin}) <= last bin ({last_bin}) <= {half}")
    return dominant_spur(np.abs(np.fft.rfft(record - record.mean()))[:last_bin + 1] ** 2, signal_bin)


def dominant_spur(power, signal_bin):
    """The signal bin's power over the largest other bin from 1 up, in dB.

    The record holds a whole number of signal periods, so no window is used and the signal sits in one bin.
    """
    power = np.asarray(power, dtype=float)
    if not 1 <= signal_bin < len(power):
        raise MeasureError(f"the signal bin {signal_bin} lies outside bins 1 to {len(power) - 1}")
    spurs = np.delete(power[1:], signal_bin - 1)
    if power[signal_bin] == 0 or not spurs.size or spurs.max() == 0:
        raise MeasureError("the signal or every spur is exactly zero")
    return 10 * np.log10(power[signal_bin] / spurs.max())


def line_power(time, value, start, duration, last_bin):
    """Power of the Fourier series bins 0 to last_bin of a piecewise-linear waveform over one record.

    The integral is exact over each straight segment between the simulator's points, so glitches much
    shorter than a clock period are counted in full and nothing above the last bin aliases into the band.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value need the same length, two points at least")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds nan or inf")
    stop = start + duration
    if duration <= 0 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"the record from {start:g} s for {duration:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop])) - start
    levels = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    distinct = np.concatenate(([True], np.diff(points) > 0))
    points, levels = points[distinct], levels[distinct]
    slopes = np.diff(levels) / np.diff(points)

    power = np.empty(last_bin + 1)
    power[0] = (np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / duration) ** 2
    for k in range(1, last_bin + 1):
        omega = 2 * np.pi * k / duration
        turn = np.exp(-1j * omega * points)
        # Integration by parts over each segment: the level terms telescope to the record's ends.
        integral = (levels[-1] - levels[0]) / (-1j * omega) + np.sum(slopes * np.diff(turn)) / omega ** 2
        power[k] = np.abs(integral / duration) ** 2
    return power
