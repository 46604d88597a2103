class MeasureError(Exception):
    """Raised when a figure cannot be measured from what a bench wrote."""
