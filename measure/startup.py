"""Time to full LO swing at the switch gates after supply ramp and test-mode release."""

import math
import sys

import numpy as np

from measure.waves import MeasureError, column, read_table, report, run_dir

TABLE = "startup.txt"
GATES = ("gate_ip", "gate_in", "gate_qp", "gate_qn")
RUN_CYCLES = 50
HIGH = 0.9
LOW = 0.1


def rising_edge(t, y, level, after=None):
    """First time y crosses level going up, at or after 'after'."""
    return _crossing(t, y, level, after, rising=True)


def falling_edge(t, y, level, after=None):
    return _crossing(t, y, level, after, rising=False)


def _crossing(t, y, level, after, rising):
    above = y > level
    change = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    index = np.flatnonzero(change)
    if after is not None:
        index = index[t[index + 1] >= after]
    if index.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    i = index[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def cycle_extremes(t, y, start, stop, period):
    """Maximum and minimum of y in each whole cycle from start to stop."""
    count = math.floor((stop - start) / period + 1e-9)
    highs = np.empty(count)
    lows = np.empty(count)
    for k in range(count):
        inside = (t >= start + k * period) & (t < start + (k + 1) * period)
        if not inside.any():
            raise MeasureError(f"no samples in cycle {k} after {start:g} s")
        highs[k] = y[inside].max()
        lows[k] = y[inside].min()
    return highs, lows


def good_cycles(t, gates, supply, start, stop, period):
    """True for each cycle in which every gate swings past both thresholds."""
    good = None
    for y in gates:
        highs, lows = cycle_extremes(t, y, start, stop, period)
        swing = (highs > HIGH * supply) & (lows < LOW * supply)
        good = swing if good is None else good & swing
    return good


def first_run(good, length=RUN_CYCLES):
    """Index of the first cycle that opens a run of length good cycles, or None."""
    count = 0
    for k, ok in enumerate(good):
        count = count + 1 if ok else 0
        if count == length:
            return k - length + 1
    return None


def settle_ns(t, gates, supply, start, stop, period):
    good = good_cycles(t, gates, supply, start, stop, period)
    k = first_run(good)
    return None if k is None else k * period * 1e9


def measure(path):
    """Settling times after the supply ramp and after the TEST release (None where never)."""
    table = read_table(path)
    t = column(table, "time")
    gates = [column(table, name) for name in GATES]
    vdd = column(table, "supply")
    test = column(table, "test_pin")
    ghz = column(table, "lo_ghz")
    if ghz.mean() <= 0 or np.ptp(ghz) > 1e-9 * ghz.mean():
        raise MeasureError("lo_ghz is not one positive constant")
    period = 1e-9 / ghz.mean()
    supply = vdd[-1]
    if supply <= 0:
        raise MeasureError("supply never came up")

    ramp = rising_edge(t, vdd, 0.01 * supply)
    test_rise = rising_edge(t, test, 0.5 * supply, after=ramp)
    release = falling_edge(t, test, 0.5 * supply, after=test_rise)
    return (
        settle_ns(t, gates, supply, ramp, test_rise, period),
        settle_ns(t, gates, supply, release, t[-1], period),
    )


def main():
    try:
        after_ramp, after_release = measure(run_dir() / TABLE)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    missing = []
    for label, value in (("supply ramp", after_ramp), ("TEST release", after_release)):
        if value is None:
            missing.append(label)
        else:
            report("settle_ns", value, ".2f")
    if missing:
        # A gate that never swings fully gets no figure, and the run fails.
        print(f"startup: no full swing for {RUN_CYCLES} cycles after the {' or '.join(missing)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
