import numpy as np

from .errors import MeasureError


def settling_time(time, value, start, final, tolerance):
    """Time from start until value stays within tolerance of final, to the end of the waveform."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value need the same length, two points at least")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    after = time >= start
    time, value = time[after], value[after]
    outside = np.abs(value - final) > tolerance
    if outside[-1]:
        raise MeasureError("the waveform is still outside its band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    # Interpolate the band crossing between the last point outside and the first inside.
    edge = final + np.sign(value[last] - final) * tolerance
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    crossing = t0 + (edge - v0) / (v1 - v0) * (t1 - t0) if v1 != v0 else t1
    return crossing - start
