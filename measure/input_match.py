"""Worst input return loss over the band of the input_match bench."""

import sys

import numpy as np

from measure.waves import MeasureError, column, read_table, report, run_dir


def worst_return_loss_db(gamma):
    magnitude = np.abs(np.asarray(gamma))
    if len(magnitude) == 0:
        raise MeasureError("no frequency points")
    if np.any(magnitude == 0):
        return float("inf")
    return float(np.min(-20 * np.log10(magnitude)))


def balun_response(freqs, gains_db, flo=2.45e9, offset=380e6, reference=100e6):
    """Gain at flo + 20 MHz, -3 dB pole and tilt (lower sideband less upper) over flo +/- offset."""
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if np.any(np.diff(freqs) <= 0) or freqs[0] > reference or freqs[-1] < flo + offset:
        raise MeasureError("the balun sweep does not cover its frequencies in order")
    level = np.interp(reference, freqs, gains)
    below = np.nonzero((gains <= level - 3) & (freqs > reference))[0]
    if len(below) == 0:
        raise MeasureError("the balun response never falls 3 dB")
    k = below[0]
    pole = np.interp(level - 3, [gains[k], gains[k - 1]], [freqs[k], freqs[k - 1]])
    tilt = np.interp(flo - offset, freqs, gains) - np.interp(flo + offset, freqs, gains)
    return float(np.interp(flo + 20e6, freqs, gains)), float(pole), float(tilt)


def main():
    folder = run_dir()
    table = read_table(folder / "input_match.txt")
    gamma = column(table, "gamma_re") + 1j * column(table, "gamma_im")
    report("return_loss_db", worst_return_loss_db(gamma))
    balun = read_table(folder / "balun.txt")
    gain, pole, tilt = balun_response(column(balun, "frequency"), column(balun, "balun_db"))
    report("balun_gain_db", gain)
    report("balun_pole_ghz", pole / 1e9)
    report("balun_tilt_db", tilt)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"input_match: {error}")
