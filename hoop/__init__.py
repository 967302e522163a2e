"""Measurements on the HOOP front-end testbench results."""


class MeasurementError(Exception):
    """A result file or figure that cannot be measured as asked."""
