class MeasurementError(Exception):
    pass
