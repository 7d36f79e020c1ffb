"""Measurements from ngspice tables"""


class MeasureError(Exception):
    """A measurement that cannot be made, on bad input or a failed check."""
