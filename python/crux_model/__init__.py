# ------------------------------------------------------------------------------
# __init__.py - behavioural model of crux_tune
# ------------------------------------------------------------------------------


class ModelError(Exception):
    """A model input that is missing, garbled or out of range."""
