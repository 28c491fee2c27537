# ----------------------------------------------------------------------------
# errors.py   exception raised by the measurement code
# ----------------------------------------------------------------------------


class MeasurementError(ValueError):
    """A waveform, bitstream or spectrum that cannot give a figure."""
