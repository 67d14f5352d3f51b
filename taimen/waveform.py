"""Waveform files written by ngspice and threshold crossings."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file with one scale column before each vector.

    names gives the vectors in the order they were written. Returns the
    time array and a dict of value arrays.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveformError(
            f"{path}: expected {2 * len(names)} columns and two rows at least, "
            f"got {data.shape[1]} columns and {data.shape[0]} rows")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two samples or more")
    if not np.all(np.isfinite(value)):
        raise WaveformError("waveform holds a value that is not finite")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise WaveformError(f"unknown edge {edge!r}")
    v0 = value[index]
    v1 = value[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def read_raw(path):
    """Read a real, binary ngspice raw file. Returns a dict of arrays by vector name."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise WaveformError(f"{path}: complex data is not read here")
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: header lacks its sizes") from error
    if variables != len(names):
        raise WaveformError(f"{path}: {len(names)} names for {variables} variables")
    payload = blob[marker + len(b"Binary:\n"):]
    data = np.frombuffer(payload[:len(payload) // 8 * 8], dtype="<f8")
    if data.size < variables * points:
        raise WaveformError(f"{path}: cut short, {data.size} of {variables * points} values")
    data = data[:variables * points].reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    return {name: data[:, index].copy() for index, name in enumerate(names)}
