class MeasurementError(ValueError):
    """Raised when an input is missing or garbled, or a figure has no valid answer."""
