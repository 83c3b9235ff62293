"""Synthetic baseband records with known answers, written as the benches write them."""

import numpy as np

STEP = 10e-12


def times(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_params(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.10e}\n")


def quadrature_pair(t, freq, amplitude, q_lag_deg, q_gain=1.0, offset=1.2):
    """Differential I and Q baseband with Q lagging I by q_lag_deg."""
    i = offset + amplitude * np.cos(2 * np.pi * freq * t + 0.4)
    q = offset + q_gain * amplitude * np.cos(2 * np.pi * freq * t + 0.4 - np.radians(q_lag_deg))
    return i, q


def single_pole(freq, corner):
    return 1 / (1 + 1j * freq / corner)
