class MeasureError(Exception):
    pass
