import numpy as np

from .errors import MeasureError


def settled_error(codes, samples):
    """Largest error in LSB of settled samples against their codes after a least-squares gain and offset fit.

    Returns (worst error in LSB, fitted LSB size in the samples' unit).
    """
    codes, samples = np.asarray(codes, dtype=float), np.asarray(samples, dtype=float)
    if codes.shape != samples.shape or codes.ndim != 1:
        raise MeasureError("codes and samples need the same length")
    if len(np.unique(codes)) < 2:
        raise MeasureError("a fit needs two different codes")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is nan or inf")
    if np.ptp(samples) == 0:
        raise MeasureError("the samples do not move with the code")
    gain, offset = np.polyfit(codes, samples, 1)
    error = (samples - (gain * codes + offset)) / gain
    return float(np.max(np.abs(error))), float(gain)
