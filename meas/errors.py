"""Error raised when a measurement cannot be made from the data given."""


class MeasurementError(Exception):
    pass


class TraceNotFound(MeasurementError, KeyError):

    def __str__(self):
        return str(self.args[0]) if self.args else ""
