# ----------------------------------------------------------------------------
# __init__.py  Measurement and model code of ladder-pulse
# ----------------------------------------------------------------------------
"""Measurements that ngspice cannot make on its own, and the stage model."""


class MeasurementError(Exception):
    """A measurement whose input is missing, garbled or out of range."""
