class MeasurementError(Exception):
    """A measurement could not be made from the bench output."""
