import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be trusted."""


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale vector (time, or the swept source of a DC run) and one
    array for each requested name. Comment lines starting with '#' are
    skipped. Any other line that is not a row of numbers of the header's
    width is an error, as is a scale that does not increase.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    header = None
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if header is None:
                header = [field.lower() for field in fields]
                if header[0] != scale:
                    raise WaveformError(f"{path}:{number}: header does not start with {scale}")
                continue
            if len(fields) != len(header):
                raise WaveformError(
                    f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in {text!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveformError(f"{path}:{number}: value is not finite")
            rows.append(values)

    if header is None or len(rows) < 2:
        raise WaveformError(f"{path}: no data")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: {scale} goes backwards")

    columns = []
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"{path}: no column {name}; header is {' '.join(header)}")
        columns.append(data[:, header.index(key)])
    return time, columns


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses level, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    """Signal values at the given times, by linear interpolation."""
    at = np.atleast_1d(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise WaveformError("a sample time lies outside the waveform")
    return np.interp(at, time, signal)
