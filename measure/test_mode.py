"""Test-mode gain steps against RF-mode gain steps."""

import sys

import numpy as np

from measure.gain_steps import gains_by_state
from measure.waves import MeasureError, column, db, param, read_params, read_table, report, run_dir, tone


def state_amplitudes(t, y, fif, stops):
    """Baseband amplitude over the last whole period before each state's stop time, states 0 to 3."""
    amplitudes = []
    for state in range(4):
        stop = stops[state]
        keep = t <= stop + 1e-15
        amplitudes.append(abs(tone(t[keep], y[keep], fif, stop - 1 / fif)))
    return np.array(amplitudes)


def largest_step_error(rf_gains_db, test_gains_db):
    """Largest difference between matching steps, over I and Q (arrays of shape (4, paths))."""
    rf_steps = np.diff(np.asarray(rf_gains_db, dtype=float), axis=0)
    test_steps = np.diff(np.asarray(test_gains_db, dtype=float), axis=0)
    if rf_steps.shape != test_steps.shape or rf_steps.shape[0] != 3:
        raise MeasureError("RF-mode and test-mode gains do not cover the same four states")
    return float(np.max(np.abs(test_steps - rf_steps)))


def main():
    folder = run_dir()
    values = read_params(folder / "test_mode.par")
    fif = param(values, "fif")
    stops = [param(values, f"t{state}") for state in range(4)]
    rf = read_table(folder / "test_mode_rf.txt")
    t = column(rf, "time")
    rf_gains = np.column_stack(
        [[db(a) for a in state_amplitudes(t, column(rf, name), fif, stops)] for name in ("vi", "vq")]
    )
    ac = read_table(folder / "test_mode_ac.txt")
    test_gains = np.column_stack([gains_by_state({"state": ac["state"], "gain_db": column(ac, name)})
                                  for name in ("gi_db", "gq_db")])
    report("step_error_db", largest_step_error(rf_gains, test_gains))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"test_mode: {error}")
