# ------------------------------------------------------------------------------
# __init__.py - measurement helpers of the crux_tune benches
# ------------------------------------------------------------------------------


class MeasurementError(Exception):
    """A figure that the data at hand cannot give."""
