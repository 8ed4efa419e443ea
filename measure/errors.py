"""Measurement errors"""


class MeasureError(Exception):
    """Data that cannot give a figure."""


class SlopeError(MeasureError):
    """An IM3 slope too far from 3 for an intercept to count."""
