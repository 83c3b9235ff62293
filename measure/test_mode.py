"""Test-mode gain steps against RF-mode gain steps, test-mode gain, held gates, the sequencer's wrap and
output offsets."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.model import BENCHES, deck_text, simulate

from measure.waves import (MeasureError, column, db, param, read_params, read_table, report, rf_amplitude,
                           run_dir, tone)

PATHS = ("i", "q")
PIN_FLOOR = 1e-6  # V, below this the RF source is not connected
GATES = {"loi_p": "high", "loq_p": "high", "loi_n": "low", "loq_n": "low"}


def state_windows(t, stops, period):
    """Sample masks of the last whole period before each state's stop time, one a state."""
    windows = []
    for stop in stops:
        if stop - period < t[0] - 1e-15 or stop > t[-1] + 1e-15:
            raise MeasureError(f"state window ending at {stop:g} s lies outside the record")
        windows.append(t <= stop + 1e-15)
    return windows


def state_amplitudes(t, y, fif, stops):
    """Baseband amplitude over the last whole period before each state's stop time, states 0 to 3."""
    return np.array([abs(tone(t[keep], y[keep], fif, stop - 1 / fif))
                     for keep, stop in zip(state_windows(t, stops, 1 / fif), stops)])


def state_pin_amplitudes(t, vrf, frf, flo, fif, stops):
    return np.array([rf_amplitude(t[keep], vrf[keep], frf, flo, stop - 1 / fif)
                     for keep, stop in zip(state_windows(t, stops, 1 / fif), stops)])


def state_offset(t, y, stop, period):
    """Mean over the whole period that ends at the state's stop time."""
    keep = (t >= stop - period - 1e-15) & (t < stop - 1e-15)
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"too few samples before {stop:g} s for an offset")
    return float(np.mean(y[keep]))


def largest_step_error(rf_gains_db, test_gains_db):
    """Largest difference between matching steps, over I and Q (arrays of shape (4, paths))."""
    rf_steps = np.diff(np.asarray(rf_gains_db, dtype=float), axis=0)
    test_steps = np.diff(np.asarray(test_gains_db, dtype=float), axis=0)
    if rf_steps.shape != test_steps.shape or rf_steps.shape[0] != 3:
        raise MeasureError("RF-mode and test-mode gains do not cover the same four states")
    return float(np.max(np.abs(test_steps - rf_steps)))


def hold_level_pct(levels, supply):
    """Worst held switch gate over every state, as its distance from the opposite rail in percent of the supply."""
    if supply <= 0:
        raise MeasureError(f"supply {supply:g} V is not positive")
    worst = 100.0
    for gate, rail in GATES.items():
        level = np.asarray(column(levels, gate), dtype=float)
        reach = level if rail == "high" else supply - level
        worst = min(worst, 100 * float(np.min(reach)) / supply)
    return worst


def rf_mode(table, values):
    """Gain over the tone at RF_IN of each state (rows 0 to 3, columns I and Q) and the state-3 offsets."""
    flo = param(values, "flo")
    fif = param(values, "fif")
    stops = [param(values, f"t{state}") for state in range(4)]
    t = column(table, "time")
    pins = state_pin_amplitudes(t, column(table, "vrf"), flo + fif, flo, fif, stops)
    if np.min(pins) < PIN_FLOOR:
        raise MeasureError("no tone at RF_IN")
    gains = np.column_stack(
        [[db(a) for a in state_amplitudes(t, column(table, "v" + path), fif, stops) / pins] for path in PATHS])
    offsets = {path: state_offset(t, column(table, "v" + path), stops[3], 1 / fif) for path in PATHS}
    return gains, offsets


def gate_extremes(t, record, stops, period):
    """Each held gate's worst sample in every read window: the lowest for a gate held high, the highest
    for one held low."""
    levels = {}
    for gate, rail in GATES.items():
        level = column(record, gate)
        pick = np.min if rail == "high" else np.max
        levels[gate] = np.array([pick(level[(t >= stop - period - 1e-15) & (t <= stop + 1e-15)])
                                 for stop in stops])
    return levels


