"""Reader for ngspice raw files written by the write command."""

import logging
import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import MeasurementError, TraceNotFound

# ngspice writes plot-qualified vectors as v(tran1.v(a)) and currents as v1#branch
_QUALIFIED = re.compile(r"^[a-z]\(([a-z]+\d+)\.(.+)\)$")
_BRANCH = re.compile(r"^(.+)#branch$")


def _plain_name(name):
    name = name.strip().lower()
    match = _QUALIFIED.match(name)
    if match:
        name = match.group(2)
    match = _BRANCH.match(name)
    if match:
        name = f"i({match.group(1)})"
    return name


class Plot(Mapping):
    """One plot of a raw file, indexed by lower-case trace name."""

    def __init__(self, name, traces):
        self.name = name
        self._traces = traces

    def __getitem__(self, name):
        key = _plain_name(name)
        if key not in self._traces:
            raise TraceNotFound(
                f"trace '{name}' is not in plot '{self.name}' "
                f"(found: {', '.join(self._traces)})")
        return self._traces[key]

    def __iter__(self):
        return iter(self._traces)

    def __len__(self):
        return len(self._traces)

    def __repr__(self):
        return f"Plot({self.name!r}, {list(self._traces)})"


class RawFile:
    """All plots of one raw file, in file order."""

    def __init__(self, path, plots):
        self.path = Path(path)
        self.plots = plots

    def plot(self, kind):
        """Plot whose name starts with kind, for example 'transient' or 'ac'."""
        kind = kind.strip().lower()
        found = [plot for plot in self.plots if plot.name.lower().startswith(kind)]
        if len(found) != 1:
            names = [plot.name for plot in self.plots]
            raise MeasurementError(
                f"{self.path}: expected exactly one plot of kind '{kind}', "
                f"found {len(found)} in {names}")
        return found[0]

    def __getitem__(self, name):
        holders = [plot for plot in self.plots if _plain_name(name) in plot]
        if not holders:
            raise TraceNotFound(f"{self.path}: trace '{name}' is in no plot")
        if len(holders) > 1:
            raise MeasurementError(
                f"{self.path}: trace '{name}' is in {len(holders)} plots, "
                "select one with plot()")
        return holders[0][name]

    def __contains__(self, name):
        return any(_plain_name(name) in plot for plot in self.plots)

    def __repr__(self):
        return f"RawFile({str(self.path)!r}, {self.plots})"


def _header_field(header, field, path):
    match = re.search(rf"^{field}:[ \t]*(.*)$", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{path}: plot header has no '{field}' line")
    return match.group(1).strip()


def _check_layout(data, path):
    """Check every plot header against its data block and count the plots.

    spicelib accepts some damaged files (a short point count, a wrong variable
    count, bytes after the last plot), so the layout is checked here first.
    """
    marker = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.MULTILINE)
    title = re.compile(rb"^Title:", re.MULTILINE)
    position = 0
    plots = 0
    while position < len(data):
        if not data[position:].strip():
            break
        found = marker.search(data, position)
        if found is None:
            raise MeasurementError(f"{path}: plot {plots + 1} has no data section")
        try:
            header = data[position:found.start()].decode("ascii")
        except UnicodeDecodeError:
            raise MeasurementError(f"{path}: plot {plots + 1} header is not text") from None

        # header counts
        try:
            variables = int(_header_field(header, "No. Variables", path))
            points = int(_header_field(header, "No. Points", path))
        except ValueError:
            raise MeasurementError(f"{path}: plot {plots + 1} header counts are garbled") from None
        flags = _header_field(header, "Flags", path).lower().split()
        if "complex" in flags:
            width = 16
        elif "real" in flags:
            width = 8
        else:
            raise MeasurementError(f"{path}: plot {plots + 1} has unknown flags {flags}")

        sections = re.split(r"^Variables:[ \t]*$", header, flags=re.MULTILINE)
        listed = sections[-1].strip().splitlines() if len(sections) == 2 else []
        if variables < 1 or points < 1 or len(listed) != variables:
            raise MeasurementError(
                f"{path}: plot {plots + 1} header lists {len(listed)} variables, "
                f"says {variables}, with {points} points")

        # data block
        start = found.end()
        if found.group(1) == b"Binary":
            end = start + variables * points * width
            if end > len(data):
                raise MeasurementError(f"{path}: plot {plots + 1} data is truncated")
        else:
            following = title.search(data, start)
            end = following.start() if following else len(data)
            fields = data[start:end].split()
            if len(fields) != variables * points + points:
                raise MeasurementError(
                    f"{path}: plot {plots + 1} holds {len(fields)} ascii fields, "
                    f"expected {variables * points + points}")
        position = end
        plots += 1
    return plots


def _axis_values(name, wave, plot_name, path):
    if np.iscomplexobj(wave):
        if np.any(wave.imag != 0.0):
            raise MeasurementError(f"{path}: axis '{name}' of '{plot_name}' is not real")
        wave = wave.real
    if name in ("time", "frequency") and np.any(np.diff(wave) <= 0.0):
        raise MeasurementError(
            f"{path}: axis '{name}' of '{plot_name}' is not increasing, "
            "the file is damaged")
    return wave


def _convert(plot, path):
    plot_name = plot.get_plot_name().strip()
    points = plot.nPoints
    if points < 1:
        raise MeasurementError(f"{path}: plot '{plot_name}' holds no points")

    traces = {}
    for index, raw_name in enumerate(plot.get_trace_names()):
        name = _plain_name(raw_name)
        if name in traces:
            raise MeasurementError(f"{path}: trace '{name}' appears twice in '{plot_name}'")

        wave = np.array(plot.get_trace(raw_name).get_wave(), copy=True)
        if wave.shape != (points,):
            raise MeasurementError(
                f"{path}: trace '{name}' has {wave.size} points, header says {points}")
        if not np.all(np.isfinite(wave)):
            raise MeasurementError(
                f"{path}: trace '{name}' of '{plot_name}' holds non-finite values, "
                "the file is damaged")
        if index == 0:
            wave = _axis_values(name, wave, plot_name, path)
        traces[name] = wave
    return Plot(plot_name, traces)


def read(path):
    """Read every plot of an ngspice raw file (binary or ascii) into a RawFile."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file not found")
    data = path.read_bytes()
    if not data.strip():
        raise MeasurementError(f"{path}: raw file is empty")
    expected = _check_layout(data, path)

    # Silence spicelib while reading, because a damaged file is reported by the error below.
    logger = logging.getLogger("spicelib")
    level = logger.level
    logger.setLevel(logging.CRITICAL)
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = [_convert(plot, path) for plot in raw.plots]
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"{path}: cannot read raw file ({error})") from error
    finally:
        logger.setLevel(level)

    if len(plots) != expected:
        raise MeasurementError(
            f"{path}: {len(plots)} plots were read, the file holds {expected}")
    return RawFile(path, plots)
