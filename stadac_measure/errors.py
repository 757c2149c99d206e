class MeasureError(ValueError):
    """Raised when a measurement's input is missing, garbled or cannot give a figure."""
