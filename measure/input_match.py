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


def main():
    table = read_table(run_dir() / "input_match.txt")
    gamma = column(table, "gamma_re") + 1j * column(table, "gamma_im")
    report("return_loss_db", worst_return_loss_db(gamma))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"input_match: {error}")
