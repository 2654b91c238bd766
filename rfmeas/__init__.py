from .files import MeasurementError
