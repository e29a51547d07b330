"""Measurement scripts for the elavo 60 GHz LNA."""


class MeasurementError(ValueError):
    """An input that cannot give a trustworthy figure."""
