class MeasureError(Exception):
    """A record or a check that gives no figure."""
