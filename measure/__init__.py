"""Figures of the DOGIF benches, computed from the data that the decks write."""


class MeasureError(Exception):
    """A figure cannot be made from the data at hand."""
