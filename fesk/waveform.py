"""Reading ngspice waveforms and picking held samples from them."""

from pathlib import Path

import numpy as np

from .spectrum import RecordError


def read_wrdata(path, columns=2):
    """Read an ngspice wrdata file of time-value pairs; return time and each value."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such waveform")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: cannot read the waveform: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < columns:
        raise RecordError(f"{path}: expected at least 2 rows of {columns} columns, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: the waveform holds a value that is not finite")
    time = table[:, 0]
    values = [table[:, 2 * index + 1] for index in range(columns // 2)]
    return time, values


def sample_at(time, value, instants):
    """Linear interpolation of a waveform at each instant, inside its span only."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise RecordError("waveform time is not strictly increasing")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError(
            f"sample instants {instants.min():.4g} to {instants.max():.4g} s "
            f"lie outside the waveform's {time[0]:.4g} to {time[-1]:.4g} s"
        )
    return np.interp(instants, time, value)


def read_waveforms(path, min_rows=100):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; return time and each named wave.

    Names are lowered and lose ngspice's v( ) around them.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: ngspice wrote no waveforms")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: cannot read the waveforms: {error}") from None
    if not names or table.shape[0] < min_rows or table.shape[1] != len(names):
        raise RecordError(f"{path}: {table.shape} values for {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a waveform value is not finite")
    return table[:, 0], {wave_name(name): table[:, index] for index, name in enumerate(names[1:], start=1)}


def wave_name(name):
    """A vector's name as read_waveforms keys it: lowered, without ngspice's v( ) around it."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name
