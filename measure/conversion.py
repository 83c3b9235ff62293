"""Conversion gain, image rejection and supply power from the conversion bench."""

import sys

import numpy as np

from measure.waves import MeasureError, column, db, param, read_params, read_table, report, run_dir, tone


def sidebands(i_phasor, q_phasor):
    """Positive- and negative-frequency parts of I + jQ for one baseband tone."""
    positive = (i_phasor + 1j * q_phasor) / 2
    negative = (np.conj(i_phasor) + 1j * np.conj(q_phasor)) / 2
    return positive, negative


def image_rejection_db(i_phasor, q_phasor):
    positive, negative = sidebands(i_phasor, q_phasor)
    if abs(negative) == 0:
        return float("inf")
    return db(abs(positive) / abs(negative))


def figures(table, values):
    t = column(table, "time")
    start = param(values, "settle")
    fif = param(values, "fif")
    pin = param(values, "emf") / 2
    i_phasor = tone(t, column(table, "vi"), fif, start)
    q_phasor = tone(t, column(table, "vq"), fif, start)
    window = t >= start
    return {
        "gain_db": db(min(abs(i_phasor), abs(q_phasor)) / pin),
        "image_rejection_db": min(image_rejection_db(i_phasor, q_phasor), 99.0),
        "power_mw": 1e3 * float(np.mean(column(table, "pdd")[window])),
    }


def main():
    folder = run_dir()
    result = figures(read_table(folder / "conversion.txt"), read_params(folder / "conversion.par"))
    for name, value in result.items():
        report(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"conversion: {error}")
