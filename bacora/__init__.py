from bacora.errors import MeasurementError

__all__ = ["MeasurementError"]
