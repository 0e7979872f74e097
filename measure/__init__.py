"""Figures of the withy-pump benches, read from ngspice waveforms."""


class MeasureError(Exception):
    """The waveform lacks what a figure needs, so no figure is given."""
