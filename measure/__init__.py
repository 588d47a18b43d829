"""Measurements on ngspice results for the txfilter benches."""


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""