def test_mode(record, values):
    """Gain over RF_IN of codes 0 to 3 (rows) for I and Q (columns), the gain after the wrap back to 0,
    the code-3 offsets and the held gates' worst levels, all from the strobed transient."""
    ftest = param(values, "ftest")
    stops = [param(values, f"w{k}") for k in range(5)]
    if any(later <= earlier for earlier, later in zip(stops, stops[1:])):
        raise MeasureError("the test-mode read windows are not in time order")
    period = 1 / ftest
    t = column(record, "time")
    windows = state_windows(t, stops, period)
    pins = np.array([abs(tone(t[keep], column(record, "vrf")[keep], ftest, stop - period))
                     for keep, stop in zip(windows, stops)])
    if np.min(pins) < PIN_FLOOR:
        raise MeasureError("no tester tone at RF_IN")
    gains = np.column_stack([
        [db(abs(tone(t[keep], column(record, "v" + path)[keep], ftest, stop - period)) / pin)
         for keep, stop, pin in zip(windows, stops, pins)] for path in PATHS])
    offsets = {path: state_offset(t, column(record, "v" + path), stops[3], period) for path in PATHS}
    return gains[:4], gains[4], offsets, gate_extremes(t, record, stops, period)


def figures(rf, values, test, sequencer=True):
    """The bench's figures; the wrap back to code 0 is the sequencer's, so it is left out where sources set
    the code (sequencer False)."""
    rf_gains, rf_offsets = rf_mode(rf, values)
    test_gains, wrapped, test_offsets, levels = test_mode(test, values)
    result = [("step_error_db", largest_step_error(rf_gains, test_gains))]
    result += [("gain_offset_db", float(test_gains[3, k] - rf_gains[3, k])) for k in range(len(PATHS))]
    result.append(("hold_level_pct", hold_level_pct(levels, param(values, "supply"))))
    if sequencer:
        result.append(("wrap_error_db", float(np.max(np.abs(wrapped - test_gains[0])))))
    for path in PATHS:
        result.append((f"offset_{path}_rf_mv", 1e3 * rf_offsets[path]))
        result.append((f"offset_{path}_test_mv", 1e3 * test_offsets[path]))
    return result


def mismatch_sample(header_text):
    """Whether a signoff header draws a mismatch sample: its one MC_MM_SWITCH line reads 1, or 0 at a corner."""
    values = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if len(values) != 1 or values[0] not in ("0", "1"):
        raise MeasureError(f"the header sets MC_MM_SWITCH {len(values)} times, to {' '.join(values) or 'nothing'}")
    return values[0] == "1"


def deck_for(sample):
    """The test-mode deck: the whole top level at a corner, the analog channel with its code from sources
    in a mismatch sample, whose draw moves only the analog chains."""
    return "test_mode_channel.sp" if sample else "test_mode.sp"


def run_benches(folder):
    """The RF-mode deck on the analog channel and the test-mode deck in one folder with one header, so that
    a mismatch sample is the same channel in both. Returns whether the sequencer ran."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    sample = mismatch_sample(Path(header).read_text())
    for deck in ("test_mode_rf.sp", deck_for(sample)):
        simulate(folder, deck, deck_text(BENCHES / deck, header, netlist), log=f"{Path(deck).stem}.log")
    return not sample


def measure(folder, sequencer=True):
    values = {**read_params(folder / "test_mode_rf.par"), **read_params(folder / "test_mode_test.par")}
    return figures(read_table(folder / "test_mode_rf.txt"), values, read_table(folder / "test_mode_test.txt"),
                   sequencer)


def main():
    folder = run_dir()
    sequencer = run_benches(folder)
    for name, value in measure(folder, sequencer):
        report(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"test_mode: {error}")
