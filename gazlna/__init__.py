# ----------------------------------------------------------------------------
# __init__.py: gazlna measurement package
# ----------------------------------------------------------------------------


class MeasurementError(Exception):
    """A figure could not be measured from the simulation output."""
