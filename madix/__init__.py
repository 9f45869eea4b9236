from madix.errors import MeasurementError

__all__ = ["MeasurementError"]
