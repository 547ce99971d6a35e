"""Waveform files written by ngspice's wrdata."""

import numpy as np


class WaveError(RuntimeError):
    pass


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    if len(header) < 2 or header[0] != "time":
        raise WaveError(f"{path}: no wrdata header with time first")
    if not rows:
        raise WaveError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed data: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[1] if data.ndim == 2 else '?'} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")

    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def value_at(time, signal, at):
    """Linear interpolation of a signal at one time inside the record."""
    if at < time[0] or at > time[-1]:
        raise WaveError(f"time {at:g} outside the record {time[0]:g} to {time[-1]:g}")
    return float(np.interp(at, time, signal))


def crossings(time, signal, level, direction):
    """Times where a signal crosses a level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = signal > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    low, high = signal[index], signal[index + 1]
    share = (level - low) / (high - low)
    return time[index] + share * (time[index + 1] - time[index])


def logic_at(time, signal, at, supply, band=0.2):
    """Logic level of a node at one time; a level inside the middle band is an error."""
    value = value_at(time, signal, at)
    if value > (1 - band) * supply:
        return 1
    if value < band * supply:
        return 0
    raise WaveError(f"undecided logic level {value:.3f} V at {at * 1e9:.3f} ns")
