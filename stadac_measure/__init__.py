"""Measurements of stadac's bench results."""

from .errors import MeasureError
from .waves import read_wrdata
from .linearity import inl_dnl
from .spectrum import sfdr
from .settling import settling_time
from .fit import settled_error
from .stability import phase_margin

__all__ = ["MeasureError", "read_wrdata", "inl_dnl", "sfdr", "settling_time", "settled_error", "phase_margin"]
