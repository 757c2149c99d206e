import numpy as np

from .errors import MeasureError


def inl_dnl(levels):
    """Endpoint-fit INL and DNL in LSB of output levels ordered by code.

    The straight line through the first and last levels is the ideal, so gain and offset errors drop out.
    Returns (inl, dnl) arrays with len(levels) and len(levels) - 1 entries.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise MeasureError("INL needs at least three levels in one dimension")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a level is nan or inf")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise MeasureError("the first and last levels are equal, so there is no LSB")
    codes = np.arange(len(levels))
    inl = (levels - levels[0]) / lsb - codes
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl
