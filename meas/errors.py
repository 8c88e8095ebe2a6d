"""Error raised when a measurement cannot be made from the data given."""

import sys


class MeasurementError(Exception):
    pass


class TraceNotFound(MeasurementError, KeyError):

    def __str__(self):
        return str(self.args[0]) if self.args else ""


def command(name, main, *args):
    """Runs a command bench's main; a MeasurementError ends it with its message and exit status 1."""
    try:
        main(*args)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
