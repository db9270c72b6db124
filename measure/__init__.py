"""Post-processing of the RUTIN benches: figures from what ngspice wrote."""


class MeasureError(Exception):
    """A figure that can't be measured from what the bench wrote."""
