import numpy as np

from .errors import MeasureError


def sfdr(record, signal_bin, last_bin=None):
    """SFDR in dBc of a coherent record: the signal bin's power over the largest other bin from 1 to last_bin.

    The record holds a whole number of signal periods, so no window is used and the signal sits in one bin.
    last_bin defaults to the record's Nyquist bin.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 8:
        raise MeasureError("a record needs at least eight samples in one dimension")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds nan or inf")
    half = len(record) // 2
    last_bin = half if last_bin is None else last_bin
    if not 1 <= signal_bin <= last_bin <= half:
        raise MeasureError(f"need 1 <= signal bin ({signal_bin}) <= last bin ({last_bin}) <= {half}")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spurs = np.delete(power[1:last_bin + 1], signal_bin - 1)
    if power[signal_bin] == 0 or spurs.max() == 0:
        raise MeasureError("the signal or every spur is exactly zero")
    return 10 * np.log10(power[signal_bin] / spurs.max())


def resample(time, value, start, period, count, per_period):
    """Uniform samples of a piecewise-linear waveform: per_period points in each of count periods from start."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    grid = start + np.arange(count * per_period) * period / per_period
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"the record from {start:g} s for {count} periods lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(grid, time, value)
