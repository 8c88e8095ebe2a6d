"""Measurements on ngspice results for the up-conversion mixer testbenches."""

from .errors import MeasurementError, TraceNotFound
from . import compression, loop, raw, sources, sparam, spectrum

__all__ = [
    "MeasurementError", "TraceNotFound",
    "compression", "loop", "raw", "sources", "sparam", "spectrum",
]
