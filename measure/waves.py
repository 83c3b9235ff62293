"""Reading ngspice tables and extracting tones from them."""

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows of data")
    names = lines[0]
    if any(len(row) != len(names) for row in lines[1:]):
        raise MeasureError(f"{path}: a row does not have {len(names)} columns")
    try:
        data = np.array([[float(v) for v in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} (have {', '.join(table)})")
    return table[name]


def window(t, start, period):
    """Index of the first sample of the longest stretch of whole periods ending at t[-1]."""
    begin = t[0] if start is None else max(start, t[0])
    cycles = math.floor((t[-1] - begin) / period + 1e-9)
    if cycles < 1:
        raise MeasureError(f"less than one period of {period:g} s after {begin:g} s")
    return int(np.searchsorted(t, t[-1] - cycles * period - 1e-15))


def tones(t, y, freqs, start=None):
    """Complex peak amplitudes of the given components, as cosine phasors.

    A least-squares fit of a constant and every listed tone over the longest
    whole number of periods of the lowest tone that ends at the last sample
    and begins at or after start."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    freqs = [float(f) for f in freqs]
    if not freqs or min(freqs) <= 0:
        raise MeasureError(f"tone frequencies {freqs} must be positive")
    if len(t) != len(y) or len(t) < 4:
        raise MeasureError("time and value lengths differ or are too short")
    first = window(t, start, 1 / min(freqs))
    tw, yw = t[first:], y[first:]
    basis = [np.ones_like(tw)]
    for f in freqs:
        basis += [np.cos(2 * np.pi * f * tw), np.sin(2 * np.pi * f * tw)]
    matrix = np.column_stack(basis)
    if len(tw) < matrix.shape[1] * 2:
        raise MeasureError("too few samples for the tones asked")
    coef, *_ = np.linalg.lstsq(matrix, yw, rcond=None)
    return np.array([coef[1 + 2 * k] - 1j * coef[2 + 2 * k] for k in range(len(freqs))])


def tone(t, y, freq, start=None):
    return tones(t, y, [freq], start)[0]


def rf_amplitude(t, y, frf, flo, start=None):
    """Peak amplitude of the tone at frf, fitted together with the LO leakage at 1, 2 and 4 times flo."""
    return float(abs(tones(t, y, [frf, flo, 2 * flo, 4 * flo], start)[0]))


def db(ratio):
    return 20 * math.log10(ratio)


def report(name, value, fmt=".4g"):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:{fmt}}")


def read_params(path):
    """Values that a deck printed as 'name = number' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        try:
            if not sep:
                raise ValueError(line)
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unparsed line '{line.strip()}'") from None
    return values


def param(values, name):
    if name not in values:
        raise MeasureError(f"no value for {name}")
    return values[name]
