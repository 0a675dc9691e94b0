class MeasurementError(ValueError):
    """A waveform or log that can't give the figure asked of it."""
