from turnip.measure.errors import MeasureError

__all__ = ["MeasureError"]
