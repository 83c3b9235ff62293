"""Gain range and smallest step over the four gain states."""

import sys

import numpy as np

from measure.bandwidth import corner_frequency
from measure.waves import MeasureError, column, read_table, report, run_dir


def range_and_min_step(gains_db):
    """Gains in dB ordered from state 0 to state 3: (state 3 less state 0, smallest step up)."""
    gains = np.asarray(gains_db, dtype=float)
    if len(gains) != 4:
        raise MeasureError(f"expected four gain states, got {len(gains)}")
    steps = np.diff(gains)
    return float(gains[-1] - gains[0]), float(steps.min())


def gains_by_state(table, name="gain_db"):
    states = column(table, "state")
    if sorted(states) != [0, 1, 2, 3]:
        raise MeasureError(f"states {list(states)} are not 0 to 3")
    return column(table, name)[np.argsort(states)]


def rc_product_ns(freqs, gains_db):
    """RC of a single pole at the response's -3 dB corner."""
    corner = corner_frequency(freqs, 10 ** (np.asarray(gains_db) / 20))
    return 1e9 / (2 * np.pi * corner)


def main():
    folder = run_dir()
    table = read_table(folder / "gain_steps.txt")
    for channel in ("gain_i_db", "gain_q_db"):
        full_range, min_step = range_and_min_step(gains_by_state(table, channel))
        report("range_db", full_range)
        report("min_step_db", min_step)
    sweep = read_table(folder / "mixer_pole.txt")
    report("mixer_rc_ns", rc_product_ns(column(sweep, "frequency"), column(sweep, "mixer_db")))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"gain_steps: {error}")
