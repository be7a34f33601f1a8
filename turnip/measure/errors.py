class MeasureError(ValueError):
    """An input is missing, garbled or cannot support the figure asked for."""
